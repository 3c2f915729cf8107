"""Layout of the common-mode reference cmref from ANCIL primitives.

    klayout -zz -r cells/cmref/layout.py -rd out=build/cells
"""

import importlib.util
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from ancil import tech  # noqa: E402
from ancil.primitives import CapArray, CurrentMirror, DiffPair, Resistor  # noqa: E402

SIZES = ROOT / "sizes" / "cmref.toml"
GENERATOR = "cells/cmref/layout.py"
NAME = "cmref"
PORTS = ("VCM", "IBIAS", "PD", "VDD", "VSS")
CAP_COLUMNS = 4

# One tier of resistors, left to right, the two dividers mirrored about the centre. Heads of
# resistors in two tiers would line up, and a trunk from the lower tier would then cross a head
# of the upper one.
RESISTORS = (("RZA", "A", "AZA"), ("U1", "VT", "REF"), ("U2", "REF", "R2"), ("U3", "R2", "VSS"),
             ("U6", "FB", "VCM"), ("U5", "F1", "FB"), ("U4", "VF", "F1"), ("RZB", "A", "AZB"))


class LayoutError(ValueError):
    pass


def router():
    """The OTA's tier placer and trunk router (cells/ota/layout.py)."""
    spec = importlib.util.spec_from_file_location("ota_layout", ROOT / "cells" / "ota" / "layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def load(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LayoutError(f"{path}: {error}") from error


def parts(sizes, Part):
    """Parts in tiers from top to bottom, each tier left to right."""
    try:
        device, count, divider = sizes["device"], sizes["count"], sizes["divider"]
        n_unit, mirror_load, output = device["nmos_unit"], device["load"], device["output_unit"]
        tail, pair, switch = device["tail"], device["input"], device["switch"]
        pull, decoupling = device["pull"], device["decoupling"]
        segment = {"w": divider["segment_w"], "l": divider["segment_l"]}
        unit_segments, zero_segments = divider["unit_segments"], divider["zero_segments"]
        side, miller = count["miller_side_um"], count["miller_units"]
    except KeyError as error:
        raise LayoutError(f"{SIZES.name}: sizes lack {error}") from error

    def primitive(item):
        return lambda layout: item.draw(layout)

    def mirror(suffix, kind, unit, ratio, diode, nets):
        finger = tech.snap(unit["w"] / unit["ng"])
        return Part(suffix, primitive(CurrentMirror(
            name=f"{NAME}_{suffix}", kind=kind, w=finger * unit["ng"], l=unit["l"], fingers=unit["ng"],
            ratio=ratio, diode=diode)), nets)

    def resistor(name, plus, minus, segments):
        nets = {"PLUS": plus, "MINUS": minus}
        if minus == "VSS":
            nets["S"] = "VSS"    # the trunk from the head lands on the resistor's own rail
        return Part(name.lower(), primitive(Resistor(name=f"{NAME}_{name.lower()}", w=segment["w"], l=segment["l"],
                                                     segments=segments)), nets)

    tiers = [
        [mirror("switch", "pmos", switch, (1, 1, 1), False, {"D0": "VT", "D1": "VF", "D2": "SO", "G": "PD", "S": "VDD"}),
         mirror("load", "pmos", mirror_load, (1, 1), True, {"D1": "A", "G": "DA", "S": "VDD"}),
         mirror("output", "pmos", output, (count["output_units"],), False, {"D0": "VCM", "G": "A", "S": "SO"})],
        [mirror("tail", "nmos", tail, (1,), False, {"D0": "TAIL", "G": "IBIAS", "S": "VSS"}),
         mirror("bias", "nmos", n_unit, (1, count["sink_units"]), True, {"D1": "VCM", "G": "IBIAS", "S": "VSS"}),
         Part("input", primitive(DiffPair(name=f"{NAME}_input", kind="nmos", w=pair["w"], l=pair["l"],
                                          fingers=pair["ng"], common="source")),
              {"DA": "DA", "DB": "A", "GA": "FB", "GB": "REF", "S": "TAIL"})],
        [mirror("pull", "nmos", pull, (1, 1), False, {"D0": "IBIAS", "D1": "VCM", "G": "PD", "S": "VSS"}),
         mirror("hold", "nmos", pull, (1,), False, {"D0": "A", "G": "PD", "S": "VCM"}),
         mirror("decoupling", "nmos", decoupling, (count["decoupling_units"],), False,
                {"D0": "VSS", "G": "VCM", "S": "VSS"})],
    ]
    tiers.insert(0, [resistor(name, plus, minus, zero_segments if name.startswith("RZ") else unit_segments)
                     for name, plus, minus in RESISTORS])

    if miller % 2:
        raise LayoutError(f"{miller} Miller units do not split into two equal capacitors")
    caps = CapArray(name=f"{NAME}_miller", unit_w=side, unit_l=side, columns=CAP_COLUMNS,
                    capacitors=(("CA", miller // 2), ("CB", miller // 2)))
    tiers.append([Part("caps", primitive(caps), {"CA_T": "AZA", "CA_B": "VCM", "CB_T": "AZB", "CB_B": "VCM"},
                       cap=caps)])
    return tiers


def close_pads(ota):
    """Route as the OTA does, then fill the gap between two Metal2 landings of one trunk.

    Two Metal1 wires of one net less than a landing apart (a gate line over its rail) get two
    pads with a notch under the Metal2 space between them.
    """
    original = ota.route
    width, height = ota.PAD
    space = tech.RULES["Mn.b"]

    def route(top, nets):
        original(top, nets)
        for net in nets.values():
            ys = sorted({a.y for a in net.attachments if a.kind in ("line", "rail")})
            for low, high in zip(ys, ys[1:]):
                if high - low < height + space:
                    ota.box(top, "Metal2", net.x - width / 2, low, net.x + width / 2, high)

    ota.route = route


def main(out):
    sizes = load(SIZES)
    ota = router()
    close_pads(ota)

    # The OTA's build() takes its parts and ports from its own module, so both are set there.
    ota.parts = lambda name, sizes, modulator: parts(sizes, ota.Part)
    ota.PORTS = PORTS
    width, height = ota.build(NAME, sizes, None, out)

    lef = out / "lef" / f"{NAME}.lef"
    body = lef.read_text().split("\n", 1)[1]
    lef.write_text(f"# Generated by {GENERATOR} from sizes/cmref.toml.\n" + body)
    print(f"built {NAME}: {width:.2f} x {height:.2f} um, {width * height:.0f} um2")


if __name__ == "__main__":
    arguments = globals()
    try:
        main(Path(arguments.get("out", "build")))
    except Exception as error:  # klayout -zz exits 0 on an uncaught error
        import traceback
        traceback.print_exc()
        print(f"cmref layout: {error}", file=sys.stderr)
        sys.exit(1)
