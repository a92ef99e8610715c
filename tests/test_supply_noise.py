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


def test_a_zero_is_interpolated_between_the_points_either_side():
    offsets = np.array([100e-12, 150e-12, 250e-12])
    assert sn.bracketed_zero(offsets, np.array([40e-12, 10e-12, -50e-12])) == \
        pytest.approx(150e-12 + 100e-12 * 10 / 60)
    assert sn.bracketed_zero(offsets[::-1], np.array([-50e-12, 10e-12, 40e-12])) == \
        pytest.approx(150e-12 + 100e-12 * 10 / 60)
    assert sn.bracketed_zero(offsets, np.array([40e-12, 30e-12, 5e-12])) is None
    assert sn.bracketed_zero(offsets, np.array([-4e-12, -30e-12, -50e-12])) is None


def test_strength_is_minus_the_slope():
    offsets = np.array([-56e-12, 0.0, 112e-12]) + 150e-12
    beta, zero = sn.line_through(offsets, -0.6 * (offsets - 150e-12))
    assert beta == pytest.approx(0.6)
    assert zero == pytest.approx(150e-12)
    with pytest.raises(sn.injection.InjectionError):
        sn.line_through(offsets, 0.6 * (offsets - 150e-12))
    with pytest.raises(sn.injection.InjectionError):
        sn.line_through(offsets[:2], offsets[:2])


def test_the_first_centre_comes_from_the_probe_delays():
    clocks = {0: 2.560e-9, 1: 2.580e-9, 2: 2.570e-9}
    triggers = {0: 2.280e-9, 1: 2.300e-9, 2: 2.290e-9}
    assert sn.zero_guess(clocks, triggers) == pytest.approx(280e-12 - sn.ZERO_SHORT_OF_LEAD, abs=1e-15)
    assert sn.zero_guess(triggers, clocks) == pytest.approx(-280e-12 - sn.ZERO_SHORT_OF_LEAD, abs=1e-15)
    with pytest.raises(sn.injection.InjectionError):
        sn.zero_guess(clocks, {0: 2.28e-9})
    with pytest.raises(sn.injection.InjectionError):
        sn.zero_guess({}, {})


class FakeSweep:
    """A characteristic with a plateau of 50 ps before its zero and -80 ps well after it."""

    zero = 0.0
    beta = 0.65

    def __init__(self, *args):
        self.records = []
        self.count = 0
        self.seconds = 0.0
        self.period = 1.3e-9
        self.delays = {0: 2.56e-9, 1: 2.58e-9, 2: 2.57e-9}
        self.trigger_delays = {0: 2.28e-9, 1: 2.30e-9, 2: 2.29e-9}

    def probe(self):
        self.count += 1

    def sweep(self, offsets, predicted):
        self.count += 1
        for offset in offsets:
            correction = float(np.clip(-self.beta * (offset - self.zero), -80e-12, 50e-12))
            self.records.append({"offset": offset, "correction": correction})


@pytest.mark.parametrize("shift, runs", [(0.0, 2), (4e-12, 2), (-30e-12, 3), (300e-12, 5)])
def test_strength_runs_until_its_points_sit_about_the_zero(monkeypatch, tmp_path, shift, runs):
    predicted = 280e-12 - sn.ZERO_SHORT_OF_LEAD
    monkeypatch.setattr(sn.injection, "Sweep", type("Shifted", (FakeSweep,), {"zero": predicted + shift}))
    result = sn.injection_strength(tmp_path, [], 1.8, 8, 100)
    assert result["runs"] == runs
    assert result["beta"] == pytest.approx(0.65, rel=1e-6)
    assert result["zero_ps"] == pytest.approx((predicted + shift) * 1e12, abs=1e-3)
    assert len(result["points"]) == 3


def test_strength_fails_where_no_run_finds_the_zero(monkeypatch, tmp_path):
    monkeypatch.setattr(sn.injection, "Sweep", type("Far", (FakeSweep,), {"zero": 5e-9}))
    with pytest.raises(sn.injection.InjectionError):
        sn.injection_strength(tmp_path, [], 1.8, 8, 100)


def test_strength_takes_the_run_after_one_refinement(monkeypatch, tmp_path):
    # a characteristic bent between its points moves the interpolated zero on every run
    class Bent(FakeSweep):
        def sweep(self, offsets, predicted):
            self.count += 1
            for offset in offsets:
                late = offset - (280e-12 - sn.ZERO_SHORT_OF_LEAD)
                self.records.append({"offset": offset, "correction": -0.6 * late + 2e9 * late ** 2 - 8e-12})

    monkeypatch.setattr(sn.injection, "Sweep", Bent)
    result = sn.injection_strength(tmp_path, [], 1.8, 8, 100)
    assert result["runs"] == 3


@pytest.mark.parametrize("edges, stop", [(1, 24e-9), (2, 44e-9)])
def test_the_path_load_is_averaged_over_the_period_after_the_last_edge(monkeypatch, tmp_path, edges, stop):
    from model import supplies

    decks = []

    def run(path, deck):
        decks.append(deck)
        time = np.linspace(0, stop, 4401)
        last = supplies.REF_FIRST + (edges - 1) * supplies.REF_PERIOD
        path_current = np.where((time >= last - 1e-9) & (time <= stop - 1e-9), 0.6e-3, 5e-3)
        ring_current = np.where(time >= stop - supplies.RING_AVERAGE, 1.3e-3, 9e-3)
        return {"time": time, "i(vring)": ring_current, "i(vpath)": path_current}

    monkeypatch.setattr(supplies.decks, "run", run)
    ring, path = supplies.regulator_loads(tmp_path, [], 1.8, 8, 100, edges=edges)
    assert ring == pytest.approx(1.3e-3, rel=1e-9)
    assert path == pytest.approx(0.6e-3, rel=1e-9)
    assert f".tran 1p {stop:.4e} 0 20p" in decks[0]
    crystal = next(line for line in decks[0] if line.startswith("vref ref 0"))
    assert crystal.count("1.8") == 2 * edges
