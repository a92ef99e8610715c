import math

import numpy as np
import pytest

from model import supply_noise as sn

F_OUT = 762.5e6
F_REF = 50e6


def spectrum(white, corner, low=1e3, high=100e6, points=101):
    f = np.geomspace(low, high, points)
    return f, white * np.sqrt(1 + corner / f)


def test_white_and_corner_of_a_known_spectrum():
    white, corner = sn.fit(*spectrum(10e-9, 300e3))
    assert white == pytest.approx(10e-9, rel=1e-6)
    assert corner == pytest.approx(300e3, rel=1e-6)
    white, corner = sn.fit(*spectrum(4e-9, 2e6))
    assert white == pytest.approx(4e-9, rel=1e-6)
    assert corner == pytest.approx(2e6, rel=1e-6)


def test_a_white_spectrum_has_no_corner():
    white, corner = sn.fit(*spectrum(7e-9, 0.0))
    assert white == pytest.approx(7e-9, rel=1e-6)
    assert corner == pytest.approx(0.0, abs=1.0)


def test_density_is_read_on_log_axes():
    f, density = spectrum(10e-9, 1e6)
    assert sn.density_at(f, density, 10e3) == pytest.approx(10e-9 * math.sqrt(101), rel=1e-3)
    falling = 1e-6 * (1e3 / f)
    assert sn.density_at(f, falling, 3162.2776601683795) == pytest.approx(1e-6 / math.sqrt(10), rel=1e-6)


@pytest.mark.parametrize("change", ["nan", "negative", "short", "falling", "mismatch"])
def test_a_garbled_spectrum_fails(change):
    f, density = spectrum(10e-9, 1e6)
    if change == "nan":
        density[5] = float("nan")
    elif change == "negative":
        density[5] = -density[5]
    elif change == "short":
        f, density = f[:2], density[:2]
    elif change == "falling":
        f = f[::-1]
    else:
        density = density[:-1]
    with pytest.raises(sn.SupplyNoiseError):
        sn.fit(f, density)


def test_a_spectrum_outside_the_band_fails():
    f, density = spectrum(10e-9, 1e6, low=30e6, high=100e6)
    with pytest.raises(sn.SupplyNoiseError):
        sn.fit(f, density)
    with pytest.raises(sn.SupplyNoiseError):
        sn.density_at(f, density, 10e3)


def test_supply_jitter_against_the_low_offset_form():
    # well below the injection's bandwidth H_rp = s T (2 - beta)/(2 beta), so white supply
    # noise gives a flat time-error spectrum of (K w T (2 - beta)/(2 beta f_out))^2
    white, gain, beta, band = 10e-9, 1.9e9, 0.575, (10e3, 100e3)
    flat = (gain * white * (2 - beta) / (2 * beta * F_REF * F_OUT)) ** 2
    expected = math.sqrt(flat * (band[1] - band[0]))
    assert sn.supply_jitter(white, 0.0, gain, beta, F_OUT, F_REF, band) == \
        pytest.approx(expected, rel=0.01)
    assert sn.supply_jitter(white, 0.0, gain, beta / 2, F_OUT, F_REF, band) > 2 * expected


def test_supply_jitter_scales_with_noise_and_gain():
    base = sn.supply_jitter(10e-9, 0.0, 1.9e9, 0.575, F_OUT, F_REF)
    assert 1.7e-12 < base < 2.0e-12
    assert sn.supply_jitter(20e-9, 0.0, 1.9e9, 0.575, F_OUT, F_REF) == pytest.approx(2 * base)
    assert sn.supply_jitter(10e-9, 0.0, 0.95e9, 0.575, F_OUT, F_REF) == pytest.approx(base / 2)
    assert sn.supply_jitter(10e-9, 1e6, 1.9e9, 0.575, F_OUT, F_REF) > 1.2 * base


def test_spectrum_jitter_matches_its_fit():
    f, density = spectrum(10e-9, 500e3)
    assert sn.spectrum_jitter(f, density, 1.6e9, 0.5, F_OUT, F_REF) == \
        pytest.approx(sn.supply_jitter(10e-9, 500e3, 1.6e9, 0.5, F_OUT, F_REF), rel=1e-3)


@pytest.mark.parametrize("beta", [0.0, 1.5, float("nan")])
def test_a_bad_strength_fails(beta):
    with pytest.raises(sn.SupplyNoiseError):
        sn.supply_jitter(10e-9, 0.0, 1.9e9, beta, F_OUT, F_REF)
