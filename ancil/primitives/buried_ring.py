"""BuriedRing: closed n+ tap ring in NWell over nBuLay, tied to VDD."""

from dataclasses import dataclass

from ancil import tech
from ancil.core import Primitive, Wrapper, bbox_um, box, frame, frame_contacts, label, lift_labels, place, subckt
from ancil.primitives.substrate_ring import edge_rails

RULES = tech.RULES

# VSS BRIDGE
BRIDGE_STUB = 0.40       # content edge to the inner Via1
BRIDGE_RAIL = 0.50       # Metal1 rail outside the ring
BRIDGE_GAP = 0.50        # outer rail to the ring's well


@dataclass(frozen=True, kw_only=True)
class BuriedRing(Primitive):
    inner_w: float          # clear opening inside the NWell and nBuLay ring, um
    inner_h: float
    width: float = 1.5      # NWell and nBuLay ring width, um
    tap: float = 0.5        # n+ Activ and Metal1 width, centred in the well ring, um
    net: str = "VDD"

    def check(self):
        super().check()
        self.positive("inner_w", "inner_h", "width", "tap")
        self.on_grid("inner_w", "inner_h", "width", "tap")
        self.at_least("tap", tech.RING_MIN_WIDTH, "Cnt.a + 2 Cnt.c")
        self.at_least("width", RULES["NBL.a"], "NBL.a")
        self.at_least("width", round(self.tap + 2 * RULES["NW.e"], 3), "tap + 2 NW.e")
        self.at_least("inner_w", RULES["NBL.b"], "NBL.b")
        self.at_least("inner_h", RULES["NBL.b"], "NBL.b")
        self.net_name("net")

    @property
    def ports(self):
        return (self.net,)

    @property
    def outer(self):
        return (self.inner_w + 2 * self.width, self.inner_h + 2 * self.width)

    @property
    def enclosure(self):
        """NWell beyond the tap on each side."""
        return tech.snap((self.width - self.tap) / 2)

    def spice(self):
        return subckt(self.name, self.ports, [])

    def draw(self, layout):
        cell = layout.create_cell(self.name)
        self.draw_into(cell, 0.0, 0.0)
        e = self.enclosure
        label(cell, "Metal1", self.net, e + self.tap / 2, self.outer[1] / 2)
        return cell

    def draw_into(self, cell, x0, y0):
        """Ring with its outer well corner at (x0, y0)."""
        ow, oh = self.outer
        for layer in ("NWell", "nBuLay"):
            frame(cell, layer, x0, y0, x0 + ow, y0 + oh, self.width)
        e = self.enclosure
        ax1, ay1, ax2, ay2 = x0 + e, y0 + e, x0 + ow - e, y0 + oh - e
        for layer in ("Activ", "Metal1"):
            frame(cell, layer, ax1, ay1, ax2, ay2, self.tap)
        frame_contacts(cell, ax1, ay1, ax2, ay2, self.tap)


@dataclass(frozen=True, kw_only=True)
class Buried(Wrapper):
    """A primitive inside a BuriedRing, its Metal1 VSS rails carried across the ring on Metal2."""

    clearance: float = 1.0   # content bbox to the ring's well, over NBL.e for N+ Activ in the content, um
    ring_width: float = 1.5
    net: str = "VDD"

    def check(self):
        super().check()
        self.at_least("clearance", RULES["NBL.e"], "NBL.e")
        self.at_least("ring_width", RULES["NBL.a"], "NBL.a")
        self.net_name("net")
        if self.net in self.content.ports:
            self.fail("net", f"{self.net} is already a port of the content; the ring needs its own net")

    @property
    def ports(self):
        return tuple(self.content.ports) + (self.net,)

    def ring_for(self, inner_w, inner_h):
        return BuriedRing(name=f"{self.name}_ring", inner_w=inner_w, inner_h=inner_h, width=self.ring_width,
                          net=self.net, kit=self.kit)

    def draw(self, layout):
        top = layout.create_cell(self.name)
        inner = self.content.draw(layout)
        x1, y1, x2, y2 = bbox_um(inner)
        ring = self.ring_for(tech.snap(x2 - x1 + 2 * self.clearance), tech.snap(y2 - y1 + 2 * self.clearance))
        instance = place(top, inner, tech.snap(ring.width + self.clearance - x1),
                         tech.snap(ring.width + self.clearance - y1))
        lift_labels(top, instance)

        ring_cell = layout.create_cell(ring.name)
        ring.draw_into(ring_cell, 0.0, 0.0)
        place(top, ring_cell)
        label(top, "Metal1", self.net, ring.enclosure + ring.tap / 2, ring.outer[1] / 2)
        if "VSS" in self.content.ports:
            self._bridge_vss(top, ring)
        return top

    def _bridge_vss(self, top, ring):
        """Each VSS rail at the content's edge gets a Via1 beside it, Metal2 over the ring and a Metal1 rail outside."""
        dbu = top.layout().dbu
        via = RULES["V1.a"]
        for side, x_edge, b in edge_rails(self, top):
            sign = -1 if side == "left" else 1
            y1, y2 = b.bottom * dbu, b.top * dbu
            y = tech.snap((y1 + y2) / 2)
            inside = x_edge * dbu + sign * BRIDGE_STUB
            outside = (-BRIDGE_GAP - BRIDGE_RAIL / 2) if side == "left" else ring.outer[0] + BRIDGE_GAP + BRIDGE_RAIL / 2
            box(top, "Metal1", x_edge * dbu, y1, inside + sign * (via / 2 + 0.05), y2)
            box(top, "Metal1", outside - BRIDGE_RAIL / 2, y1, outside + BRIDGE_RAIL / 2, y2)
            box(top, "Metal2", min(inside, outside) - via / 2 - 0.05, y1, max(inside, outside) + via / 2 + 0.05, y2)
            for x in (inside, outside):
                box(top, "Via1", x - via / 2, y - via / 2, x + via / 2, y + via / 2)
            label(top, "Metal1", "VSS", outside, y)
