"""NpnPair: npn13G2 devices in a 1:N emitter ratio, common centroid, on one shared substrate tie."""

import math
from dataclasses import dataclass

from ancil import tech
from ancil.core import TAP_CONTACT_PITCH, Primitive, box, contact_row, frame, label, place, subckt

RULES = tech.RULES
DEVICE = "npn13G2"

# ROUTING
TRACK = 0.28             # Metal3 tracks, one per net and row
TRACK_STEP = 0.60
TRACK_CLEAR = 0.40       # C and B strips to their first track
STUB = 0.29              # Metal2 stubs from the C and B strips up and down to the tracks
VIA = RULES["V1.a"]
ENDCAP = 0.05            # V1.c1, Vn.c1, Mn.c1
BUS = 0.30               # Metal4 buses, one per signal net
BUS_STEP = 0.70
PAD = 0.40               # Metal2 pad under a Via1 and Via2 stack
VSS_STUB = 0.60          # height of the Metal1 VSS stub out to the left edge

# Slots of each track group, nearest to the device's strip first
GROUPS = {"C": ("1", "N", "D"), "E": ("1", "N", "D"), "B": ("1", "N", "D")}
SIGNALS = ("C1", "B1", "E1", "CN", "BN", "EN")


def grid(n):
    """Rows and columns, both odd, for one centre device and n units: fewest sites, columns at most three times the rows."""
    best = None
    for rows in range(1, n + 2, 2):
        for cols in range(rows, 3 * rows + 1, 2):
            if rows * cols - 1 >= n:
                key = (rows * cols, cols - rows)
                if best is None or key < best[0]:
                    best = (key, (rows, cols))
                break
    return best[1]


def arrangement(n):
    """{(row, col): "1" | "N" | "D"}: units in point-symmetric pairs about the centre device, nearest first."""
    rows, cols = grid(n)
    centre = (rows // 2, cols // 2)
    sites = [(r, c) for r in range(rows) for c in range(cols) if (r, c) != centre]
    offsets = {site: (site[0] - centre[0], site[1] - centre[1]) for site in sites}

    def order(site):
        dr, dc = offsets[site]
        return (dr * dr + dc * dc, math.atan2(dr, dc) % math.pi, dr < 0 or (dr == 0 and dc < 0))

    roles = {centre: "1"}
    placed = 0
    for site in sorted(sites, key=order):
        if site in roles:
            continue
        mirror = (2 * centre[0] - site[0], 2 * centre[1] - site[1])
        role = "N" if placed < n else "D"
        roles[site] = roles[mirror] = role
        placed += 2 if role == "N" else 0
    return roles


class DeviceFrame:
    """Where the kit's npn13G2 cell puts its substrate tie, strips and emitter, um about its origin."""

    def __init__(self, cell):
        import klayout.db as kdb

        layout = cell.layout()
        dbu = layout.dbu

        def region(name, purpose="drawing"):
            index = layout.find_layer(*tech.layer(name, purpose))
            return kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index)).merged()

        rings = [p for p in (region("Activ") & region("pSD")).each() if p.holes()]
        pins = sorted(region("Metal1", "pin").each(), key=lambda p: p.bbox().center().y)
        emitter = region("Metal2")
        if len(rings) != 1 or len(pins) != 2 or emitter.count() != 1:
            raise tech.KitError(f"the kit's {DEVICE} cell does not have the substrate tie, C and B strips "
                                f"and emitter that NpnPair is drawn around")
        outer = rings[0].bbox()
        hole = kdb.Polygon(list(rings[0].each_point_hole(0))).bbox()

        def um(b):
            return (b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu)

        self.tie = um(outer)
        self.tie_width = round((hole.left - outer.left) * dbu, 3)
        self.base, self.collector = um(pins[0].bbox()), um(pins[1].bbox())
        self.emitter = um(emitter.bbox())
        self.extent = um(cell.bbox())
        # neighbours share one side of their substrate ties
        self.pitch = (round(self.tie[2] - self.tie[0] - self.tie_width, 3),
                      round(self.tie[3] - self.tie[1] - self.tie_width, 3))


@dataclass(frozen=True, kw_only=True)
class NpnPair(Primitive):
    n: int = 8               # emitter ratio: n unit devices against one

    def check(self):
        super().check()
        self.count("n", minimum=2)
        if self.n % 2:
            self.fail("n", f"must be even so that the units pair up about the centre device, got {self.n}")

    @property
    def ports(self):
        return ("C1", "B1", "E1", "CN", "BN", "EN", "VSS")

    @property
    def roles(self):
        return arrangement(self.n)

    # SCHEMATIC
    def spice(self):
        nets = {"1": ("C1", "B1", "E1"), "N": ("CN", "BN", "EN"), "D": ("VSS", "VSS", "VSS")}
        names = {"1": "XQ1", "N": "XQN", "D": "XQD"}
        counts = {"1": 0, "N": 0, "D": 0}
        body = []
        for site, role in sorted(self.roles.items()):
            counts[role] += 1
            name = names[role] if role == "1" else f"{names[role]}{counts[role]}"
            body.append(f"{name} {' '.join(nets[role])} VSS {DEVICE} Nx=1")
        return subckt(self.name, self.ports, body)

    # LAYOUT
    def draw(self, layout):
        top = layout.create_cell(self.name)
        device = tech.device_cell(layout, DEVICE, {"Nx": 1}, self.kit)
        shape = DeviceFrame(device)
        rows, cols = grid(self.n)
        px, py = shape.pitch
        roles = self.roles

        # devices and their shared substrate ties
        for (r, c) in roles:
            x, y = c * px, r * py
            place(top, device, x, y)
            frame(top, "Metal1", x + shape.tie[0], y + shape.tie[1], x + shape.tie[2], y + shape.tie[3], shape.tie_width)
        self._tie_contacts(top, shape, rows, cols)

        # tracks, stubs and buses
        buses = self._buses(cols, px)
        tie_x = (cols - 1) * px + shape.tie[2] - shape.tie_width / 2
        for r in range(rows):
            self._row(top, shape, r, [(c, roles[(r, c)]) for c in range(cols)], px, py, buses, tie_x)
        self._bus_lines(top, shape, rows, py, buses)

        # VSS out to the left edge
        y = shape.tie[1] + shape.tie_width / 2
        box(top, "Metal1", shape.extent[0], y - VSS_STUB / 2, shape.tie[0] + shape.tie_width, y + VSS_STUB / 2)
        label(top, "Metal1", "VSS", (shape.extent[0] + shape.tie[0]) / 2, y)
        return top

    @staticmethod
    def _tie_contacts(top, shape, rows, cols):
        """Contacts along the shared tie lines: full rows on the horizontal lines, columns between them."""
        size = RULES["Cnt.a"]
        w = shape.tie_width
        offset = (w - size) / 2
        space = TAP_CONTACT_PITCH - size
        px, py = shape.pitch
        x_lines = [shape.tie[0] + k * px for k in range(cols + 1)]
        y_lines = [shape.tie[1] + k * py for k in range(rows + 1)]
        for y in y_lines:
            for x in contact_row(x_lines[0] + offset, x_lines[-1] + w - offset):
                box(top, "Cont", x, tech.snap(y + offset), x + size, tech.snap(y + offset) + size)
        for low, high in zip(y_lines, y_lines[1:]):
            for y in contact_row(low + w + space, high - space):
                for x in x_lines:
                    box(top, "Cont", tech.snap(x + offset), y, tech.snap(x + offset) + size, y + size)

    def _buses(self, cols, px):
        centre = (cols - 1) / 2 * px
        return {net: tech.snap(centre + (k - (len(SIGNALS) - 1) / 2) * BUS_STEP) for k, net in enumerate(SIGNALS)}

    @staticmethod
    def _slots(shape, group):
        """Track y of each slot of a group, about the device origin."""
        if group == "C":
            first, step = shape.collector[3] + TRACK_CLEAR, TRACK_STEP
        elif group == "B":
            first, step = shape.base[1] - TRACK_CLEAR, -TRACK_STEP
        else:
            middle = (shape.emitter[1] + shape.emitter[3]) / 2
            return {"N": tech.snap(middle), "1": tech.snap(middle + TRACK_STEP - 0.05),
                    "D": tech.snap(middle - TRACK_STEP + 0.05)}
        return {slot: tech.snap(first + k * step) for k, slot in enumerate(GROUPS[group])}

    def _row(self, top, shape, r, sites, px, py, buses, tie_x):
        y0 = r * py
        reach = {}
        for group in ("C", "E", "B"):
            slots = self._slots(shape, group)
            for c, role in sites:
                x = c * px
                y = y0 + slots[role]
                if group == "E":
                    self._via(top, "Via2", x, y)
                else:
                    strip = shape.collector if group == "C" else shape.base
                    ys = y0 + (strip[1] + strip[3]) / 2
                    self._via(top, "Via1", x, ys)
                    self._via(top, "Via2", x, y)
                    low, high = sorted((ys, y))
                    edge = VIA / 2 + ENDCAP
                    box(top, "Metal2", x - STUB / 2, low - edge, x + STUB / 2, high + edge)
                net = "VSS" if role == "D" else f"{group}{role}"
                reach.setdefault((net, y), []).append(x)
        for (net, y), xs in reach.items():
            end = tie_x if net == "VSS" else buses[net]
            left, right = min(xs + [end]), max(xs + [end])
            edge = VIA / 2 + ENDCAP
            box(top, "Metal3", left - edge, y - TRACK / 2, right + edge, y + TRACK / 2)
            if net == "VSS":
                self._via(top, "Via2", tie_x, y)
                self._via(top, "Via1", tie_x, y)
                box(top, "Metal2", tie_x - PAD / 2, y - PAD / 2, tie_x + PAD / 2, y + PAD / 2)
            else:
                self._via(top, "Via3", buses[net], y)

    def _bus_lines(self, top, shape, rows, py, buses):
        """Every bus runs over the whole array, from the lowest track to the highest."""
        edge = VIA / 2 + ENDCAP
        slots = [y for group in GROUPS for y in self._slots(shape, group).values()]
        low, high = min(slots) - edge, (rows - 1) * py + max(slots) + edge
        for net, x in buses.items():
            box(top, "Metal4", x - BUS / 2, low, x + BUS / 2, high)
            label(top, "Metal4", net, x, high - edge)

    @staticmethod
    def _via(top, name, x, y):
        box(top, name, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
