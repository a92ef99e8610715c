import argparse
import dataclasses
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import measure  # noqa: E402
from model import decks, injection, pattern, supplies  # noqa: E402

ROOT = Path.cwd()
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
STDCELLS = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
BEHAVIOURAL = ROOT / "benches/behavioural"
LEAVES = ["bias", "ldo", "dco_stage", "inj_switch", "dtc", "dline", "bbpd", "cntwin", "clkdrv"]

F_REF = 50e6
T_REF = 1 / F_REF
FCW = 15.25
F_TARGET = FCW * F_REF
THIRD = 1 / F_TARGET / 3

REF_DELAY = 4e-9
CHAR_WINDOW = 6e-9
HOLD_CYCLES = 20
SETTLE_CYCLES = 6
TRANSISTOR_CYCLES = 10
# reference edges before the first injected one, the logic started past its reset and hold
ALIGNING_EDGES = 2
# reference cycles in each run's launch sequence, the edges before its first injection included
SETTLING_SEQUENCE = HOLD_CYCLES + SETTLE_CYCLES + ALIGNING_EDGES + 1
TRANSISTOR_SEQUENCE = ALIGNING_EDGES + 3 + TRANSISTOR_CYCLES
# the logic's reset values of the loop gain (integral step 2^-8 fine code) and dither registers
LOOP_GAIN_REGISTER = 0x418
DITHER_REGISTER = 2
START_ERROR = 50e-12
# the share of the characterised injection strength that the transistor run must show
STRENGTH_SHARE = 0.25
# the start probe runs this long past its second reference edge, past the detectors' decisions
PROBE_TAIL = 3e-9
# runs side by side in the leaf's injection characterisation and in the fitted ring's; a run of
# the transistor deck holds about 1.3 to 1.6 GB, one model card an instance, so that the three
# corners run together inside the machine's 23 GB
LEAF_WORKERS = 2
FITTED_WORKERS = 2
MAX_STEP = 20e-12
CLOCK_PIN_CAPACITANCE = 1.794e-15
TRIGGER_LEAD = 50e-12
TRIM_PROBE = (0, 63, 32)
# the start probes' trim, mid-range: before injection the line's trim bears on nothing
START_PROBE_TRIM = 32
# the band whose regulator state the band search starts from, and the fine word's margin
SEARCH_STATE_BAND = 14
FINE_MARGIN = 4

# the behavioural ring's parameters, as written in benches/behavioural/dco_stage.spice
RING_DRIVE = 1e-3
RING_FINE = 0.12e-15
RING_BASE = 215e-15
RING_COARSE = 8e-15

# logic ports, in the order of benches/loop_top.sv, and the analog pins they drive
LOGIC_OUTPUTS = [
    ("en", 1, None), ("cnt_rstn", 1, "CNT_RSTN"), ("inj_en", 1, "INJ_EN"),
    ("coarse", 5, "C"), ("fine", 8, "F"), ("dsm", 4, "D"), ("dtc_code", 9, "DTC"),
    ("pcw", 6, "PCW"), ("stg", 2, "STG"),
    ("trim0", 6, "TRIM0"), ("trim1", 6, "TRIM1"), ("trim2", 6, "TRIM2"),
    ("dith0", 3, "DITH0"), ("dith1", 3, "DITH1"), ("dith2", 3, "DITH2"),
]


class BenchError(RuntimeError):
    pass


# top-level nets carry no brackets, which the control language would read as an index
def bits(name, width):
    if width == 1:
        return [name]
    return [f"{name}_{index}" for index in range(width - 1, -1, -1)]


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("missing environment: " + ", ".join(missing))
    return {
        "header": Path(os.environ["SIGNOFF_HEADER"]).resolve(),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
        "dir": Path(os.environ["SIGNOFF_DIR"]).resolve(),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "corner": os.environ["SIGNOFF_CORNER"],
    }


# logic images

def compile_logic(run_dir, name, top, sources, parameters):
    overrides = []
    for key, value in parameters.items():
        overrides += ["-P", f"{top}.{key}={value}"]
    output = run_dir / f"{name}.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(output), "-s", top, *overrides,
                    *[str(source) for source in sources]], check=True)
    return output


def rtl_sources():
    return sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "benches/loop_top.sv"]


def loop_logic(run_dir, name, presets, behavioural_counter):
    if behavioural_counter:
        return compile_logic(run_dir, name, "loop_top_cntwin",
                             rtl_sources() + [BEHAVIOURAL / "cntwin.sv"], presets)
    return compile_logic(run_dir, name, "loop_top", rtl_sources(), presets)


# A characterisation run holds its codes still but for a few steps, so sources stand in for the
# logic there: any event-driven instance in a deck makes ngspice take about a third more time
# points and reject about a fifth of them (15 ns of the transistor deck at tt: 1021 accepted and
# 300 rejected with one adc_bridge on a constant level, 793 and 13 without it, 87 s against
# 60 s). Injection and windows stay off, the stage select reads none, the dither sits at mid
# code. Each step (transitions, band, fine word, DTC code) comes once the reference has made
# that many transitions, CODE_LAG after the crystal source's edge starts, as the logic's clock
# input sees it after the clock input buffer (0.27 to 0.38 ns at the three corners).
CODE_LAG = 0.3e-9
CHAR_LEVELS = {"en": 1, "cnt_rstn": 0, "inj_en": 0, "dsm": 0, "pcw": 0, "stg": 3,
               "dith0": 4, "dith1": 4, "dith2": 4}
CHAR_STEPPED = {"coarse": 1, "fine": 2, "dtc_code": 3}


def char_run(title, schedule, trims, stop, **options):
    """A characterisation run: (transitions, band, fine word, DTC code) steps, line trims."""
    if not schedule or schedule[0][0] != 0 or len(trims) != 3:
        raise BenchError("a characterisation run needs its codes from the start and three trims")
    return Run(title, None, stop, schedule=tuple(tuple(step) for step in schedule),
               char_trims=tuple(trims), **options)


def char_sources(run, vdd):
    """Sources on the logic's output nets of a characterisation run, one a bit."""
    values = dict(CHAR_LEVELS, trim0=run.char_trims[0], trim1=run.char_trims[1],
                  trim2=run.char_trims[2])
    lines = []
    for name, width, pin in LOGIC_OUTPUTS:
        if pin is None:
            continue
        for index, net in enumerate(bits(name, width)):
            bit = width - 1 - index

            def level(value):
                return vdd if (value >> bit) & 1 else 0.0

            if name in CHAR_STEPPED:
                column = CHAR_STEPPED[name]
                points = [(0.0, level(run.schedule[0][column]))]
                for before, step in zip(run.schedule, run.schedule[1:]):
                    at = run.ref_delay + (step[0] - 1) * T_REF / 2 + CODE_LAG
                    points += [(at, level(before[column])), (at + 50e-12, level(step[column]))]
                lines.append(f"vc_{net} a_{net} 0 {decks.pwl(points)}")
            else:
                lines.append(f"vc_{net} a_{net} 0 {level(values[name])}")
    return lines


def logic_presets(band, fine_word, gain, trims, dither, integral_shift, aligning=True,
                  injection_mode=True):
    """Reset values for the run's logic: the loop gain and dither registers as given, and in place
    of the cold start's results the band, fine word, DTC gain and trims that it would reach."""
    return {
        "FCW_RESET": round(FCW * 1024),
        "MODE_RESET": int(injection_mode),
        "START_ALIGNING": int(aligning),
        "LOOP_GAIN_RESET": (LOOP_GAIN_REGISTER & 0xff0) | integral_shift,
        "DTC_GAIN_RESET": round(gain * 128),
        "COARSE_RESET": band,
        "FINE_RESET": round(fine_word * 256),
        "TRIM0_RESET": trims[0],
        "TRIM1_RESET": trims[1],
        "TRIM2_RESET": trims[2],
        "DITHER_RESET": dither,
    }


def launch_sequence(run_dir, presets, cycles, title="launch_order"):
    """Stage, DTC code and injection enable launched before each reference edge, from Icarus."""
    overrides = ", ".join(f".{key}({value})" for key, value in presets.items())
    bench = run_dir / f"{title}.sv"
    bench.write_text(f"""`timescale 1ps/1ps
module launch_order;
    logic clk = 1'b0;
    logic rstn = 1'b1;
    logic en, cnt_rstn, inj_en;
    logic [4:0] coarse;
    logic [7:0] fine;
    logic [3:0] dsm;
    logic [8:0] dtc_code;
    logic [5:0] pcw;
    logic [1:0] stg;
    logic [5:0] trim0, trim1, trim2;
    logic [2:0] dith0, dith1, dith2;
    loop_top #({overrides}) top (.clk(clk), .rstn(rstn), .det(3'b000), .cnt(6'd0),
        .snap(6'd0), .*);
    initial begin
        #500 rstn = 1'b0;
        #({round((REF_DELAY - 2e-9) * 1e12)} - 500) rstn = 1'b1;
    end
    initial begin
        #{round(REF_DELAY * 1e12)};
        repeat ({cycles + 1}) begin
            $display("edge %0d %0d %0d", stg, dtc_code, inj_en);
            clk = 1'b1;
            #{round(T_REF / 2 * 1e12)} clk = 1'b0;
            #{round(T_REF / 2 * 1e12)};
        end
        $finish;
    end
endmodule
""")
    image = compile_logic(run_dir, title, "launch_order", rtl_sources() + [bench], {})
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True)
    rows = [tuple(int(value) for value in line.split()[1:])
            for line in result.stdout.splitlines() if line.startswith("edge ")]
    if len(rows) != cycles + 1:
        raise BenchError("the launch sequence did not run to the end")
    return rows


# decks

@dataclasses.dataclass
class Run:
    title: str
    vvp: Path
    stop: float
    ref_delay: float = REF_DELAY
    behavioural: tuple = ()
    fitted_ring: Path = None
    kit_drivers: bool = True
    state: tuple = ()
    # codes that the logic holds at their reset values through the run, (pin, value): levels
    # behind a kit buffer's output resistance in place of the buffers
    held: tuple = ()
    # a characterisation run's steps and trims, from sources in place of the logic
    schedule: tuple = ()
    char_trims: tuple = ()


def leaf_netlists(env, run, run_dir):
    """The leaf netlist with the subcircuits of behavioural leaves taken out, then their stand-ins."""
    kept = []
    skipping = False
    for line in env["netlist"].read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] in run.behavioural:
            skipping = True
        if not skipping:
            kept.append(line)
        if skipping and words and words[0].lower() == ".ends":
            skipping = False
    path = run_dir / f"{run.title}_leaves.spice"
    path.write_text("\n".join(kept) + "\n")
    lines = [f".include {path}"]
    for leaf in run.behavioural:
        source = run.fitted_ring if leaf == "dco_stage" and run.fitted_ring else \
            BEHAVIOURAL / f"{leaf}.spice"
        lines.append(f".include {source}")
    return lines


def driver(run, vdd, name, source, target):
    if run.kit_drivers:
        return f"xb_{name} {source} 0 0 vlog vlog {target} sky130_fd_sc_hd__buf_2"
    return f"bb_{name} {target} 0 v = {vdd} * (0.5 + 0.5 * tanh((v({source}) - {vdd / 2}) / 0.05))"


def write_deck(env, run_dir, run):
    vdd = env["vdd"]
    counter_in_logic = "cntwin" in run.behavioural
    ref_delay = run.ref_delay
    deck = ["* casinj closed loop, injection mode, 762.5 MHz",
            f".include {env['header']}"]
    deck += leaf_netlists(env, run, run_dir)
    deck += decks.levels_and_clock(ROOT, STDCELLS, vdd,
                                   f"pulse(0 {vdd} {ref_delay:.5e} 200p 200p "
                                   f"{T_REF / 2 - 200e-12:.5e} {T_REF:.5e})")
    deck += ["",
             "* logic reset: a falling edge resets it at once, released before the first reference edge",
             f"vrstn rstn 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 {ref_delay - 2e-9:.5e} 0"
             f" {ref_delay - 1.9e-9:.5e} {vdd})"]

    analog_in = ["ref", "rstn"]
    logic_in = ["d_clk", "d_rstn"]
    for stage in (2, 1, 0):
        deck.append(driver(run, vdd, f"q{stage}", f"q_a{stage}", f"q_l{stage}"))
        analog_in.append(f"q_l{stage}")
        logic_in.append(f"d_det{stage}")
    if counter_in_logic:
        for stage in (2, 1, 0):
            analog_in.append(f"cw_ck{stage}")
            logic_in.append(f"d_ck{stage}")
        analog_in.append("cw_refd")
        logic_in.append("d_refd")
    else:
        for name in ("CNT", "SNAP"):
            for net in bits(name, 6):
                buffered = "l_" + net.lower()
                deck.append(driver(run, vdd, buffered, net, buffered))
                deck.append(f"cw{buffered} {net} 0 10f")
                analog_in.append(buffered)
                logic_in.append("d" + buffered[1:])

    logic_out = []
    analog_out = []
    held = dict(run.held) if run.kit_drivers else {}
    for name, width, pin in LOGIC_OUTPUTS:
        for index, net in enumerate(bits(name, width)):
            logic_out.append("d_" + net)
            analog_out.append("a_" + net)
            if pin in held:
                bit = width - 1 - index
                deck += injection.static_level(bits(pin, width)[index],
                                               vdd if (held[pin] >> bit) & 1 else 0.0)
            elif pin is not None:
                deck.append(driver(run, vdd, net, "a_" + net, bits(pin, width)[index]))
    if counter_in_logic:
        for stage in (2, 1, 0):
            logic_out.append(f"d_win{stage}")
            analog_out.append(f"cw_win{stage}")

    if run.schedule:
        if counter_in_logic:
            raise BenchError("a characterisation run keeps the counter on transistors")
        deck += ["", "* the characterisation's codes, stepped with the reference"]
        deck += char_sources(run, vdd) + [""]
    else:
        deck += ["",
                 "* the logic in d_cosim, its inputs read at mid-supply",
                 f"ain [{' '.join(analog_in)}] [{' '.join(logic_in)}] logic_in",
                 f".model logic_in adc_bridge(in_low={vdd / 2 - 0.05:.3f} "
                 f"in_high={vdd / 2 + 0.05:.3f} rise_delay=1p fall_delay=1p)",
                 f"alogic [{' '.join(logic_in)}] [{' '.join(logic_out)}] null logic",
                 f".model logic d_cosim simulation=\"ivlng\" sim_args=[\"{run.vvp}\"] "
                 "delay=1e-12",
                 f"aout [{' '.join(logic_out)}] [{' '.join(analog_out)}] logic_out",
                 f".model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)",
                 ""]

    pins = ["vdda", "0", "en", "ref", "clkout"]
    for name, width, pin in LOGIC_OUTPUTS:
        if pin in ("C", "F", "D", "DTC"):
            pins += bits(pin, width)
    for prefix in ("TRIM0", "TRIM1", "TRIM2"):
        pins += bits(prefix, 6)
    for prefix in ("DITH0", "DITH1", "DITH2"):
        pins += bits(prefix, 3)
    pins += bits("PCW", 6) + bits("STG", 2) + ["INJ_EN", "CNT_RSTN"]
    pins += ["q_a2", "q_a1", "q_a0"] + bits("CNT", 6) + bits("SNAP", 6) + ["rdy_o", "rdy_r"]
    deck.append("xana " + " ".join(pins) + " casinj_analog")

    deck += ["",
             "* serializer clock load: eight flip-flop clock pins and 150 fF of wire",
             "cw_clkout clkout 0 150f"]
    if run.kit_drivers:
        for index in range(8):
            deck.append(f"xload{index} clkout 0 0 0 vlog vlog load_q{index} "
                        "sky130_fd_sc_hd__dfxtp_1")
    else:
        deck.append(f"cloads clkout 0 {8 * CLOCK_PIN_CAPACITANCE:.4e}")

    saved = ["v(ref)", "v(clkout)", "i(vdda)", "v(xana.xcore.n0)", "v(xana.xcore.n1)",
             "v(xana.xcore.n2)", "v(xana.xcore.vreg_o)", "v(xana.xcore.vreg_r)", "v(inj_en)", "v(q_l0)", "v(q_l1)", "v(q_l2)"]
    saved += [f"v({net})" for net in bits("F", 8) + bits("D", 4) + bits("STG", 2) +
              bits("PCW", 6)]
    saved += [f"v(xana.xcore.xinj{stage}.clk)" for stage in range(3)]
    saved += [trigger_net(stage) for stage in range(3)]
    saved += [f"v(xana.win{stage})" for stage in range(3)]
    if not counter_in_logic:
        saved += [f"v(l_{net.lower()})" for net in bits("CNT", 6)]
    for name, width, pin in LOGIC_OUTPUTS:
        if pin in held:
            saved += [f"v(a_{net.lower()})" for net in bits(name, width)]
    deck += ["",
             "* start the ring from a legal state",
             ".ic v(xana.xcore.n0)=0 v(xana.xcore.n1)=1.5 v(xana.xcore.n2)=0",
             *run.state,
             decks.OPTIONS,
             f".tran 1p {run.stop:.5e} 0 {MAX_STEP:.4e}",
             *decks.transient_control(f"{run_dir / run.title}.raw", saved),
             ".end"]
    return deck


def simulate(env, run_dir, run):
    started = time.time()
    data = decks.run(run_dir / f"{run.title}.sp", write_deck(env, run_dir, run))
    print(f"{run.title}_sim_minutes = {(time.time() - started) / 60:.2f}")
    return data


def count_transistors(env, run_dir, run):
    """MOS transistors in a written deck, through every level of subcircuit."""
    files = [run_dir / f"{run.title}_leaves.spice", ROOT / "spice/ring.spice",
             ROOT / "spice/injpath.spice", ROOT / "spice/casinj_analog.spice", STDCELLS]
    cells = {}
    for path in files:
        current = None
        lines = []
        for line in path.read_text().splitlines():
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        for line in lines:
            words = re.sub(r"'[^']*'", "x", line).split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                current = words[1].lower()
                cells[current] = []
            elif words[0].lower() == ".ends":
                current = None
            elif current and words[0][0].lower() == "x":
                cells[current].append([word for word in words[1:] if "=" not in word][-1].lower())

    def count(name):
        return sum(1 if "fet" in child else count(child) if child in cells else 0
                   for child in cells.get(name, []))

    total = count("casinj_analog")
    for line in (run_dir / f"{run.title}.sp").read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1].lower() in cells:
            if words[-1].lower() != "casinj_analog":
                total += count(words[-1].lower())
    return total


# measurements on a run

def sample(time_axis, values, instants):
    return np.interp(instants, time_axis, values)


def word(data, name, width, instants, vdd):
    total = np.zeros(len(instants))
    for net in bits(name, width):
        total = total * 2 + (sample(data["time"], data[f"v({net.lower()})"], instants) > vdd / 2)
    return total


def node_edges(data, stage):
    level = 0.5 * np.mean(data["v(xana.xcore.vreg_o)"])
    return measure.crossings(data["time"], data[f"v(xana.xcore.n{stage})"], level, "rise")


def clock_edges(data, stage):
    level = 0.5 * np.mean(data["v(xana.xcore.vreg_r)"])
    return measure.crossings(data["time"], data[f"v(xana.xcore.xinj{stage}.clk)"], level, "rise")


def ring_frequency(data, start, stop):
    return measure.mean_frequency(measure.edges_in(node_edges(data, 0), start, stop))


def first_step():
    """The last 5 ns of the first step of a two-step characterisation run.

    The codes change at the second reference transition; the ring and its regulator need the
    first nanoseconds of each step to settle.
    """
    change = REF_DELAY + T_REF / 2
    return change - 5.5e-9, change - 0.5e-9


def segment_frequencies(data, stop):
    """Ring frequency over the last 5 ns of each step of a two-step characterisation run."""
    return ring_frequency(data, *first_step()), ring_frequency(data, stop - 5e-9, stop)


def whole_step_frequencies(data, stop):
    """Ring frequency over each whole step, settling included, for a ring far off its target."""
    change = REF_DELAY + T_REF / 2
    return ring_frequency(data, REF_DELAY, change), ring_frequency(data, change, stop)


def trigger_net(stage):
    """Line output of a stage; line 0's leaves the core for the counter, so it has that name."""
    return "v(xana.trig0)" if stage == 0 else f"v(xana.xcore.trig{stage})"


def trigger_edges(data, stage):
    level = 0.5 * np.mean(data["v(xana.xcore.vreg_r)"])
    return measure.crossings(data["time"], data[trigger_net(stage)], level, "rise")


def edge_offsets(data, ref_edges, stages, window):
    """Ring edge of the selected stage minus its detector clock, for each reference edge."""
    offsets = []
    for edge, stage in zip(ref_edges, stages):
        clocks = clock_edges(data, stage)
        clocks = clocks[(clocks > edge) & (clocks < edge + window)]
        if clocks.size == 0:
            raise BenchError(f"no detector clock after the reference edge at {edge:.4e} s")
        nodes = node_edges(data, stage)
        offsets.append(nodes[np.argmin(np.abs(nodes - clocks[0]))] - clocks[0])
    return np.array(offsets)


def analyse(data, vdd, hold, window):
    time_axis = data["time"]
    ref_edges = measure.crossings(time_axis, data["v(ref)"], vdd / 2, "rise")
    out_edges = measure.crossings(time_axis, data["v(clkout)"], vdd / 2, "rise")
    ref_edges = ref_edges[ref_edges + window < out_edges[-1]]
    if ref_edges.size < hold + 2:
        raise BenchError(f"only {ref_edges.size} reference edges")

    # each interval starts after the delayed reference has acted, so it holds one injection
    boundaries = ref_edges + window
    error_ppm = (measure.cycle_frequencies(out_edges, boundaries) / F_TARGET - 1) * 1e6

    launched = ref_edges[:-1] - 1e-9
    stages = word(data, "STG", 2, launched, vdd).astype(int)
    if np.any(stages > 2):
        raise BenchError("a reference edge went out with no stage selected")
    read = ref_edges[1:] - 0.5e-9
    detectors = np.array([sample(time_axis, data[f"v(q_l{stage})"], read) > vdd / 2
                          for stage in range(3)])
    decision = np.where(detectors[stages, np.arange(stages.size)], 1, -1)
    cells = sum(sample(time_axis, data[f"v({net.lower()})"], launched) > vdd / 2
                for net in bits("D", 4))
    fine = word(data, "F", 8, launched, vdd) + cells / 4
    injecting = sample(time_axis, data["v(inj_en)"], ref_edges[:-1]) > vdd / 2
    if not injecting.any():
        raise BenchError("injection was never enabled")
    first = int(np.argmax(injecting))

    result = {
        "ref_edges": ref_edges,
        "boundaries": boundaries,
        "cycle_error_ppm": error_ppm,
        "decision": decision,
        "fine": fine,
        "stages": stages,
        "first_injected": first,
        "offsets": edge_offsets(data, ref_edges[:-1], stages, window),
        "lock_error_ppm": measure.frequency_error_ppm(out_edges, boundaries[-1 - hold],
                                                      boundaries[-1], F_TARGET),
        "power_mw": 1e3 * measure.mean_power(time_axis, np.full_like(time_axis, vdd),
                                             -data["i(vdda)"], boundaries[-1 - hold],
                                             boundaries[-1]),
    }

    # settled: the mean error over one fractional pattern (four cycles) stays within 200 ppm
    rolling = np.convolve(error_ppm, np.ones(4) / 4, mode="valid")
    outside = np.nonzero(np.abs(rolling[first:]) > 200)[0]
    result["settled_cycle"] = first + (int(outside[-1]) + 4 if outside.size else 0)
    return result


def count_check(data, vdd, result):
    """Cycles in which the count captured by the delayed reference differs from PCW + 2.

    PCW is the count two before the targeted edge's: cntwin arms the window one ring period
    before that edge.
    """
    edges = result["ref_edges"]
    first = result["first_injected"]
    captured = word(data, "l_CNT", 6, edges[first + 1:] - 0.5e-9, vdd)
    expected = (word(data, "PCW", 6, edges[first:-1] - 1e-9, vdd) + 2) % 64
    return int(np.count_nonzero(captured != expected))


def injection_response(data, result, window):
    """Shift of each injected edge against the ring's own edge, and how it follows the error.

    The ring's own edge is extrapolated from the two edges of the selected stage before the
    pulse generator fires. The slope of shift against (own edge - detector clock) is minus the
    injection strength, so a correction of the right sign gives a positive strength.
    """
    first = result["first_injected"]
    natural = []
    shift = []
    for edge, stage in zip(result["ref_edges"][first:-1], result["stages"][first:]):
        clocks = clock_edges(data, stage)
        triggers = trigger_edges(data, stage)
        clock = clocks[(clocks > edge) & (clocks < edge + window)][0]
        trigger = triggers[(triggers > edge) & (triggers < edge + window)][0]
        nodes = node_edges(data, stage)
        before = nodes[nodes < trigger - TRIGGER_LEAD]
        if before.size < 2:
            raise BenchError("too few ring edges before an injection")
        own = 2 * before[-1] - before[-2]
        actual = nodes[np.argmin(np.abs(nodes - own))]
        natural.append(own - clock)
        shift.append(actual - own)
    natural = np.array(natural)
    shift = np.array(shift)
    if np.ptp(natural) < 1e-12:
        raise BenchError("the ring's own edge did not move enough to judge the injection")
    strength = -np.polyfit(natural, shift, 1)[0]
    return strength, natural, shift


def decision_split(result):
    """Mean edge offset of 'late' decisions minus that of 'early' ones; positive is the right sign."""
    first = result["first_injected"]
    offsets = result["offsets"][first:]
    decision = result["decision"][first:]
    if np.all(decision == decision[0]):
        return None
    return float(np.mean(offsets[decision < 0]) - np.mean(offsets[decision > 0]))


def decision_motion(decision, fine, cycles):
    """Share of early decisions and the fine word's mean change a cycle over the last cycles.

    decision holds +1 (early) or -1 (late) a cycle; fine holds the fine word, in fine codes with
    its cells, launched before each cycle, so cycles + 1 words bound the last cycles. The bank's
    cells dither the word by a quarter code, so its change a cycle is the slope of a straight
    line through those words, not their end points' difference.
    """
    decision = np.asarray(decision, dtype=float)
    fine = np.asarray(fine, dtype=float)
    if decision.size < cycles or fine.size < cycles + 1:
        raise BenchError(f"fewer than {cycles} cycles to judge the balance on")
    decision = decision[-cycles:]
    if not np.all(np.isin(decision, (-1.0, 1.0))):
        raise BenchError("a decision is neither early nor late")
    words = fine[-cycles - 1:]
    if not np.all(np.isfinite(words)):
        raise BenchError("the fine word is not a number in every cycle")
    return float(np.mean(decision > 0)), float(np.polyfit(np.arange(words.size), words, 1)[0])


def both_signs(decision, first):
    """Whether the decisions from the first injected edge on take both signs."""
    decision = np.asarray(decision)[first:]
    if decision.size == 0:
        raise BenchError("no decision after the first injected edge")
    return bool(np.any(decision > 0) and np.any(decision < 0))


def residual_offset(characteristic, trims, trim_lsb):
    """Zero-correction point less the detector's sampling instant at the trims (s).

    The trim delays the injection branch alone, so each code moves the zero point later by
    its step; calibrated_trim nulls this to within half a code. Over the stages it is the
    mean trim that counts.
    """
    zero = characteristic["zero_ps"] * 1e-12 + (np.mean(trims) - 32) * trim_lsb
    return float(zero - characteristic["sampling_ps"] * 1e-12)


def balance_distance(characteristic, trims, trim_lsb, measured, ratio, fine):
    """Kick a cycle at the detector's balance (s) and the fine word's distance to it (codes).

    At balance the moved edge meets the sampling instant, and the injection there shifts the
    edge by beta r / (1 - beta) a cycle, r being the zero point less the sampling instant; the
    ring must then run fast by that shift a reference cycle. The distance is the fine word of
    that frequency, on the ring as the loop loads it (ratio from the start probe), less fine.
    Positive: the word must rise, for a slower ring.
    """
    beta = characteristic["beta"]
    if not 0 < beta < 1:
        raise BenchError(f"an injection strength of {beta} has no balance")
    if not ratio > 0 or not np.isfinite(fine):
        raise BenchError("the ring's loaded ratio or fine word is not usable")
    kick = beta * residual_offset(characteristic, trims, trim_lsb) / (1 - beta)
    frequency = F_TARGET / (1 - kick / T_REF)
    return kick, fine_for_frequency(measured, frequency / ratio) - fine


def fit_differences(fitted, leaf, trim_lsb, beta_limit=0.05):
    """Fitted ring's injection against the leaf's: beta within beta_limit, D within one trim code.

    Returns the differences (fitted less leaf) in beta and in ps of D, and whether both hold.
    """
    values = []
    for characteristic in (fitted, leaf):
        for key in ("beta", "d_ps"):
            value = characteristic.get(key)
            if value is None or not np.isfinite(value):
                raise BenchError(f"the injection characteristic has no usable {key}")
            values.append(float(value))
    if not trim_lsb > 0:
        raise BenchError("the trim step is not positive")
    beta_difference = values[0] - values[2]
    d_difference = values[1] - values[3]
    held = abs(beta_difference) <= beta_limit and abs(d_difference) <= trim_lsb * 1e12
    return beta_difference, d_difference, held


def pattern_edges(data, boundaries, cycles):
    """Each ring node's rising edges inside the last cycles, and the instants bounding them."""
    bounds = np.asarray(boundaries, dtype=float)[-cycles - 1:]
    if bounds.size != cycles + 1:
        raise BenchError(f"fewer than {cycles} cycles for the pattern")
    edges = []
    for stage in range(3):
        stage_edges = node_edges(data, stage)
        edges.append(stage_edges[(stage_edges >= bounds[0]) & (stage_edges < bounds[-1])])
    return edges, bounds


# characterisation at the corner

def band_search(env, run_dir, trims, behavioural=(), state=()):
    """Two coarse bands at mid fine code; the band is then read off 1/f, which is linear in C."""
    probe = [8, 20]
    schedule = [(0, probe[0], 128, 0), (2, probe[1], 128, 0)]
    run = char_run("char_bands", schedule, trims, REF_DELAY + T_REF, behavioural=behavioural,
                   state=state)
    data = simulate(env, run_dir, run)
    periods = [1 / frequency for frequency in segment_frequencies(data, run.stop)]
    slope = (periods[1] - periods[0]) / (probe[1] - probe[0])
    band = int(round(probe[0] + (1 / F_TARGET - periods[0]) / slope))
    if not 0 <= band <= 31:
        raise BenchError(f"762.5 MHz lies outside the coarse range (band {band})")
    return band


def transistor_characterisation(env, run_dir, band, behavioural=(), state=()):
    """Fine gain, fine word, the reference-to-detector delay at two DTC codes and the trim's step.

    The three lines carry trims 0, 63 and 32, so the first two give the trim's step from their
    triggers; the detector clocks do not move with the trim. The ring moves 0.3 to 0.5 % for
    2 mV of its regulator, so the frequencies are taken with the regulator settled.
    """
    low, high = 64, 192
    schedule = [(0, band, low, 0), (2, band, high, 256)]
    run = char_run("char_fine", schedule, TRIM_PROBE, REF_DELAY + T_REF + CHAR_WINDOW,
                   behavioural=behavioural, state=state)
    data = simulate(env, run_dir, run)
    vdd = env["vdd"]
    f_low, f_high = segment_frequencies(data, run.stop)
    fine = fine_for_frequency({"f_low": f_low, "f_high": f_high}, F_TARGET, low, high)

    refs = measure.crossings(data["time"], data["v(ref)"], vdd / 2, "rise")
    delays = []
    for stage in range(3):
        clocks = clock_edges(data, stage)
        later = [clocks[clocks > edge] for edge in refs[:2]]
        if len(later) < 2 or any(edges.size == 0 for edges in later):
            raise BenchError(f"no detector clock of stage {stage} after a reference edge of the "
                             "characterisation run")
        delays.append([edges[0] - edge for edges, edge in zip(later, refs[:2])])
    delays = np.array(delays)
    lsb = float(np.mean(delays[:, 1] - delays[:, 0])) / 256
    if lsb <= 0:
        raise BenchError("the DTC delay does not rise with its code")
    triggers = []
    for stage in (0, 1):
        edges = trigger_edges(data, stage)
        edges = edges[edges > refs[0]]
        if edges.size == 0:
            raise BenchError(f"no trigger of line {stage} in the characterisation run")
        triggers.append(edges[0])
    trim_lsb = (triggers[1] - triggers[0]) / (TRIM_PROBE[1] - TRIM_PROBE[0])
    # the clock input buffer's delay from the crystal source, which the placement moves
    ref_lag = float(refs[0]) - run.ref_delay
    if trim_lsb <= 0:
        raise BenchError("the line's delay does not rise with its trim")
    # the edges of a ring node, 20 to 80 % of its regulator, over the first step
    start, stop = first_step()
    span = (data["time"] > start) & (data["time"] < stop)
    level = np.mean(data["v(xana.xcore.vreg_o)"][span])
    node = data["v(xana.xcore.n0)"][span]
    rise = measure.transition_times(data["time"][span], node, 0.2 * level, 0.8 * level, "rise")
    fall = measure.transition_times(data["time"][span], node, 0.2 * level, 0.8 * level, "fall")
    # windows follow the slowest detector clock at the largest code a third can need
    window = float(np.max(delays[:, 0])) + THIRD + 1.5e-9
    return {"f_low": f_low, "f_high": f_high, "fine": fine, "lsb": lsb, "path": delays[:, 0],
            "trim_lsb": trim_lsb, "window": window, "ref_lag": ref_lag,
            "edge_ratio": float(np.mean(rise) / np.mean(fall))}


@dataclasses.dataclass
class RingShape:
    """The behavioural node's edge and grip.

    Scaling the node's capacitance and drive together keeps the frequency and weakens the
    injection's grip roughly as 1/scale. The edge's shape moves D: ratio multiplies the
    transistor ring's measured ratio of rise to fall time, which sets the pull-down's strength
    against the pull-up's, vw is the input's transition width and vsat the fade near the rails.
    """
    scale: float = 1.0
    vw: float = 0.1
    vsat: float = 0.3
    ratio: float = 1.0


def fit_behavioural_ring(env, run_dir, band, trims, measured, current, shape=None, guess=None):
    """Drive current and fine capacitance of the behavioural ring that give the measured frequencies.

    The pull-down is stronger than the pull-up by the ratio of the transistor ring's rise and fall
    times. 1/f = k (C_fixed + F c_fine) / I: I is scaled to the intercept and c_fine to the
    slope. The loads on the node are not quite linear, so the fit is made twice, the second time
    from the first fit; from a guess (drive and fine capacitance of a fit of a nearby shape) it is
    made once. Its steady load on the regulator is the transistor ring's measured mean current.
    """
    shape = shape or RingShape()
    run_dir.mkdir(parents=True, exist_ok=True)
    low, high = 64, 192
    schedule = [(0, band, low, 0), (2, band, high, 0)]
    slope_target = (1 / measured["f_high"] - 1 / measured["f_low"]) / (high - low)
    intercept_target = 1 / measured["f_low"] - low * slope_target
    ratio = measured["edge_ratio"] * shape.ratio
    drive, fine = guess or (RING_DRIVE * shape.scale, RING_FINE * shape.scale)
    for attempt in range(1 if guess else 2):
        trial = write_ring(run_dir, f"ring_trial{attempt}", drive, ratio, fine, current, shape)
        run = char_run(f"fit_ring{attempt}", schedule, trims, REF_DELAY + T_REF,
                       behavioural=("dco_stage",), fitted_ring=trial, kit_drivers=False)
        data = simulate(env, run_dir, run)
        try:
            f_low, f_high = segment_frequencies(data, run.stop)
        except measure.MeasureError:
            # a first trial shape far from the leaf (half its frequency at ff_hot) leaves one
            # edge in a 5 ns window; its whole steps are enough to scale the next trial
            if attempt or guess:
                raise
            f_low, f_high = whole_step_frequencies(data, run.stop)
        slope_trial = (1 / f_high - 1 / f_low) / (high - low)
        intercept_trial = 1 / f_low - low * slope_trial
        scaled = drive * intercept_trial / intercept_target
        fine = fine * (slope_target / slope_trial) * (scaled / drive)
        drive = scaled
    return write_ring(run_dir, "ring_fitted", drive, ratio, fine, current, shape), drive, fine


def write_ring(run_dir, name, drive, ratio, fine, current, shape=None):
    shape = shape or RingShape()
    text = (BEHAVIOURAL / "dco_stage.spice").read_text()
    values = {"idrive": f"{drive:.6e}", "ratio": f"{ratio:.4f}", "vsat": f"{shape.vsat:.4f}",
              "vw": f"{shape.vw:.4f}", "cbase": f"{RING_BASE * shape.scale:.6e}",
              "ccoarse": f"{RING_COARSE * shape.scale:.6e}", "cfine": f"{fine:.6e}",
              "cdsm": f"{fine / 4:.6e}"}
    parameters = r"^\.param " + " ".join(f"{key}=\\S+" for key in values) + "$"
    replaced, count = re.subn(parameters, ".param " + " ".join(f"{key}={value}" for key, value in
                                                         values.items()),
                              text, flags=re.MULTILINE)
    replaced, loads = re.subn(r"^\.param iavg=\S+", f".param iavg={current / 3:.6e}", replaced,
                              flags=re.MULTILINE)
    if count != 1 or loads != 1:
        raise BenchError("the behavioural ring's parameter lines were not found")
    path = run_dir / f"{name}.spice"
    path.write_text(replaced)
    return path


def check_fine_margin(fine, what):
    """A fine word within FINE_MARGIN codes of a rail leaves the loop no room to track."""
    if not FINE_MARGIN <= fine <= 255 - FINE_MARGIN:
        raise BenchError(f"{what} needs a fine word of {fine:.1f}, within {FINE_MARGIN} codes of "
                         "a rail")


def first_injected(sequence):
    """Index of the first reference edge launched with injection enabled."""
    for number, row in enumerate(sequence):
        if row[2]:
            return number
    raise BenchError("the launch sequence never enables injection")


def place_reference(env, run_dir, run, sequence, target, window):
    """Reference delay that puts the first injected ring edge target after its detector clock.

    Until injection starts the ring runs on its own, so a run of the same deck up to the first
    injected edge shows where that edge falls against its detector clock; the reference is then
    moved by the difference.
    """
    first = first_injected(sequence)
    probe = dataclasses.replace(run, title=f"{run.title}_phase",
                                stop=REF_DELAY + first * T_REF + window)
    data = simulate(env, run_dir, probe)
    refs = measure.crossings(data["time"], data["v(ref)"], env["vdd"] / 2, "rise")
    if refs.size <= first:
        raise BenchError("the phase probe ended before the first injected reference edge")
    offset = edge_offsets(data, refs[first:first + 1], [sequence[first][0]], window)[0]
    delay = REF_DELAY + offset - target
    while delay < REF_DELAY:
        delay += 1 / F_TARGET
    return delay, first


def start_phases(env, run_dir, run):
    """First rising edge of each ring node after 2 ns, and the ring's frequency over one whole
    reference cycle, from a short run of the same deck.

    Until injection starts the ring runs on its own, so its start does not depend on when the
    reference comes, and the first edges fix its phase for the whole run. Over a whole reference
    cycle the ring carries what the loop adds once a cycle (the detectors deciding on its
    nodes, the windows arming the switches), which the static characterisation leaves out; its
    fifteen ring periods give the frequency to a few ppm, which the loop takes up.
    """
    probe = dataclasses.replace(run, title=f"{run.title}_start",
                                stop=REF_DELAY + T_REF + PROBE_TAIL + 1.5e-9)
    data = simulate(env, run_dir, probe)
    starts = []
    for stage in range(3):
        edges = node_edges(data, stage)
        edges = edges[edges > 2e-9]
        if edges.size == 0:
            raise BenchError(f"ring node {stage} has no edge in the start probe")
        starts.append(edges[0])
    refs = measure.crossings(data["time"], data["v(ref)"], env["vdd"] / 2, "rise")
    if refs.size < 2:
        raise BenchError("the start probe holds fewer than two reference edges")
    loaded = ring_frequency(data, refs[0] + PROBE_TAIL, refs[1] + PROBE_TAIL)
    return starts, loaded


def period_slope(measured, low, high):
    """Period added by one fine code, from the periods at two fine codes (linear in C)."""
    return (1 / measured["f_high"] - 1 / measured["f_low"]) / (high - low)


def interpolate_frequency(measured, fine_word, low=64, high=192):
    """Frequency at a fine word, from the periods at two fine codes."""
    return 1 / (1 / measured["f_low"] + (fine_word - low) * period_slope(measured, low, high))


def fine_for_frequency(measured, frequency, low=64, high=192):
    """Fine word that gives a frequency, from the periods at two fine codes."""
    return low + (1 / frequency - 1 / measured["f_low"]) / period_slope(measured, low, high)


def extrapolate_reference(sequence, measured, starts, frequency, target):
    """Crystal source delay for the first injected edge, from the ring's first edges and its frequency.

    Cheaper than a run up to that edge, which the transistor deck makes slow; the ring's drift
    over the first cycles goes into the start error, which the run prints. The detector clock
    follows the buffered reference, which lags the crystal source by the input buffer's delay.
    """
    index = first_injected(sequence)
    stage, code = sequence[index][0], sequence[index][1]
    clock = REF_DELAY + measured["ref_lag"] + index * T_REF + measured["path"][stage] + \
        code * measured["lsb"]
    period = 1 / frequency
    edge = starts[stage] + np.round((clock - starts[stage]) / period) * period
    delay = REF_DELAY + (edge - clock) - target
    while delay < REF_DELAY:
        delay += period
    return delay, index


def plot(settling, transistor, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(3, 2, figsize=(10, 6), sharex="col", sharey="row",
                                gridspec_kw={"width_ratios": [3, 1.4]})
    for column, (result, name) in enumerate(((settling, "settling run, behavioural ring"),
                                             (transistor, "transistor run"))):
        cycles = np.arange(result["cycle_error_ppm"].size)
        frequency = F_TARGET * (1 + result["cycle_error_ppm"] * 1e-6) / 1e6
        axes[0, column].plot(cycles, frequency, marker=".")
        axes[0, column].axhline(F_TARGET / 1e6, color="gray", linewidth=0.8)
        axes[1, column].step(cycles, result["decision"], where="post")
        axes[2, column].plot(cycles, result["fine"], marker=".")
        axes[2, column].set_xlabel("reference cycle")
        axes[0, column].set_title(name, fontsize=10)
        for axis in axes[:, column]:
            axis.axvline(result["first_injected"], color="tab:red", linewidth=0.8)
    axes[0, 0].set_ylabel("DCO, MHz")
    axes[1, 0].set_ylabel("detector")
    axes[1, 0].set_yticks([-1, 1], ["late", "early"])
    axes[2, 0].set_ylabel("fine code")
    settled = settling["cycle_error_ppm"].size
    for axis in axes[:, 0]:
        axis.axvspan(settled - HOLD_CYCLES, settled, color="tab:green", alpha=0.1)
    figure.suptitle(title, fontsize=11)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def includes(env, run_dir, title, behavioural=(), fitted_ring=None):
    """Header and leaf netlists of a deck, for the characterisation benches."""
    run = Run(title, None, 0.0, behavioural=behavioural, fitted_ring=fitted_ring)
    return [f".include {env['header']}"] + leaf_netlists(env, run, run_dir)


def calibrated_trim(characteristic, trim_lsb):
    """Trim that brings the zero-correction point onto the detector's sampling instant.

    The trim delays the injection branch alone, so it moves the zero-correction point by its
    own step against the detector. Once that point meets the sampling instant, an edge there
    is neither moved nor read off balance, so D is nulled; this is where skew calibration
    settles, since an injection then leaves the later decisions unchanged.
    """
    code = 32 - (characteristic["zero_ps"] - characteristic["sampling_ps"]) * 1e-12 / trim_lsb
    return int(np.clip(np.round(code), 0, 63)), bool(code < -0.5 or code > 63.5)


def stage_trims(leaf, trim_lsb, deck=None):
    """Each stage's trim: their mean puts the leaf's zero-correction point on its sampling
    instant, as calibrated_trim does, and each stage moves by its own zero point's offset from
    the three's mean on the deck that the run uses (deck, the leaf's by default).

    Returns the trims and whether any lies beyond the trim's reach.
    """
    deck = deck or leaf
    zeros = np.asarray(deck.get("stage_zero_ps", ()), dtype=float) * 1e-12
    if zeros.shape != (3,) or not np.all(np.isfinite(zeros)):
        raise BenchError("the injection characteristic has no zero point for each stage")
    if not trim_lsb > 0:
        raise BenchError("the trim step is not positive")
    mean = 32 - (leaf["zero_ps"] - leaf["sampling_ps"]) * 1e-12 / trim_lsb
    codes = mean - (zeros - zeros.mean()) / trim_lsb
    railed = bool(np.any((codes < -0.5) | (codes > 63.5)))
    return tuple(int(np.clip(np.round(code), 0, 63)) for code in codes), railed


def checked_stage_trims(leaf, measured, deck=None):
    trims, railed = stage_trims(leaf, measured["trim_lsb"], deck)
    if railed:
        raise BenchError(f"a stage's zero point lies beyond the trim's reach (trims {trims}, "
                         f"{measured['trim_lsb'] * 1e12:.2f} ps a code); calibration would fail "
                         "and injection mode is not available")
    return trims


def checked_trim(characteristic, measured):
    trim, railed = calibrated_trim(characteristic, measured["trim_lsb"])
    if railed:
        raise BenchError(f"D = {characteristic['d_ps']:.1f} ps at trim 32 lies beyond the trim's "
                         f"reach ({measured['trim_lsb'] * 1e12:.2f} ps a code); calibration would "
                         "fail and injection mode is not available")
    return trim


def print_trim(characteristic, measured):
    trim, railed = calibrated_trim(characteristic, measured["trim_lsb"])
    print(f"calibrated_trim = {trim}")
    print(f"calibrated_trim_railed = {int(railed)}")


def stage_balance_text(characteristic):
    """Each stage's own balance point; the rounds are centred on the three stages' common one."""
    return " ".join("unbracketed" if value is None else f"{value:.1f}"
                    for value in injection.stage_balances(characteristic["points"]))


def print_characteristic(characteristic):
    """The injection characteristic on the loop's ring, with corrections of both signs."""
    for key in ("beta", "hold_range_ppm", "d_ps", "zero_ps", "balance_ps", "sampling_ps",
                "correction_max_ps", "correction_min_ps"):
        print(f"{key} = {characteristic[key]:.3f}")
    print(f"injection_misread_points = {characteristic['misread']}")
    print(f"stage_balance_ps = {stage_balance_text(characteristic)}")
    print(f"injection_runs = {characteristic['runs']}")
    print(f"injection_minutes = {characteristic['minutes']:.2f}")
    print("injection_points = " + " ".join(f"{offset:.0f}:{correction:+.1f}:{'E' if early else 'L'}"
                                           for offset, correction, early, _ in
                                           characteristic["points"]))


def bring_up(env, args, trims):
    """One loop run with some leaves behavioural and the presets given, as used to bring it up."""
    run_dir = env["dir"]
    behavioural = tuple(leaf for leaf in args.bring_up.split(",") if leaf)
    unknown = set(behavioural) - set(LEAVES)
    if unknown:
        raise BenchError("no such leaf: " + ", ".join(sorted(unknown)))
    # characterised with the counter as transistors: the characterisation's sources have no
    # counter model
    static = tuple(leaf for leaf in behavioural if leaf != "cntwin")
    band = band_search(env, run_dir, trims, static)
    measured = transistor_characterisation(env, run_dir, band, static)
    check_fine_margin(measured["fine"], f"band {band}")
    window = measured["window"]
    presets = logic_presets(band, measured["fine"], THIRD / measured["lsb"], trims, args.dither,
                            args.integral_shift, aligning=False)
    print(f"preset_band = {band}")
    print(f"preset_fine = {measured['fine']:.3f}")
    vvp = loop_logic(run_dir, "bring_up", presets, "cntwin" in behavioural)
    sequence = launch_sequence(run_dir, presets, HOLD_CYCLES + SETTLE_CYCLES + 6)

    # the ring runs free until injection starts, so a short run places the reference
    delay, first = place_reference(env, run_dir, Run("bring_up", vvp, stop=0.0,
                                                     behavioural=behavioural),
                                   sequence, START_ERROR, window)
    run = Run("bring_up", vvp, stop=delay + (len(sequence) - 1) * T_REF + window + 2e-9,
              ref_delay=delay, behavioural=behavioural)
    result = analyse(simulate(env, run_dir, run), env["vdd"], HOLD_CYCLES, window)
    print(f"start_error_ps = {result['offsets'][first] * 1e12:.1f}")
    print(f"settled_cycle = {result['settled_cycle']}")
    print(f"lock_error_ppm = {abs(result['lock_error_ppm']):.3f}")
    print(f"lock_error_signed_ppm = {result['lock_error_ppm']:.3f}")
    print("offsets_ps = " + " ".join(f"{value * 1e12:.0f}" for value in result["offsets"]))
    print("decisions = " + " ".join(str(value) for value in result["decision"]))


def probe(env, run_dir, run, presets, measured, cycles):
    """The launch sequence, the ring's first edges and its loaded-to-characterised frequency ratio.

    The probe runs before injection starts, where the line's trim bears on nothing that the
    ring sees, so it runs beside the injection characterisation that chooses the trim.
    """
    # the probe's own logic stays in fallback mode, so that nothing is injected within it
    sequence = launch_sequence(run_dir, dict(presets, MODE_RESET=1), cycles, f"{run.title}_order")
    starts, loaded = start_phases(env, run_dir, run)
    return sequence, starts, loaded / interpolate_frequency(measured, presets["FINE_RESET"] / 256)


def started(env, run_dir, run, presets, measured, target, probed):
    """The run with its fine word and reference set for lock at the first injected edge.

    Both runs start with the regulators at their operating point under their loads. The probe
    of the same deck gives the ring's first edges and its frequency over whole reference
    cycles; the fine word is moved by the ratio of that frequency to the characterised one,
    and the crystal source is placed so that the first injected edge comes target after its
    detector clock. Returns that edge's index and the ring's loaded error at the preset word.
    """
    sequence, starts, ratio = probed
    first = first_injected(sequence)
    fine = fine_for_frequency(measured, F_TARGET / ratio)
    check_fine_margin(fine, "the loaded ring")
    presets["FINE_RESET"] = round(fine * 256)
    run.vvp = loop_logic(run_dir, run.title, presets, "cntwin" in run.behavioural)
    run.held = held_codes(presets)
    frequency = interpolate_frequency(measured, presets["FINE_RESET"] / 256) * ratio
    delay, _ = extrapolate_reference(sequence, measured, starts, frequency, target)
    run.ref_delay = delay
    return first, (ratio - 1) * 1e6


def settling_run(run_dir, presets, fitted, state):
    return Run("settling", loop_logic(run_dir, "settling", presets, True), stop=0.0,
               behavioural=("dco_stage", "cntwin"), fitted_ring=fitted, kit_drivers=False,
               state=state)


def transistor_run(run_dir, presets, state):
    return Run("transistor", loop_logic(run_dir, "transistor", presets, False), stop=0.0,
               state=state, held=held_codes(presets))


# codes that nothing in an injection-mode run writes: the band (a hop needs a fine word at its
# rail) and the trims (skew calibration runs in fallback mode)
HELD_CODES = (("coarse", 5, "C", "COARSE_RESET"), ("trim0", 6, "TRIM0", "TRIM0_RESET"),
              ("trim1", 6, "TRIM1", "TRIM1_RESET"), ("trim2", 6, "TRIM2", "TRIM2_RESET"))


def held_codes(presets):
    return tuple((pin, presets[key]) for _, _, pin, key in HELD_CODES)


def check_held(data, run, vdd):
    """The logic's own outputs for the held codes stay at the levels the deck holds, from the
    first reference edge to the end; a code that moved would have reached no switch."""
    held = dict(run.held)
    instants = np.linspace(run.ref_delay, data["time"][-1], 400)
    for name, width, pin, _ in HELD_CODES:
        if pin not in held:
            continue
        values = word(data, f"a_{name}", width, instants, vdd)
        if np.any(values != held[pin]):
            moved = sorted(set(int(value) for value in values) - {held[pin]})
            raise BenchError(f"the logic moved {name} from {held[pin]} to {moved} during the run, "
                             "where the deck holds it")


def settling(env, run_dir, run, presets, measured, target, probed):
    """Settling run: behavioural ring and counter, from the presets and a 50 ps phase error."""
    window = measured["window"]
    first, loaded_ppm = started(env, run_dir, run, presets, measured, target, probed)
    run.stop = run.ref_delay + SETTLING_SEQUENCE * T_REF + window + 2e-9
    data = simulate(env, run_dir, run)
    result = analyse(data, env["vdd"], HOLD_CYCLES, window)
    if result["first_injected"] != first:
        raise BenchError("the settling run injected first at another edge than expected")
    result["pattern_edges"], result["pattern_bounds"] = pattern_edges(
        data, result["boundaries"], HOLD_CYCLES)
    result["loaded_ppm"] = loaded_ppm
    result["preset_fine"] = presets["FINE_RESET"] / 256
    return result, first


def transistor(env, run_dir, run, presets, measured, target, probed):
    """Transistor run: every block transistors, started settled and in lock, ten cycles."""
    window = measured["window"]
    first, loaded_ppm = started(env, run_dir, run, presets, measured, target, probed)
    run.stop = run.ref_delay + (first + TRANSISTOR_CYCLES) * T_REF + window + 2e-9
    data = simulate(env, run_dir, run)
    check_held(data, run, env["vdd"])
    result = analyse(data, env["vdd"], TRANSISTOR_CYCLES - 1, window)
    if result["first_injected"] != first:
        raise BenchError("the transistor run injected first at another edge than expected")
    result["loaded_ppm"] = loaded_ppm
    result["preset_fine"] = presets["FINE_RESET"] / 256
    result["strength"], _, _ = injection_response(data, result, window)
    result["split"] = decision_split(result)
    result["count_errors"] = count_check(data, env["vdd"], result)
    result["transistors"] = count_transistors(env, run_dir, run)
    return result, first


# The behavioural ring's first shape and the Jacobian of beta and D (ps) against ln(scale) and
# ln(ratio), from trial shapes at tt. Neither the scale nor vw moved the zero-correction point
# (165 to 167 ps after the detector clock against the leaf's 145 ps); the ratio did, from 154 ps
# at a ratio of 1.0 to 173 ps at 3.2, beta with it from 0.45 to 0.61. At a scale of 1.58, vw
# 0.5 and a ratio of 1.0 the ring gave beta 0.452 and D +41 ps; the first shape is the linear
# prediction of the leaf's 0.575 and +31.2 ps from there.
FIRST_SHAPE = RingShape(scale=1.04, vw=0.5, vsat=0.3, ratio=0.458)
FIT_JACOBIAN = np.array([[-0.29, 0.14], [26.0, 66.0]])
# each further shape costs one more injection characteristic on the settling run's critical
# path, and with these knobs the Newton steps have not brought D within tolerance at tt
FIT_POINTS = 1


class RingFit:
    """The behavioural ring's scale and edge shape fitted to the leaf's injection characteristic.

    Each point fits the ring's drive and fine capacitance to the transistor ring's frequency,
    then characterises its injection; the next point is a Newton step on beta and D, whose
    Jacobian is corrected by each step taken (Broyden).
    """

    def __init__(self, env, run_dir, band, trims, measured, current, state,
                 workers=FITTED_WORKERS, points=FIT_POINTS):
        self.env, self.run_dir, self.band, self.trims = env, run_dir, band, trims
        self.limit = points
        self.measured, self.current, self.state, self.workers = measured, current, state, workers
        self.shape = FIRST_SHAPE
        self.jacobian = FIT_JACOBIAN.copy()
        self.points = []
        self.path = None
        self.fitted = None
        self.rounds = None

    def fit(self):
        """The present shape's drive and fine capacitance, fitted to the leaf's frequencies.

        It needs nothing of the leaf's injection, so it runs beside the leaf's characterisation.
        """
        folder = self.run_dir / f"ring{len(self.points)}"
        guess = None
        if self.points:
            last = self.points[-1]
            grown = self.shape.scale / last["shape"].scale
            guess = (last["drive"] * grown, last["fine"] * grown)
        self.fitted = (folder,) + fit_behavioural_ring(self.env, folder, self.band, self.trims,
                                                       self.measured, self.current, self.shape,
                                                       guess)

    def start(self):
        """The present shape's injection characterisation up to its probe, its frequency fit
        first if not made. The probe needs nothing of the leaf's injection."""
        if self.fitted is None:
            self.fit()
        folder, path, drive, fine = self.fitted
        self.fitted = None
        lines = includes(self.env, folder, "injection_fitted", ("dco_stage",), path) + \
            supplies.initial_conditions(self.state, "xcore.")
        self.arguments = (folder / "injection", lines, self.env["vdd"], self.band,
                          self.measured["fine"], (32, 32, 32), self.workers)
        self.pending = {"shape": self.shape, "drive": drive, "fine": fine, "path": path}
        self.rounds = injection.Characterisation(*self.arguments, "fitted")
        self.rounds.probe()
        self.around = None

    def whole(self, error):
        print(f"ring fit point {len(self.points)}: the fine sweep alone failed ({error}); "
              "the whole sweep follows", file=sys.stderr)
        self.rounds = injection.Characterisation(*self.arguments, "fitted_whole")
        self.rounds.probe()
        self.around = None

    def stages(self, around=None):
        """Each stage's zero point on the present shape, in ps, its sweep centred on around (the
        strength, zero point and balance point in seconds); a fine sweep that fails is
        followed by the whole sweep."""
        self.around = around
        try:
            return self.rounds.stages(around)
        except injection.InjectionError as error:
            if around is None:
                raise
            self.whole(error)
            return self.rounds.stages()

    def finish(self):
        """The present shape's characteristic, taken as the fit's next point."""
        try:
            characteristic = self.rounds.finish()
        except injection.InjectionError as error:
            if self.around is None:
                raise
            self.whole(error)
            self.rounds.stages()
            characteristic = self.rounds.finish()
        pending = self.pending
        self.points.append({"shape": pending["shape"], "characteristic": characteristic,
                            "drive": pending["drive"], "fine": pending["fine"]})
        self.path = pending["path"]
        self.rounds = None
        return characteristic

    def step(self, around=None):
        self.start()
        self.stages(around)
        return self.finish()

    def to(self, leaf):
        """Steps until beta and D hold their tolerance or the points run out.

        The first shape's sweep is centred on the leaf's points: the fitted ring's lie within
        the fine sweep's reach of them (zero points 10 to 13 ps apart, balance points 20 to
        35 ps, at tt and ss_cold), so the coarse sweep is not run. A first shape whose rounds a
        bench has begun is finished.
        """
        trim_lsb = self.measured["trim_lsb"]
        target = np.array([leaf["beta"], leaf["d_ps"]])
        if self.rounds is not None:
            self.finish()
        elif not self.points:
            self.step(around=leaf_points(leaf))
        while True:
            characteristic = self.points[-1]["characteristic"]
            _, _, held = fit_differences(characteristic, leaf, trim_lsb)
            if held or len(self.points) >= self.limit:
                return characteristic, held
            if len(self.points) >= 2:
                before, after = self.points[-2], self.points[-1]
                self.jacobian = broyden(self.jacobian, shape_move(before["shape"], after["shape"]),
                                        figures(after["characteristic"]) -
                                        figures(before["characteristic"]))
            self.shape = newton_shape(self.shape, self.jacobian,
                                      figures(characteristic), target)
            # the fine sweep alone, around where the step should put both points
            shift = leaf["d_ps"] - characteristic["d_ps"]
            self.step(around=(leaf["beta"], (characteristic["zero_ps"] + shift / 2) * 1e-12,
                              (characteristic["balance_ps"] - shift / 2) * 1e-12))


def leaf_points(leaf):
    """The leaf's strength, zero point and balance point in seconds, which a fitted ring's
    sweep is centred on."""
    return leaf["beta"], leaf["zero_ps"] * 1e-12, leaf["balance_ps"] * 1e-12


def figures(characteristic):
    return np.array([characteristic["beta"], characteristic["d_ps"]])


def shape_move(before, after):
    """A step between two shapes in the fit's coordinates, ln(scale) and ln(ratio)."""
    return np.array([np.log(after.scale / before.scale), np.log(after.ratio / before.ratio)])


def broyden(jacobian, move, change):
    """The Jacobian corrected so that it maps the step taken onto the change it made."""
    move = np.asarray(move, dtype=float)
    if not move @ move > 0:
        return jacobian
    return jacobian + np.outer(np.asarray(change) - jacobian @ move, move) / (move @ move)


def newton_shape(shape, jacobian, now, target):
    """The shape whose beta and D the Jacobian predicts on target, within one step's reach.

    No step goes beyond a factor of 1.6 in scale or 1.5 in ratio.
    """
    try:
        move = np.linalg.solve(jacobian, np.asarray(target, dtype=float) - np.asarray(now))
    except np.linalg.LinAlgError:
        raise BenchError("the fit's Jacobian is singular, so no step can be taken") from None
    if not np.all(np.isfinite(move)):
        raise BenchError("the fit's step is not a number")
    move = np.clip(move, [-0.47, -0.4], [0.47, 0.4])
    return dataclasses.replace(shape, scale=shape.scale * float(np.exp(move[0])),
                               ratio=shape.ratio * float(np.exp(move[1])))


def print_fit(ring_fit, fitted, leaf, measured):
    """The fitted ring's injection beside the leaf's, and each point of the fit."""
    beta_difference, d_difference, held = fit_differences(fitted, leaf, measured["trim_lsb"])
    for index, point in enumerate(ring_fit.points):
        shape, characteristic = point["shape"], point["characteristic"]
        print(f"fit_point_{index} = scale {shape.scale:.4f} ratio {shape.ratio:.4f}"
              f" vw {shape.vw:.4f} vsat {shape.vsat:.3f}"
              f" beta {characteristic['beta']:.3f} d_ps {characteristic['d_ps']:.2f}"
              f" drive_ua {point['drive'] * 1e6:.1f} fine_af {point['fine'] * 1e18:.2f}")
    print(f"fitted_beta = {fitted['beta']:.3f}")
    print(f"leaf_beta = {leaf['beta']:.3f}")
    print(f"fitted_beta_difference = {beta_difference:+.3f}")
    print(f"fitted_d_ps = {fitted['d_ps']:.2f}")
    print(f"leaf_d_ps = {leaf['d_ps']:.2f}")
    print(f"fitted_d_difference_ps = {d_difference:+.2f}")
    print(f"fitted_sampling_ps = {fitted['sampling_ps']:.2f}")
    print(f"fitted_stage_balance_ps = {stage_balance_text(fitted)}")
    print(f"fitted_trim = {calibrated_trim(fitted, measured['trim_lsb'])[0]}")
    print(f"ring_fit_held = {int(held)}")
    shape = ring_fit.points[-1]["shape"]
    print(f"ring_scale = {shape.scale:.4f}")
    print(f"ring_vw_v = {shape.vw:.4f}")
    print(f"ring_ratio_share = {shape.ratio:.4f}")
    print(f"ring_drive_ua = {ring_fit.points[-1]['drive'] * 1e6:.1f}")
    print(f"ring_edge_ratio = {measured['edge_ratio']:.3f}")
    print(f"ring_fine_af = {ring_fit.points[-1]['fine'] * 1e18:.2f}")


def print_settling(settled, first, fitted, trims, measured):
    """The settling run's start, lock error, balance and the pattern of its last cycles."""
    print(f"settling_loaded_error_ppm = {settled['loaded_ppm']:.1f}")
    print(f"settling_preset_fine = {settled['preset_fine']:.3f}")
    print(f"settling_start_error_ps = "
          f"{(settled['offsets'][first] - fitted['sampling_ps'] * 1e-12) * 1e12:.1f}")
    print(f"settling_first_injected_edge = {first}")
    print(f"settling_settled_cycle = {settled['settled_cycle']}")
    print(f"settling_cycles = {settled['cycle_error_ppm'].size}")
    print(f"lock_error_signed_ppm = {settled['lock_error_ppm']:.3f}")

    early_share, fine_motion = decision_motion(settled["decision"], settled["fine"], HOLD_CYCLES)
    print(f"early_share = {early_share:.3f}")
    print(f"fine_motion = {fine_motion:+.5f}")
    print(f"settling_fine_first = {settled['fine'][first]:.3f}")
    print(f"settling_fine_last = {settled['fine'][-1]:.3f}")
    signs = both_signs(settled["decision"], first)
    print(f"decisions_both_signs = {int(signs)}")
    kick, distance = balance_distance(fitted, trims, measured["trim_lsb"], measured,
                                      1 + settled["loaded_ppm"] * 1e-6, settled["fine"][-1])
    print(f"residual_offset_ps = "
          f"{residual_offset(fitted, trims, measured['trim_lsb']) * 1e12:+.2f}")
    print(f"balance_kick_ps = {kick * 1e12:+.3f}")
    print(f"balance_distance_codes = {distance:+.3f}")

    result = pattern.measure(settled["pattern_edges"], settled["pattern_bounds"], F_TARGET)
    print(f"pattern_ps = {result.amplitude_ps:.3f}")
    print(f"pattern_spur_dbc = {result.spur_dbc:.2f}")
    print(f"pattern_line_mhz = {result.line_hz / 1e6:.3f}")
    print("pattern_shape_ps = " + " ".join(f"{value:+.2f}" for value in result.shape_ps))
    print(f"pattern_rest_rms_ps = {result.rest_rms_ps:.3f}")


def stage_of(path, run_dir):
    """The bench stage that a deck belongs to, from its place and name."""
    relative = Path(path).relative_to(run_dir)
    name = relative.stem
    if relative.parts[0] == "supplies":
        return "regulator_state"
    if name == "char_bands":
        return "band"
    if name == "char_fine":
        return "characterisation"
    if name.startswith("fit_ring"):
        return "ring_fit"
    if any(part.startswith("injection") for part in relative.parts[:-1]):
        return "injection_characteristics"
    if name.endswith("_start"):
        return "probes"
    if name in ("settling", "transistor"):
        return f"{name}_run"
    raise BenchError(f"no stage for the deck {relative}")


STAGE_ORDER = ["regulator_state", "band", "characterisation", "injection_characteristics",
               "ring_fit", "probes", "settling_run", "transistor_run"]


def stage_times(runs, run_dir):
    """Wall time from the first start to the last end, and processor minutes, of each stage."""
    table = {}
    for path, started, seconds, processor in runs:
        stage = stage_of(path, run_dir)
        first, last, core = table.get(stage, (started, started + seconds, 0.0))
        table[stage] = (min(first, started), max(last, started + seconds), core + processor)
    return {stage: ((last - first) / 60, core / 60) for stage, (first, last, core) in table.items()}


def print_stage_times():
    run_dir = environment()["dir"]
    times = stage_times(decks.RUNS, run_dir)
    for stage in STAGE_ORDER:
        if stage in times:
            wall, core = times[stage]
            print(f"{stage}_wall_minutes = {wall:.2f}")
            print(f"{stage}_core_minutes = {core:.2f}")
    print(f"simulation_core_minutes = {sum(core for _, core in times.values()):.2f}")
    if decks.RUNS:
        first = min(run[1] for run in decks.RUNS)
        last = max(run[1] + run[2] for run in decks.RUNS)
        print(f"simulation_wall_minutes = {(last - first) / 60:.2f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--trims", default="32,32,32")
    parser.add_argument("--dither", type=int, default=DITHER_REGISTER)
    parser.add_argument("--integral-shift", type=int, default=LOOP_GAIN_REGISTER & 0xf,
                        help="integral step of 2^-k fine LSB a reference cycle")
    parser.add_argument("--bring-up", help="leaves behavioural, comma-separated: one direct run, "
                        "as used to bring the loop up")
    parser.add_argument("--fit-points", type=int, default=FIT_POINTS,
                        help="shapes of the behavioural ring tried before its fit is judged; "
                        "each after the first costs about 8 minutes")
    parser.add_argument("--model", action="store_true",
                        help="stop after the block characterisation that the model takes")
    args = parser.parse_args()

    env = environment()
    started_at = time.time()
    if args.bring_up is not None:
        env["dir"].mkdir(parents=True, exist_ok=True)
        bring_up(env, args, [int(value) for value in args.trims.split(",")])
        return
    run_dir = env["dir"]
    run_dir.mkdir(parents=True, exist_ok=True)
    vdd = env["vdd"]
    trims = [int(value) for value in args.trims.split(",")]

    # the regulators at their operating point under the running ring: the ring moves 0.3 to
    # 0.5 % for 2 mV of its regulator, so the band is searched from a middle band's state and
    # the fine word is taken from the chosen band's
    (run_dir / "supplies").mkdir(exist_ok=True)

    supply_includes = includes(env, run_dir, "supplies")

    def settle(band, edges=2):
        loads = supplies.regulator_loads(run_dir / "supplies", supply_includes, vdd, band, 128,
                                         edges)
        state = supplies.settled_state(run_dir / "supplies", supply_includes, vdd, *loads)
        return loads, state, tuple(supplies.initial_conditions(state, "xana.xcore."))

    # the band search needs the regulators only near their state: one reference edge gives a
    # path current under 1 % above that of two, at tt
    _, _, search_state = settle(SEARCH_STATE_BAND, edges=1)
    band = band_search(env, run_dir, trims, state=search_state)
    loads, state, loop_state = settle(band)
    measured = transistor_characterisation(env, run_dir, band, state=loop_state)
    # a fine word at its rail takes the next band, as the sequencer's band hop does
    if not FINE_MARGIN <= measured["fine"] <= 255 - FINE_MARGIN:
        step = -1 if measured["fine"] < FINE_MARGIN else 1
        print(f"fine word {measured['fine']:.1f} in band {band}: band {band + step} taken")
        band += step
        if not 0 <= band <= 31:
            raise BenchError("762.5 MHz lies outside the coarse range")
        loads, state, loop_state = settle(band)
        measured = transistor_characterisation(env, run_dir, band, state=loop_state)
        check_fine_margin(measured["fine"], f"band {band}")
    current = loads[0]
    print(f"ring_current_ma = {current * 1e3:.4f}")
    print(f"reference_path_current_ma = {loads[1] * 1e3:.4f}")
    print(f"vreg_o_settled_v = {state['vreg_o']:.4f}")
    print(f"vreg_r_settled_v = {state['vreg_r']:.4f}")
    print(f"ref_lag_ps = {measured['ref_lag'] * 1e12:.1f}")
    gain = THIRD / measured["lsb"]
    window = measured["window"]
    print(f"preset_band = {band}")
    print(f"preset_fine = {measured['fine']:.3f}")
    print(f"preset_gain = {gain:.2f}")
    print(f"trim_lsb_ps = {measured['trim_lsb'] * 1e12:.3f}")
    print(f"window_ns = {window * 1e9:.3f}")

    def injection_on(name, lines, workers):
        return injection.characterise(
            run_dir / f"injection_{name}", lines + supplies.initial_conditions(state, "xcore."),
            vdd, band, measured["fine"], (32, 32, 32), workers, name)

    if args.model:
        characteristic = injection_on("transistor", includes(env, run_dir, "injection"), 4)
        print_characteristic(characteristic)
        print_trim(characteristic, measured)
        return

    # Both runs start from the trim that calibration reaches on the transistor ring. The
    # behavioural ring is fitted to that ring's frequencies beside the transistor ring's
    # injection characterisation, and the probes of its own characterisation and of both runs
    # come beside it too, since before injection starts the line's trim bears on nothing the
    # ring sees. The fitted ring's stage zero points, from the round that follows, set the
    # settling run's stage trims; its round about the balance point runs beside both runs.
    def presets_with(values, injection_mode=True):
        return logic_presets(band, measured["fine"], gain, values, args.dither,
                             args.integral_shift, injection_mode=injection_mode)

    probe_presets = presets_with((START_PROBE_TRIM,) * 3, injection_mode=False)
    ring_fit = RingFit(env, run_dir, band, trims, measured, current, state,
                       points=args.fit_points)

    def settling_start(path):
        run = settling_run(run_dir, probe_presets, path, loop_state)
        return run, probe(env, run_dir, run, probe_presets, measured, SETTLING_SEQUENCE)

    def fitted_start():
        ring_fit.start()
        return settling_start(ring_fit.pending["path"])

    # a single shape is the one that the settling run takes, so that run starts once its stage
    # zero points are known; further shapes are all tried first
    early_start = args.fit_points == 1
    # beside the leaf's two runs at a time, one chain: the transistor run's probe, which that
    # run needs first, then the ring fit and the fitted ring's and settling run's probes
    with ThreadPoolExecutor(4) as pool, ThreadPoolExecutor(1) as chain:
        leaf_job = pool.submit(injection_on, "transistor", includes(env, run_dir, "injection"),
                               LEAF_WORKERS)
        transistor_deck = transistor_run(run_dir, probe_presets, loop_state)
        probe_job = chain.submit(probe, env, run_dir, transistor_deck, probe_presets, measured,
                                 TRANSISTOR_SEQUENCE)
        fit_job = chain.submit(fitted_start if early_start else ring_fit.fit)
        characteristic = leaf_job.result()
        checked_trim(characteristic, measured)
        leaf_trims = checked_stage_trims(characteristic, measured)
        presets = presets_with(leaf_trims)
        # started in lock: the first injected edge on the detector's sampling instant
        transistor_job = pool.submit(transistor, env, run_dir, transistor_deck, dict(presets),
                                     measured, characteristic["sampling_ps"] * 1e-12,
                                     probe_job.result())
        started_run = fit_job.result()
        if early_start:
            zeros = ring_fit.stages(leaf_points(characteristic))
            settling_trims = checked_stage_trims(characteristic, measured,
                                                 {"stage_zero_ps": zeros})
            # a 50 ps phase error against the sampling instant that the fitted ring's rounds
            # so far give
            target = ring_fit.rounds.sampling_ps() * 1e-12 + START_ERROR
            settling_job = pool.submit(settling, env, run_dir, started_run[0],
                                       presets_with(settling_trims), measured, target,
                                       started_run[1])
        # a ring outside its tolerance still runs, so that its figures are seen, but the bench
        # then fails and gives no lock error
        fitted_characteristic, held = ring_fit.to(characteristic)
        if not early_start:
            settling_trims = checked_stage_trims(characteristic, measured, fitted_characteristic)
            run, probed = settling_start(ring_fit.path)
            target = fitted_characteristic["sampling_ps"] * 1e-12 + START_ERROR
            settling_job = pool.submit(settling, env, run_dir, run, presets_with(settling_trims),
                                       measured, target, probed)
        settled, first = settling_job.result()
        locked, transistor_first = transistor_job.result()

    print_characteristic(characteristic)
    print_trim(characteristic, measured)
    print(f"loop_gain_register = 0x{presets['LOOP_GAIN_RESET']:03x}")
    print(f"integral_step_codes = {2.0 ** -(presets['LOOP_GAIN_RESET'] & 0xf):.6f}")
    print(f"dither_register = {presets['DITHER_RESET']}")
    print(f"dtc_gain_register = {presets['DTC_GAIN_RESET']}")
    print_fit(ring_fit, fitted_characteristic, characteristic, measured)
    for name, table, stage_trim in (("leaf", characteristic, leaf_trims),
                                    ("fitted", fitted_characteristic, settling_trims)):
        print(f"{name}_stage_zero_ps = " + " ".join(f"{value:.2f}"
                                                    for value in table["stage_zero_ps"]))
        print(f"{name}_stage_trims = " + " ".join(str(value) for value in stage_trim))
    for stage in range(3):
        print(f"transistor_trim{stage} = {leaf_trims[stage]}")
        print(f"settling_trim{stage} = {settling_trims[stage]}")

    balance = characteristic["sampling_ps"] * 1e-12
    print(f"transistor_loaded_error_ppm = {locked['loaded_ppm']:.1f}")
    print(f"transistor_preset_fine = {locked['preset_fine']:.3f}")
    print(f"transistor_start_error_ps = "
          f"{(locked['offsets'][transistor_first] - balance) * 1e12:.1f}")
    print(f"transistor_first_injected_edge = {transistor_first}")
    print(f"transistor_count_errors = {locked['count_errors']}")
    print(f"transistor_counted_cycles = {TRANSISTOR_CYCLES}")
    print(f"transistor_injection_strength = {locked['strength']:.3f}")
    decisions = locked["decision"][transistor_first:]
    print(f"transistor_early_decisions = {int(np.count_nonzero(decisions > 0))}")
    print(f"transistor_late_decisions = {int(np.count_nonzero(decisions < 0))}")
    if locked["split"] is not None:
        print(f"transistor_decision_split_ps = {locked['split'] * 1e12:.1f}")
    print(f"transistor_drift_ppm = {locked['lock_error_ppm']:.3f}")
    print(f"transistors = {locked['transistors']}")
    print(f"power_mw = {locked['power_mw']:.3f}")
    share = locked["strength"] / characteristic["beta"]
    print(f"transistor_strength_share = {share:.3f}")

    plot(settled, locked, run_dir / "lock_transient.png",
         f"casinj closed loop at {env['corner']}, N = {FCW}, injection mode")
    print_settling(settled, first, fitted_characteristic, settling_trims, measured)

    print_stage_times()
    print(f"bench_wall_minutes = {(time.time() - started_at) / 60:.2f}")

    # a fit outside its tolerance is printed as ring_fit_held = 0 and stays an open item; the
    # lock figure keeps its definition, which rests on the transistor run's checks
    if not held:
        print("the behavioural ring's injection is not the leaf's within its tolerance (beta "
              "within 0.05, D within one trim code)", file=sys.stderr)

    # the settling run's figure stands only where the transistor run shows the right count and
    # a correction of the right sign; the row bounds the error's size, its sign is above. A
    # correction is one that acts with at least a share of the characterised strength: a fitted
    # strength near zero with a constant shift on every edge is no correction
    if locked["count_errors"] or share < STRENGTH_SHARE:
        print("lock_error_ppm not given: the transistor run does not show the right count and a "
              f"correction of the right sign (at least {STRENGTH_SHARE} of beta)", file=sys.stderr)
    else:
        print(f"lock_error_ppm = {abs(settled['lock_error_ppm']):.3f}")



if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, decks.DeckError, pattern.PatternError,
            subprocess.CalledProcessError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
