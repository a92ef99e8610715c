import re

import numpy as np
import pytest

from cntwin import (FIRST_REF, INSERTION, RING_START, T_DCO, T_REF, BenchError, accepted_edges,
                    capture_margin, count_at, deck, held_count, ideal_fall, kit_setup, last_before,
                    next_after, ring_rises, schedule, signoff_setup, summary, window_around, word)
from measure import MeasureError

NS = 1e-9
PS = 1e-12


def test_ring_rises_of_each_stage():
    assert ring_rises(0, 0.0, 3 * NS) == pytest.approx([0.2 * NS, 0.2 * NS + T_DCO, 0.2 * NS + 2 * T_DCO])
    assert ring_rises(2, 0.0, 3 * NS) == pytest.approx([0.2 * NS + T_DCO / 3, 0.2 * NS + 4 * T_DCO / 3])
    assert ring_rises(1, 0.0, 3 * NS) == pytest.approx([0.2 * NS + 2 * T_DCO / 3, 0.2 * NS + 5 * T_DCO / 3])
    # start is in, stop is out
    assert ring_rises(0, RING_START, RING_START + T_DCO) == pytest.approx([RING_START])


def test_ring_rises_of_no_stage_fail():
    with pytest.raises(BenchError):
        ring_rises(3, 0.0, 3 * NS)
    with pytest.raises(BenchError):
        ring_rises(0, np.nan, 3 * NS)


def test_count_starts_at_the_first_rise_after_reset_and_wraps():
    first = RING_START + 2 * T_DCO
    assert count_at(first - 10 * PS) == 0
    assert count_at(first + 10 * PS) == 1
    assert count_at(first + 3 * T_DCO + 10 * PS) == 4
    assert count_at(first + 63 * T_DCO + 10 * PS) == 0
    assert count_at(first + 64 * T_DCO + 10 * PS) == 1


def test_held_count_is_the_value_at_the_last_falling_edge():
    first = RING_START + 2 * T_DCO
    assert held_count(first + T_DCO / 2 + 10 * PS) == 1
    assert held_count(first + T_DCO / 2 - 10 * PS) == 0
    # after the next rise the counter reads 2, the capture still 1
    assert count_at(first + T_DCO + 10 * PS) == 2
    assert held_count(first + T_DCO + 10 * PS) == 1


def test_held_count_before_any_falling_edge_fails():
    with pytest.raises(BenchError):
        held_count(RING_START + T_DCO / 2 - 10 * PS)


def test_ideal_fall_precedes_the_pin_edge_at_the_stage_phase():
    assert ideal_fall(0, RING_START + 10.5 * T_DCO + 300 * PS) == pytest.approx(RING_START + 10.5 * T_DCO)
    assert ideal_fall(0, RING_START + 10.5 * T_DCO - 10 * PS) == pytest.approx(RING_START + 9.5 * T_DCO)
    assert ideal_fall(2, RING_START + 10.9 * T_DCO) == pytest.approx(RING_START + (10 + 5 / 6) * T_DCO)
    assert ideal_fall(1, RING_START + 10.9 * T_DCO) == pytest.approx(RING_START + (10 + 1 / 6) * T_DCO)


def test_ideal_fall_of_no_stage_fails():
    with pytest.raises(BenchError):
        ideal_fall(3, 5 * NS)
    with pytest.raises(BenchError):
        ideal_fall(0, np.nan)


def test_schedule_sweeps_each_stage_in_turn_over_the_span():
    cycles = schedule(4)
    assert len(cycles) == 16
    assert [cycle["stage"] for cycle in cycles] == [3, 3] + [0] * 5 + [2] * 5 + [1] * 4
    # no REFD in the cycle before each stage, whose codes are launched while a capture may be in flight
    assert [index for index, cycle in enumerate(cycles) if cycle["refd"] is None] == [1, 6, 11]
    assert cycles[0]["refd"] == pytest.approx(FIRST_REF + INSERTION)
    for stage, first in ((0, 2), (2, 7), (1, 12)):
        offsets = [cycle["offset"] for cycle in cycles[first:first + 4]]
        assert offsets == pytest.approx(np.array([-3, -1, 1, 3]) * T_DCO / 8)
        assert all(cycle["stage"] == stage for cycle in cycles[first:first + 4])
    phase = {0: 0.0, 2: 1 / 3, 1: 2 / 3}
    for index, cycle in enumerate(cycles):
        assert cycle["ref"] == pytest.approx(FIRST_REF + index * 4.25 * T_DCO)
        if cycle["refd"] is None:
            assert cycle["pcw"] == cycles[index - 1]["pcw"]
            continue
        if cycle["stage"] == 3:
            assert cycle["pcw"] == 0
            continue
        assert cycle["refd"] - cycle["target"] == pytest.approx(cycle["offset"])
        turns = (cycle["target"] - RING_START) / T_DCO - phase[cycle["stage"]]
        assert turns == pytest.approx(round(turns), abs=1e-6)
        assert 0 <= cycle["target"] - cycle["ref"] - INSERTION < T_DCO
        # stage 0 has risen k - 1 times since the reset at its k-th edge; PCW is the count
        # two rising edges of stage 0 before the target, since the window opens a period early
        rises = int(np.floor((cycle["target"] - RING_START) / T_DCO + 1e-6)) - 1
        assert cycle["pcw"] == (rises - 2) % 64


def test_schedule_first_capture_by_hand():
    cycle = schedule(16)[2]
    # REF at 11.625 periods after the ring's start; 2 ns later the ring is 13.15 periods in
    assert cycle["ref"] == pytest.approx(RING_START + 11.625 * T_DCO)
    assert cycle["target"] == pytest.approx(RING_START + 14 * T_DCO)
    assert cycle["refd"] == pytest.approx(RING_START + (14 - 15 / 32) * T_DCO)
    # the counter's first rise after the reset is the ring's third, so it reads 13 at the target
    assert cycle["pcw"] == 11


def test_schedule_reads_each_count_before_the_next_refd():
    cycles = schedule(16)
    sent = [cycle for cycle in cycles if cycle["refd"] is not None]
    for before, after in zip(sent, sent[1:]):
        assert before["cnt_read"] == after["refd"]
        assert after["refd"] - before["refd"] >= 4 * T_DCO
    for before, after in zip(cycles, cycles[1:]):
        assert after["ref"] - before["ref"] == pytest.approx(before["length"])
        assert before["snap_read"] == pytest.approx(after["ref"] - 0.3 * NS)
        assert before["fall"] - before["ref"] == pytest.approx(before["length"] / 2)
    # the boundary cycle before stage 0 reads the same word as the stage 3 cycle
    assert cycles[1]["cnt_read"] == cycles[0]["cnt_read"] == cycles[2]["refd"]
    last = cycles[-1]
    assert last["length"] == pytest.approx(8.5 * T_DCO)
    assert last["cnt_read"] == last["snap_read"] == pytest.approx(last["ref"] + 8.5 * T_DCO - 0.3 * NS)


def test_schedule_holds_the_first_word_of_zeros_for_a_whole_reference_period():
    cycles = schedule(16)
    held = [index for index, cycle in enumerate(cycles) if cycle["length"] == T_REF]
    assert held == [14]
    cycle = cycles[14]
    # stage 0, 369 ps after its edge in the counter's cycle 0: the next falling edge loads 0
    assert cycle["stage"] == 0 and cycle["offset"] == pytest.approx(9 * T_DCO / 32)
    assert cycle["pcw"] == 62
    assert cycle["fall"] - cycle["ref"] == pytest.approx(T_REF / 2)
    assert cycle["refd_fall"] - cycle["refd"] == pytest.approx(T_REF / 2)
    assert cycle["cnt_read"] - cycle["refd"] > 15 * NS
    for other in cycles[:-1]:
        if other["refd"] is not None and other is not cycle:
            assert other["refd_fall"] - other["refd"] == pytest.approx(2 * T_DCO)
            assert other["length"] == pytest.approx(4.25 * T_DCO)
    # a stage alone reaches no word of zeros in 16 captures and has no long cycle
    assert all(other["length"] != T_REF for other in schedule(16, stages=(1,)))


def test_schedule_of_nothing_fails():
    with pytest.raises(BenchError):
        schedule(0)
    with pytest.raises(BenchError):
        schedule(4, 100 * PS, -100 * PS)
    with pytest.raises(BenchError):
        schedule(4, stages=(0, 3))


def test_next_after_and_last_before_are_strict():
    edges = np.array([1.0, 2.0, 3.0]) * NS
    assert next_after(edges, 2 * NS) == 3 * NS
    assert last_before(edges, 2 * NS) == 1 * NS
    with pytest.raises(MeasureError):
        next_after(edges, 3 * NS)
    with pytest.raises(MeasureError):
        last_before(edges, 1 * NS)
    with pytest.raises(MeasureError):
        next_after(np.array([1.0, 3.0, 2.0]) * NS, 0.0)


def test_accepted_edges_near_setup_and_ambiguity():
    # setup 200 ps, ambiguity 60 ps
    falls = np.array([1.0, 2.0, 3.0, 4.0]) * NS
    assert accepted_edges(falls, 2.5 * NS) == pytest.approx([3 * NS])
    assert accepted_edges(falls, 3 * NS - 150 * PS) == pytest.approx([3 * NS, 4 * NS])
    assert accepted_edges(falls, 3 * NS - 250 * PS) == pytest.approx([3 * NS])
    assert accepted_edges(falls, 2 * NS + 45 * PS) == pytest.approx([3 * NS, 2 * NS])
    assert accepted_edges(falls, 2 * NS + 80 * PS) == pytest.approx([3 * NS])


def test_accepted_edges_of_missing_or_garbled_falls_fail():
    with pytest.raises(MeasureError):
        accepted_edges(np.array([1.0, 2.0]) * NS, 2.5 * NS)
    with pytest.raises(MeasureError):
        accepted_edges(np.array([1.0, 3.0, 2.0, 4.0]) * NS, 1.5 * NS)
    with pytest.raises(MeasureError):
        accepted_edges(np.array([1.0, np.nan, 3.0]) * NS, 1.5 * NS)


def test_capture_margin_is_the_nearest_change_on_either_side():
    changes = np.array([1.0, 1.3, 2.0]) * NS
    assert capture_margin(1.2 * NS, changes) == pytest.approx(100 * PS)
    assert capture_margin(1.12 * NS, changes) == pytest.approx(120 * PS)
    assert capture_margin(2.5 * NS, changes) == pytest.approx(500 * PS)


def test_capture_margin_without_changes_fails():
    with pytest.raises(MeasureError):
        capture_margin(1.0 * NS, np.array([]))
    with pytest.raises(MeasureError):
        capture_margin(1.0 * NS, np.array([0.5, np.nan]) * NS)


def test_window_around_measures_the_one_pulse_that_brackets_its_target():
    start, stop, target = 10 * NS, 30 * NS, 13 * NS
    lead, lag = window_around(np.array([5.0, 12.1]) * NS, np.array([6.0, 13.3]) * NS, target, start, stop)
    assert lead == pytest.approx(900 * PS) and lag == pytest.approx(300 * PS)
    # the span's edges: a rise at its start is in, one at its stop is out
    assert window_around(np.array([12.0, 30.0]) * NS, np.array([13.3]) * NS, 13 * NS, 12 * NS, stop) == (
        pytest.approx(1 * NS), pytest.approx(300 * PS))


def test_window_around_refuses_a_window_that_misses_its_target_or_a_second_pulse():
    start, stop, target = 10 * NS, 30 * NS, 13 * NS
    # opens after the target, closes before it, never opens, never closes
    assert window_around(np.array([13.1]) * NS, np.array([13.3]) * NS, target, start, stop) is None
    assert window_around(np.array([12.1]) * NS, np.array([12.9]) * NS, target, start, stop) is None
    # open less than 150 ps on either side of the target, or still open a period away from it
    assert window_around(np.array([12.9]) * NS, np.array([13.3]) * NS, target, start, stop) is None
    assert window_around(np.array([12.1]) * NS, np.array([13.1]) * NS, target, start, stop) is None
    assert window_around(np.array([11.6]) * NS, np.array([13.3]) * NS, target, start, stop) is None
    assert window_around(np.array([12.1]) * NS, np.array([14.4]) * NS, target, start, stop) is None
    assert window_around(np.array([]), np.array([13.3]) * NS, target, start, stop) is None
    assert window_around(np.array([12.1]) * NS, np.array([]), target, start, stop) is None
    # a second pulse in the same cycle
    assert window_around(np.array([12.1, 20.0]) * NS, np.array([13.3, 20.5]) * NS, target, start,
                         stop) is None


def test_window_around_with_a_target_outside_its_cycle_or_garbled_edges_fails():
    with pytest.raises(MeasureError):
        window_around(np.array([12.1]) * NS, np.array([13.3]) * NS, 31 * NS, 10 * NS, 30 * NS)
    with pytest.raises(MeasureError):
        window_around(np.array([12.1]) * NS, np.array([13.3]) * NS, np.nan, 10 * NS, 30 * NS)
    with pytest.raises(MeasureError):
        window_around(np.array([12.1, 11.0]) * NS, np.array([13.3]) * NS, 13 * NS, 10 * NS, 30 * NS)


def words(values, vdd=1.8, prefix="cnt"):
    """Bits of each value in turn, 5 ns each, at a third and two thirds of vdd."""
    time = np.linspace(0.0, 5 * NS * len(values), 100 * len(values) + 1)
    slot = np.minimum((time // (5 * NS)).astype(int), len(values) - 1)
    data = {"time": time}
    for bit in range(6):
        data[f"v({prefix}{bit})"] = np.where((np.array(values)[slot] >> bit) & 1, 2 * vdd / 3, vdd / 3)
    return data


def test_word_reads_the_bits_in_order():
    data = words([37, 26])
    assert word(data, "cnt", [2 * NS, 8 * NS], 1.8).tolist() == [37, 26]


def test_word_of_a_missing_or_garbled_bit_fails():
    data = words([37, 26])
    with pytest.raises(MeasureError):
        word(data, "snap", [2 * NS], 1.8)
    with pytest.raises(MeasureError):
        word(data, "cnt", [12 * NS], 1.8)
    del data["v(cnt3)"]
    with pytest.raises(MeasureError):
        word(data, "cnt", [2 * NS], 1.8)
    data = words([37, 26])
    data["v(cnt1)"][50] = np.nan
    with pytest.raises(MeasureError):
        word(data, "cnt", [2 * NS], 1.8)


def row(stage, margin=None, increment=None, cnt=5, cnt_expected=(5,), snap=4, snap_expected=(4,),
        next_edge=False, window_ok=True, lead=None, lag=None):
    return {"stage": stage, "cnt": cnt, "cnt_expected": list(cnt_expected), "snap": snap,
            "snap_expected": list(snap_expected), "margin_ps": margin, "increment_ps": increment,
            "next_edge": next_edge, "window_ok": window_ok, "lead_window_ps": lead, "lag_window_ps": lag}


def test_summary_counts_errors_and_picks_the_worst_margins_in_either_order():
    rows = [row(3), row(0, 300.0, 90.0, next_edge=True, lead=880.0, lag=310.0),
            row(0, 200.0, 250.0, cnt=6, lead=905.0, lag=290.0),
            row(2, 150.0, 120.0, snap=7, snap_expected=(5, 6), lead=870.0, lag=330.0),
            row(1, 400.0, 110.0, window_ok=False)]
    for order in (rows, rows[::-1]):
        result = summary(order)
        assert (result["count_errors"], result["snap_errors"], result["window_errors"]) == (1, 1, 1)
        assert result["next_edge"] == 1
        assert result["margin_ps"] == 150.0
        assert result["increment_margin_ps"] == 90.0
        assert result["margin_stage0_ps"] == 200.0
        assert result["margin_stage1_ps"] == 400.0
        assert result["margin_stage2_ps"] == 150.0
        # the wrong window has no figures
        assert result["window_lead_min_ps"] == 870.0 and result["window_lead_max_ps"] == 905.0
        assert result["window_lag_min_ps"] == 290.0 and result["window_lag_max_ps"] == 330.0


def test_summary_counts_no_capture_in_a_cycle_without_refd():
    rows = [row(3), row(0, 300.0, 90.0), row(0, cnt=9, cnt_expected=(5,)), row(2, 150.0, 120.0)]
    rows[2]["cnt_expected"] = None
    for order in (rows, rows[::-1]):
        assert summary(order)["count_errors"] == 0
    rows[2]["cnt_expected"] = [5]
    assert summary(rows)["count_errors"] == 1


def test_summary_of_one_stage_leaves_the_others_unmeasured():
    result = summary([row(3), row(2, 150.0, 120.0)])
    assert np.isnan(result["margin_stage0_ps"]) and result["margin_stage2_ps"] == 150.0
    # and a run with no window measured prints no window figure
    assert np.isnan(result["window_lead_min_ps"]) and np.isnan(result["window_lag_max_ps"])


def test_summary_without_captures_or_with_a_garbled_row_fails():
    with pytest.raises(MeasureError):
        summary([row(3)])
    with pytest.raises(MeasureError):
        summary([row(0, np.nan, 100.0)])
    with pytest.raises(MeasureError):
        summary([row(0, 100.0, 100.0, lead=np.nan, lag=300.0)])
    broken = row(0, 100.0, 100.0)
    del broken["snap_expected"]
    with pytest.raises(KeyError):
        summary([broken])


def signoff_environment(tmp_path, **changes):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    environ = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(tmp_path / "cntwin.spice"),
               "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_VDD": "1.71", "SIGNOFF_CORNER": "ss_cold"}
    environ.update(changes)
    return {key: value for key, value in environ.items() if value is not None}


def test_signoff_setup_reads_the_environment(tmp_path):
    setup = signoff_setup(signoff_environment(tmp_path))
    assert setup["vdd"] == 1.71 and setup["corner"] == "ss_cold"
    assert setup["header"] == tmp_path / "header.spice" and setup["dir"] == tmp_path / "run"


def test_signoff_setup_with_a_missing_or_garbled_variable_fails(tmp_path):
    for changes in ({"SIGNOFF_VDD": None}, {"SIGNOFF_VDD": "high"}, {"SIGNOFF_VDD": "1.8e3"},
                    {"SIGNOFF_NETLIST": ""}, {"SIGNOFF_HEADER": str(tmp_path / "none.spice")}):
        with pytest.raises(BenchError):
            signoff_setup(signoff_environment(tmp_path, **changes))


def test_the_deck_takes_models_and_temperature_from_the_header_alone(tmp_path):
    setup = signoff_setup(signoff_environment(tmp_path))
    text = deck(setup, schedule(16), 50 * PS, "cntwin.raw")
    assert f".include {tmp_path / 'header.spice'}\n" in text
    assert f".include {tmp_path / 'cntwin.spice'}\n" in text
    assert ".options klu\n" in text and "vdut vdut 0 1.71\n" in text
    assert ".temp" not in text and ".lib" not in text and "sky130.lib.spice" not in text


def pwl_points(text, source):
    line = next(line for line in text.splitlines() if line.startswith(f"{source} "))
    values = line[line.index("PWL(") + 4:line.rindex(")")].split()
    return [(float(at.rstrip("n")) * NS, float(value)) for at, value in zip(values[::2], values[1::2])]


def test_the_deck_sends_refd_in_each_cycle_but_the_boundaries_and_launches_codes_after_ref_falls(tmp_path):
    setup = signoff_setup(signoff_environment(tmp_path))
    cycles = schedule(16)
    text = deck(setup, cycles, 50 * PS, "cntwin.raw")
    refd = pwl_points(text, "vrefd")
    rises = [at for (at, value), (_, before) in zip(refd[1:], refd) if value > before]
    assert len(rises) == 49
    sent = [cycle["refd"] for cycle in cycles if cycle["refd"] is not None]
    assert np.array(rises) - 60 * PS == pytest.approx(np.array(sent), abs=0.1 * PS)
    # STG[1] reads 1, 0, 1, 0 for stages 3, 0, 2, 1 and moves 300 ps after REF falls in each
    # boundary cycle
    stage_bit1 = pwl_points(text, "vstg1")
    changes = [at - 60 * PS for (at, value), (_, before) in zip(stage_bit1[1:], stage_bit1) if value != before]
    assert changes == pytest.approx([cycles[index]["fall"] + 0.3 * NS for index in (1, 18, 35)], abs=0.1 * PS)
    assert [cycles[index]["refd"] for index in (1, 18, 35)] == [None] * 3
    stop = float(re.search(r"^tran 1p (\S+)n", text, re.M).group(1)) * NS
    assert stop > cycles[-1]["cnt_read"]


def test_a_corner_by_hand_writes_the_kit_section_and_temperature(tmp_path):
    setup = kit_setup("ss_cold", tmp_path)
    header = setup["header"].read_text()
    assert "parameters_fet_ss.spice" in header and "res_high__cap_high.spice" in header
    assert header.endswith(".temp -40\n") and setup["vdd"] == 1.71
    # signoff's start-up settings, so that a run by hand gives sign-off's figures
    assert "set ngbehavior=hsa\n" in (tmp_path / ".spiceinit").read_text()
