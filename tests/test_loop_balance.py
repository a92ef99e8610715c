from pathlib import Path

import numpy as np
import pytest

import loop

MEASURED = {"f_low": 778.65e6, "f_high": 763.54e6, "trim_lsb": 1.9e-12}


def test_early_share_and_motion_over_the_last_cycles():
    decision = np.array([-1] * 7 + [1] * 15 + [-1] * 5)
    fine = np.concatenate([np.full(7, 90.0), 100.0 + 0.25 * np.arange(21)])
    share, motion = loop.decision_motion(decision, fine, 20)
    assert share == pytest.approx(15 / 20)
    assert motion == pytest.approx(0.25)


def test_falling_fine_word_gives_negative_motion():
    decision = np.array([1, -1] * 10)
    fine = 205.0 - np.arange(21) / 8
    share, motion = loop.decision_motion(decision, fine, 20)
    assert share == pytest.approx(0.5)
    assert motion == pytest.approx(-1 / 8)


def test_all_late_reads_no_early_share():
    share, motion = loop.decision_motion(-np.ones(20), np.full(21, 120.0), 20)
    assert share == 0.0
    assert motion == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("decision, fine", [
    (np.ones(19), np.full(21, 100.0)),
    (np.ones(20), np.full(20, 100.0)),
    (np.array([1] * 19 + [0]), np.full(21, 100.0)),
    (np.ones(20), np.array([100.0] * 20 + [np.nan])),
])
def test_short_or_garbled_inputs_fail(decision, fine):
    with pytest.raises(loop.BenchError):
        loop.decision_motion(decision, fine, 20)


def test_both_signs_from_the_first_injected_edge():
    decision = np.array([-1, 1, 1, 1, -1])
    assert loop.both_signs(decision, 0)
    assert loop.both_signs(decision, 1)
    assert not loop.both_signs(np.array([-1, 1, 1, 1]), 1)
    with pytest.raises(loop.BenchError):
        loop.both_signs(decision, 5)


def characteristic(beta, zero_ps, sampling_ps):
    return {"beta": beta, "zero_ps": zero_ps, "sampling_ps": sampling_ps,
            "d_ps": zero_ps - sampling_ps}


def test_residual_offset_moves_with_the_trim():
    table = characteristic(0.5, 40.0, 30.0)
    assert loop.residual_offset(table, 32, 2e-12) == pytest.approx(10e-12)
    # a lower trim fires the injection earlier, so its zero point comes earlier
    assert loop.residual_offset(table, 30, 2e-12) == pytest.approx(6e-12)
    assert loop.residual_offset(table, 35, 2e-12) == pytest.approx(16e-12)


@pytest.mark.parametrize("zero_ps, sampling_ps", [(40.0, 30.0), (150.4, 132.9), (100.2, 106.1)])
def test_calibrated_trim_leaves_half_a_code(zero_ps, sampling_ps):
    table = characteristic(0.575, zero_ps, sampling_ps)
    trim, railed = loop.calibrated_trim(table, 1.9e-12)
    assert not railed
    assert abs(loop.residual_offset(table, trim, 1.9e-12)) <= 0.95e-12 + 1e-18


def test_balance_kick_and_distance_known():
    fine_now = loop.fine_for_frequency(MEASURED, loop.F_TARGET)
    # zero point 4 ps after the sampling instant, beta 0.25: the kick is 4 / 3 ps a cycle
    table = characteristic(0.25, 34.0, 30.0)
    kick, distance = loop.balance_distance(table, 32, 1.9e-12, MEASURED, 1.0, fine_now)
    assert kick == pytest.approx(4e-12 / 3)
    # the ring must run fast by the kick a reference cycle, so the fine word must fall
    slope = loop.period_slope(MEASURED, 64, 192)
    expected = -(kick / loop.T_REF) / loop.F_TARGET / slope
    assert distance == pytest.approx(expected, rel=2e-3)
    assert distance == pytest.approx(-0.440, abs=0.005)


def test_balance_distance_follows_the_residual_sign_and_load():
    fine_now = loop.fine_for_frequency(MEASURED, loop.F_TARGET)
    late = characteristic(0.5, 26.0, 30.0)
    kick, distance = loop.balance_distance(late, 32, 1.9e-12, MEASURED, 1.0, fine_now)
    assert kick == pytest.approx(-4e-12)
    assert distance > 0
    # a ring that the loop loads 100 ppm slow needs a lower word for the same frequency
    _, loaded = loop.balance_distance(late, 32, 1.9e-12, MEASURED, 1 - 100e-6, fine_now)
    assert loaded < distance


@pytest.mark.parametrize("beta, ratio, fine", [(1.0, 1.0, 100.0), (0.0, 1.0, 100.0),
                                               (0.5, 0.0, 100.0), (0.5, 1.0, np.nan)])
def test_balance_distance_unusable_inputs_fail(beta, ratio, fine):
    with pytest.raises(loop.BenchError):
        loop.balance_distance(characteristic(beta, 34.0, 30.0), 32, 1.9e-12, MEASURED, ratio,
                              fine)


def fit(beta, d_ps):
    return {"beta": beta, "d_ps": d_ps}


def test_fit_within_tolerance():
    beta, d_ps, held = loop.fit_differences(fit(0.60, 33.0), fit(0.575, 31.2), 1.9e-12)
    assert beta == pytest.approx(0.025)
    assert d_ps == pytest.approx(1.8)
    assert held


@pytest.mark.parametrize("fitted, leaf", [
    (fit(0.733, 31.2), fit(0.575, 31.2)),
    (fit(0.575, 31.2), fit(0.733, 31.2)),
    (fit(0.575, 78.8), fit(0.575, 31.2)),
    (fit(0.575, 31.2), fit(0.575, 78.8)),
    (fit(0.576, 33.2), fit(0.575, 31.2)),
    (fit(0.576, 29.2), fit(0.575, 31.2)),
])
def test_fit_outside_tolerance_in_either_order(fitted, leaf):
    beta, d_ps, held = loop.fit_differences(fitted, leaf, 1.9e-12)
    assert not held
    assert beta == pytest.approx(fitted["beta"] - leaf["beta"])
    assert d_ps == pytest.approx(fitted["d_ps"] - leaf["d_ps"])


@pytest.mark.parametrize("fitted", [{"beta": 0.6}, fit(np.nan, 31.0), fit(0.6, None)])
def test_fit_missing_figure_fails(fitted):
    with pytest.raises(loop.BenchError):
        loop.fit_differences(fitted, fit(0.575, 31.2), 1.9e-12)


def test_fit_without_trim_step_fails():
    with pytest.raises(loop.BenchError):
        loop.fit_differences(fit(0.6, 31.0), fit(0.575, 31.2), 0.0)


def test_stage_times_wall_and_processor_minutes():
    run_dir = Path("/run")
    # (deck, start, wall seconds, processor seconds): two runs that share a core show a wall
    # time longer than their processor time
    runs = [(run_dir / "supplies/regulator_loads.sp", 0.0, 60.0, 60.0),
            (run_dir / "supplies/regulator_state.sp", 60.0, 6.0, 6.0),
            (run_dir / "injection_transistor/transistor_00/transistor_00.sp", 100.0, 120.0, 90.0),
            (run_dir / "injection_transistor/transistor_01/transistor_01.sp", 220.0, 150.0, 80.0),
            (run_dir / "injection_transistor/transistor_02/transistor_02.sp", 220.0, 90.0, 70.0),
            (run_dir / "ring0/fit_ring0.sp", 100.0, 30.0, 30.0),
            (run_dir / "ring0/injection/fitted_00/fitted_00.sp", 130.0, 60.0, 45.0),
            (run_dir / "transistor_start.sp", 100.0, 300.0, 300.0),
            (run_dir / "transistor.sp", 400.0, 1200.0, 900.0)]
    times = loop.stage_times(runs, run_dir)
    assert times["regulator_state"] == pytest.approx((66 / 60, 66 / 60))
    assert times["injection_characteristics"] == pytest.approx((270 / 60, 285 / 60))
    assert times["ring_fit"] == pytest.approx((0.5, 0.5))
    assert times["probes"] == pytest.approx((5.0, 5.0))
    assert times["transistor_run"] == pytest.approx((20.0, 15.0))
    assert "settling_run" not in times


def test_stage_of_an_unknown_deck_fails():
    with pytest.raises(loop.BenchError):
        loop.stage_of(Path("/run/scratch.sp"), Path("/run"))


def ring_data(period, stop, phase):
    time_axis = np.arange(0.0, stop, period / 100)
    data = {"time": time_axis, "v(xana.xcore.vreg_o)": np.full(time_axis.size, 1.5)}
    for stage in range(3):
        data[f"v(xana.xcore.n{stage})"] = 0.75 - 0.75 * np.cos(
            2 * np.pi * (time_axis - phase - stage * period / 3) / period)
    return data


def test_pattern_edges_inside_the_last_cycles():
    period = 1 / loop.F_TARGET
    data = ring_data(period, 30 * loop.T_REF, 0.1e-9)
    boundaries = 3e-9 + loop.T_REF * np.arange(26)
    edges, bounds = loop.pattern_edges(data, boundaries, 20)
    assert bounds[0] == pytest.approx(boundaries[5])
    assert bounds.size == 21
    for stage in range(3):
        assert edges[stage][0] >= bounds[0]
        assert edges[stage][-1] < bounds[-1]
        assert edges[stage].size in (305, 306)
        assert np.diff(edges[stage]) == pytest.approx(np.full(edges[stage].size - 1, period),
                                                      rel=1e-3)


def test_pattern_edges_too_few_cycles_fail():
    period = 1 / loop.F_TARGET
    data = ring_data(period, 30 * loop.T_REF, 0.1e-9)
    with pytest.raises(loop.BenchError):
        loop.pattern_edges(data, 3e-9 + loop.T_REF * np.arange(20), 20)


def test_pattern_edges_feed_the_pattern_measure():
    from model import pattern

    period = 1 / loop.F_TARGET
    data = ring_data(period, 30 * loop.T_REF, 0.1e-9)
    boundaries = 3e-9 + loop.T_REF * np.arange(26)
    edges, bounds = loop.pattern_edges(data, boundaries, 20)
    result = pattern.measure(edges, bounds, loop.F_TARGET)
    assert result.repeat == 4
    assert result.amplitude_ps < 0.05
    # a 4 ps step every fourth reference cycle on stage 1 is a pattern
    shifted = [edges[0], edges[1] + 4e-12 * (((edges[1] - bounds[0]) // loop.T_REF) % 4 == 0),
               edges[2]]
    result = pattern.measure(shifted, bounds, loop.F_TARGET)
    assert result.stage == 1
    assert result.amplitude_ps > 1.0


def staged(zero_ps, sampling_ps, stage_zero_ps):
    return {"beta": 0.575, "zero_ps": zero_ps, "sampling_ps": sampling_ps,
            "stage_zero_ps": list(stage_zero_ps)}


def test_stage_trims_follow_each_stage_zero():
    leaf = staged(140.0, 132.4, [135.0, 144.0, 141.0])
    trims, railed = loop.stage_trims(leaf, 2e-12)
    # mean code 28.2; stage 0's zero lies 5 ps before the three's mean, so it needs 2.5 codes more
    assert trims == (31, 26, 28)
    assert not railed
    spread = [trims[stage] * 2 + leaf["stage_zero_ps"][stage] for stage in range(3)]
    assert max(spread) - min(spread) <= 2.0 + 1e-9


def test_stage_trims_take_the_mean_from_the_leaf_and_the_spread_from_the_deck():
    leaf = staged(140.0, 132.4, [140.0, 140.0, 140.0])
    deck = staged(180.0, 150.0, [170.0, 182.0, 188.0])
    trims, _ = loop.stage_trims(leaf, 2e-12, deck)
    assert trims == (33, 27, 24)
    assert loop.stage_trims(leaf, 2e-12)[0] == (28, 28, 28)


def test_stage_trims_railed_and_garbled():
    _, railed = loop.stage_trims(staged(140.0, 20.0, [139.0, 140.0, 141.0]), 1.9e-12)
    assert railed
    with pytest.raises(loop.BenchError):
        loop.stage_trims(staged(140.0, 132.0, [139.0, 140.0]), 1.9e-12)
    with pytest.raises(loop.BenchError):
        loop.stage_trims(staged(140.0, 132.0, [139.0, np.nan, 141.0]), 1.9e-12)
    with pytest.raises(loop.BenchError):
        loop.stage_trims({"zero_ps": 140.0, "sampling_ps": 132.0}, 1.9e-12)


def test_residual_offset_takes_the_mean_trim():
    table = characteristic(0.5, 40.0, 30.0)
    assert loop.residual_offset(table, (30, 32, 34), 2e-12) == pytest.approx(10e-12)
    assert loop.residual_offset(table, (29, 30, 31), 2e-12) == pytest.approx(6e-12)


def test_fine_motion_sees_through_the_cells_dither():
    # a word creeping up by 1/64 code a cycle, read through quarter-code cells that a
    # first-order modulator dithers
    creep = 204.5 + np.arange(21) / 64
    read, error = [], 0.0
    for value in creep:
        cells = np.floor((value + error) * 4) / 4
        error += value - cells
        read.append(cells)
    _, motion = loop.decision_motion(np.ones(20), read, 20)
    assert motion == pytest.approx(1 / 64, rel=0.25)
    _, still = loop.decision_motion(np.ones(20), np.tile([204.5, 204.75], 11)[:21], 20)
    assert abs(still) < 0.002
