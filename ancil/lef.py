"""LEF abstract of a drawn cell: MACRO, SIZE, PIN on its labelled metal, OBS for the rest."""

import klayout.db as kdb

from ancil import tech

SUPPLY_USE = {"VDD": "POWER", "VSS": "GROUND"}


class LefError(ValueError):
    pass


def _region(cell, layer_pair):
    layout = cell.layout()
    index = layout.find_layer(*layer_pair)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def _labels(cell, metal):
    layout = cell.layout()
    index = layout.find_layer(*tech.label_layer(metal))
    if index is None:
        return []
    found = []
    shapes = cell.begin_shapes_rec(index)
    shapes.max_depth = 0
    for item in shapes.each():
        if item.shape().is_text():
            text = item.shape().text.transformed(item.trans())
            found.append((text.string, text.trans.disp))
    return found


def _pieces(region):
    """Rectangles (and leftover polygons) of a merged region."""
    for polygon in region.each():
        for part in polygon.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
            box = part.bbox()
            if kdb.Polygon(box) == kdb.Polygon(part) or part.area() == box.area():
                yield ("RECT", box)
            else:
                yield ("POLYGON", part)


def _format(kind, shape, scale):
    if kind == "RECT":
        return "RECT {:.3f} {:.3f} {:.3f} {:.3f} ;".format(
            shape.left * scale, shape.bottom * scale, shape.right * scale, shape.top * scale)
    points = " ".join(f"{p.x * scale:.3f} {p.y * scale:.3f}" for p in shape.each_point())
    return f"POLYGON {points} ;"


def pin_geometry(cell, ports):
    """Metal region of each port, found from the port label in the top cell."""
    pins = {}
    for metal in tech.METALS:
        metal_region = _region(cell, tech.layer(metal))
        for text, point in _labels(cell, metal):
            if text not in ports:
                continue
            probe = kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            hit = metal_region.interacting(probe)
            if hit.is_empty():
                raise LefError(f"label {text} on {metal} lies on no {metal} shape")
            pins.setdefault(text, {}).setdefault(metal, kdb.Region())
            pins[text][metal] += hit
    missing = [port for port in ports if port not in pins]
    if missing:
        raise LefError(f"cell {cell.name}: no label on metal for port(s) {', '.join(missing)}")
    return pins


def write_lef(cell, ports):
    layout = cell.layout()
    scale = layout.dbu
    bbox = cell.bbox()
    if bbox.left != 0 or bbox.bottom != 0:
        raise LefError(f"cell {cell.name} must start at the origin, bbox is {bbox}")
    pins = pin_geometry(cell, ports)

    lines = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f"MACRO {cell.name}",
        "  CLASS BLOCK ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell.name} 0 0 ;",
        f"  SIZE {bbox.width() * scale:.3f} BY {bbox.height() * scale:.3f} ;",
    ]
    for port in ports:
        lines += [f"  PIN {port}", "    DIRECTION INOUT ;", f"    USE {SUPPLY_USE.get(port, 'SIGNAL')} ;", "    PORT"]
        for metal, region in pins[port].items():
            lines.append(f"      LAYER {metal} ;")
            lines += [f"        {_format(kind, shape, scale)}" for kind, shape in _pieces(region.merged())]
        lines += ["    END", f"  END {port}"]

    obstruction = []
    for metal in tech.METALS:
        rest = _region(cell, tech.layer(metal))
        for by_metal in pins.values():
            if metal in by_metal:
                rest -= by_metal[metal]
        if rest.is_empty():
            continue
        obstruction.append(f"    LAYER {metal} ;")
        obstruction += [f"      {_format(kind, shape, scale)}" for kind, shape in _pieces(rest)]
    if obstruction:
        lines += ["  OBS"] + obstruction + ["  END"]
    lines += [f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)
