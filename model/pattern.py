import math
from dataclasses import dataclass

import numpy as np

STAGES = 3
# the thirds increment is a multiple of 1/1024 of a third, so half of that tells a repeat
# from its neighbours
REPEAT_TOLERANCE = 1 / 2048


class PatternError(ValueError):
    pass


@dataclass(frozen=True)
class Pattern:
    """The worst stage's repeating pattern.

    | attribute | content |
    |---|---|
    | amplitude_ps | peak amplitude of the largest line, worst stage |
    | line_hz | that line's frequency |
    | spur_dbc | its sidebands, 20 log10(pi f_out a) |
    | shape_ps | the worst stage's shift a cycle of the repeat, positive late |
    | rest_rms_ps | rms of what does not repeat, a cycle each, largest over the stages |
    | stage | the worst stage |
    | repeat | reference cycles of the fractional word's repeat |
    | lines | (Hz, peak ps) of every line of the worst stage |
    """
    amplitude_ps: float
    line_hz: float
    spur_dbc: float
    shape_ps: tuple
    rest_rms_ps: float
    stage: int
    repeat: int
    lines: tuple


def repeat_of(f_out, f_ref, cycles):
    """Smallest repeat of the thirds increment frac(3 N) with two whole repeats in the window."""
    increment = (3 * f_out / f_ref) % 1
    for repeat in range(1, cycles // 2 + 1):
        turns = repeat * increment
        if abs(turns - round(turns)) < REPEAT_TOLERANCE:
            return repeat
    raise PatternError(f"the thirds increment {increment:.6f} does not repeat twice in "
                       f"{cycles} cycles")


def check_edges(stage_edges, bounds, f_out):
    if len(stage_edges) != STAGES:
        raise PatternError(f"edges of {len(stage_edges)} stages given, not {STAGES}")
    checked = []
    for stage, edges in enumerate(stage_edges):
        edges = np.asarray(edges, dtype=float)
        if edges.ndim != 1 or edges.size < 2 or not np.all(np.isfinite(edges)):
            raise PatternError(f"stage {stage} has no usable edges")
        if edges[0] < bounds[0] or edges[-1] >= bounds[-1]:
            raise PatternError(f"stage {stage} has edges outside the window")
        # a missed or doubled crossing would shift every later edge by a period
        spacing = np.diff(edges) * f_out
        if np.any(spacing < 0.5) or np.any(spacing > 1.5):
            raise PatternError(f"stage {stage} misses an edge or has one too many")
        checked.append(edges)
    return checked


def stage_pattern(edges, bounds, repeat):
    """Shape (s), rest a cycle (s) and complex lines of one stage's edges."""
    cycles = bounds.size - 1
    cycle = np.searchsorted(bounds, edges, side="right") - 1
    counts = np.bincount(cycle, minlength=cycles)
    if np.any(counts == 0):
        raise PatternError("a reference cycle holds no edge of a stage")

    # the line is fitted together with a shift a position of the repeat, since a line fitted
    # alone over a few repeats is tilted by the pattern
    position = cycle % repeat
    index = np.arange(edges.size, dtype=float)
    design = np.column_stack([index - index.mean()] +
                             [(position == j).astype(float) for j in range(repeat)])
    solution = np.linalg.lstsq(design, edges - edges[0], rcond=None)[0]
    shifts = solution[1:]
    shape = shifts - shifts.mean()
    residual = edges - edges[0] - design @ solution

    # what does not repeat, a cycle each
    rest = np.bincount(cycle, weights=residual, minlength=cycles) / counts

    coefficients = np.fft.rfft(shape)[1:] / repeat
    amplitudes = 2 * np.abs(coefficients)
    if repeat % 2 == 0:
        amplitudes[-1] /= 2
    return shape, rest, amplitudes


def measure(stage_edges, reference_edges, f_out):
    """Pattern of the ring's edges that repeats with the fractional word.

    stage_edges holds each stage's rising edges (s) inside the window of whole reference
    cycles that reference_edges (s) bound, and f_out is the channel. Each stage's edges less
    a straight line, their mean a reference cycle folded over the thirds increment's repeat,
    give that stage's shape. A phase line of peak amplitude a seconds gives two sidebands of
    pi f_out a each, so the spur is 20 log10(pi f_out a) dBc.
    """
    bounds = np.asarray(reference_edges, dtype=float)
    if bounds.ndim != 1 or bounds.size < 3 or not np.all(np.isfinite(bounds)):
        raise PatternError("the reference instants are too few or not finite")
    if np.any(np.diff(bounds) <= 0):
        raise PatternError("the reference instants must rise")
    if not (math.isfinite(f_out) and f_out > 0):
        raise PatternError(f"output frequency {f_out} is not a positive number")
    cycles = bounds.size - 1
    f_ref = cycles / (bounds[-1] - bounds[0])
    repeat = repeat_of(f_out, f_ref, cycles)
    if repeat == 1:
        raise PatternError("an integer thirds increment has no fractional pattern")
    whole = cycles // repeat * repeat
    # the last whole repeats are taken, being the most settled
    bounds = bounds[cycles - whole:]
    edges = check_edges(stage_edges, np.asarray(reference_edges, dtype=float), f_out)
    edges = [stage[stage >= bounds[0]] for stage in edges]

    results = [stage_pattern(stage, bounds, repeat) for stage in edges]
    peaks = [float(amplitudes.max()) for _, _, amplitudes in results]
    worst = int(np.argmax(peaks))
    shape, _, amplitudes = results[worst]
    line = int(np.argmax(amplitudes))
    amplitude = peaks[worst]
    frequencies = np.arange(1, amplitudes.size + 1) * f_ref / repeat
    rest = max(float(np.sqrt(np.mean(rest ** 2))) for _, rest, _ in results)
    return Pattern(
        amplitude_ps=amplitude * 1e12,
        line_hz=float(frequencies[line]),
        spur_dbc=20 * math.log10(math.pi * f_out * amplitude + 1e-300),
        shape_ps=tuple(float(value) * 1e12 for value in shape),
        rest_rms_ps=rest * 1e12,
        stage=worst,
        repeat=repeat,
        lines=tuple((float(f), float(a) * 1e12) for f, a in zip(frequencies, amplitudes)))
