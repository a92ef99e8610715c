import math

import numpy as np
import pytest

from model import pattern

F_REF = 50e6
F_OUT = 15.25 * F_REF
# the reference instants fall a 24th of a period past a ring edge, so a shift of a few ps never
# moves an edge into another cycle
START = 4e-9 + 1 / (24 * F_OUT)
R34_SHAPE = (4.7e-12, -2.1e-12, -5.2e-12, 2.6e-12)


def references(cycles=20, start=START):
    return start + np.arange(cycles + 1) / F_REF


def edges(shapes=(None, None, None), cycles=20, f_out=F_OUT, drift=0.0, rest=None):
    """Each stage's rising edges in the window, stage s shifted by shapes[s][cycle % repeat]."""
    bounds = references(cycles)
    result = []
    for stage, delay in zip(range(3), (0.0, 2 / 3, 1 / 3)):
        nominal = np.arange(-2, cycles * 16 + 2) / f_out + delay / f_out + 4e-9
        nominal = nominal + drift * (nominal - bounds[0])
        nominal = nominal[(nominal >= bounds[0]) & (nominal < bounds[-1])]
        cycle = np.searchsorted(bounds, nominal, side="right") - 1
        shift = np.zeros(nominal.size)
        if shapes[stage] is not None:
            shape = np.asarray(shapes[stage])
            shift += shape[cycle % shape.size]
        if rest is not None:
            shift += rest[cycle]
        result.append(nominal + shift)
    return result


def line(amplitude, phase, repeat=4, harmonic=1):
    return amplitude * np.cos(2 * math.pi * harmonic * np.arange(repeat) / repeat + phase)


def test_a_planted_line_reads_its_amplitude_and_spur():
    planted = line(5.5e-12, 0.7) + line(1.0e-12, 0.0, harmonic=2)
    result = pattern.measure(edges((planted,) * 3), references(), F_OUT)
    assert result.repeat == 4
    assert result.amplitude_ps == pytest.approx(5.5, abs=0.1)
    assert result.line_hz == pytest.approx(F_REF / 4)
    assert result.spur_dbc == pytest.approx(20 * math.log10(math.pi * F_OUT * 5.5e-12), abs=0.1)
    assert result.spur_dbc == pytest.approx(-37.6, abs=0.1)
    assert result.lines[-1][0] == pytest.approx(F_REF / 2)
    assert result.lines[-1][1] == pytest.approx(1.0, abs=0.05)
    assert result.rest_rms_ps < 0.01


def test_the_shape_keeps_its_sign_and_order():
    result = pattern.measure(edges((R34_SHAPE,) * 3), references(), F_OUT)
    mean = np.mean(R34_SHAPE)
    assert np.array(result.shape_ps) == pytest.approx((np.array(R34_SHAPE) - mean) * 1e12,
                                                      abs=0.01)
    assert result.amplitude_ps == pytest.approx(5.48, abs=0.02)


def test_a_drift_alone_reads_zero():
    result = pattern.measure(edges(drift=150e-6), references(), F_OUT)
    assert result.amplitude_ps < 0.01
    assert result.rest_rms_ps < 0.01


def test_a_drift_leaves_the_pattern_unchanged():
    planted = line(3.0e-12, -1.2)
    result = pattern.measure(edges((planted,) * 3, drift=-200e-6), references(), F_OUT)
    assert result.amplitude_ps == pytest.approx(3.0, abs=0.05)


@pytest.mark.parametrize("order", [(0, 2), (2, 0)])
def test_the_worst_stage_is_picked(order):
    shapes = [None, None, None]
    shapes[order[0]] = line(4.0e-12, 0.3)
    shapes[order[1]] = line(1.5e-12, 0.3)
    result = pattern.measure(edges(shapes), references(), F_OUT)
    assert result.stage == order[0]
    assert result.amplitude_ps == pytest.approx(4.0, abs=0.1)
    assert np.array(result.shape_ps) == pytest.approx(shapes[order[0]] * 1e12, abs=0.05)


def test_what_does_not_repeat_is_apart():
    random = np.random.default_rng(3)
    rest = 0.5e-12 * random.standard_normal(20)
    clean = pattern.measure(edges(rest=rest), references(), F_OUT)
    # the fit takes five of the twenty cycles' degrees of freedom
    folded = rest.reshape(5, 4) - rest.reshape(5, 4).mean(axis=0)
    index = np.arange(20)
    expected = folded.ravel() - np.polyfit(index, folded.ravel(), 1)[0] * (index - index.mean())
    assert clean.rest_rms_ps == pytest.approx(np.sqrt(np.mean(expected ** 2)) * 1e12, rel=0.1)
    planted = pattern.measure(edges((line(2.0e-12, 0.0),) * 3, rest=rest), references(), F_OUT)
    assert planted.rest_rms_ps == pytest.approx(clean.rest_rms_ps, rel=0.02)


def test_an_eighth_repeat_takes_the_last_whole_repeats():
    f_out = (15 + 128 / 1024) * F_REF
    bounds = references(20)
    result = pattern.measure(edges((line(2.0e-12, 0.0, repeat=8),) * 3, f_out=f_out), bounds,
                             f_out)
    assert result.repeat == 8
    assert result.amplitude_ps == pytest.approx(2.0, abs=0.1)
    assert result.line_hz == pytest.approx(F_REF / 8)


def test_a_missing_stage_fails():
    with pytest.raises(pattern.PatternError):
        pattern.measure(edges()[:2], references(), F_OUT)
    empty = edges()
    empty[1] = np.array([])
    with pytest.raises(pattern.PatternError):
        pattern.measure(empty, references(), F_OUT)


def test_too_few_cycles_fail():
    with pytest.raises(pattern.PatternError):
        pattern.measure(edges(cycles=7), references(7), F_OUT)


def test_edges_outside_the_window_fail():
    late = edges()
    late[0] = np.append(late[0], late[0][-1] + 1 / F_OUT)
    with pytest.raises(pattern.PatternError):
        pattern.measure(late, references(), F_OUT)
    early = edges()
    early[2] = np.insert(early[2], 0, early[2][0] - 1 / F_OUT)
    with pytest.raises(pattern.PatternError):
        pattern.measure(early, references(), F_OUT)


def test_a_lost_edge_fails():
    lost = edges()
    lost[1] = np.delete(lost[1], 40)
    with pytest.raises(pattern.PatternError):
        pattern.measure(lost, references(), F_OUT)


@pytest.mark.parametrize("bounds, f_out", [
    (references()[::-1], F_OUT),
    (np.r_[references()[:-1], np.nan], F_OUT),
    (references(), (15 + 257 / 1024) * F_REF),
    (references(), 15 * F_REF),
    (references(), -F_OUT),
])
def test_garbled_references_fail(bounds, f_out):
    with pytest.raises(pattern.PatternError):
        pattern.measure(edges(), bounds, f_out)
