#!/usr/bin/env python3
import argparse
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import klayout.db as kdb  # noqa: E402

from ancil import tech  # noqa: E402

KINDS = ("substrate", "buried")
KEYS = ("cell", "gds", "kind", "net")
SUBSTRATE_NET = "VSS"    # net of the ring every listed cell lies in
BURIED_NET = "VDD"       # net of the ring every npn13G2 lies in
SIDES = ("bottom", "top", "left", "right")
CONTENT_LAYERS = ("Activ", "GatPoly", "MIM")
MEASURE_LIMIT = 3.0     # widths above this are reported as "at least", um

# metal stack, each metal with the via that joins it to the one below
STACK = (
    ("Metal1", None),
    ("Metal2", "Via1"),
    ("Metal3", "Via2"),
    ("Metal4", "Via3"),
    ("Metal5", "Via4"),
    ("TopMetal1", "TopVia1"),
    ("TopMetal2", "TopVia2"),
)


class ListError(ValueError):
    pass


class CellError(ValueError):
    pass


@dataclass(frozen=True)
class Requirement:
    cell: str
    gds: str
    kind: str
    net: str
    rule: str = ""      # set for a requirement added by a device rule

    def title(self):
        what = f"{self.kind} ring to {self.net}"
        if self.rule:
            what += f", device rule: {self.rule}"
        return f"{self.cell} ({what})"


# RING LIST
def read_list(path):
    path = Path(path)
    if not path.is_file():
        raise ListError(f"ring list {path} not found")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ListError(f"ring list {path} is not valid TOML: {error}") from None

    extra = sorted(set(data) - {"ring"})
    if extra:
        raise ListError(f"ring list {path}: unknown key(s) {', '.join(extra)}; only [[ring]] tables are allowed")
    entries = data.get("ring", [])
    if not isinstance(entries, list) or not all(isinstance(e, dict) for e in entries):
        raise ListError(f"ring list {path}: 'ring' must be an array of tables ([[ring]])")
    if not entries:
        raise ListError(f"ring list {path} lists no rings")

    found = []
    for number, entry in enumerate(entries, start=1):
        where = f"ring list {path}, ring {number}"
        unknown = sorted(set(entry) - set(KEYS))
        if unknown:
            raise ListError(f"{where}: unknown key(s) {', '.join(unknown)}; allowed are {', '.join(KEYS)}")
        missing = [key for key in KEYS if key not in entry]
        if missing:
            raise ListError(f"{where}: missing key(s) {', '.join(missing)}")
        for key in KEYS:
            value = entry[key]
            if not isinstance(value, str) or not value.strip():
                raise ListError(f"{where}: {key} must be a non-empty string, got {value!r}")
        if entry["kind"] not in KINDS:
            raise ListError(f"{where}: unknown kind '{entry['kind']}'; known kinds are {', '.join(KINDS)}")
        requirement = Requirement(entry["cell"], entry["gds"], entry["kind"], entry["net"])
        if requirement in found:
            raise ListError(f"{where}: {requirement.title()} is listed twice")
        found.append(requirement)
    return found


def with_device_rules(listed, load):
    """Listed requirements and those the device rules add: a substrate ring for every listed cell,
    a buried ring for every listed cell that holds an npn13G2."""
    required = list(listed)
    for cell, gds in dict.fromkeys((r.cell, r.gds) for r in listed):
        if Requirement(cell, gds, "substrate", SUBSTRATE_NET) not in listed:
            required.append(Requirement(cell, gds, "substrate", SUBSTRATE_NET,
                                        f"every listed cell lies in a substrate ring to {SUBSTRATE_NET}"))
        if Requirement(cell, gds, "buried", BURIED_NET) in listed:
            continue
        try:
            count = npn_region(load(gds, cell)).count()
        except CellError:
            continue    # already fails on its own line
        except Exception:
            count = None    # judged below, where the same failure prints its own line
        if count != 0:
            required.append(Requirement(cell, gds, "buried", BURIED_NET, "every npn13G2 lies in a buried ring"))
    return required


# GDS
def load_cell(gds, name, root):
    """Flattened view of a cell; gds is reported as listed and read relative to root."""
    path = Path(gds) if Path(gds).is_absolute() else Path(root) / gds
    if not path.is_file():
        raise CellError(f"GDS {gds} not found")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CellError(f"GDS {gds} is unreadable: {str(error).splitlines()[0]}") from None
    if layout.cells() == 0:
        raise CellError(f"GDS {gds} holds no cells")
    cell = layout.cell(name)
    if cell is None:
        tops = ", ".join(layout.cell(index).name for index in layout.each_top_cell())
        raise CellError(f"no cell named {name} in {gds} (top cells: {tops})")
    if cell.bbox().empty():
        raise CellError(f"cell {name} in {gds} is empty")
    return Flat(layout, cell)


class Flat:
    """Merged shapes of a cell and everything below it, by layer name."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.dbu = layout.dbu
        self._regions = {}

    def region(self, name, purpose="drawing", merged=True):
        key = (name, purpose, merged)
        if key not in self._regions:
            index = self.layout.find_layer(*tech.layer(name, purpose))
            if index is None:
                self._regions[key] = kdb.Region()
            else:
                region = kdb.Region(self.cell.begin_shapes_rec(index))
                self._regions[key] = region.merged() if merged else region
        return self._regions[key]

    def texts(self, metal):
        index = self.layout.find_layer(*tech.label_layer(metal))
        if index is None:
            return kdb.Texts()
        return kdb.Texts(self.cell.begin_shapes_rec(index))

    def um(self, value):
        return value * self.dbu

    def where(self, box):
        return (f"({self.um(box.left):.3f}, {self.um(box.bottom):.3f}; "
                f"{self.um(box.right):.3f}, {self.um(box.top):.3f}) um")


# GEOMETRY
def hull_of(polygon):
    return kdb.Polygon(list(polygon.each_point_hull()))


def holes(polygon):
    return kdb.Region(hull_of(polygon)) - kdb.Region(polygon)


def encloses(polygon, content):
    return content.not_(holes(polygon)).is_empty()


def largest(loops):
    return max(loops, key=lambda p: p.bbox().area())


def narrowest(region, limit):
    """Smallest width below limit (dbu) and the box where it is found, or (None, None)."""
    pairs = list(region.width_check(limit).each())
    if not pairs:
        return None, None
    pair = min(pairs, key=lambda p: (p.distance(), p.bbox().left, p.bbox().bottom))
    return pair.distance(), pair.bbox()


def net_metal(flat, seed):
    """Metal of every level joined to the Metal1 seed through vias, as {metal: Region}."""
    metals = {name: flat.region(name) for name, _ in STACK}
    net = {name: kdb.Region() for name, _ in STACK}
    net["Metal1"] = metals["Metal1"].interacting(seed)
    changed = True
    while changed:
        changed = False
        for level in range(1, len(STACK)):
            lower, upper, via = STACK[level - 1][0], STACK[level][0], STACK[level][1]
            vias = flat.region(via)
            for source, target in ((lower, upper), (upper, lower)):
                if net[source].is_empty():
                    continue
                reached = metals[target].interacting(vias.interacting(net[source]))
                if not reached.not_(net[target]).is_empty():
                    net[target] = (net[target] + reached).merged()
                    changed = True
    return net


def net_labels(flat, net):
    names = set()
    for metal, _ in STACK:
        if net[metal].is_empty():
            continue
        for text in flat.texts(metal).interacting(net[metal]).each():
            names.add(text.string)
    return names


def width_text(flat, width):
    if width is None:
        return f"at least {MEASURE_LIMIT:.3f} um"
    return f"{flat.um(width):.3f} um"


# TAPS
@dataclass(frozen=True)
class Tap:
    name: str           # "p+" or "n+"
    within: str         # layer the tap Activ lies in
    outside: str        # layer it stays out of
    reach_rule: str     # latch-up rule: longest stretch of tap beyond a contact

    @property
    def made_of(self):
        return f"Activ in {self.within}, outside {self.outside}"

    def region(self, flat):
        return (flat.region("Activ") & flat.region(self.within)).not_(flat.region(self.outside)).merged()


P_TAP = Tap("p+", "pSD", "NWell", "LU.d1")
N_TAP = Tap("n+", "NWell", "pSD", "LU.d")


def loops_of(tap):
    return [polygon for polygon in tap.each() if polygon.holes()]


# CONTACTS PER SIDE
def side_bands(loop):
    """{side: (band box, axis, start, stop)} of a rectangular loop, or None for any other shape.

    A band runs between the hull edge and the hole's bounding box, limited along the side to the
    hole, so a contact in a corner square belongs to no side. start and stop bound the stretch of
    the side that its contacts must cover, which is the hull's whole extent.
    """
    hull = hull_of(loop)
    if not hull.is_box() or loop.holes() != 1:
        return None
    outer = hull.bbox()
    inner = kdb.Polygon(list(loop.each_point_hole(0))).bbox()
    return {
        "bottom": (kdb.Box(inner.left, outer.bottom, inner.right, inner.bottom), "x", outer.left, outer.right),
        "top": (kdb.Box(inner.left, inner.top, inner.right, outer.top), "x", outer.left, outer.right),
        "left": (kdb.Box(outer.left, inner.bottom, inner.left, inner.top), "y", outer.bottom, outer.top),
        "right": (kdb.Box(inner.right, inner.bottom, outer.right, inner.top), "y", outer.bottom, outer.top),
    }


def judge_sides(flat, loop, contacts, tap):
    """Problems with the contacts along each side of a loop, and the count on each side.

    Every point of a side must lie within the reach rule (LU.d1 for a substrate tie, LU.d for an
    NWell tie) of one of the side's own contacts. Successive contacts may therefore be at most twice
    the reach apart, edge to edge, and each end of the side at most the reach from its nearest one.
    """
    bands = side_bands(loop)
    if bands is None:
        return [f"contacts per side cannot be judged on a non-rectangular ring (the {tap.name} tap loop "
                f"at {flat.where(loop.bbox())} is not a box with one hole)"], None

    reach = int(round(tech.RULES[tap.reach_rule] / flat.dbu))
    counts = {}
    bare = []
    overs = []  # (excess, side order, position, message)
    for order, side in enumerate(SIDES):
        band, axis, start, stop = bands[side]
        spans = []
        for polygon in contacts.inside(kdb.Region(band)).each():
            b = polygon.bbox()
            spans.append((b.left, b.right) if axis == "x" else (b.bottom, b.top))
        counts[side] = len(spans)
        if not spans:
            bare.append(side)
            continue

        spans.sort()
        ends = ("left", "right") if axis == "x" else ("lower", "upper")
        where = f"{tap.name} tap ring's {side} side"
        first = spans[0][0] - start
        if first > reach:
            overs.append((first - reach, order, start,
                          f"{where}: its {ends[0]} end at {axis} = {flat.um(start):.3f} um lies "
                          f"{flat.um(first):.3f} um from the nearest contact, more than {tap.reach_rule} = "
                          f"{flat.um(reach):.3f} um"))
        covered = spans[0][1]
        for low, high in spans[1:]:
            gap = low - covered
            if gap > 2 * reach:
                overs.append((gap - 2 * reach, order, covered,
                              f"{where}: {flat.um(gap):.3f} um between contacts at {axis} = {flat.um(covered):.3f} "
                              f"to {flat.um(low):.3f} um, more than 2 x {tap.reach_rule} = "
                              f"{flat.um(2 * reach):.3f} um"))
            covered = max(covered, high)
        last = stop - covered
        if last > reach:
            overs.append((last - reach, order, stop,
                          f"{where}: its {ends[1]} end at {axis} = {flat.um(stop):.3f} um lies "
                          f"{flat.um(last):.3f} um from the nearest contact, more than {tap.reach_rule} = "
                          f"{flat.um(reach):.3f} um"))

    problems = []
    if bare:
        plural = "s" if len(bare) > 1 else ""
        problems.append(f"no contacts on the {', '.join(bare)} side{plural} of the {tap.name} tap ring")
    if overs:
        overs.sort(key=lambda over: (-over[0], over[1], over[2]))
        more = f" ({len(overs) - 1} more stretch(es) too far from a contact)" if len(overs) > 1 else ""
        problems.append(overs[0][3] + more)
    return problems, counts


def sides_text(tap, counts):
    return ("contacts per side {} ({}), every point of a side within {:.3f} um of one ({})".format(
        "/".join(str(counts[side]) for side in SIDES), "/".join(SIDES), tech.RULES[tap.reach_rule], tap.reach_rule))


# ONE LOOP
def judge_loop(flat, loop, enclosed, net, tap):
    """Problems of one closed tap loop that encloses what it must, and its figures."""
    rule = int(round(tech.RING_MIN_WIDTH / flat.dbu))
    limit = int(round(MEASURE_LIMIT / flat.dbu))
    problems = []
    figures = {}
    loop_region = kdb.Region(loop)

    width, spot = narrowest(loop_region, limit)
    figures["tap"] = width
    if width is not None and width < rule:
        problems.append(f"{tap.name} tap ring is {flat.um(width):.3f} um wide at {flat.where(spot)}, "
                        f"below {tech.RING_MIN_WIDTH:.3f} um")

    metal = (flat.region("Metal1") & loop_region).merged()
    closed = [polygon for polygon in metal.each() if polygon.holes() and encloses(polygon, enclosed)]
    if not closed:
        problems.append(f"Metal1 over the {tap.name} tap ring is open or missing")
    elif loop_region.not_(metal).is_empty():
        figures["metal"] = figures["tap"]   # Metal1 covers all the tap, so a narrow tap is reported once
    else:
        width, spot = narrowest(metal, limit)
        figures["metal"] = width
        if width is not None and width < rule:
            problems.append(f"Metal1 over the {tap.name} tap ring is {flat.um(width):.3f} um wide at "
                            f"{flat.where(spot)}, below {tech.RING_MIN_WIDTH:.3f} um")

    contacts = flat.region("Cont").inside(metal) if not metal.is_empty() else kdb.Region()
    if contacts.is_empty():
        problems.append(f"no contacts join Metal1 to the {tap.name} tap ring")
    else:
        side_problems, figures["sides"] = judge_sides(flat, loop, contacts, tap)
        problems += side_problems

    if not metal.is_empty():
        names = net_labels(flat, net_metal(flat, metal))
        if net not in names:
            other = f" (it carries {', '.join(sorted(names))})" if names else ""
            problems.append(f"ring is not tied to {net}: no {net} label on its metal{other}")
        elif len(names) > 1:
            problems.append(f"ring's metal also carries label(s) {', '.join(sorted(names - {net}))}")
    return problems, figures


def first_good(candidates, judge_one):
    """(passed, figures or problems) over candidate loops, smallest first."""
    judged = []
    for loop in sorted(candidates, key=lambda p: (p.bbox().area(), p.bbox().left, p.bbox().bottom)):
        problems, figures = judge_one(loop)
        if not problems:
            return True, figures
        judged.append(problems)
    more = f" ({len(judged) - 1} other enclosing loop(s) fail too)" if len(judged) > 1 else ""
    return False, "; ".join(judged[0]) + more


def no_loop(flat, tap, loops, head, named):
    """Message for a cell in which no tap loop encloses what it must; named is {label: Region}."""
    region = tap.region(flat)
    if region.is_empty():
        return f"{head}: no {tap.name} tap ({tap.made_of}) in the cell"
    if not loops:
        return f"{head}: the {tap.name} tap is open ({region.count()} piece(s), none closed)"
    return f"{head}: {first_outside(flat, largest(loops), named, 'tap')}"


# CONTENT
def content_of(flat, taps, ring_metal, exempt=None):
    """Devices and metal of every net that a ring must enclose, as {layer: Region}.

    Left out are the taps, the Metal1 lying over ring_metal (the ring's own tap loops) and the
    metal in exempt ({metal: Region}). Metal of the ring's own net that runs over or beyond the
    ring therefore counts as content outside it.
    """
    layers = {}
    for name in CONTENT_LAYERS:
        region = flat.region(name)
        layers[name] = region.not_(taps) if name == "Activ" else region
    for metal, _ in STACK:
        region = flat.region(metal)
        if metal == "Metal1":
            region = region.not_(ring_metal)
        if exempt and not exempt[metal].is_empty():
            region = region.not_(exempt[metal])
        layers[metal] = region
    return {name: region for name, region in layers.items() if not region.is_empty()}


def joined(layers):
    every = kdb.Region()
    for region in layers.values():
        every += region
    return every


def first_outside(flat, loop, named, kind):
    """Where the first named content lies outside the opening of the largest loop of a kind."""
    for name, part in named.items():
        outside = part.not_(holes(loop))
        if not outside.is_empty():
            return f"{name} lies outside the largest {kind} loop at {flat.where(outside.bbox())}"
    return f"undecided, no layer lies outside the largest {kind} loop"


NOTHING = "nothing inside the ring to guard: the cell has no devices or metal besides its rings"


# SUBSTRATE RING
def check_substrate(flat, net):
    """(passed, message) for a p+ substrate ring around everything else in the cell."""
    tap = P_TAP.region(flat)
    loops = loops_of(tap)
    content = content_of(flat, tap, kdb.Region(loops))
    if not content:
        return False, NOTHING
    content_all = joined(content)

    candidates = [loop for loop in loops if encloses(loop, content_all)]
    if not candidates:
        return False, no_loop(flat, P_TAP, loops, "no closed p+ tap ring encloses the content", content)

    passed, result = first_good(candidates, lambda loop: judge_loop(flat, loop, content_all, net, P_TAP))
    if not passed:
        return False, result
    return True, "closed, p+ tap {} and Metal1 {} at the narrowest, {}, tied to {}".format(
        width_text(flat, result["tap"]), width_text(flat, result["metal"]), sides_text(P_TAP, result["sides"]), net)


# BURIED RING
def npn_region(flat):
    """TRANS shapes of npn13G2 devices, one polygon per shape as drawn."""
    emitters = flat.region("EmWind") + flat.region("EmWiHV")
    return flat.region("TRANS", merged=False).interacting(emitters)


def judge_well(flat, loop):
    """Problems of the NWell around one n+ tap loop, and its narrowest enclosure of the tap."""
    limit = int(round(MEASURE_LIMIT / flat.dbu))
    rule = tech.RULES["NW.e"]
    pairs = list(flat.region("NWell").enclosing_check(kdb.Region(loop), limit).each())
    if not pairs:
        return [], None
    pair = min(pairs, key=lambda p: (p.distance(), p.bbox().left, p.bbox().bottom))
    if pair.distance() < int(round(rule / flat.dbu)):
        return [f"NWell reaches {flat.um(pair.distance()):.3f} um beyond the n+ tap ring at {flat.where(pair.bbox())}, "
                f"below NW.e = {rule:.3f} um"], pair.distance()
    return [], pair.distance()


def judge_buried_layer(flat, loop, content, named):
    """Problems of the nBuLay under one n+ tap loop, and its narrowest width."""
    limit = int(round(MEASURE_LIMIT / flat.dbu))
    rule = tech.RULES["NBL.a"]
    loop_region = kdb.Region(loop)
    buried = flat.region("nBuLay")
    under = buried.interacting(loop_region)
    if under.is_empty():
        return ["no nBuLay under the n+ tap ring"], None

    problems = []
    bare = loop_region.not_(buried)
    if not bare.is_empty():
        problems.append(f"n+ tap ring leaves the nBuLay at {flat.where(bare.bbox())}")
    loops = [polygon for polygon in under.each() if polygon.holes()]
    closed = [polygon for polygon in loops if encloses(polygon, content)]
    if not loops:
        problems.append("nBuLay under the n+ tap ring is open (no nBuLay loop around the content)")
        return problems, None
    if not closed:
        problems.append("no nBuLay loop under the n+ tap ring encloses the content: "
                        + first_outside(flat, largest(loops), named, "nBuLay"))
        return problems, None
    width, spot = narrowest(kdb.Region(closed), limit)
    if width is not None and width < int(round(rule / flat.dbu)):
        problems.append(f"nBuLay under the n+ tap ring is {flat.um(width):.3f} um wide at {flat.where(spot)}, "
                        f"below NBL.a = {rule:.3f} um")
    return problems, width


def around(loop, loops):
    """The loops whose opening holds loop: the rings around it."""
    inner = kdb.Region(loop)
    return [other for other in loops if other != loop and encloses(other, inner)]


def buried_content(flat, loop, taps, ring_loops, npn):
    """Content a buried ring must enclose: that of a substrate ring, less the nets of the rings around it.

    Buried carries its content's VSS over the ring on Metal2 to rails outside it, which Ringed
    straps to the substrate ring, so metal joined to a ring around this one is that ring's and
    not content. Metal that only carries the same label is still content.
    """
    outer = around(loop, ring_loops)
    exempt = None
    if outer:
        exempt = net_metal(flat, flat.region("Metal1") & kdb.Region(outer))
    named = {"npn13G2 (TRANS)": npn} if not npn.is_empty() else {}
    named.update(content_of(flat, taps, kdb.Region(loop), exempt))
    return named


def check_buried(flat, net):
    """(passed, message) for an n+ ring over nBuLay around every device and metal of the cell."""
    n_tap = N_TAP.region(flat)
    p_tap = P_TAP.region(flat)
    loops = loops_of(n_tap)
    ring_loops = loops + loops_of(p_tap)
    taps = (n_tap + p_tap).merged()
    npn = npn_region(flat)
    head = "no closed n+ tap ring encloses the content"

    contents = {loop: buried_content(flat, loop, taps, ring_loops, npn) for loop in loops}
    candidates = [loop for loop in loops if contents[loop] and encloses(loop, joined(contents[loop]))]
    if not candidates:
        named = contents[largest(loops)] if loops else {}
        if loops and not named:
            return False, NOTHING
        return False, no_loop(flat, N_TAP, loops, head, named)

    def judge_one(loop):
        content = joined(contents[loop])
        problems, figures = judge_loop(flat, loop, content, net, N_TAP)
        well, figures["well"] = judge_well(flat, loop)
        more, figures["nbl"] = judge_buried_layer(flat, loop, content, contents[loop])
        return problems + well + more, figures

    passed, result = first_good(candidates, judge_one)
    if not passed:
        return False, result
    return True, ("closed, encloses the content ({} npn13G2), n+ tap {} and Metal1 {} at the narrowest, NWell {} "
                  "beyond the tap and nBuLay loop {} at the narrowest, {}, tied to {}".format(
                      npn.count(), width_text(flat, result["tap"]), width_text(flat, result["metal"]),
                      width_text(flat, result["well"]), width_text(flat, result["nbl"]),
                      sides_text(N_TAP, result["sides"]), net))


# MAIN
def loader(root):
    """load(gds, cell) that reads each cell once; a failure is raised again on every call."""
    loaded = {}

    def load(gds, cell):
        if (gds, cell) not in loaded:
            try:
                loaded[gds, cell] = load_cell(gds, cell, root)
            except Exception as error:
                loaded[gds, cell] = error
        found = loaded[gds, cell]
        if isinstance(found, Exception):
            raise found
        return found
    return load


def judge(requirement, load):
    """(passed, message) for one requirement."""
    flat = load(requirement.gds, requirement.cell)
    if requirement.kind == "buried":
        return check_buried(flat, requirement.net)
    return check_substrate(flat, requirement.net)


def run(lists, root):
    listed = []
    for path in lists:
        listed += read_list(path)
    load = loader(root)
    results = []
    for requirement in with_device_rules(listed, load):
        try:
            passed, message = judge(requirement, load)
        except CellError as error:
            passed, message = False, str(error)
        except Exception as error:  # a crash must still print its line and fail
            passed, message = False, f"check could not run: {type(error).__name__}: {error}"
        results.append((passed, f"{'PASS' if passed else 'FAIL'} {requirement.title()}: {message}"))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the guard rings named in ring lists.")
    parser.add_argument("lists", nargs="+", help="ring list(s), TOML with [[ring]] tables")
    parser.add_argument("--root", default=str(ROOT), help="folder that relative gds paths start from")
    args = parser.parse_args(argv)

    try:
        results = run(args.lists, Path(args.root))
    except (ListError, tech.KitError) as error:
        print(f"ring_check: FAIL, {error}")
        return 2
    for _, line in results:
        print(line)
    failed = sum(1 for passed, _ in results if not passed)
    if failed:
        print(f"ring_check: FAIL, {failed} of {len(results)} failed")
        return 1
    print(f"ring_check: PASS, {len(results)} of {len(results)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
