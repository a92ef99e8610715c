import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from rawfile import read_raw  # noqa: E402

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# klu solves these decks about twice as fast as the default solver, with the same edges to
# 1e-7 ps; without rshunt the operating point at ss_cold finds the resistor dividers singular
# under gmin stepping and falls back to a transient op of several minutes (1 Tohm a node)
OPTIONS = ".options method=trap klu rshunt=1e12"


# every run's deck, start, wall time and processor time in seconds
RUNS = []


class DeckError(RuntimeError):
    pass


def levels_and_clock(root, stdcells, vdd, crystal):
    """The levels above the leaves, the supplies, the enable and the crystal clock into its buffer.

    vdda feeds the IP and is the one measured; vlog feeds the logic's side and the loads.
    """
    return [f".include {root / 'spice/ring.spice'}",
            f".include {root / 'spice/injpath.spice'}",
            f".include {root / 'spice/casinj_analog.spice'}",
            f".include {stdcells}",
            "",
            f"vdda vdda 0 {vdd}",
            f"vlog vlog 0 {vdd}",
            "ven en_src 0 0",
            "xen en_src 0 0 vlog vlog en sky130_fd_sc_hd__inv_2",
            "",
            "* crystal clock, 200 ps edges, 50 ohm, into the clock input buffer",
            f"vxtal xtal_src 0 {crystal}",
            "rxtal xtal_src xtal 50",
            "xrefbuf xtal 0 0 vlog vlog ref sky130_fd_sc_hd__buf_2"]


def pwl(points):
    return "pwl(" + " ".join(f"{at:.5e} {level:.4g}" for at, level in points) + ")"


def pulses(starts, width, vdd, edge=50e-12):
    """Pulses from 0 to vdd, each width long from its start, with linear edges."""
    points = [(0.0, 0.0)]
    for start in starts:
        points += [(start, 0.0), (start + edge, vdd), (start + width, vdd),
                   (start + width + edge, 0.0)]
    return pwl(points)


def transient_control(raw, saved):
    """Control lines that run the deck's transient and write the saved vectors to raw.

    Only those vectors are kept while it runs, which holds a transistor deck's memory near that
    of its models.
    """
    return [".control",
            "set filetype=binary",
            "save " + " ".join(saved),
            "run",
            f"write {raw} " + " ".join(saved),
            ".endc"]


def run(path, lines):
    """Write a deck, run it in its own folder with one thread, and read the raw file it wrote."""
    path.write_text("\n".join(lines) + "\n")
    (path.parent / ".spiceinit").write_text(SPICEINIT)
    log = path.with_suffix(".log")
    started = time.time()
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=path.parent, stdout=handle,
                                   stderr=subprocess.STDOUT)
        # waited here rather than by Popen, so that the run's own processor time is read
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    RUNS.append((path, started, time.time() - started, usage.ru_utime + usage.ru_stime))
    if process.returncode != 0:
        raise DeckError(f"ngspice exited with {process.returncode}; see {log}")
    for line in log.read_text(errors="replace").splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "timestep too small" in lowered or \
                "simulation interrupted" in lowered:
            raise DeckError(f"ngspice: {line.strip()} (see {log})")
    return read_raw(path.with_suffix(".raw"))
