"""Sampled time-domain loop, one step a reference cycle, for spurs and the phase-step response.

At edge n the modulator gives the stage and the DTC code. The reference reaches the injection
switch and the detector late by the code's error against (1 - r) T_v/3 and by the reference,
DTC, line and supply jitter. The detector compares the ring's natural edge with its clock,
which also carries the stage's detector skew, its dither code and its own jitter, and reads
early below zero. With injection on, the edge then moves by -beta (tau - zero), clipped to the
measured corrections, where zero lies D past the detector's balance. The filter reads the
decision at edge n + 1 and the word is launched half a cycle later. Its fine code and cells
set the frequency error df, and each half cycle moves the edge by -(T/2) df/f_out. The free
ring adds a Wiener step a cycle of variance T L(f0) f0^2/f_out^2 plus that of its supply's
white noise. The 1/f^3 and 1/f parts are left out here.

Between injections the output's time error is the held edge plus the ramp of its frequency
error, so the output phase is sampled several times a cycle. Every tone of the modulator's
pattern, the cells' accumulator and the injection's kick lies at a multiple of f_ref/1024.
"""
import math
from dataclasses import replace

import numpy as np

from model import loop_model as lm

SAMPLES = 16
CYCLES = 16384
SETTLE = 4096


def lock_word(params):
    """Filter word (units of 2^-16 fine code) at which fine code and cells give the channel."""
    whole = math.floor(params.fine_word)
    cells = params.fine_lsb * (params.fine_word - whole) / params.cell_lsb
    return int(round((whole + min(max(cells / 4, 0.0), 1 - 2 ** -10)) * 2 ** lm.WORD_FRACTION))


def wiener_rate(params):
    """Variance a second of the free ring's time error, from its 1/f^2 level and its supply."""
    ring = 10 ** (params.dco_noise / 10) * params.dco_offset ** 2 / params.f_out ** 2
    supply = (params.supply_gain * params.ring_supply_noise) ** 2 / (2 * params.f_out ** 2)
    return ring + supply


def simulate(params, mode="injection", cycles=CYCLES, seed=1, noise=True, step=0.0, at=0,
             gain=None):
    """Run the loop from lock, the ring's edge displaced by step at cycle at, with the DTC gain
    word given or else the one at the calibration's settling point.

    Returns, a cycle each:

    | key | content |
    |---|---|
    | offsets | ring edge less its detector's clock, before injection (s) |
    | errors | ring edge less the reference through the DTC and the detector's balance (s) |
    | early | the detector's decision |
    | stage, code | stage and DTC code of the edge |
    | held | ring edge after injection (s) |
    | rates | frequency errors of the two half cycles that follow (Hz) |
    | drift | the free ring's own step over the cycle (s) |
    """
    if mode not in ("injection", "fallback"):
        raise lm.LoopModelError(f"mode {mode!r} is neither injection nor fallback")
    if abs(step) >= params.third / 2:
        raise lm.LoopModelError("a step of half a third or more selects another edge")
    inject = mode == "injection"
    gain = lm.dtc_gain(params) if gain is None else gain
    stage, residue, code = lm.channel_sequence(params.fcw, gain, cycles)
    if code.max() >= len(params.dtc_inl):
        raise lm.LoopModelError("a DTC code lies past the INL table")
    random = np.random.default_rng(seed)
    scale = 1.0 if noise else 0.0
    common = math.sqrt(params.reference_jitter ** 2 + params.dtc_jitter ** 2 +
                       params.line_jitter ** 2 + params.reference_supply_jitter ** 2)
    reference = lm.dtc_error(params, residue, code) + \
        scale * common * random.standard_normal(cycles)
    dither = (lm.dither_codes(params.dither_amplitude, cycles)[np.arange(cycles), stage] -
              lm.DITHER_MID) * params.dither_lsb
    balance = np.asarray(params.detector_skews)[stage]
    source = (reference + balance).tolist()
    clock = reference + balance + dither + \
        scale * params.detector_jitter * random.standard_normal(cycles)
    zero = (reference + balance + np.asarray(params.offset)[stage]).tolist()
    ring = scale * math.sqrt(wiener_rate(params) * params.t_ref) * random.standard_normal(cycles)
    clock = clock.tolist()
    drift = ring.tolist()

    # filter registers as casinj_lf, started in lock
    preset = min(max(int(round(params.fine_word * 2 ** lm.PRESET_SHIFT)), 0), 0xFFFF)
    base = preset << lm.PRESET_SHIFT
    integral = lock_word(params) - base
    integral_step = 1 << (lm.WORD_FRACTION - params.ki_shift)
    proportional_step = (1 << (lm.WORD_FRACTION - params.kp_shift)) if not inject else 0
    accumulator = 0

    below = lm.WORD_FRACTION - lm.FRACTION_BITS

    def rate(word):
        nonlocal accumulator
        cells, accumulator = lm.bank_cells((word >> below) & (lm.ONE - 1), accumulator)
        return params.fine_lsb * (params.fine_word - (word >> lm.WORD_FRACTION)) - \
            params.cell_lsb * cells

    half = params.t_ref / (2 * params.f_out)
    beta = params.beta
    latest, earliest = params.correction_max, params.correction_min
    before = after = rate(lm.clamp_word(base + integral))
    tau = 0.0
    offsets = np.empty(cycles)
    errors = np.empty(cycles)
    early = np.empty(cycles, dtype=bool)
    held = np.empty(cycles)
    rates = np.empty((cycles, 2))
    for index in range(cycles):
        if index == at:
            tau += step
        offset = tau - clock[index]
        offsets[index] = offset
        errors[index] = tau - source[index]
        early[index] = offset < 0
        if inject:
            tau += min(max(-beta * (tau - zero[index]), earliest), latest)
        held[index] = tau
        rates[index] = before, after
        tau += drift[index] - half * (before + after)

        # next edge: decision read, word launched
        move = integral_step if offset < 0 else -integral_step
        integral = lm.clamp_word(base + integral + move) - base
        nudge = proportional_step if offset < 0 else -proportional_step
        before, after = after, rate(lm.clamp_word(base + integral + nudge))

    return {"offsets": offsets, "errors": errors, "early": early, "stage": stage, "code": code,
            "held": held, "rates": rates, "drift": ring}


def output_time(params, run, samples=SAMPLES):
    """Output time error at samples instants a cycle, from each cycle's held edge."""
    share = np.arange(samples) / samples
    first = np.minimum(share, 0.5)[None, :] * run["rates"][:, :1]
    second = np.maximum(share - 0.5, 0)[None, :] * run["rates"][:, 1:]
    ramp = -params.t_ref / params.f_out * (first + second)
    return (run["held"][:, None] + ramp + share[None, :] * run["drift"][:, None]).ravel()


def ring_edges(params, run, first, cycles, samples=SAMPLES):
    """Each stage's rising edges (s) over cycles reference cycles from cycle first, and the
    cycles + 1 reference instants that bound them.

    Ring edge j lies at j T_v/3 plus the output's time error there, as output_time gives it,
    and its stage follows the ring's order of thirds.
    """
    if first < 0 or cycles < 1 or first + cycles > run["held"].size:
        raise lm.LoopModelError("the window lies outside the run")
    bounds = (first + np.arange(cycles + 1)) * params.t_ref
    thirds = np.arange(math.ceil(bounds[0] / params.third), math.ceil(bounds[-1] / params.third))
    nominal = thirds * params.third
    cycle = np.minimum(np.floor(nominal / params.t_ref).astype(int), first + cycles - 1)
    share = nominal / params.t_ref - cycle
    ramp = np.minimum(share, 0.5) * run["rates"][cycle, 0] + \
        np.maximum(share - 0.5, 0) * run["rates"][cycle, 1]
    error = run["held"][cycle] - params.t_ref / params.f_out * ramp + share * run["drift"][cycle]
    edges = nominal + error
    stage = np.asarray(lm.STAGE_OF_THIRD)[thirds % 3]
    inside = (edges >= bounds[0]) & (edges < bounds[-1])
    return [edges[inside & (stage == index)] for index in range(3)], bounds


def spur_levels(phase, samples, f_ref):
    """Tones of an output phase record (rad), dBc at each multiple of f_ref/1024 but DC.

    The record must hold a whole number of 1024-cycle patterns, so each tone falls on a bin;
    a sinusoidal phase of amplitude A gives sidebands of A/2, 20 log10(A/2) dBc.
    """
    phase = np.asarray(phase, dtype=float)
    if phase.ndim != 1 or phase.size == 0 or not np.all(np.isfinite(phase)):
        raise lm.LoopModelError("the phase record is empty or not finite")
    if samples < 2 or phase.size % (samples * lm.PATTERN):
        raise lm.LoopModelError("the record is not whole 1024-cycle patterns")
    cycles = phase.size // samples
    spectrum = np.abs(np.fft.rfft(phase - phase.mean())) / phase.size
    spectrum[1:-1] *= 2
    bins = np.arange(cycles // lm.PATTERN, spectrum.size, cycles // lm.PATTERN)
    return bins * f_ref / cycles, 20 * np.log10(spectrum[bins] / 2 + 1e-300)


def worst_spur(params, mode="injection", cycles=CYCLES, settle=SETTLE, samples=SAMPLES,
               seed=1, noise=False):
    """Worst output spur (dBc) and its offset (Hz) at the parameters' channel, after settle
    cycles.

    The detector dither runs as the logic's. Random jitter is off unless asked for, because it
    only adds its floor to every bin, which would read as a spur.
    """
    if cycles % lm.PATTERN or settle < 0:
        raise lm.LoopModelError("cycles must be whole 1024-cycle patterns")
    run = simulate(params, mode, settle + cycles, seed, noise)
    time_error = output_time(params, run, samples)[settle * samples:]
    offsets, levels = spur_levels(2 * math.pi * params.f_out * time_error, samples, params.f_ref)
    worst = int(np.argmax(levels))
    return float(levels[worst]), float(offsets[worst])


def channel_spurs(params, mode="injection", channels=lm.CHANNELS, **options):
    """Worst spur of each channel of the plan's set: {FCW word: (dBc, Hz)}."""
    return {fcw: worst_spur(replace(params, fcw=fcw), mode, **options) for fcw in channels}


def phase_step(params, mode="injection", step=50e-12, cycles=100, seed=1, noise=True, settle=0):
    """Phase error (s) a reference cycle from the cycle, settle cycles after lock, in which the
    ring's edge is displaced by step."""
    return simulate(params, mode, settle + cycles, seed, noise, step, settle)["errors"][settle:]
