import numpy as np
import pytest

import dtc
from dtc import THIRD_700MHZ_PS, MoreCodes, gain_fit, parse, parse_codes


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


def test_a_start_code_gives_the_fit_of_every_code_without_the_codes_past_the_third():
    codes = np.arange(512)
    delay = 1195.0 + 1.6 * codes + 0.004 * codes ** 1.5 + 0.8 * np.sin(2 * np.pi * codes / 37)
    full = gain_fit(delay)
    partial = delay.copy()
    partial[full[1] + 3:511] = np.nan
    start = int(round(THIRD_700MHZ_PS / ((delay[511] - delay[0]) / 511)))
    assert gain_fit(partial, start=start) == pytest.approx(full)


def test_a_fit_that_needs_unswept_codes_asks_for_them():
    delay = 1195.0 + 1.6 * np.arange(512)
    partial = delay.copy()
    partial[200:511] = np.nan
    with pytest.raises(MoreCodes) as more:
        gain_fit(partial, start=298)
    assert more.value.upto == 298


def test_parse_reads_the_codes_asked_for():
    text = "delay 511 2.0e-9\ndelay 3 1.2e-9\n"
    assert parse_codes(text, "delay", [511, 3]).tolist() == [2.0e-9, 1.2e-9]
    with pytest.raises(RuntimeError):
        parse_codes(text, "delay", [511, 4])


def test_sweep_parts_deal_every_code_once():
    codes = list(range(1, 12))
    parts = dtc.sweep_parts(codes)
    assert len(parts) == dtc.SWEEP_PARTS
    assert sorted(code for part in parts for code in part) == codes
    assert parts[0] == [1, 4, 7, 10]


def test_sweep_parts_of_few_codes_leave_no_empty_run():
    assert dtc.sweep_parts([5, 9]) == [[5], [9]]
