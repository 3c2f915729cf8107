"""Write build/cells/spice/comparator.spice from sizes/comparator.toml.

    python3 cells/comparator/schematic.py OUT_FOLDER
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from ancil import generate  # noqa: E402
from ancil.core import FieldError, subckt  # noqa: E402
from ancil.primitives import CurrentMirror, DiffPair  # noqa: E402
from ancil.primitives.cross_pair import CrossPair  # noqa: E402
from ancil.primitives.logic import Inverter, Nand2  # noqa: E402

SIZES = ROOT / "sizes" / "comparator.toml"
GENERATOR = "cells/comparator/schematic.py"
NAME = "comparator"
PORTS = ("INP", "INN", "CK", "Q", "QB", "VDD", "VSS")

# Q is high when INP is above INN. OUTN is the StrongARM output on the INP side, which falls when
# INP wins; two inverters turn it into SETB, which sets Q through the first NAND.
LEFT = {
    "input": {"DA": "DP", "DB": "DN", "GA": "INP", "GB": "INN", "S": "TAIL", "VSS": "VSS"},
    "latch_n": {"DA": "OUTN", "DB": "OUTP", "SA": "DP", "SB": "DN", "VSS": "VSS"},
    "latch_p": {"DA": "OUTN", "DB": "OUTP", "S": "VDD", "VDD": "VDD", "VSS": "VSS"},
    "reset": {"D0": "OUTN", "D1": "DP", "G": "CK", "S": "VDD", "VDD": "VDD", "VSS": "VSS"},
    "tail": {"D0": "TAIL", "G": "CK", "S": "VSS", "VSS": "VSS"},
    "first": {"A": "OUTN", "Y": "SET", "VDD": "VDD", "VSS": "VSS"},
    "second": {"A": "SET", "Y": "SETB", "VDD": "VDD", "VSS": "VSS"},
    "nand": {"A": "QB", "B": "SETB", "Y": "Q", "VDD": "VDD", "VSS": "VSS"},
}
SWAP = {"DP": "DN", "DN": "DP", "INP": "INN", "INN": "INP", "OUTN": "OUTP", "OUTP": "OUTN", "Q": "QB", "QB": "Q",
        "SET": "RST", "RST": "SET", "SETB": "RSTB", "RSTB": "SETB"}


def parts():
    """Every instance as (part, primitive key, nets). Every group is drawn as two halves, the right
    one the left with every P and N net exchanged, so both sides of the latch see the same strap,
    bar and rail neighbours."""
    found = []
    for key, nets in LEFT.items():
        found.append((f"{key}_left", key, nets))
        found.append((f"{key}_right", key, {port: SWAP.get(net, net) for port, net in nets.items()}))
    return found


class SchematicError(ValueError):
    pass


def load(path=SIZES):
    return generate.read_toml(path, SchematicError)


def half(entry, name):
    """One half of a matched group: half the width and half the fingers of each device."""
    width, fingers = float(entry["w"]), int(entry["fingers"])
    if fingers % 2:
        raise SchematicError(f"{name}: {fingers} fingers cannot be split into two halves")
    return {"kind": entry["kind"], "w": round(width / 2, 4), "l": float(entry["l"]), "fingers": fingers // 2}


def primitives(sizes):
    """The primitive of every key of LEFT."""
    try:
        reset, tail, logic = sizes["reset"], sizes["tail"], sizes["logic"]

        def inverter(key):
            entry = sizes[key]
            return Inverter(name=f"{NAME}_{key}", w_n=float(entry["w_n"]), w_p=float(entry["w_p"]),
                            l=float(entry["l"]), fingers=int(entry["fingers"]))

        return {
            "input": DiffPair(name=f"{NAME}_input", **half(sizes["input"], "input")),
            "latch_n": CrossPair(name=f"{NAME}_latch_n", sources="separate", **half(sizes["latch_n"], "latch_n")),
            "latch_p": CrossPair(name=f"{NAME}_latch_p", sources="common", **half(sizes["latch_p"], "latch_p")),
            "reset": CurrentMirror(name=f"{NAME}_reset", kind=reset["kind"], w=float(reset["w"]), l=float(reset["l"]),
                                   fingers=int(reset["fingers"]), ratio=(1, 1), diode=False),
            "first": inverter("first"),
            "second": inverter("second"),
            "nand": Nand2(name=f"{NAME}_nand", w_n=float(logic["w_n"]), w_p=float(logic["w_p"]), l=float(logic["l"]),
                          fingers=int(logic["fingers"])),
            "tail": CurrentMirror(name=f"{NAME}_tail", ratio=(1,), diode=False, **half(tail, "tail")),
        }
    except (KeyError, TypeError) as error:
        raise SchematicError(f"{SIZES.name}: sizes lack {error}") from None
    except (FieldError, ValueError) as error:
        raise SchematicError(f"{SIZES.name}: {error}") from None


def comparator(sizes):
    primitive = primitives(sizes)
    body = ["* StrongARM latch: input pair, clocked tail, cross-coupled pairs, reset of all four nodes;",
            "* two inverters on each output into an SR latch of two NAND gates"]
    for part, key, nets in parts():
        ports = primitive[key].ports
        if set(nets) != set(ports):
            raise SchematicError(f"{part}: nets for {sorted(nets)}, the primitive has {sorted(ports)}")
        body.append(f"X{part.upper()} {' '.join(nets[port] for port in ports)} {primitive[key].name}")
    return "\n".join([item.spice() for item in primitive.values()] + [subckt(NAME, PORTS, body)])


def render(sizes=None):
    sizes = load() if sizes is None else sizes
    return generate.spice(GENERATOR, "sizes/comparator.toml", comparator(sizes) + "\n")


def main(argv):
    return generate.write_views(argv, f"python3 {GENERATOR}", lambda: {f"{NAME}.spice": render()})


if __name__ == "__main__":
    generate.run(main, SchematicError, "schematic")
