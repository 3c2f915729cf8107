"""SubstrateRing: closed p+ tap ring on Activ and Metal1, tied to VSS."""

from dataclasses import dataclass

from ancil import tech
from ancil.core import Primitive, Wrapper, box, bbox_um, frame_contacts, label, lift_labels, place, subckt


@dataclass(frozen=True, kw_only=True)
class SubstrateRing(Primitive):
    inner_w: float          # clear opening inside the Activ ring, um
    inner_h: float
    width: float = 0.5      # Activ and Metal1 ring width, um
    net: str = "VSS"

    def check(self):
        super().check()
        self.positive("inner_w", "inner_h", "width")
        self.on_grid("inner_w", "inner_h", "width")
        self.at_least("width", tech.RING_MIN_WIDTH, "Cnt.a + 2 Cnt.c")
        self.net_name("net")

    @property
    def ports(self):
        return (self.net,)

    @property
    def margin(self):
        """pSD beyond the Activ ring on each side."""
        return tech.RULES["pSD.c1"]

    @property
    def outer(self):
        edge = self.margin + self.width
        return (self.inner_w + 2 * edge, self.inner_h + 2 * edge)

    def spice(self):
        return subckt(self.name, self.ports, [])

    def draw(self, layout):
        cell = layout.create_cell(self.name)
        self.draw_into(cell, 0.0, 0.0)
        label(cell, "Metal1", self.net, self.margin + self.width / 2, self.outer[1] / 2)
        return cell

    def draw_into(self, cell, x0, y0):
        """Ring with its outer pSD corner at (x0, y0)."""
        m, w = self.margin, self.width
        ow, oh = self.outer
        ax1, ay1, ax2, ay2 = x0 + m, y0 + m, x0 + ow - m, y0 + oh - m
        sides = [
            (ax1, ay1, ax2, ay1 + w),        # bottom
            (ax1, ay2 - w, ax2, ay2),        # top
            (ax1, ay1 + w, ax1 + w, ay2 - w),  # left
            (ax2 - w, ay1 + w, ax2, ay2 - w),  # right
        ]
        for x1, y1, x2, y2 in sides:
            box(cell, "Activ", x1, y1, x2, y2)
            box(cell, "Metal1", x1, y1, x2, y2)
        for x1, y1, x2, y2 in [
            (x0, y0, x0 + ow, y0 + 2 * m + w),
            (x0, y0 + oh - 2 * m - w, x0 + ow, y0 + oh),
            (x0, y0, x0 + 2 * m + w, y0 + oh),
            (x0 + ow - 2 * m - w, y0, x0 + ow, y0 + oh),
        ]:
            box(cell, "pSD", x1, y1, x2, y2)
        frame_contacts(cell, ax1, ay1, ax2, ay2, w)


@dataclass(frozen=True, kw_only=True)
class Ringed(Wrapper):
    """A primitive inside its own SubstrateRing, clearance measured to the ring's pSD."""

    @property
    def ports(self):
        return tuple(self.content.ports) + (() if "VSS" in self.content.ports else ("VSS",))

    def ring_for(self, inner_w, inner_h):
        return SubstrateRing(name=f"{self.name}_ring", inner_w=inner_w, inner_h=inner_h, width=self.ring_width)

    def draw(self, layout):
        top = layout.create_cell(self.name)
        inner = self.content.draw(layout)
        x1, y1, x2, y2 = bbox_um(inner)
        ring = self.ring_for(tech.snap(x2 - x1 + 2 * self.clearance), tech.snap(y2 - y1 + 2 * self.clearance))
        edge = ring.margin + ring.width
        instance = place(top, inner, tech.snap(edge + self.clearance - x1), tech.snap(edge + self.clearance - y1))
        lift_labels(top, instance)

        ring_cell = layout.create_cell(ring.name)
        ring.draw_into(ring_cell, 0.0, 0.0)
        place(top, ring_cell)
        if "VSS" in self.content.ports:
            self._strap_vss(top, ring)
        else:
            label(top, "Metal1", "VSS", ring.margin + ring.width / 2, ring.outer[1] / 2)
        return top

    def _strap_vss(self, top, ring):
        """Run the content's Metal1 VSS rails sideways into the ring."""
        import klayout.db as kdb

        layout = top.layout()
        inner_left = tech.dbu(ring.margin + ring.width)
        inner_right = tech.dbu(ring.outer[0]) - inner_left
        step = tech.dbu(tech.GRID)
        index = layout.layer(*tech.layer("Metal1"))
        for side, x_edge, b in edge_rails(self, top):
            x_ring = inner_left if side == "left" else inner_right
            x1, x2 = sorted((x_ring, x_edge))
            top.shapes(index).insert(kdb.Box(x1 - step, b.bottom, x2 + step, b.top))


def edge_rails(wrapper, top, net="VSS"):
    """(side, x of the content edge, box) of each Metal1 rail of net that reaches the left or right edge of the content."""
    import klayout.db as kdb
    from ancil.lef import pin_geometry

    rails = pin_geometry(top, (net,))[net].get("Metal1")
    if rails is None:
        wrapper.fail("content", f"{net} must be labelled on Metal1 so that it can be strapped to the ring")
    content = kdb.Box()
    for instance in top.each_inst():
        if instance.cell.name == wrapper.content.name:
            content = instance.bbox()
    step = tech.dbu(tech.GRID)
    found = []
    for side, x_edge in (("left", content.left), ("right", content.right)):
        strip = kdb.Region(kdb.Box(x_edge - step, content.bottom, x_edge + step, content.top))
        for piece in (rails & strip).merged().each():
            found.append((side, x_edge, piece.bbox()))
    if not found:
        wrapper.fail("content", f"no Metal1 {net} rail reaches the left or right edge of the content")
    return found
