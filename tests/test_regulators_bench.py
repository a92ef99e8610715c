import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import numpy as np
import pytest

from measure import MeasureError
from regulators import (NotSettled, first_edge, phase_margin, read_columns, restart_figures, settle_time, stays,
                        subckt_ports, tian_loop_gain, value_at, worst)


def exponential(start=1e-6, amplitude=-0.1, tau=0.5e-6, stop=30e-6, final=1.5):
    time = np.linspace(0, stop, 30001)
    values = np.full_like(time, final)
    after = time >= start
    values[after] += amplitude * np.exp(-(time[after] - start) / tau)
    return time, values


def test_settling_of_an_exponential():
    # 100 mV below, tau 0.5 us: within 2 mV after 0.5 us * ln(50)
    time, values = exponential()
    assert settle_time(time, values, 1.5, 2e-3, 1e-6) == pytest.approx(0.5e-6 * np.log(50), rel=1e-3)


def test_settling_is_the_same_from_above():
    time, values = exponential(amplitude=0.1, tau=1e-6)
    assert settle_time(time, values, 1.5, 2e-3, 1e-6) == pytest.approx(1e-6 * np.log(50), rel=1e-3)


def test_a_later_excursion_sets_the_settling():
    time, values = exponential()
    values[(time > 8e-6) & (time < 9e-6)] += 5e-3
    assert settle_time(time, values, 1.5, 2e-3, 1e-6) == pytest.approx(8e-6, abs=2e-9)


def test_a_run_that_never_leaves_the_band_settles_at_once():
    time, values = exponential(amplitude=1e-3)
    assert settle_time(time, values, 1.5, 2e-3, 1e-6) == 0.0


def test_a_run_still_outside_the_band_at_its_end_is_not_settled():
    time, values = exponential(tau=10e-6)
    with pytest.raises(NotSettled):
        settle_time(time, values, 1.5, 2e-3, 1e-6)


def test_a_short_settled_span_is_not_trusted():
    # settles at about 20.6 us after its start, with under 10 us of the run left
    time, values = exponential(tau=5.3e-6, stop=30e-6)
    with pytest.raises(NotSettled):
        settle_time(time, values, 1.5, 2e-3, 1e-6)


@pytest.mark.parametrize("damage", ["nan", "backwards", "shape"])
def test_garbled_samples_fail(damage):
    time, values = exponential()
    if damage == "nan":
        values[100] = np.nan
    elif damage == "backwards":
        time[100] = time[99] - 1e-9
    else:
        values = values[:-1]
    with pytest.raises(MeasureError):
        settle_time(time, values, 1.5, 2e-3, 1e-6)


def test_a_start_outside_the_run_fails():
    time, values = exponential()
    with pytest.raises(MeasureError):
        settle_time(time, values, 1.5, 2e-3, 40e-6)


def test_edges_are_told_apart():
    time = np.linspace(0, 10e-6, 10001)
    signal = np.where((time > 2e-6) & (time < 5e-6), 1.8, 0.0)
    assert first_edge(time, signal, 0.9, 0) == pytest.approx(2e-6, abs=1.1e-9)
    assert first_edge(time, signal, 0.9, 0, "fall") == pytest.approx(5e-6, abs=1.1e-9)
    with pytest.raises(MeasureError):
        first_edge(time, signal, 0.9, 3e-6)


def test_values_and_spans():
    time = np.array([0.0, 1.0, 2.0])
    values = np.array([0.0, 1.0, 3.0])
    assert value_at(time, values, 1.5) == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        value_at(time, values, 2.5)
    assert stays(time, values, 0.5, 1.0, 2.0, "high")
    assert not stays(time, values, 0.5, 0.0, 2.0, "high")
    assert stays(time, values, 3.5, 0.0, 2.0, "low")
    with pytest.raises(MeasureError):
        stays(time, values, 0.5, 0.0, 2.0, "middle")


def injections(frequencies, gain, divider_ohm, input_farad):
    """Tian's four results on a loop whose divider side drives its Norton current gain/Za against
    Za, and whose amplifier side is a gate capacitance; the true loop gain is gain/(1 + s C Za)."""
    s = 2j * np.pi * frequencies
    y11 = np.full_like(s, 1 / divider_ohm)
    y12 = gain / divider_ohm
    y22 = s * input_farad
    results = []
    for voltage, current in ((1.0, 0.0), (0.0, 1.0)):
        v_divider = np.empty_like(s)
        through = np.empty_like(s)
        for k in range(s.size):
            # unknowns: the divider side's voltage and the current from it through the probe
            matrix = np.array([[y11[k] + y12[k], 1], [y22[k], -1]])
            v_divider[k], through[k] = np.linalg.solve(matrix, [-y12[k] * voltage, current - y22[k] * voltage])
        results += [v_divider + voltage, -through]
    return results, gain / (1 + s * input_farad * divider_ohm)


def test_tian_gives_the_loop_gain_of_a_known_loop():
    frequencies = np.logspace(3, 9, 61)
    gain = 1000 / (1 + 1j * frequencies / 1e4)
    (v1, i1, v2, i2), expected = injections(frequencies, gain, 10e3, 2e-12)
    measured = tian_loop_gain(v1, i1, v2, i2)
    assert np.allclose(measured, expected, rtol=1e-9)
    assert measured[0].real > 0


def test_tian_with_the_injections_swapped_is_wrong():
    frequencies = np.logspace(3, 9, 61)
    (v1, i1, v2, i2), expected = injections(frequencies, 1000 / (1 + 1j * frequencies / 1e4), 10e3, 2e-12)
    assert not np.allclose(tian_loop_gain(v2, i2, v1, i1), expected, rtol=1e-3)


def test_tian_needs_equal_vectors():
    with pytest.raises(MeasureError):
        tian_loop_gain(np.ones(5), np.ones(5), np.ones(4), np.ones(5))


def two_poles(frequencies, dc_gain, first, second):
    return dc_gain / ((1 + 1j * frequencies / first) * (1 + 1j * frequencies / second))


def crossing(dc_gain, first, second):
    low, high = first, 1e12
    for _ in range(200):
        middle = np.sqrt(low * high)
        if abs(two_poles(np.array([middle]), dc_gain, first, second)[0]) > 1:
            low = middle
        else:
            high = middle
    return low


@pytest.mark.parametrize("second", [10e6, 20e6])
def test_phase_margin_of_two_poles(second):
    frequencies = np.logspace(2, 10, 801)
    unity = crossing(1000, 1e3, second)
    expected = 180 - np.degrees(np.arctan(unity / 1e3) + np.arctan(unity / second))
    margin, measured = phase_margin(frequencies, two_poles(frequencies, 1000, 1e3, second))
    assert margin == pytest.approx(expected, abs=0.05)
    assert measured == pytest.approx(unity, rel=2e-3)


def test_a_positive_feedback_loop_has_no_margin():
    frequencies = np.logspace(2, 10, 801)
    with pytest.raises(MeasureError):
        phase_margin(frequencies, -two_poles(frequencies, 1000, 1e3, 10e6))


def test_a_gain_that_never_falls_below_one_fails():
    frequencies = np.logspace(2, 5, 301)
    with pytest.raises(MeasureError):
        phase_margin(frequencies, two_poles(frequencies, 1000, 1e3, 10e6))


def test_the_worst_is_found_in_either_order():
    assert worst({"osc": 3.0, "ref": 5.0}) == (5.0, "ref")
    assert worst({"ref": 5.0, "osc": 3.0}) == (5.0, "ref")
    assert worst({"osc": 7.0, "ref": 2.0}) == (7.0, "osc")
    with pytest.raises(MeasureError):
        worst({"osc": 7.0, "ref": None})
    with pytest.raises(MeasureError):
        worst({})


def test_wrdata_columns_are_read_and_checked(tmp_path):
    frequencies = np.array([1e3, 1e4, 1e5])
    table = np.column_stack([frequencies, [1, 2, 3], [0, -1, -2], frequencies, [4, 5, 6], [1, 1, 1]])
    path = tmp_path / "loop.txt"
    np.savetxt(path, table)
    read, vectors = read_columns(path, ["a", "b"])
    assert np.allclose(read, frequencies)
    assert vectors["a"][1] == 2 - 1j and vectors["b"][2] == 6 + 1j
    with pytest.raises(MeasureError):
        read_columns(path, ["a"])
    table[1, 3] = 2e4
    np.savetxt(path, table)
    with pytest.raises(MeasureError):
        read_columns(path, ["a", "b"])
    path.write_text("1 2 x\n")
    with pytest.raises(MeasureError):
        read_columns(path, ["a"])
    with pytest.raises(MeasureError):
        read_columns(tmp_path / "missing.txt", ["a"])


def test_ports_are_read_across_continuations(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt bias VDD VSS EN VBN VBP VREF\n.ends\n.subckt ldo VDD VSS EN VREF\n+ VBN VOUT RDY\n.ends\n")
    assert subckt_ports(path, "ldo") == ["VDD", "VSS", "EN", "VREF", "VBN", "VOUT", "RDY"]
    with pytest.raises(Exception):
        subckt_ports(path, "dtc")


def restart_run(ready_at=6.0105e-6, ready_high_while_off=False):
    # EN falls at 1 us and its buffered edge crosses mid-supply 10.5 ns after the source's at 4 us;
    # each output leaves and comes back as an exponential
    time = np.linspace(0, 44e-6, 44001)
    en = np.where((time > 1.0005e-6) & (time < 4.011e-6), 0.0, 1.8)
    final = {"osc": 1.49, "ref": 1.48, "vref": 0.745}
    data = {"time": time, "v(en)": en, "v(vref)": np.full_like(time, 0.745), "v(vbn)": np.full_like(time, 0.76)}
    for name, node, tau in (("osc", "vreg_o", 0.5e-6), ("ref", "vreg_r", 1e-6)):
        values = np.full_like(time, final[name])
        off = (time > 1.0005e-6) & (time < 4.0105e-6)
        values[off] = 0.0
        after = time >= 4.0105e-6
        values[after] -= final[name] * np.exp(-(time[after] - 4.0105e-6) / tau)
        data[f"v({node})"] = values
        ready = np.where((time > 1.0005e-6) & (time < ready_at), 0.0, 1.8)
        if ready_high_while_off:
            ready[(time > 2e-6) & (time < 2.5e-6)] = 1.8
        data[f"v(rdy_{name})"] = ready
    return data, final


def test_restart_figures_of_a_known_run():
    data, final = restart_run()
    figures = restart_figures(data, 1.8, final, 4e-6, True)
    assert figures["osc", "restart_us"] == pytest.approx(0.5 * np.log(1.49 / 2e-3), rel=2e-3)
    assert figures["ref", "restart_us"] == pytest.approx(1.0 * np.log(1.48 / 2e-3), rel=2e-3)
    assert figures["osc", "ready_us"] == pytest.approx(2.0, abs=2e-3)
    assert figures["ref", "ready_error_mv"] == pytest.approx(1480 * np.exp(-2.0), rel=2e-3)
    assert figures["osc", "ready_fall_ns"] == pytest.approx(0.0, abs=1.1)


def test_ready_high_while_en_is_low_fails():
    data, final = restart_run(ready_high_while_off=True)
    with pytest.raises(MeasureError):
        restart_figures(data, 1.8, final, 4e-6, True)


def test_ready_that_never_rises_fails():
    data, final = restart_run(ready_at=50e-6)
    with pytest.raises(MeasureError):
        restart_figures(data, 1.8, final, 4e-6, True)
