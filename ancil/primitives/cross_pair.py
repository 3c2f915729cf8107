from dataclasses import dataclass

from ancil import tech
from ancil.core import Primitive, subckt
from ancil.primitives.diff_pair import KINDS, SUPPLY, MosRow, device_line, dummy_lines, split_row

RULES = tech.RULES
SOURCES = ("common", "separate")


@dataclass(frozen=True, kw_only=True)
class CrossPair(Primitive):
    """Cross-coupled pair of a latch: each device's gate on the other's drain, ABBA between end dummies.

    Each drain column runs on in Metal1 to the gate line of its own net, so the cross-coupling is
    drawn inside the row and the pair has no gate ports.
    """

    kind: str                # "nmos" or "pmos"
    w: float                 # total width of each device, um
    l: float                 # channel length, um
    fingers: int             # gates per device, even
    dummies: int = 1         # dummy gates at each row end
    sources: str = "common"  # "common": one source net S; "separate": SA and SB

    def check(self):
        super().check()
        if self.kind not in KINDS:
            self.fail("kind", f"must be one of {', '.join(KINDS)}, got {self.kind!r}")
        if self.sources not in SOURCES:
            self.fail("sources", f"must be one of {', '.join(SOURCES)}, got {self.sources!r}")
        self.positive("w", "l")
        self.count("fingers", minimum=2)
        self.count("dummies")
        if self.fingers % 2:
            self.fail("fingers", f"must be even for the ABBA order, got {self.fingers}")
        self.on_grid("w", "l")
        self.at_least("l", RULES["Gat.a"], "Gat.a")
        self.finger("w", self.w / self.fingers)

    @property
    def source_nets(self):
        return ("S",) if self.sources == "common" else ("SA", "SB")

    @property
    def ports(self):
        supplies = ("VDD", "VSS") if self.kind == "pmos" else ("VSS",)
        return ("DA", "DB") + self.source_nets + supplies

    def nets(self):
        """Drain, source and gate net of each device."""
        source_a, source_b = (self.source_nets * 2)[:2]
        return {"A": ("DA", source_a, "DB"), "B": ("DB", source_b, "DA")}

    def order(self):
        return ("A", "B", "B", "A") * (self.fingers // 2)

    # SCHEMATIC
    def spice(self):
        bulk = SUPPLY[self.kind]
        body = [device_line(f"XM{device}", drain, gate, source, bulk, self.kind, self.w, self.l, self.fingers)
                for device, (drain, source, gate) in self.nets().items()]
        body += dummy_lines(self.kind, tech.snap(self.w / self.fingers), self.l, self.dummies)
        return subckt(self.name, self.ports, body)

    # LAYOUT
    def row(self):
        nets = self.nets()
        islands = split_row(self.order(), {d: n[0] for d, n in nets.items()},
                            {d: n[1] for d, n in nets.items()}, {d: n[2] for d, n in nets.items()})
        # device A's gates (net DB) strap below the row and B's (net DA) above it
        straps = {"DB": "bottom", "DA": "top"}
        return MosRow(self.kind, self.l, tech.snap(self.w / self.fingers), islands, self.dummies, straps,
                      self.source_nets, joins={"DA": "DA", "DB": "DB"})

    def draw(self, layout):
        cell = layout.create_cell(self.name)
        return self.row().draw(cell)
