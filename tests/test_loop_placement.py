import numpy as np
import pytest

import loop


def clock_of(delay, measured, sequence):
    """Detector clock of the first injected edge for a crystal source placed at delay."""
    index = loop.first_injected(sequence)
    stage, code = sequence[index][0], sequence[index][1]
    return delay + measured["ref_lag"] + index * loop.T_REF + measured["path"][stage] + \
        code * measured["lsb"]


SEQUENCE = [(0, 0, 0), (2, 120, 0), (1, 240, 0), (0, 90, 1), (2, 210, 1)]
MEASURED = {"ref_lag": 297e-12, "path": np.array([2.10e-9, 2.12e-9, 2.14e-9]), "lsb": 1.1e-12}


@pytest.mark.parametrize("target", [0.0, 197e-12, -120e-12])
def test_first_injected_edge_lands_target_after_its_clock(target):
    frequency = 762.5e6
    starts = [2.31e-9, 2.31e-9 + 2 / 3 / frequency, 2.31e-9 + 1 / 3 / frequency]
    delay, index = loop.extrapolate_reference(SEQUENCE, MEASURED, starts, frequency, target)
    assert index == 3
    assert delay >= loop.REF_DELAY
    clock = clock_of(delay, MEASURED, SEQUENCE)
    period = 1 / frequency
    stage = SEQUENCE[index][0]
    # the ring edge nearest the clock, on the stage's own grid of rising edges
    edge = starts[stage] + np.round((clock + target - starts[stage]) / period) * period
    assert edge - clock == pytest.approx(target, abs=0.01e-12)


def test_input_buffer_lag_moves_the_source_earlier():
    frequency = 762.5e6
    starts = [2.31e-9, 2.75e-9, 2.53e-9]
    without = dict(MEASURED, ref_lag=0.0)
    delay_lag, _ = loop.extrapolate_reference(SEQUENCE, MEASURED, starts, frequency, 50e-12)
    delay_none, _ = loop.extrapolate_reference(SEQUENCE, without, starts, frequency, 50e-12)
    # equal modulo one DCO period: the source moves earlier by the buffer's delay
    period = 1 / frequency
    shift = (delay_none - delay_lag) % period
    assert shift == pytest.approx(MEASURED["ref_lag"], abs=0.01e-12)


@pytest.mark.parametrize("word", [40.0, 128.5, 205.9])
def test_fine_word_and_frequency_are_inverse(word):
    measured = {"f_low": 778.65e6, "f_high": 763.54e6}
    frequency = loop.interpolate_frequency(measured, word)
    assert loop.fine_for_frequency(measured, frequency) == pytest.approx(word, abs=1e-9)


def test_slow_loaded_ring_asks_for_a_lower_fine_word():
    # the fine bank adds capacitance, so a ring running slow needs fewer fine units
    measured = {"f_low": 778.65e6, "f_high": 763.54e6}
    unloaded = loop.fine_for_frequency(measured, loop.F_TARGET)
    ratio = 1 - 900e-6
    corrected = loop.fine_for_frequency(measured, loop.F_TARGET / ratio)
    assert corrected < unloaded
    assert loop.interpolate_frequency(measured, corrected) * ratio == pytest.approx(
        loop.F_TARGET, rel=1e-12)
