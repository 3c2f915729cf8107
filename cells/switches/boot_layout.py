"""Layout of boot, the bootstrap driver of the input switches, placed and routed by ancil.route.

    klayout -zz -r cells/switches/boot_layout.py -rd out=build/cells
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
for folder in (ROOT, ROOT / "cells" / "switches"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

from ancil import route, tech  # noqa: E402
from ancil.core import box, label, place  # noqa: E402
from ancil.primitives import CurrentMirror  # noqa: E402
from ancil.route import LayoutError, Part  # noqa: E402

import schematic  # noqa: E402

GENERATOR = "cells/switches/boot_layout.py"
NAME = "boot"
WELL = "Y"               # the boosted node, bulk of every PMOS

# BOOST CAPACITOR EXITS
PLATE_SPACE = 0.6        # Metal5 landing to the bottom plate, Mn.f for a plate over 10 um
TOP_STUB = tech.RULES["TM1.a"]
TOP_VIA = tech.RULES["TV1.a"]
LANDING = tech.snap(TOP_VIA + 2 * tech.RULES["TV1.c"])
VIA = tech.RULES["Vn.a"]
STACK_PAD = 0.40         # Metal3 and Metal4 under a stacked via, over Mn.d in area
EXIT_RISE = 0.8          # Via4 above the Metal5 landing or tab edge
STACK_BAR = 0.62         # Metal2 bar over a stack, over Mn.d in area
BAR_RISE = 0.6
STUB_OVERLAP = 2.0       # stub into the top plate's own TopMetal1


def via(cell, layer, x, y, size=VIA):
    half = size / 2
    box(cell, layer, tech.snap(x - half), tech.snap(y - half), tech.snap(x - half) + size, tech.snap(y - half) + size)


def stack(cell, x, y, port):
    """Via4 down to Metal2, and a Metal2 bar labelled port BAR_RISE above it.

    The bar sits above the stack, so the trunk that the router lands on it starts clear of the
    stack's Metal3 pad and its Via2 never meets the stack's.
    """
    half = STACK_PAD / 2
    for metal in ("Metal4", "Metal3"):
        box(cell, metal, x - half, y - half, x + half, y + half)
    for layer in ("Via4", "Via3", "Via2"):
        via(cell, layer, x, y)
    bar = tech.snap(y + BAR_RISE)
    box(cell, "Metal2", x - 0.15, y - 0.15, x + 0.15, bar)
    length = STACK_BAR / 2
    box(cell, "Metal2", x - length, bar - route.BAR / 2, x + length, bar + route.BAR / 2)
    label(cell, "Metal2", port, x, bar)


def boost_capacitor(side):
    """One cap_cmim of the kit, both plates brought down to Metal2 bars above it.

    The top plate's bar may only be extended to the left and the bottom plate's only to the right
    (the _I and _Q ends of ancil.route), so neither can reach the other plate's via stack.
    """

    def draw(layout):
        cell = layout.create_cell(f"{NAME}_cb")
        device = tech.device_cell(layout, "cmim", {"w": side * 1e-6, "l": side * 1e-6})
        place(cell, device, 0.0, 0.0)
        edge = tech.RULES["MIM.c"]
        plate_top = tech.snap(side + edge)

        # top plate: TopMetal1 stub over the plate edge to a TopVia1 on a Metal5 landing
        x_top = tech.snap(side / 4)
        y_via = tech.snap(plate_top + PLATE_SPACE + LANDING / 2)
        box(cell, "TopMetal1", x_top - TOP_STUB / 2, side - STUB_OVERLAP, x_top + TOP_STUB / 2, y_via + TOP_STUB / 2)
        via(cell, "TopVia1", x_top, y_via, TOP_VIA)
        y_exit = tech.snap(y_via + EXIT_RISE)
        box(cell, "Metal5", x_top - LANDING / 2, y_via - LANDING / 2, x_top + LANDING / 2, y_exit + 0.15)
        stack(cell, x_top, y_exit, "T_I")

        # bottom plate: Metal5 tab up to the same height
        x_bottom = tech.snap(3 * side / 4)
        box(cell, "Metal5", x_bottom - LANDING / 2, plate_top - 0.1, x_bottom + LANDING / 2, y_exit + 0.15)
        stack(cell, x_bottom, y_exit, "B_Q")
        return cell

    return draw


def parts(sizes):
    """PMOS on the boosted well, NMOS beneath, the boost capacitor at the bottom.

    The order within each tier keeps the Metal3 and Metal4 within 2 % of the least that any
    order which routes needs.
    """
    try:
        b = sizes["bootstrap"]
        main = (b["device_w"], b["device_l"])
        safe = (b["reliability_w"], b["reliability_l"])
        keeper = (b["keeper_w"], b["keeper_l"])
        side = b["cb_side_um"]
    except KeyError as error:
        raise LayoutError(f"sizes/switches.toml lacks {error}") from None

    def mirror(name, kind, size, ratio, nets):
        w, l = size
        primitive = CurrentMirror(name=f"{NAME}_{name}", kind=kind, w=w, l=l, ratio=ratio, diode=False)
        return Part(name, lambda layout: primitive.draw(layout), nets)

    # XMY is symmetric, so Y is taken as its source and VDD as its drain
    upper = [
        mirror("myg", "pmos", main, (1,), {"D0": "G", "G": "Z", "S": WELL, "VDD": WELL}),
        mirror("mz", "pmos", keeper, (1,), {"D0": "Z", "G": "G", "S": WELL, "VDD": WELL}),
        mirror("my", "pmos", main, (1,), {"D0": "VDD", "G": "G", "S": WELL, "VDD": WELL}),
    ]
    # XMZB with XMXV on their common X, XMX with XMG1 on VSS
    lower = [
        mirror("mza", "nmos", main, (1,), {"D0": "Z", "G": "CK", "S": "X"}),
        mirror("track", "nmos", main, (1, 1), {"D0": "Z", "D1": "VIN", "G": "G", "S": "X"}),
        mirror("hold", "nmos", main, (1, 1), {"D0": "X", "D1": "GS", "G": "CKB", "S": "VSS"}),
        mirror("mg2", "nmos", safe, (1,), {"D0": "G", "G": "VDD", "S": "GS"}),
    ]
    capacitor = [Part("cb", boost_capacitor(side), {"T_I": WELL, "B_Q": "X"})]
    return [upper, lower, capacitor]


class WellAttach:
    """Attachments of each placed part, with the PMOS supply rail on the well's own net, Y.

    It also fills the n-well across the gap to the PMOS part placed before, so that the three
    form one island on Y.
    """

    def __init__(self):
        self.wells = []

    def __call__(self, top, part, cell, trans, reach):
        wires = route.attachments(part, cell, trans, reach)
        if part.nets.get("VDD") == WELL:
            for wire in wires:
                if wire.kind == "rail" and wire.net == "VDD":
                    wire.net = WELL
            self.join(top, cell, trans)
        return wires

    def join(self, top, cell, trans):
        layout = cell.layout()
        index = layout.find_layer(*tech.layer("NWell"))
        well = [shape.bbox().transformed(trans) for shape in cell.shapes(index).each()][0]
        dbu = tech.DBU
        for other in self.wells:
            gap = well.left - other.right
            if 0 < gap <= tech.dbu(route.PART_GAP):
                low, high = max(other.bottom, well.bottom), min(other.top, well.top)
                box(top, "NWell", other.right * dbu, low * dbu, well.left * dbu, high * dbu)
        self.wells.append(well)


def build(out):
    sizes = schematic.load()
    header = f"# Generated by {GENERATOR} from sizes/switches.toml.\n"
    return route.build(NAME, parts(sizes), schematic.BOOT_PORTS, out, header, attach=WellAttach())


if __name__ == "__main__":
    arguments = globals()
    try:
        width, height = build(Path(arguments.get("out", "build/cells")))
        print(f"built {NAME}: {width:.2f} x {height:.2f} um, {width * height:.0f} um2")
    except Exception as error:  # klayout -zz exits 0 on an uncaught error
        import traceback
        traceback.print_exc()
        print(f"boot layout: {error}", file=sys.stderr)
        sys.exit(1)
