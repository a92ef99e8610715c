import numpy as np
import pytest

from dco import (STOP_MARGIN, drift_free_step, figure, fine_word, overlaps, print_noise, read_spectrum, results_of,
                 segment)


def test_overlap_of_known_bands():
    # band 1 spans 750 to 700 MHz and reaches 20 MHz above band 0's bottom of 730
    top = np.array([800.0, 750.0])
    bottom = np.array([730.0, 700.0])
    assert overlaps(top, bottom).tolist() == pytest.approx([40.0])


def test_the_least_overlap_is_found_in_either_order():
    top = np.array([800.0, 750.0, 700.0])
    bottom = np.array([730.0, 700.0, 660.0])
    shares = overlaps(top, bottom)
    assert shares.min() == pytest.approx(100 * (700 - 700) / 40)
    reordered = overlaps(np.array([800.0, 770.0, 720.0]), np.array([760.0, 700.0, 640.0]))
    assert np.argmin(reordered) == 0
    assert reordered.min() == pytest.approx(100 * (770 - 760) / 70)


def test_a_band_without_fine_span_fails():
    with pytest.raises(SystemExit):
        overlaps(np.array([800.0, 700.0]), np.array([750.0, 700.0]))


def test_step_is_found_under_a_quadratic_drift():
    times = np.linspace(0, 100e-9, 9)
    stepped = np.arange(9) % 2 == 1
    values = 762.5 + 0.3 * (times / 100e-9) + 0.2 * (times / 100e-9) ** 2 - 0.12 * stepped
    assert drift_free_step(times, values, stepped) == pytest.approx(-0.12, abs=1e-9)
    assert drift_free_step(times, values + 0.24 * stepped, stepped) == pytest.approx(0.12, abs=1e-9)


def test_too_few_samples_fail():
    with pytest.raises(SystemExit):
        drift_free_step([0.0, 1.0, 2.0], [1.0, 2.0, 3.0], [False, True, False])


def test_results_are_read_and_checked():
    assert results_of("flo[3] = 7.6e+08\nbest = 10\n", "log") == {"flo[3]": 7.6e8, "best": 10.0}
    with pytest.raises(SystemExit):
        results_of("flo[3] = 7.6e+08x\n", "log")
    with pytest.raises(SystemExit):
        results_of("Error: measure failed\nflo[3] = 7.6e+08\n", "log")


def test_a_rescued_operating_point_passes_and_a_failed_one_does_not():
    rescued = "Warning: Dynamic gmin stepping failed\nNote: True gmin stepping completed\nload = 1.3e-03\n"
    assert results_of(rescued, "log") == {"load": 1.3e-3}
    with pytest.raises(SystemExit):
        results_of("Warning: Dynamic gmin stepping failed\nload = 1.3e-03\n", "log")
    with pytest.raises(SystemExit):
        results_of(rescued + "Error: measure failed\n", "log")


def test_a_missing_or_bad_figure_fails():
    assert figure({"a": 2.0}, "a") == 2.0
    with pytest.raises(SystemExit):
        figure({"a": 2.0}, "b")
    with pytest.raises(SystemExit):
        figure({"a": float("nan")}, "a")
    with pytest.raises(SystemExit):
        figure({"a": -1.0}, "a")


def write_spectrum(path, white, corner):
    f = np.geomspace(1e3, 100e6, 101)
    np.savetxt(path, np.column_stack([f, white * np.sqrt(1 + corner / f)]))


def test_noise_figures_of_a_known_spectrum(tmp_path, capsys):
    write_spectrum(tmp_path / "o.txt", 8e-9, 400e3)
    write_spectrum(tmp_path / "r.txt", 20e-9, 0.0)
    spectra = {"vreg_o": read_spectrum(tmp_path / "o.txt"), "vreg_r": read_spectrum(tmp_path / "r.txt")}
    white, corner = print_noise(spectra)
    assert white == pytest.approx(8e-9, rel=1e-4)
    assert corner == pytest.approx(400e3, rel=1e-4)
    printed = results_of(capsys.readouterr().out, "log")
    assert printed["vrego_noise_nv"] == pytest.approx(8.0)
    assert printed["vrego_corner_khz"] == pytest.approx(400.0)
    assert printed["vrego_noise_10khz_nv"] == pytest.approx(8 * np.sqrt(41), rel=1e-3)
    assert printed["vregr_noise_1mhz_nv"] == pytest.approx(20.0, rel=1e-3)


def test_a_missing_or_garbled_spectrum_fails(tmp_path):
    with pytest.raises(SystemExit):
        read_spectrum(tmp_path / "none.txt")
    (tmp_path / "bad.txt").write_text("1e3 2e-8\n1e4 nan\n1e5 1e-8\n")
    with pytest.raises(SystemExit):
        read_spectrum(tmp_path / "bad.txt")
    (tmp_path / "text.txt").write_text("frequency density\n1e3 x\n")
    with pytest.raises(SystemExit):
        read_spectrum(tmp_path / "text.txt")


def test_fine_word_of_the_channel():
    assert fine_word(780.0, 745.0) == pytest.approx(255 * 17.5 / 35)
    assert fine_word(770.0, 730.0) == pytest.approx(255 * 7.5 / 40)
    with pytest.raises(SystemExit):
        fine_word(740.0, 780.0)


def test_a_segment_measures_after_its_settling_edges_and_stops_after_the_last():
    lines = segment("lo", 1, 1, slower=1.04)
    assert "meas tran ta when v(n0)=$&vth rise=2 td=$&tnow" in lines
    assert "meas tran tb when v(n0)=$&vth rise=3 td=$&tnow" in lines
    assert any(line.startswith("meas tran span trig v(n0) val=$&vth rise=2 td=$&tnow targ")
               and line.endswith("rise=3 td=$&tnow") for line in lines)
    assert "let tnext = tlast + %g * period" % (1.04 * 3 + STOP_MARGIN) in lines
    assert "let period = span / 1" in lines
    longer = segment("ref1", 4, 6, power=True, slower=1.03)
    assert "meas tran tb when v(n0)=$&vth rise=11 td=$&tnow" in longer
    assert "let tnext = tlast + %g * period" % (1.03 * 11 + STOP_MARGIN) in longer
    assert "let power_ref1 = pavg" in longer
