from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from ancil import tech
from ancil.core import Primitive, box, label, place, subckt, um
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
    # VSS label on a Metal1 island, joined through Via1 and Metal2 to a Metal1 finger of the ring
    layout, top = ringed(with_vss=False)
    relabel(top, "VSS", None)
    x1, y1, _, _ = ring_box(top)
    box(top, "Metal1", x1 + 0.4, y1 + 0.9, x1 + 0.85, y1 + 1.3)
    box(top, "Metal1", x1 + 1.2, y1 + 0.9, x1 + 1.6, y1 + 1.3)
    label(top, "Metal1", "VSS", x1 + 1.4, y1 + 1.1)
    box(top, "Metal2", x1 + 0.6, y1 + 0.9, x1 + 1.55, y1 + 1.3)
    box(top, "Via1", x1 + 0.62, y1 + 1.005, x1 + 0.81, y1 + 1.195)
    box(top, "Via1", x1 + 1.3, y1 + 1.005, x1 + 1.49, y1 + 1.195)
    return layout, top


def metal2_over_ring():
    # VSS label on a Metal1 island, joined by a Metal2 bridge that lands on the ring itself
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


def _double(inner_by, outer_by, layers=("Activ", "Metal1")):
    """Ringed cell at the rule width inside a second ring labelled VSS; each `by` um is taken off a bottom side."""
    layout, top = ringed(width=RULE)
    if inner_by:
        for name in layers:
            narrow_side(top, name, RULE, "bottom", inner_by)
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
        for name in layers:
            cut(top, name, x1 + RULE, y1 + RULE - outer_by, x2 - RULE, y1 + RULE)
    return layout, top


def double_inner_narrow():
    return _double(STEP, 0.0)


def double_outer_narrow():
    return _double(0.0, STEP)


def double_both_narrow():
    return _double(STEP, 2 * STEP)


def double_outer_metal_beyond_tap():
    # outer tap narrowed under its Metal1, which leaves a Metal1 sliver outside the inner ring
    return _double(0.0, STEP, layers=("Activ",))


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


def ring_shifted():
    # ring instance moved 2 um to the left after the VSS straps were drawn to it
    layout, top = ringed(flat=False)
    rings = [instance for instance in top.each_inst() if instance.cell.name == f"{CELL}_ring"]
    assert len(rings) == 1, rings
    rings[0].transform(kdb.Trans(um(-2.0), 0))
    top.flatten(True)
    return layout, top


def vss_metal2_across_ring():
    # Metal2 on the ring's own net, through Via1 on the right side, running out of the ring
    layout, top = ringed(with_vss=False)
    _, y1, x2, y2 = ring_box(top)
    middle = tech.snap((y1 + y2) / 2)
    box(top, "Via1", x2 - 0.345, middle - 0.095, x2 - 0.155, middle + 0.095)
    box(top, "Metal2", x2 - 1.0, middle - 0.2, x2 + 1.0, middle + 0.2)
    return layout, top


def corner_notch():
    layout, top = ringed()
    x1, y1, _, _ = ring_box(top)
    for name in ("Activ", "Metal1"):
        cut(top, name, x1, y1, x1 + 0.1, y1 + 0.1)
    return layout, top


def two_holes():
    # a tap bar across the ring, left of the content, splits the opening in two
    layout, top = ringed()
    x1, y1, _, y2 = ring_box(top)
    for name in ("Activ", "Metal1"):
        box(top, name, x1 + 0.8, y1, x1 + 1.1, y2)
    box(top, "pSD", x1 + 0.77, y1, x1 + 1.13, y2)
    return layout, top


# CONTACTS PER SIDE
# A 30 um ring with Activ from 0 to 30 um on both axes, drawn by SubstrateRing, whose contacts are
# replaced by rows at given offsets: the lower-left corner of each contact along its side.
SPACED_SIZE = 30.0
SPACED_WIDTH = 0.5
SPACED_ROW = tuple(round(0.6 + 3.0 * k, 3) for k in range(10))


def spaced(bottom=SPACED_ROW, top=SPACED_ROW, left=SPACED_ROW, right=SPACED_ROW):
    layout = new_layout()
    cell = layout.create_cell(CELL)
    margin = tech.RULES["pSD.c1"]
    inner = SPACED_SIZE - 2 * SPACED_WIDTH
    SubstrateRing(name="spaced_ring", inner_w=inner, inner_h=inner, width=SPACED_WIDTH).draw_into(
        cell, -margin, -margin)
    clear(cell, "Cont")
    label(cell, "Metal1", "VSS", SPACED_WIDTH / 2, SPACED_SIZE / 2)
    stub = Stub(name="stub", with_vss=False).draw(layout)
    place(cell, stub, 14.0, 14.0)
    cell.flatten(True)

    size = tech.RULES["Cnt.a"]
    near = (SPACED_WIDTH - size) / 2
    far = SPACED_SIZE - near - size
    for offset in bottom:
        box(cell, "Cont", offset, near, offset + size, near + size)
    for offset in top:
        box(cell, "Cont", offset, far, offset + size, far + size)
    for offset in left:
        box(cell, "Cont", near, offset, near + size, offset + size)
    for offset in right:
        box(cell, "Cont", far, offset, far + size, offset + size)
    return layout, cell


def spaced_good():
    return spaced()


def spaced_bottom_bare():
    return spaced(bottom=())


def spaced_top_bare():
    return spaced(top=())


def spaced_left_bare():
    return spaced(left=())


def spaced_right_bare():
    return spaced(right=())


def spaced_gap_at_rule():
    return spaced(bottom=(0.6, 12.76, 24.92))


def spaced_gap_over_rule():
    return spaced(bottom=(0.6, 12.765, 24.92))


def spaced_end_at_rule():
    return spaced(bottom=(6.0, 18.16, 24.0), right=(0.6, 12.76, 23.84))


def spaced_start_over_rule():
    return spaced(bottom=(6.005, 18.165, 24.0))


def spaced_end_over_rule():
    return spaced(right=(0.6, 12.76, 23.835))


def spaced_longer_gap_top():
    return spaced(bottom=(0.6, 13.76, 24.92), top=(0.6, 14.76, 24.92))


def spaced_longer_gap_bottom():
    return spaced(bottom=(0.6, 14.76, 24.92), top=(0.6, 13.76, 24.92))


# BURIED RING
# n+ tap ring with Activ from 0 to 8 um under NWell, over an nBuLay ring whose outer edge is at
# -0.5 um, with an npn stub (TRANS crossed by EmWind) inside, all inside a substrate ring.
BURIED_SIZE = 8.0
NBL_OUTER = -0.5
NBL_RULE = tech.RULES["NBL.a"]


def ring_boxes(cell, name, x1, y1, x2, y2, width):
    box(cell, name, x1, y1, x2, y1 + width)
    box(cell, name, x1, y2 - width, x2, y2)
    box(cell, name, x1, y1 + width, x1 + width, y2 - width)
    box(cell, name, x2 - width, y1 + width, x2, y2 - width)


def npn_stub(cell, x, y):
    box(cell, "TRANS", x, y, x + 2.0, y + 0.8)
    box(cell, "EmWind", x + 0.965, y - 0.05, x + 1.035, y + 0.85)


def buried(width=0.5, nbl_width=1.5, well=0.3, with_npn=True, with_ring=True):
    """Buried ring case; well is the NWell beyond the tap on each side, um."""
    layout = new_layout()
    cell = layout.create_cell(CELL)
    size = BURIED_SIZE
    if with_ring:
        ring_boxes(cell, "Activ", 0.0, 0.0, size, size, width)
        ring_boxes(cell, "Metal1", 0.0, 0.0, size, size, width)
        ring_boxes(cell, "NWell", -well, -well, size + well, size + well, width + 2 * well)
        ring_boxes(cell, "nBuLay", NBL_OUTER, NBL_OUTER, size - NBL_OUTER, size - NBL_OUTER, nbl_width)
        contact = tech.RULES["Cnt.a"]
        near = tech.snap((width - contact) / 2)
        far = size - near - contact
        for k in range(7):
            offset = 0.6 + k
            for x, y in ((offset, near), (offset, far), (near, offset), (far, offset)):
                box(cell, "Cont", x, y, x + contact, y + contact)
        label(cell, "Metal1", "VDD", width / 2, size / 2)
    if with_npn:
        npn_stub(cell, 3.0, 3.6)

    substrate = SubstrateRing(name="buried_substrate", inner_w=size + 6.0, inner_h=size + 6.0)
    edge = substrate.margin + substrate.width + 3.0
    substrate.draw_into(cell, -edge, -edge)
    label(cell, "Metal1", "VSS", -edge + substrate.margin + substrate.width / 2, size / 2)
    if not with_ring:
        box(cell, "Metal1", 2.0, 2.0, 6.0, 2.4)     # something besides the npn for the substrate ring to guard
    return layout, cell


def buried_good():
    return buried()


def buried_at_rule():
    return buried(width=RULE, nbl_width=NBL_RULE)


def buried_without_npn():
    return buried(with_npn=False)


def buried_tap_gap():
    layout, cell = buried()
    cut(cell, "Activ", 3.8, -0.1, 4.2, 0.6)
    return layout, cell


def buried_metal_gap():
    layout, cell = buried()
    cut(cell, "Metal1", 3.8, -0.1, 4.2, 0.6)
    return layout, cell


def buried_nbl_gap():
    layout, cell = buried()
    cut(cell, "nBuLay", 3.8, -0.6, 4.2, 1.1)
    return layout, cell


def buried_tap_narrow():
    layout, cell = buried(width=RULE)
    cut(cell, "Activ", RULE, RULE - STEP, BURIED_SIZE - RULE, RULE)
    return layout, cell


def _nbl_narrow(bottom, top):
    """nBuLay ring at NBL.a with `bottom` and `top` um taken off the outer edges of those sides."""
    layout, cell = buried(nbl_width=NBL_RULE)
    low, high = NBL_OUTER, BURIED_SIZE - NBL_OUTER
    if bottom:
        cut(cell, "nBuLay", low - 0.1, low, high + 0.1, low + bottom)
    if top:
        cut(cell, "nBuLay", low - 0.1, high - top, high + 0.1, high)
    return layout, cell


def buried_nbl_narrow():
    return _nbl_narrow(STEP, 0.0)


def buried_nbl_narrower_bottom():
    return _nbl_narrow(2 * STEP, STEP)


def buried_nbl_narrower_top():
    return _nbl_narrow(STEP, 2 * STEP)


def buried_missing():
    return buried(with_ring=False)


def buried_without_nbl():
    layout, cell = buried()
    clear(cell, "nBuLay")
    return layout, cell


def buried_npn_outside():
    layout, cell = buried(with_npn=False)
    npn_stub(cell, 8.8, 3.6)
    return layout, cell


def buried_unlabelled():
    layout, cell = buried()
    relabel(cell, "VDD", None)
    return layout, cell


def buried_wrong_label():
    layout, cell = buried()
    relabel(cell, "VDD", "VSS")
    return layout, cell


def buried_second_label():
    layout, cell = buried()
    label(cell, "Metal1", "VSS", BURIED_SIZE / 2, 0.25)
    return layout, cell


def buried_left_bare():
    layout, cell = buried()
    cut(cell, "Cont", 0.0, 0.5, 0.5, BURIED_SIZE - 0.5)
    return layout, cell


# NWell around the tap
WELL_RULE = tech.RULES["NW.e"]


def buried_well_at_rule():
    return buried(well=WELL_RULE)


def _well_short(bottom, top):
    """NWell at NW.e with `bottom` and `top` um taken off the inner edges of those sides."""
    layout, cell = buried(well=WELL_RULE)
    inner = 0.5 + WELL_RULE
    if bottom:
        cut(cell, "NWell", inner, inner - bottom, BURIED_SIZE - inner, inner)
    if top:
        cut(cell, "NWell", inner, BURIED_SIZE - inner, BURIED_SIZE - inner, BURIED_SIZE - inner + top)
    return layout, cell


def buried_well_short():
    return _well_short(STEP, 0.0)


def buried_well_shorter_bottom():
    return _well_short(2 * STEP, STEP)


def buried_well_shorter_top():
    return _well_short(STEP, 2 * STEP)


def buried_well_at_tap_edge():
    # NWell of the left side cut back to the outer edge of the tap
    layout, cell = buried()
    cut(cell, "NWell", -0.4, -0.4, 0.0, BURIED_SIZE + 0.4)
    return layout, cell


# Content of a buried ring, with the substrate ring's inner edge at -3 um and 11 um
def buried_device_outside():
    layout, cell = buried()
    box(cell, "Activ", 9.0, 3.0, 10.0, 5.0)
    box(cell, "GatPoly", 8.8, 3.9, 10.2, 4.1)
    return layout, cell


def buried_signal_across():
    layout, cell = buried()
    box(cell, "Metal2", 4.0, 2.0, 10.0, 2.4)
    label(cell, "Metal2", "OUT", 9.5, 2.2)
    return layout, cell


def buried_own_net_beyond():
    # VDD Metal1 from the ring's right side out towards the substrate ring
    layout, cell = buried()
    box(cell, "Metal1", 7.6, 5.0, 10.0, 5.4)
    return layout, cell


def _vss_bridge(outer_x1):
    """npn case with a VSS pad inside the ring carried on Metal2 across its left side to a Metal1 rail outside."""
    layout, cell = buried()
    via = tech.RULES["V1.a"]
    box(cell, "Metal1", 1.0, 1.1, 1.6, 1.5)
    box(cell, "Metal2", -2.2, 1.1, 1.6, 1.5)
    box(cell, "Metal1", outer_x1, 1.1, -1.7, 1.5)
    for x in (1.205, -2.0):
        box(cell, "Via1", x, 1.205, x + via, 1.205 + via)
    return layout, cell


def buried_vss_bridge():
    return _vss_bridge(-3.1)


def buried_vss_by_name():
    # the outer rail stops short of the substrate ring and is joined to it by its label only
    layout, cell = _vss_bridge(-2.6)
    label(cell, "Metal1", "VSS", -2.2, 1.3)
    return layout, cell


CASES = {function.__name__: function for function in (
    good, good_label_on_ring, at_rule, activ_gap, metal_gap, psd_gap, nwell_over_ring,
    activ_narrow_bottom, activ_narrow_top, metal_narrow_bottom, metal_narrow_top,
    activ_narrower_bottom, activ_narrower_top, metal_narrower_bottom, metal_narrower_top,
    no_ring, ring_and_marks_removed, unlabelled, wrong_label, second_label, label_off_ring,
    tied_through_metal2, metal2_over_ring, device_outside, metal2_across_ring, no_contacts,
    double_inner_narrow, double_outer_narrow, double_both_narrow, double_outer_metal_beyond_tap,
    npn_inside, ring_only, empty_cell, ring_shifted, vss_metal2_across_ring, corner_notch, two_holes,
    spaced_good, spaced_bottom_bare, spaced_top_bare, spaced_left_bare, spaced_right_bare,
    spaced_gap_at_rule, spaced_gap_over_rule, spaced_end_at_rule, spaced_start_over_rule, spaced_end_over_rule,
    spaced_longer_gap_top, spaced_longer_gap_bottom,
    buried_good, buried_at_rule, buried_without_npn, buried_tap_gap, buried_metal_gap, buried_nbl_gap,
    buried_tap_narrow, buried_nbl_narrow, buried_nbl_narrower_bottom, buried_nbl_narrower_top,
    buried_missing, buried_without_nbl, buried_npn_outside,
    buried_unlabelled, buried_wrong_label, buried_second_label, buried_left_bare,
    buried_well_at_rule, buried_well_short, buried_well_shorter_bottom, buried_well_shorter_top,
    buried_well_at_tap_edge, buried_device_outside, buried_signal_across, buried_own_net_beyond,
    buried_vss_bridge, buried_vss_by_name,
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
