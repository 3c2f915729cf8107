from dataclasses import dataclass

from ancil import tech
from ancil.core import Primitive, subckt

RULES = tech.RULES


def mos(name, drain, gate, source, kind, width, length, gates):
    bulk = "VSS" if kind == "nmos" else "VDD"
    return f"{name} {drain} {gate} {source} {bulk} sg13_lv_{kind} w={tech.snap(width):g}u l={length:g}u ng={gates}"


@dataclass(frozen=True, kw_only=True)
class Gate(Primitive):
    w_n: float               # NMOS width of each input device, all fingers, um
    w_p: float               # PMOS width of each input device, all fingers, um
    l: float = 0.13          # channel length, um
    fingers: int = 1         # gates per device

    def check(self):
        super().check()
        self.positive("w_n", "w_p", "l")
        self.count("fingers")
        self.on_grid("w_n", "w_p", "l")
        self.at_least("l", RULES["Gat.a"], "Gat.a")
        for name in ("w_n", "w_p"):
            self.finger(name, getattr(self, name) / self.fingers)

    def device(self, name, drain, gate, source, kind):
        width = self.w_n if kind == "nmos" else self.w_p
        return mos(name, drain, gate, source, kind, width, self.l, self.fingers)

    def draw(self, layout):
        raise NotImplementedError(f"{type(self).__name__}: layout not drawn yet")


@dataclass(frozen=True, kw_only=True)
class Inverter(Gate):
    @property
    def ports(self):
        return ("A", "Y", "VDD", "VSS")

    def spice(self):
        body = [self.device("XMN", "Y", "A", "VSS", "nmos"), self.device("XMP", "Y", "A", "VDD", "pmos")]
        return subckt(self.name, self.ports, body)


@dataclass(frozen=True, kw_only=True)
class Nand2(Gate):
    @property
    def ports(self):
        return ("A", "B", "Y", "VDD", "VSS")

    def spice(self):
        body = [self.device("XMNA", "Y", "A", "X", "nmos"), self.device("XMNB", "X", "B", "VSS", "nmos"),
                self.device("XMPA", "Y", "A", "VDD", "pmos"), self.device("XMPB", "Y", "B", "VDD", "pmos")]
        return subckt(self.name, self.ports, body)


@dataclass(frozen=True, kw_only=True)
class Nor2(Gate):
    @property
    def ports(self):
        return ("A", "B", "Y", "VDD", "VSS")

    def spice(self):
        body = [self.device("XMNA", "Y", "A", "VSS", "nmos"), self.device("XMNB", "Y", "B", "VSS", "nmos"),
                self.device("XMPA", "Y", "A", "X", "pmos"), self.device("XMPB", "X", "B", "VDD", "pmos")]
        return subckt(self.name, self.ports, body)


@dataclass(frozen=True, kw_only=True)
class Dff(Gate):
    """Rising-edge master-slave flip-flop with transmission gates and an active-high reset.

    w_n, w_p and l size every internal device (one finger each); fingers sizes the QB and Q drivers.
    """

    @property
    def ports(self):
        return ("D", "CK", "R", "Q", "QB", "VDD", "VSS")

    def spice(self):
        one = lambda name, d, g, s, kind: mos(name, d, g, s, kind, self.w_n if kind == "nmos" else self.w_p, self.l, 1)
        body = [
            # local clocks
            one("XMN1", "CKB", "CK", "VSS", "nmos"), one("XMP1", "CKB", "CK", "VDD", "pmos"),
            one("XMN2", "CKI", "CKB", "VSS", "nmos"), one("XMP2", "CKI", "CKB", "VDD", "pmos"),
            # master, open while CK is low
            one("XMN3", "D", "CKB", "M1", "nmos"), one("XMP3", "D", "CKI", "M1", "pmos"),
            one("XMN4", "M2", "M1", "VSS", "nmos"), one("XMN5", "M2", "R", "VSS", "nmos"),
            one("XMP4", "X1", "R", "VDD", "pmos"), one("XMP5", "M2", "M1", "X1", "pmos"),
            one("XMN6", "MF", "M2", "VSS", "nmos"), one("XMP6", "MF", "M2", "VDD", "pmos"),
            one("XMN7", "MF", "CKI", "M1", "nmos"), one("XMP7", "MF", "CKB", "M1", "pmos"),
            # slave, open while CK is high
            one("XMN8", "M2", "CKI", "S1", "nmos"), one("XMP8", "M2", "CKB", "S1", "pmos"),
            one("XMN9", "S2", "S1", "VSS", "nmos"), one("XMN10", "S2", "R", "VSS", "nmos"),
            one("XMP9", "X2", "R", "VDD", "pmos"), one("XMP10", "S2", "S1", "X2", "pmos"),
            one("XMN12", "QB", "CKB", "S1", "nmos"), one("XMP12", "QB", "CKI", "S1", "pmos"),
            # outputs
            self.device("XMN11", "QB", "S2", "VSS", "nmos"), self.device("XMP11", "QB", "S2", "VDD", "pmos"),
            self.device("XMN13", "Q", "QB", "VSS", "nmos"), self.device("XMP13", "Q", "QB", "VDD", "pmos"),
        ]
        return subckt(self.name, self.ports, body)
