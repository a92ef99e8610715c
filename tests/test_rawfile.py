import subprocess

import numpy as np
import pytest

from rawfile import RawError, read_raw


def write_raw(path, names, rows, points=None, flags="real"):
    header = [
        "Title: test",
        "Date: none",
        "Plotname: Transient Analysis",
        f"Flags: {flags}",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(rows) if points is None else points}",
        "Variables:",
    ]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    body = np.asarray(rows, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body)


def test_reads_columns_by_name(tmp_path):
    path = tmp_path / "a.raw"
    write_raw(path, ["time", "v(out)", "i(vdd)"], [[0, 1, -2], [1e-9, 3, -4]])
    data = read_raw(path)
    assert data["time"].tolist() == [0, 1e-9]
    assert data["v(out)"].tolist() == [1, 3]
    assert data["i(vdd)"].tolist() == [-2, -4]


def test_short_body_fails(tmp_path):
    path = tmp_path / "a.raw"
    write_raw(path, ["time", "v(out)"], [[0, 1]], points=2)
    with pytest.raises(RawError):
        read_raw(path)


def test_complex_and_headless_files_fail(tmp_path):
    path = tmp_path / "a.raw"
    write_raw(path, ["frequency", "v(out)"], [[1, 1]], flags="complex")
    with pytest.raises(RawError):
        read_raw(path)
    path.write_bytes(b"Title: nothing\n")
    with pytest.raises(RawError):
        read_raw(path)


def test_nan_fails(tmp_path):
    path = tmp_path / "a.raw"
    write_raw(path, ["time", "v(out)"], [[0, np.nan]])
    with pytest.raises(RawError):
        read_raw(path)


def test_reads_what_ngspice_writes(tmp_path):
    deck = tmp_path / "rc.cir"
    deck.write_text(
        "rc step\n"
        "v1 in 0 pwl(0 0 1p 1)\n"
        "r1 in out 1k\n"
        "c1 out 0 1p\n"
        ".tran 1p 5n\n"
        ".control\n"
        "set filetype=binary\n"
        "run\n"
        f"write {tmp_path / 'rc.raw'} v(out)\n"
        ".endc\n"
        ".end\n")
    subprocess.run(["ngspice", "-b", str(deck)], check=True, capture_output=True)
    data = read_raw(tmp_path / "rc.raw")
    settled = np.interp(1e-9, data["time"], data["v(out)"])
    assert settled == pytest.approx(1 - np.exp(-1), abs=0.01)
