"""Write build/cells/spice/dacsw.spice from sizes/switches.toml.

    python3 cells/dacsw/schematic.py OUT_FOLDER
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from ancil import generate  # noqa: E402
from ancil.core import subckt  # noqa: E402
from ancil.primitives import SwitchPair  # noqa: E402

SIZES = ROOT / "sizes" / "switches.toml"
GENERATOR = "cells/dacsw/schematic.py"
NAME = "dacsw"
BRANCHES = ("a1", "a2", "a2x")
SIDES = ("P", "N")
HELD_OFF_UM = 0.3        # smallest finger the SwitchPair allows; that device only has to exist

PLATES = tuple(f"{branch.upper()}{side}" for branch in BRANCHES for side in SIDES)
GATES = tuple(f"{plate}_{gate}" for plate in PLATES for gate in ("DN", "UPB"))
PORTS = (*PLATES, *GATES, "VDD", "VSS")

# Each rail device is the I half of its own SwitchPair. The Q half is a spare with both ends on
# the rail, and the other device type of the pair is held off.
RAILS = {
    "dn": {"rail": "VSS", "ck": "{plate}_DN", "ckb": "VDD"},
    "up": {"rail": "VDD", "ck": "VSS", "ckb": "{plate}_UPB"},
}


class SchematicError(ValueError):
    pass


def load(path=SIZES):
    return generate.read_toml(path, SchematicError)


def pairs(sizes):
    """The pull-down and pull-up SwitchPair of every DAC branch."""
    result = {}
    try:
        for branch in BRANCHES:
            entry = sizes["dac"][branch]
            fingers = int(entry["fingers"])
            result[(branch, "dn")] = SwitchPair(name=f"{NAME}_{branch}_dn", w_n=float(entry["w_n"]),
                                                w_p=HELD_OFF_UM * fingers, fingers=fingers)
            result[(branch, "up")] = SwitchPair(name=f"{NAME}_{branch}_up", w_n=HELD_OFF_UM * fingers,
                                                w_p=float(entry["w_p"]), fingers=fingers)
    except (KeyError, TypeError) as error:
        raise SchematicError(f"{SIZES.name}: sizes lack {error}") from None
    except ValueError as error:
        raise SchematicError(f"{SIZES.name}: {error}") from None
    return result


def pair_nets(plate, rail):
    """Nets of the SwitchPair ports A_I B_I A_Q B_Q CK CKB of one rail device."""
    role = RAILS[rail]
    return {"A_I": role["rail"], "B_I": plate, "A_Q": role["rail"], "B_Q": role["rail"],
            "CK": role["ck"].format(plate=plate), "CKB": role["ckb"].format(plate=plate)}


def instances():
    """(instance name, branch, rail, plate) of every SwitchPair, in drawing order."""
    found = []
    for branch in BRANCHES:
        for side in SIDES:
            plate = f"{branch.upper()}{side}"
            for rail in RAILS:
                found.append((f"X{plate}_{rail.upper()}", branch, rail, plate))
    return found


def dacsw(sizes):
    primitives = pairs(sizes)
    body = ["* every DAC branch side of one path: an NMOS to VSS and a PMOS to VDD"]
    for instance, branch, rail, plate in instances():
        nets = pair_nets(plate, rail)
        ports = " ".join(nets[port] for port in ("A_I", "B_I", "A_Q", "B_Q", "CK", "CKB"))
        body.append(f"{instance} {ports} VDD VSS {primitives[(branch, rail)].name}")
    parts = [primitive.spice() for primitive in primitives.values()]
    return "\n".join(parts + [subckt(NAME, PORTS, body)])


def render(sizes=None):
    sizes = load() if sizes is None else sizes
    return generate.spice(GENERATOR, "sizes/switches.toml", dacsw(sizes) + "\n")


def main(argv):
    return generate.write_views(argv, f"python3 {GENERATOR}", lambda: {f"{NAME}.spice": render()})


if __name__ == "__main__":
    generate.run(main, SchematicError, "schematic")
