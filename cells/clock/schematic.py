"""Write build/cells/spice/clockgen.spice from sizes/clock.toml.

    python3 cells/clock/schematic.py OUT_FOLDER
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from ancil import generate  # noqa: E402
from ancil.core import subckt  # noqa: E402
from ancil.primitives.logic import Inverter, Nand2, Nor2  # noqa: E402

SIZES = ROOT / "sizes" / "clock.toml"
GENERATOR = "cells/clock/schematic.py"
NAME = "clockgen"
OUTPUTS = ("P1", "P1B", "P1E_I", "P1E_Q", "P2", "P2B", "P2E_I", "P2E_Q", "CKC")
PORTS = ("CLK", "PD", *OUTPUTS, "VDD", "VSS")
# polarity of every tap: True where the tap is high while its phase is on
TAPS = {"L1": True, "L2": True, "EB1": False, "EB2": False, "C": True}


class SchematicError(ValueError):
    pass


def load(path=SIZES):
    return generate.read_toml(path, SchematicError)


class Netlist:
    """Gate instances of the cell, one primitive per distinct size."""

    def __init__(self):
        self.primitives = {}
        self.gates = []          # (instance, primitive, pins)

    def primitive(self, kind, w_n, w_p, l, fingers):
        key = (kind.__name__, w_n, w_p, l, fingers)
        if key not in self.primitives:
            name = f"{NAME}_{kind.__name__.lower()}_{len([k for k in self.primitives if k[0] == key[0]]) + 1}"
            self.primitives[key] = kind(name=name, w_n=w_n, w_p=w_p, l=l, fingers=fingers)
        return self.primitives[key]

    def add(self, instance, kind, pins, w_n, w_p, l, fingers=1):
        primitive = self.primitive(kind, w_n, w_p, l, fingers)
        if len(pins) != len(primitive.ports) - 2:
            raise SchematicError(f"{instance}: {len(pins)} pins for {primitive.ports}")
        self.gates.append((instance, primitive, tuple(pins)))

    def text(self):
        body = [f"X{instance} {' '.join(pins)} VDD VSS {primitive.name}" for instance, primitive, pins in self.gates]
        parts = [primitive.spice() for primitive in self.primitives.values()]
        return "\n".join(parts + [subckt(NAME, PORTS, body)])


def sizes_of(sizes):
    try:
        gates = sizes["gates"]
        unit = (float(gates["unit_w_n"]), float(gates["unit_w_p"]), float(gates["l"]), int(gates["unit_fingers"]))
        delay = (float(gates["delay_w_n"]), float(gates["delay_w_p"]), float(gates["delay_l"]))
        counts = (int(gates["gap_elements"]), int(gates["lead_elements"]))
        drivers = {}
        for output in OUTPUTS:
            entry = sizes["driver"][output]
            stages = list(zip(entry["w_n"], entry["w_p"], entry["fingers"]))
            drivers[output] = (entry["tap"], bool(entry["inverting"]), stages)
    except (KeyError, TypeError, ValueError) as error:
        raise SchematicError(f"{SIZES.name}: sizes lack {error}") from None
    if any(count % 2 for count in counts):
        raise SchematicError(f"{SIZES.name}: delay element counts {counts} must be even")
    return unit, delay, counts, drivers


def chain(netlist, prefix, start, stop, count, size):
    """count inverters of one size from net start to net stop."""
    nets = [start] + [f"{prefix}{index + 1}" for index in range(count - 1)] + [stop]
    for index in range(count):
        netlist.add(f"{prefix.upper()}{index + 1}", Inverter, (nets[index], nets[index + 1]), *size)


def clockgen(sizes):
    unit, delay, (gap, lead), drivers = sizes_of(sizes)
    netlist = Netlist()

    # START: phase 2 while CLK is low, phase 1 while CLK is high or PD
    netlist.add("START2", Nor2, ("CLK", "PD", "REQ2"), *unit)
    netlist.add("START1", Inverter, ("REQ2", "REQ1"), *unit)

    for phase, other in (("1", "2"), ("2", "1")):
        # non-overlap: a phase starts once the other one's late phase and complement are off
        netlist.add(f"GO{phase}", Nor2, (f"REQ{other}", f"ON{other}", f"S{phase}"), *unit)
        source = f"S{phase}"
        if gap:
            chain(netlist, f"gap{phase}_", source, f"SG{phase}", gap, delay)
            source = f"SG{phase}"
        chain(netlist, f"buffer{phase}_", source, f"E{phase}", 2, unit)
        chain(netlist, f"lead{phase}_", f"E{phase}", f"L{phase}", lead, delay)
        netlist.add(f"EARLY{phase}", Nand2, (f"E{phase}", f"L{phase}", f"EB{phase}"), *unit)
        netlist.add(f"SENSE{phase}", Inverter, (f"P{phase}", f"PN{phase}"), *unit)
        netlist.add(f"HELD{phase}", Nand2, (f"PN{phase}", f"P{phase}B", f"ON{phase}"), *unit)

    # comparator clock: up from the fall of the early sample phase until it rises again, low with PD
    netlist.add("COMPARE", Nor2, ("E1", "PD", "C"), *unit)

    # OUTPUT DRIVERS
    for output in OUTPUTS:
        tap, inverting, stages = drivers[output]
        if tap not in TAPS:
            raise SchematicError(f"{output}: unknown tap {tap}")
        active_high = not output.endswith("B")
        if (len(stages) % 2 == 1) != inverting or (TAPS[tap] != inverting) != active_high:
            raise SchematicError(f"{output}: {len(stages)} stages from {tap} give the wrong polarity")
        nets = [tap] + [f"{output}_{index + 1}" for index in range(len(stages) - 1)] + [output]
        for index, (w_n, w_p, fingers) in enumerate(stages):
            netlist.add(f"{output}_D{index + 1}", Inverter, (nets[index], nets[index + 1]),
                        float(w_n), float(w_p), unit[2], int(fingers))
    return netlist


def render(sizes=None):
    sizes = load() if sizes is None else sizes
    return generate.spice(GENERATOR, "sizes/clock.toml", clockgen(sizes).text() + "\n")


def main(argv):
    return generate.write_views(argv, f"python3 {GENERATOR}", lambda: {f"{NAME}.spice": render()})


if __name__ == "__main__":
    generate.run(main, SchematicError, "schematic")
