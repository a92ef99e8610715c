import math
from types import SimpleNamespace

import numpy as np

from model import injection
from model import loop_model_noise as noise

FIT_BAND = (10e3, 25e6)
# two coarse runs of three events, then one fine run about the zero point
COARSE_POINTS = 6
FINE_POINTS = 3


class SupplyNoiseError(ValueError):
    pass


def checked_spectrum(frequencies, densities):
    frequencies = np.asarray(frequencies, dtype=float)
    densities = np.asarray(densities, dtype=float)
    if frequencies.ndim != 1 or frequencies.shape != densities.shape or frequencies.size < 3:
        raise SupplyNoiseError("a noise spectrum needs matching frequencies and densities, three or more")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(densities))):
        raise SupplyNoiseError("the noise spectrum holds a value that is not a number")
    if np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0:
        raise SupplyNoiseError("the noise spectrum's frequencies must be positive and rise")
    if np.any(densities <= 0):
        raise SupplyNoiseError("a noise density is zero or negative")
    return frequencies, densities


def density_at(frequencies, densities, frequency):
    """Noise density at one frequency, interpolated on log-log axes inside the spectrum."""
    frequencies, densities = checked_spectrum(frequencies, densities)
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise SupplyNoiseError(f"{frequency:g} Hz lies outside the noise spectrum")
    return float(np.exp(np.interp(math.log(frequency), np.log(frequencies), np.log(densities))))


def fit(frequencies, densities, band=FIT_BAND):
    """White level (V/sqrt(Hz)) and 1/f corner (Hz) of S(f) = w^2 (1 + f_c/f).

    The power is linear in w^2 and w^2 f_c, so the fit is a least-squares solve on the
    relative error of every point in the band. A spectrum that rises with frequency has no
    1/f part, and its corner is given as 0.
    """
    frequencies, densities = checked_spectrum(frequencies, densities)
    inside = (frequencies >= band[0] * (1 - 1e-9)) & (frequencies <= band[1] * (1 + 1e-9))
    if np.count_nonzero(inside) < 3:
        raise SupplyNoiseError("fewer than three points of the spectrum lie in the fit band")
    f = frequencies[inside]
    power = densities[inside] ** 2
    basis = np.column_stack([1 / power, 1 / (f * power)])
    (white_power, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(f), rcond=None)
    if not white_power > 0:
        raise SupplyNoiseError("the fit finds no white floor")
    return math.sqrt(white_power), max(flicker, 0.0) / white_power


def supply_jitter(white, corner, supply_gain, beta, f_out, f_ref, band=noise.BAND, points=4000):
    """RMS output jitter (s) of the ring's supply noise alone, through the injection's H_rp.

    The ring-supply source of the loop model, ring_supply_psd, goes through the replacement
    transfer at the given strength; the bang-bang loop is left out, since it acts far below
    the injection's own bandwidth.
    """
    for name, value in (("white", white), ("corner", corner), ("supply_gain", supply_gain),
                        ("beta", beta), ("f_out", f_out), ("f_ref", f_ref)):
        if not math.isfinite(value) or value < 0:
            raise SupplyNoiseError(f"{name} = {value} is not a finite non-negative number")
    if not 0 < beta <= 1:
        raise SupplyNoiseError(f"injection strength {beta} lies outside (0, 1]")
    params = SimpleNamespace(supply_gain=supply_gain, ring_supply_noise=white,
                             ring_supply_corner=corner, f_out=f_out)
    f = np.geomspace(band[0], band[1], points)
    psd = noise.ring_supply_psd(params, f) * np.abs(noise.replacement(f, f_ref, beta)) ** 2
    return noise.integrated(f, noise.to_dbc(psd, f_out), f_out, band)


def spectrum_jitter(frequencies, densities, supply_gain, beta, f_out, f_ref, band=noise.BAND,
                    points=4000):
    """As supply_jitter, on the measured spectrum itself in place of its fit."""
    frequencies, densities = checked_spectrum(frequencies, densities)
    if not (frequencies[0] <= band[0] and band[1] <= frequencies[-1]):
        raise SupplyNoiseError("the noise spectrum does not cover the jitter band")
    if not 0 < beta <= 1:
        raise SupplyNoiseError(f"injection strength {beta} lies outside (0, 1]")
    f = np.geomspace(band[0], band[1], points)
    level = np.exp(np.interp(np.log(f), np.log(frequencies), np.log(densities)))
    psd = (supply_gain * level) ** 2 / (f * 2 * math.pi * f_out) ** 2
    psd = psd * np.abs(noise.replacement(f, f_ref, beta)) ** 2
    return noise.integrated(f, noise.to_dbc(psd, f_out), f_out, band)


def injection_strength(run_dir, includes, vdd, band, fine, trims=(32, 32, 32), workers=1,
                       title="strength"):
    """Injection strength beta on the loop's ring, from a reduced sweep of the characteristic.

    The sweep of model.injection.characterise is cut to what beta needs: the probe, six coarse
    offsets over the same span to find the zero-correction point, and three fine ones about it.
    Beta is then minus the slope of the correction through the points near that zero, as in the
    full characteristic; the detector's balance and D are not measured.
    """
    sweep = injection.Sweep(run_dir, includes, vdd, band, fine, trims, workers, title)
    sweep.probe()
    span = injection.COARSE_SPAN
    sweep.sweep(np.linspace(-span, span, COARSE_POINTS))
    offsets, corrections, _ = sweep.table()
    beta, zero = injection.zero_correction(offsets, corrections, least=2)

    def predicted(offset):
        return -beta * (offset - zero)

    half = span / (COARSE_POINTS - 1)
    sweep.sweep(np.linspace(zero - half, zero + half, FINE_POINTS), predicted)
    offsets, corrections, _ = sweep.table()
    beta, zero = injection.zero_correction(offsets, corrections)
    return {
        "beta": beta,
        "zero_ps": zero * 1e12,
        "period_ps": sweep.period * 1e12,
        "points": sorted((offset * 1e12, correction * 1e12)
                         for offset, correction in zip(offsets, corrections)),
        "runs": sweep.count,
        "minutes": sweep.seconds / 60,
    }
