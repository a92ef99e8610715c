import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
from model import decks  # noqa: E402
from model.decks import pulses  # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
STDCELLS = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

T_REF = 20e-9
EVENT_SPACING = 5e-9
FIRST_EVENT = 3.5e-9
REF_HIGH = 2e-9
WINDOW_LEAD = 0.3e-9
AFTER_LAST = 5e-9
DECISION_READ = 1e-9
STAGE_ORDER = (0, 2, 1)
# the stage-by-stage sweep also runs the first and last stages swapped: an edge read late in a
# run sits a few ps later than one read early, from the run's own start
SWAPPED_ORDER = (1, 2, 0)
# offsets of the stage-by-stage sweep from the zero-correction point
STAGE_SPAN = (-20e-12, 20e-12)
# offsets of the round that brackets the detector's balance point after the fine sweep, whose
# points lie about 20 ps apart: 4 ps apart, two either side
BALANCE_SPAN = (-6e-12, -2e-12, 2e-12, 6e-12)
DTC_CODE = 128
DITHER = 4
COARSE_SPAN = 280e-12
SOURCE_RESISTANCE = "1.5k"
COARSE_RUNS = 4
FINE_RUNS = 2


class InjectionError(decks.DeckError):
    pass


# reference and code pins of casinj_core, in its port order
def core_pins():
    pins = [f"c_{index}" for index in range(4, -1, -1)]
    pins += [f"f_{index}" for index in range(7, -1, -1)]
    pins += [f"d_{index}" for index in range(3, -1, -1)]
    pins += [f"dtc_{index}" for index in range(8, -1, -1)]
    for stage in range(3):
        pins += [f"trim{stage}_{index}" for index in range(5, -1, -1)]
    for stage in range(3):
        pins += [f"dith{stage}_{index}" for index in range(2, -1, -1)]
    return pins


def code_levels(band, fine, trims, vdd):
    """Static level of every code pin: band, fine word, DTC mid-code, trims, mid-dither."""
    values = {"c": (band, 5), "f": (int(round(fine)), 8), "d": (0, 4), "dtc": (DTC_CODE, 9)}
    for stage in range(3):
        values[f"trim{stage}"] = (trims[stage], 6)
        values[f"dith{stage}"] = (DITHER, 3)
    levels = {}
    for name, (value, width) in values.items():
        if not 0 <= value < 2 ** width:
            raise InjectionError(f"code {name} = {value} does not fit {width} bits")
        for index in range(width):
            levels[f"{name}_{index}"] = vdd if (value >> index) & 1 else 0.0
    return levels


def static_level(net, level):
    return [f"v_{net} s_{net} 0 {level}", f"r_{net} s_{net} {net} {SOURCE_RESISTANCE}",
            f"cw_{net} {net} 0 10f"]


def write_deck(path, includes, vdd, codes, events, stop, inject):
    """The core with every block attached, REF edges at the event times, windows from the bench.

    The counter is attached as the load it is in the loop but opens no window (STG = 3); each
    event's window comes from a kit buffer, so the reference edge can be put anywhere against
    the ring.
    """
    deck = ["* casinj injection characterisation"] + includes
    deck += decks.levels_and_clock(ROOT, STDCELLS, vdd,
                                   pulses([at for _, at in events], REF_HIGH, vdd, 200e-12))
    # a code that holds still needs no gate to drive it: a level behind a kit buffer's output
    # resistance (0.8 kohm low, 2.1 kohm high at ff_hot) does, at an eighth less time a run
    deck += ["",
             "* static codes, each behind a buffer's output resistance"]
    for net, level in codes.items():
        deck += static_level(net, level)
    deck += ["", "* one window an event, through kit buffers"]
    for stage in range(3):
        starts = [at - WINDOW_LEAD for chosen, at in events if chosen == stage and inject]
        deck += [f"vwin{stage} swin{stage} 0 {pulses(starts, EVENT_SPACING - 2 * WINDOW_LEAD, vdd)}",
                 f"xwin{stage} swin{stage} 0 0 vlog vlog win{stage} sky130_fd_sc_hd__buf_2"]
    deck += static_level("inj_en", vdd if inject else 0.0)
    deck += ["",
             "xcore vdda 0 en ref clkout " + " ".join(core_pins()) +
             " inj_en win2 win1 win0 q2 q1 q0 tapc2 tapc1 tapc0 trig0 rdy_o rdy_r casinj_core",
             "",
             "* the counter as the loop's load, its windows closed",
             *static_level("stg", vdd),
             *static_level("pcw", 0.0),
             "xcntwin vdda 0 tapc2 tapc1 tapc0 ref trig0 pcw pcw pcw pcw pcw pcw stg stg vdda "
             "cwin2 cwin1 cwin0 " + " ".join(f"cnt{index}" for index in range(6)) + " " +
             " ".join(f"snap{index}" for index in range(6)) + " cntwin"]
    for net in ["cwin0", "cwin1", "cwin2"] + [f"cnt{index}" for index in range(6)] + \
            [f"snap{index}" for index in range(6)]:
        deck.append(f"cw_{net} {net} 0 10f")
    deck += ["",
             "* serializer clock load: eight flip-flop clock pins and 150 fF of wire",
             "cw_clkout clkout 0 150f"]
    deck += [f"xload{index} clkout 0 0 0 vlog vlog load_q{index} sky130_fd_sc_hd__dfxtp_1"
             for index in range(8)]
    saved = ["v(ref)", "v(q0)", "v(q1)", "v(q2)", "v(xcore.vreg_o)", "v(xcore.vreg_r)"]
    saved += [f"v(xcore.n{stage})" for stage in range(3)]
    saved += [f"v(xcore.xinj{stage}.clk)" for stage in range(3)]
    saved += [trigger(stage) for stage in range(3)]
    deck += ["",
             ".ic v(xcore.n0)=0 v(xcore.n1)=1.5 v(xcore.n2)=0",
             decks.OPTIONS,
             f".tran 1p {stop:.5e} 0 20p",
             *decks.transient_control(path.with_suffix('.raw'), saved),
             ".end"]
    return deck


def trigger(stage):
    """Line output of a stage; line 0's leaves the core for the counter, so it has the top name."""
    return "v(trig0)" if stage == 0 else f"v(xcore.trig{stage})"


# measurements on one run

def rising(data, name, supply):
    level = 0.5 * np.mean(data[f"v(xcore.{supply})"])
    return measure.crossings(data["time"], data[name], level, "rise")


def event_record(data, stage, ref_edge):
    """Natural edge offset against the detector clock, the correction and the decision."""
    clocks = rising(data, f"v(xcore.xinj{stage}.clk)", "vreg_r")
    clocks = clocks[clocks > ref_edge]
    triggers = rising(data, trigger(stage), "vreg_r")
    triggers = triggers[triggers > ref_edge]
    if clocks.size == 0 or triggers.size == 0:
        raise InjectionError(f"no detector clock or trigger of stage {stage} after {ref_edge:.4e} s")
    clock, fired = clocks[0], triggers[0]
    nodes = rising(data, f"v(xcore.n{stage})", "vreg_o")
    before = nodes[nodes < fired - 50e-12]
    if before.size < 3:
        raise InjectionError("too few ring edges before an event")
    period = float(np.mean(np.diff(before[-3:])))
    own = before[-1] + period
    # the edge the injection moved is the first after the last clean one
    after = nodes[nodes > before[-1] + 0.5 * period]
    if after.size == 0:
        raise InjectionError("no ring edge after an event")
    actual = after[0]
    read = clock + DECISION_READ
    level = 0.5 * np.mean(data["v(xcore.vreg_r)"])
    early = bool(np.interp(read, data["time"], data[f"v(q{stage})"]) > level)
    return {"stage": stage, "offset": own - clock, "correction": actual - own, "early": early,
            "period": period, "clock_delay": clock - ref_edge,
            "trigger_delay": fired - ref_edge}


def free_edges(data, stage):
    return rising(data, f"v(xcore.n{stage})", "vreg_o")


def extended_edges(edges, until, periods=3):
    """Free edges carried on at the mean of the last periods, up to until.

    A packed run's later events lie past the probe's end. An error in the carried edges moves
    only where an event lands; its record holds the offset measured in its own run.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.size < periods + 1:
        raise InjectionError("too few free edges to carry the ring on")
    period = float(np.mean(np.diff(edges[-periods - 1:])))
    count = int(np.floor((until - edges[-1]) / period))
    if count <= 0:
        return edges
    return np.concatenate([edges, edges[-1] + period * np.arange(1, count + 1)])


# the characteristic from the records

def zero_correction(offsets, corrections, least=3):
    """Injection strength and the offset at which the injection corrects nothing.

    An edge far ahead of the pulse is not moved at all, so the zero point is the first sign
    change after the largest correction towards later; a straight line through the points
    within 120 ps of it gives the strength as minus its slope.
    """
    offsets = np.asarray(offsets, dtype=float)
    corrections = np.asarray(corrections, dtype=float)
    if offsets.size < 2 or offsets.size != corrections.size:
        raise InjectionError("too few points for a zero-correction point")
    order = np.argsort(offsets)
    offsets, corrections = offsets[order], corrections[order]
    peak = int(np.argmax(corrections))
    change = np.nonzero((corrections[peak:-1] > 0) & (corrections[peak + 1:] <= 0))[0]
    if corrections[peak] <= 0 or change.size == 0:
        raise InjectionError("the correction never changes sign from later to earlier")
    index = peak + change[0]
    share = corrections[index] / (corrections[index] - corrections[index + 1])
    guess = offsets[index] + share * (offsets[index + 1] - offsets[index])
    near = np.abs(offsets - guess) < 120e-12
    if np.count_nonzero(near) < least:
        raise InjectionError(f"fewer than {least} points near the zero-correction point")
    slope, intercept = np.polyfit(offsets[near], corrections[near], 1)
    if slope >= 0:
        raise InjectionError("the injection does not pull the edge toward its zero point")
    return float(-slope), float(-intercept / slope)


def decision_threshold(offsets, early):
    """Offset at which the detector turns from early to late, fewest misread points.

    An edge before its detector's balance point reads early; the threshold is the midpoint
    between neighbouring points that misclassifies fewest.
    """
    offsets = np.asarray(offsets, dtype=float)
    early = np.asarray(early, dtype=bool)
    if early.all() or not early.any():
        raise InjectionError("the detector reads one way over the whole sweep")
    order = np.argsort(offsets)
    offsets, early = offsets[order], early[order]
    candidates = (offsets[:-1] + offsets[1:]) / 2
    misread = [np.count_nonzero(~early[offsets < cut]) + np.count_nonzero(early[offsets > cut])
               for cut in candidates]
    best = int(np.argmin(misread))
    return float(candidates[best]), int(misread[best])


def stage_balances(points):
    """Each stage's own decision threshold in ps, from the characteristic's points.

    points are (offset ps, correction ps, early, stage). A stage whose points all read one way
    has no threshold in the sweep and gives None.
    """
    thresholds = []
    for stage in range(3):
        own = [(offset, early) for offset, _, early, chosen in points if chosen == stage]
        if not own:
            raise InjectionError(f"the sweep holds no point of stage {stage}")
        offsets, early = zip(*own)
        try:
            thresholds.append(decision_threshold(offsets, early)[0])
        except InjectionError:
            thresholds.append(None)
    return thresholds


def sampling_instant(offsets, corrections, balance):
    """Where the detector samples the node, against its clock.

    The detector reads the edge after the injection has moved it, so its balance point on the
    natural edge lies where the moved edge, balance plus its correction, meets the sampling
    instant. Without injection the detector balances there, and a trim that puts the
    zero-correction point on it nulls D.
    """
    offsets = np.asarray(offsets, dtype=float)
    corrections = np.asarray(corrections, dtype=float)
    order = np.argsort(offsets)
    if not offsets[order][0] <= balance <= offsets[order][-1]:
        raise InjectionError("the balance point lies outside the sweep")
    return float(balance + np.interp(balance, offsets[order], corrections[order]))


def hold_range_ppm(corrections, t_ref=T_REF):
    """Largest frequency error held, from the smaller of the largest corrections of each sign."""
    corrections = np.asarray(corrections, dtype=float)
    later = corrections.max()
    earlier = -corrections.min()
    if later <= 0 or earlier <= 0:
        raise InjectionError("the injection corrects in one direction only")
    return float(min(later, earlier) / t_ref * 1e6)


# the sweep

class Sweep:
    def __init__(self, run_dir, includes, vdd, band, fine, trims, workers=4, title="inj"):
        self.run_dir = Path(run_dir)
        self.run_dir.mkdir(parents=True, exist_ok=True)
        self.includes = includes
        self.vdd = vdd
        self.codes = code_levels(band, fine, trims, vdd)
        self.workers = workers
        self.title = title
        self.records = []
        self.count = 0
        self.seconds = 0.0

    def run(self, events, inject=True):
        name = f"{self.title}_{self.count:02d}"
        self.count += 1
        folder = self.run_dir / name
        folder.mkdir(exist_ok=True)
        path = folder / f"{name}.sp"
        stop = max(at for _, at in events) + AFTER_LAST
        return decks.run(path, write_deck(path, self.includes, self.vdd, self.codes, events, stop,
                                          inject))

    def probe(self):
        """A run without injection: the ring's free edges and each path's delays."""
        events = [(stage, FIRST_EVENT + index * EVENT_SPACING)
                  for index, stage in enumerate(STAGE_ORDER)]
        started = time.time()
        data = self.run(events, inject=False)
        self.seconds += time.time() - started
        # the longest run, of stage_and_fine_runs, holds nine events
        until = FIRST_EVENT + 8 * EVENT_SPACING + AFTER_LAST
        self.free = {stage: extended_edges(free_edges(data, stage), until) for stage in range(3)}
        records = [event_record(data, stage, at) for stage, at in events]
        self.delays = {record["stage"]: record["clock_delay"] for record in records}
        self.trigger_delays = {record["stage"]: record["trigger_delay"] for record in records}
        self.period = float(np.mean([record["period"] for record in records]))

    def place(self, targets, predicted, order=STAGE_ORDER):
        """Reference times that put each event's natural edge at its target offset.

        Each injection moves the ring for good, so later events in a run are placed after the
        corrections that the earlier ones are predicted to make.
        """
        events = []
        shift = 0.0
        for index, (stage, target) in enumerate(zip(order, targets)):
            nominal = FIRST_EVENT + index * EVENT_SPACING
            edges = self.free[stage] + shift
            clock = nominal + self.delays[stage]
            edge = edges[np.argmin(np.abs(edges - clock - target))]
            at = edge - target - self.delays[stage]
            events.append((stage, at))
            shift += predicted(target)
        return events

    def jobs(self, offsets, predicted=lambda offset: 0.0, order=STAGE_ORDER):
        """Three target offsets a run, one a stage.

        Run k takes the offsets k, k + runs and k + 2 runs of the list, so each run spans the
        whole sweep and the runs interleave.
        """
        runs = len(offsets) // 3
        if len(offsets) != 3 * runs:
            raise InjectionError("a sweep needs three offsets a run")
        return [self.place(offsets[index::runs], predicted, order) for index in range(runs)]

    def run_jobs(self, jobs, parts):
        """Runs side by side, each event's record tagged with the part of the sweep it serves.

        A run's part is one name for all of its events or a list of one name an event.
        """
        if len(parts) != len(jobs):
            raise InjectionError("every run of a sweep needs its part")
        parts = [[part] * len(events) if isinstance(part, str) else list(part)
                 for events, part in zip(jobs, parts)]
        if any(len(part) != len(events) for events, part in zip(jobs, parts)):
            raise InjectionError("every event of a run needs its part")
        started = time.time()
        with ThreadPoolExecutor(self.workers) as pool:
            results = list(pool.map(self.run, jobs))
        self.seconds += time.time() - started
        for events, data, part in zip(jobs, results, parts):
            for (stage, at), name in zip(events, part):
                self.records.append(dict(event_record(data, stage, at), part=name))

    def sweep(self, offsets, predicted=lambda offset: 0.0, order=STAGE_ORDER, part="sweep"):
        jobs = self.jobs(offsets, predicted, order)
        self.run_jobs(jobs, [part] * len(jobs))

    def table(self, stage=None, part=None):
        records = [record for record in self.records
                   if (stage is None or record["stage"] == stage) and
                   (part is None or record["part"] == part)]
        offsets = np.array([record["offset"] for record in records])
        corrections = np.array([record["correction"] for record in records])
        early = np.array([record["early"] for record in records])
        return offsets, corrections, early


def stage_zeros(sweep):
    """Each stage's zero-correction point, from the stage-by-stage part of the sweep.

    Every stage there sees the same offsets, in both stage orders; where a stage's points do
    not bracket its zero, all of its points serve.
    """
    zeros = []
    for stage in range(3):
        try:
            zeros.append(zero_correction(*sweep.table(stage, "stages")[:2])[1])
        except InjectionError:
            zeros.append(zero_correction(*sweep.table(stage)[:2])[1])
    return zeros


def stage_and_fine_runs(sweep, zero, balance, step, predicted):
    """Two runs, each with every stage at one offset from the zero point in both stage orders and
    three points of the fine sweep about the balance point between them.

    Each stage then sits as early in the run at either offset, so the few ps that an edge read
    late in a run sits later bear alike on both sides of its zero point.
    """
    fine = np.linspace(balance - step, balance + step, 3 * FINE_RUNS)
    runs = len(STAGE_SPAN)
    jobs = []
    for index, offset in enumerate(STAGE_SPAN):
        points = list(fine[index::runs])
        targets = [zero + offset] * 3 + points + [zero + offset] * 3
        order = STAGE_ORDER + STAGE_ORDER[:len(points)] + SWAPPED_ORDER
        jobs.append(sweep.place(targets, predicted, order))
    parts = [["stages"] * 3 + ["fine"] * (len(events) - 6) + ["stages"] * 3 for events in jobs]
    return jobs, parts


def fine_order(count):
    """The stages of count events in turn, in the first stage order."""
    return tuple(STAGE_ORDER[index % 3] for index in range(count))


def balance_runs(sweep, balance, predicted):
    """Two runs with every stage at the four offsets of BALANCE_SPAN about the balance point.

    The outer pair is read early in the run in one stage order and the inner pair late in the
    swapped one, so both sides of the balance point sit alike in the run.
    """
    outer, inner = (BALANCE_SPAN[0], BALANCE_SPAN[-1]), (BALANCE_SPAN[1], BALANCE_SPAN[-2])
    jobs = [sweep.place([balance + first] * 3 + [balance + second] * 3, predicted,
                        STAGE_ORDER + SWAPPED_ORDER)
            for first, second in zip(outer, inner)]
    return jobs, ["balance"] * len(jobs)


class Characterisation:
    """The characterisation's rounds one at a time, so that a bench can act between them.

    probe() needs nothing of another ring; stages() gives each stage's zero point, from which
    a run's trims follow, and finish() the whole characteristic.
    """

    def __init__(self, run_dir, includes, vdd, band, fine, trims, workers=4, title="inj"):
        self.sweep = Sweep(run_dir, includes, vdd, band, fine, trims, workers, title)
        self.beta = self.zero = self.balance = None

    def probe(self):
        self.sweep.probe()

    def predicted(self, offset):
        return -self.beta * (offset - self.zero)

    def stages(self, around=None):
        """The coarse sweep (none given around) and the fine round; each stage's zero point in ps.

        around is the strength, zero point and balance point in seconds, from a ring close to
        this one.
        """
        sweep = self.sweep
        if around is None:
            sweep.sweep(np.linspace(-COARSE_SPAN, COARSE_SPAN, 3 * COARSE_RUNS), part="coarse")
            offsets, corrections, early = sweep.table()
            # a strong injection throws the later events of each coarse run off their targets,
            # so the two points either side of the zero may be all there is to aim the fine
            # sweep with
            self.beta, self.zero = zero_correction(offsets, corrections, least=2)
            self.balance, _ = decision_threshold(offsets, early)
        else:
            self.beta, self.zero, self.balance = around
        step = 2 * COARSE_SPAN / (3 * COARSE_RUNS - 1)
        sweep.run_jobs(*stage_and_fine_runs(sweep, self.zero, self.balance, step, self.predicted))
        offsets, corrections, early = sweep.table()
        self.beta, self.zero = zero_correction(offsets, corrections)
        if early.all() or not early.any():
            # the balance point lies beyond the fine sweep, which a ring's balance point can,
            # some 50 ps from the one the sweep is centred on: one run of the fine sweep's
            # points a sweep's width further on the side that the decisions give
            shift = 2 * step if early.all() else -2 * step
            points = np.linspace(self.balance + shift - step, self.balance + shift + step,
                                 3 * FINE_RUNS)
            sweep.run_jobs([sweep.place(list(points), self.predicted, fine_order(points.size))],
                           ["fine"])
            offsets, corrections, early = sweep.table()
        self.balance, _ = decision_threshold(offsets, early)
        return [value * 1e12 for value in stage_zeros(sweep)]

    def sampling_ps(self):
        """The sampling instant as the rounds so far place it."""
        offsets, corrections, _ = self.sweep.table()
        return sampling_instant(offsets, corrections, self.balance) * 1e12

    def finish(self):
        """The round about the balance point, then the characteristic."""
        sweep = self.sweep
        sweep.run_jobs(*balance_runs(sweep, self.balance, self.predicted))
        offsets, corrections, early = sweep.table()
        balance, misread = decision_threshold(offsets, early)
        sampling = sampling_instant(offsets, corrections, balance)
        return {
            "stage_zero_ps": [value * 1e12 for value in stage_zeros(sweep)],
            "beta": self.beta,
            "zero_ps": self.zero * 1e12,
            "balance_ps": balance * 1e12,
            "sampling_ps": sampling * 1e12,
            "d_ps": (self.zero - balance) * 1e12,
            "misread": misread,
            "hold_range_ppm": hold_range_ppm(corrections),
            "correction_max_ps": float(corrections.max() * 1e12),
            "correction_min_ps": float(corrections.min() * 1e12),
            "period_ps": sweep.period * 1e12,
            "clock_delay_ps": [sweep.delays[stage] * 1e12 for stage in range(3)],
            "trigger_delay_ps": [sweep.trigger_delays[stage] * 1e12 for stage in range(3)],
            "points": sorted((record["offset"] * 1e12, record["correction"] * 1e12,
                              record["early"], record["stage"]) for record in sweep.records),
            "runs": sweep.count,
            "minutes": sweep.seconds / 60,
        }


def characterise(run_dir, includes, vdd, band, fine, trims, workers=4, title="inj", around=None):
    """Injection characteristic on the loop's ring: strength, zero point, detector balance, D.

    A coarse sweep over the ring edge's offset from its detector clock finds both points; a
    fine sweep around each, then a round of four offsets about the balance point, fix them to a
    few ps. Given around (strength, zero point and balance point in seconds, from a ring close
    to this one), the coarse sweep is not run. The rounds after the coarse sweep place their
    events with the predicted corrections, so they pack both stage orders into one run.
    """
    rounds = Characterisation(run_dir, includes, vdd, band, fine, trims, workers, title)
    rounds.probe()
    rounds.stages(around)
    return rounds.finish()
