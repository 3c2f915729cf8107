"""Write the bias generator's schematic from cells/bias/bias.spice.in and sizes/bias.toml.

    python3 cells/bias/schematic.py build/cells/spice
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from ancil import generate  # noqa: E402

TEMPLATE = Path(__file__).with_name("bias.spice.in")
SIZES = ROOT / "sizes" / "bias.toml"
GENERATOR = "cells/bias/schematic.py"


class SchematicError(ValueError):
    pass


def load(path=SIZES):
    return generate.read_toml(path, SchematicError)


def resistor_lines(sizes):
    """The rppd segments from NR to VSS, one instance each; the dummies are dropped by LVS."""
    from ancil.primitives import Resistor

    r = sizes["resistor"]
    resistor = Resistor(name="bias_res", w=r["w"], l=r["l"], segments=r["segments"], dummies=0)
    lines = [line for line in resistor.spice().splitlines() if line.startswith("XR")]
    return "\n".join(line.replace(" PLUS ", " NR ").replace(" MINUS ", " VSS ") for line in lines)


def parameters(sizes):
    try:
        n, p = sizes["nmos_unit"], sizes["pmos_unit"]
        m = sizes["reference"]["m"]
        start, logic = sizes["startup"], sizes["logic"]
        values = {
            "w_n": n["w"], "l_n": n["l"], "ng_n": n["ng"],
            "w_n2": round(n["w"] * m, 3), "ng_n2": n["ng"] * m,
            "w_p": p["w"], "l_p": p["l"], "ng_p": p["ng"],
            "w_logic_n": logic["w_n"], "w_logic_p": logic["w_p"], "l_logic": logic["l"],
            "resistor": resistor_lines(sizes),
        }
        for key, name in (("s1", "pullup"), ("s2", "sense"), ("s3", "inject"), ("s4", "clear")):
            values[f"w_{key}"], values[f"l_{key}"] = start[name]["w"], start[name]["l"]
    except (KeyError, TypeError) as error:
        raise SchematicError(f"sizes lack {error}") from error
    return values


def render(sizes=None):
    sizes = load() if sizes is None else sizes
    text = generate.substitute(TEMPLATE, parameters(sizes))
    return generate.spice(GENERATOR, "cells/bias/bias.spice.in and sizes/bias.toml", text)


def main(argv):
    return generate.write_views(argv, f"python3 {GENERATOR}", lambda: {"bias.spice": render()})


if __name__ == "__main__":
    generate.run(main, SchematicError, "schematic")
