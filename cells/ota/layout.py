"""Layouts of the integrator OTAs ota1 and ota2 from ANCIL primitives.

    klayout -zz -r cells/ota/layout.py -rd out=build
"""

import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from ancil import route, tech  # noqa: E402
from ancil.primitives import CapArray, CurrentMirror, DiffPair, SwitchPair  # noqa: E402
from ancil.route import LayoutError, Part  # noqa: E402

SIZES = ROOT / "sizes" / "ota.toml"
MODULATOR = ROOT / "sizes" / "modulator2.toml"
GENERATOR = "cells/ota/layout.py"
PORTS = ("INP", "INN", "OUTP", "OUTN", "VCMO", "IBIAS", "VBP", "PD", "P1", "P1B", "P2", "P2B", "CMC", "VDD", "VSS")

CMFB_CAP_STAGE = "x2"
CAP_COLUMNS = 4

PAIRS = (("OUTP", "OUTN"), ("INP", "INN"), ("FP", "FN"), ("SP", "SN"))   # trunks mirrored about x = 0


# SIZES
def load(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LayoutError(f"{path}: {error}") from error


def fold_gates(gates):
    """Gates of each device in the upper and the lower row of a folded pair, the odd gate below."""
    upper = tuple(count // 2 for count in gates)
    lower = tuple(count - half for count, half in zip(gates, upper))
    return upper, lower


def fold_fingers(fingers):
    """Fingers of a differential pair in two ABBA rows, or None where it cannot be split evenly."""
    upper = 2 * (fingers // 4)
    lower = fingers - upper
    return (upper, lower) if upper >= 2 and lower >= 2 and lower % 2 == 0 else None


def parts(name, sizes, modulator):
    """Parts in tiers from top to bottom, each tier left to right."""
    try:
        ota = sizes["ota"][name]
        device = ota["device"]
        stage = modulator["stage"][CMFB_CAP_STAGE]
        side, unit_ff = stage["unit_side_um"], stage["unit_ff"]
        tail, source = ota["tail_units"], ota["source_units"]
        trim = ota["trim_units"]
        sink = ota["sink_units"] - trim
        cc_units = round(ota["cmfb_sense_ff"] / unit_ff)
        cs_units = round(ota["cmfb_switched_ff"] / unit_ff)
        p_unit, n_unit = device["pmos_unit"], device["nmos_unit"]
        pair, ncas, pcas = device["input"], device["ncascode"], device["pcascode"]
        nbias, pbias = device["nbias_diode"], device["pbias_diode"]
    except KeyError as error:
        raise LayoutError(f"{name}: sizes lack {error}") from error

    def primitive(item):
        return lambda layout: item.draw(layout)

    def folded_mirror(suffix, unit, ratio, diode, nets):
        # Each row holds half of every device's gates at one gate per unit, and the lower row is the
        # upper one turned by 180 degrees, so every device's centroid sits at the pair's centre.
        finger = tech.snap(unit["w"] / unit["ng"])
        rows = fold_gates([units * unit["ng"] for units in ratio])
        if min(rows[0]) == 0:
            rows = ([units * unit["ng"] for units in ratio],)
        return [[Part(f"{suffix}{index}", primitive(CurrentMirror(
            name=f"{name}_{suffix}{index}", kind=unit["kind"], w=finger, l=unit["l"], fingers=1, ratio=tuple(row),
            diode=diode)), nets, turn=index == 1)] for index, row in enumerate(rows)]

    def folded_pair(suffix, unit, common, nets):
        finger = tech.snap(unit["w"] / unit["ng"])
        split = fold_fingers(unit["ng"]) or (unit["ng"],)
        return [[Part(f"{suffix}{index}", primitive(DiffPair(
            name=f"{name}_{suffix}{index}", kind=unit["kind"], w=tech.snap(finger * fingers), l=unit["l"],
            fingers=fingers, common=common)), nets, turn=index == 1)] for index, fingers in enumerate(split)]

    def single(suffix, kind, unit, diode, nets):
        return Part(suffix, primitive(CurrentMirror(name=f"{name}_{suffix}", kind=kind, w=unit["w"], l=unit["l"],
                                                    fingers=1, ratio=(1,), diode=diode)), nets)

    logic = ota["logic"]
    logic_p = {"w": logic["w_p"], "l": logic["l"]}
    switch_size = ota["cmfb_switch"]
    tiers = []
    tiers += folded_mirror("pmirror", p_unit, (1, 1, tail, source, source), True,
                           {"D1": "VBNC", "D2": "TAIL", "D3": "SN", "D4": "SP", "G": "VBP", "S": "VDD"})
    tiers += folded_pair("pcascode", pcas, "gate", {"DA": "OUTN", "SA": "SN", "DB": "OUTP", "SB": "SP", "G": "VBPC"})
    tiers.append([
        single("pdinv", "pmos", logic_p, False, {"D0": "PDB", "G": "PD", "S": "VDD"}),
        single("pdbias", "pmos", logic_p, False, {"D0": "VBP", "G": "PDB", "S": "VDD"}),
        single("pbias", "pmos", pbias, True, {"G": "VBPC", "S": "VDD"}),
        Part("input", primitive(DiffPair(name=f"{name}_input", kind="pmos", w=pair["w"], l=pair["l"],
                                         fingers=pair["ng"], common="source")),
             {"DA": "FN", "DB": "FP", "GA": "INP", "GB": "INN", "S": "TAIL"}, centre=True),
        single("nbias", "nmos", nbias, True, {"G": "VBNC", "S": "VSS"}),
        Part("nmirror", primitive(CurrentMirror(name=f"{name}_nmirror", kind="nmos", w=n_unit["w"], l=n_unit["l"],
                                                fingers=n_unit["ng"], ratio=(1, 1), diode=True)),
             {"D1": "VBPC", "G": "IBIAS", "S": "VSS"}),
    ])
    tiers += folded_pair("ncascode", ncas, "gate", {"DA": "OUTN", "SA": "FN", "DB": "OUTP", "SB": "FP", "G": "VBNC"})
    tiers += folded_mirror("sink", n_unit, (sink, sink), False, {"D0": "FN", "D1": "FP", "G": "IBIAS", "S": "VSS"})
    tiers += folded_mirror("trim", n_unit, (trim, trim), False, {"D0": "FN", "D1": "FP", "G": "CMC", "S": "VSS"})

    # CMFB switches
    switches = []
    for index, (phase, a_i, b_i, a_q, b_q) in enumerate((
            ("P1", "CSTP", "OUTP", "CSTN", "OUTN"),
            ("P1", "CSBP", "CMC", "CSBN", "CMC"),
            ("P2", "CSTP", "VCMO", "CSTN", "VCMO"),
            ("P2", "CSBP", "IBIAS", "CSBN", "IBIAS"))):
        switch = SwitchPair(name=f"{name}_switch{index + 1}", w_n=switch_size["w_n"], w_p=switch_size["w_p"],
                            l=switch_size["l"], fingers=switch_size["fingers"])
        switches.append(Part(f"switch{index + 1}", primitive(switch),
                             {"A_I": a_i, "B_I": b_i, "A_Q": a_q, "B_Q": b_q, "CK": phase, "CKB": f"{phase}B"},
                             bridge=b_i == b_q))
    pdoff = Part("pdoff", primitive(CurrentMirror(name=f"{name}_pdoff", kind="nmos", w=logic["w_n"], l=logic["l"],
                                                  ratio=(1, 1, 1), diode=False)),
                 {"D0": "PDB", "D1": "IBIAS", "D2": "CMC", "G": "PD", "S": "VSS"})
    switches[0].centre = switches[1].centre = True
    tiers += [[switches[2], switches[0], switches[3]], [switches[1], pdoff]]

    caps = CapArray(name=f"{name}_cmfb_caps", unit_w=side, unit_l=side, columns=CAP_COLUMNS,
                    capacitors=(("CCP", cc_units), ("CCN", cc_units), ("CSP", cs_units), ("CSN", cs_units)))
    tiers.append([Part("caps", primitive(caps),
                       {"CCP_T": "OUTP", "CCP_B": "CMC", "CCN_T": "OUTN", "CCN_B": "CMC",
                        "CSP_T": "CSTP", "CSP_B": "CSBP", "CSN_T": "CSTN", "CSN_B": "CSBN"}, cap=caps)])
    return tiers


def build(name, sizes, modulator, out):
    header = f"# Generated by {GENERATOR} from sizes/ota.toml.\n"
    return route.build(name, parts(name, sizes, modulator), PORTS, out, header, pairs=PAIRS)


def main(out, names):
    sizes = load(SIZES)
    modulator = load(MODULATOR)
    known = list(sizes.get("ota", {}))
    if not known:
        raise LayoutError(f"{SIZES}: no [ota.*] tables")
    unknown = set(names) - set(known)
    if unknown:
        raise LayoutError(f"no OTA named {', '.join(sorted(unknown))} in {SIZES}")
    for name in names or known:
        width, height = build(name, sizes, modulator, out)
        print(f"built {name}: {width:.2f} x {height:.2f} um, {width * height:.0f} um2")


if __name__ == "__main__":
    arguments = globals()
    try:
        main(Path(arguments.get("out", "build")), [n for n in arguments.get("cells", "").split(",") if n])
    except Exception as error:  # klayout -zz exits 0 on an uncaught error
        import traceback
        traceback.print_exc()
        print(f"ota layout: {error}", file=sys.stderr)
        sys.exit(1)
