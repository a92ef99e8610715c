import math
from types import SimpleNamespace

import numpy as np

from model import injection
from model import loop_model_noise as noise

FIT_BAND = (10e3, 25e6)
# the characteristic flattens into its early plateau about 60 ps before the zero point and runs
# on straight for longer after it, so the points reach half as far again on the late side
SWEEP_POINTS = (-56e-12, 0.0, 84e-12)
# at tt the zero point lies 127 to 132 ps short of the detector clock's lead over the trigger,
# at -40 C and at 125 C. the guess only places the first run.
ZERO_SHORT_OF_LEAD = 130e-12
ZERO_TOLERANCE = 5e-12
SEARCH_STEP = 168e-12
NOMINAL_BETA = 0.6
MAX_RUNS = 4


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
    """Injection strength beta on the loop's ring, from one run of three events about the zero point.

    After the probe, each run places its three events at SWEEP_POINTS about a centre, the first
    about the zero point guessed from the probe's delays. A run whose points do not bracket the
    zero-correction point is followed by one a SEARCH_STEP further on; once they do, a zero more
    than ZERO_TOLERANCE from the centre takes one more run about it. At most MAX_RUNS follow the
    probe. Beta is minus the slope of the correction through the last run's points, which the
    curvature of the characteristic makes depend on where they sit; the detector's balance and D
    are not measured.
    """
    sweep = injection.Sweep(run_dir, includes, vdd, band, fine, trims, workers, title)
    sweep.probe()
    centre = zero_guess(sweep.delays, sweep.trigger_delays)
    refined = False
    for _ in range(MAX_RUNS):
        first = len(sweep.records)

        def predicted(offset, centre=centre):
            return -NOMINAL_BETA * (offset - centre)

        sweep.sweep(centre + np.array(SWEEP_POINTS), predicted)
        records = sweep.records[first:]
        offsets = np.array([record["offset"] for record in records])
        corrections = np.array([record["correction"] for record in records])
        guess = bracketed_zero(offsets, corrections)
        if guess is None:
            # a late edge that is still pulled later puts the zero further on
            centre += SEARCH_STEP if corrections[np.argmax(offsets)] > 0 else -SEARCH_STEP
            continue
        if refined or abs(guess - centre) <= ZERO_TOLERANCE:
            break
        centre = guess
        refined = True
    else:
        raise injection.InjectionError(
            f"no run of {MAX_RUNS} placed its points about the zero-correction point")
    beta, zero = line_through(offsets, corrections)
    return {
        "beta": beta,
        "zero_ps": zero * 1e12,
        "period_ps": sweep.period * 1e12,
        "points": sorted((offset * 1e12, correction * 1e12)
                         for offset, correction in zip(offsets, corrections)),
        "runs": sweep.count,
        "minutes": sweep.seconds / 60,
    }


def zero_guess(clock_delays, trigger_delays):
    """First centre of the sweep: the detector clock's mean lead over the trigger, less
    ZERO_SHORT_OF_LEAD."""
    stages = sorted(clock_delays)
    if not stages or sorted(trigger_delays) != stages:
        raise injection.InjectionError("the probe gave no delays of the paths")
    lead = np.mean([clock_delays[stage] - trigger_delays[stage] for stage in stages])
    return float(lead - ZERO_SHORT_OF_LEAD)


def bracketed_zero(offsets, corrections):
    """Offset at which the correction changes sign from later to earlier, interpolated between
    the two points either side, or None where the points do not bracket it."""
    order = np.argsort(offsets)
    offsets, corrections = np.asarray(offsets, float)[order], np.asarray(corrections, float)[order]
    change = np.nonzero((corrections[:-1] > 0) & (corrections[1:] <= 0))[0]
    if change.size != 1:
        return None
    index = change[0]
    share = corrections[index] / (corrections[index] - corrections[index + 1])
    return float(offsets[index] + share * (offsets[index + 1] - offsets[index]))


def line_through(offsets, corrections):
    """Strength and zero point of the straight line through the points, least squares."""
    offsets = np.asarray(offsets, float)
    corrections = np.asarray(corrections, float)
    if offsets.size < 3 or offsets.size != corrections.size or np.ptp(offsets) <= 0:
        raise injection.InjectionError("a strength needs three points at distinct offsets")
    slope, intercept = np.polyfit(offsets, corrections, 1)
    if slope >= 0:
        raise injection.InjectionError("the injection does not pull the edge toward its zero point")
    return float(-slope), float(-intercept / slope)
