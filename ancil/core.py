"""Primitive base class: validated fields, SPICE, GDS and LEF views."""

import math
import re
from dataclasses import dataclass

from ancil import tech

NAME_RE = re.compile(r"^[a-z][a-z0-9_]*$")


class FieldError(ValueError):
    """A primitive field with an illegal value; the message starts with Class.field."""

    def __init__(self, owner, field, message):
        self.owner = owner
        self.field = field
        super().__init__(f"{owner}.{field}: {message}")


@dataclass(frozen=True, kw_only=True)
class Primitive:
    name: str
    kit: str = tech.KIT

    def __post_init__(self):
        self.check()

    # VALIDATION
    def check(self):
        if not isinstance(self.name, str) or not NAME_RE.match(self.name):
            self.fail("name", f"must be a lower-case cell name, got {self.name!r}")
        if self.kit != tech.KIT:
            self.fail("kit", f"unknown kit {self.kit!r}; ANCIL knows {tech.KIT}")

    def fail(self, field, message):
        raise FieldError(type(self).__name__, field, message)

    def positive(self, *names):
        for name in names:
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                self.fail(name, f"must be a number, got {value!r}")
            if value <= 0:
                self.fail(name, f"must be positive, got {value}")

    def on_grid(self, *names):
        for name in names:
            value = getattr(self, name)
            if abs(tech.snap(value) - value) > 1e-9:
                self.fail(name, f"{value} um is off the {tech.GRID} um grid")

    def at_least(self, name, minimum, rule):
        value = getattr(self, name)
        if value < minimum - 1e-9:
            self.fail(name, f"{value} um is below {minimum} um ({rule})")

    def finger(self, name, width):
        """One finger of the width field name: on grid, with room for a contact across it."""
        if abs(tech.snap(width) - width) > 1e-9:
            self.fail(name, f"{width:g} um per finger is off the {tech.GRID} um grid")
        if width < tech.RING_MIN_WIDTH - 1e-9:
            self.fail(name, f"{width:g} um per finger is below {tech.RING_MIN_WIDTH} um (Cnt.a + 2 Cnt.c)")

    def net_name(self, name):
        value = getattr(self, name)
        if not isinstance(value, str) or not value.isidentifier():
            self.fail(name, f"must be a net name, got {value!r}")

    def count(self, *names, minimum=1):
        for name in names:
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, int):
                self.fail(name, f"must be an integer count, got {value!r}")
            if value < minimum:
                self.fail(name, f"must be at least {minimum}, got {value}")

    # VIEWS
    @property
    def ports(self):
        raise NotImplementedError

    def spice(self):
        """Subcircuit text, with the subcircuits it instantiates ahead of it."""
        raise NotImplementedError

    def draw(self, layout):
        """Draw into layout and return the new top cell, ports labelled on metal."""
        raise NotImplementedError

    def lef(self, cell):
        from ancil.lef import write_lef
        return write_lef(cell, self.ports)


@dataclass(frozen=True, kw_only=True)
class Wrapper(Primitive):
    """A primitive drawn inside a ring of its own."""

    content: Primitive
    clearance: float = 1.0   # content bbox to the inner edge of the ring, um
    ring_width: float = 0.5

    def check(self):
        super().check()
        if not isinstance(self.content, Primitive):
            self.fail("content", f"must be a Primitive, got {type(self.content).__name__}")
        self.positive("clearance", "ring_width")
        self.on_grid("clearance", "ring_width")

    def spice(self):
        body = [f"X{self.content.name} {' '.join(self.content.ports)} {self.content.name}"]
        return self.content.spice() + "\n" + subckt(self.name, self.ports, body)


# DRAWING HELPERS
def um(value):
    return tech.dbu(value)


def box(cell, name, x1, y1, x2, y2, purpose="drawing"):
    """Rectangle in um on a named layer."""
    layout = cell.layout()
    index = layout.layer(*tech.layer(name, purpose))
    import klayout.db as kdb
    shape = kdb.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
    cell.shapes(index).insert(shape)
    return shape


def label(cell, metal, text, x, y):
    """Port label on a metal's text layer, at (x, y) in um."""
    import klayout.db as kdb
    layout = cell.layout()
    index = layout.layer(*tech.label_layer(metal))
    cell.shapes(index).insert(kdb.Text(text, kdb.Trans(kdb.Point(um(x), um(y)))))


def place(parent, child, x=0.0, y=0.0, rotation=0, mirror=False):
    """Instance of child in parent at (x, y) um, rotation in multiples of 90 degrees."""
    import klayout.db as kdb
    trans = kdb.Trans(rotation // 90, mirror, um(x), um(y))
    return parent.insert(kdb.CellInstArray(child.cell_index(), trans))


def bbox_um(cell):
    b = cell.bbox()
    layout = cell.layout()
    return (b.left * layout.dbu, b.bottom * layout.dbu, b.right * layout.dbu, b.top * layout.dbu)


def lift_labels(parent, instance):
    """Move the port labels of an instance's cell up into parent, transformed."""
    layout = parent.layout()
    child = layout.cell(instance.cell_index)
    for metal in tech.METALS:
        index = layout.find_layer(*tech.label_layer(metal))
        if index is None:
            continue
        shapes = child.shapes(index)
        texts = [s.text for s in shapes.each() if s.is_text()]
        for text in texts:
            parent.shapes(index).insert(text.transformed(instance.trans))
        shapes.clear()


def subckt(name, ports, body):
    lines = [f".subckt {name} {' '.join(ports)}"]
    lines += body
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


# TAP RINGS
TAP_CONTACT_PITCH = round(tech.RULES["Cnt.a"] + tech.RULES["Cnt.b"] + 0.02, 3)


def frame(cell, name, x1, y1, x2, y2, width):
    """Closed rectangular frame of the given width, outer corners in um."""
    box(cell, name, x1, y1, x2, y1 + width)
    box(cell, name, x1, y2 - width, x2, y2)
    box(cell, name, x1, y1 + width, x1 + width, y2 - width)
    box(cell, name, x2 - width, y1 + width, x2, y2 - width)


def contact_row(start, stop):
    """Left (or lower) edges of tap contacts spread evenly over start..stop, um."""
    size = tech.RULES["Cnt.a"]
    n = int((stop - start - size) // TAP_CONTACT_PITCH) + 1
    used = (n - 1) * TAP_CONTACT_PITCH + size
    first = tech.snap(start + (stop - start - used) / 2)
    return [tech.snap(first + i * TAP_CONTACT_PITCH) for i in range(n)]


def frame_contacts(cell, x1, y1, x2, y2, width):
    """Contacts centred across a tap frame: full rows along bottom and top, columns along the sides between them."""
    size = tech.RULES["Cnt.a"]
    offset = (width - size) / 2
    space = TAP_CONTACT_PITCH - size
    for x in contact_row(x1 + offset, x2 - offset):
        for y in (y1 + offset, y2 - offset - size):
            box(cell, "Cont", x, tech.snap(y), x + size, tech.snap(y) + size)
    for y in contact_row(y1 + width + space, y2 - width - space):
        for x in (x1 + offset, x2 - offset - size):
            box(cell, "Cont", tech.snap(x), y, tech.snap(x) + size, y + size)
