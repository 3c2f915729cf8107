import dataclasses
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from ancil import tech
from ancil.examples import BURIED_RING, CAP_ARRAY, CURRENT_MIRROR, DIFF_PAIR, NPN_PAIR, SWITCH_PAIR
from ancil.primitives import Buried

EXAMPLES = {example.name: example for example in
            (CAP_ARRAY, SWITCH_PAIR, DIFF_PAIR, CURRENT_MIRROR, NPN_PAIR, BURIED_RING)}
SIDES = ("bottom", "top", "left", "right")
BESIDE_GAP = 2.0          # content's cell edge to a moved buried ring, um
SHEET_HOLE = 0.5          # hole in a filled nBuLay sheet, um
SHEET_HOLE_INSET = 0.2    # that hole from the inner corner of the old ring, um


# DRAWING
def draw(name):
    """Example cell at the origin as ancil/build.py places it, not yet flattened."""
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    cell = EXAMPLES[name].draw(layout)
    b = cell.bbox()
    if b.left != 0 or b.bottom != 0:
        cell.transform(kdb.Trans(-b.left, -b.bottom))
    return layout, cell


def ring_instance(cell):
    found = [instance for instance in cell.each_inst() if instance.cell.name == f"{cell.name}_ring"]
    if len(found) != 1:
        raise ValueError(f"{cell.name}: expected one instance of {cell.name}_ring, found {len(found)}")
    return found[0]


def ring_strip(cell, side):
    """Activ strip of one whole side of the example's ring, corners included, in dbu."""
    outer = ring_instance(cell).bbox()
    margin = tech.dbu(tech.RULES["pSD.c1"])
    width = tech.dbu(EXAMPLES[cell.name].ring_width)
    x1, y1, x2, y2 = outer.left + margin, outer.bottom + margin, outer.right - margin, outer.top - margin
    return {
        "bottom": kdb.Box(x1, y1, x2, y1 + width),
        "top": kdb.Box(x1, y2 - width, x2, y2),
        "left": kdb.Box(x1, y1, x1 + width, y2),
        "right": kdb.Box(x2 - width, y1, x2, y2),
    }[side]


# MUTATIONS
def contacts_removed(name, side):
    """Flattened example with every Cont on one side of its ring erased; returns layout, cell, count."""
    layout, cell = draw(name)
    strip = ring_strip(cell, side)
    cell.flatten(True)
    shapes = cell.shapes(layout.layer(*tech.layer("Cont")))
    doomed = [shape for shape in shapes.each() if strip.contains(shape.bbox().p1) and strip.contains(shape.bbox().p2)]
    for shape in doomed:
        shapes.erase(shape)
    return layout, cell, len(doomed)


def ring_moved(name, dx):
    """Flattened example whose ring instance (and any label on the ring) is moved by dx um."""
    layout, cell = draw(name)
    instance = ring_instance(cell)
    strips = [ring_strip(cell, side) for side in SIDES]
    shift = kdb.Trans(tech.dbu(dx), 0)
    moved = 0
    for metal in tech.METALS:
        index = layout.find_layer(*tech.label_layer(metal))
        if index is None:
            continue
        for shape in list(cell.shapes(index).each()):
            if shape.is_text() and any(strip.contains(shape.text.trans.disp.to_p()) for strip in strips):
                shape.transform(shift)
                moved += 1
    instance.transform(shift)
    cell.flatten(True)
    return layout, cell, moved


def ring_deleted(name):
    """Flattened example whose ring cell is deleted together with its instance."""
    layout, cell = draw(name)
    layout.delete_cell(ring_instance(cell).cell_index)
    cell.flatten(True)
    return layout, cell


def buried_layer_removed(name):
    """Flattened example without any nBuLay."""
    layout, cell = draw(name)
    cell.flatten(True)
    cell.shapes(layout.layer(*tech.layer("nBuLay"))).clear()
    return layout, cell


def buried_ring_deleted(name):
    """Flattened example whose BuriedRing cell is deleted with its instance, its VDD label left in place."""
    layout, cell = draw(name)
    rings = [c for c in layout.each_cell() if c.name == f"{EXAMPLES[name].content.name}_ring"]
    if len(rings) != 1:
        raise ValueError(f"{name}: expected one buried ring cell, found {len(rings)}")
    layout.delete_cell(rings[0].cell_index())
    cell.flatten(True)
    return layout, cell


@dataclass(frozen=True, kw_only=True)
class BuriedBeside(Buried):
    """Buried as the examples draw it, with its ring and the ring's label then moved off to the right."""

    def draw(self, layout):
        top = super().draw(layout)
        rings = [instance for instance in top.each_inst() if instance.cell.name == f"{self.name}_ring"]
        if len(rings) != 1:
            raise ValueError(f"{self.name}: expected one instance of {self.name}_ring, found {len(rings)}")
        ring = rings[0].bbox()
        shift = kdb.Trans(top.bbox().right - ring.left + tech.dbu(BESIDE_GAP), 0)
        index = top.layout().layer(*tech.label_layer("Metal1"))
        for shape in list(top.shapes(index).each()):
            if shape.is_text() and shape.text_string == self.net and ring.contains(shape.text.trans.disp.to_p()):
                shape.transform(shift)
        rings[0].transform(shift)
        return top


def buried_ring_beside(name):
    """Flattened example drawn with its BuriedRing beside the content, all inside the substrate ring."""
    wrapper = EXAMPLES[name]
    buried = wrapper.content
    fields = {field.name: getattr(buried, field.name) for field in dataclasses.fields(buried)}
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    cell = dataclasses.replace(wrapper, content=BuriedBeside(**fields)).draw(layout)
    cell.flatten(True)
    return layout, cell


def buried_layer_sheet(name):
    """Flattened example whose nBuLay ring is filled into a sheet with one small hole at an inner corner."""
    layout, cell = example(name)
    index = layout.layer(*tech.layer("nBuLay"))
    outline = kdb.Region(cell.shapes(index)).merged()
    if outline.count() != 1 or list(outline.each())[0].holes() != 1:
        raise ValueError(f"{name}: expected one nBuLay ring")
    ring = list(outline.each())[0]
    inner = kdb.Polygon(list(ring.each_point_hole(0))).bbox()
    corner = tech.dbu(SHEET_HOLE_INSET)
    size = tech.dbu(SHEET_HOLE)
    hole = kdb.Box(inner.left + corner, inner.bottom + corner, inner.left + corner + size, inner.bottom + corner + size)
    cell.shapes(index).clear()
    cell.shapes(index).insert(kdb.Region(ring.bbox()) - kdb.Region(hole))
    return layout, cell


def example(name):
    layout, cell = draw(name)
    cell.flatten(True)
    return layout, cell


# FILES
def write(layout, folder, name):
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path
