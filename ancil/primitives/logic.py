from dataclasses import dataclass

from ancil import tech
from ancil.core import Primitive, box, label, subckt

RULES = tech.RULES
SUPPLIES = ("VSS", "VDD")

# GEOMETRY
CONTACT = RULES["Cnt.a"]
CONTACT_PITCH = RULES["Cnt.a"] + RULES["Cnt.b"]
EDGE = tech.snap(RULES["Cnt.c"] + CONTACT / 2)        # contact column centre to the Activ end
CLEAR = tech.snap(RULES["Cnt.f"] + CONTACT / 2)       # contact column centre to the gate edge
COLUMN = 0.22            # Metal1 over a contact column or a gate strip, holds a Via1
HALF = COLUMN / 2
CROSS = 0.42             # gate centre to a column that crosses the middle, strip beside it
POLY_PAD = tech.snap(CONTACT + 2 * RULES["Cnt.d"])
VIA = RULES["V1.a"]
VIA_REACH = tech.snap(VIA / 2 + RULES["V1.c1"])       # via centre to the end of the Metal1 or Metal2 holding it
M1_LENGTH = 0.41         # shortest column or strip, M1.d at COLUMN wide
M2_LENGTH = 0.60         # shortest Metal2 piece, M2.d at BAR wide
BAR = 0.24               # Metal2 rows
PITCH = 0.48             # Metal2 rows; also keeps a split gate's two strips M1.b apart
MARGIN = RULES["NW.c"]   # cell edge to the first Activ
ISLAND_GAP = 0.30
RAIL = 0.50              # VSS and VDD rails in Metal1, full cell width
TAP = 0.30               # tie Activ under a rail
TIE_INSET = 0.10         # cell edge to the substrate tie
N_BOTTOM = 0.82          # NMOS Activ bottom: pSD.j from the tie, M1.e and M1_LENGTH under it
RAIL_SPACE = RULES["M1.e"]
NWELL_SPACE = 0.31       # NW.d, NWell to NMOS Activ
PSD_TO_TIE = 0.03        # pSD.d1, pSD to the NWell tie


@dataclass(frozen=True)
class Column:
    n: str                   # NMOS diffusion net
    p: str                   # PMOS diffusion net

    @property
    def crossing(self):
        return self.n == self.p and self.n not in SUPPLIES


@dataclass(frozen=True)
class Poly:
    n: str                   # NMOS gate net
    p: str                   # PMOS gate net

    @property
    def split(self):
        return self.n != self.p


@dataclass(frozen=True)
class Island:
    n_width: float           # Activ height of each row, the finger width
    p_width: float
    items: tuple             # Column, Poly, Column, ... , Column


@dataclass
class Pin:
    net: str
    x: float
    kind: str                # "cross", "n", "p" (diffusion) or "gate", "low", "high" (gate strip)
    vias: tuple = ()

    @property
    def strip(self):
        return self.kind in ("gate", "low", "high")


@dataclass
class Frame:
    """Heights of one cell in um, VSS rail bottom at 0."""

    n_width: float
    p_width: float
    middle: int              # Metal2 rows between the two Activ rows
    split: int               # first middle row that a split gate's PMOS strip reaches

    def __post_init__(self):
        snap = tech.snap
        space = RULES["M1.b"]
        self.n0 = N_BOTTOM
        self.n1 = snap(self.n0 + self.n_width)
        self.row_n = snap(self.n0 + RULES["Cnt.c"] + VIA / 2)
        self.n_top = snap(max(self.n1 - RULES["Cnt.c"] + RULES["M1.c1"], self.row_n + VIA_REACH))
        self.n_low = snap(min(self.n0 + RULES["Cnt.c"] - RULES["M1.c1"], self.n_top - M1_LENGTH))
        self.strip_low = snap(self.n_top + space)
        first = snap(max(self.row_n + PITCH, self.strip_low + M1_LENGTH - VIA_REACH))
        self.rows = {f"m{k}": snap(first + k * PITCH) for k in range(self.middle)}
        last = self.rows[f"m{self.middle - 1}"]

        # PMOS row: NWell and pSD clear of the NMOS gates, Metal1 M1.b above the highest strip
        ceiling = last + M1_LENGTH - VIA_REACH + space
        inset = RULES["Cnt.c"] + VIA / 2                  # Activ edge to the Metal2 row over it
        self.p0 = snap(max(self.n1 + RULES["NW.c"] + NWELL_SPACE, ceiling - RULES["Cnt.c"] + RULES["M1.c1"],
                           ceiling + inset + VIA_REACH - self.p_width, last + PITCH + inset - self.p_width))
        self.p1 = snap(self.p0 + self.p_width)
        self.row_p = snap(self.p1 - inset)
        self.p_low = snap(min(self.p0 + RULES["Cnt.c"] - RULES["M1.c1"], self.row_p - VIA_REACH))
        self.p_top = snap(max(self.p1 - RULES["Cnt.c"] + RULES["M1.c1"], self.p_low + M1_LENGTH))
        self.strip_high = snap(self.p_low - space)
        self.rows["n"] = self.row_n
        self.rows["p"] = self.row_p

        self.vdd = snap(max(self.p_top + RAIL_SPACE, self.p1 + RULES["pSD.i"] + PSD_TO_TIE - (RAIL - TAP) / 2))
        self.height = snap(self.vdd + (RAIL + TAP) / 2 + RULES["NW.e"])

    def reach(self, kind):
        middle = [f"m{k}" for k in range(self.middle)]
        return {
            "cross": tuple(["n"] + middle + ["p"]),
            "n": ("n",),
            "p": ("p",),
            "gate": tuple(middle),
            "low": tuple(middle[:self.split]),
            "high": tuple(middle[self.split:]),
        }[kind]


def contact_rows(bottom, top):
    """Contact bottoms spread over an Activ row from bottom to top."""
    span = top - bottom - 2 * RULES["Cnt.c"]
    count = max(1, int((span + RULES["Cnt.b"]) / CONTACT_PITCH + 1e-6))
    used = count * CONTACT + (count - 1) * RULES["Cnt.b"]
    first = tech.snap(bottom + (top - bottom - used) / 2)
    return [tech.snap(first + k * CONTACT_PITCH) for k in range(count)]


def contact_column(cell, x, bottom, top):
    for y in contact_rows(bottom, top):
        box(cell, "Cont", tech.snap(x - CONTACT / 2), y, tech.snap(x + CONTACT / 2), y + CONTACT)


def tie_row(cell, x1, x2, bottom):
    """Tie Activ with one row of contacts, centred under a rail."""
    top = tech.snap(bottom + TAP)
    box(cell, "Activ", x1, bottom, x2, top)
    count = int((x2 - x1 - 2 * RULES["Cnt.c"] + RULES["Cnt.b"]) / CONTACT_PITCH + 1e-6)
    used = count * CONTACT + (count - 1) * RULES["Cnt.b"]
    y = tech.snap(bottom + (TAP - CONTACT) / 2)
    start = tech.snap((x1 + x2 - used) / 2)
    for k in range(count):
        x = tech.snap(start + k * CONTACT_PITCH)
        box(cell, "Cont", x, y, x + CONTACT, y + CONTACT)


class PlanError(ValueError):
    pass


def draw_plan(cell, length, islands, rows, ports, middle, split):
    """Draw islands of paired NMOS and PMOS gates and wire them on Metal2 rows.

    rows maps each net to the rows it runs on ("n" over the NMOS row, "m0".. between the rows,
    "p" over the PMOS row); a port's first row is a bar the full width of the cell, held by no
    other net. Returns the cell width and the Frame.
    """
    snap = tech.snap
    frame = Frame(max(i.n_width for i in islands), max(i.p_width for i in islands), middle, split)
    uses = {}
    for island in islands:
        for item in island.items:
            if isinstance(item, Column) and item.crossing:
                uses[item.n] = uses.get(item.n, 0) + 2
            else:
                for net in {item.n, item.p} if isinstance(item, Poly) else (item.n, item.p):
                    uses[net] = uses.get(net, 0) + 1
    wired = lambda net: net in SUPPLIES or uses[net] > 1 or net in ports

    # COLUMNS AND GATES ALONG X
    pins = []
    x = MARGIN
    for island in islands:
        items = island.items
        if not (len(items) % 2 and all(isinstance(item, Column if k % 2 == 0 else Poly) for k, item in enumerate(items))):
            raise PlanError("an island alternates Column and Poly, with a Column at each end")
        clear = [max(CLEAR, CROSS - length / 2) if isinstance(item, Column) and item.crossing else CLEAR
                 for item in items]
        left = snap(x)
        centre = snap(left + EDGE)
        n_top = snap(frame.n0 + island.n_width)
        p_top = snap(frame.p0 + island.p_width)
        for k, item in enumerate(items):
            if isinstance(item, Column):
                if k:
                    centre = snap(gate_right + clear[k])
                pins += draw_column(cell, frame, item, centre, n_top, p_top, wired)
                continue
            gate_left = snap(centre + clear[k - 1])
            gate_right = snap(gate_left + length)
            pins += draw_gate(cell, frame, item, gate_left, length, p_top)
        right = snap(centre + EDGE)
        box(cell, "Activ", left, frame.n0, right, n_top)
        box(cell, "Activ", left, frame.p0, right, p_top)
        x = snap(right + ISLAND_GAP)
    width = snap(x - ISLAND_GAP + MARGIN)

    # VIAS AND METAL2 ROWS
    by_net = {}
    for pin in pins:
        if pin.net in SUPPLIES:
            continue
        pin.vias = tuple(row for row in rows.get(pin.net, ()) if row in frame.reach(pin.kind))
        if not pin.vias and not (pin.kind == "cross" and uses[pin.net] == 2):
            raise PlanError(f"net {pin.net}: the pin at x = {pin.x} um reaches none of its rows {rows.get(pin.net)}")
        by_net.setdefault(pin.net, []).append(pin)
    for net, found in by_net.items():
        connected(net, found)
    segments = {}
    for net, found in by_net.items():
        for k, row in enumerate(rows.get(net, ())):
            xs = [pin.x for pin in found if row in pin.vias]
            if not xs:
                raise PlanError(f"net {net}: no pin lands on row {row}")
            if net in ports and k == 0:
                x1, x2 = 0.0, width
            else:
                x1, x2 = snap(min(xs) - VIA_REACH), snap(max(xs) + VIA_REACH)
                short = M2_LENGTH - (x2 - x1)
                if short > 0:
                    x1, x2 = snap(x1 - short / 2 - 0.005), snap(x2 + short / 2 + 0.005)
            segments.setdefault(row, []).append((x1, x2, net))
            y = frame.rows[row]
            box(cell, "Metal2", x1, snap(y - BAR / 2), x2, snap(y + BAR / 2))
            for pin in found:
                if row in pin.vias:
                    box(cell, "Via1", snap(pin.x - VIA / 2), snap(y - VIA / 2), snap(pin.x + VIA / 2), snap(y + VIA / 2))
    for row, found in segments.items():
        found.sort()
        for (_, end, first), (start, _, second) in zip(found, found[1:]):
            if start - end < RULES["Mn.b"] - 1e-9:
                raise PlanError(f"row {row}: {first} and {second} run into each other")

    # GATE STRIPS
    for pin in pins:
        if not pin.strip:
            continue
        ys = [frame.rows[row] for row in pin.vias]
        x1, x2 = snap(pin.x - HALF), snap(pin.x + HALF)
        if pin.kind == "high":
            box(cell, "Metal1", x1, snap(min(min(ys) - VIA_REACH, frame.strip_high - M1_LENGTH)), x2, frame.strip_high)
        else:
            box(cell, "Metal1", x1, frame.strip_low, x2, snap(max(max(ys) + VIA_REACH, frame.strip_low + M1_LENGTH)))

    # RAILS, TIES, WELL AND IMPLANT
    box(cell, "Metal1", 0, 0, width, RAIL)
    box(cell, "Metal1", 0, frame.vdd, width, snap(frame.vdd + RAIL))
    tie = snap((RAIL - TAP) / 2)
    tie_row(cell, TIE_INSET, snap(width - TIE_INSET), tie)
    enclosure = RULES["pSD.c1"]
    box(cell, "pSD", TIE_INSET - enclosure, tie - enclosure, snap(width - TIE_INSET + enclosure), snap(tie + TAP + enclosure))
    tie_row(cell, RULES["NW.e"], snap(width - RULES["NW.e"]), snap(frame.vdd + tie))
    box(cell, "NWell", 0, snap(frame.p0 - RULES["NW.c"]), width, frame.height)
    box(cell, "pSD", snap(MARGIN - RULES["pSD.c"]), snap(frame.p0 - RULES["pSD.i"]),
        snap(width - MARGIN + RULES["pSD.c"]), snap(frame.p1 + RULES["pSD.i"]))

    # LABELS
    middle_x = snap(width / 2)
    for net in ports:
        label(cell, "Metal2", net, middle_x, frame.rows[rows[net][0]])
    label(cell, "Metal1", "VSS", middle_x, snap(RAIL / 2))
    label(cell, "Metal1", "VDD", middle_x, snap(frame.vdd + RAIL / 2))
    return width, frame


def connected(net, pins):
    """Every pin of a net joined through its rows and the pins that land on more than one."""
    groups = [set(pin.vias) for pin in pins]
    merged = True
    while merged:
        merged = False
        for a in range(len(groups)):
            for b in range(a + 1, len(groups)):
                if groups[a] & groups[b]:
                    groups[a] |= groups.pop(b)
                    merged = True
                    break
            if merged:
                break
    if len(groups) > 1:
        raise PlanError(f"net {net}: its pins fall into {len(groups)} groups that no row joins")


def draw_column(cell, frame, column, x, n_top, p_top, wired):
    x1, x2 = tech.snap(x - HALF), tech.snap(x + HALF)
    if column.n == "VDD" or column.p == "VSS":
        raise PlanError(f"column at x = {x} um puts a supply on the wrong row")
    if column.crossing:
        contact_column(cell, x, frame.n0, n_top)
        contact_column(cell, x, frame.p0, p_top)
        box(cell, "Metal1", x1, frame.n_low, x2, frame.p_top)
        return [Pin(column.n, x, "cross")]
    pins = []
    if column.n == "VSS":
        contact_column(cell, x, frame.n0, n_top)
        box(cell, "Metal1", x1, RAIL, x2, frame.n_top)
    elif wired(column.n):
        contact_column(cell, x, frame.n0, n_top)
        box(cell, "Metal1", x1, frame.n_low, x2, frame.n_top)
        pins.append(Pin(column.n, x, "n"))
    if column.p == "VDD":
        contact_column(cell, x, frame.p0, p_top)
        box(cell, "Metal1", x1, frame.p_low, x2, frame.vdd)
    elif wired(column.p):
        contact_column(cell, x, frame.p0, p_top)
        box(cell, "Metal1", x1, frame.p_low, x2, frame.p_top)
        pins.append(Pin(column.p, x, "p"))
    return pins


def draw_gate(cell, frame, poly, left, length, p_top):
    snap = tech.snap
    centre = snap(left + length / 2)
    endcap = RULES["Gat.c"]
    enclosure = RULES["Cnt.d"]
    half = POLY_PAD / 2
    low = frame.strip_low + RULES["M1.c1"]                # contact bottom on the NMOS side
    high = frame.strip_high - RULES["M1.c1"]              # contact top on the PMOS side
    bottom, top = snap(frame.n0 - endcap), snap(p_top + endcap)

    def pad(y):
        box(cell, "GatPoly", snap(centre - half), snap(y - enclosure), snap(centre + half), snap(y + CONTACT + enclosure))
        box(cell, "Cont", snap(centre - CONTACT / 2), y, snap(centre + CONTACT / 2), snap(y + CONTACT))

    pad(low)
    if not poly.split:
        box(cell, "GatPoly", left, bottom, snap(left + length), top)
        return [Pin(poly.n, centre, "gate")]
    pad(snap(high - CONTACT))
    box(cell, "GatPoly", left, bottom, snap(left + length), snap(low + CONTACT + enclosure))
    box(cell, "GatPoly", left, snap(high - CONTACT - enclosure), snap(left + length), top)
    return [Pin(poly.n, centre, "low"), Pin(poly.p, centre, "high")]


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

    # LAYOUT
    MIDDLE = 2               # Metal2 rows between the Activ rows
    SPLIT = 2                # first of them reached from a split gate's PMOS side

    @property
    def signals(self):
        return tuple(port for port in self.ports if port not in SUPPLIES)

    @property
    def finger_widths(self):
        return tech.snap(self.w_n / self.fingers), tech.snap(self.w_p / self.fingers)

    def plan(self):
        """Islands and the Metal2 rows of each net."""
        raise NotImplementedError

    def draw(self, layout):
        cell = layout.create_cell(self.name)
        islands, rows = self.plan()
        draw_plan(cell, self.l, islands, rows, self.signals, self.MIDDLE, self.SPLIT)
        return cell


def interleave(columns, polys):
    items = [columns[0]]
    for poly, column in zip(polys, columns[1:]):
        items += [poly, column]
    return tuple(items)


@dataclass(frozen=True, kw_only=True)
class Inverter(Gate):
    @property
    def ports(self):
        return ("A", "Y", "VDD", "VSS")

    def spice(self):
        body = [self.device("XMN", "Y", "A", "VSS", "nmos"), self.device("XMP", "Y", "A", "VDD", "pmos")]
        return subckt(self.name, self.ports, body)

    def plan(self):
        columns = [Column("Y", "Y") if k % 2 else Column("VSS", "VDD") for k in range(self.fingers + 1)]
        island = Island(*self.finger_widths, interleave(columns, [Poly("A", "A")] * self.fingers))
        return [island], {"A": ("m0",), "Y": ("n",)}


@dataclass(frozen=True, kw_only=True)
class Nand2(Gate):
    @property
    def ports(self):
        return ("A", "B", "Y", "VDD", "VSS")

    def spice(self):
        body = [self.device("XMNA", "Y", "A", "X", "nmos"), self.device("XMNB", "X", "B", "VSS", "nmos"),
                self.device("XMPA", "Y", "A", "VDD", "pmos"), self.device("XMPB", "Y", "B", "VDD", "pmos")]
        return subckt(self.name, self.ports, body)

    def plan(self):
        # A B B A ... with the series node X between A and B and the NMOS sources shared
        gates = 2 * self.fingers
        columns = [Column("X", "VDD") if c % 2 else Column("VSS" if c // 2 % 2 else "Y", "Y") for c in range(gates + 1)]
        polys = [Poly("B", "B") if (k + 1) // 2 % 2 else Poly("A", "A") for k in range(gates)]
        island = Island(*self.finger_widths, interleave(columns, polys))
        return [island], {"A": ("m0",), "B": ("m1",), "Y": ("p",), "X": ("n",)}


@dataclass(frozen=True, kw_only=True)
class Nor2(Gate):
    @property
    def ports(self):
        return ("A", "B", "Y", "VDD", "VSS")

    def spice(self):
        body = [self.device("XMNA", "Y", "A", "VSS", "nmos"), self.device("XMNB", "Y", "B", "VSS", "nmos"),
                self.device("XMPA", "Y", "A", "X", "pmos"), self.device("XMPB", "X", "B", "VDD", "pmos")]
        return subckt(self.name, self.ports, body)

    def plan(self):
        gates = 2 * self.fingers
        columns = [Column("VSS", "X") if c % 2 else Column("Y", "VDD" if c // 2 % 2 else "Y") for c in range(gates + 1)]
        polys = [Poly("B", "B") if (k + 1) // 2 % 2 else Poly("A", "A") for k in range(gates)]
        island = Island(*self.finger_widths, interleave(columns, polys))
        return [island], {"A": ("m0",), "B": ("m1",), "Y": ("n",), "X": ("p",)}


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
            # The reset NOR2 drives the feedback node MF, not M2. A reset with CK high then stores M1 low,
            # and Q stays low when R falls.
            one("XMN4", "M2", "M1", "VSS", "nmos"), one("XMP5", "M2", "M1", "VDD", "pmos"),
            one("XMN6", "MF", "M2", "VSS", "nmos"), one("XMN5", "MF", "R", "VSS", "nmos"),
            one("XMP4", "X1", "R", "VDD", "pmos"), one("XMP6", "MF", "M2", "X1", "pmos"),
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

    # LAYOUT
    MIDDLE = 10
    SPLIT = 7

    def plan(self):
        C, P = Column, Poly
        w_n, w_p = tech.snap(self.w_n), tech.snap(self.w_p)
        clocks = Island(w_n, w_p, (C("CKB", "CKB"), P("CK", "CK"), C("VSS", "VDD"), P("CKB", "CKB"), C("CKI", "CKI")))
        master = Island(w_n, w_p, (C("D", "D"), P("CKB", "CKI"), C("M1", "M1"), P("CKI", "CKB"), C("MF", "MF"),
                                   P("M2", "M2"), C("VSS", "X1"), P("R", "R"), C("MF", "VDD")))
        slave = Island(w_n, w_p, (C("VSS", "VDD"), P("M1", "M1"), C("M2", "M2"), P("CKI", "CKB"), C("S1", "S1"),
                                  P("CKB", "CKI"), C("QB", "QB")))
        reset = Island(w_n, w_p, (C("S2", "VDD"), P("R", "R"), C("VSS", "X2"), P("S1", "S1"), C("S2", "S2")))

        # QB and Q drivers share their middle source column
        f = self.fingers
        supply = C("VSS", "VDD")
        first = [C("QB", "QB") if (f - k) % 2 else supply for k in range(f + 1)]
        second = [C("Q", "Q") if k % 2 else supply for k in range(1, f + 1)]
        items = interleave(first, [P("S2", "S2")] * f) + interleave([supply] + second, [P("QB", "QB")] * f)[1:]
        drivers = Island(*self.finger_widths, items)

        # No two rows side by side carry nets that switch in opposite senses (CKB and CKI, Q and QB, M1 and
        # M2), because their coupling would count twice and slow the clock-to-Q.
        rows = {"CKB": ("m0", "m7"), "R": ("m1",), "CKI": ("m2", "m9"), "CK": ("m3",), "M1": ("m4",), "S1": ("m4",),
                "Q": ("m5",), "M2": ("m6",), "S2": ("n", "m6"), "MF": ("n",), "QB": ("m8",), "D": ("p",)}
        return [clocks, master, slave, reset, drivers], rows
