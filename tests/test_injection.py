import numpy as np
import pytest

from model import injection


def line(offsets, beta, zero):
    return -beta * (np.asarray(offsets) - zero)


def test_zero_correction_known_line():
    offsets = np.linspace(-200e-12, 200e-12, 9)
    beta, zero = injection.zero_correction(offsets, line(offsets, 0.37, 40e-12))
    assert beta == pytest.approx(0.37, rel=1e-6)
    assert zero == pytest.approx(40e-12, abs=1e-15)


def test_zero_correction_order_does_not_matter():
    offsets = np.linspace(-200e-12, 200e-12, 9)
    corrections = line(offsets, 0.2, -30e-12)
    order = np.array([4, 0, 8, 2, 6, 1, 7, 3, 5])
    beta, zero = injection.zero_correction(offsets[order], corrections[order])
    assert beta == pytest.approx(0.2, rel=1e-6)
    assert zero == pytest.approx(-30e-12, abs=1e-15)


def test_zero_correction_uses_points_near_zero_only():
    # saturated corrections far from the zero point must not bend the fitted line
    offsets = np.linspace(-300e-12, 300e-12, 13)
    corrections = np.clip(line(offsets, 0.4, 0.0), -50e-12, 50e-12)
    beta, zero = injection.zero_correction(offsets, corrections)
    assert beta == pytest.approx(0.4, rel=1e-6)
    assert zero == pytest.approx(0.0, abs=1e-15)


def test_zero_correction_ignores_the_untouched_edges():
    # far ahead of the pulse the edge is not moved, and the tiny corrections there change sign
    offsets = np.linspace(-300e-12, 300e-12, 13)
    corrections = np.clip(line(offsets, 0.5, 20e-12), -60e-12, 60e-12)
    corrections[:3] = [0.3e-12, -0.2e-12, 0.1e-12]
    beta, zero = injection.zero_correction(offsets, corrections)
    assert beta == pytest.approx(0.5, rel=1e-6)
    assert zero == pytest.approx(20e-12, abs=1e-15)


def test_zero_correction_wrong_sign_fails():
    offsets = np.linspace(-200e-12, 200e-12, 9)
    with pytest.raises(injection.InjectionError):
        injection.zero_correction(offsets, -line(offsets, 0.3, 0.0))


def test_zero_correction_one_sign_fails():
    offsets = np.linspace(-200e-12, 200e-12, 9)
    with pytest.raises(injection.InjectionError):
        injection.zero_correction(offsets, np.full(9, 10e-12))


def test_decision_threshold_known():
    offsets = np.arange(-100, 101, 20) * 1e-12
    threshold, misread = injection.decision_threshold(offsets, offsets < 35e-12)
    assert threshold == pytest.approx(30e-12)
    assert misread == 0


def test_decision_threshold_sign():
    # an edge before the balance point reads early; the reverse pattern is a swapped detector
    offsets = np.arange(-100, 101, 20) * 1e-12
    early, _ = injection.decision_threshold(offsets, offsets < -45e-12)
    assert early == pytest.approx(-50e-12)
    _, misread = injection.decision_threshold(offsets, offsets > -45e-12)
    assert misread > 0


def test_decision_threshold_one_way_fails():
    offsets = np.arange(-100, 101, 20) * 1e-12
    with pytest.raises(injection.InjectionError):
        injection.decision_threshold(offsets, np.ones(offsets.size, dtype=bool))


def test_hold_range_takes_the_smaller_side():
    assert injection.hold_range_ppm([60e-12, -20e-12, 0.0]) == pytest.approx(1000.0)
    assert injection.hold_range_ppm([20e-12, -60e-12, 0.0]) == pytest.approx(1000.0)


def test_hold_range_one_direction_fails():
    with pytest.raises(injection.InjectionError):
        injection.hold_range_ppm([10e-12, 20e-12])


def test_code_levels_bits():
    levels = injection.code_levels(5, 93.6, (0, 63, 32), 1.8)
    assert [levels[f"c_{index}"] for index in range(5)] == [1.8, 0.0, 1.8, 0.0, 0.0]
    assert sum(levels[f"f_{index}"] / 1.8 * 2 ** index for index in range(8)) == 94
    assert sum(levels[f"trim1_{index}"] / 1.8 * 2 ** index for index in range(6)) == 63
    with pytest.raises(injection.InjectionError):
        injection.code_levels(32, 10, (0, 0, 0), 1.8)


def test_sampling_instant_adds_the_correction_at_balance():
    offsets = np.array([0.0, 100e-12, 200e-12])
    corrections = np.array([40e-12, 20e-12, -20e-12])
    assert injection.sampling_instant(offsets, corrections, 150e-12) == pytest.approx(150e-12)
    assert injection.sampling_instant(offsets, corrections, 50e-12) == pytest.approx(80e-12)
    assert injection.sampling_instant(offsets[::-1], corrections[::-1], 50e-12) == \
        pytest.approx(80e-12)


def test_sampling_instant_outside_the_sweep_fails():
    with pytest.raises(injection.InjectionError):
        injection.sampling_instant([0.0, 100e-12], [10e-12, -10e-12], 150e-12)


def test_zero_correction_two_points_only_when_allowed():
    offsets = np.array([-280e-12, -230e-12, 90e-12, 244e-12, 314e-12])
    corrections = np.array([0.1e-12, 0.4e-12, 56.7e-12, -52.0e-12, -95.5e-12])
    with pytest.raises(injection.InjectionError):
        injection.zero_correction(offsets, corrections)
    beta, zero = injection.zero_correction(offsets, corrections, least=2)
    assert zero == pytest.approx(90e-12 + 56.7 / (56.7 + 52.0) * 154e-12, rel=1e-6)
    assert beta == pytest.approx((56.7 + 52.0) / 154, rel=1e-6)


def sweep_with(tmp_path, zeros, beta=0.5, offsets=(-20e-12, 20e-12)):
    sweep = injection.Sweep(tmp_path, [], 1.8, 9, 200.0, (32, 32, 32))
    for order in (injection.STAGE_ORDER, injection.SWAPPED_ORDER):
        for offset in offsets:
            for stage in order:
                sweep.records.append({"stage": stage, "offset": 140e-12 + offset,
                                      "correction": -beta * (140e-12 + offset - zeros[stage]),
                                      "early": True, "part": "stages"})
    return sweep


def test_stage_zeros_known(tmp_path):
    zeros = injection.stage_zeros(sweep_with(tmp_path, [135e-12, 144e-12, 141e-12]))
    assert zeros == pytest.approx([135e-12, 144e-12, 141e-12], abs=1e-16)


def test_stage_zeros_unequal_in_either_order(tmp_path):
    zeros = injection.stage_zeros(sweep_with(tmp_path, [150e-12, 130e-12, 141e-12]))
    assert zeros == pytest.approx([150e-12, 130e-12, 141e-12], abs=1e-16)


def test_stage_zeros_without_a_stage_fail(tmp_path):
    sweep = sweep_with(tmp_path, [135e-12, 144e-12, 141e-12])
    sweep.records = [record for record in sweep.records if record["stage"] != 2]
    with pytest.raises(injection.InjectionError):
        injection.stage_zeros(sweep)


def test_stage_balances_are_found_stage_by_stage():
    # stage 1 turns late 40 ps after stages 0 and 2; a common threshold would hide it
    points = []
    for stage, turn in ((0, 137.0), (1, 179.0), (2, 139.0)):
        for offset in (100.0, 120.0, 130.0, turn - 2.0, turn + 2.0, 190.0, 220.0):
            points.append((offset, 0.0, offset < turn, stage))
    found = injection.stage_balances(points)
    assert found == pytest.approx([137.0, 179.0, 139.0])


def test_stage_balance_of_a_one_sided_stage_is_none():
    points = [(offset, 0.0, offset < 150.0, 0) for offset in (100.0, 140.0, 160.0)]
    points += [(offset, 0.0, True, 1) for offset in (100.0, 140.0, 160.0)]
    points += [(offset, 0.0, offset < 150.0, 2) for offset in (100.0, 140.0, 160.0)]
    found = injection.stage_balances(points)
    assert found[1] is None
    assert found[0] == pytest.approx(150.0)


def test_stage_balance_without_a_stage_fails():
    points = [(offset, 0.0, offset < 150.0, stage) for stage in (0, 2)
              for offset in (100.0, 200.0)]
    with pytest.raises(injection.InjectionError):
        injection.stage_balances(points)


def test_extended_edges_carry_the_last_period():
    edges = np.array([1.0, 2.3, 3.6, 4.9, 6.2]) * 1e-9
    carried = injection.extended_edges(edges, 10e-9)
    assert carried[:5] == pytest.approx(edges)
    assert carried[5:] == pytest.approx(np.array([7.5, 8.8]) * 1e-9)


def test_extended_edges_need_a_few_periods():
    with pytest.raises(injection.InjectionError):
        injection.extended_edges(np.array([1.0, 2.3]) * 1e-9, 10e-9)


def packed_sweep(tmp_path):
    sweep = injection.Sweep(tmp_path, [], 1.8, 9, 200.0, (32, 32, 32))
    period = 1.31e-9
    sweep.free = {stage: np.arange(0.2e-9, 60e-9, period) + stage * period / 3
                  for stage in range(3)}
    sweep.delays = {stage: 1.1e-9 + stage * 10e-12 for stage in range(3)}
    return sweep


def positions(events, parts, part):
    """Each stage's places in a run among the events of one part."""
    found = {}
    for index, ((stage, _), name) in enumerate(zip(events, parts)):
        if name == part:
            found.setdefault(stage, []).append(index)
    return found


def test_packed_stage_runs_read_each_stage_alike_at_both_offsets(tmp_path):
    sweep = packed_sweep(tmp_path)
    jobs, parts = injection.stage_and_fine_runs(sweep, 150e-12, 140e-12, 51e-12,
                                                lambda offset: 0.0)
    assert len(jobs) == len(injection.STAGE_SPAN) == 2
    assert [len(events) for events in jobs] == [9, 9]
    assert [part.count("fine") for part in parts] == [3, 3]
    first, second = (positions(events, part, "stages") for events, part in zip(jobs, parts))
    assert first == second
    assert sorted(first) == [0, 1, 2]
    # events follow one another in time, one event spacing apart
    for events in jobs:
        times = np.array([at for _, at in events])
        assert np.all(np.diff(times) > 0)


def test_balance_runs_read_both_sides_alike(tmp_path):
    sweep = packed_sweep(tmp_path)
    jobs, parts = injection.balance_runs(sweep, 140e-12, lambda offset: 0.0)
    assert parts == ["balance", "balance"]
    assert [len(events) for events in jobs] == [6, 6]
    orders = [tuple(stage for stage, _ in events) for events in jobs]
    assert orders[0] == orders[1] == injection.STAGE_ORDER + injection.SWAPPED_ORDER
    # one sign a run, the outer offset in its first stage order and the inner in the second
    assert injection.BALANCE_SPAN[0] == -injection.BALANCE_SPAN[-1]
    assert injection.BALANCE_SPAN[1] == -injection.BALANCE_SPAN[-2]


def test_run_jobs_needs_a_part_an_event(tmp_path):
    sweep = packed_sweep(tmp_path)
    with pytest.raises(injection.InjectionError):
        sweep.run_jobs([[(0, 4e-9), (2, 9e-9)]], [["stages"]])


class FakeSweep:
    """A sweep whose runs read a known characteristic: correction -beta (offset - zero), early
    before balance."""

    def __init__(self, beta, zero, balance):
        self.beta, self.zero, self.balance = beta, zero, balance
        self.records = []
        self.runs = []

    def place(self, targets, predicted, order):
        return list(zip(order, targets))

    def run_jobs(self, jobs, parts):
        self.runs.append(len(jobs))
        parts = [[part] * len(events) if isinstance(part, str) else part
                 for events, part in zip(jobs, parts)]
        for events, part in zip(jobs, parts):
            for (stage, offset), name in zip(events, part):
                self.records.append({"stage": stage, "offset": offset,
                                     "correction": -self.beta * (offset - self.zero),
                                     "early": offset < self.balance, "part": name})

    def table(self, stage=None, part=None):
        chosen = [record for record in self.records
                  if (stage is None or record["stage"] == stage) and
                  (part is None or record["part"] == part)]
        return (np.array([record["offset"] for record in chosen]),
                np.array([record["correction"] for record in chosen]),
                np.array([record["early"] for record in chosen]))


def rounds_on(fake):
    rounds = injection.Characterisation.__new__(injection.Characterisation)
    rounds.sweep = fake
    rounds.beta = rounds.zero = rounds.balance = None
    return rounds


def test_a_balance_point_beyond_the_fine_sweep_takes_one_more_run():
    # centred 70 ps late of the ring's balance point: every point of the fine sweep reads late
    fake = FakeSweep(0.6, 150e-12, 80e-12)
    rounds = rounds_on(fake)
    zeros = rounds.stages(around=(0.6, 150e-12, 150e-12))
    assert fake.runs == [2, 1]
    assert zeros == pytest.approx([150.0, 150.0, 150.0], abs=1e-6)
    assert abs(rounds.balance - 80e-12) < 10e-12


def test_a_balance_point_inside_the_fine_sweep_takes_no_more_runs():
    fake = FakeSweep(0.6, 150e-12, 140e-12)
    rounds = rounds_on(fake)
    rounds.stages(around=(0.6, 150e-12, 150e-12))
    assert fake.runs == [2]
    assert abs(rounds.balance - 140e-12) < 10e-12
