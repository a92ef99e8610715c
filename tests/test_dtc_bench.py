import numpy as np
import pytest

from dtc import gain_fit, parse


def test_a_straight_line_has_no_inl_and_the_right_gain():
    delay = 1195.0 + 1.6 * np.arange(512)
    slope, last, inl = gain_fit(delay)
    assert slope == pytest.approx(1.6)
    assert last in (297, 298)
    assert inl == pytest.approx(0, abs=1e-9)


def test_inl_of_a_known_ripple():
    codes = np.arange(512)
    delay = 1000.0 + 2.0 * codes + 3.0 * np.sin(2 * np.pi * codes / 238)
    slope, last, inl = gain_fit(delay)
    assert 230 <= last <= 250
    assert inl == pytest.approx(3.0, rel=0.15)


def test_a_falling_delay_fails():
    with pytest.raises(RuntimeError):
        gain_fit(2000.0 - 1.6 * np.arange(512))


def test_parse_reads_every_code():
    text = "\n".join(f"delay {index} {1.2e3 + index}" for index in range(4))
    assert parse(text, "delay", 4).tolist() == [1200.0, 1201.0, 1202.0, 1203.0]


def test_parse_fails_on_a_missing_garbled_or_negative_measure():
    with pytest.raises(RuntimeError):
        parse("delay 0 1.0\ndelay 2 3.0\n", "delay", 3)
    with pytest.raises(RuntimeError):
        parse("delay 0 1.0\ndelay 1 nan\n", "delay", 2)
    with pytest.raises(RuntimeError):
        parse("delay 0 1.0\ndelay 1 -2.0\n", "delay", 2)
    with pytest.raises(RuntimeError):
        parse("delay 0 1.0\ndelay 1 1.2.3\n", "delay", 2)
