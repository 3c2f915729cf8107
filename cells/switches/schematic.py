"""Write build/cells/spice/insw.spice and boot.spice from sizes/switches.toml.

    python3 cells/switches/schematic.py OUT_FOLDER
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
GENERATOR = "cells/switches/schematic.py"
SIDES = ("P", "N")

# Each SwitchPair holds two branches that sample the same input side, so both halves share the
# boosted gate. b3 has no partner; its second half is a spare with both ends on the input.
PAIRS = (
    ("b1", "bf1", "bk1"),
    ("b2", "bf2", "bk2"),
    ("b2x", "bf2x", "bk2x"),
    ("b3", "b3", None),
)
OUTPUTS = ("BF1", "BK1", "BF2", "BK2", "BF2X", "BK2X", "B3")
INSW_PORTS = ("INP", "INN", "GP", "GN", *(f"{net}{side}" for net in OUTPUTS for side in SIDES), "VDD", "VSS")
BOOT_PORTS = ("VIN", "G", "CK", "CKB", "VDD", "VSS")


class SchematicError(ValueError):
    pass


def load(path=SIZES):
    return generate.read_toml(path, SchematicError)


def pairs(sizes):
    """The SwitchPair of every pair name, from the size of its first branch."""
    result = {}
    try:
        for pair, first, second in PAIRS:
            entry = sizes["input"][first]
            if second is not None and sizes["input"][second] != {**entry, "group": sizes["input"][second]["group"]}:
                raise SchematicError(f"{first} and {second} share a SwitchPair but differ in size")
            result[pair] = SwitchPair(name=f"insw_{pair}", w_n=entry["w_n"], w_p=entry["w_p"],
                                      fingers=entry["fingers"])
    except KeyError as error:
        raise SchematicError(f"{SIZES.name}: sizes lack {error}") from None
    return result


def pair_nets(pair, first, second, side):
    """A_I B_I A_Q B_Q CK CKB VDD VSS of one SwitchPair on one input side."""
    source = f"IN{side}"
    b_i = f"{first.upper()}{side}"
    b_q = f"{second.upper()}{side}" if second else source
    return (source, b_i, source, b_q, f"G{side}", "VDD", "VDD", "VSS")


def insw(sizes):
    primitives = pairs(sizes)
    body = ["* every input switch of one differential input; the PMOS of each SwitchPair is held off"]
    for side in SIDES:
        for pair, first, second in PAIRS:
            body.append(f"X{pair.upper()}{side} {' '.join(pair_nets(pair, first, second, side))} {primitives[pair].name}")
    parts = [primitive.spice() for primitive in primitives.values()]
    return "\n".join(parts + [subckt("insw", INSW_PORTS, body)])


def boot(sizes):
    try:
        b = sizes["bootstrap"]
        side = b["cb_side_um"]
        main = f"w={b['device_w']:g}u l={b['device_l']:g}u ng=1"
        safe = f"w={b['reliability_w']:g}u l={b['reliability_l']:g}u ng=1"
        keeper = f"w={b['keeper_w']:g}u l={b['keeper_l']:g}u ng=1"
    except KeyError as error:
        raise SchematicError(f"{SIZES.name}: sizes lack {error}") from None
    body = [
        "* HOLD: CB CHARGED TO THE SUPPLY, GATE LOW",
        f"XMX X CKB VSS VSS sg13_lv_nmos {main}",
        f"XMY Y G VDD Y sg13_lv_pmos {main}",
        f"XMG1 GS CKB VSS VSS sg13_lv_nmos {main}",
        f"XMG2 G VDD GS VSS sg13_lv_nmos {safe}",
        f"XMZ Z G Y Y sg13_lv_pmos {keeper}",
        "* TRACK: CB BETWEEN THE INPUT AND THE GATE",
        f"XMYG G Z Y Y sg13_lv_pmos {main}",
        f"XMZA Z CK X VSS sg13_lv_nmos {main}",
        f"XMZB Z G X VSS sg13_lv_nmos {main}",
        f"XMXV X G VIN VSS sg13_lv_nmos {main}",
        "* BOOST CAPACITOR, BOTTOM PLATE ON THE DRIVEN NODE",
        f"XCB Y X cap_cmim w={side:g}u l={side:g}u",
    ]
    return subckt("boot", BOOT_PORTS, body)


def render(cell, sizes=None):
    sizes = load() if sizes is None else sizes
    text = {"insw": insw, "boot": boot}[cell](sizes)
    return generate.spice(GENERATOR, "sizes/switches.toml", text + "\n")


def views():
    sizes = load()
    return {f"{cell}.spice": render(cell, sizes) for cell in ("insw", "boot")}


def main(argv):
    return generate.write_views(argv, f"python3 {GENERATOR}", views)


if __name__ == "__main__":
    generate.run(main, SchematicError, "schematic")
