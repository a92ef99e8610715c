import math
from dataclasses import replace

import numpy as np
import pytest

from model import loop_model as lm
from model import loop_model_noise as noise
from model import loop_model_time as timed

F_REF = 50e6
THIRD = 1 / (3 * 15.25 * F_REF)


def corner(**changes):
    values = dict(fine_lsb=120e3, cell_lsb=30e3, fine_word=128.37, supply_gain=1.7e9,
                  dco_noise=-92.0, dco_offset=1e6, dco_flicker_corner=200e3,
                  ring_supply_noise=10e-9, ring_supply_corner=100e3, beta=0.37, offset=0.0,
                  correction_max=60e-12, correction_min=-60e-12, dtc_lsb=2e-12,
                  dtc_inl=(0.0,) * 300, reference_jitter=0.2e-12, dtc_jitter=0.5e-12,
                  line_jitter=0.3e-12, reference_supply_jitter=0.3e-12,
                  detector_jitter=0.6e-12, detector_skews=(0.0, 0.0, 0.0), dither_lsb=2e-12,
                  dither_amplitude=2, ki_shift=8, kp_shift=1)
    values.update(changes)
    return lm.LoopParameters(**values)


def free_ring(params, f):
    level = 10 ** (params.dco_noise / 10) * (params.dco_offset / f) ** 2
    return 10 * np.log10(level * (1 + params.dco_flicker_corner / f))


# parameters

def test_hold_range_takes_the_smaller_correction():
    params = corner(correction_max=60e-12, correction_min=-40e-12)
    assert params.hold_range_ppm == pytest.approx(2000)
    assert replace(params, correction_max=30e-12).hold_range_ppm == pytest.approx(1500)


def test_one_offset_serves_every_stage():
    assert corner(offset=4e-12).offset == (4e-12,) * 3
    assert corner(offset=(1e-12, 2e-12, 3e-12)).offset == (1e-12, 2e-12, 3e-12)


@pytest.mark.parametrize("change", [
    {"beta": None}, {"beta": float("nan")}, {"beta": 1.2}, {"correction_min": 5e-12},
    {"dtc_inl": (0.0,) * 100}, {"offset": (0.0, 0.0)}, {"dither_amplitude": 4},
    {"fcw": 16 * 1024 + 1}, {"detector_jitter": -1e-12}, {"fine_lsb": "120e3"},
])
def test_garbled_parameters_fail(change):
    with pytest.raises(lm.LoopModelError):
        corner(**change)


# logic

def test_modulator_targets_the_next_third():
    params = corner()
    gain = lm.dtc_gain(params)
    stage, residue, code = lm.channel_sequence(15 * 1024 + 256, gain, 5)
    assert list(stage) == [0, 2, 1, 0, 0]
    ideal = np.where(residue == 0, 0.0, (1024 - residue) / 1024 * THIRD)
    assert ideal * 1e12 == pytest.approx([0, 109.3, 218.6, 327.9, 0], abs=0.1)
    assert code * params.dtc_lsb == pytest.approx(ideal, abs=params.dtc_lsb)
    assert gain == round(128 * THIRD / params.dtc_lsb)


def test_modulator_at_the_range_ends():
    stage, residue, code = lm.channel_sequence(16 * 1024, 28000, 8)
    assert not stage.any() and not residue.any() and not code.any()
    _, residue, _ = lm.channel_sequence(15 * 1024 + 1, 28000, 4)
    assert list(residue) == [0, 3, 6, 9]


def test_cells_average_to_the_fraction():
    accumulator = 0
    total = 0
    for _ in range(256):
        cells, accumulator = lm.bank_cells(800, accumulator)
        total += cells
    assert total / 256 == pytest.approx(4 * 800 / 1024)


def test_dither_codes_follow_the_amplitude():
    assert np.all(lm.dither_codes(0, 64) == 4)
    codes = lm.dither_codes(2, 4096)
    assert set(np.unique(codes)) == {2, 3, 4, 5}
    assert codes.mean() == pytest.approx(lm.DITHER_MID, abs=0.05)
    assert codes[0, 0] == 2 + ((lm.XORSHIFT_SEED >> 29) & 3)


# z-domain

@pytest.mark.parametrize("beta", [0.0, 0.37, 1.0])
def test_replacement_and_injection_add_to_one(beta):
    f = np.geomspace(1e3, F_REF / 2, 50)
    total = noise.replacement(f, F_REF, beta) + noise.injection_path(f, F_REF, beta)
    assert np.allclose(total, 1.0)


def test_full_replacement_is_a_half_cycle_hold():
    f = np.array([F_REF / 4])
    assert abs(noise.injection_path(f, F_REF)[0]) == pytest.approx(math.sin(math.pi / 4) /
                                                                     (math.pi / 4))
    assert np.angle(noise.injection_path(f, F_REF)[0]) == pytest.approx(-math.pi / 4)


def test_no_injection_leaves_the_free_ring_at_high_offsets():
    # the integral path alone cannot hold a ring that nothing injects, so its gain is given
    params = corner(beta=0.0)
    f = np.array([2e6, 5e6, 20e6])
    level = noise.phase_noise(params, f, linear_gain=0.01e12)["dco"]
    assert level == pytest.approx(free_ring(params, f), abs=0.1)
    with pytest.raises(lm.LoopModelError):
        noise.Loop(params, "injection")


@pytest.mark.parametrize("beta", [1.0, 0.37])
def test_injection_flattens_a_1_over_f2_ring(beta):
    # H_rp = s T (2 - beta)/(2 beta) at low offsets, so the ring's 1/f^2 turns flat
    params = corner(beta=beta, dco_flicker_corner=0.0, ki_shift=15)
    f = np.array([20e3, 60e3, 200e3])
    level = noise.phase_noise(params, f)["dco"]
    expected = params.dco_noise + 20 * math.log10(
        params.dco_offset * math.pi * (2 - beta) / (beta * F_REF))
    assert level == pytest.approx(expected, abs=0.3)
    assert free_ring(params, f)[0] - free_ring(params, f)[-1] == pytest.approx(20, abs=0.01)


def test_detector_gain_limits():
    assert noise.detector_gain(5e-12, 0.0) == pytest.approx(math.sqrt(2 / math.pi) / 5e-12)
    assert noise.detector_gain(1e-18, 8e-12) == pytest.approx(2 / 8e-12)
    assert noise.detector_gain(5e-15, 0.0) / noise.detector_gain(5e-12, 0.0) == pytest.approx(1e3)
    mixed = noise.detector_gain(3e-12, 8e-12)
    assert mixed < min(2 / 8e-12, math.sqrt(2 / math.pi) / 3e-12)
    with pytest.raises(lm.LoopModelError):
        noise.detector_gain(0.0, 0.0)


def test_first_order_loop_bandwidth():
    # proportional path alone and a linear detector: L = g/(s T), f_3dB = g f_ref/(2 pi); the
    # loop's 2.5 cycles of delay raise it by about 0.5 % at these gains
    params = corner(kp_shift=1)
    for share in (0.002, 0.004):
        gain = share / (params.step_time * params.proportional_gain)
        loop = noise.Loop(params, "fallback", gain)
        loop.integral = 0.0
        expected = share * F_REF / (2 * math.pi) / 1e6
        assert noise.bandwidth_mhz(loop) == pytest.approx(expected, rel=0.015)


def test_fallback_bandwidth_follows_the_detector_gain():
    params = corner()
    gain = 0.05 / (params.step_time * params.proportional_gain)
    narrow = noise.fallback_bandwidth_mhz(params, gain)
    wide = noise.fallback_bandwidth_mhz(params, 2 * gain)
    assert wide / narrow == pytest.approx(2, rel=0.15)


def test_dither_noise_equation():
    params = corner(dither_lsb=2e-12, dither_amplitude=2)
    expected = 2 * math.pi * params.f_out * 8e-12 / math.sqrt(12)
    assert noise.dither_noise(params) == pytest.approx(expected)


def test_integrated_white_phase_noise():
    f_out = 762.5e6
    offsets = np.geomspace(1e3, 25e6, 500)
    level = -120.0
    expected = math.sqrt(2 * 10 ** (level / 10) * (25e6 - 10e3)) / (2 * math.pi * f_out)
    result = noise.integrated(offsets, np.full(offsets.size, level), f_out)
    assert result == pytest.approx(expected, rel=1e-9)
    half = noise.integrated(offsets, np.full(offsets.size, level - 6.0206), f_out)
    assert half == pytest.approx(expected / 2, rel=1e-4)


@pytest.mark.parametrize("offsets, dbc, band", [
    (np.geomspace(1e3, 25e6, 10), np.full(9, -120.0), noise.BAND),
    (np.geomspace(1e3, 25e6, 10), np.r_[np.full(9, -120.0), np.nan], noise.BAND),
    (np.geomspace(1e3, 1e6, 10), np.full(10, -120.0), noise.BAND),
    (np.geomspace(25e6, 1e3, 10), np.full(10, -120.0), noise.BAND),
])
def test_integration_refuses_garbled_input(offsets, dbc, band):
    with pytest.raises(lm.LoopModelError):
        noise.integrated(offsets, dbc, 762.5e6, band)


def test_phase_noise_holds_below_half_the_reference_only():
    with pytest.raises(lm.LoopModelError):
        noise.phase_noise(corner(), [1e6, 30e6])


def test_jitter_by_source_adds_up():
    result = noise.integrated_jitter(corner(), "injection")
    parts = [value for name, value in result.items() if name != "total"]
    assert result["total"] == pytest.approx(math.sqrt(sum(v ** 2 for v in parts)))
    assert {"dco", "dither", "bang_bang", "bank", "dtc_code"} <= set(result)


# time domain

def tone(amplitude, index, cycles, samples):
    t = np.arange(cycles * samples) / (samples * F_REF)
    return amplitude * np.cos(2 * math.pi * index * F_REF / 1024 * t)


def test_spur_levels_of_known_tones():
    samples, cycles = 4, 2048
    for small, large in ((3, 40), (40, 3)):
        phase = tone(1e-3, small, cycles, samples) + tone(4e-3, large, cycles, samples)
        offsets, levels = timed.spur_levels(phase, samples, F_REF)
        worst = int(np.argmax(levels))
        assert offsets[worst] == pytest.approx(large * F_REF / 1024)
        assert levels[worst] == pytest.approx(20 * math.log10(2e-3), abs=0.01)
        other = int(np.argmin(np.abs(offsets - small * F_REF / 1024)))
        assert levels[other] == pytest.approx(20 * math.log10(0.5e-3), abs=0.01)


@pytest.mark.parametrize("phase", [np.zeros(4 * 1000), np.r_[np.zeros(4095), np.nan], []])
def test_spur_levels_refuse_garbled_records(phase):
    with pytest.raises(lm.LoopModelError):
        timed.spur_levels(phase, 4, F_REF)


def test_reference_spur_of_the_injection_kick():
    # the kick beta D a cycle is a sawtooth of that height: 20 log10(f_out beta D) dBc at f_ref
    params = corner(fcw=15 * 1024, offset=3e-12, dither_lsb=0.0)
    level, offset = timed.worst_spur(params, cycles=4096, settle=2048, noise=False)
    assert offset == pytest.approx(F_REF)
    assert level == pytest.approx(20 * math.log10(params.f_out * params.beta * 3e-12), abs=0.3)


def test_spurs_vanish_for_an_integer_word():
    inl = tuple(1e-12 * np.sin(np.arange(300) / 40))
    params = corner(fine_lsb=1e3, cell_lsb=250, detector_skews=(2e-12, -1e-12, -1e-12),
                    dtc_inl=inl)
    spurs = timed.channel_spurs(params, channels=(15 * 1024, 15 * 1024 + 1), cycles=4096,
                                settle=2048, noise=False)
    assert spurs[15 * 1024][0] < -100
    assert spurs[15 * 1024 + 1][0] > -60


@pytest.mark.parametrize("fcw", [15 * 1024 + 16, 15 * 1024 + 256, 15 * 1024 + 341])
def test_pattern_lines_match_the_sampled_tones(fcw):
    # residual skews of 3, -1.5 and -1.5 ps: the z-domain's largest line against the run's tone
    params = corner(fcw=fcw, offset=(3e-12, -1.5e-12, -1.5e-12))
    f, power = noise.pattern_lines(params)["offsets"]
    expected = 10 * math.log10(2 * math.pi ** 2 * params.f_out ** 2 * power.max())
    level, offset = timed.worst_spur(params, cycles=4096, settle=2048, noise=False)
    assert offset == pytest.approx(f[np.argmax(power)])
    assert level == pytest.approx(expected, abs=1.0)


def test_correction_is_clipped_to_the_measured_range():
    params = corner(fcw=15 * 1024, correction_min=-20e-12, fine_lsb=1e3, cell_lsb=250)
    errors = timed.phase_step(params, step=100e-12, cycles=3, noise=False)
    assert errors[0] == pytest.approx(100e-12, abs=1e-15)
    assert errors[1] == pytest.approx(80e-12, abs=0.05e-12)
    assert errors[2] == pytest.approx(60e-12, abs=0.05e-12)


def settling(response, share):
    outside = np.nonzero(np.abs(response) > share * abs(response[0]))[0]
    return int(outside[-1]) + 1


def test_phase_step_in_injection_mode_agrees():
    # the time-domain run keeps the cells' and DTC codes' quantisation, about 1 ps
    params = corner()
    step = 50e-12
    sampled = timed.phase_step(params, step=step, cycles=40, noise=False)
    linear = noise.phase_step(params, step=step, cycles=40)
    assert np.max(np.abs(sampled - linear)) < 0.04 * step
    assert abs(settling(sampled, 0.1) - settling(linear, 0.1)) <= 1


def test_phase_step_in_fallback_mode_agrees_on_average():
    # the bang-bang loop is linear only on average over its jitter: 100 seeds, step near sigma
    params = corner(fcw=15 * 1024)
    step = 20e-12
    runs = [timed.phase_step(params, "fallback", step, 40, seed, settle=200) -
            timed.phase_step(params, "fallback", 0.0, 40, seed, settle=200)
            for seed in range(100)]
    sampled = np.mean(runs, axis=0)
    linear = noise.phase_step(params, "fallback", step, 40)
    assert np.max(np.abs(sampled - linear)) < 0.1 * step
    assert abs(settling(sampled, 1 / math.e) - settling(linear, 1 / math.e)) <= 2


# DTC table, the gain the LMS reaches, the ring's edges

def test_dtc_table_gives_back_the_measured_delays():
    codes = np.arange(320)
    delays = 1.2e-9 + codes * 1.6e-12 + 1e-12 * np.sin(codes / 50)
    table = lm.dtc_table(delays)
    params = corner(**table)
    assert lm.dtc_delay(params, codes) == pytest.approx(delays - delays[0], abs=1e-18)
    assert table["dtc_lsb"] == pytest.approx(np.polyfit(codes, delays, 1)[0])


@pytest.mark.parametrize("delays", [np.linspace(1e-9, 0.5e-9, 320),
                                    np.r_[np.linspace(1e-9, 1.5e-9, 319), np.nan], [1e-9, 2e-9]])
def test_dtc_table_refuses_garbled_sweeps(delays):
    with pytest.raises(lm.LoopModelError):
        lm.dtc_table(delays)


@pytest.mark.parametrize("lsb", [1.6e-12, 2e-12])
def test_lms_gain_of_a_linear_dtc(lsb):
    companion = 15 * 1024 + 255
    params = corner(fcw=companion, dtc_lsb=lsb)
    assert lm.lms_gain(params) == pytest.approx(128 * params.third / lsb, rel=1e-3)


def test_lms_gain_ignores_an_offset_of_every_code_but_zero():
    # the weights (1 - r) - 1/2 sum to zero over a pattern, so a delay step between code 0 and
    # the rest leaves the gain where it was, while a least-squares slope through code 0 moves
    companion = 15 * 1024 + 255
    params = corner(fcw=companion, dtc_lsb=1.6e-12)
    stepped = replace(params, dtc_inl=(0.0,) + (3e-12,) * 319)
    assert lm.lms_gain(stepped) == pytest.approx(lm.lms_gain(params), abs=2)
    steeper = replace(params, dtc_inl=tuple(0.03 * 1.6e-12 * np.arange(320)))
    assert lm.lms_gain(steeper) == pytest.approx(lm.lms_gain(params) / 1.03, rel=1e-3)


def test_gain_scaled_to_the_channel():
    assert lm.scaled_gain(34899, 15 * 1024 + 255, 15 * 1024 + 256) == 34897
    assert lm.scaled_gain(1000, 2048, 1024) == 2000


def test_simulation_runs_the_gain_given():
    params = corner(fcw=lm.CHANNEL)
    run = timed.simulate(params, cycles=8, noise=False, gain=36000)
    assert list(run["code"]) == list(lm.channel_sequence(lm.CHANNEL, 36000, 8)[2])


def test_a_stage_zero_point_gives_the_four_cycle_line():
    # stage 0 injects at two of four edges at 15.25, so its zero point d enters as (d, 0, 0, d);
    # its line at f_ref/4 is 0.707 d, and the injection's memory passes
    # beta/|1 + j (1 - beta)| of it. A third of exactly 400 codes leaves no rounding error.
    from model import pattern
    beta, d = 0.575, 10e-12
    params = corner(fcw=lm.CHANNEL, beta=beta, offset=(d, 0.0, 0.0), ki_shift=15,
                    dither_lsb=0.0, fine_lsb=1e3, cell_lsb=250, dtc_lsb=THIRD / 400,
                    dtc_inl=(0.0,) * 420)
    assert lm.dtc_gain(params) == 400 * 128
    run = timed.simulate(params, cycles=200, noise=False)
    edges, bounds = timed.ring_edges(params, run, 180, 20)
    result = pattern.measure(edges, bounds, params.f_out)
    expected = math.sqrt(2) / 2 * d * beta / abs(1 + 1j * (1 - beta))
    assert result.amplitude_ps == pytest.approx(expected * 1e12, abs=0.1)
    assert result.line_hz == pytest.approx(F_REF / 4)
    assert result.lines[-1][0] == pytest.approx(F_REF / 2)
    assert result.lines[-1][1] < 0.02
    assert result.shape_ps[0] > 0 > result.shape_ps[2]
    with pytest.raises(lm.LoopModelError):
        timed.ring_edges(params, run, 190, 20)
