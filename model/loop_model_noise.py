"""Sampled z-domain loop at f_ref: phase noise by source, integrated jitter, fallback bandwidth.

Injection. With z = exp(s/f_ref), an injection moves the selected edge by the fraction beta
of its offset from the injected reference R, tau+ = (1 - beta) tau- + beta R, which is the
slope of the measured injection characteristic. The ring then runs free for a cycle. What an
injection leaves of an error is carried into the next one, so the error that the corrections
remove from the free phase P, E = P - tau+, obeys

    E(z) = G(z) (P - R),   G(z) = beta / (1 - (1 - beta) z^-1).

Partial replacement therefore enters as the first-order memory G, whose pole 1 - beta is the
share of an error kept from one injection to the next. Holding E over the cycle, with
Z(s) = exp(-s/(2 f_ref)) sinc(pi f/f_ref) for the hold and aliasing neglected, gives

    H_rp  = 1 - G Z,   H_inj = G Z,   H_rp + H_inj = 1.

At beta = 1 these are equations (1) and (2) of A Fractional-N Synthesizable PLL Using
DTC-Based Multistage Injection With Dithering-Assisted Local Skew Calibration, section II-C.
Well below beta f_ref/(2 pi), H_rp = s T (2 - beta)/(2 beta), so the injection takes 20 dB a
decade off the ring's noise towards low offsets and a 1/f^2 ring turns flat. The exact
time-averaged spectrum of a 1/f^2 ring reset every cycle lies 4/3 (1.2 dB) above that floor.

Loop. The detector sees the natural edge against its clock, y = H_x (P - R) + N_d with
H_x = (1 - z^-1)/(1 - (1 - beta) z^-1), which is 1 with injection off. The detector is taken
to judge the natural edge. If it judges the edge after the pulse has moved it, its own jitter
and dither count 1/(1 - beta) times larger here. The decision on edge n
is read at edge n + 1 and the word is launched half a cycle later, so a word w of fine codes
moves the edge by K_T (w[n] + w[n-1])/2 a cycle, K_T = T K_fine/f_out:

    A = (1 + z^-1) z^-1 / (2 (1 - z^-1)),   F = z^-1 (k_i/(1 - z^-1) + k_p),
    M = K_T A F,   L = K_bb M H_x.

k_p is 0 in injection mode and beta is 0 in fallback. The sign detector is replaced by
K_bb y + q. K_bb = 2 p_y(0), the slope of the mean decision at zero offset, which is
sqrt(2/pi)/sigma for Gaussian jitter sigma and erf(a/(sigma sqrt 2))/a when uniform dither of
full scale 2a is added. q is white with variance 1 - K_bb^2 var(y). This holds while random
jitter and dither at the detector dominate the loop's own step a cycle (K_T k_p in fallback,
K_T k_i with injection), so that the limit cycle is noise. sigma contains the loop's own
error, so it is solved together with the loop.

| source | transfer to the output |
|---|---|
| free ring, its supply, cells | H_rp / (1 + L) |
| reference, DTC, line, their supply, detector skews | H_inj + H_rp L / (1 + L) |
| residual offset D, injection branch only | H_inj - H_rp K_bb M (1 - H_x) / (1 + L) |
| detector jitter and dither | H_rp K_bb M / (1 + L) |
| decision noise q | H_rp M / (1 + L) |

The dither is uniform on the detector branch, (2 pi/T_v) sqrt(T_dit^2/12) rms of DCO phase
(equation (3) of the same paper). The cells' first-order accumulator leaves a frequency error
K_cell (1 - z^-1) e, with e uniform over a cell. The modulator's own quantisation reaches the
loop only through the DTC code's rounding and INL, which repeat with the modulator, as do
the per-stage offsets and skews. These patterns enter as lines at multiples of f_ref/1024.
"""
import math

import numpy as np

from model import loop_model as lm

BAND = (10e3, 25e6)
ALIASES = 400
MODES = ("injection", "fallback")


def held(f, f_ref):
    return np.exp(-1j * np.pi * f / f_ref) * np.sinc(f / f_ref)


def memory(z, beta):
    return beta / (1 - (1 - beta) / z)


def replacement(f, f_ref, beta=1.0):
    """H_rp: the part of the free ring's phase that reaches the output."""
    return 1 - memory(np.exp(2j * np.pi * f / f_ref), beta) * held(f, f_ref)


def injection_path(f, f_ref, beta=1.0):
    """H_inj: the part of the injected reference's phase that reaches the output."""
    return memory(np.exp(2j * np.pi * f / f_ref), beta) * held(f, f_ref)


def detector_view(z, beta):
    if beta == 0:
        return np.ones_like(z)
    return (1 - 1 / z) / (1 - (1 - beta) / z)


def control(z, step_time, integral, proportional):
    """M: edge movement a decision, through the filter and the launched word."""
    word_to_edge = (1 + 1 / z) / (2 * (z - 1))
    filter_ = (integral / (1 - 1 / z) + proportional) / z
    return step_time * word_to_edge * filter_


def detector_gain(sigma, full_scale):
    """K_bb: slope of the mean decision at zero offset, Gaussian sigma plus uniform dither."""
    if full_scale <= 0:
        if sigma <= 0:
            raise lm.LoopModelError("a detector with neither jitter nor dither has no gain")
        return math.sqrt(2 / math.pi) / sigma
    half = full_scale / 2
    if sigma <= 0:
        return 1 / half
    return math.erf(half / (sigma * math.sqrt(2))) / half


def dither_noise(params):
    """Dither as rms DCO phase, (2 pi/T_v) sqrt(T_dit^2/12)."""
    return 2 * math.pi * params.f_out * math.sqrt(params.dither_full_scale ** 2 / 12)


def mode_gains(params, mode):
    if mode == "injection":
        return params.beta, params.integral_gain, 0.0
    if mode == "fallback":
        return 0.0, params.integral_gain, params.proportional_gain
    raise lm.LoopModelError(f"mode {mode!r} is neither injection nor fallback")


# sources, one-sided time-error PSDs (s^2/Hz)

def white(sigma, f_ref, f):
    return np.full_like(f, 2 * sigma ** 2 / f_ref)


def dco_psd(params, f):
    level = 10 ** (params.dco_noise / 10) * (params.dco_offset / f) ** 2
    return 2 * level * (1 + params.dco_flicker_corner / f) / (2 * math.pi * params.f_out) ** 2


def ring_supply_psd(params, f):
    frequency = (params.supply_gain * params.ring_supply_noise) ** 2 * \
        (1 + params.ring_supply_corner / f)
    return frequency / (f * 2 * math.pi * params.f_out) ** 2


def bank_psd(params, f):
    edge = params.t_ref * params.cell_lsb / params.f_out
    return edge ** 2 * np.cos(np.pi * f / params.f_ref) ** 2 * 2 / (12 * params.f_ref)


def sources(params, f):
    """Each source's PSD at its own input, and the transfer it goes through."""
    f_ref = params.f_ref
    dither = dither_noise(params) / (2 * math.pi * params.f_out)
    return {
        "dco": (dco_psd(params, f), "free"),
        "ring_supply": (ring_supply_psd(params, f), "free"),
        "bank": (bank_psd(params, f), "free"),
        "reference": (white(params.reference_jitter, f_ref, f), "common"),
        "dtc": (white(params.dtc_jitter, f_ref, f), "common"),
        "line": (white(params.line_jitter, f_ref, f), "common"),
        "reference_supply": (white(params.reference_supply_jitter, f_ref, f), "common"),
        "detector": (white(params.detector_jitter, f_ref, f), "detector"),
        "dither": (white(dither, f_ref, f), "detector"),
    }


def folded(psd, f, f_ref):
    """A continuous source as the sampled detector sees it, folded into 0 to f_ref/2."""
    total = np.zeros_like(f)
    for alias in range(-ALIASES, ALIASES + 1):
        total += psd(np.abs(f + alias * f_ref))
    return total


# the linearised loop

class Loop:
    """Loop transfers of one mode with the detector gain solved against its own jitter.

    step_share is the loop's own step a cycle over the detector's jitter; the linearisation
    needs it well below 1.
    """

    def __init__(self, params, mode, linear_gain=None, points=3000):
        self.params = params
        self.mode = mode
        self.beta, self.integral, self.proportional = mode_gains(params, mode)
        if linear_gain is None:
            self.solve(points)
        else:
            self.gain = linear_gain
            self.decision_variance = 0.0
            self.sigma = self.step_share = None

    def responses(self, z):
        view = detector_view(z, self.beta)
        move = control(z, self.params.step_time, self.integral, self.proportional)
        return view, move, self.gain * move * view

    def solve(self, points):
        params = self.params
        f = np.geomspace(1.0, params.f_ref / 2, points)
        z = np.exp(2j * np.pi * f / params.f_ref)
        free = folded(lambda x: dco_psd(params, x) + ring_supply_psd(params, x), f,
                      params.f_ref) + bank_psd(params, f)
        inputs = sources(params, f)
        common = sum(inputs[name][0] for name in ("reference", "dtc", "line",
                                                  "reference_supply"))
        detector = inputs["detector"][0]
        dither = inputs["dither"][0]
        unit = white(1.0, params.f_ref, f)
        full_scale = params.dither_full_scale
        sigma = math.sqrt(np.trapezoid(common + detector, f) + 1e-30)
        gain = detector_gain(sigma, full_scale)
        decision = 1 - 2 / math.pi
        for _ in range(200):
            self.gain = gain
            view, move, loop = self.responses(z)
            closed = np.abs(1 + loop) ** 2
            jitter = np.trapezoid((np.abs(view) ** 2 * (free + common) + detector +
                                   np.abs(view * move) ** 2 * decision * unit) / closed, f)
            total = jitter + np.trapezoid(dither / closed, f)
            sigma = math.sqrt(jitter)
            update = detector_gain(sigma, full_scale)
            decision = max(0.0, 1 - update ** 2 * total)
            if abs(update / gain - 1) < 1e-9:
                break
            gain = math.sqrt(gain * update)
        else:
            raise lm.LoopModelError(f"the detector gain of the {self.mode} loop does not settle")
        self.gain = update
        self.sigma = sigma
        self.decision_variance = decision
        self.step_share = params.step_time * max(self.integral, self.proportional) / sigma

    def transfers(self, f):
        params = self.params
        z = np.exp(2j * np.pi * f / params.f_ref)
        rp = replacement(f, params.f_ref, self.beta)
        inj = injection_path(f, params.f_ref, self.beta)
        view, move, loop = self.responses(z)
        return {
            "free": rp / (1 + loop),
            "common": inj + rp * loop / (1 + loop),
            "injection": inj - rp * self.gain * move * (1 - view) / (1 + loop),
            "detector": rp * self.gain * move / (1 + loop),
            "decision": rp * move / (1 + loop),
        }

    def output_psds(self, f):
        """Each source's one-sided time-error PSD at the output, s^2/Hz."""
        transfers = self.transfers(f)
        result = {name: np.abs(transfers[path]) ** 2 * psd
                  for name, (psd, path) in sources(self.params, f).items()}
        result["bang_bang"] = np.abs(transfers["decision"]) ** 2 * \
            white(1.0, self.params.f_ref, f) * self.decision_variance
        return result


def check_offsets(offsets, f_ref):
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size == 0 or not np.all(np.isfinite(offsets)):
        raise lm.LoopModelError("the offset grid is empty or not finite")
    if offsets.min() <= 0 or offsets.max() > f_ref / 2:
        raise lm.LoopModelError("the sampled loop holds from above 0 to f_ref/2 only")
    return offsets


def to_dbc(psd, f_out):
    return 10 * np.log10(psd * (2 * np.pi * f_out) ** 2 / 2 + 1e-300)


def phase_noise(params, offsets, mode="injection", linear_gain=None):
    """Output phase noise of each source and the total, dBc/Hz at the given offsets."""
    offsets = check_offsets(offsets, params.f_ref)
    psds = Loop(params, mode, linear_gain).output_psds(offsets)
    result = {name: to_dbc(psd, params.f_out) for name, psd in psds.items()}
    result["total"] = to_dbc(sum(psds.values()), params.f_out)
    return result


def integrated(offsets, dbc, f_out, band=BAND):
    """RMS jitter (s) of a phase-noise curve (dBc/Hz) over a band, trapezoidal on its grid."""
    offsets = np.asarray(offsets, dtype=float)
    dbc = np.asarray(dbc, dtype=float)
    if offsets.shape != dbc.shape or offsets.size < 2 or not np.all(np.isfinite(dbc)):
        raise lm.LoopModelError("phase noise and its offsets do not match or are not finite")
    if np.any(np.diff(offsets) <= 0):
        raise lm.LoopModelError("offsets must rise")
    low, high = band
    if not offsets[0] <= low < high <= offsets[-1] * (1 + 1e-12):
        raise lm.LoopModelError(f"band {band} lies outside the offsets given")
    keep = (offsets >= low) & (offsets <= high)
    grid = np.concatenate([[low], offsets[keep], [high]])
    level = np.interp(np.log(grid), np.log(offsets), dbc)
    power = 2 * 10 ** (level / 10)
    return math.sqrt(np.trapezoid(power, grid)) / (2 * math.pi * f_out)


def pattern_lines(params, mode="injection", loop=None):
    """Output lines of the patterns that repeat with the modulator: (frequencies, s^2) each."""
    loop = loop or Loop(params, mode)
    stage, residue, code = lm.channel_sequence(params.fcw, lm.dtc_gain(params), lm.PATTERN)
    patterns = {
        "dtc_code": (lm.dtc_error(params, residue, code), "common"),
        "offsets": (np.asarray(params.offset)[stage], "injection"),
        "detector_skews": (np.asarray(params.detector_skews)[stage], "common"),
    }
    index = np.arange(1, lm.PATTERN // 2 + 1)
    f = index * params.f_ref / lm.PATTERN
    transfers = loop.transfers(f)
    lines = {}
    for name, (sequence, path) in patterns.items():
        coefficients = np.fft.rfft(sequence)[1:] / lm.PATTERN
        power = 2 * np.abs(coefficients) ** 2
        power[-1] /= 2
        lines[name] = (f, power * np.abs(transfers[path]) ** 2)
    return lines


def integrated_jitter(params, mode="injection", band=BAND, points=4000):
    """RMS output jitter (s) of each source and in total over a band, 10 kHz to 25 MHz unless
    given: the specification's band, which ends at f_ref/2, where the sampled loop ends.
    Noise is integrated on a log grid; the modulator's patterns add as lines in the band."""
    loop = Loop(params, mode)
    offsets = np.geomspace(band[0], band[1], points)
    check_offsets(offsets, params.f_ref)
    result = {}
    for name, psd in loop.output_psds(offsets).items():
        result[name] = integrated(offsets, to_dbc(psd, params.f_out), params.f_out, band)
    for name, (f, power) in pattern_lines(params, mode, loop).items():
        inside = (f >= band[0]) & (f <= band[1])
        result[name] = math.sqrt(power[inside].sum())
    result["total"] = math.sqrt(sum(value ** 2 for value in result.values()))
    return result


def bandwidth_mhz(loop):
    """-3 dB bandwidth of a loop's reference-to-edge transfer L/(1 + L), MHz."""
    f = np.geomspace(1e2, loop.params.f_ref / 2, 20000)
    _, _, gain = loop.responses(np.exp(2j * np.pi * f / loop.params.f_ref))
    magnitude = np.abs(gain / (1 + gain))
    below = np.nonzero(magnitude < 1 / math.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        raise lm.LoopModelError("the loop has no -3 dB point between 100 Hz and f_ref/2")
    index = below[0]
    share = (magnitude[index - 1] - 1 / math.sqrt(2)) / (magnitude[index - 1] - magnitude[index])
    edge = math.exp(math.log(f[index - 1]) + share * math.log(f[index] / f[index - 1]))
    return edge / 1e6


def fallback_bandwidth_mhz(params, linear_gain=None):
    """-3 dB bandwidth of the fallback loop, MHz; a linear detector gain (1/s) may be given."""
    return bandwidth_mhz(Loop(params, "fallback", linear_gain))


def phase_step(params, mode="injection", step=50e-12, cycles=100, linear_gain=None):
    """Linearised phase error a reference cycle after the ring's edge is displaced by step at
    cycle 0, H_x/(1 + L) step/(1 - z^-1), inverted on a circle just outside |z| = 1."""
    size = 1 << 14
    if not 0 < cycles <= size // 8:
        raise lm.LoopModelError(f"a step response holds 1 to {size // 8} cycles")
    loop = Loop(params, mode, linear_gain)
    radius = 1.002
    z = radius * np.exp(2j * np.pi * np.arange(size) / size)
    view, _, gain = loop.responses(z)
    response = np.fft.ifft(view / (1 + gain) * step / (1 - 1 / z)).real
    return response[:cycles] * radius ** np.arange(cycles)
