from dataclasses import dataclass

from ancil import tech
from ancil.core import Primitive, subckt
from ancil.primitives.diff_pair import KINDS, SUPPLY, MosRow, device_line, dummy_lines, split_row

RULES = tech.RULES


def mirror_order(counts):
    """Gate order of a row holding counts[k] gates of device k, mirror-symmetric where the counts allow.

    Every group of four gates of a device becomes two drain-sharing pairs, one in each half of the row,
    spread evenly over the half, so each device's centroid falls exactly on the row centre. What is left
    goes to the middle: a leftover pair is split into one gate on each side (A B B A), and a lone gate of
    an odd count sits in the middle itself, the device with the fewest gates nearest the centre.
    """
    spread = sorted(((j + 0.5) / (count // 4), k) for k, count in enumerate(counts) for j in range(count // 4))
    half = [k for _, k in spread for _ in range(2)]
    split = [k for k, count in enumerate(counts) if count % 4 >= 2]
    lone = sorted((k for k, count in enumerate(counts) if count % 2), key=lambda k: (counts[k], k))
    if len(lone) % 2:
        middle = lone[1::2][::-1] + lone[:1] + lone[2::2]
    else:
        middle = lone[0::2][::-1] + lone[1::2]
    return tuple(half + split + middle + split[::-1] + half[::-1])


@dataclass(frozen=True, kw_only=True)
class CurrentMirror(Primitive):
    kind: str                # "nmos" or "pmos"
    w: float                 # width of one unit, um
    l: float                 # channel length, um
    fingers: int = 1         # gates per unit
    ratio: tuple             # units of each device, device 0 the reference; (n,) is a lone device
    dummies: int = 1         # dummy gates at each row end
    diode: bool = True       # device 0's drain joined to the common gate

    def check(self):
        super().check()
        if self.kind not in KINDS:
            self.fail("kind", f"must be one of {', '.join(KINDS)}, got {self.kind!r}")
        if not isinstance(self.ratio, tuple) or not self.ratio:
            self.fail("ratio", f"must be a tuple of one or more unit counts, got {self.ratio!r}")
        for units in self.ratio:
            if isinstance(units, bool) or not isinstance(units, int):
                self.fail("ratio", f"unit counts must be integers, got {units!r}")
            if units <= 0:
                self.fail("ratio", f"unit counts must be positive, got {units}")
        if not isinstance(self.diode, bool):
            self.fail("diode", f"must be True or False, got {self.diode!r}")
        self.positive("w", "l")
        self.count("fingers", "dummies")
        self.on_grid("w", "l")
        self.at_least("l", RULES["Gat.a"], "Gat.a")
        self.finger("w", self.w / self.fingers)

    @property
    def drains(self):
        """Drain ports. A diode-connected reference has its drain on G, and no D0 port, because LVS
        refuses two ports on one net."""
        first = 1 if self.diode else 0
        return tuple(f"D{k}" for k in range(first, len(self.ratio)))

    @property
    def ports(self):
        supplies = ("VDD", "VSS") if self.kind == "pmos" else ("VSS",)
        return self.drains + ("G", "S") + supplies

    def order(self):
        return mirror_order([units * self.fingers for units in self.ratio])

    # SCHEMATIC
    def spice(self):
        bulk = SUPPLY[self.kind]
        body = []
        for k, units in enumerate(self.ratio):
            drain = f"D{k}" if f"D{k}" in self.drains else "G"
            body.append(device_line(f"XM{k}", drain, "G", "S", bulk, self.kind, self.w * units, self.l,
                                    self.fingers * units))
        body += dummy_lines(self.kind, tech.snap(self.w / self.fingers), self.l, self.dummies)
        return subckt(self.name, self.ports, body)

    # LAYOUT
    def row(self):
        islands = split_row(self.order(), {k: f"D{k}" for k in range(len(self.ratio))},
                            {k: "S" for k in range(len(self.ratio))}, {k: "G" for k in range(len(self.ratio))})
        joins = {"D0": "G"} if self.diode else {}
        return MosRow(self.kind, self.l, tech.snap(self.w / self.fingers), islands, self.dummies,
                      {"G": "bottom"}, ("S",) + self.drains, joins)

    def draw(self, layout):
        cell = layout.create_cell(self.name)
        return self.row().draw(cell)
