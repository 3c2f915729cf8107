"""Tier placer and trunk router of the analog cells: parts in tiers, Metal3 trunks, substrate ring, views."""

import math
from dataclasses import dataclass, field

import klayout.db as kdb

from ancil import tech
from ancil.core import box, label, place
from ancil.lef import write_lef
from ancil.primitives import SubstrateRing

# ROUTING
ROW_GAP = 0.8          # between stacked tiers of parts
PART_GAP = 1.0         # between parts side by side in one tier
TRUNK = 0.20           # Metal3 trunk width, the CapArray's own track width
TRUNK_PITCH = 0.45
TRUNK_MIN = 1.5        # shortest trunk, keeps Metal3 over its minimum area
VIA = tech.RULES["Vn.a"]
ENDCAP = 0.155         # via centre to the end of the metal that holds it, Vn.c1 with margin
BAR = 0.24
PAD = (0.30, 0.50)     # Metal2 landing of a Via1/Via2 stack on a Metal1 rail or gate line
UNDER_GAP = 1.0        # array bottom to the first bar under it
UNDER_PITCH = 0.60
SIDE = 1.0             # trunks that pass the array keep this far from it
RING_CLEARANCE = 1.0
LINK_PITCH = 0.45      # Metal4 links between the trunks of one net
LINK_MIN = 0.80        # shortest link, keeps Metal4 over its minimum area
LINK_WINDOW = 1.5      # both trunks of a link reach this far either side of the linked part


class LayoutError(ValueError):
    pass


@dataclass
class Attachment:
    net: str
    kind: str          # "bar" (Metal2), "rail" (Metal1, may be extended), "line" (Metal1, fixed), "bus"
    y: float
    x1: float
    x2: float
    height: float = BAR
    left: bool = True  # the wire may be extended to the left
    right: bool = True
    choices: tuple = ()  # for "bus": the only x at which a trunk may land
    reach: tuple = None  # (x1, x2) the wire may not be extended past, for a part beside others


@dataclass
class Net:
    name: str
    attachments: list = field(default_factory=list)
    outside: tuple = None    # (x1, x2) the trunk must stay out of
    x: float = None
    links: list = field(default_factory=list)   # y of each Metal4 link to another trunk of the net
    partner: str = None      # trunk placed mirror-symmetric to this one about x = 0

    @property
    def span(self):
        ys = [a.y for a in self.attachments] + self.links
        low, high = min(ys) - ENDCAP, max(ys) + ENDCAP
        if high - low < TRUNK_MIN:
            high = low + TRUNK_MIN
        return tech.snap(low), tech.snap(high)


@dataclass
class Part:
    name: str
    draw: object           # callable(layout) -> cell
    nets: dict             # primitive label -> cell net
    bridge: bool = False   # SwitchPair: join B_I and B_Q into one bar
    cap: object = None     # CapArray, routed from its plan
    turn: bool = False     # placed rotated by 180 degrees, the lower row of a folded pair
    centre: bool = False   # centred on x = 0, the rest of its tier on either side


# LABELS OF A PLACED PART
def texts(cell, metal):
    layout = cell.layout()
    index = layout.find_layer(*tech.label_layer(metal))
    if index is None:
        return []
    return [(s.text.string, s.text.trans.disp) for s in cell.shapes(index).each() if s.is_text()]


def clear_labels(cell):
    layout = cell.layout()
    for metal in tech.METALS:
        index = layout.find_layer(*tech.label_layer(metal))
        if index is not None:
            cell.shapes(index).clear()


def shape_under(cell, metal, point):
    """The smallest box on metal in cell that holds point."""
    layout = cell.layout()
    index = layout.find_layer(*tech.layer(metal))
    probe = kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)
    found = [s.bbox() for s in cell.shapes(index).each_overlapping(probe)]
    if not found:
        raise LayoutError(f"cell {cell.name}: label at {point} lies on no {metal} box")
    return min(found, key=lambda b: b.height())


def attachments(part, cell, trans, reach=None):
    """Wires of a placed MOS part that the routing joins, in top-cell um."""
    dbu = tech.DBU
    found = []
    for metal in ("Metal1", "Metal2"):
        for text, point in texts(cell, metal):
            b = shape_under(cell, metal, point).transformed(trans)
            x1, x2 = b.left * dbu, b.right * dbu
            y = tech.snap((trans * kdb.Point(point)).y * dbu)
            height = b.height() * dbu
            if metal == "Metal1" and text in ("VDD", "VSS"):
                found.append(Attachment(text, "rail", y, x1, x2, height, reach=reach))
                continue
            net = part.nets.get(text)
            if net is None:
                raise LayoutError(f"{part.name}: no net for port {text}")
            if metal == "Metal1":
                found.append(Attachment(net, "line", y, x1, x2, height, False, False, reach=reach))
            elif part.bridge and text.startswith("B_"):
                found.append(Attachment(net, "bar", y, x1, x2, height, reach=reach))
            elif text.endswith("_I"):
                found.append(Attachment(net, "bar", y, x1, x2, height, True, False, reach=reach))
            elif text.endswith("_Q"):
                found.append(Attachment(net, "bar", y, x1, x2, height, False, True, reach=reach))
            else:
                found.append(Attachment(net, "bar", y, x1, x2, height, reach=reach))
    return found


# TRUNK PLACEMENT
def limits(attachments):
    """Range of x in which one trunk can land on every attachment."""
    low, high = -math.inf, math.inf
    for a in attachments:
        if a.kind == "line":
            low, high = max(low, a.x1 + PAD[0] / 2), min(high, a.x2 - PAD[0] / 2)
        elif a.kind in ("bar", "rail"):
            if not a.left:
                low = max(low, a.x1 + ENDCAP)
            if not a.right:
                high = min(high, a.x2 - ENDCAP)
        if a.reach:
            low, high = max(low, a.reach[0] + ENDCAP), min(high, a.reach[1] - ENDCAP)
    return low, high


def landings(attachments, outside=None):
    """Whether one trunk can serve every attachment."""
    low, high = limits(attachments)
    if low > high:
        return False
    buses = [a for a in attachments if a.kind == "bus"]
    if buses:
        common = set(buses[0].choices).intersection(*[set(b.choices) for b in buses[1:]])
        return any(low <= x <= high and not (outside and outside[0] < x < outside[1]) for x in common)
    return not (outside and outside[0] <= low and high <= outside[1])


def split(nets):
    """One trunk per group of attachments that a single trunk can serve, joined by Metal4 links.

    Parts beside others in a tier can only be reached inside their own width, so a net on several
    of them needs several trunks. VSS trunks are not linked, because every VSS rail is strapped to
    the substrate ring.
    """
    units = {}
    links = []
    for net in nets.values():
        groups = {}
        for a in net.attachments:
            groups.setdefault(a.reach, []).append(a)
        order = sorted(groups, key=lambda reach: reach is not None)
        found = [list(groups[order[0]])]
        for reach in order[1:]:
            for index, unit in enumerate(found):
                outside = net.outside if index == 0 else None
                if landings(unit + groups[reach], outside):
                    unit += groups[reach]
                    break
            else:
                found.append(list(groups[reach]))
        for index, unit in enumerate(found):
            key = net.name if index == 0 else f"{net.name}#{index}"
            units[key] = Net(key, unit, net.outside if index == 0 else None)
            if index and net.name != "VSS":
                links.append((net.name, key))
    for main, extra in links:
        ys = [a.y for a in units[extra].attachments]
        centre = (min(ys) + max(ys)) / 2
        for unit in (units[main], units[extra]):
            unit.links += [tech.snap(centre - LINK_WINDOW), tech.snap(centre + LINK_WINDOW)]
    return units, links


def place_links(top, units, links):
    """Metal4 links between the trunks of one net, clear of each other and of the trunks' Via2."""
    drawn = []
    for main, extra in links:
        a, b = units[main], units[extra]
        low = max(a.span[0], b.span[0]) + ENDCAP
        high = min(a.span[1], b.span[1]) - ENDCAP
        x1, x2 = min(a.x, b.x) - ENDCAP, max(a.x, b.x) + ENDCAP
        if x2 - x1 < LINK_MIN:
            x1, x2 = tech.snap((x1 + x2 - LINK_MIN) / 2), tech.snap((x1 + x2 + LINK_MIN) / 2)
        taken = [t.y for t in a.attachments + b.attachments]
        ys = [t.y for t in b.attachments]
        start = tech.snap(min(max((min(ys) + max(ys)) / 2, low), high))
        for step in range(4000):
            y = tech.snap(start + (step + 1) // 2 * tech.GRID * (1 if step % 2 else -1))
            if not low <= y <= high:
                continue
            if any(abs(y - t) < 0.3 for t in taken):
                continue
            if any(abs(y - other[0]) < LINK_PITCH and x1 < other[2] + LINK_PITCH and other[1] < x2 + LINK_PITCH
                   for other in drawn):
                continue
            break
        else:
            raise LayoutError(f"no room for the link between the trunks of {main}")
        drawn.append((y, x1, x2))
        box(top, "Metal4", x1, y - TRUNK / 2, x2, y + TRUNK / 2)
        via(top, "Via3", a.x, y)
        via(top, "Via3", b.x, y)


def choose(nets, keep_out):
    """Give every trunk an x, most constrained first, TRUNK_PITCH from any trunk it runs beside."""
    placed = []
    space = tech.RULES["Mn.b"]

    def free(x, span, pads):
        for other_x, (low, high), other_pads in placed:
            if low < span[1] + 0.5 and span[0] < high + 0.5 and abs(x - other_x) < TRUNK_PITCH - 1e-6:
                return False
            # Metal2 landing pads of two trunks side by side
            if abs(x - other_x) < PAD[0] + space - 1e-6 and any(
                    abs(y - other) < PAD[1] + space - 1e-6 for y in pads for other in other_pads):
                return False
        return True

    def rank(net):
        low, high = limits(net.attachments)
        fixed = any(a.kind == "bus" for a in net.attachments)
        return (not fixed, net.partner is not None and nets[net.partner].x is None, high - low, net.name)

    for net in sorted(nets.values(), key=rank):
        low, high = limits(net.attachments)
        span = net.span
        buses = [a for a in net.attachments if a.kind == "bus"]
        if buses:
            candidates = sorted(set(buses[0].choices).intersection(*[set(b.choices) for b in buses[1:]]))
            candidates = [x for x in candidates if low <= x <= high]
        else:
            centres = [(a.x1 + a.x2) / 2 for a in net.attachments]
            start = tech.snap(min(max(sum(centres) / len(centres), low), high))
            candidates = []
            for step in range(30000):
                for x in (start + step * tech.GRID, start - step * tech.GRID):
                    if low <= x <= high:
                        candidates.append(tech.snap(x))
            if any(a.kind == "line" for a in net.attachments):
                candidates.sort()    # a gate line is short, so its trunks pack from one end
        partner = nets.get(net.partner)
        if partner is not None and partner.x is not None and low <= -partner.x <= high:
            mirror = tech.snap(-partner.x)
            if not buses or mirror in candidates:
                candidates.insert(0, mirror)
        for x in candidates:
            if net.outside and net.outside[0] < x < net.outside[1]:
                continue
            if not buses and not net.outside and any(k[0] < x < k[1] and span[0] < k[3] and k[2] < span[1] for k in keep_out):
                continue
            pads = [a.y for a in net.attachments if a.kind in ("line", "rail")]
            if free(x, span, pads):
                net.x = x
                placed.append((x, span, pads))
                break
        else:
            raise LayoutError(f"no room for the trunk of {net.name} between x = {low} and {high} um")


# DRAWING
def via(cell, layer, x, y, size=VIA):
    half = size / 2
    box(cell, layer, tech.snap(x - half), tech.snap(y - half), tech.snap(x - half) + size, tech.snap(y - half) + size)


def landing_pads(ys):
    """Metal2 landing pads of one trunk as (low, high) in y, one per Via1 unless closer than Mn.b."""
    space = tech.RULES["Mn.b"]
    pads = []
    last = None
    for y in sorted(set(ys)):
        if last is not None and y - last < PAD[1] + space - 1e-6:
            pads[-1] = (pads[-1][0], y + PAD[1] / 2)
        else:
            pads.append((y - PAD[1] / 2, y + PAD[1] / 2))
        last = y
    return pads


def route(top, nets):
    for net in nets.values():
        x = net.x
        low, high = net.span
        box(top, "Metal3", x - TRUNK / 2, low, x + TRUNK / 2, high)
        for a in net.attachments:
            if a.kind == "bus":
                continue
            metal = "Metal2" if a.kind == "bar" else "Metal1"
            y1, y2 = tech.snap(a.y - a.height / 2), tech.snap(a.y + a.height / 2)
            if x - ENDCAP < a.x1:
                box(top, metal, x - ENDCAP, y1, a.x1 + 0.05, y2)
            if x + ENDCAP > a.x2:
                box(top, metal, a.x2 - 0.05, y1, x + ENDCAP, y2)
            if a.kind != "bar":
                via(top, "Via1", x, a.y)
            via(top, "Via2", x, a.y)

        # Two Metal1 wires of one net closer than a landing plus Mn.b (a gate line over its rail)
        # share one pad, because two pads would leave a Metal2 notch between them.
        for y1, y2 in landing_pads(a.y for a in net.attachments if a.kind in ("line", "rail")):
            box(top, "Metal2", x - PAD[0] / 2, y1, x + PAD[0] / 2, y2)


# PLACEMENT
def place_tier(top, tier, y, name, attach):
    """Place one tier with its bottom at y and collect the wires that the trunks land on."""
    layout = top.layout()
    placed = []
    for part in tier:
        cell = part.draw(layout)
        turn = kdb.Trans(2 if part.turn else 0, False, 0, 0)
        b = cell.bbox().transformed(turn)
        placed.append((part, cell, turn, [v * tech.DBU for v in (b.left, b.bottom, b.right, b.top)]))
    widths = [tech.snap(b[2] - b[0]) for *_, b in placed]
    height = max(b[3] - b[1] for *_, b in placed)
    anchors = [k for k, (part, *_) in enumerate(placed) if part.centre]
    if anchors:
        k = anchors[0]
        lefts = {k: tech.snap(-widths[k] / 2)}
        for j in range(k - 1, -1, -1):
            lefts[j] = tech.snap(lefts[j + 1] - PART_GAP - widths[j])
        for j in range(k + 1, len(placed)):
            lefts[j] = tech.snap(lefts[j - 1] + widths[j - 1] + PART_GAP)
    else:
        x = tech.snap(-(sum(widths) + PART_GAP * (len(placed) - 1)) / 2)
        lefts = {}
        for j, width in enumerate(widths):
            lefts[j] = x
            x = tech.snap(x + width + PART_GAP)
    bottom = tech.snap(y - height)

    found = []
    caps = None
    for j, (part, cell, turn, (x1, y1, x2, y2)) in enumerate(placed):
        dx, dy = tech.snap(lefts[j] - x1), tech.snap(bottom - y1)
        place(top, cell, dx, dy, rotation=180 if part.turn else 0)
        trans = kdb.Trans(2 if part.turn else 0, False, tech.dbu(dx), tech.dbu(dy))
        if part.cap is not None:
            caps = (part, cell, dx, dy, (x1 + dx, y1 + dy, x2 + dx, y2 + dy))
            continue
        reach = (lefts[j], tech.snap(lefts[j] + widths[j])) if len(placed) > 1 else None
        if attach is None:
            wires = attachments(part, cell, trans, reach)
        else:
            wires = attach(top, part, cell, trans, reach)
        found += [(j, part, a) for a in wires]
        clear_labels(cell)

    # Parts side by side are bottom-aligned, so their VSS rails line up and the ring straps
    # can cross the tier. VDD rails that line up are joined into one.
    rails = [a for _, _, a in found if a.kind == "rail" and a.net == "VSS"]
    if len({(a.y, a.height) for a in rails}) > 1:
        raise LayoutError(f"{name}: VSS rails of tier {[part.name for part, *_ in placed]} do not line up")
    runs = []
    for j, part, a in found:
        if a.kind == "rail" and a.net == "VDD":
            if runs and runs[-1][0] == j - 1 and (runs[-1][1].y, runs[-1][1].height) == (a.y, a.height):
                last = runs[-1][1]
                box(top, "Metal1", last.x2 - 0.05, a.y - a.height / 2, a.x1 + 0.05, a.y + a.height / 2)
                last.x2 = a.x2
                last.reach = (last.reach[0], a.reach[1])
                runs[-1] = (j, last)
                continue
            runs.append((j, a))
    merged = [a for _, a in runs]
    kept = []
    for j, part, a in found:
        if a.kind == "rail" and a.net == "VDD" and a not in merged:
            continue
        if a.kind == "rail" and a.net == "VSS" and part.nets.get("S") != "VSS":
            continue
        kept.append(a)

    # a switch pair whose two B ports share a net gets one bar across
    for j, (part, *_) in enumerate(placed):
        if part.bridge:
            bars = [a for k, _, a in found if k == j and a.kind == "bar" and a.net == part.nets["B_I"]]
            low, high = min(a.x2 for a in bars), max(a.x1 for a in bars)
            box(top, "Metal2", low - 0.05, bars[0].y - BAR / 2, high + 0.05, bars[0].y + BAR / 2)
    return kept, rails, caps, tech.snap(bottom - ROW_GAP)


def cap_buses(top, caps, nets, keep_out):
    """Top plates on their buses, bottom plates by one stub each down to a bar beneath the array."""
    part, cell, dx, dy, (ax1, ay1, ax2, ay2) = caps
    plan = part.cap.layout_plan
    keep_out.append((ax1 - SIDE, ax2 + SIDE, ay1, ay2))
    under = []
    for index, cap_name in enumerate(part.cap.names):
        centre = lambda k, track: tech.snap(plan.track_x(k, track) + plan.track_w / 2 + dx)
        top_net = part.nets[f"{cap_name}_T"]
        choices = tuple(centre(k, plan.top_track(index)) for k, owner in plan.top_spans if owner == index)
        bus_y = tech.snap(plan.grid_top + plan.bus_pitch * (index + 1) + dy)
        nets.setdefault(top_net, Net(top_net)).attachments.append(
            Attachment(top_net, "bus", bus_y, min(choices), max(choices), choices=choices))

        bottom_net = part.nets[f"{cap_name}_B"]
        stubs = sorted(centre(k, plan.bottom_track(index)) for k, owner in plan.bottom_spans if owner == index)
        stub = stubs[0] if bottom_net.endswith("P") else stubs[-1]
        bus_y = tech.snap(plan.grid_y - plan.bus_pitch * (index + 1) + dy)
        if bottom_net not in under:
            under.append(bottom_net)
        bar_y = tech.snap(ay1 - UNDER_GAP - UNDER_PITCH * under.index(bottom_net))
        box(top, "Metal3", stub - TRUNK / 2, bar_y - ENDCAP, stub + TRUNK / 2, bus_y + ENDCAP)
        via(top, "Via2", stub, bar_y)
        net = nets.setdefault(bottom_net, Net(bottom_net))
        net.outside = (ax1 - SIDE, ax2 + SIDE)
        old = [a for a in net.attachments if a.kind == "bar" and a.y == bar_y]
        if old:
            old[0].x1, old[0].x2 = min(old[0].x1, stub - ENDCAP), max(old[0].x2, stub + ENDCAP)
        else:
            net.attachments.append(Attachment(bottom_net, "bar", bar_y, stub - ENDCAP, stub + ENDCAP))
    for net in under:
        bar = [a for a in nets[net].attachments if a.kind == "bar" and a.y < ay1][0]
        box(top, "Metal2", bar.x1, bar.y - BAR / 2, bar.x2, bar.y + BAR / 2)


# CELL
def build(name, tiers, ports, out, header, pairs=(), attach=None):
    """Place the tiers top to bottom, route them, ring the cell and write its GDS and LEF to out.

    attach(top, part, cell, trans, reach), where given, replaces attachments() for a cell that
    wires some ports itself. pairs are nets whose trunks are mirrored about x = 0. Returns the
    width and height in um.
    """
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    layout.technology_name = "sg13g2"
    top = layout.create_cell(name)

    # TIERS OF PARTS
    nets = {}
    vss_rails = []
    keep_out = []
    caps = None
    y = 0.0
    for tier in tiers:
        wires, rails, array, y = place_tier(top, tier, y, name, attach)
        vss_rails += rails
        caps = array or caps
        for a in wires:
            nets.setdefault(a.net, Net(a.net)).attachments.append(a)
    if caps is not None:
        cap_buses(top, caps, nets, keep_out)

    # TRUNKS
    nets, links = split(nets)
    for first, second in pairs:
        if first in nets and second in nets:
            nets[first].partner, nets[second].partner = second, first
    choose(nets, keep_out)
    route(top, nets)
    place_links(top, nets, links)

    # SUBSTRATE RING, VSS RAILS STRAPPED INTO IT
    ring = Ring(layout, top, name)
    for rail in vss_rails:
        y_low, y_high = tech.snap(rail.y - rail.height / 2), tech.snap(rail.y + rail.height / 2)
        ring.strap(y_low, y_high, rail.x1 + 0.05, rail.x2 - 0.05)
    if caps is not None:
        part, _, _, _, (ax1, ay1, ax2, ay2) = caps
        rail = part.cap.layout_plan.rail
        for step in range(1, 4):
            yy = tech.snap(ay1 + (ay2 - ay1) * step / 4)
            ring.strap(yy - 0.5, yy + 0.5, ax1 + rail / 2, ax2 - rail / 2)

    # PORT LABELS
    for port in ports:
        if port == "VSS":
            ring.label_vss()
            continue
        if port not in nets:
            raise LayoutError(f"{name}: port {port} has no wire")
        net = nets[port]
        low, high = net.span
        label(top, "Metal3", port, net.x, tech.snap((low + high) / 2))

    return write_views(layout, top, out, header, ports)


# SUBSTRATE RING AND VIEWS
class Ring:
    """SubstrateRing placed RING_CLEARANCE outside everything drawn in top so far."""

    def __init__(self, layout, top, name):
        b = top.bbox()
        x1, y1, x2, y2 = (v * tech.DBU for v in (b.left, b.bottom, b.right, b.top))
        ring = SubstrateRing(name=f"{name}_ring", inner_w=tech.snap(x2 - x1 + 2 * RING_CLEARANCE),
                             inner_h=tech.snap(y2 - y1 + 2 * RING_CLEARANCE))
        edge = ring.margin + ring.width
        self.x, self.y = tech.snap(x1 - RING_CLEARANCE - edge), tech.snap(y1 - RING_CLEARANCE - edge)
        cell = layout.create_cell(ring.name)
        ring.draw_into(cell, 0.0, 0.0)
        place(top, cell, self.x, self.y)
        self.top, self.ring = top, ring
        self.inner_left = tech.snap(self.x + ring.margin + ring.width / 2)
        self.inner_right = tech.snap(self.x + ring.outer[0] - ring.margin - ring.width / 2)

    def strap(self, y_low, y_high, left_end, right_start):
        """Metal1 from the ring's left side to left_end and from right_start to its right side."""
        box(self.top, "Metal1", self.inner_left, y_low, left_end, y_high)
        box(self.top, "Metal1", right_start, y_low, self.inner_right, y_high)

    def label_vss(self):
        label(self.top, "Metal1", "VSS", self.inner_left, tech.snap(self.y + self.ring.outer[1] / 2))


def write_views(layout, top, out, header, ports):
    """Move the origin to the lower left, draw the boundary and write the GDS and LEF; width and height in um."""
    name = top.name
    b = top.bbox()
    top.transform(kdb.Trans(-b.left, -b.bottom))
    b = top.bbox()
    box(top, "prBoundary", 0, 0, b.right * tech.DBU, b.top * tech.DBU)
    for folder in ("gds", "lef"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    layout.write(str(out / "gds" / f"{name}.gds"))
    (out / "lef" / f"{name}.lef").write_text(header + write_lef(top, ports))
    return b.width() * tech.DBU, b.height() * tech.DBU
