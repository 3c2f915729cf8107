from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from ancil import tech
from ancil.core import Primitive, box, label, subckt, um
from ancil.primitives import Ringed, SubstrateRing

CELL = "guarded"
STEP = tech.GRID
RULE = tech.RING_MIN_WIDTH


@dataclass(frozen=True, kw_only=True)
class Stub(Primitive):
    """An Activ strip under one GatPoly finger, a signal rail and optionally a VSS rail."""

    with_vss: bool = True

    @property
    def ports(self):
        return ("A", "VSS") if self.with_vss else ("A",)

    def spice(self):
        return subckt(self.name, self.ports, [])

    def draw(self, layout):
        cell = layout.create_cell(self.name)
        box(cell, "Activ", 0.0, 0.0, 2.0, 1.0)
        box(cell, "GatPoly", 0.9, -0.2, 1.1, 1.2)
        box(cell, "Metal1", 0.0, 1.5, 2.0, 1.8)
        label(cell, "Metal1", "A", 1.0, 1.65)
        if self.with_vss:
            box(cell, "Metal1", 0.0, -0.8, 2.0, -0.5)
            label(cell, "Metal1", "VSS", 1.0, -0.65)
        return cell


# LAYOUT HELPERS
def new_layout():
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    return layout


def ringed(width=0.5, with_vss=True, flat=True):
    layout = new_layout()
    top = Ringed(name=CELL, content=Stub(name="stub", with_vss=with_vss), ring_width=width).draw(layout)
    if flat:
        top.flatten(True)
    return layout, top


def ring_box(top):
    """Outer corners of the Activ ring drawn by SubstrateRing at the origin, um."""
    margin = tech.RULES["pSD.c1"]
    b = top.bbox()
    return (margin, margin, b.right * tech.DBU - margin, b.top * tech.DBU - margin)


def cut(top, name, x1, y1, x2, y2):
    layout = top.layout()
    index = layout.layer(*tech.layer(name))
    left = kdb.Region(top.shapes(index)) - kdb.Region(kdb.Box(um(x1), um(y1), um(x2), um(y2)))
    top.shapes(index).clear()
    top.shapes(index).insert(left)


def clear(top, name, purpose="drawing"):
    top.shapes(top.layout().layer(*tech.layer(name, purpose))).clear()


def texts(top, metal="Metal1"):
    index = top.layout().layer(*tech.label_layer(metal))
    return top.shapes(index)


def relabel(top, old, new):
    shapes = texts(top)
    for shape in list(shapes.each()):
        if shape.is_text() and shape.text_string == old:
            if new is None:
                shapes.erase(shape)
            else:
                shape.text_string = new


def narrow_side(top, name, width, side, by):
    """Take `by` um off the inner edge of one side of a ring of the given width."""
    x1, y1, x2, y2 = ring_box(top)
    if side == "bottom":
        cut(top, name, x1 + width, y1 + width - by, x2 - width, y1 + width)
    elif side == "top":
        cut(top, name, x1 + width, y2 - width, x2 - width, y2 - width + by)
    else:
        raise ValueError(side)


def bottom_gap(top, name, width):
    x1, y1, x2, _ = ring_box(top)
    middle = tech.snap((x1 + x2) / 2)
    cut(top, name, middle - 0.2, y1 - 0.1, middle + 0.2, y1 + width + 0.1)


# CASES
def good():
    return ringed()


def good_label_on_ring():
    return ringed(with_vss=False)


def at_rule():
    return ringed(width=RULE)


def activ_gap():
    layout, top = ringed()
    bottom_gap(top, "Activ", 0.5)
    return layout, top


def metal_gap():
    layout, top = ringed()
    bottom_gap(top, "Metal1", 0.5)
    return layout, top


def psd_gap():
    layout, top = ringed()
    bottom_gap(top, "pSD", 0.5)
    return layout, top


def nwell_over_ring():
    layout, top = ringed()
    x1, y1, x2, _ = ring_box(top)
    box(top, "NWell", x1 - 0.4, y1 - 0.4, x1 + 1.5, y1 + 1.0)
    return layout, top


def _narrow(name, cuts):
    layout, top = ringed(width=RULE)
    for side, by in cuts:
        narrow_side(top, name, RULE, side, by)
    return layout, top


def activ_narrow_bottom():
    return _narrow("Activ", [("bottom", STEP)])


def activ_narrow_top():
    return _narrow("Activ", [("top", STEP)])


def metal_narrow_bottom():
    return _narrow("Metal1", [("bottom", STEP)])


def metal_narrow_top():
    return _narrow("Metal1", [("top", STEP)])


def activ_narrower_bottom():
    return _narrow("Activ", [("bottom", 2 * STEP), ("top", STEP)])


def activ_narrower_top():
    return _narrow("Activ", [("bottom", STEP), ("top", 2 * STEP)])


def metal_narrower_bottom():
    return _narrow("Metal1", [("bottom", 2 * STEP), ("top", STEP)])


def metal_narrower_top():
    return _narrow("Metal1", [("bottom", STEP), ("top", 2 * STEP)])


def no_ring():
    layout = new_layout()
    Stub(name=CELL).draw(layout)
    return layout, layout.cell(CELL)


def ring_and_marks_removed():
    # The ring is removed with its own cell, instance and the VSS label that Ringed writes for it.
    layout, top = ringed(with_vss=False, flat=False)
    layout.delete_cell(layout.cell(f"{CELL}_ring").cell_index())
    relabel(top, "VSS", None)
    top.flatten(True)
    return layout, top


def unlabelled():
    layout, top = ringed(with_vss=False)
    relabel(top, "VSS", None)
    return layout, top


def wrong_label():
    layout, top = ringed(with_vss=False)
    relabel(top, "VSS", "VDD")
    return layout, top


def second_label():
    layout, top = ringed(with_vss=False)
    x1, y1, _, _ = ring_box(top)
    label(top, "Metal1", "VDD", x1 + 0.25, y1 + 0.25)
    return layout, top


def label_off_ring():
    layout, top = ringed(with_vss=False)
    relabel(top, "VSS", None)
    x1, y1, _, _ = ring_box(top)
    box(top, "Metal1", x1 + 0.9, y1 + 0.9, x1 + 1.3, y1 + 1.3)
    label(top, "Metal1", "VSS", x1 + 1.1, y1 + 1.1)
    return layout, top


def tied_through_metal2():
    # VSS label on a Metal1 island, joined to the ring by Via1 and a Metal2 bridge
    layout, top = ringed(with_vss=False)
    relabel(top, "VSS", None)
    x1, y1, _, _ = ring_box(top)
    box(top, "Metal1", x1 + 1.0, y1 + 0.9, x1 + 1.4, y1 + 1.3)
    label(top, "Metal1", "VSS", x1 + 1.2, y1 + 1.1)
    box(top, "Metal2", x1 + 0.05, y1 + 0.05, x1 + 1.4, y1 + 1.3)
    box(top, "Via1", x1 + 0.155, y1 + 0.155, x1 + 0.345, y1 + 0.345)
    box(top, "Via1", x1 + 1.105, y1 + 1.005, x1 + 1.295, y1 + 1.195)
    return layout, top


def device_outside():
    layout, top = ringed()
    b = top.bbox()
    right = b.right * tech.DBU
    box(top, "Activ", right + 1.0, 1.0, right + 3.0, 2.0)
    box(top, "GatPoly", right + 1.9, 0.8, right + 2.1, 2.2)
    return layout, top


def metal2_across_ring():
    layout, top = ringed()
    b = top.bbox()
    box(top, "Metal2", 1.5, 2.0, b.right * tech.DBU + 2.0, 2.4)
    return layout, top


def no_contacts():
    layout, top = ringed()
    clear(top, "Cont")
    return layout, top


def _double(inner_by, outer_by):
    """Ringed cell at the rule width inside a second ring labelled VSS; each `by` um is taken off a bottom side."""
    layout, top = ringed(width=RULE)
    if inner_by:
        narrow_side(top, "Activ", RULE, "bottom", inner_by)
    b = top.bbox()
    gap = 1.0
    outer = SubstrateRing(name="outer", inner_w=tech.snap(b.width() * tech.DBU + 2 * gap),
                          inner_h=tech.snap(b.height() * tech.DBU + 2 * gap), width=RULE)
    edge = outer.margin + RULE + gap
    outer.draw_into(top, -edge, -edge)
    label(top, "Metal1", "VSS", -edge + outer.margin + RULE / 2, outer.outer[1] / 2 - edge)
    if outer_by:
        x1, y1 = -edge + outer.margin, -edge + outer.margin
        x2 = -edge + outer.outer[0] - outer.margin
        cut(top, "Activ", x1 + RULE, y1 + RULE - outer_by, x2 - RULE, y1 + RULE)
    return layout, top


def double_inner_narrow():
    return _double(STEP, 0.0)


def double_outer_narrow():
    return _double(0.0, STEP)


def double_both_narrow():
    return _double(STEP, 2 * STEP)


def npn_inside():
    layout, top = ringed()
    x1, y1, _, _ = ring_box(top)
    box(top, "TRANS", x1 + 1.0, y1 + 3.6, x1 + 2.0, y1 + 4.4)
    box(top, "EmWind", x1 + 1.465, y1 + 3.55, x1 + 1.535, y1 + 4.45)
    return layout, top


def ring_only():
    layout = new_layout()
    ring = SubstrateRing(name=CELL, inner_w=4.0, inner_h=4.0)
    ring.draw(layout)
    return layout, layout.cell(CELL)


def empty_cell():
    layout = new_layout()
    return layout, layout.create_cell(CELL)


CASES = {function.__name__: function for function in (
    good, good_label_on_ring, at_rule, activ_gap, metal_gap, psd_gap, nwell_over_ring,
    activ_narrow_bottom, activ_narrow_top, metal_narrow_bottom, metal_narrow_top,
    activ_narrower_bottom, activ_narrower_top, metal_narrower_bottom, metal_narrower_top,
    no_ring, ring_and_marks_removed, unlabelled, wrong_label, second_label, label_off_ring,
    tied_through_metal2, device_outside, metal2_across_ring, no_contacts,
    double_inner_narrow, double_outer_narrow, double_both_narrow, npn_inside, ring_only, empty_cell,
)}


# FILES
def write_case(name, folder):
    layout, _ = CASES[name]()
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path


def write_no_cells(folder):
    path = Path(folder) / "no_cells.gds"
    new_layout().write(str(path))
    return path


def write_garbage(folder):
    path = Path(folder) / "garbage.gds"
    path.write_bytes(b"this is not a GDS stream\n" * 8)
    return path


def write_list(folder, entries, name="rings.toml"):
    """Ring list with one [[ring]] table per dict of entries."""
    lines = []
    for entry in entries:
        lines.append("[[ring]]")
        for key, value in entry.items():
            lines.append(f"{key} = {value!r}" if not isinstance(value, str) else f'{key} = "{value}"')
        lines.append("")
    path = Path(folder) / name
    path.write_text("\n".join(lines))
    return path


def entry(gds, cell=CELL, kind="substrate", net="VSS"):
    return {"cell": cell, "gds": str(gds), "kind": kind, "net": net}
