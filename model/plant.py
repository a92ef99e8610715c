"""The analog side of casinj as the logic sees it, one reference cycle a step.

Each rising reference edge the plant takes the codes that the logic launched on the falling
edge before it and answers with the counter's CNT and SNAP words and the three detector
decisions, as cntwin and the bbpd latches give them 3.5 ns after REF. Times are in seconds,
and the ring's phase is counted in DCO cycles with stage 0 rising at whole cycles.

The ring runs at the period of its band, fine code and quarter cells. The reference reaches
the injection switch and the detector through the DTC, whose delay is its code times its
step. The detector of the stage that STG selects compares the ring's edge with that delayed
reference, its own offset, its dither code and its noise, and reads early when the ring came
first. With INJ_EN set, the ring's edge then moves toward the injection's zero-correction
point by beta of its distance, within the corrections the switch can make. That point lies D
past the detector's balance, and the stage's trim moves it by one trim step a code.
"""
import math
import random
from dataclasses import dataclass, field

from model import loop_model as lm

T_REF = 1 / lm.F_REF
STAGE_PHASE = {0: 0.0, 2: 1 / 3, 1: 2 / 3}
COUNT_WRAP = 64
WINDOW_AHEAD = 2
TRIM_MID = 32
FINE_MID = 127.5


class PlantError(ValueError):
    pass


@dataclass
class PlantSettings:
    """One part at tt: a fitted ring, the reference path, detectors and injection paths.

    offsets is D a stage at trim 32, detector_offsets the balance of each detector against
    its ring edge (positive when the ring must come first), dead marks a stage whose pulse
    generator never fires. dtc_error is the DTC step's relative error against a third over
    256 codes at the row channel.
    """
    # ring: band 16 centred on 747 MHz, bands 2.75 % apart, fine 150 ppm of the period a code
    centre_period: float = 1 / 747e6
    band_ratio: float = 1.0275
    fine_step: float = 150e-6
    walk: float = 0.5e-12

    # reference path
    dtc_start: float = 400e-12
    dtc_step: float = 1 / (3 * lm.CHANNEL / lm.ONE * lm.F_REF * 256)
    dtc_error: float = 0.0

    # detectors
    dither_step: float = 2e-12
    detector_noise: float = 1e-12
    detector_offsets: tuple = (2e-12, -3e-12, 1e-12)

    # injection paths
    beta: float = 0.6
    correction_max: float = 55e-12
    correction_min: float = -55e-12
    offsets: tuple = (0.0, 0.0, 0.0)
    trim_step: float = 1.9e-12
    dead: tuple = (False, False, False)

    seed: int = 1

    def __post_init__(self):
        for name in ("offsets", "detector_offsets", "dead"):
            if len(getattr(self, name)) != 3:
                raise PlantError(f"{name} takes one value a stage")
        if not 0 < self.beta < 1:
            raise PlantError(f"injection strength {self.beta} lies outside 0 to 1")
        if not self.correction_min < 0 < self.correction_max:
            raise PlantError("the injection must correct in both directions")
        if min(self.centre_period, self.fine_step, self.dtc_step, self.trim_step) <= 0:
            raise PlantError("periods and steps must be positive")


@dataclass
class Codes:
    """What the logic launched for one reference edge."""
    coarse: int
    fine: int
    dsm: int
    dtc_code: int
    pcw: int
    stg: int
    inj_en: int
    trims: tuple
    dithers: tuple


@dataclass
class Answer:
    cnt: int
    snap: int
    det: int


@dataclass
class Plant:
    settings: PlantSettings
    phase: float = 0.0
    count_offset: int = 0
    period: float = field(init=False)
    det: int = 0
    step_change: float = 1.0
    edges: list = field(default_factory=list)

    def __post_init__(self):
        self.random = random.Random(self.settings.seed)
        self.phase = self.random.random()
        self.count_offset = self.random.randrange(COUNT_WRAP)
        self.period = self.period_of(16, 128, 0)

    # ring

    def period_of(self, coarse, fine, dsm):
        cells = bin(dsm & 0xF).count("1") / 4
        centre = self.settings.centre_period * self.settings.band_ratio ** (coarse - 16)
        return self.step_change * centre * (1 + self.settings.fine_step * (fine + cells - FINE_MID))

    def frequency(self, coarse, fine, dsm):
        return 1 / self.period_of(coarse, fine, dsm)

    def count_of(self, phase):
        return (self.count_offset + math.floor(phase)) % COUNT_WRAP

    def capture(self, phase, stage):
        """Count on the selected stage's first falling edge after the delayed reference; stage 1
        reads the copy taken on stage 0's last falling edge before its own."""
        stage_phase = STAGE_PHASE[stage]
        fall = math.ceil(phase - stage_phase - 0.5) + stage_phase + 0.5
        if stage != 1:
            return self.count_of(fall)
        return self.count_of(math.floor(fall - 0.5) + 0.5)

    def landing(self, phase, stage):
        """Delayed reference less the nearest rising edge of the stage (s), positive when the
        ring came first."""
        x = phase - STAGE_PHASE[stage]
        return (x - math.floor(x + 0.5)) * self.period

    # reference path and injection

    def dtc_delay(self, code):
        return self.settings.dtc_start + code * self.settings.dtc_step * (1 + self.settings.dtc_error)

    def skew(self, stage, trim):
        """D of the stage at its trim: the zero-correction point past the detector's balance."""
        return self.settings.offsets[stage] + self.settings.trim_step * (trim - TRIM_MID)

    def correction(self, landing, stage, trim):
        """Delay given to the ring edge by one injected pulse (s)."""
        zero = self.settings.detector_offsets[stage] - self.skew(stage, trim)
        move = self.settings.beta * (landing - zero)
        return min(max(move, self.settings.correction_min), self.settings.correction_max)

    # one reference edge

    def edge(self, codes):
        """Advance to this reference edge and answer it.

        The codes launched on the falling edge half a cycle ago set the period from then on;
        the period before it belongs to the previous edge's codes.
        """
        settings = self.settings
        launched = self.period_of(codes.coarse, codes.fine, codes.dsm)
        self.phase += T_REF / 2 / self.period + T_REF / 2 / launched
        self.period = launched
        self.phase += self.random.gauss(0.0, settings.walk) / self.period

        stage = codes.stg
        delayed = self.phase + self.dtc_delay(codes.dtc_code) / self.period
        captured = self.capture(delayed, stage)
        window = captured == (codes.pcw + WINDOW_AHEAD) % COUNT_WRAP
        aim = self.landing(delayed, stage)

        decision = None
        if window:
            dither = settings.dither_step * (codes.dithers[stage] - lm.DITHER_MID)
            noise = self.random.gauss(0.0, settings.detector_noise)
            decision = aim + dither + noise > settings.detector_offsets[stage]
            self.det = (self.det & ~(1 << stage)) | (int(decision) << stage)
        injected = window and codes.inj_en and not settings.dead[stage]
        if injected:
            self.phase -= self.correction(aim, stage, codes.trims[stage]) / self.period

        self.edges.append((self.phase, window, injected, aim))
        return Answer(cnt=captured, snap=self.count_of(self.phase), det=self.det)

    # figures

    def frequency_error_ppm(self, channel, cycles):
        """Mean frequency of the ring over the last cycles edges against the channel's."""
        if len(self.edges) <= cycles:
            raise PlantError(f"{len(self.edges)} edges recorded, {cycles + 1} needed")
        advance = self.edges[-1][0] - self.edges[-1 - cycles][0]
        return (advance / (cycles * channel / lm.ONE) - 1) * 1e6

    def residual_skews(self, trims):
        """D of each stage at the given trims (s)."""
        return tuple(self.skew(stage, trims[stage]) for stage in range(3))

    def ideal_gain(self, fcw):
        """DTC gain word that spans a third of the period at fcw with this DTC."""
        third = T_REF / (3 * fcw / lm.ONE)
        step = self.settings.dtc_step * (1 + self.settings.dtc_error)
        return third / step * 2 ** lm.DTC_GAIN_FRACTION
