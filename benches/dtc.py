#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

CODES = 512
THIRD_700MHZ_PS = 476.0
THIRD_CHANNEL_PS = 437.2
VREG = 1.5
VREG_SERIES_OHM = 10
LOAD_FF = 50
PERIOD_NS = 20.0
STEP_PS = 10
SETTLE_CODES = [0, 511, 0, 256, 255, 511, 256, 0]
# codes swept past the fit's predicted end
FIT_MARGIN = 2
# each code's transient starts from its own operating point, so a sweep can split into ngspice
# runs side by side, each over every third code, with the same delays. The first sweep, which
# every run makes, stays whole, so that the many runs of a mismatch set each hold one process;
# a further sweep comes only where the fit reaches past the codes that the full-scale step
# predicts, as a DTC whose steps are far from even does, and it splits
SWEEP_PARTS = 3


def deck_head(header, netlist, vdd, title):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    cells = f"{pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    code_pins = " ".join(f"code{k}" for k in reversed(range(9)))
    return f"""{title}
.include {header}
.include {netlist}
.include {cells}
.option method=trap

vdd vdd 0 {vdd}
vreg vsource 0 {VREG}
rreg vsource vregr {VREG_SERIES_OHM}
xin ref 0 0 vdd vdd in sky130_fd_sc_hd__buf_2
xdut vregr 0 in out {code_pins} dtc
cload out 0 {LOAD_FF}f
"""


def code_buffers(sources):
    return "".join(f"{sources[k]}\nxcode{k} c{k} 0 0 vdd vdd code{k} sky130_fd_sc_hd__buf_2\n"
                   for k in range(9))


def sweep_deck(header, netlist, vdd, codes, step_ps=STEP_PS):
    # one short transient a code from its own operating point: IN low, top precharged. each run
    # stops at the first time step past the output's crossing, the last point that its measure reads
    text = deck_head(header, netlist, vdd, "* dtc delay at every code")
    # the edge starts at once, since the quiet time before it only adds time steps
    text += f"vref ref 0 pulse(0 {vdd} 0 200p 200p 9.8n {PERIOD_NS}n)\n"
    text += code_buffers([f"vcode{k} c{k} 0 0" for k in range(9)])
    text += ".control\nset num_threads=1\nsave v(in) v(out)\n"
    for code in codes:
        for k in range(9):
            text += f"alter vcode{k} dc={vdd if (code >> k) & 1 else 0}\n"
        text += (f"destroy all\ndelete all\nstop when v(out) > {VREG / 2}\n"
                 f"tran {step_ps}p {PERIOD_NS / 2}n 0 {step_ps}p\n"
                 f"meas tran d{code} trig v(in) val={vdd / 2} rise=1 targ v(out) val={VREG / 2} rise=1\n"
                 f"echo delay {code} $&d{code}\n")
    text += "quit\n.endc\n.end\n"
    return text


def settle_deck(header, netlist, vdd):
    # codes move on each falling edge of the reference, 10 ns before the edge that uses them
    text = deck_head(header, netlist, vdd, "* dtc settling after code steps")
    cycles = len(SETTLE_CODES)
    rise = 0.1
    text += f"vref ref 0 pulse(0 {vdd} {rise}n 200p 200p 9.8n {PERIOD_NS}n)\n"
    sources = []
    for k in range(9):
        points = [f"0 {vdd if (SETTLE_CODES[0] >> k) & 1 else 0}"]
        for cycle in range(1, cycles):
            level = vdd if (SETTLE_CODES[cycle] >> k) & 1 else 0
            old = vdd if (SETTLE_CODES[cycle - 1] >> k) & 1 else 0
            fall = (cycle - 1) * PERIOD_NS + rise + PERIOD_NS / 2
            points.append(f"{fall:.3f}n {old} {fall + 0.2:.3f}n {level}")
        sources.append(f"vcode{k} c{k} 0 pwl({' '.join(points)})")
    text += code_buffers(sources)
    text += ".control\nset num_threads=1\nsave v(in) v(out) i(vreg)\n"
    text += f"tran 1p {cycles * PERIOD_NS}n 0 {STEP_PS}p\n"
    for cycle in range(cycles):
        text += (f"meas tran s{cycle} trig v(in) val={vdd / 2} rise={cycle + 1} "
                 f"targ v(out) val={VREG / 2} rise={cycle + 1}\n"
                 f"echo settle {cycle} $&s{cycle}\n")
    # the first cycle starts from code 0's operating point, as its run in the sweep would: it gives
    # code 0's delay and its output edge
    text += (f"meas tran edge trig v(out) val={0.2 * VREG} rise=1 targ v(out) val={0.8 * VREG} rise=1\n"
             "echo edge 0 $&edge\n")
    last = (cycles - 1) * PERIOD_NS
    text += (f"meas tran iavg avg i(vreg) from={last}n to={last + PERIOD_NS}n\n"
             f"echo supply $&iavg\n")
    text += "quit\n.endc\n.end\n"
    return text


def run(folder, name, text):
    with open(os.path.join(folder, name + ".sp"), "w") as deck:
        deck.write(text)
    with open(os.path.join(folder, name + ".log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, capture_output=True,
                                text=True)
        log.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {name}.sp (exit {result.returncode})")
    # control-block errors leave the exit code at 0
    error = re.search(r"^.*(\berror\b|timestep too small|aborted|not available|no such).*$",
                      result.stdout + result.stderr, re.M | re.I)
    if error:
        raise RuntimeError(f"{name}.sp: {error.group(0).strip()}")
    return result.stdout


def sweep_parts(codes, parts=SWEEP_PARTS):
    """The codes dealt out in turn to at most parts runs, none of them empty."""
    return [part for part in (list(codes)[index::parts] for index in range(parts)) if part]


def sweep(header, netlist, vdd, folder, name, codes, parts=1):
    """Delays in ps of the codes, from parts runs side by side, in the order of codes."""
    parts = sweep_parts(codes, parts)
    names = [name] if len(parts) == 1 else [f"{name}_{index}" for index in range(len(parts))]
    with ThreadPoolExecutor(len(parts)) as pool:
        outputs = list(pool.map(lambda job: run(folder, job[0], sweep_deck(header, netlist, vdd,
                                                                            job[1])),
                                zip(names, parts)))
    found = {}
    for part, output in zip(parts, outputs):
        found.update(zip(part, parse_codes(output, "delay", part) * 1e12))
    return np.array([found[code] for code in codes])


def parse_codes(output, label, codes):
    return parse(output, label, len(codes), codes)


def parse(output, label, count, wanted=None):
    values = {}
    for index, value in re.findall(rf"^{label}\s+(\d+)\s+(\S+)\s*$", output, re.M):
        try:
            values[int(index)] = float(value)
        except ValueError:
            raise RuntimeError(f"{label} {index} unreadable: {value}")
    wanted = range(count) if wanted is None else wanted
    missing = [index for index in wanted if index not in values]
    if missing:
        raise RuntimeError(f"{label}: {len(missing)} measures missing, first {missing[0]}")
    result = np.array([values[index] for index in wanted])
    if not np.all(np.isfinite(result)) or np.any(result <= 0):
        raise RuntimeError(f"{label}: a measure is not a positive number")
    return result


class MoreCodes(Exception):
    # the fit reached codes not yet simulated
    def __init__(self, upto):
        super().__init__(f"fit needs codes up to {upto}")
        self.upto = upto


def gain_fit(delay_ps, third_ps=THIRD_700MHZ_PS, start=None):
    # least-squares line over the codes in a third, refitted until the third's end code settles.
    # start=None begins from every code; a start code lets the codes past the third stay unsimulated
    # (nan), which gives the same end code, since the end moves by far less than a code per code
    codes = np.arange(len(delay_ps))
    last = len(delay_ps) - 1 if start is None else start
    seen = set()
    for _ in range(50):
        if not np.all(np.isfinite(delay_ps[:last + 1])):
            raise MoreCodes(last)
        slope, offset = np.polyfit(codes[:last + 1], delay_ps[:last + 1], 1)
        if slope <= 0:
            raise RuntimeError("delay does not rise with the code")
        nearest = min(len(delay_ps) - 1, int(round(third_ps / slope)))
        if nearest == last:
            break
        # a third that falls half-way between two codes can make the fit alternate between them;
        # from a start code, that case takes the path from every code
        if nearest in seen:
            if start is not None:
                raise MoreCodes(len(delay_ps) - 1)
            break
        seen.add(last)
        last = nearest
    else:
        raise RuntimeError("gain fit does not settle")
    error = delay_ps[:last + 1] - (offset + slope * codes[:last + 1])
    return slope, last, float(np.max(np.abs(error)))


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.path.abspath(os.environ["SIGNOFF_NETLIST"])
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as problem:
        print(f"dtc bench: bad environment ({problem})", file=sys.stderr)
        return 2
    header = os.path.abspath(header)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as init:
        init.write("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")

    try:
        settle_output = run(folder, "settle", settle_deck(header, netlist, vdd))
        stepped = parse(settle_output, "settle", len(SETTLE_CODES)) * 1e12
        edge = parse(settle_output, "edge", 1)[0] * 1e12
        supply = re.search(r"^supply\s+(\S+)\s*$", settle_output, re.M)
        if not supply:
            raise RuntimeError("supply current missing")
        power_mw = -float(supply.group(1)) * VREG * 1e3
        delay = np.full(CODES, np.nan)
        delay[0] = stepped[0]
        # the full-scale step predicts the codes of the third
        step = (stepped[SETTLE_CODES.index(CODES - 1)] - delay[0]) / (CODES - 1)
        start = min(CODES - 1, int(round(THIRD_700MHZ_PS / step))) if step > 0 else CODES - 1
        upto = start
        for run_index in range(1, 10):
            upto = min(CODES - 1, upto + FIT_MARGIN)
            wanted = set(range(1, upto + 1)) | set(SETTLE_CODES)
            missing = [code for code in sorted(wanted) if np.isnan(delay[code])]
            if missing:
                delay[missing] = sweep(header, netlist, vdd, folder, f"sweep{run_index}", missing,
                                       1 if run_index == 1 else SWEEP_PARTS)
            try:
                if np.all(np.isfinite(delay)):
                    lsb, last, inl = gain_fit(delay)
                else:
                    lsb, last, inl = gain_fit(delay, start=start)
                break
            except MoreCodes as more:
                upto = more.upto
        else:
            raise RuntimeError("sweep does not reach the fit's codes")
    except (RuntimeError, OSError, ValueError) as problem:
        print(f"dtc bench: {problem}", file=sys.stderr)
        return 1

    swept = np.flatnonzero(np.isfinite(delay))
    np.savetxt(os.path.join(folder, "delay_ps.txt"), np.column_stack([swept, delay[swept]]),
               fmt=["%d", "%.4f"], header="code delay_ps (codes past the fit's third are not swept)")
    settle = np.max(np.abs(stepped - delay[SETTLE_CODES]))
    print(f"range_ps = {delay[-1] - delay[0]:.2f}")
    print(f"inl_ps = {inl:.3f}")
    print(f"lsb_ps = {lsb:.4f}")
    print(f"gain_codes_per_third = {THIRD_CHANNEL_PS / lsb:.2f}")
    print(f"fit_codes = {last}")
    print(f"delay0_ps = {delay[0]:.1f}")
    print(f"edge_ps = {edge:.1f}")
    print(f"settle_ps = {settle:.3f}")
    print(f"power_mw = {power_mw:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
