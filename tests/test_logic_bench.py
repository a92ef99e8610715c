import sys
from pathlib import Path

import pytest

from logic import CHECKS, LogicError, check_results, cases_failed, unknown_outputs

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import loop_model as lm  # noqa: E402
from model.plant import Codes, Plant, PlantError, PlantSettings  # noqa: E402


def test_a_pass_line_counts_no_unknown_output():
    assert unknown_outputs("PASS ctrl_reset_values\nPASS outputs_known\n") == 0


def test_a_fail_line_gives_its_count():
    text = "PASS ctrl_reset_values\nFAIL outputs_known (17 unknown of 640 samples)\n"
    assert unknown_outputs(text) == 17


def test_a_missing_or_garbled_line_fails():
    with pytest.raises(LogicError):
        unknown_outputs("PASS ctrl_reset_values\n")
    with pytest.raises(LogicError):
        unknown_outputs("FAIL outputs_known (many)\n")
    with pytest.raises(LogicError):
        unknown_outputs("")


# check lines

def lines(verdicts):
    return "".join(f"{verdict} {name} (figure {index})\n" for index, (name, verdict) in enumerate(verdicts))


def test_failed_checks_are_counted():
    text = lines([("first", "PASS"), ("second", "FAIL"), ("third", "FAIL")])
    assert check_results(text, ["first", "second", "third"]) == 2
    assert check_results(lines([("first", "PASS"), ("second", "PASS")]), ["first", "second"]) == 0


def test_order_does_not_matter():
    text = lines([("second", "FAIL"), ("first", "PASS")])
    assert check_results(text, ["first", "second"]) == 1


def test_a_missing_check_fails():
    with pytest.raises(LogicError, match="second"):
        check_results(lines([("first", "PASS")]), ["first", "second"])
    with pytest.raises(LogicError):
        check_results("", ["first"])


def test_a_garbled_or_repeated_line_fails():
    with pytest.raises(LogicError):
        check_results("PASS first (ok)\nPAS second (ok)\n", ["first", "second"])
    with pytest.raises(LogicError):
        check_results("PASS first\n", ["first"])
    with pytest.raises(LogicError):
        check_results("PASS first (ok)\nFAIL first (ok)\n", ["first"])
    with pytest.raises(LogicError):
        check_results(lines([("first", "PASS"), ("other", "PASS")]), ["first"])


def test_the_bench_list_holds_each_name_once():
    assert len(CHECKS) == len(set(CHECKS))


# cocotb results

PASSED = '<testsuites><testsuite><testcase name="a"/><testcase name="b"/></testsuite></testsuites>'
FAILED = ('<testsuites><testsuite><testcase name="a"/><testcase name="b"><failure message="x"/>'
          '</testcase><testcase name="c"><error/></testcase></testsuite></testsuites>')


def test_results_give_the_cases_that_failed():
    assert cases_failed(PASSED) == []
    assert cases_failed(FAILED) == ["b", "c"]


def test_empty_or_garbled_results_fail():
    with pytest.raises(LogicError):
        cases_failed("<testsuites></testsuites>")
    with pytest.raises(LogicError):
        cases_failed("<testsuites><testcase")
    with pytest.raises(LogicError):
        cases_failed("")


# plant

def codes(**changes):
    base = dict(coarse=16, fine=128, dsm=0, dtc_code=0, pcw=0, stg=0, inj_en=0, trims=(32, 32, 32),
                dithers=(4, 4, 4))
    base.update(changes)
    return Codes(**base)


def quiet(**changes):
    settings = dict(walk=0.0, detector_noise=0.0, detector_offsets=(0.0, 0.0, 0.0))
    settings.update(changes)
    return PlantSettings(**settings)


def test_the_ring_period_follows_band_and_fine_code():
    plant = Plant(quiet())
    centre = 1 / 747e6
    assert plant.period_of(16, 128, 0) == pytest.approx(centre * (1 + 150e-6 * 0.5))
    assert plant.period_of(17, 128, 0) == pytest.approx(plant.period_of(16, 128, 0) * 1.0275)
    # a fine code or four quarter cells add load and slow the ring by 150 ppm
    assert plant.period_of(16, 129, 0) / plant.period_of(16, 128, 0) == pytest.approx(1 + 150e-6, rel=1e-6)
    assert plant.period_of(16, 128, 0xF) == pytest.approx(plant.period_of(16, 129, 0))
    assert plant.period_of(16, 128, 0b0011) > plant.period_of(16, 128, 0b0001)


def test_landing_sign_and_stage_order():
    plant = Plant(quiet())
    plant.period = 1.3e-9
    # the reference 10 ps after stage 0's edge: the ring came first
    assert plant.landing(10e-12 / 1.3e-9, 0) == pytest.approx(10e-12)
    assert plant.landing(-10e-12 / 1.3e-9, 0) == pytest.approx(-10e-12)
    # stage 2 rises a third after stage 0, stage 1 two thirds after it
    assert plant.landing(1 / 3, 2) == pytest.approx(0.0, abs=1e-18)
    assert plant.landing(2 / 3 + 0.01, 1) == pytest.approx(0.01 * 1.3e-9)


def test_capture_counts_on_the_stage_falling_edge():
    plant = Plant(quiet())
    plant.count_offset = 5
    # before stage 0's fall at 0.5 the count is still that of cycle 0
    assert plant.capture(0.1, 0) == 5
    assert plant.capture(0.6, 0) == 6
    # stage 2 falls at 5/6, stage 1's copy comes from stage 0's fall before its own
    assert plant.capture(0.4, 2) == 5
    assert plant.capture(0.9, 2) == 6
    assert plant.capture(0.7, 1) == 5
    assert plant.count_of(63.2 - 5) == 63 and plant.count_of(64.2 - 5) == 0


def test_injection_pulls_toward_its_zero_point_within_its_corrections():
    plant = Plant(quiet(beta=0.5, correction_max=40e-12, correction_min=-40e-12))
    # a ring edge 20 ps early is delayed by half of that, a late one advanced
    assert plant.correction(20e-12, 0, 32) == pytest.approx(10e-12)
    assert plant.correction(-20e-12, 0, 32) == pytest.approx(-10e-12)
    assert plant.correction(200e-12, 0, 32) == pytest.approx(40e-12)
    assert plant.correction(-200e-12, 0, 32) == pytest.approx(-40e-12)


def test_trim_moves_the_zero_point_later():
    plant = Plant(quiet(beta=0.5, offsets=(30e-12, 0.0, 0.0), trim_step=2e-12))
    assert plant.skew(0, 32) == pytest.approx(30e-12)
    assert plant.skew(0, 17) == pytest.approx(0.0)
    # with D = +30 ps the injection holds the edge 30 ps late, so an edge on the balance is delayed
    assert plant.correction(0.0, 0, 32) == pytest.approx(15e-12)
    assert plant.correction(0.0, 0, 17) == pytest.approx(0.0)
    assert plant.residual_skews((17, 32, 42)) == pytest.approx((0.0, 0.0, 20e-12))


def edge_at(plant, offset, **changes):
    """Answer of an edge whose delayed reference lands offset (s) after stage 0's 100th edge."""
    period = plant.period_of(16, 128, 0)
    plant.period = period
    plant.count_offset = 0
    plant.phase = 100 + offset / period - 20e-9 / period
    return plant.edge(codes(pcw=100 - 2, **changes))


def test_detector_reads_early_when_the_ring_comes_first():
    assert edge_at(Plant(quiet(dtc_start=0.0)), 5e-12).det & 1 == 1
    assert edge_at(Plant(quiet(dtc_start=0.0)), -5e-12).det & 1 == 0
    # outside its window a detector keeps its last decision
    plant = Plant(quiet(dtc_start=0.0))
    plant.det = 0b001
    plant.period = plant.period_of(16, 128, 0)
    plant.phase = 100 - 5e-12 / plant.period - 20e-9 / plant.period
    plant.count_offset = 0
    assert plant.edge(codes(pcw=100 - 3)).det == 0b001


def test_a_dead_pulse_leaves_the_ring_alone():
    def moved(dead):
        plant = Plant(quiet(dead=(dead, False, False), dtc_start=0.0))
        edge_at(plant, 20e-12, inj_en=1)
        return (100 + 20e-12 / plant.period - plant.phase) * plant.period
    assert moved(False) == pytest.approx(0.6 * 20e-12, rel=1e-6)
    assert moved(True) == pytest.approx(0.0, abs=1e-18)


def test_ideal_gain_at_the_row_channel():
    plant = Plant(quiet())
    assert plant.ideal_gain(lm.CHANNEL) == pytest.approx(32768)
    plant = Plant(quiet(dtc_error=0.10))
    assert plant.ideal_gain(lm.CHANNEL) == pytest.approx(32768 / 1.1)


def test_frequency_error_needs_its_edges():
    plant = Plant(quiet())
    with pytest.raises(PlantError):
        plant.frequency_error_ppm(lm.CHANNEL, 10)


def test_bad_settings_fail():
    with pytest.raises(PlantError):
        PlantSettings(offsets=(0.0, 0.0))
    with pytest.raises(PlantError):
        PlantSettings(beta=1.2)
    with pytest.raises(PlantError):
        PlantSettings(correction_min=10e-12)
