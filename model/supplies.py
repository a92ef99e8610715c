import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import decks  # noqa: E402

RING_RUN = 30e-9
RING_AVERAGE = 12e-9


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


def ring_current(run_dir, includes, vdd, band, fine):
    """Mean current that the running ring draws from its regulator, with its real loads.

    The ring, its regulator and bias, and the three injection paths idle on the ring nodes; an
    ammeter of the bench sits between the regulator and the ring.
    """
    names, levels = static_codes(band, fine, vdd)
    deck = ["* casinj ring current from its regulator"] + includes + [
        f".include {ROOT / 'spice/ring.spice'}",
        f".include {ROOT / 'spice/injpath.spice'}",
        f"vdda vdda 0 {vdd}",
        "ven en 0 " + str(vdd),
        "xbias vdda 0 en vbn vbp vref bias",
        "xldo_osc vdda 0 en vref vbn vreg_o ldo",
        "xldo_ref vdda 0 en vref vbn vreg_r ldo",
        "vring vreg_o vreg_ring 0",
        "xring vreg_ring 0 vdda n0 n1 n2 tapc0 tapc1 tapc2 tapd0 tapd1 tapd2 " + " ".join(names) +
        " ring"]
    deck += [f"v{name} {name} 0 {level}" for name, level in zip(names, levels)]
    for stage in range(3):
        deck.append(f"xinj{stage} vreg_r 0 0 n{stage} 0 0 0 0 0 0 0 0 vreg_r 0 0 q{stage} qb{stage} "
                    f"trig{stage} injpath")
    for net in ["tapc0", "tapc1", "tapc2", "tapd0", "tapd1", "tapd2"]:
        deck.append(f"c{net} {net} 0 20f")
    deck += [".ic v(n0)=0 v(n1)=1.5 v(n2)=0",
             decks.OPTIONS,
             f".tran 1p {RING_RUN:.4e} 0 20p",
             ".control",
             "set filetype=binary",
             "run",
             f"write {run_dir / 'ring_current.raw'} i(vring) v(vreg_o)",
             ".endc",
             ".end"]
    data = decks.run(run_dir / "ring_current.sp", deck)
    window = data["time"] > RING_RUN - RING_AVERAGE
    if np.count_nonzero(window) < 10:
        raise SupplyError("too few points to average the ring's current")
    current = float(np.trapezoid(data["i(vring)"][window], data["time"][window]) /
                    (data["time"][window][-1] - data["time"][window][0]))
    if current <= 0:
        raise SupplyError("the ring draws no current from its regulator")
    return current


def settled_state(run_dir, includes, vdd, current):
    """Every node of the ring's regulator at its operating point under the ring's mean current.

    A direct-current load of the bench stands for the running ring, so the regulator's own
    slow loop need not settle inside a transient.
    """
    deck = ["* casinj ring regulator at its operating point"] + includes + [
        f"vdda vdda 0 {vdd}",
        "ven en 0 " + str(vdd),
        "xbias vdda 0 en vbn vbp vref bias",
        "xldo_osc vdda 0 en vref vbn vreg_o ldo",
        f"iring vreg_o 0 {current:.6e}",
        decks.OPTIONS,
        ".control",
        "set filetype=binary",
        "op",
        f"write {run_dir / 'regulator_state.raw'} all",
        ".endc",
        ".end"]
    data = decks.run(run_dir / "regulator_state.sp", deck)
    state = {}
    for name, values in data.items():
        if name.startswith("v(xldo_osc.") or name == "v(vreg_o)":
            state[name[2:-1]] = float(values[-1])
    if "vreg_o" not in state or len(state) < 4:
        raise SupplyError("the regulator's operating point lacks its nodes")
    return state


def initial_conditions(state, prefix):
    """.ic lines holding the ring regulator's nodes, under the instance path prefix."""
    return [".ic " + " ".join(f"v({prefix}{node})={value:.6f}" for node, value in
                              sorted(state.items()))]
