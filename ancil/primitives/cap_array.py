"""CapArray: several cap_cmim capacitors in unit counts on one common-centroid grid."""

import math
import re
from dataclasses import dataclass
from functools import cached_property

from ancil import tech
from ancil.core import Primitive, box, label, subckt

CAP_NAME_RE = re.compile(r"^[A-Z][A-Z0-9]*$")
NET_RE = re.compile(r"^[A-Z][A-Z0-9_]*$")

# Vmim pitch inside the cmim PCell (cont_dist in cmim_code.py)
VMIM_SPACE = 0.84

SPARE = -1        # an active cell left without a capacitor; drawn as a dummy


def _fmt(value):
    return f"{value:g}u"


@dataclass(frozen=True, kw_only=True)
class CapArray(Primitive):
    capacitors: tuple       # (NAME, unit count) pairs
    unit_w: float           # MIM size of one unit, um
    unit_l: float
    columns: int            # active grid columns
    dummy_net: str = "VSS"

    # VALIDATION
    def check(self):
        super().check()
        self._check_capacitors()
        self.positive("unit_w", "unit_l")
        self.on_grid("unit_w", "unit_l")
        for name in ("unit_w", "unit_l"):
            self.at_least(name, tech.RULES["MIM.a"], "MIM.a")
            low, high, _ = self._top_plate(getattr(self, name))
            if high - low < tech.RULES["TM1.a"] - 1e-9:
                self.fail(name, f"{getattr(self, name)} um gives a TopMetal1 plate under {tech.RULES['TM1.a']} um (TM1.a)")
        if self.unit_w * self.unit_l > tech.RULES["MIM.g"]:
            self.fail("unit_w", f"unit area {self.unit_w * self.unit_l} um2 is over {tech.RULES['MIM.g']} um2 (MIM.g)")
        self.count("columns")
        if not isinstance(self.dummy_net, str) or not NET_RE.match(self.dummy_net):
            self.fail("dummy_net", f"must be an upper-case net name, got {self.dummy_net!r}")
        if self.dummy_net in self._plate_nets():
            self.fail("dummy_net", f"{self.dummy_net} is also a capacitor plate")
        self._check_centroid()

    def _check_capacitors(self):
        entries = self.capacitors
        if not isinstance(entries, tuple) or len(entries) < 2:
            self.fail("capacitors", f"must be a tuple of two or more (NAME, count) pairs, got {entries!r}")
        seen = set()
        for entry in entries:
            if not isinstance(entry, tuple) or len(entry) != 2:
                self.fail("capacitors", f"entry {entry!r} is not a (NAME, count) pair")
            name, units = entry
            if not isinstance(name, str) or not CAP_NAME_RE.match(name):
                self.fail("capacitors", f"name {name!r} must be an upper-case identifier such as CF")
            if name in seen:
                self.fail("capacitors", f"name {name} appears twice")
            seen.add(name)
            if isinstance(units, bool) or not isinstance(units, int):
                self.fail("capacitors", f"{name} count must be an integer, got {units!r}")
            if units <= 0:
                self.fail("capacitors", f"{name} count must be positive, got {units}")

    def _check_centroid(self):
        odd = [name for name, units in self.capacitors if units % 2]
        if len(odd) > 1:
            self.fail("capacitors", f"{' and '.join(odd)} both have odd counts; only one can take the centre cell")
        if odd and not (self.columns % 2 and self.rows % 2):
            self.fail("columns", f"{self.total} units in {self.columns} columns need {self.rows} rows, "
                      f"and the odd count of {odd[0]} needs an odd-by-odd grid for its centre cell")

    # GRID
    @property
    def names(self):
        return tuple(name for name, _ in self.capacitors)

    @property
    def total(self):
        return sum(units for _, units in self.capacitors)

    @property
    def rows(self):
        return -(-self.total // self.columns)

    def _plate_nets(self):
        return [f"{name}_{side}" for name in self.names for side in ("T", "B")]

    @cached_property
    def grid(self):
        """Capacitor index (or SPARE) of every active cell, as grid[row][column]."""
        columns, rows = self.columns, self.rows
        mirror = lambda cell: (columns - 1 - cell[0], rows - 1 - cell[1])
        centre = ((columns - 1) // 2, (rows - 1) // 2) if columns % 2 and rows % 2 else None
        halves = [(i, j) for j in range(rows) for i in range(columns) if (i, j) != centre and (i, j) < mirror((i, j))]

        labels = list(range(len(self.capacitors))) + [SPARE]
        need = {index: units // 2 for index, (_, units) in enumerate(self.capacitors)}
        spares = columns * rows - self.total
        centre_label = None
        if centre is not None:
            odd = [index for index, (_, units) in enumerate(self.capacitors) if units % 2]
            centre_label = odd[0] if odd else SPARE
            spares -= 1 if centre_label == SPARE else 0
        need[SPARE] = spares // 2

        best = None
        for order in self._orders(halves):
            labelling = self._deal(order, labels, need)
            labelling = self._improve(labelling, halves, mirror, centre, centre_label)
            cost = self._cost(labelling, halves, mirror, centre, centre_label)
            if best is None or cost < best[0]:
                best = (cost, labelling)

        grid = [[SPARE] * columns for _ in range(rows)]
        for cell, index in zip(halves, best[1]):
            for i, j in (cell, mirror(cell)):
                grid[j][i] = index
        if centre is not None:
            grid[centre[1]][centre[0]] = centre_label
        return tuple(tuple(row) for row in grid)

    @staticmethod
    def _orders(halves):
        # Two starts: plain row order, and the checkerboard colours one after the other.
        yield list(range(len(halves)))
        yield sorted(range(len(halves)), key=lambda k: ((halves[k][0] + halves[k][1]) % 2, k))

    @staticmethod
    def _deal(order, labels, need):
        """Spread every label along the order in proportion to its pair count."""
        pairs = len(order)
        dealt = {label: 0 for label in labels}
        labelling = [None] * pairs
        for step, position in enumerate(order):
            open_labels = [label for label in labels if dealt[label] < need[label]]
            pick = max(open_labels, key=lambda label: (need[label] * (step + 1) / pairs - dealt[label], -labels.index(label)))
            labelling[position] = pick
            dealt[pick] += 1
        return labelling

    def _cost(self, labelling, halves, mirror, centre, centre_label):
        """Edge-adjacent cell pairs of one capacitor first, then how unevenly each fills rows and columns."""
        owner = {}
        for cell, index in zip(halves, labelling):
            owner[cell] = owner[mirror(cell)] = index
        if centre is not None:
            owner[centre] = centre_label
        same = 0
        for (i, j), index in owner.items():
            if index == SPARE:
                continue
            for neighbour in ((i + 1, j), (i, j + 1)):
                if owner.get(neighbour) == index:
                    same += 1
        uneven = 0.0
        for index, (_, units) in enumerate(self.capacitors):
            for axis, lines in ((0, self.columns), (1, self.rows)):
                filled = [0] * lines
                for cell, owned in owner.items():
                    if owned == index:
                        filled[cell[axis]] += 1
                uneven += sum((n - units / lines) ** 2 for n in filled)
        return (same, round(uneven, 6))

    def _improve(self, labelling, halves, mirror, centre, centre_label):
        labelling = list(labelling)
        cost = self._cost(labelling, halves, mirror, centre, centre_label)
        while True:
            best = None
            for a in range(len(labelling)):
                for b in range(a + 1, len(labelling)):
                    if labelling[a] == labelling[b]:
                        continue
                    labelling[a], labelling[b] = labelling[b], labelling[a]
                    trial = self._cost(labelling, halves, mirror, centre, centre_label)
                    labelling[a], labelling[b] = labelling[b], labelling[a]
                    if trial < cost and (best is None or trial < best[0]):
                        best = (trial, a, b)
            if best is None:
                return labelling
            cost, a, b = best
            labelling[a], labelling[b] = labelling[b], labelling[a]

    def centroid(self, index):
        """Centroid of one capacitor's cells, in (column, row) cell units."""
        cells = [(i, j) for j, row in enumerate(self.grid) for i, owner in enumerate(row) if owner == index]
        return (sum(i for i, _ in cells) / len(cells), sum(j for _, j in cells) / len(cells))

    # PORTS AND NETLIST
    @property
    def ports(self):
        return tuple(self._plate_nets()) + (self.dummy_net,)

    def spice(self):
        """One cap_cmim per unit. Dummies are listed too, both plates on the dummy net, so that LVS
        also confirms the ring and the spare cells."""
        size = f"w={_fmt(self.unit_w)} l={_fmt(self.unit_l)}"
        plan = self.layout_plan
        active, dummies = [], []
        for row in range(plan.grid_rows):
            for column in range(plan.grid_columns):
                index = plan.owner(column, row)
                if index is None:
                    dummies.append(f"XCDUMMY_{row}_{column} {self.dummy_net} {self.dummy_net} cap_cmim {size}")
                else:
                    name = self.names[index]
                    active.append((index, f"XC{name}_{row}_{column} {name}_T {name}_B cap_cmim {size}"))
        body = [line for _, line in sorted(active, key=lambda item: item[0])] + dummies
        return subckt(self.name, self.ports, body)

    # GEOMETRY
    def _top_plate(self, side):
        """TopMetal1 plate span along one side of the MIM, as the cmim PCell draws it."""
        over, size = tech.RULES["MIM.d"], tech.RULES["TV1.a"]
        count = math.floor((side - 2 * over + VMIM_SPACE) / (size + VMIM_SPACE) + 0.001)
        used = count * (size + VMIM_SPACE) - VMIM_SPACE + 2 * over
        offset = tech.snap((side - used) / 2)
        vias = [tech.snap(offset + over + k * (size + VMIM_SPACE)) for k in range(count)]
        low = tech.snap(over - tech.RULES["TV1.d"] + offset)
        high = tech.snap(vias[-1] + size + tech.RULES["TV1.d"]) if vias else low
        return (low, high, vias)

    @cached_property
    def layout_plan(self):
        return _Plan(self)

    def draw(self, layout):
        cell = layout.create_cell(self.name)
        self.layout_plan.draw(cell)
        return cell


class _Plan:
    """Placement and routing of one CapArray.

    Each unit takes its top plate out to the channel on its left and its bottom plate out to the
    channel on its right. A channel holds, on Metal3, the bottom trunks of the column to its left
    and the top trunks of the column to its right, with Metal3 VSS lines between and beside the
    two groups and a Metal4 VSS sheet over them. A unit therefore sees no top-to-bottom wiring but
    its own stub, tab and landing, which are identical for every unit, and the wiring capacitance
    of each capacitor scales with its unit count.
    """

    def __init__(self, array):
        rules = tech.RULES
        self.array = array
        self.w, self.l = array.unit_w, array.unit_l
        self.count = len(array.capacitors)
        self.enclosure = rules["MIM.c"]
        self.plate_w = self.w + 2 * self.enclosure
        self.plate_h = self.l + 2 * self.enclosure

        self.track_w = rules["Mn.a"]
        self.track_pitch = rules["Mn.a"] + rules["Mn.b"]
        self.wide_space = rules["Mn.e"]
        self.via = rules["Vn.a"]
        self.endcap = rules["Vn.c1"]
        self.island_h = tech.snap(self.via + 2 * self.endcap + 0.01)
        self.island_lift = 0.6   # bottom islands this far below the row centre, top islands above
        self.margin = 0.3

        # channel between two plate columns: VSS, bottom trunks, VSS, top trunks, VSS
        self.tracks = 2 * self.count + 3
        self.channel = tech.snap(2 * self.margin + self.tracks * self.track_pitch - rules["Mn.b"])
        self.tab = 0.5
        self.landing_w = tech.snap(rules["TV1.a"] + 2 * rules["TV1.c"])
        self.landing_x = tech.snap(self.channel - self.wide_space - self.landing_w)
        self.strip = (tech.snap(self.tab + self.wide_space), tech.snap(self.landing_x - self.wide_space))

        # rows: plates side by side, TopMetal1 plates at least TM1.b apart
        tx_low, tx_high, self.vias_x = array._top_plate(self.w)
        ty_low, ty_high, self.vias_y = array._top_plate(self.l)
        self.top_x, self.top_y = (tx_low, tx_high), (ty_low, ty_high)
        gap = self.wide_space if max(self.plate_w, self.plate_h) <= 10.0 else rules["Mn.f"]
        top_gap = (ty_low + self.enclosure) + (self.l - ty_high + self.enclosure)
        self.row_gap = tech.snap(max(gap, rules["TM1.b"] - top_gap))

        self.pitch_x = tech.snap(self.plate_w + self.channel)
        self.pitch_y = tech.snap(self.plate_h + self.row_gap)
        self.grid_columns = array.columns + 2
        self.grid_rows = array.rows + 2

        self.bus_pitch = 0.6
        self.bus_h = 0.3
        self.grid_y = tech.snap(self.bus_pitch * (self.count + 1) + 0.3)
        self.grid_top = tech.snap(self.grid_y + self.grid_rows * self.pitch_y - self.row_gap)
        self.height = tech.snap(self.grid_top + self.bus_pitch * (self.count + 1) + 0.3)
        self.width = tech.snap(self.channel + self.grid_columns * self.pitch_x)
        self.rail = 0.6

    # POSITIONS
    def owner(self, column, row):
        """Capacitor index of a grid unit, or None for a dummy (ring or spare)."""
        if 1 <= column <= self.array.columns and 1 <= row <= self.array.rows:
            index = self.array.grid[row - 1][column - 1]
            return None if index == SPARE else index
        return None

    def channel_x(self, k):
        """Left edge of channel k; channel k lies left of grid column k."""
        return tech.snap(k * self.pitch_x)

    def plate_origin(self, column, row):
        return (tech.snap(self.channel_x(column) + self.channel), tech.snap(self.grid_y + row * self.pitch_y))

    def row_centre(self, row):
        return tech.snap(self.grid_y + row * self.pitch_y + self.plate_h / 2)

    def track_x(self, k, track):
        return tech.snap(self.channel_x(k) + self.margin + track * self.track_pitch)

    def bottom_track(self, index):
        return 1 + index

    def top_track(self, index):
        return self.count + 2 + index

    def separators(self):
        return (0, self.count + 1, self.tracks - 1)

    # DRAWING
    def draw(self, cell):
        import klayout.db as kdb

        self.cell = cell
        self.islands = kdb.Region()
        self.top_spans = {}
        self.bottom_spans = {}
        for row in range(self.grid_rows):
            for column in range(self.grid_columns):
                self.unit(column, row)
        self.channels()
        self.buses()
        self.supply()

    def unit(self, column, row):
        x0, y0 = self.plate_origin(column, row)
        mx, my = x0 + self.enclosure, y0 + self.enclosure
        cell = self.cell

        # cmim unit
        box(cell, "MIM", mx, my, mx + self.w, my + self.l)
        box(cell, "Metal5", x0, y0, x0 + self.plate_w, y0 + self.plate_h)
        size = tech.RULES["TV1.a"]
        for vx in self.vias_x:
            for vy in self.vias_y:
                box(cell, "Vmim", mx + vx, my + vy, mx + vx + size, my + vy + size)
        box(cell, "TopMetal1", mx + self.top_x[0], my + self.top_y[0], mx + self.top_x[1], my + self.top_y[1])

        index = self.owner(column, row)
        yc = self.row_centre(row)
        self.top_exit(column, row, index, yc)
        self.bottom_exit(column, row, index, yc)

    def top_exit(self, column, row, index, yc):
        """TopMetal1 stub to a Metal5 landing in the channel on the left."""
        cell = self.cell
        cx = self.channel_x(column)
        landing = cx + self.landing_x
        centre = landing + self.landing_w / 2
        half = tech.RULES["TV1.a"] / 2
        reach = tech.RULES["TV1.a"] / 2 + tech.RULES["TV1.d"]
        stub_h = tech.RULES["TM1.a"] / 2
        plate_edge = cx + self.channel + self.enclosure + self.top_x[0]
        box(cell, "TopMetal1", centre - reach, yc - stub_h, plate_edge + 0.5, yc + stub_h)
        box(cell, "TopVia1", centre - half, yc - half, centre + half, yc + half)
        lift = self.island_lift
        box(cell, "Metal5", landing, yc - half - tech.RULES["TV1.c"], landing + self.landing_w,
            yc + lift + self.via / 2 + self.endcap)

        if index is None:
            # dummy: landing joins the VSS strip
            box(cell, "Metal5", cx + self.strip[1] - 0.1, yc - half - tech.RULES["TV1.c"], landing + 0.1,
                yc + half + tech.RULES["TV1.c"])
            return
        k = column
        trunk = self.track_x(k, self.top_track(index))
        via_y = yc + lift
        self.via_at(cell, "Via4", centre, via_y)
        self.island(trunk, centre, via_y)
        self.via_at(cell, "Via3", trunk + self.track_w / 2, via_y)
        self.top_spans.setdefault((k, index), []).append(via_y)

    def bottom_exit(self, column, row, index, yc):
        """Metal5 tab from the plate into the channel on the right."""
        cell = self.cell
        k = column + 1
        cx = self.channel_x(k)
        y = yc - self.island_lift
        half = 0.25
        if index is None:
            box(cell, "Metal5", cx - self.enclosure, y - half, cx + self.strip[0] + 0.1, y + half)
            return
        box(cell, "Metal5", cx - self.enclosure, y - half, cx + self.tab, y + half)
        via_x = cx + self.tab - self.endcap - self.via / 2
        self.via_at(cell, "Via4", via_x, y)
        trunk = self.track_x(k, self.bottom_track(index))
        self.island(via_x, trunk + self.track_w / 2, y)
        self.via_at(cell, "Via3", trunk + self.track_w / 2, y)
        self.bottom_spans.setdefault((k, index), []).append(y)

    def island(self, x1, x2, y):
        """Metal4 island from one via centre to another, cut out of the VSS sheet."""
        import klayout.db as kdb

        reach = self.via / 2 + self.endcap + 0.005
        left, right = min(x1, x2) - reach, max(x1, x2) + reach
        shape = box(self.cell, "Metal4", left, y - self.island_h / 2, right, y + self.island_h / 2)
        self.islands.insert(kdb.Box(shape))

    def via_at(self, cell, layer, x, y, size=None):
        size = size or self.via
        x1, y1 = tech.snap(x - size / 2), tech.snap(y - size / 2)
        box(cell, layer, x1, y1, x1 + size, y1 + size)

    def vss_rows(self):
        """Heights of the VSS vias: midway between unit rows, clear of every island."""
        return [tech.snap(self.row_centre(row) + self.pitch_y / 2) for row in range(-1, self.grid_rows)]

    def channels(self):
        cell = self.cell
        low, high = 0.3, self.height - 0.3
        for k in range(self.grid_columns + 1):
            cx = self.channel_x(k)
            strip_right = self.strip[1] if k < self.grid_columns else self.channel - self.rail - self.wide_space
            box(cell, "Metal5", cx + self.strip[0], low, cx + strip_right, high)
            middle = cx + (self.strip[0] + strip_right) / 2
            for y in self.vss_rows():
                self.via_at(cell, "Via4", middle, y)
            if k == 0 or k == self.grid_columns:
                continue
            for track in self.separators():
                x = self.track_x(k, track)
                box(cell, "Metal3", x, low, x + self.track_w, high)
                for y in self.vss_rows():
                    self.via_at(cell, "Via3", x + self.track_w / 2, y)

    def buses(self):
        cell = self.cell
        for index, name in enumerate(self.array.names):
            # top trunks rise to buses above the grid, bottom trunks drop to buses below it
            bus_top = self.grid_top + self.bus_pitch * (index + 1)
            bus_bottom = self.grid_y - self.bus_pitch * (index + 1)
            for spans, bus, net in ((self.top_spans, bus_top, f"{name}_T"), (self.bottom_spans, bus_bottom, f"{name}_B")):
                xs = []
                for (k, owner), ys in spans.items():
                    if owner != index:
                        continue
                    track = self.top_track(index) if spans is self.top_spans else self.bottom_track(index)
                    x = self.track_x(k, track)
                    reach = self.via / 2 + self.endcap
                    y1, y2 = min(ys + [bus]) - reach, max(ys + [bus]) + reach
                    box(cell, "Metal3", x, y1, x + self.track_w, y2)
                    self.via_at(cell, "Via2", x + self.track_w / 2, bus)
                    xs.append(x)
                left = min(xs) - self.endcap
                right = max(xs) + self.track_w + self.endcap
                box(cell, "Metal2", left, bus - self.bus_h / 2, right, bus + self.bus_h / 2)
                label(cell, "Metal2", net, left + 0.1, bus)

    def supply(self):
        """Metal4 VSS sheet over the whole array, tied down to Metal1 rails at both sides."""
        import klayout.db as kdb

        cell = self.cell
        layout = cell.layout()
        sheet = kdb.Region(kdb.Box(0, 0, tech.dbu(self.width), tech.dbu(self.height)))
        clearance = tech.dbu(self.wide_space)
        sheet -= self.islands.sized(clearance, clearance, 2)
        cell.shapes(layout.layer(*tech.layer("Metal4"))).insert(sheet)

        for left in (0.0, self.width - self.rail):
            for metal in ("Metal1", "Metal2", "Metal3"):
                box(cell, metal, left, 0, left + self.rail, self.height)
            y = 0.5
            while y < self.height - 0.4:
                self.via_at(cell, "Via1", left + self.rail / 2, y, tech.RULES["V1.a"])
                for via in ("Via2", "Via3"):
                    self.via_at(cell, via, left + self.rail / 2, y)
                y = tech.snap(y + 0.6)
            label(cell, "Metal1", self.array.dummy_net, left + self.rail / 2, self.height / 2)
