"""Loop model of casinj: the parameters of one corner and the logic the loop runs on them.

Times are time errors in seconds, positive when a ring edge comes later than its ideal
instant, so the output phase is 2 pi f_out times the time error. Fine and ΔΣ codes add load,
so raising either lowers the frequency; their gains are held as magnitudes in Hz a code.

The thirds accumulator, stage choice and DTC code follow casinj_dsm, the fine word casinj_lf,
the cells casinj_bank_dither and the detector dither casinj_skew_cal. With residue r of the
accumulator (3 FCW a reference cycle, in thirds of T_v), the edge aimed at is the next third,
so the DTC delays the reference by (1 - r) T_v/3 with code round(g (1 - r)), and code 0 at
r = 0. The noise equations are in loop_model_noise, the sampled simulation in loop_model_time.
"""
import math
from dataclasses import dataclass, fields

import numpy as np

F_REF = 50e6
FRACTION_BITS = 10
ONE = 1 << FRACTION_BITS
FCW_MIN = 14 * ONE
FCW_MAX = 16 * ONE
CHANNEL = 15 * ONE + 256
CHANNELS = tuple(15 * ONE + fraction for fraction in (1, 16, 256, 341, 512, 1023))
STAGE_OF_THIRD = (0, 2, 1)

DTC_GAIN_FRACTION = 7
DTC_CODE_MAX = 511
WORD_FRACTION = 16
WORD_MAX = (1 << 24) - 1
PRESET_SHIFT = 8
BANK_BITS = 8
DITHER_MID = 3.5
XORSHIFT_SEED = 2463534242
PATTERN = ONE


class LoopModelError(ValueError):
    pass


@dataclass(frozen=True)
class LoopParameters:
    """What the block benches supply at one corner, and the channel.

    fine_word is the fine code, cells off, at which the ring runs at the channel's frequency.
    offset is D, the injection's zero-correction point past its detector's balance, one value
    or one a stage; after skew calibration it is the residual skew. detector_skews is each
    stage's detector balance against its ideal third, which the injection follows. The edge
    jitters are rms a reference edge and white. The ring's noise is its 1/f^2 level in dBc/Hz
    at dco_offset with a 1/f^3 corner, and VREG_O's white noise in V/sqrt(Hz) with a 1/f corner.
    """
    # ring, Hz a code and Hz/V
    fine_lsb: float
    cell_lsb: float
    fine_word: float
    supply_gain: float

    # ring noise
    dco_noise: float
    dco_offset: float
    dco_flicker_corner: float
    ring_supply_noise: float
    ring_supply_corner: float

    # injection characteristic, s
    beta: float
    offset: tuple
    correction_max: float
    correction_min: float

    # reference path, s
    dtc_lsb: float
    dtc_inl: tuple
    reference_jitter: float
    dtc_jitter: float
    line_jitter: float
    reference_supply_jitter: float

    # detectors, s
    detector_jitter: float
    detector_skews: tuple
    dither_lsb: float

    # register values
    dither_amplitude: int
    ki_shift: int
    kp_shift: int

    # channel
    fcw: int = CHANNEL
    f_ref: float = F_REF

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if value is None:
                raise LoopModelError(f"{item.name} is missing")
        offset = self.offset
        if np.ndim(offset) == 0:
            offset = (offset,) * 3
        object.__setattr__(self, "offset", tuple(float(value) for value in offset))
        object.__setattr__(self, "detector_skews", tuple(float(v) for v in self.detector_skews))
        object.__setattr__(self, "dtc_inl", tuple(float(v) for v in self.dtc_inl))
        numbers = [getattr(self, item.name) for item in fields(self)
                   if item.name not in ("offset", "detector_skews", "dtc_inl")]
        numbers += list(self.offset) + list(self.detector_skews) + list(self.dtc_inl)
        try:
            finite = all(math.isfinite(value) for value in numbers)
        except TypeError:
            finite = False
        if not finite:
            raise LoopModelError("a parameter is not a finite number")
        if len(self.offset) != 3 or len(self.detector_skews) != 3:
            raise LoopModelError("offset and detector_skews take one value a stage")
        if not FCW_MIN <= self.fcw <= FCW_MAX:
            raise LoopModelError(f"FCW word {self.fcw} lies outside 14.0 to 16.0")
        if not 0 <= self.beta <= 1:
            raise LoopModelError(f"injection strength {self.beta} lies outside 0 to 1")
        if not self.correction_min < 0 < self.correction_max:
            raise LoopModelError("the injection must correct in both directions")
        if min(self.fine_lsb, self.cell_lsb, self.dtc_lsb, self.dco_offset, self.f_ref) <= 0:
            raise LoopModelError("gains, LSBs and the noise offset must be positive")
        if min(self.reference_jitter, self.dtc_jitter, self.line_jitter,
               self.reference_supply_jitter, self.detector_jitter, self.ring_supply_noise,
               self.dither_lsb, self.dco_flicker_corner, self.ring_supply_corner) < 0:
            raise LoopModelError("a noise term is negative")
        if not 0 <= self.dither_amplitude <= 3:
            raise LoopModelError(f"dither amplitude {self.dither_amplitude} lies outside 0 to 3")
        if not (0 <= self.ki_shift <= 15 and 0 <= self.kp_shift <= 15):
            raise LoopModelError("filter shifts are 4-bit register values")
        if len(self.dtc_inl) < math.ceil(self.third / self.dtc_lsb) + 2:
            raise LoopModelError("the INL table does not span a third of the period")

    @property
    def n(self):
        return self.fcw / ONE

    @property
    def f_out(self):
        return self.n * self.f_ref

    @property
    def t_ref(self):
        return 1 / self.f_ref

    @property
    def third(self):
        return 1 / (3 * self.f_out)

    @property
    def hold_range_ppm(self):
        """Largest frequency error the injection holds, from the smaller correction."""
        return min(self.correction_max, -self.correction_min) / self.t_ref * 1e6

    @property
    def integral_gain(self):
        return 2.0 ** -self.ki_shift

    @property
    def proportional_gain(self):
        return 2.0 ** -self.kp_shift

    @property
    def dither_full_scale(self):
        return (1 << self.dither_amplitude) * self.dither_lsb

    @property
    def step_time(self):
        """Time error gained in a reference cycle a fine code."""
        return self.t_ref * self.fine_lsb / self.f_out


def injection_fields(characteristic):
    """Injection fields from model.injection.characterise at a corner."""
    return {"beta": characteristic["beta"],
            "offset": characteristic["d_ps"] * 1e-12,
            "correction_max": characteristic["correction_max_ps"] * 1e-12,
            "correction_min": characteristic["correction_min_ps"] * 1e-12}


# modulator and stage choice

def channel_sequence(fcw, gain, cycles):
    """Stage, residue (in 1/1024 of a third) and DTC code of edges 0 to cycles - 1 from reset."""
    index = np.arange(cycles, dtype=np.int64)
    phase = 3 * int(fcw) * index
    residue = phase & (ONE - 1)
    third = (phase >> FRACTION_BITS) % 3
    target = np.where(residue != 0, (third + 1) % 3, third)
    stage = np.asarray(STAGE_OF_THIRD)[target]
    rounded = (int(gain) * (ONE - residue) + (1 << 16)) >> (FRACTION_BITS + DTC_GAIN_FRACTION)
    code = np.where(residue == 0, 0, np.minimum(rounded, DTC_CODE_MAX))
    return stage, residue, code


def dtc_delay(params, code):
    return np.asarray(code) * params.dtc_lsb + np.asarray(params.dtc_inl)[code]


def dtc_gain(params):
    """Gain word g at the calibration's settling point.

    The sign-LMS settles where the delay follows (1 - r) T_v/3 with no mean slope error; that
    is taken as the least-squares slope of the delay over the codes a third spans.
    """
    span = int(math.ceil(params.third / params.dtc_lsb)) + 1
    codes = np.arange(span)
    slope = np.polyfit(codes, dtc_delay(params, codes), 1)[0]
    if slope <= 0:
        raise LoopModelError("the DTC delay does not rise with its code")
    gain = int(round(2 ** DTC_GAIN_FRACTION * params.third / slope))
    if not 0 < gain < 1 << 16:
        raise LoopModelError(f"DTC gain word {gain} does not fit 16 bits")
    return gain


def dtc_error(params, residue, code):
    """Delay of the code less the ideal (1 - r) T_v/3."""
    ideal = np.where(residue == 0, 0.0, (ONE - residue) / ONE * params.third)
    return dtc_delay(params, code) - ideal


# detector dither

def dither_codes(amplitude, cycles, seed=XORSHIFT_SEED):
    """Dither code of each stage's detector branch a cycle, xorshift32 as the logic's."""
    mask = (1 << amplitude) - 1
    base = 4 - ((mask + 1) >> 1)
    codes = np.empty((cycles, 3), dtype=np.int64)
    state = seed
    for cycle in range(cycles):
        codes[cycle] = (base + ((state >> 29) & mask), base + ((state >> 26) & mask),
                        base + ((state >> 23) & mask))
        state ^= (state << 13) & 0xFFFFFFFF
        state ^= state >> 17
        state ^= (state << 5) & 0xFFFFFFFF
    return codes


# fine word and cells

def clamp_word(value):
    return min(max(value, 0), WORD_MAX)


def bank_cells(fraction, accumulator):
    """Cells on and the next accumulator, for a 10-bit fraction of a fine code.

    The top two bits turn whole quarter cells on; the rest is dithered onto the next cell by
    one first-order accumulator (Fractional Gain Control Technique for a Low-Jitter and
    Area-Efficient Digital Phase-Locked Loop, section 3).
    """
    total = accumulator + (fraction & ((1 << BANK_BITS) - 1))
    return (fraction >> BANK_BITS) + (total >> BANK_BITS), total & ((1 << BANK_BITS) - 1)


def dtc_table(delays):
    """dtc_lsb and dtc_inl of a DTC swept at every code from 0, its delays (s) in code order.

    The delay at code 0 belongs to the reference path, so the table is taken relative to it.
    The step is the least-squares slope over the codes given, and the INL what that line
    leaves, so that code lsb + inl[code] gives the measured delay at every code.
    """
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size < 3 or not np.all(np.isfinite(delays)):
        raise LoopModelError("the DTC table is too short or not finite")
    relative = delays - delays[0]
    codes = np.arange(delays.size)
    slope = np.polyfit(codes, relative, 1)[0]
    if slope <= 0 or np.any(np.diff(relative) <= 0):
        raise LoopModelError("the DTC delay does not rise with every code")
    return {"dtc_lsb": float(slope), "dtc_inl": tuple(relative - codes * slope)}


def lms_gain(params):
    """Gain word at which the logic's sign-LMS balances at the parameters' word.

    The detector's dither makes the mean decision follow the edge's offset, so the LMS stops
    where the DTC's error over a whole pattern, weighted by (1 - r) - 1/2, sums to zero. Edges
    of residue 0 launch code 0 whatever the gain and are never an update.
    """
    start = dtc_gain(params)
    _, residue, _ = channel_sequence(params.fcw, start, PATTERN)
    counted = residue != 0
    if not np.any(counted):
        raise LoopModelError("an integer thirds increment gives the LMS nothing to balance")
    weight = (ONE - residue[counted]) / ONE - 0.5

    def balance(gain):
        _, _, code = channel_sequence(params.fcw, gain, PATTERN)
        return float(np.sum(dtc_error(params, residue, code)[counted] * weight))

    span = max(start >> 4, 64)
    low, high = start - span, start + span
    if not balance(low) < 0 < balance(high):
        raise LoopModelError("the LMS balance lies more than 1/16 from the least-squares gain")
    while high - low > 1:
        middle = (low + high) // 2
        if balance(middle) < 0:
            low = middle
        else:
            high = middle
    return low if abs(balance(low)) <= abs(balance(high)) else high


def scaled_gain(gain, companion, channel):
    """Gain word carried from the companion word to the channel, as the sequencer scales it."""
    return (int(gain) * int(companion) + (int(channel) >> 1)) // int(channel)
