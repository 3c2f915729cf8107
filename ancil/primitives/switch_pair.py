from dataclasses import dataclass

from ancil import tech
from ancil.core import Primitive, box, label, subckt

RULES = tech.RULES

# GEOMETRY
CONTACT = RULES["Cnt.a"]
CONTACT_PITCH = RULES["Cnt.a"] + RULES["Cnt.b"]
SD_INNER = tech.snap(2 * RULES["Cnt.f"] + CONTACT)             # diffusion between two gates
SD_OUTER = tech.snap(RULES["Cnt.f"] + CONTACT + RULES["Cnt.c"])  # diffusion beyond the last gate
COLUMN = 0.22            # Metal1 over a contact column, wide enough to hold a Via1
PAD = tech.snap(CONTACT + 2 * RULES["Cnt.d"])                   # gate strap poly height
GATE_LINE = 0.26         # CK and CKB Metal1 lines
RAIL = 0.50              # VDD and VSS rails
RAIL_SPACE = 0.25        # rails are over 0.3 um wide (M1.e)
BAR = 0.24               # Metal2 bar joining the columns of one net
ISLAND_GAP = 0.30        # between Activ islands, over Act.b
MIDDLE = 1.00            # NMOS Activ top to PMOS Activ bottom, NWell edge halfway (NW.c, NW.d)
TAP = 0.40               # NWell and substrate tie Activ height

# Nets of the diffusion columns of one switch, from its outer edge inwards
SWITCH_NETS = ("A", "B")


class Pen:
    """Draws boxes in um, optionally mirrored about x = 0."""

    def __init__(self, cell, mirror=False):
        self.cell = cell
        self.mirror = mirror

    def box(self, layer, x1, y1, x2, y2):
        if self.mirror:
            x1, x2 = -x2, -x1
        box(self.cell, layer, x1, y1, x2, y2)


@dataclass(frozen=True, kw_only=True)
class SwitchPair(Primitive):
    w_n: float               # NMOS width per switch, um
    w_p: float               # PMOS width per switch, um
    l: float = 0.13          # channel length, um
    fingers: int             # gates per switch device
    dummies: int = 1         # dummy gates at each end of a row

    def check(self):
        super().check()
        self.positive("w_n", "w_p", "l")
        self.count("fingers", "dummies")
        self.on_grid("w_n", "w_p", "l")
        self.at_least("l", RULES["Gat.a"], "Gat.a")
        for name in ("w_n", "w_p"):
            self.finger(name, getattr(self, name) / self.fingers)

    @property
    def ports(self):
        return ("A_I", "B_I", "A_Q", "B_Q", "CK", "CKB", "VDD", "VSS")

    # SCHEMATIC
    def spice(self):
        n_finger = tech.snap(self.w_n / self.fingers)
        p_finger = tech.snap(self.w_p / self.fingers)
        body = []
        for path in ("I", "Q"):
            a, b = f"A_{path}", f"B_{path}"
            body.append(self._device(f"XMN_{path}", a, "CK", b, "VSS", "nmos", self.w_n, self.fingers))
            body.append(self._device(f"XMP_{path}", a, "CKB", b, "VDD", "pmos", self.w_p, self.fingers))
        for side in ("L", "R"):
            body.append(self._device(f"XMN_D{side}", "VSS", "VSS", "VSS", "VSS", "nmos",
                                     n_finger * self.dummies, self.dummies))
            body.append(self._device(f"XMP_D{side}", "VDD", "VDD", "VDD", "VDD", "pmos",
                                     p_finger * self.dummies, self.dummies))
        return subckt(self.name, self.ports, body)

    def _device(self, name, drain, gate, source, bulk, kind, width, gates):
        return (f"{name} {drain} {gate} {source} {bulk} sg13_lv_{kind} "
                f"w={tech.snap(width):g}u l={self.l:g}u ng={gates}")

    # LAYOUT
    def island_width(self, gates):
        return tech.snap(2 * SD_OUTER + gates * self.l + (gates - 1) * SD_INNER)

    def columns(self, left, gates):
        """Contact left edges of the diffusion columns of an island whose Activ starts at left."""
        pitch = self.l + SD_INNER
        return [tech.snap(left + RULES["Cnt.c"] + k * pitch) for k in range(gates + 1)]

    def gate_lefts(self, left, gates):
        pitch = self.l + SD_INNER
        return [tech.snap(left + SD_OUTER + k * pitch) for k in range(gates)]

    def rows(self):
        """Vertical positions in um, NMOS Activ bottom at 0."""
        n_top = tech.snap(self.w_n / self.fingers)
        p_bottom = tech.snap(n_top + MIDDLE)
        p_top = tech.snap(p_bottom + self.w_p / self.fingers)
        endcap = RULES["Gat.c"]
        rows = {
            "n_bottom": 0.0,
            "n_top": n_top,
            "n_pad": (-endcap - PAD, -endcap),
            "p_bottom": p_bottom,
            "p_top": p_top,
            "p_pad": (p_top + endcap, p_top + endcap + PAD),
        }
        n_line = -endcap - PAD / 2
        p_line = p_top + endcap + PAD / 2
        rows["ck"] = (n_line - GATE_LINE / 2, n_line + GATE_LINE / 2)
        rows["ckb"] = (p_line - GATE_LINE / 2, p_line + GATE_LINE / 2)
        rows["vss"] = (rows["ck"][0] - RAIL_SPACE - RAIL, rows["ck"][0] - RAIL_SPACE)
        rows["vdd"] = (rows["ckb"][1] + RAIL_SPACE, rows["ckb"][1] + RAIL_SPACE + RAIL)
        middle = (rows["vdd"][0] + rows["vdd"][1]) / 2
        rows["tap"] = (middle - TAP / 2, middle + TAP / 2)
        middle = (rows["vss"][0] + rows["vss"][1]) / 2
        rows["ptap"] = (middle - TAP / 2, middle + TAP / 2)
        rows["nwell"] = (n_top + MIDDLE / 2, rows["tap"][1] + RULES["NW.e"])
        rows["psd"] = (p_bottom - RULES["pSD.i"], rows["p_pad"][1] + RULES["Cnt.d"])
        rows["bar_A"] = n_top + MIDDLE / 4
        rows["bar_B"] = n_top + 3 * MIDDLE / 4
        return {key: (tuple(tech.snap(v) for v in value) if isinstance(value, tuple) else tech.snap(value))
                for key, value in rows.items()}

    def islands(self):
        """Activ left edges of the left half: the I switch and the end dummy."""
        switch_left = tech.snap(-ISLAND_GAP / 2 - self.island_width(self.fingers))
        dummy_left = tech.snap(switch_left - ISLAND_GAP - self.island_width(self.dummies))
        return switch_left, dummy_left

    def half_width(self):
        return tech.snap(-self.islands()[1] + RULES["NW.c"])

    def draw(self, layout):
        cell = layout.create_cell(self.name)
        rows = self.rows()
        for path, mirror in (("I", False), ("Q", True)):
            self._draw_half(Pen(cell, mirror), rows, path)

        half = self.half_width()
        switch_left, dummy_left = self.islands()
        outer = -dummy_left

        # gate lines across both paths
        gate = self.gate_lefts(switch_left, self.fingers)[0]
        reach = tech.snap(-(gate + (self.l - CONTACT) / 2) + RULES["M1.c1"])
        for line in ("ck", "ckb"):
            box(cell, "Metal1", -reach, rows[line][0], reach, rows[line][1])

        # supplies
        box(cell, "Metal1", -half, rows["vss"][0], half, rows["vss"][1])
        box(cell, "Metal1", -half, rows["vdd"][0], half, rows["vdd"][1])
        self._draw_tap(cell, rows["tap"], outer)
        self._draw_tap(cell, rows["ptap"], outer)
        enclosure = RULES["pSD.c1"]
        box(cell, "pSD", -outer - enclosure, rows["ptap"][0] - enclosure, outer + enclosure, rows["ptap"][1] + enclosure)
        box(cell, "NWell", -half, rows["nwell"][0], half, rows["nwell"][1])
        psd = tech.snap(outer + RULES["pSD.c"])
        box(cell, "pSD", -psd, rows["psd"][0], psd, rows["psd"][1])

        # labels
        for port, (bottom, top), metal in (("CK", rows["ck"], "Metal1"), ("CKB", rows["ckb"], "Metal1"),
                                           ("VSS", rows["vss"], "Metal1"), ("VDD", rows["vdd"], "Metal1")):
            label(cell, metal, port, 0.0, tech.snap((bottom + top) / 2))
        centre = tech.snap(switch_left + self.island_width(self.fingers) / 2)
        for path, x in (("I", centre), ("Q", -centre)):
            for net in SWITCH_NETS:
                label(cell, "Metal2", f"{net}_{path}", x, rows[f"bar_{net}"])
        return cell

    def _draw_half(self, pen, rows, path):
        switch_left, dummy_left = self.islands()
        n_bottom, n_top, p_bottom, p_top = rows["n_bottom"], rows["n_top"], rows["p_bottom"], rows["p_top"]

        # switch devices
        for bottom, top, pad in ((n_bottom, n_top, rows["n_pad"]), (p_bottom, p_top, rows["p_pad"])):
            self._draw_island(pen, switch_left, self.fingers, bottom, top, pad)
        columns = self.columns(switch_left, self.fingers)
        for k, x in enumerate(columns):
            centre = x + CONTACT / 2
            pen.box("Metal1", centre - COLUMN / 2, n_bottom, centre + COLUMN / 2, p_top)
            y = rows[f"bar_{SWITCH_NETS[k % 2]}"]
            via = RULES["V1.a"] / 2
            pen.box("Via1", centre - via, y - via, centre + via, y + via)
        reach = RULES["V1.a"] / 2 + RULES["Mn.c1"]
        x1 = tech.snap(columns[0] + CONTACT / 2 - reach)
        x2 = tech.snap(columns[-1] + CONTACT / 2 + reach)
        for net in SWITCH_NETS:
            y = rows[f"bar_{net}"]
            pen.box("Metal2", x1, y - BAR / 2, x2, y + BAR / 2)

        # end dummies, every terminal on the row's supply
        self._draw_island(pen, dummy_left, self.dummies, n_bottom, n_top, rows["n_pad"])
        self._draw_island(pen, dummy_left, self.dummies, p_bottom, p_top, rows["p_pad"])
        columns = self.columns(dummy_left, self.dummies)
        x1 = columns[0] + CONTACT / 2 - COLUMN / 2
        x2 = columns[-1] + CONTACT / 2 + COLUMN / 2
        # Ringed straps the full height of the VSS Metal1 shape to the ring, so the dummy tie
        # is run out to the cell edge to keep that strap from ending inside the cell.
        pen.box("Metal1", -self.half_width(), rows["vss"][0], x2, n_top)
        pen.box("Metal1", x1, p_bottom, x2, rows["vdd"][1])

    def _draw_island(self, pen, left, gates, bottom, top, pad):
        width = self.island_width(gates)
        pen.box("Activ", left, bottom, left + width, top)
        for x in self.columns(left, gates):
            for y in self._contact_row(bottom, top):
                pen.box("Cont", x, y, x + CONTACT, y + CONTACT)

        # gates joined by a poly strap, one contact per gate
        lefts = self.gate_lefts(left, gates)
        below = pad[1] <= bottom
        for x in lefts:
            y1, y2 = (pad[0], top + RULES["Gat.c"]) if below else (bottom - RULES["Gat.c"], pad[1])
            pen.box("GatPoly", x, y1, x + self.l, y2)
            contact = tech.snap(x + (self.l - CONTACT) / 2)
            y = tech.snap((pad[0] + pad[1] - CONTACT) / 2)
            pen.box("Cont", contact, y, contact + CONTACT, y + CONTACT)
        enclosure = RULES["Cnt.d"]
        x1 = min(lefts[0], tech.snap(lefts[0] + (self.l - CONTACT) / 2) - enclosure)
        x2 = max(lefts[-1] + self.l, tech.snap(lefts[-1] + (self.l - CONTACT) / 2) + CONTACT + enclosure)
        pen.box("GatPoly", x1, pad[0], x2, pad[1])

    def _contact_row(self, bottom, top):
        span = top - bottom - 2 * RULES["Cnt.c"]
        count = max(1, int((span + RULES["Cnt.b"]) / CONTACT_PITCH + 1e-6))
        used = count * CONTACT + (count - 1) * RULES["Cnt.b"]
        first = tech.snap(bottom + (top - bottom - used) / 2)
        return [tech.snap(first + k * CONTACT_PITCH) for k in range(count)]

    def _draw_tap(self, cell, band, outer):
        bottom, top = band
        box(cell, "Activ", -outer, bottom, outer, top)
        count = int((2 * outer - 2 * RULES["Cnt.c"] + RULES["Cnt.b"]) / CONTACT_PITCH + 1e-6)
        used = count * CONTACT + (count - 1) * RULES["Cnt.b"]
        y = tech.snap((bottom + top - CONTACT) / 2)
        for k in range(count):
            x = tech.snap(-used / 2 + k * CONTACT_PITCH)
            box(cell, "Cont", x, y, x + CONTACT, y + CONTACT)
