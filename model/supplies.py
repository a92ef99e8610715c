import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import decks  # noqa: E402

# the reference edges come at REF_FIRST and a period apart; the ring's current is averaged over
# the run's last RING_AVERAGE, the reference path's over the whole period after the last edge
REF_FIRST = 4e-9
REF_PERIOD = 20e-9
RING_AVERAGE = 12e-9
DTC_CODE = 128
TRIM = 32


class SupplyError(decks.DeckError):
    pass


def static_codes(band, fine, vdd):
    """Ring code pins at static levels, in the ring's port order."""
    bits = [(band >> index) & 1 for index in range(4, -1, -1)]
    bits += [(int(round(fine)) >> index) & 1 for index in range(7, -1, -1)]
    bits += [0, 0, 0, 0]
    names = [f"c_{index}" for index in range(4, -1, -1)] + \
        [f"f_{index}" for index in range(7, -1, -1)] + [f"d_{index}" for index in range(3, -1, -1)]
    return names, [vdd * bit for bit in bits]


def code_nets(value, width, high):
    """A code as the supply net or ground on each pin, most significant first."""
    return " ".join(high if (value >> index) & 1 else "0" for index in range(width - 1, -1, -1))


def regulator_loads(run_dir, includes, vdd, band, fine, edges=2):
    """Mean currents that the running ring and the reference path draw from their regulators.

    The ring, both regulators and the bias, the DTC and the three injection paths run with their
    real loads; ammeters of the bench sit between each regulator and its load. The reference
    path sees `edges` reference edges with the injection off, its trims at mid-code, so its
    current holds the DTC, the lines, the pulse generators and the detectors switching once a
    cycle. A single edge gives a path current under 1 % above that of the second, at tt.
    """
    if edges < 1:
        raise SupplyError("the reference path needs at least one edge")
    last = REF_FIRST + (edges - 1) * REF_PERIOD
    stop = last + REF_PERIOD
    names, levels = static_codes(band, fine, vdd)
    starts = [REF_FIRST + index * REF_PERIOD for index in range(edges)]
    crystal = decks.pulses(starts, REF_PERIOD / 2, vdd, 200e-12)
    deck = ["* casinj regulator loads: the running ring and the reference path"] + includes + [
        f".include {ROOT / 'spice/ring.spice'}",
        f".include {ROOT / 'spice/injpath.spice'}",
        f"vdda vdda 0 {vdd}",
        "ven en 0 " + str(vdd),
        "xbias vdda 0 en vbn vbp vref bias",
        "xldo_osc vdda 0 en vref vbn vreg_o rdy_o ldo",
        "xldo_ref vdda 0 en vref vbn vreg_r rdy_r ldo",
        "vring vreg_o vreg_ring 0",
        "vpath vreg_r vreg_path 0",
        "xring vreg_ring 0 vdda n0 n1 n2 tapc0 tapc1 tapc2 tapd0 tapd1 tapd2 " + " ".join(names) +
        " ring",
        f"vref ref 0 {crystal}",
        f"xdtc vreg_path 0 ref refd {code_nets(DTC_CODE, 9, 'vreg_path')} dtc"]
    deck += [f"v{name} {name} 0 {level}" for name, level in zip(names, levels)]
    for stage in range(3):
        deck.append(f"xinj{stage} vreg_path 0 refd n{stage} 0 0 {code_nets(TRIM, 6, 'vreg_path')} "
                    f"vreg_path 0 0 q{stage} qb{stage} trig{stage} injpath")
    for net in ["tapc0", "tapc1", "tapc2", "tapd0", "tapd1", "tapd2"]:
        deck.append(f"c{net} {net} 0 20f")
    deck += ["cw_ref ref 0 20f",
             "cw_refd refd 0 25f",
             ".ic v(n0)=0 v(n1)=1.5 v(n2)=0",
             decks.OPTIONS,
             f".tran 1p {stop:.4e} 0 20p",
             ".control",
             "set filetype=binary",
             "run",
             f"write {run_dir / 'regulator_loads.raw'} i(vring) i(vpath) v(vreg_o) v(vreg_r)",
             ".endc",
             ".end"]
    data = decks.run(run_dir / "regulator_loads.sp", deck)
    ring = mean_current(data, "i(vring)", stop - RING_AVERAGE, stop)
    path = mean_current(data, "i(vpath)", last - 1e-9, stop - 1e-9)
    if ring <= 0 or path <= 0:
        raise SupplyError("a regulator's load draws no current")
    return ring, path


def mean_current(data, name, start, stop):
    window = (data["time"] >= start) & (data["time"] <= stop)
    if np.count_nonzero(window) < 10:
        raise SupplyError(f"too few points to average {name}")
    return float(np.trapezoid(data[name][window], data["time"][window]) /
                 (data["time"][window][-1] - data["time"][window][0]))


def settled_state(run_dir, includes, vdd, ring, path):
    """Every node of the bias and both regulators at their operating point under their loads'
    mean currents.

    Direct-current loads of the bench stand for the running ring and the switching reference
    path, so the regulators' own slow loops need not settle inside a transient. Both are held:
    holding one regulator's nodes and leaving the other to the operating point let that one
    find a wrong solution above the supply at ff_hot, and an unloaded reference regulator
    sagged 70 mV at tt once its path began to switch.
    """
    deck = ["* casinj bias and regulators at their operating point"] + includes + [
        f"vdda vdda 0 {vdd}",
        "ven en 0 " + str(vdd),
        "xbias vdda 0 en vbn vbp vref bias",
        "xldo_osc vdda 0 en vref vbn vreg_o rdy_o ldo",
        "xldo_ref vdda 0 en vref vbn vreg_r rdy_r ldo",
        f"iring vreg_o 0 {ring:.6e}",
        f"ipath vreg_r 0 {path:.6e}",
        decks.OPTIONS,
        ".control",
        "set filetype=binary",
        "op",
        f"write {run_dir / 'regulator_state.raw'} all",
        ".endc",
        ".end"]
    data = decks.run(run_dir / "regulator_state.sp", deck)
    state = {}
    held = ("v(xbias.", "v(xldo_osc.", "v(xldo_ref.")
    for name, values in data.items():
        if name.startswith(held) or name in ("v(vreg_o)", "v(vreg_r)", "v(vbn)", "v(vbp)",
                                             "v(vref)"):
            state[name[2:-1]] = float(values[-1])
    if "vreg_o" not in state or "vreg_r" not in state or len(state) < 8:
        raise SupplyError("the regulators' operating point lacks their nodes")
    if not 0 < state["vreg_r"] < vdd or not 0 < state["vreg_o"] < vdd:
        raise SupplyError(f"a regulator's operating point lies outside the supply "
                          f"(VREG_O {state['vreg_o']:.3f} V, VREG_R {state['vreg_r']:.3f} V)")
    return state


def initial_conditions(state, prefix):
    """.ic lines holding the bias and regulator nodes, under the instance path prefix."""
    return [".ic " + " ".join(f"v({prefix}{node})={value:.6f}" for node, value in
                              sorted(state.items()))]
