"""Write build/cells/spice/wakeup.spice from sizes/wakeup.toml.

    python3 cells/wakeup/schematic.py OUT_FOLDER
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from ancil import generate  # noqa: E402
from ancil.core import subckt  # noqa: E402
from ancil.primitives.logic import Dff, Inverter, Nand2, Nor2  # noqa: E402

SIZES = ROOT / "sizes" / "wakeup.toml"
GENERATOR = "cells/wakeup/schematic.py"
NAME = "wakeup"
OUTPUTS = ("RST", "RSTB", "DACEN")
PORTS = ("CLK", "PD", *OUTPUTS, "VDD", "VSS")
BITS = 4


class SchematicError(ValueError):
    pass


def load(path=SIZES):
    return generate.read_toml(path, SchematicError)


def bits(sizes):
    try:
        value = sizes["count"]["bits"]
        cycles = sizes["count"]["cycles"]
    except (KeyError, TypeError) as error:
        raise SchematicError(f"{SIZES.name}: sizes lack {error}") from None
    if value != BITS or cycles != 2 ** BITS:
        raise SchematicError(f"{SIZES.name}: {cycles} cycles of {value} bits, but the zero detect is drawn "
                             f"for the {2 ** BITS} cycles of {BITS} bits")
    return value


def primitives(sizes):
    try:
        logic, driver = sizes["logic"], sizes["driver"]
        gate = {"w_n": float(logic["w_n"]), "w_p": float(logic["w_p"]), "l": float(logic["l"])}
        return {
            "dff": Dff(name=f"{NAME}_dff", **gate),
            "inv": Inverter(name=f"{NAME}_inv", **gate),
            "nand": Nand2(name=f"{NAME}_nand", **gate),
            "nor": Nor2(name=f"{NAME}_nor", **gate),
            "driver": Inverter(name=f"{NAME}_driver", w_n=float(driver["w_n"]), w_p=float(driver["w_p"]),
                               l=float(driver["l"]), fingers=int(driver["fingers"])),
        }
    except (KeyError, TypeError) as error:
        raise SchematicError(f"{SIZES.name}: sizes lack {error}") from None
    except ValueError as error:
        raise SchematicError(f"{SIZES.name}: {error}") from None


def gates():
    """(instance, primitive key, nets by port) of every gate, in drawing order."""
    # RESET LATCH
    # RI follows PD up at once but falls only while CLK is low, so no flip-flop leaves reset with
    # its clock high. The first rising CLK edge after PD release is then always the first
    # counted, wherever PD falls in the period.
    found = [("XPDB", "inv", {"A": "PD", "Y": "PDB"}),
             ("XKEEP", "nand", {"A": "RI", "B": "CLK", "Y": "KEEP"}),
             ("XRI", "nand", {"A": "PDB", "B": "KEEP", "Y": "RI"})]

    # DOWN COUNTER
    # Each stage toggles when the one before it rises, and WRAP is set by the first wrap to all
    # ones. The count is back at zero with WRAP set on the 16th edge, which stops the first stage.
    found += [("XDFF0", "dff", {"D": "T0", "CK": "CLK", "R": "RI", "Q": "Q0", "QB": "QB0"}),
              ("XSTOP", "nor", {"A": "Q0", "B": "DONE", "Y": "T0"})]
    for stage in range(1, BITS):
        found.append((f"XDFF{stage}", "dff", {"D": f"QB{stage}", "CK": f"Q{stage - 1}", "R": "RI",
                                                "Q": f"Q{stage}", "QB": f"QB{stage}"}))
    found += [("XWRAP", "dff", {"D": "VDD", "CK": f"Q{BITS - 1}", "R": "RI", "Q": "WRAP", "QB": "WRAPB"}),
              ("XLOW", "nor", {"A": "Q0", "B": "Q1", "Y": "ZLOW"}),
              ("XHIGH", "nor", {"A": "Q2", "B": "Q3", "Y": "ZHIGH"}),
              ("XZERO", "nand", {"A": "ZLOW", "B": "ZHIGH", "Y": "NZERO"}),
              ("XDONE", "nor", {"A": "NZERO", "B": "WRAPB", "Y": "DONE"})]

    # RELEASE
    found += [("XGO", "dff", {"D": "DONE", "CK": "CLK", "R": "RI", "Q": "GO", "QB": "GOB"}),
              ("XRST", "driver", {"A": "GO", "Y": "RST"}),
              ("XRSTB", "driver", {"A": "GOB", "Y": "RSTB"}),
              ("XDACEN", "driver", {"A": "GOB", "Y": "DACEN"})]
    return found


def wakeup(sizes):
    bits(sizes)
    parts = primitives(sizes)
    body = []
    for instance, key, nets in gates():
        primitive = parts[key]
        pins = {**nets, "VDD": "VDD", "VSS": "VSS"}
        body.append(f"{instance} {' '.join(pins[port] for port in primitive.ports)} {primitive.name}")
    return "\n".join([part.spice() for part in parts.values()] + [subckt(NAME, PORTS, body)])


def render(sizes=None):
    sizes = load() if sizes is None else sizes
    return generate.spice(GENERATOR, "sizes/wakeup.toml", wakeup(sizes) + "\n")


def main(argv):
    return generate.write_views(argv, f"python3 {GENERATOR}", lambda: {f"{NAME}.spice": render()})


if __name__ == "__main__":
    generate.run(main, SchematicError, "schematic")
