"""Write the common-mode reference schematic from cells/cmref/cmref.spice.in and sizes/cmref.toml.

    python3 cells/cmref/schematic.py build/cells/spice
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from ancil import generate  # noqa: E402

TEMPLATE = Path(__file__).with_name("cmref.spice.in")
SIZES = ROOT / "sizes" / "cmref.toml"
GENERATOR = "cells/cmref/schematic.py"

# (name, PLUS net, MINUS net) of every unit resistor, top of each divider first
UNITS = (("U1", "VT", "REF"), ("U2", "REF", "R2"), ("U3", "R2", "VSS"),
         ("U4", "VF", "F1"), ("U5", "F1", "FB"), ("U6", "FB", "VCM"))
ZEROS = (("RZA", "A", "AZA"), ("RZB", "A", "AZB"))


class SchematicError(ValueError):
    pass


def load(path):
    return generate.read_toml(path, SchematicError)


def chain(name, plus, minus, segments, w, l):
    """Segments of one resistor in series, named as the Resistor primitive names them."""
    if segments < 1:
        raise SchematicError(f"{name}: needs at least one segment, got {segments}")
    nets = [plus] + [f"{name}_{k}" for k in range(1, segments)] + [minus]
    return [f"XR{name}_{k + 1} {nets[k]} {nets[k + 1]} VSS rppd w={w:g}u l={l:g}u" for k in range(segments)]


def parameters(sizes):
    try:
        device, count, divider = sizes["device"], sizes["count"], sizes["divider"]
        w, l = divider["segment_w"], divider["segment_l"]
        lines = []
        for name, plus, minus in UNITS:
            lines += chain(name, plus, minus, divider["unit_segments"], w, l)
        zero = []
        for name, plus, minus in ZEROS:
            zero += chain(name, plus, minus, divider["zero_segments"], w, l)
        if count["miller_units"] % 2:
            raise SchematicError(f"{count['miller_units']} Miller units do not split into two halves")

        def scaled(key, units):
            return round(device[key]["w"] * units, 3), device[key]["ng"] * units

        w_sink, ng_sink = scaled("nmos_unit", count["sink_units"])
        w_out, ng_out = scaled("output_unit", count["output_units"])
        w_dec, ng_dec = scaled("decoupling", count["decoupling_units"])
        values = {
            "dividers": "\n".join(lines), "zero": "\n".join(zero),
            "w_nunit": device["nmos_unit"]["w"], "l_nunit": device["nmos_unit"]["l"],
            "ng_nunit": device["nmos_unit"]["ng"],
            "w_sink": w_sink, "ng_sink": ng_sink,
            "w_tail": device["tail"]["w"], "l_tail": device["tail"]["l"], "ng_tail": device["tail"]["ng"],
            "w_in": device["input"]["w"], "l_in": device["input"]["l"], "ng_in": device["input"]["ng"],
            "w_load": device["load"]["w"], "l_load": device["load"]["l"], "ng_load": device["load"]["ng"],
            "w_out": w_out, "l_out": device["output_unit"]["l"], "ng_out": ng_out,
            "w_dec": w_dec, "l_dec": device["decoupling"]["l"], "ng_dec": ng_dec,
            "cap_side": count["miller_side_um"], "miller_half": count["miller_units"] // 2,
            "w_sw": device["switch"]["w"], "l_sw": device["switch"]["l"], "ng_sw": device["switch"]["ng"],
            "w_pull": device["pull"]["w"], "l_pull": device["pull"]["l"], "ng_pull": device["pull"]["ng"],
        }
    except (KeyError, TypeError) as error:
        raise SchematicError(f"{SIZES.name}: sizes lack {error}") from error
    return values


def render(sizes=None):
    sizes = load(SIZES) if sizes is None else sizes
    text = generate.substitute(TEMPLATE, parameters(sizes))
    return generate.spice(GENERATOR, "cells/cmref/cmref.spice.in and sizes/cmref.toml", text)


def main(argv):
    return generate.write_views(argv, f"python3 {GENERATOR}", lambda: {"cmref.spice": render()})


if __name__ == "__main__":
    generate.run(main, SchematicError, "schematic")
