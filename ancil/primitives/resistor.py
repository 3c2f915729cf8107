"""Resistor: rppd segments of equal size in series, with dummy segments at both ends."""

from dataclasses import dataclass

from ancil import tech
from ancil.core import Primitive, box, label, place, subckt

DEVICE = "rppd"

# Kit values for rppd (resistors_mod.lib and the PCell's technology file)
SHEET_OHM = 260.0        # rsh_rppd at res_typ
WIDTH_GROWTH = 0.012     # drawn to effective width: the subcircuit adds 0.006 um and the r3_cmc model its xw of 0.006 um
HEAD_OHM_UM = 35.0       # rzspec, end resistance of each head times the width
MIN_W = 0.5              # Rppd.a
MIN_L = 0.5              # rppd_minL

# LAYOUT
GAP = 0.36               # poly to poly between segments; SalBlock of neighbours overlaps by 0.04 um
RAIL = 0.30              # Metal1 VSS rail under the row
RAIL_SPACE = 0.25        # rail to the bottom heads
STRAP = 0.20             # Metal1 over a dummy body, head to head


class HeadFrame:
    """Where the kit's rppd cell puts its two Metal1 heads, um about its origin (body from y = 0 to l)."""

    def __init__(self, cell):
        import klayout.db as kdb

        layout = cell.layout()
        dbu = layout.dbu
        index = layout.find_layer(*tech.layer("Metal1", "pin"))
        pins = [] if index is None else list(kdb.Region(cell.begin_shapes_rec(index)).merged().each())
        if len(pins) != 2:
            raise tech.KitError(f"the kit's {DEVICE} cell does not have the two Metal1 heads Resistor is drawn around")
        heads = sorted((p.bbox() for p in pins), key=lambda b: b.center().y)
        self.bottom, self.top = [(b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu) for b in heads]
        b = cell.bbox()
        self.extent = (b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu)


@dataclass(frozen=True, kw_only=True)
class Resistor(Primitive):
    w: float                 # width of each segment, um
    l: float                 # body length of each segment, um
    segments: int = 1        # active segments in series
    dummies: int = 1         # dummy segments at each end, every head on VSS

    def check(self):
        super().check()
        self.positive("w", "l")
        self.count("segments")
        self.count("dummies", minimum=0)
        self.on_grid("w", "l")
        self.at_least("w", MIN_W, "Rppd.a")
        self.at_least("l", MIN_L, "rppd minimum length")

    @property
    def ports(self):
        return ("PLUS", "MINUS", "VSS")

    @property
    def pitch(self):
        return tech.snap(self.w + GAP)

    def segment_ohm(self, sheet_ohm=SHEET_OHM):
        """Hand value of one segment: body squares at the effective width, plus both heads."""
        return sheet_ohm * self.l / (self.w + WIDTH_GROWTH) + 2 * HEAD_OHM_UM / self.w

    def ohm(self, sheet_ohm=SHEET_OHM):
        return self.segments * self.segment_ohm(sheet_ohm)

    # SCHEMATIC
    def spice(self):
        nets = ["PLUS"] + [f"N{k}" for k in range(1, self.segments)] + ["MINUS"]
        size = f"w={self.w:g}u l={self.l:g}u"
        body = [f"XR{k + 1} {nets[k]} {nets[k + 1]} VSS {DEVICE} {size}" for k in range(self.segments)]
        for side in ("L", "R"):
            body += [f"XRD_{side}{k + 1} VSS VSS VSS {DEVICE} {size}" for k in range(self.dummies)]
        return subckt(self.name, self.ports, body)

    # LAYOUT
    def draw(self, layout):
        top = layout.create_cell(self.name)
        device = tech.device_cell(layout, DEVICE, {"w": self.w * 1e-6, "l": self.l * 1e-6, "b": 0,
                                                   "ps": 0.18e-6}, self.kit)
        heads = HeadFrame(device)
        total = self.segments + 2 * self.dummies
        for k in range(total):
            place(top, device, k * self.pitch, 0.0)

        def head(k, side):
            x1, y1, x2, y2 = heads.bottom if side == "bottom" else heads.top
            return (x1 + k * self.pitch, y1, x2 + k * self.pitch, y2)

        # series joins, alternating top and bottom
        first = self.dummies
        for a in range(self.segments - 1):
            side = "top" if a % 2 == 0 else "bottom"
            left, right = head(first + a, side), head(first + a + 1, side)
            box(top, "Metal1", left[0], left[1], right[2], right[3])
        plus = head(first, "bottom")
        last = self.segments - 1
        minus = head(first + last, "top" if last % 2 == 0 else "bottom")
        # the end heads again in this cell, so that a router finds the labelled metal here
        for head_box in (plus, minus):
            box(top, "Metal1", *head_box)
        label(top, "Metal1", "PLUS", (plus[0] + plus[2]) / 2, (plus[1] + plus[3]) / 2)
        label(top, "Metal1", "MINUS", (minus[0] + minus[2]) / 2, (minus[1] + minus[3]) / 2)

        # dummies: heads strapped over the body and down to the rail
        rail_top = heads.bottom[1] - RAIL_SPACE
        dummies = list(range(self.dummies)) + list(range(first + self.segments, total))
        for k in dummies:
            low, high = head(k, "bottom"), head(k, "top")
            middle = (low[0] + low[2]) / 2
            box(top, "Metal1", middle - STRAP / 2, rail_top, middle + STRAP / 2, high[3])

        # VSS rail across the whole row, so Ringed can strap both ends
        left = heads.extent[0]
        right = heads.extent[2] + (total - 1) * self.pitch
        box(top, "Metal1", left, rail_top - RAIL, right, rail_top)
        label(top, "Metal1", "VSS", (left + right) / 2, rail_top - RAIL / 2)
        return top
