import math
from dataclasses import dataclass

from ancil import tech
from ancil.core import Primitive, box, label, subckt
from ancil.primitives.switch_pair import (
    BAR, COLUMN, CONTACT, CONTACT_PITCH, GATE_LINE, ISLAND_GAP, PAD, RAIL, RAIL_SPACE, SD_INNER,
    SD_OUTER, TAP,
)

RULES = tech.RULES

# GEOMETRY
VIA = RULES["V1.a"]
VIA_END = VIA / 2 + RULES["V1.c1"]            # via centre to the end of the metal that holds it
BAR_PITCH = BAR + RULES["Mn.b"]
COLUMN_MIN = RULES["M1.d"] / COLUMN            # shortest contact column
METAL2_AREA = 0.144                           # Mn.d, min Metal2 area, um2
EDGE = RULES["NW.c"]                          # outermost Activ to the content edge

SUPPLY = {"nmos": "VSS", "pmos": "VDD"}
KINDS = tuple(SUPPLY)


def floor_grid(value):
    return round(math.floor(value / tech.GRID + 1e-6) * tech.GRID, 4)


def ceil_grid(value):
    return round(math.ceil(value / tech.GRID - 1e-6) * tech.GRID, 4)


@dataclass(frozen=True)
class Island:
    devices: tuple      # device key of each gate, left to right
    gates: tuple        # gate net of each gate
    columns: tuple      # net of each diffusion column, one more than the gates


# ISLANDS
def _column_choices(devices, drain, source):
    """Column nets of one island in each legal phase, fewest drain columns first."""
    choices = []
    for first in ("S", "D"):
        nets = []
        for k in range(len(devices) + 1):
            kind = first if k % 2 == 0 else ("D" if first == "S" else "S")
            table = drain if kind == "D" else source
            touching = {table[d] for d in devices[max(0, k - 1):k + 1]}
            if len(touching) != 1:
                break
            nets.append((kind, touching.pop()))
        else:
            choices.append(nets)
    choices.sort(key=lambda nets: sum(kind == "D" for kind, _ in nets))
    return [tuple(net for _, net in nets) for nets in choices]


def split_row(devices, drain, source, gate):
    """Cut a row of gates into Activ islands with the fewest islands.

    Adjacent gates share a diffusion column, which alternates between source and drain, so a column
    can only be shared where both gates have the same net on it. Cuts are made in mirror pairs about
    the row centre, so the drawn row stays symmetric whatever the nets are.
    """
    devices = tuple(devices)
    count = len(devices)

    def choices(first, last):
        return _column_choices(devices[first:last + 1], drain, source)

    half = count // 2
    cost = [0] + [math.inf] * half
    back = [None] * (half + 1)
    for end in range(1, half + 1):
        for start in range(end):
            if cost[start] + 1 < cost[end] and choices(start, end - 1) \
                    and choices(count - end, count - 1 - start):
                cost[end], back[end] = cost[start] + 1, start
    # a single gate is always a legal island, so some split always exists
    best = None
    for end in range(half + 1):
        centre = end <= count - 1 - end
        if centre and not choices(end, count - 1 - end):
            continue
        total = 2 * cost[end] + centre
        if best is None or total < best[0]:
            best = (total, end)

    spans = []
    end = best[1]
    while end:
        spans.insert(0, (back[end], end - 1))
        end = back[end]
    left, right = [], []
    for first, last in spans:
        nets = choices(first, last)[0]
        left.append((first, last, nets))
        mirror = choices(count - 1 - last, count - 1 - first)
        flipped = tuple(reversed(nets))
        right.insert(0, (count - 1 - last, count - 1 - first, flipped if flipped in mirror else mirror[0]))
    middle = []
    if best[1] <= count - 1 - best[1]:
        middle.append((best[1], count - 1 - best[1], choices(best[1], count - 1 - best[1])[0]))
    return [Island(devices[first:last + 1], tuple(gate[d] for d in devices[first:last + 1]), nets)
            for first, last, nets in left + middle + right]


# ROW LAYOUT
class MosRow:
    """One row of MOS islands between end dummies, with gate straps, Metal2 bars and supply rails.

    Activ bottom is at y = 0 and the content's left edge at x = 0. Gate nets listed in straps run to a
    poly strap below ("bottom") or above ("top") the row. Column nets listed in joins run on in Metal1
    to the named gate line.
    """

    def __init__(self, kind, l, finger, islands, dummies, straps, bars, joins=()):
        self.kind = kind
        self.l = l
        self.finger = finger
        self.islands = list(islands)
        self.dummies = dummies
        self.straps = dict(straps)
        self.bars = tuple(bars)
        self.joins = dict(joins)
        loose = {net for island in self.islands for net in island.columns} - set(self.bars) - set(self.joins)
        if loose:
            raise ValueError(f"column net(s) {', '.join(sorted(loose))} reach neither a bar nor a gate line")
        self._place()

    # HORIZONTAL
    def island_width(self, gates):
        return tech.snap(2 * SD_OUTER + gates * self.l + (gates - 1) * SD_INNER)

    def contact_lefts(self, left, gates):
        pitch = self.l + SD_INNER
        return [tech.snap(left + RULES["Cnt.c"] + k * pitch) for k in range(gates + 1)]

    def gate_lefts(self, left, gates):
        pitch = self.l + SD_INNER
        return [tech.snap(left + SD_OUTER + k * pitch) for k in range(gates)]

    def _place(self):
        x = EDGE
        self.dummy_lefts = [x]
        x = tech.snap(x + self.island_width(self.dummies) + ISLAND_GAP)
        self.island_lefts = []
        for island in self.islands:
            self.island_lefts.append(x)
            x = tech.snap(x + self.island_width(len(island.gates)) + ISLAND_GAP)
        self.dummy_lefts.append(x)
        self.activ_right = tech.snap(x + self.island_width(self.dummies))
        self.width = tech.snap(self.activ_right + EDGE)
        self._vertical()

    def gates(self):
        """(gate left, gate net) of every active gate, left to right."""
        found = []
        for island, left in zip(self.islands, self.island_lefts):
            found += zip(self.gate_lefts(left, len(island.gates)), island.gates)
        return found

    def columns(self):
        """(contact left, column net) of every active diffusion column, left to right."""
        found = []
        for island, left in zip(self.islands, self.island_lefts):
            found += zip(self.contact_lefts(left, len(island.gates)), island.columns)
        return found

    # VERTICAL
    def _vertical(self):
        h = self.finger
        rows = {}

        # channel of contact columns and Metal2 bars
        need = max(COLUMN_MIN, (len(self.bars) - 1) * BAR_PITCH + 2 * VIA_END) if self.bars else COLUMN_MIN
        rows["column"] = (min(0.0, floor_grid(h / 2 - need / 2)), max(h, ceil_grid(h / 2 + need / 2)))
        bottom, top = rows["column"]
        if self.bars:
            step = floor_grid((top - bottom - 2 * VIA_END) / (len(self.bars) - 1)) if len(self.bars) > 1 else 0.0
            first = tech.snap(bottom + VIA_END) if len(self.bars) > 1 else floor_grid((bottom + top) / 2)
            rows.update({f"bar_{net}": tech.snap(first + k * step) for k, net in enumerate(self.bars)})

        # gate pads: clear of the gate ends of the other strap, the columns and the channel bars
        sides = set(self.straps.values())
        clear = RULES["M1.b"] + GATE_LINE / 2
        under = -RULES["Gat.c"] - (RULES["Gat.b"] if "top" in sides else 0.0) - PAD / 2
        rows["pad_bottom"] = floor_grid(min(under, bottom - clear, bottom + VIA_END - BAR - RULES["Mn.b"]))
        over = h + RULES["Gat.c"] + (RULES["Gat.b"] if "bottom" in sides else 0.0) + PAD / 2
        rows["pad_top"] = ceil_grid(max(over, top + clear, top - VIA_END + BAR + RULES["Mn.b"]))

        # supply rails, with a substrate tie under VSS and an NWell tie under VDD
        low = rows["pad_bottom"] - GATE_LINE / 2 - RAIL_SPACE
        if self.kind == "pmos":
            rows["psd"] = (min(-RULES["pSD.i"], rows["pad_bottom"] - PAD / 2 - RULES["Cnt.d"]),
                           max(h + RULES["pSD.i"], rows["pad_top"] + PAD / 2 + RULES["Cnt.d"]))
            well_bottom = min(-RULES["NW.c"], rows["psd"][0])
            tie_top = min(well_bottom - RULES["NW.f"], rows["psd"][0] - RULES["pSD.b"] - RULES["pSD.c1"])
            low = min(low, tie_top + (RAIL - TAP) / 2)
            high = max(rows["pad_top"] + PAD / 2 + RAIL_SPACE, rows["psd"][1] + RULES["pSD.d"] - (RAIL - TAP) / 2)
            rows["vdd"] = (ceil_grid(high), ceil_grid(high) + RAIL)
            rows["ntap"] = (tech.snap(rows["vdd"][0] + (RAIL - TAP) / 2), tech.snap(rows["vdd"][1] - (RAIL - TAP) / 2))
            rows["nwell"] = (floor_grid(well_bottom), tech.snap(rows["ntap"][1] + RULES["NW.e"]))
        rows["vss"] = (floor_grid(low) - RAIL, floor_grid(low))
        rows["ptap"] = (tech.snap(rows["vss"][0] + (RAIL - TAP) / 2), tech.snap(rows["vss"][1] - (RAIL - TAP) / 2))
        self.rows = {key: (tuple(tech.snap(v) for v in value) if isinstance(value, tuple) else tech.snap(value))
                     for key, value in rows.items()}

    def gate_line(self, side):
        centre = self.rows[f"pad_{side}"]
        return (tech.snap(centre - GATE_LINE / 2), tech.snap(centre + GATE_LINE / 2))

    def strap_span(self, net):
        """Left and right ends of a gate net's Metal2 bar, over every gate via and at least Mn.d in area."""
        centres = [tech.snap(left + self.l / 2) for left, gate in self.gates() if gate == net]
        return self._at_least(min(centres) - VIA_END, max(centres) + VIA_END, METAL2_AREA / BAR)

    def line_span(self, net):
        """Left and right ends of a gate net's Metal1 line.

        The line also runs under every column joined to the net, because a joined column can lie
        outside the gates of its net (a diode reference in the outer column of its island).
        """
        x1, x2 = self.strap_span(net)
        for left, column in self.columns():
            if self.joins.get(column) == net:
                centre = left + CONTACT / 2
                x1, x2 = min(x1, centre - COLUMN / 2), max(x2, centre + COLUMN / 2)
        return self._at_least(x1, x2, RULES["M1.d"] / GATE_LINE)

    @staticmethod
    def _at_least(x1, x2, length):
        grow = max(0.0, ceil_grid(length) - tech.snap(x2 - x1))
        x1 = floor_grid(x1 - grow / 2)
        return x1, ceil_grid(max(x2, x1 + ceil_grid(length)))

    def bar_span(self):
        centres = [left + CONTACT / 2 for left, _ in self.columns()]
        return tech.snap(min(centres) - VIA_END), tech.snap(max(centres) + VIA_END)

    @property
    def centre(self):
        return self.width / 2

    # DRAWING
    def draw(self, cell):
        rows = self.rows
        h = self.finger

        # active islands
        for island, left in zip(self.islands, self.island_lefts):
            box(cell, "Activ", left, 0.0, left + self.island_width(len(island.gates)), h)
        for x, net in self.columns():
            self._contacts(cell, x)
            centre = x + CONTACT / 2
            low, high = rows["column"]
            if net in self.joins:
                side = self.straps[self.joins[net]]
                line = rows[f"pad_{side}"]
                low, high = min(low, line), max(high, line)
            box(cell, "Metal1", centre - COLUMN / 2, low, centre + COLUMN / 2, high)
            if net in self.bars:
                self._via(cell, centre, rows[f"bar_{net}"])
        x1, x2 = self.bar_span()
        for net in self.bars:
            y = rows[f"bar_{net}"]
            box(cell, "Metal2", x1, y - BAR / 2, x2, y + BAR / 2)
            label(cell, "Metal2", net, tech.snap(self.centre), y)

        # gates and their straps
        for net, side in self.straps.items():
            lefts = [left for left, gate in self.gates() if gate == net]
            self._gates(cell, lefts, side)
            low, high = self.gate_line(side)
            x1, x2 = self.line_span(net)
            box(cell, "Metal1", x1, low, x2, high)
            x1, x2 = self.strap_span(net)
            y = rows[f"pad_{side}"]
            box(cell, "Metal2", x1, y - BAR / 2, x2, y + BAR / 2)
            for left in lefts:
                self._via(cell, left + self.l / 2, y)
            label(cell, "Metal2", net, tech.snap((x1 + x2) / 2), y)

        # end dummies, every terminal on the row's supply
        for left in self.dummy_lefts:
            self._dummy(cell, left)

        # supplies
        box(cell, "Metal1", 0.0, rows["vss"][0], self.width, rows["vss"][1])
        self._tap(cell, rows["ptap"])
        box(cell, "pSD", EDGE - RULES["pSD.c1"], rows["ptap"][0] - RULES["pSD.c1"],
            self.activ_right + RULES["pSD.c1"], rows["ptap"][1] + RULES["pSD.c1"])
        label(cell, "Metal1", "VSS", tech.snap(self.centre), tech.snap(sum(rows["vss"]) / 2))
        if self.kind == "pmos":
            box(cell, "Metal1", 0.0, rows["vdd"][0], self.width, rows["vdd"][1])
            self._tap(cell, rows["ntap"])
            box(cell, "NWell", 0.0, rows["nwell"][0], self.width, rows["nwell"][1])
            box(cell, "pSD", EDGE - RULES["pSD.c"], rows["psd"][0], self.activ_right + RULES["pSD.c"], rows["psd"][1])
            label(cell, "Metal1", "VDD", tech.snap(self.centre), tech.snap(sum(rows["vdd"]) / 2))
        return cell

    def _contacts(self, cell, x):
        span = self.finger - 2 * RULES["Cnt.c"]
        count = max(1, int((span + RULES["Cnt.b"]) / CONTACT_PITCH + 1e-6))
        used = count * CONTACT + (count - 1) * RULES["Cnt.b"]
        first = tech.snap((self.finger - used) / 2)
        for k in range(count):
            y = tech.snap(first + k * CONTACT_PITCH)
            box(cell, "Cont", x, y, x + CONTACT, y + CONTACT)

    def _via(self, cell, x, y):
        x, y = tech.snap(x), tech.snap(y)
        box(cell, "Via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)

    def _gates(self, cell, lefts, side):
        """Gate fingers from the far end cap to a poly strap on one side, one contact per gate."""
        h = self.finger
        pad = self.rows[f"pad_{side}"]
        for x in lefts:
            if side == "bottom":
                box(cell, "GatPoly", x, pad - PAD / 2, x + self.l, h + RULES["Gat.c"])
            else:
                box(cell, "GatPoly", x, -RULES["Gat.c"], x + self.l, pad + PAD / 2)
            contact = tech.snap(x + (self.l - CONTACT) / 2)
            box(cell, "Cont", contact, pad - CONTACT / 2, contact + CONTACT, pad + CONTACT / 2)
        enclosure = RULES["Cnt.d"]
        x1 = min(lefts[0], tech.snap(lefts[0] + (self.l - CONTACT) / 2) - enclosure)
        x2 = max(lefts[-1] + self.l, tech.snap(lefts[-1] + (self.l - CONTACT) / 2) + CONTACT + enclosure)
        box(cell, "GatPoly", x1, pad - PAD / 2, x2, pad + PAD / 2)

    def _dummy(self, cell, left):
        h = self.finger
        box(cell, "Activ", left, 0.0, left + self.island_width(self.dummies), h)
        contacts = self.contact_lefts(left, self.dummies)
        for x in contacts:
            self._contacts(cell, x)
        side = "bottom" if self.kind == "nmos" else "top"
        self._gates(cell, self.gate_lefts(left, self.dummies), side)

        # one Metal1 block from the content edge over the columns and the gate contacts to the rail
        if left < self.centre:
            inner, outer = contacts[-1] + CONTACT / 2 + COLUMN / 2, 0.0
        else:
            inner, outer = contacts[0] + CONTACT / 2 - COLUMN / 2, self.width
        if self.kind == "nmos":
            y1, y2 = self.rows["vss"][0], h
        else:
            y1, y2 = 0.0, self.rows["vdd"][1]
        box(cell, "Metal1", min(inner, outer), y1, max(inner, outer), y2)

    def _tap(self, cell, rows):
        bottom, top = rows
        box(cell, "Activ", EDGE, bottom, self.activ_right, top)
        length = self.activ_right - EDGE
        count = int((length - 2 * RULES["Cnt.c"] + RULES["Cnt.b"]) / CONTACT_PITCH + 1e-6)
        used = count * CONTACT + (count - 1) * RULES["Cnt.b"]
        y = tech.snap((bottom + top - CONTACT) / 2)
        for k in range(count):
            x = tech.snap(EDGE + (length - used) / 2 + k * CONTACT_PITCH)
            box(cell, "Cont", x, y, x + CONTACT, y + CONTACT)


# PRIMITIVE
def device_line(name, drain, gate, source, bulk, kind, width, l, gates):
    """One sg13_lv device of a row as a SPICE instance line."""
    return f"{name} {drain} {gate} {source} {bulk} sg13_lv_{kind} w={tech.snap(width):g}u l={l:g}u ng={gates}"


def dummy_lines(kind, finger, l, dummies):
    """The end dummies of a row, every terminal on the row's supply."""
    bulk = SUPPLY[kind]
    return [device_line(f"XMD_{side}", bulk, bulk, bulk, bulk, kind, finger * dummies, l, dummies)
            for side in ("L", "R")]


@dataclass(frozen=True, kw_only=True)
class AbbaPair(Primitive):
    """Devices A and B of one kind in ABBA order between end dummies.

    A subclass declares kind, w, l, fingers and dummies, and gives nets(), the drain, source and
    gate net of each device, and row().
    """

    def check(self):
        super().check()
        if self.kind not in KINDS:
            self.fail("kind", f"must be one of {', '.join(KINDS)}, got {self.kind!r}")
        self.positive("w", "l")
        self.count("fingers", minimum=2)
        self.count("dummies")
        if self.fingers % 2:
            self.fail("fingers", f"must be even for the ABBA order, got {self.fingers}")
        self.on_grid("w", "l")
        self.at_least("l", RULES["Gat.a"], "Gat.a")
        self.finger("w", self.w / self.fingers)

    def order(self):
        return ("A", "B", "B", "A") * (self.fingers // 2)

    def islands(self):
        nets = self.nets()
        return split_row(self.order(), {d: n[0] for d, n in nets.items()},
                         {d: n[1] for d, n in nets.items()}, {d: n[2] for d, n in nets.items()})

    # SCHEMATIC
    def spice(self):
        bulk = SUPPLY[self.kind]
        body = [device_line(f"XM{device}", drain, gate, source, bulk, self.kind, self.w, self.l, self.fingers)
                for device, (drain, source, gate) in self.nets().items()]
        body += dummy_lines(self.kind, tech.snap(self.w / self.fingers), self.l, self.dummies)
        return subckt(self.name, self.ports, body)

    # LAYOUT
    def draw(self, layout):
        cell = layout.create_cell(self.name)
        return self.row().draw(cell)


@dataclass(frozen=True, kw_only=True)
class DiffPair(AbbaPair):
    kind: str                # "nmos" or "pmos"
    w: float                 # total width of each device, um
    l: float                 # channel length, um
    fingers: int             # gates per device, even
    dummies: int = 1         # dummy gates at each row end
    common: str = "source"   # "source": input pair, "gate": cascode pair with separate sources

    def check(self):
        super().check()
        if self.common not in ("source", "gate"):
            self.fail("common", f"must be 'source' or 'gate', got {self.common!r}")

    @property
    def ports(self):
        supplies = ("VDD", "VSS") if self.kind == "pmos" else ("VSS",)
        if self.common == "source":
            return ("DA", "DB", "GA", "GB", "S") + supplies
        return ("DA", "DB", "SA", "SB", "G") + supplies

    def nets(self):
        """Drain, source and gate net of each device."""
        if self.common == "source":
            return {"A": ("DA", "S", "GA"), "B": ("DB", "S", "GB")}
        return {"A": ("DA", "SA", "G"), "B": ("DB", "SB", "G")}

    # LAYOUT
    def row(self):
        # In gate mode neither diffusion can be shared between A and B, so the ABBA row is cut into
        # islands at every A/B boundary: A | BB | AA | ... | BB | A, each pair sharing its drain.
        islands = self.islands()
        if self.common == "source":
            straps, bars = {"GA": "bottom", "GB": "top"}, ("DA", "S", "DB")
        else:
            straps, bars = {"G": "bottom"}, ("SA", "DA", "DB", "SB")
        return MosRow(self.kind, self.l, tech.snap(self.w / self.fingers), islands, self.dummies, straps, bars)
