#!/usr/bin/env python3
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from measure import MeasureError, crossings  # noqa: E402
from model import decks, supplies  # noqa: E402

OFF_TIMES = (0.3e-6, 3e-6, 10e-6, 30e-6)
TOLERANCE = 2e-3
# the loads are taken at the band that the loop bench's band search starts from, band 14 at
# fine code 128, in one run; the band for 762.5 MHz would need the dco bench's sweep first
LOAD_BAND = 14
LOAD_FINE = 128
EN_FALL = 1e-6
EN_EDGE = 200e-12
EN_WIRE = "30f"
# a regulator that has not settled inside a window is run again over the next one; a 2 ns step
# moved no restart time by 0.01 us against 0.2 ns, and 10 ns moved one by 1.3 us against 2 ns
WINDOWS = (40e-6, 400e-6, 1.6e-3)
MAX_STEPS = (2e-9, 2e-9, 10e-9)
# the settled span after the last excursion, at least this long and as long as the excursion
SETTLED_SPAN = 10e-6
CHECK_AFTER_EN = 8e-6
# a sink's current falls to nothing below a few hundred millivolts, as a transistor's does
SINK_KNEE = 0.1
LOOP_LOADS = (0.1e-3, 3e-3)
LOOP_SWEEP = "dec 40 1k 1g"
FINAL_AGREEMENT = 50e-6
WORKERS = 2
LEAF_NETS = {"VDD": "vdda", "VSS": "0", "EN": "en", "VREF": "vref", "VBN": "vbn", "VBP": "vbp"}
REGULATORS = {"osc": "vreg_o", "ref": "vreg_r"}


class BenchError(RuntimeError):
    pass


class NotSettled(MeasureError):
    pass


def fail(message):
    print("regulators bench: " + message, file=sys.stderr)
    sys.exit(1)


# measurements

def checked(time_axis, values):
    time_axis = np.asarray(time_axis, dtype=float)
    values = np.asarray(values, dtype=float)
    if time_axis.ndim != 1 or time_axis.shape != values.shape or time_axis.size < 2:
        raise MeasureError("time and values must be one-dimensional, equal and two or more")
    if not (np.all(np.isfinite(time_axis)) and np.all(np.isfinite(values))):
        raise MeasureError("samples hold NaN or infinity")
    if np.any(np.diff(time_axis) <= 0):
        raise MeasureError("time must rise")
    return time_axis, values


def first_edge(time_axis, values, level, after, edge="rise"):
    """Interpolated time of the first crossing of level in the given direction after a time."""
    time_axis, values = checked(time_axis, values)
    found = crossings(time_axis, values, level, edge)
    found = found[found >= after]
    if not found.size:
        raise MeasureError(f"no {edge} through {level:g} after {after:g} s")
    return float(found[0])


def settle_time(time_axis, values, final, tolerance, start):
    """Time from start to the last instant at which values lie farther than tolerance from final.

    Zero where they never leave the band after start. A run whose last sample lies outside the
    band, or whose settled span after the excursion is shorter than SETTLED_SPAN or than the
    excursion itself, raises NotSettled.
    """
    time_axis, values = checked(time_axis, values)
    if not tolerance > 0:
        raise MeasureError("the tolerance must be positive")
    if not time_axis[0] <= start < time_axis[-1]:
        raise MeasureError("the start lies outside the run")
    error = np.abs(values - final)
    after = time_axis >= start
    outside = np.nonzero(after & (error > tolerance))[0]
    if not outside.size:
        return 0.0
    last = outside[-1]
    if last == time_axis.size - 1:
        raise NotSettled("still outside the band at the end of the run")
    share = (error[last] - tolerance) / (error[last] - error[last + 1])
    settled = time_axis[last] + share * (time_axis[last + 1] - time_axis[last])
    duration = max(settled - start, 0.0)
    if time_axis[-1] - settled < max(SETTLED_SPAN, duration):
        raise NotSettled("the settled span after the excursion is too short to trust")
    return float(duration)


def value_at(time_axis, values, instant):
    time_axis, values = checked(time_axis, values)
    if not time_axis[0] <= instant <= time_axis[-1]:
        raise MeasureError(f"{instant:g} s lies outside the run")
    return float(np.interp(instant, time_axis, values))


def stays(time_axis, values, level, start, stop, side):
    """True where values stay on one side ("low" or "high") of level from start to stop."""
    time_axis, values = checked(time_axis, values)
    if not start <= stop:
        raise MeasureError("the span ends before it starts")
    inside = (time_axis >= start) & (time_axis <= stop)
    if not np.any(inside):
        raise MeasureError("no sample in the span")
    if side == "low":
        return bool(np.all(values[inside] < level))
    if side == "high":
        return bool(np.all(values[inside] > level))
    raise MeasureError(f"unknown side {side!r}")


def tian_loop_gain(v_voltage, i_voltage, v_current, i_current):
    """Loop gain from Tian's two injections at one break.

    v is the voltage at the amplifier's side of the break and i the current through the series
    probe from the amplifier's side to the divider's; the first pair is taken with the series
    voltage injected, the second with a current injected into the amplifier's side. The result
    is positive at low frequency for negative feedback.
    """
    v1, i1, v2, i2 = (np.asarray(value, dtype=complex) for value in
                      (v_voltage, i_voltage, v_current, i_current))
    if not v1.shape == i1.shape == v2.shape == i2.shape or v1.ndim != 1 or v1.size < 2:
        raise MeasureError("the four injection results must be equal vectors")
    if not all(np.all(np.isfinite(value)) for value in (v1, i1, v2, i2)):
        raise MeasureError("an injection result holds NaN or infinity")
    inner = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    if np.any(inner == 0) or np.any(inner == 1):
        raise MeasureError("the injections give no loop gain")
    return -1 / (1 - 1 / inner)


def phase_margin(frequencies, gain):
    """Worst phase margin (degrees) over every unity crossing, and the first crossing (Hz)."""
    frequencies = np.asarray(frequencies, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequencies.ndim != 1 or frequencies.shape != gain.shape or frequencies.size < 3:
        raise MeasureError("frequencies and loop gain must be equal vectors of three or more")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(gain))):
        raise MeasureError("the loop gain holds NaN or infinity")
    if frequencies[0] <= 0 or np.any(np.diff(frequencies) <= 0):
        raise MeasureError("frequencies must be positive and rise")
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise MeasureError("the loop gain is zero at some frequency")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) >= 90:
        raise MeasureError("the loop is not negative feedback at the lowest frequency")
    if magnitude[0] <= 1:
        raise MeasureError("the loop gain is below one at the lowest frequency")
    if magnitude[-1] >= 1:
        raise MeasureError("the loop gain does not fall below one inside the sweep")
    decibels = 20 * np.log10(magnitude)
    index = np.nonzero(np.sign(decibels[:-1]) != np.sign(decibels[1:]))[0]
    margins = []
    for k in index:
        share = decibels[k] / (decibels[k] - decibels[k + 1])
        margins.append((180 + phase[k] + share * (phase[k + 1] - phase[k]),
                        np.exp(np.log(frequencies[k]) +
                               share * (np.log(frequencies[k + 1]) - np.log(frequencies[k])))))
    return min(margin for margin, _ in margins), float(margins[0][1])


def worst(figures):
    """The largest figure and its key, from a mapping with one or more finite values."""
    if not figures:
        raise MeasureError("no figures to take the worst of")
    for key, value in figures.items():
        if value is None or not np.isfinite(value):
            raise MeasureError(f"figure {key} is missing")
    key = max(figures, key=lambda name: figures[name])
    return figures[key], key


def off_label(off):
    return "cold" if off is None else "off" + f"{off * 1e6:g}".replace(".", "p") + "us"


def read_columns(path, vectors):
    """Complex vectors that wrdata wrote, each as frequency, real and imaginary columns."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"unreadable {path}: {error}") from error
    if table.shape[1] != 3 * len(vectors) or table.shape[0] < 3:
        raise MeasureError(f"{path} holds {table.shape[1]} columns for {len(vectors)} vectors")
    frequencies = table[:, 0]
    for k in range(len(vectors)):
        if not np.allclose(table[:, 3 * k], frequencies, rtol=1e-9, atol=0):
            raise MeasureError(f"{path}: the vectors' frequencies differ")
    return frequencies, {name: table[:, 3 * k + 1] + 1j * table[:, 3 * k + 2]
                         for k, name in enumerate(vectors)}


# decks

def subckt_ports(netlist, cell):
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise BenchError(f"no subcircuit {cell} in {netlist}")
    return [word.upper() for word in match.group(1).split() if "=" not in word]


def subckt_text(netlist, cell):
    match = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends\b.*?$", Path(netlist).read_text(),
                      re.M | re.S | re.I)
    if not match:
        raise BenchError(f"no subcircuit {cell} in {netlist}")
    return match.group(0)


def kit_cell(name):
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
        "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    match = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends", path.read_text(),
                      re.M | re.S | re.I)
    if not match:
        raise BenchError(f"no {name} in {path}")
    return match.group(0) + "\n"


def instance(name, ports, nets, cell):
    missing = [port for port in ports if port not in nets]
    if missing:
        raise BenchError(f"{cell} has ports this bench does not know: {', '.join(missing)}")
    return f"{name} " + " ".join(nets[port] for port in ports) + f" {cell}"


def supply_instances(ports):
    """The bias and both regulators on one enable, as in casinj_core."""
    nets = dict(LEAF_NETS)
    lines = [instance("xbias", ports["bias"], nets, "bias")]
    for name, output in REGULATORS.items():
        nets.update({"VOUT": output, "RDY": f"rdy_{name}"})
        lines.append(instance(f"xldo_{name}", ports["ldo"], nets, "ldo"))
    return lines


def sink(name, node, current):
    return f"b{name} {node} 0 i = {current:.6e} * (1 - exp(-max(v({node}), 0) / {SINK_KNEE}))"


def restart_deck(paths, vdd, ports, loads, off, window, step):
    """Both regulators and the bias, settled with EN high, EN low for off, then high again.

    Without an off time the deck is a cold start from the operating point with EN low.
    """
    header, netlist, cells = paths
    rise = EN_FALL + (off or 0.0)
    if off is None:
        points = [(0, 0), (EN_FALL, 0), (EN_FALL + EN_EDGE, vdd)]
    else:
        points = [(0, vdd), (EN_FALL, vdd), (EN_FALL + EN_EDGE, 0), (rise, 0),
                  (rise + EN_EDGE, vdd)]
    deck = [f"* casinj regulators re-enabled, {off_label(off)}",
            f".include {header}",
            f".include {netlist}",
            f".include {cells}",
            f"vdda vdda 0 {vdd}",
            f"vlog vlog 0 {vdd}",
            f"ven en_src 0 {decks.pwl(points)}",
            "* the enable from the logic, through a kit buffer and its wire",
            "xen en_src 0 0 vlog vlog en sky130_fd_sc_hd__buf_2",
            f"cw_en en 0 {EN_WIRE}"]
    deck += supply_instances(ports)
    deck += ["* the loads' mean currents; the core adds no decoupling to the leaves' own",
             sink("ring", "vreg_o", loads[0]),
             sink("path", "vreg_r", loads[1]),
             decks.OPTIONS,
             f".tran 1n {rise + window:.5e} 0 {step:.3e}"]
    return deck, rise


def saved_vectors(ports):
    saved = ["v(en)", "v(vreg_o)", "v(vreg_r)", "v(vref)", "v(vbn)"]
    if "RDY" in ports["ldo"]:
        saved += ["v(rdy_osc)", "v(rdy_ref)"]
    return saved


def run_restart(paths, vdd, ports, loads, off, run_dir):
    """One off time, over longer windows until both regulators have settled."""
    saved = saved_vectors(ports)
    for window, step in zip(WINDOWS, MAX_STEPS):
        title = f"restart_{off_label(off)}"
        deck, rise = restart_deck(paths, vdd, ports, loads, off, window, step)
        deck += decks.transient_control(run_dir / f"{title}.raw", saved) + [".end"]
        data = decks.run(run_dir / f"{title}.sp", deck)
        if off is None:
            return data, rise
        try:
            final = {name: data[f"v({node})"][0] for name, node in REGULATORS.items()}
            start = first_edge(data["time"], data["v(en)"], vdd / 2, rise - EN_EDGE)
            for name, node in REGULATORS.items():
                settle_time(data["time"], data[f"v({node})"], final[name], TOLERANCE, start)
            return data, rise
        except NotSettled:
            continue
    raise BenchError(f"a regulator has not settled {WINDOWS[-1] * 1e6:g} us after EN")


def restart_figures(data, vdd, final, rise, ready, cold=False):
    """Settling, ready and enable figures of one run, keyed by regulator and quantity."""
    time_axis = data["time"]
    start = first_edge(time_axis, data["v(en)"], vdd / 2, rise - EN_EDGE)
    figures = {}
    for name, node in REGULATORS.items():
        values = data[f"v({node})"]
        figures[name, "restart_us"] = settle_time(time_axis, values, final[name], TOLERANCE,
                                                  start) * 1e6
        figures[name, "error_8us_mv"] = abs(value_at(time_axis, values, start + CHECK_AFTER_EN)
                                            - final[name]) * 1e3
        if not ready:
            continue
        signal = data[f"v(rdy_{name})"]
        if cold:
            low_from = time_axis[0]
        else:
            fell = first_edge(time_axis, data["v(en)"], vdd / 2, EN_FALL, "fall")
            low_from = first_edge(time_axis, signal, vdd / 2, EN_FALL, "fall")
            figures[name, "ready_fall_ns"] = (low_from - fell) * 1e9
        if not stays(time_axis, signal, vdd / 2, low_from, start, "low"):
            raise MeasureError(f"{name} ready is high while EN is low")
        edge = first_edge(time_axis, signal, vdd / 2, start)
        if not stays(time_axis, signal, vdd / 2, edge + 1e-9, time_axis[-1], "high"):
            raise MeasureError(f"{name} ready falls again after it rises")
        figures[name, "ready_us"] = (edge - start) * 1e6
        figures[name, "ready_error_mv"] = abs(value_at(time_axis, values, edge)
                                              - final[name]) * 1e3
    if not cold:
        figures["vref", "sag_mv"] = (final["vref"] - float(np.min(data["v(vref)"]))) * 1e3
    return figures


def loop_gain_deck(paths, vdd, ports, text, output):
    """Tian's method at the amplifier's input: for each load, one copy with the series voltage
    injected and one with the current injected, each regulator on its own bias."""
    header, netlist, cells = paths
    lines = text.splitlines()
    lines[0] = re.sub(r"^\.subckt\s+ldo\b", ".subckt ldo_loop", lines[0], flags=re.I) + \
        " feedback amplifier_input"
    amplifier = [k for k, line in enumerate(lines) if line.split()[:1] == ["XM2"]]
    if len(amplifier) != 1 or lines[amplifier[0]].split()[2].lower() != "feedback":
        raise BenchError("the ldo leaf has no single input device XM2 on its feedback node")
    words = lines[amplifier[0]].split(" ")
    words[2] = "amplifier_input"
    lines[amplifier[0]] = " ".join(words)
    lines[-1] = ".ends ldo_loop"
    deck = ["* casinj ldo loop gain by Tian's method", f".include {header}",
            f".include {netlist}", f".include {cells}", *lines,
            f"vdda vdda 0 {vdd}", f"ven en 0 {vdd}"]
    vectors = []
    loop_ports = ports["ldo"] + ["FEEDBACK", "AMPLIFIER_INPUT"]
    for load in LOOP_LOADS:
        for injection in ("voltage", "current"):
            tag = f"{load * 1e3:g}".replace(".", "p") + "ma_" + injection
            nets = {key: value + "_" + tag if value not in ("vdda", "0") else value
                    for key, value in LEAF_NETS.items()}
            nets["EN"] = "en"
            nets.update({"VOUT": f"vout_{tag}", "RDY": f"rdy_{tag}",
                         "FEEDBACK": f"divided_{tag}", "AMPLIFIER_INPUT": f"input_{tag}"})
            deck += [instance(f"xbias_{tag}", ports["bias"], nets, "bias"),
                     instance(f"xldo_{tag}", loop_ports, nets, "ldo_loop"),
                     f"iload_{tag} vout_{tag} 0 dc {load:.4e}",
                     f"vprobe_{tag} input_{tag} divided_{tag} dc 0 ac "
                     f"{1 if injection == 'voltage' else 0}",
                     f"iprobe_{tag} 0 input_{tag} dc 0 ac {1 if injection == 'current' else 0}"]
            vectors += [f"v(input_{tag})", f"i(vprobe_{tag})"]
    deck += [".options method=trap rshunt=1e12",
             ".control",
             "set filetype=binary",
             "op",
             f"write {output.with_suffix('.raw')} " +
             " ".join(f"v(vout_{load * 1e3:g}ma_voltage)".replace(".", "p") for load in LOOP_LOADS),
             f"ac {LOOP_SWEEP}",
             f"wrdata {output} " + " ".join(vectors),
             ".endc",
             ".end"]
    return deck, vectors


def loop_gain(paths, vdd, ports, run_dir):
    header, netlist, cells = paths
    output = run_dir / "loop_gain.txt"
    if output.exists():
        output.unlink()
    deck, vectors = loop_gain_deck(paths, vdd, ports, subckt_text(netlist, "ldo"), output)
    state = decks.run(run_dir / "loop_gain.sp", deck)
    outputs = {name: values for name, values in state.items() if name.startswith("v(vout_")}
    if len(outputs) != len(LOOP_LOADS):
        raise BenchError("the loop-gain run lacks its outputs' operating points")
    for name, values in outputs.items():
        if not 0 < values[-1] < vdd:
            raise BenchError(f"{name} at {values[-1]:.3f} V in the loop-gain run")
    frequencies, data = read_columns(output, vectors)
    figures = {}
    for load in LOOP_LOADS:
        tag = f"{load * 1e3:g}".replace(".", "p") + "ma"
        gain = tian_loop_gain(data[f"v(input_{tag}_voltage)"], data[f"i(vprobe_{tag}_voltage)"],
                              data[f"v(input_{tag}_current)"], data[f"i(vprobe_{tag}_current)"])
        margin, unity = phase_margin(frequencies, gain)
        figures[tag] = (margin, unity)
    return figures


# the bench

def main():
    started = time.time()
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        fail("missing environment: " + ", ".join(missing))
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    run_dir = Path(os.environ["SIGNOFF_DIR"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    run_dir.mkdir(parents=True, exist_ok=True)
    for path in (header, netlist):
        if not path.is_file():
            fail(f"missing {path}")
    cells = run_dir / "kit_cells.spice"
    failures = []
    try:
        cells.write_text(kit_cell("sky130_fd_sc_hd__buf_2"))
        ports = {cell: subckt_ports(netlist, cell) for cell in ("bias", "ldo")}
    except BenchError as error:
        fail(str(error))
    paths = (header, netlist, cells)
    ready = "RDY" in ports["ldo"]
    includes = [f".include {header}", f".include {netlist}"]

    with ThreadPoolExecutor(WORKERS) as pool:
        gain_job = pool.submit(loop_gain, paths, vdd, ports, run_dir)
        (run_dir / "supplies").mkdir(exist_ok=True)
        try:
            loads = supplies.regulator_loads(run_dir / "supplies", includes, vdd, LOAD_BAND,
                                             LOAD_FINE)
        except decks.DeckError as error:
            fail(f"regulator loads: {error}")
        print(f"ring_load_ma = {loads[0] * 1e3:.4f}")
        print(f"path_load_ma = {loads[1] * 1e3:.4f}")
        cases = list(OFF_TIMES) + [None]
        jobs = {off: pool.submit(run_restart, paths, vdd, ports, loads, off, run_dir)
                for off in cases}
        runs = {}
        for off, job in jobs.items():
            try:
                runs[off] = job.result()
            except (decks.DeckError, BenchError, MeasureError) as error:
                fail(f"restart, {off_label(off)}: {error}")
        try:
            gains = gain_job.result()
        except (decks.DeckError, BenchError, MeasureError) as error:
            fail(f"loop gain: {error}")

    first = runs[OFF_TIMES[0]][0]
    final = {name: float(first[f"v({node})"][0]) for name, node in REGULATORS.items()}
    final["vref"] = float(first["v(vref)"][0])
    for off in OFF_TIMES:
        data = runs[off][0]
        for name, node in REGULATORS.items():
            if abs(data[f"v({node})"][0] - final[name]) > FINAL_AGREEMENT:
                fail(f"the settled {node} differs between runs")
    print(f"vreg_o_v = {final['osc']:.5f}")
    print(f"vreg_r_v = {final['ref']:.5f}")
    print(f"vref_v = {final['vref']:.5f}")

    restart = {}
    error_at_ready = {}
    ready_time = {}
    for off in cases:
        data, rise = runs[off]
        label = off_label(off)
        try:
            figures = restart_figures(data, vdd, final, rise, ready, cold=off is None)
        except MeasureError as error:
            failures.append(f"{label}: {error}")
            continue
        for (name, quantity), value in figures.items():
            print(f"{name}_{label}_{quantity} = {value:.3f}")
        for name in REGULATORS:
            key = f"{name} {label}"
            if off is not None:
                restart[key] = figures[name, "restart_us"]
            if ready:
                error_at_ready[key] = figures[name, "ready_error_mv"]
                ready_time[key] = figures[name, "ready_us"]
    if len(restart) == 2 * len(OFF_TIMES):
        value, key = worst(restart)
        print(f"ldo_restart_us = {value:.3f}")
        print(f"worst restart: {key}")
    if ready and len(error_at_ready) == 2 * len(cases):
        value, key = worst(error_at_ready)
        print(f"ldo_ready_error_mv = {value:.3f}")
        print(f"worst error at ready: {key}")
        value, key = worst({key: value for key, value in ready_time.items() if "cold" not in key})
        print(f"ldo_ready_us = {value:.3f}")
        print(f"latest ready: {key}")
    elif not ready:
        failures.append("the ldo leaf has no RDY port")

    for tag, (margin, unity) in gains.items():
        print(f"ldo_pm_deg_{tag} = {margin:.2f}")
        print(f"ldo_unity_mhz_{tag} = {unity * 1e-6:.3f}")
    print(f"ldo_pm_deg = {min(margin for margin, _ in gains.values()):.2f}")

    processor = sum(run[3] for run in decks.RUNS)
    print(f"bench_minutes = {(time.time() - started) / 60:.2f}")
    print(f"bench_core_minutes = {processor / 60:.2f}")
    if failures:
        fail("; ".join(failures))


if __name__ == "__main__":
    main()
