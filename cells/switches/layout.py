"""Layout of insw, the bootstrapped input switches of one differential input, from SwitchPair rows.

    klayout -zz -r cells/switches/layout.py -rd out=build/cells
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
for folder in (ROOT, ROOT / "cells" / "switches"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import klayout.db as kdb  # noqa: E402

from ancil import tech  # noqa: E402
from ancil.core import box, label, place  # noqa: E402
from ancil.route import Ring, write_views  # noqa: E402

import schematic  # noqa: E402

GENERATOR = "cells/switches/layout.py"
NAME = "insw"
ROW_GAP = 1.2            # between the bounding boxes of two rows
GROUP_GAP = 2.0          # between the P and N groups
VIA = tech.RULES["Vn.a"]
ENCLOSURE = tech.RULES["Mn.c1"]
PAD = tech.snap(VIA + 2 * ENCLOSURE)
TRUNK = PAD              # Metal3 trunk width
VDD_INSET = 0.4          # VDD trunk inside the narrowest row's rail end


class LayoutError(RuntimeError):
    pass


def via(cell, layer, x, y):
    half = VIA / 2
    box(cell, layer, tech.snap(x - half), tech.snap(y - half), tech.snap(x - half) + VIA, tech.snap(y - half) + VIA)


def pad(cell, metal, x, y, width=PAD, height=PAD):
    box(cell, metal, tech.snap(x - width / 2), tech.snap(y - height / 2), tech.snap(x + width / 2), tech.snap(y + height / 2))


def clear_labels(cell):
    layout = cell.layout()
    for metal in tech.METALS:
        index = layout.find_layer(*tech.label_layer(metal))
        if index is not None:
            cell.shapes(index).clear()


def inner_gate_centre(primitive):
    """x of the innermost gate of the I half; the same for every finger count."""
    switch_left, _ = primitive.islands()
    return tech.snap(primitive.gate_lefts(switch_left, primitive.fingers)[-1] + primitive.l / 2)


def build(out):
    sizes = schematic.load()
    primitives = schematic.pairs(sizes)
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell(NAME)

    cells = {}
    for pair, primitive in primitives.items():
        cell = primitive.draw(layout)
        clear_labels(cell)
        cells[pair] = cell
    centres = {inner_gate_centre(p) for p in primitives.values()}
    if len(centres) != 1:
        raise LayoutError(f"the innermost gates do not line up: {sorted(centres)}")
    x_in = -centres.pop()
    narrowest = min(p.half_width() for p in primitives.values())
    x_vdd = tech.snap(narrowest - VDD_INSET)

    # ROWS: P group above N group, each row centred on x = 0
    placed = []
    y = 0.0
    for group, side in enumerate(schematic.SIDES):
        if group:
            y -= GROUP_GAP
        for pair, first, second in schematic.PAIRS:
            primitive, cell = primitives[pair], cells[pair]
            b = cell.bbox()
            height = (b.top - b.bottom) * tech.DBU
            dy = tech.snap(y - b.top * tech.DBU)
            place(top, cell, 0.0, dy)
            placed.append((side, pair, first, second, primitive, dy))
            y = tech.snap(dy + b.bottom * tech.DBU - ROW_GAP)

    trunks, rails = {}, []
    for side, pair, first, second, primitive, dy in placed:
        rows = primitive.rows()
        ck = tech.snap(dy + (rows["ck"][0] + rows["ck"][1]) / 2)
        bar_a = tech.snap(dy + rows["bar_A"])
        bar_b = tech.snap(dy + rows["bar_B"])
        vdd = tech.snap(dy + (rows["vdd"][0] + rows["vdd"][1]) / 2)
        vss = (tech.snap(dy + rows["vss"][0]), tech.snap(dy + rows["vss"][1]))
        ckb_low = tech.snap(dy + rows["ckb"][0])
        vdd_high = tech.snap(dy + rows["vdd"][1])

        # the PMOS gates are held off: CKB line strapped up into the VDD rail
        box(top, "Metal1", -0.13, ckb_low, 0.13, vdd_high)

        # gate: Via1 on the CK line, Metal2 down to a Via2 under the Metal3 trunk at x = 0
        via(top, "Via1", 0.0, ck)
        drop = tech.snap(ck - 0.45)
        box(top, "Metal2", -PAD / 2, drop - PAD / 2, PAD / 2, ck + PAD / 2)
        via(top, "Via2", 0.0, drop)
        trunks.setdefault(("G", side), []).append(drop)

        # input: Via2 on each half's A bar; the spare half of b3 has its B bar on the input too
        for x in (-x_in, x_in):
            via(top, "Via2", x, bar_a)
            trunks.setdefault(("IN", side, x), []).append(bar_a)
        if second is None:
            via(top, "Via2", x_in, bar_b)
            trunks[("IN", side, x_in)].append(bar_b)

        # VDD: Via1 and Via2 side by side on a Metal2 pad at each rail end
        for x in (-x_vdd, x_vdd):
            inward = 1 if x < 0 else -1
            via(top, "Via1", x + inward * 0.45, vdd)
            box(top, "Metal2", min(x, x + inward * 0.45) - PAD / 2, vdd - PAD / 2,
                max(x, x + inward * 0.45) + PAD / 2, vdd + PAD / 2)
            via(top, "Via2", x, vdd)
            trunks.setdefault(("VDD", x), []).append(vdd)

        # output labels on the B bars
        centre = tech.snap(primitive.islands()[0] + primitive.island_width(primitive.fingers) / 2)
        label(top, "Metal2", f"{first.upper()}{side}", centre, bar_b)
        if second is not None:
            label(top, "Metal2", f"{second.upper()}{side}", -centre, bar_b)
        rails.append((vss, primitive.half_width()))

    # METAL3 TRUNKS
    spans = {}
    for key, points in trunks.items():
        x = 0.0 if key[0] == "G" else key[-1]
        low, high = tech.snap(min(points) - PAD / 2), tech.snap(max(points) + PAD / 2)
        box(top, "Metal3", x - TRUNK / 2, low, x + TRUNK / 2, high)
        spans[key] = (x, low, high)

    # the two input trunks of a side meet on Metal2 below the gate drop of the side's last row
    for side in schematic.SIDES:
        left, right = spans[("IN", side, -x_in)], spans[("IN", side, x_in)]
        y_join = tech.snap(min(left[1], right[1], spans[("G", side)][1]) - 0.5)
        for key, (x, low, high) in ((("IN", side, -x_in), left), (("IN", side, x_in), right)):
            box(top, "Metal3", x - TRUNK / 2, y_join - PAD / 2, x + TRUNK / 2, low)
            via(top, "Via2", x, y_join)
        box(top, "Metal2", -x_in - PAD / 2, y_join - PAD / 2, x_in + PAD / 2, y_join + PAD / 2)
        label(top, "Metal3", f"IN{side}", x_in, tech.snap((right[1] + right[2]) / 2))
        x, low, high = spans[("G", side)]
        label(top, "Metal3", f"G{side}", x, tech.snap((low + high) / 2))
    x, low, high = spans[("VDD", x_vdd)]
    label(top, "Metal3", "VDD", x, tech.snap((low + high) / 2))
    # the two VDD trunks meet in every row through the rail itself

    # SUBSTRATE RING, VSS RAILS STRAPPED INTO IT
    ring = Ring(layout, top, NAME)
    for (low, high), half in rails:
        ring.strap(low, high, -half + 0.05, half - 0.05)
    ring.label_vss()

    return write_views(layout, top, out, f"# Generated by {GENERATOR} from sizes/switches.toml.\n",
                       schematic.INSW_PORTS)


if __name__ == "__main__":
    arguments = globals()
    try:
        width, height = build(Path(arguments.get("out", "build/cells")))
        print(f"built {NAME}: {width:.2f} x {height:.2f} um, {width * height:.0f} um2")
    except Exception as error:  # klayout -zz exits 0 on an uncaught error
        import traceback
        traceback.print_exc()
        print(f"switches layout: {error}", file=sys.stderr)
        sys.exit(1)
