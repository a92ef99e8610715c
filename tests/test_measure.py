import numpy as np
import pytest

from measure import (MeasureError, crossings, cycle_frequencies, frequency_error_ppm,
                     mean_frequency, mean_power, transition_times)


def square(frequency, duration, step=1e-12, delay=0.0):
    time = np.arange(0.0, duration, step)
    phase = ((time - delay) * frequency) % 1.0
    return time, np.where(phase < 0.5, 1.5, 0.0)


def sine(frequency, duration, step=1e-12):
    time = np.arange(0.0, duration, step)
    return time, 0.75 + 0.75 * np.sin(2 * np.pi * frequency * time)


def test_rising_crossings_of_a_sine():
    time, volts = sine(762.5e6, 10e-9)
    edges = crossings(time, volts, 0.75, "rise")
    period = 1 / 762.5e6
    assert edges[0] == pytest.approx(period, abs=0.05e-12)
    assert np.diff(edges) == pytest.approx(np.full(edges.size - 1, period), abs=0.05e-12)


def test_falling_crossings_sit_half_a_period_after_rising():
    time, volts = sine(700e6, 10e-9)
    rise = crossings(time, volts, 0.75, "rise")
    fall = crossings(time, volts, 0.75, "fall")
    assert fall[0] == pytest.approx(0.5 / 700e6, abs=0.05e-12)
    assert rise[0] - fall[0] == pytest.approx(0.5 / 700e6, abs=0.05e-12)


def test_crossing_interpolates_between_samples():
    edges = crossings([0.0, 1.0, 2.0], [0.0, 0.0, 4.0], 1.0, "rise")
    assert edges.tolist() == [1.25]


def test_unknown_edge_fails():
    with pytest.raises(MeasureError):
        crossings([0.0, 1.0], [0.0, 1.0], 0.5, "both")


def test_garbled_waveforms_fail():
    with pytest.raises(MeasureError):
        crossings([0.0, 1.0, 2.0], [0.0, 1.0], 0.5)
    with pytest.raises(MeasureError):
        crossings([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], 0.5)
    with pytest.raises(MeasureError):
        crossings([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5)
    with pytest.raises(MeasureError):
        crossings([], [], 0.5)


def test_mean_frequency_of_a_square_wave():
    time, volts = square(762.5e6, 20e-9, delay=0.3e-9)
    edges = crossings(time, volts, 0.75, "rise")
    assert mean_frequency(edges) == pytest.approx(762.5e6, rel=1e-4)


def test_mean_frequency_needs_two_edges():
    with pytest.raises(MeasureError):
        mean_frequency([1e-9])
    with pytest.raises(MeasureError):
        mean_frequency([1e-9, 1e-9])


def test_frequency_error_sign_and_size():
    target = 762.5e6
    fast = np.arange(400) / (target * (1 + 200e-6))
    slow = np.arange(400) / (target * (1 - 50e-6))
    assert frequency_error_ppm(fast, 0.0, fast[-1], target) == pytest.approx(200, abs=0.01)
    assert frequency_error_ppm(slow, 0.0, slow[-1], target) == pytest.approx(-50, abs=0.01)


def test_frequency_error_uses_only_the_window():
    target = 762.5e6
    early = np.arange(100) / (1.01 * target)
    late = early[-1] + np.arange(1, 301) / target
    edges = np.concatenate((early, late))
    assert frequency_error_ppm(edges, late[0], late[-1], target) == pytest.approx(0, abs=1e-6)
    assert frequency_error_ppm(edges, 0.0, early[-1], target) == pytest.approx(1e4, rel=1e-6)


def test_a_recurring_phase_step_counts_once_per_interval():
    # a ring 1000 ppm slow whose phase error is taken away at each injection, 0.3 ns after each
    # reference edge: locked, although every free-running period is long
    target = 762.5e6
    reference = 20e-9
    ideal = np.arange(int(30 * reference * target)) / target
    since_injection = (ideal - 0.3e-9) % reference
    edges = ideal + 1e-3 * since_injection
    error = frequency_error_ppm(edges, 5 * reference + 1e-9, 25 * reference + 1e-9, target)
    assert error == pytest.approx(0, abs=1)
    free_running = frequency_error_ppm(edges, 5 * reference + 1e-9, 5 * reference + 15e-9, target)
    assert free_running == pytest.approx(-1000, abs=1)


def test_frequency_error_of_an_empty_window_fails():
    with pytest.raises(MeasureError):
        frequency_error_ppm(np.arange(10) * 1e-9, 20e-9, 30e-9, 762.5e6)
    with pytest.raises(MeasureError):
        frequency_error_ppm(np.arange(10) * 1e-9, 0.0, 1e-9, 0.0)
    with pytest.raises(MeasureError):
        frequency_error_ppm(np.arange(10) * 1e-9, 5e-9, 2e-9, 762.5e6)


def test_cycle_frequencies_follow_a_step():
    first = np.arange(0, 20e-9, 1 / 700e6)
    second = 20e-9 + np.arange(0, 20.5e-9, 1 / 800e6)
    edges = np.concatenate((first, second))
    result = cycle_frequencies(edges, [0.0, 20e-9, 40e-9])
    assert result[1] == pytest.approx(800e6, rel=1e-9)
    assert result[0] == pytest.approx(700e6, rel=1e-3)


def test_mean_power_of_a_known_load():
    time = np.linspace(0, 10e-9, 1001)
    volts = np.full_like(time, 1.8)
    amps = np.where(time < 5e-9, 1e-3, 3e-3)
    assert mean_power(time, volts, amps, 0.0, 10e-9) == pytest.approx(3.6e-3, rel=1e-3)
    assert mean_power(time, volts, amps, 6e-9, 10e-9) == pytest.approx(5.4e-3, rel=1e-9)


def test_mean_power_keeps_the_sign_of_the_current():
    time = np.linspace(0, 1e-9, 11)
    assert mean_power(time, np.ones(11), -np.ones(11) * 2e-3, 0.0, 1e-9) == pytest.approx(-2e-3)


def test_mean_power_window_outside_samples_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        mean_power(time, np.ones(11), np.ones(11), 0.0, 2e-9)
    with pytest.raises(MeasureError):
        mean_power(time, np.ones(11), np.ones(10), 0.0, 1e-9)


def trapezoid(rise, fall, high=1.5, period=1.3e-9, duration=10e-9, step=1e-13):
    """A wave that rises linearly over rise, holds, falls linearly over fall and holds."""
    time = np.arange(0.0, duration, step)
    phase = time % period
    flat = (period - rise - fall) / 2
    values = np.interp(phase, [0, rise, rise + flat, rise + flat + fall, period],
                       [0, high, high, 0, 0])
    return time, values


def test_transition_times_of_unequal_edges():
    time, volts = trapezoid(400e-12, 120e-12)
    rise = transition_times(time, volts, 0.3, 1.2, "rise")
    fall = transition_times(time, volts, 0.3, 1.2, "fall")
    # 20 to 80 % of a linear edge takes 60 % of it
    assert rise == pytest.approx(np.full(rise.size, 240e-12), abs=0.5e-12)
    assert fall == pytest.approx(np.full(fall.size, 72e-12), abs=0.5e-12)
    assert rise.size >= 7 and fall.size >= 7


def test_transition_times_swapped_edges_swap_the_answer():
    time, volts = trapezoid(120e-12, 400e-12)
    assert np.mean(transition_times(time, volts, 0.3, 1.2, "rise")) == pytest.approx(72e-12, abs=0.5e-12)
    assert np.mean(transition_times(time, volts, 0.3, 1.2, "fall")) == pytest.approx(240e-12, abs=0.5e-12)


def test_transition_times_need_ordered_levels_and_whole_edges():
    time, volts = trapezoid(400e-12, 120e-12)
    with pytest.raises(MeasureError):
        transition_times(time, volts, 1.2, 0.3, "rise")
    with pytest.raises(MeasureError):
        transition_times(time, volts, 0.3, 1.6, "rise")
    with pytest.raises(MeasureError):
        transition_times(time, volts, 0.3, 1.2, "up")
    with pytest.raises(MeasureError):
        transition_times(time[:10], volts[:5], 0.3, 1.2, "rise")
