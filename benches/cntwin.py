import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from rawfile import RawError, read_raw  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_LIB = PDK_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice"
STDCELLS = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
NETLIST = ROOT / "build/xschem/cntwin.spice"
RUN_DIR = Path("/tmp/work/cntwin")

# process section, supply, temperature, resistors, capacitors
CORNERS = {
    "tt": ("tt", 1.8, 27, "typical", "typical"),
    "ss_cold": ("ss", 1.71, -40, "high", "high"),
    "ff_hot": ("ff", 1.89, 125, "low", "low"),
}

F_DCO = 762.5e6
T_DCO = 1 / F_DCO
T_REF = 20e-9
VREG = 1.5
# rising edges of the ring nodes, in periods after stage 0's
STAGE_PHASE = {0: 0.0, 2: 1 / 3, 1: 2 / 3}
STAGE_ORDER = (0, 2, 1)

RING_START = 0.2e-9
# released while stage 0 is low: a release while it is high counts once
RESET_RELEASE = 2.3e-9
# the reference meets the ring an eighth of a period from its edges, moving a quarter a cycle
FIRST_REF = RING_START + 3.125 * T_DCO
# The bench's reference cycle is 4.25 ring periods, which leaves REFD high for two periods and low
# for two before the next, and the count settled before the next REFD. The reference still moves
# a quarter period a cycle.
CYCLE = 4.25 * T_DCO
REFD_HIGH = 2 * T_DCO
INSERTION = 2e-9
LAUNCH_AFTER_FALL = 0.3e-9
READ_BEFORE_REF = 0.3e-9
EDGE = 60e-12
# an edge this close before a falling edge may be taken at the next one (the flip-flop's
# setup), and one this close after it by that edge
SETUP = 200e-12
AMBIGUOUS = 60e-12
# a window is open at least this long on either side of its edge, and shut a period away from it
WINDOW_HOLD = 150e-12

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

WIRE_FF = {"ck": 10, "refd": 14, "ref": 20, "code": 10, "win": 15, "word": 5}


class BenchError(RuntimeError):
    pass


# schedule

def ring_rises(stage, start, stop):
    """Ideal rising edges of a ring node in [start, stop)."""
    if stage not in STAGE_PHASE or not (np.isfinite(start) and np.isfinite(stop)):
        raise BenchError(f"no ring edges for stage {stage} in [{start}, {stop})")
    first = np.ceil((start - RING_START) / T_DCO - STAGE_PHASE[stage] - 1e-9)
    last = np.ceil((stop - RING_START) / T_DCO - STAGE_PHASE[stage] - 1e-9)
    return RING_START + (np.arange(first, last) + STAGE_PHASE[stage]) * T_DCO


def count_at(instant):
    """The counter's value at an instant: ideal rising edges of stage 0 since the reset."""
    return len(ring_rises(0, RESET_RELEASE, instant + 1e-15)) % 64


def held_count(capture):
    """The count a capture at a falling edge reads: the value at the last falling edge of stage 0."""
    falls = ring_rises(0, RING_START, capture + 1e-15) + T_DCO / 2
    falls = falls[falls <= capture + 1e-15]
    if not falls.size:
        raise BenchError("capture before the first falling edge of stage 0")
    return count_at(falls[-1])


def schedule(steps, start=-T_DCO / 2, stop=T_DCO / 2, stages=STAGE_ORDER):
    """Cycle 0 selects no stage and sends REFD; then each stage in turn at `steps` positions of
    REFD against its target edge, centred in equal parts of [start, stop) and in rising order.
    A cycle without REFD precedes each stage, since codes launch on the falling edge of REF
    while a capture may still be in flight. PCW is the count two rising edges of stage 0 before
    the target: the window opens one ring period before its edge. CNT is read as the next REFD
    rises, and SNAP just before the next REF. The last cycle is twice as long, so that its count
    settles before it is read."""
    if steps < 1 or not start < stop or not stages or any(stage not in STAGE_PHASE for stage in stages):
        raise BenchError(f"no schedule for {steps} steps over [{start}, {stop}) at stages {stages}")
    plan = [(3, 0.0, True)]
    for stage in stages:
        plan.append((plan[-1][0], 0.0, False))
        plan += [(stage, start + (step + 0.5) * (stop - start) / steps, True) for step in range(steps)]
    cycles = []
    ref = FIRST_REF
    held_zeros = False
    for index, (stage, offset, sends) in enumerate(plan):
        final = index + 1 == len(plan)
        cycle = {"stage": stage, "offset": offset, "ref": ref, "refd": None,
                 "pcw": cycles[-1]["pcw"] if cycles else 0, "length": 2 * CYCLE if final else CYCLE}
        if sends and stage == 3:
            cycle["refd"] = ref + INSERTION
        elif sends:
            target = ring_rises(stage, ref + INSERTION, ref + INSERTION + 2 * T_DCO)[0]
            cycle.update({"refd": target + offset, "target": target, "pcw": (count_at(target) - 2) % 64})
            # CNT keeps a zero on a floating node while its load clock is low, so the first word
            # of zeros is held for a whole reference period, as the logic holds it
            if not held_zeros and held_count(ideal_fall(stage, cycle["refd"] + T_DCO)) == 0:
                cycle["length"] = T_REF
                held_zeros = True
        cycle["fall"] = ref + cycle["length"] / 2
        if sends:
            cycle["refd_fall"] = cycle["refd"] + (T_REF / 2 if cycle["length"] == T_REF else REFD_HIGH)
        cycles.append(cycle)
        ref += cycle["length"]
    last = cycles[-1]["ref"] + cycles[-1]["length"] - READ_BEFORE_REF
    for index, cycle in enumerate(cycles):
        later = [other["refd"] for other in cycles[index + 1:] if other["refd"] is not None]
        cycle["cnt_read"] = later[0] if later else last
        cycle["snap_read"] = cycles[index + 1]["ref"] - READ_BEFORE_REF if index + 1 < len(cycles) else last
    return cycles


# deck

def kit_models(process, resistors, capacitors):
    """The kit's section for the process, with the resistor and capacitor corners swapped in."""
    text = KIT_LIB.read_text()
    found = re.search(rf"^\.lib {process}\n(.*?)^\.endl {process}$", text, re.M | re.S)
    if not found:
        raise BenchError(f"no section {process} in {KIT_LIB}")
    body = found.group(1)
    body = body.replace("parameters_res_nom", f"parameters_res_{'nom' if resistors == 'typical' else resistors}")
    body = body.replace("parameters_cap_nom", f"parameters_cap_{'nom' if capacitors == 'typical' else capacitors}")
    body = body.replace("res_typical__cap_typical", f"res_{resistors}__cap_{capacitors}")
    lines = []
    for line in body.splitlines():
        if line.startswith(".include "):
            path = KIT_LIB.parent / line.split(None, 1)[1]
            if not path.exists():
                raise BenchError(f"missing kit file {path}")
            line = f".include {path}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def kit_cell(name):
    text = STDCELLS.read_text()
    found = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S)
    if not found:
        raise BenchError(f"no cell {name} in {STDCELLS}")
    return found.group(0) + "\n"


def pwl(name, node, changes, level, start):
    """A PWL source that starts at start and moves to each (time, value) with EDGE ramps."""
    points = [(0.0, start * level)]
    value = start
    for at, new in changes:
        if new != value:
            points += [(at, value * level), (at + EDGE, new * level)]
            value = new
    body = " ".join(f"{t * 1e9:.4f}n {v:g}" for t, v in points)
    return f"{name} {node} 0 PWL({body})\n"


def deck(setup, cycles, max_step, raw):
    """The deck for one corner: models, temperature and parameters come from the setup's header."""
    vdd = setup["vdd"]
    stop = cycles[-1]["cnt_read"] + 0.1e-9
    text = f"* cntwin: count captures over one DCO period of insertion delay, {setup['corner']}\n"
    text += f".include {setup['header']}\n.include kit_cells.spice\n.include {setup['netlist']}\n"
    text += ".option method=trap bypass=1\n.options klu\n\n"
    text += f"vdut vdut 0 {vdd}\nvbuf vbuf 0 {vdd}\nvreg vreg 0 {VREG}\n\n"

    text += "* ring nodes into tap buffers as the dco_stage's TAPC\n"
    for stage in (0, 1, 2):
        phase = -360 * ((RING_START / T_DCO + STAGE_PHASE[stage]) % 1)
        text += f"vn{stage} n{stage} 0 SIN({VREG / 2} {VREG / 2} {F_DCO} 0 0 {phase:.4f})\n"
        text += (f"xtp{stage} tb{stage} n{stage} vbuf vbuf sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.26\n"
                 f"xtn{stage} tb{stage} n{stage} 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84\n"
                 f"xop{stage} ck{stage} tb{stage} vbuf vbuf sky130_fd_pr__pfet_01v8 L=0.15 W=1.68\n"
                 f"xon{stage} ck{stage} tb{stage} 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84\n"
                 f"cwck{stage} ck{stage} 0 {WIRE_FF['ck']}f\n")

    text += "\n* reference, its delayed copy, codes launched after each falling edge of the reference\n"
    ref = [(c["ref"], 1) for c in cycles] + [(c["fall"], 0) for c in cycles]
    text += pwl("vref", "refi", sorted(ref), vdd, 0)
    text += f"xbref refi 0 0 vbuf vbuf ref sky130_fd_sc_hd__buf_2\ncwref ref 0 {WIRE_FF['ref']}f\n"
    refd = [(c["refd"], 1) for c in cycles if c["refd"] is not None]
    refd += [(c["refd_fall"], 0) for c in cycles if c["refd"] is not None]
    text += pwl("vrefd", "refdi", sorted(refd), VREG, 0)
    text += f"xbrefd refdi 0 0 vreg vreg refd sky130_fd_sc_hd__buf_2\ncwrefd refd 0 {WIRE_FF['refd']}f\n"
    for name, width, key in (("pcw", 6, "pcw"), ("stg", 2, "stage")):
        for bit in range(width):
            changes = [(before["fall"] + LAUNCH_AFTER_FALL, (c[key] >> bit) & 1)
                       for before, c in zip(cycles, cycles[1:])]
            text += pwl(f"v{name}{bit}", f"{name}i{bit}", changes, vdd, (cycles[0][key] >> bit) & 1)
            text += (f"xb{name}{bit} {name}i{bit} 0 0 vbuf vbuf {name}{bit} sky130_fd_sc_hd__buf_2\n"
                     f"cw{name}{bit} {name}{bit} 0 {WIRE_FF['code']}f\n")
    text += pwl("vrst", "rsti", [(RESET_RELEASE, 1)], vdd, 0)
    text += f"xbrst rsti 0 0 vbuf vbuf rstn sky130_fd_sc_hd__buf_2\ncwrst rstn 0 {WIRE_FF['code']}f\n\n"

    words = " ".join(f"{name}{bit}" for name in ("cnt", "snap") for bit in range(5, -1, -1))
    text += ("xdut vdut 0 ck2 ck1 ck0 ref refd pcw5 pcw4 pcw3 pcw2 pcw1 pcw0 stg1 stg0 rstn "
             f"win2 win1 win0 {words} cntwin\n")
    text += "".join(f"cw{stage} win{stage} 0 {WIRE_FF['win']}f\n" for stage in range(3))
    text += "".join(f"cl{net} {net} 0 {WIRE_FF['word']}f\n" for net in words.split())

    saved = ["n0", "n1", "n2", "ck0", "ck1", "ck2", "ref", "refd", "win0", "win1", "win2", "xdut.take"]
    saved += [f"{name}{bit}" for name in ("cnt", "snap") for bit in range(6)]
    saved += [f"xdut.{name}{bit}" for name in ("cp", "q") for bit in range(6)]
    text += "\n.control\nset num_threads=1\n"
    text += "save " + " ".join(f"v({net})" for net in saved) + " i(vdut)\n"
    text += f"tran 1p {stop * 1e9:.4f}n 0 {max_step * 1e12:g}p\n"
    text += f"rusage all\nwrite {raw}\nquit 0\n.endc\n.end\n"
    return text


# measures

def trace(data, net):
    """A saved waveform, which must be there and finite."""
    key = f"v({net})"
    if "time" not in data or key not in data:
        raise measure.MeasureError(f"no waveform {key}")
    values = np.asarray(data[key], dtype=float)
    if values.shape != np.shape(data["time"]) or not np.all(np.isfinite(values)):
        raise measure.MeasureError(f"{key} is garbled")
    return values


def edge_list(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) < 0):
        raise measure.MeasureError("edges must be finite and in order")
    return edges


def word(data, prefix, instants, vdd):
    """The 6-bit word on nets prefix0..prefix5 at each instant."""
    instants = np.asarray(instants, dtype=float)
    time_axis = np.asarray(data.get("time", []), dtype=float)
    if not np.all(np.isfinite(instants)) or not time_axis.size or (
            instants.size and (instants.min() < time_axis[0] or instants.max() > time_axis[-1])):
        raise measure.MeasureError(f"{prefix}: an instant lies outside the simulated time")
    value = np.zeros(len(instants), dtype=int)
    for bit in range(6):
        level = np.interp(instants, time_axis, trace(data, f"{prefix}{bit}"))
        value += (level > vdd / 2).astype(int) << bit
    return value


def crossings(data, net, level, edge):
    return measure.crossings(data["time"], trace(data, net), level, edge)


def next_after(edges, instant):
    edges = edge_list(edges)
    later = edges[edges > instant]
    if not later.size:
        raise measure.MeasureError(f"no edge after {instant * 1e9:.3f} ns")
    return later[0]


def last_before(edges, instant):
    edges = edge_list(edges)
    earlier = edges[edges < instant]
    if not earlier.size:
        raise measure.MeasureError(f"no edge before {instant * 1e9:.3f} ns")
    return earlier[-1]


def accepted_edges(falls, instant):
    """Falling edges that may take an edge at instant: the first after it, the next one when
    the first follows within SETUP, and the one before when it leads by less than AMBIGUOUS."""
    falls = edge_list(falls)
    later = falls[falls > instant]
    earlier = falls[falls <= instant]
    if not later.size:
        raise measure.MeasureError(f"no falling edge after {instant * 1e9:.3f} ns")
    edges = [later[0]]
    if later[0] - instant < SETUP and later.size > 1:
        edges.append(later[1])
    if earlier.size and instant - earlier[-1] < AMBIGUOUS:
        edges.append(earlier[-1])
    return edges


def ideal_fall(stage, pin_edge):
    """The ideal falling edge of a stage's node that a falling edge at the pin follows."""
    if stage not in STAGE_PHASE or not np.isfinite(pin_edge):
        raise BenchError(f"no ideal fall of stage {stage} before {pin_edge}")
    phase = STAGE_PHASE[stage] + 0.5
    index = np.floor((pin_edge - RING_START) / T_DCO - phase)
    return RING_START + (index + phase) * T_DCO


def capture_margin(capture, changes):
    """Distance from a capture to the nearest change of the word it samples."""
    changes = np.asarray(changes, dtype=float)
    if not changes.size:
        raise measure.MeasureError("the captured word never changes")
    if not (np.isfinite(capture) and np.all(np.isfinite(changes))):
        raise measure.MeasureError("a capture or a change is not finite")
    return float(np.min(np.abs(changes - capture)))


def window_around(rises, falls, target, start, stop):
    """Lead and lag of the one WIN pulse in [start, stop) against its target edge, or None when
    the span holds anything but one pulse open from WINDOW_HOLD before the target to WINDOW_HOLD
    after it, and shut a period before and after it."""
    rises = edge_list(rises)
    falls = edge_list(falls)
    if not (np.isfinite(target) and start <= target < stop):
        raise measure.MeasureError(f"target {target * 1e9:.3f} ns outside its cycle")
    opens = rises[(rises >= start) & (rises < stop)]
    closes = falls[(falls >= start) & (falls < stop)]
    if opens.size != 1 or closes.size != 1:
        return None
    lead, lag = float(target - opens[0]), float(closes[0] - target)
    if not (WINDOW_HOLD <= lead < T_DCO and WINDOW_HOLD <= lag < T_DCO):
        return None
    return lead, lag


def analyse(data, cycles, vdd):
    falls = {stage: crossings(data, f"ck{stage}", vdd / 2, "fall") for stage in (0, 1, 2)}
    rises = {stage: crossings(data, f"ck{stage}", vdd / 2, "rise") for stage in (0, 1, 2)}
    refd_rises = crossings(data, "refd", VREG / 2, "rise")
    ref_rises = crossings(data, "ref", vdd / 2, "rise")
    takes = crossings(data, "xdut.take", vdd / 2, "rise")
    changes = np.sort(np.concatenate([crossings(data, f"xdut.cp{bit}", vdd / 2, edge)
                                      for bit in range(6) for edge in ("rise", "fall")]))
    increments = np.sort(np.concatenate([crossings(data, f"xdut.q{bit}", vdd / 2, edge)
                                         for bit in range(6) for edge in ("rise", "fall")]))
    captured = word(data, "cnt", [c["cnt_read"] for c in cycles], vdd)
    snapped = word(data, "snap", [c["snap_read"] for c in cycles], vdd)
    held = word(data, "cnt", [cycles[0]["ref"]], vdd)
    # windows: WIN at mid-supply against the ring node's rising edge at mid-swing, each reference
    # cycle from its REF edge to the next (the first from the reset's release)
    ring = {stage: crossings(data, f"n{stage}", VREG / 2, "rise") for stage in (0, 1, 2)}
    win_rises = {win: crossings(data, f"win{win}", vdd / 2, "rise") for win in range(3)}
    win_falls = {win: crossings(data, f"win{win}", vdd / 2, "fall") for win in range(3)}
    spans = [RESET_RELEASE] + [c["ref"] for c in cycles[1:]] + [data["time"][-1]]
    span_start_levels = {win: np.interp(spans[:-1], data["time"], trace(data, f"win{win}"))
                         for win in range(3)}

    rows = []
    for index, cycle in enumerate(cycles):
        row = {"stage": cycle["stage"], "offset_ps": cycle["offset"] * 1e12,
               "cnt": int(captured[index]), "snap": int(snapped[index])}
        ref = next_after(ref_rises, cycle["ref"])
        row["snap_expected"] = [held_count(ideal_fall(0, edge)) for edge in accepted_edges(falls[0], ref)]
        start, stop = spans[index], spans[index + 1]
        shut = [span_start_levels[win][index] < vdd / 2
                and not np.any((win_rises[win] >= start) & (win_rises[win] < stop)) for win in range(3)]
        # no pulse on a stage this cycle does not select
        quiet = all(shut[win] for win in range(3) if win != cycle["stage"])
        row["lead_window_ps"] = row["lag_window_ps"] = None
        if cycle["refd"] is None:
            row["cnt_expected"] = None
            row["margin_ps"] = row["increment_ps"] = None
            row["window_ok"] = all(shut)
        elif cycle["stage"] == 3:
            # held from this REF until the first capture's REFD, after the stage has changed
            row["cnt_expected"] = [int(held[0])]
            row["margin_ps"] = row["increment_ps"] = None
            row["window_ok"] = quiet
        else:
            stage = cycle["stage"]
            refd = next_after(refd_rises, cycle["ref"])
            take = next_after(takes, refd)
            taken = last_before(falls[stage], take)
            first = next_after(falls[stage], refd)
            row["lead_ps"] = (first - refd) * 1e12
            # the count follows the edge that took it, which must be one that REFD allows, before the read
            allowed = take < cycle["cnt_read"] and (
                taken <= first + 1e-12 or (first - refd < SETUP and taken < first + T_DCO * 1.01))
            row["cnt_expected"] = [held_count(ideal_fall(stage, taken))] if allowed else []
            row["next_edge"] = taken > first + 1e-12
            row["margin_ps"] = capture_margin(take, changes) * 1e12
            row["increment_ps"] = capture_margin(take, increments) * 1e12
            edge = ring[stage][np.argmin(np.abs(ring[stage] - cycle["target"]))]
            if abs(edge - cycle["target"]) > T_DCO / 6:
                raise measure.MeasureError(f"no ring edge of stage {stage} near its target")
            window = None
            if span_start_levels[stage][index] < vdd / 2:
                window = window_around(win_rises[stage], win_falls[stage], edge, start, stop)
            if window is not None:
                row["lead_window_ps"], row["lag_window_ps"] = window[0] * 1e12, window[1] * 1e12
            row["window_ok"] = quiet and window is not None
        rows.append(row)
    return rows


def summary(rows):
    counts = sum(1 for row in rows if row["cnt_expected"] is not None and row["cnt"] not in row["cnt_expected"])
    snaps = sum(1 for row in rows if row["snap"] not in row["snap_expected"])
    windows = sum(1 for row in rows if not row["window_ok"])
    captures = [row for row in rows if row["margin_ps"] is not None]
    if not captures:
        raise measure.MeasureError("no capture measured")
    if not all(np.isfinite(row["margin_ps"]) and np.isfinite(row["increment_ps"]) for row in captures):
        raise measure.MeasureError("a capture margin is not finite")
    leads = [row["lead_window_ps"] for row in captures if row["lead_window_ps"] is not None]
    lags = [row["lag_window_ps"] for row in captures if row["lag_window_ps"] is not None]
    if not all(np.isfinite(leads)) or not all(np.isfinite(lags)):
        raise measure.MeasureError("a window figure is not finite")
    result = {"count_errors": counts, "snap_errors": snaps, "window_errors": windows,
              "next_edge": sum(1 for row in captures if row["next_edge"]),
              "margin_ps": min(row["margin_ps"] for row in captures),
              "increment_margin_ps": min(row["increment_ps"] for row in captures)}
    for stage in (0, 1, 2):
        margins = [row["margin_ps"] for row in captures if row["stage"] == stage]
        result[f"margin_stage{stage}_ps"] = min(margins) if margins else float("nan")
    # a cycle with no window in its place is a window error and has no figures
    nan = float("nan")
    result.update({"window_lead_min_ps": min(leads) if leads else nan,
                   "window_lead_max_ps": max(leads) if leads else nan,
                   "window_lag_min_ps": min(lags) if lags else nan,
                   "window_lag_max_ps": max(lags) if lags else nan})
    return result


# runs

def kit_setup(corner, run_dir):
    """A corner by hand: the kit's models and the corner's temperature in a header of signoff's shape."""
    process, vdd, temp, resistors, capacitors = CORNERS[corner]
    run_dir.mkdir(parents=True, exist_ok=True)
    # signoff starts ngspice with this file; without it the figures by hand differ from sign-off's
    (run_dir / ".spiceinit").write_text(SPICEINIT)
    header = run_dir.resolve() / f"header_{corner}.spice"
    header.write_text(kit_models(process, resistors, capacitors) + f".temp {temp}\n")
    return {"corner": corner, "header": header, "netlist": NETLIST, "vdd": vdd, "dir": run_dir.resolve()}


def signoff_setup(environ):
    """The corner that signoff gives a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not environ.get(name)]
    if missing:
        raise BenchError("missing environment: " + ", ".join(missing))
    try:
        vdd = float(environ["SIGNOFF_VDD"])
    except ValueError:
        vdd = float("nan")
    if not 0 < vdd < 5:
        raise BenchError(f"SIGNOFF_VDD {environ['SIGNOFF_VDD']!r} is no supply")
    setup = {"corner": environ["SIGNOFF_CORNER"], "header": Path(environ["SIGNOFF_HEADER"]).resolve(),
             "netlist": Path(environ["SIGNOFF_NETLIST"]).resolve(), "vdd": vdd,
             "dir": Path(environ["SIGNOFF_DIR"]).resolve()}
    if not setup["header"].is_file():
        raise BenchError(f"no header {setup['header']}")
    return setup


def prepare(setup, cycles, max_step):
    run_dir = setup["dir"]
    run_dir.mkdir(parents=True, exist_ok=True)
    if not setup["netlist"].is_file():
        raise BenchError(f"{setup['netlist']} is missing: run make netlists")
    (run_dir / "kit_cells.spice").write_text(kit_cell("sky130_fd_sc_hd__buf_2"))
    raw = run_dir / f"cntwin_{setup['corner']}.raw"
    if raw.exists():
        raw.unlink()
    path = run_dir / f"cntwin_{setup['corner']}.sp"
    path.write_text(deck(setup, cycles, max_step, raw.name))
    return path, raw


def start(path):
    log = open(path.with_suffix(".log"), "w")
    return subprocess.Popen(["ngspice", "-b", path.name], cwd=path.parent, stdout=log,
                            stderr=subprocess.STDOUT, env=dict(os.environ, PDK_ROOT=str(PDK_ROOT)))


FAILED_RUN = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|Timestep too small"
                        r"|interrupted due to error", re.M)


def finish(setup, code, path, raw, cycles):
    corner = setup["corner"]
    log = path.with_suffix(".log").read_text(errors="replace")
    if code != 0 or not raw.exists() or FAILED_RUN.search(log):
        raise BenchError(f"{corner}: ngspice failed (exit {code}), see {path.with_suffix('.log')}")
    data = read_raw(raw)
    if data["time"][-1] < cycles[-1]["cnt_read"]:
        raise BenchError(f"{corner}: the transient stopped early")
    rows = analyse(data, cycles, setup["vdd"])
    return rows, summary(rows)


def report(corner, rows, result, seconds, verbose):
    if verbose:
        for row in rows:
            margin = "" if row["margin_ps"] is None else (
                f" lead {row['lead_ps']:5.0f} ps margin {row['margin_ps']:4.0f} ps"
                f" from increment {row['increment_ps']:4.0f} ps")
            if row.get("lead_window_ps") is not None:
                margin += (f" window {row['lead_window_ps']:4.0f} ps before,"
                           f" {row['lag_window_ps']:4.0f} ps after")
            print(f"{corner} stage {row['stage']} offset {row['offset_ps']:6.0f} ps cnt {row['cnt']:2d} "
                  f"expected {row['cnt_expected']} snap {row['snap']:2d} expected {row['snap_expected']}"
                  f"{margin} window {'ok' if row['window_ok'] else 'wrong'}")
    print(f"[{corner}]")
    for key in ("count_errors", "snap_errors", "window_errors", "next_edge"):
        print(f"{key} = {result[key]}")
    for key in ("margin_ps", "margin_stage0_ps", "margin_stage1_ps", "margin_stage2_ps",
                "increment_margin_ps", "window_lead_min_ps", "window_lead_max_ps", "window_lag_min_ps",
                "window_lag_max_ps"):
        print(f"{key} = {result[key]:.1f}")
    print(f"wall_s = {seconds:.0f}")


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="cntwin count captures over the insertion delay; with $SIGNOFF_HEADER set, "
                    "signoff's corner alone")
    parser.add_argument("--corner", choices=sorted(CORNERS), help="tt by default")
    parser.add_argument("--all", action="store_true", help="the three corners side by side")
    parser.add_argument("--steps", type=int, default=16, help="positions over one DCO period")
    parser.add_argument("--max-step-ps", type=float, default=50.0)
    parser.add_argument("--span-ps", type=float, nargs=2, metavar=("START", "STOP"),
                        help="REFD against the target edge; one DCO period by default")
    parser.add_argument("--stage", type=int, choices=(0, 1, 2), help="this stage only")
    parser.add_argument("--run-dir", type=Path, help=f"{RUN_DIR} by default")
    parser.add_argument("--verbose", action="store_true", help="one line a reference cycle")
    args = parser.parse_args(argv)
    signoff = bool(os.environ.get("SIGNOFF_HEADER"))
    if signoff and (args.corner or args.all or args.span_ps or args.stage is not None or args.run_dir):
        parser.error("under signoff, the corner, the sweep and the folder are signoff's")
    span = args.span_ps or (-T_DCO / 2 * 1e12, T_DCO / 2 * 1e12)
    if args.steps < 16 and span[1] - span[0] >= T_DCO * 1e12 - 1:
        parser.error("at least 16 positions over a period")

    stages = STAGE_ORDER if args.stage is None else (args.stage,)
    try:
        cycles = schedule(args.steps, span[0] * 1e-12, span[1] * 1e-12, stages)
        if signoff:
            setups = [signoff_setup(os.environ)]
        else:
            corners = list(CORNERS) if args.all else [args.corner or "tt"]
            setups = [kit_setup(corner, args.run_dir or RUN_DIR) for corner in corners]
        runs = [(setup, *prepare(setup, cycles, args.max_step_ps * 1e-12)) for setup in setups]
    except BenchError as error:
        print(f"error = {error}")
        return 1
    began = time.monotonic()
    processes = [start(path) for _, path, _ in runs]
    ended = {}
    while len(ended) < len(runs):
        for index, process in enumerate(processes):
            if index not in ended and process.poll() is not None:
                ended[index] = time.monotonic() - began
        time.sleep(0.5)
    failed = False
    for index, (setup, path, raw) in enumerate(runs):
        try:
            rows, result = finish(setup, processes[index].returncode, path, raw, cycles)
        except (BenchError, measure.MeasureError, RawError) as error:
            print(f"[{setup['corner']}]\nerror = {error}")
            failed = True
            continue
        report(setup["corner"], rows, result, ended[index], args.verbose)
        failed |= result["count_errors"] > 0 or result["snap_errors"] > 0 or result["window_errors"] > 0
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
