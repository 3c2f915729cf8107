from dataclasses import dataclass

from ancil import tech
from ancil.primitives.diff_pair import AbbaPair, MosRow

SOURCES = ("common", "separate")


@dataclass(frozen=True, kw_only=True)
class CrossPair(AbbaPair):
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
        if self.sources not in SOURCES:
            self.fail("sources", f"must be one of {', '.join(SOURCES)}, got {self.sources!r}")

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

    # LAYOUT
    def row(self):
        islands = self.islands()
        # device A's gates (net DB) strap below the row and B's (net DA) above it
        straps = {"DB": "bottom", "DA": "top"}
        return MosRow(self.kind, self.l, tech.snap(self.w / self.fingers), islands, self.dummies, straps,
                      self.source_nets, joins={"DA": "DA", "DB": "DB"})
