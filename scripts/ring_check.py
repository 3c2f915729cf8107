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


def with_device_rules(listed):
    """Every listed cell also needs a substrate ring tied to VSS."""
    required = list(listed)
    for cell, gds in dict.fromkeys((r.cell, r.gds) for r in listed):
        if Requirement(cell, gds, "substrate", SUBSTRATE_NET) not in listed:
            required.append(Requirement(cell, gds, "substrate", SUBSTRATE_NET,
                                        f"every listed cell lies in a substrate ring to {SUBSTRATE_NET}"))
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

    def region(self, name, purpose="drawing"):
        key = (name, purpose)
        if key not in self._regions:
            index = self.layout.find_layer(*tech.layer(name, purpose))
            if index is None:
                self._regions[key] = kdb.Region()
            else:
                self._regions[key] = kdb.Region(self.cell.begin_shapes_rec(index)).merged()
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
def holes(polygon):
    hull = kdb.Polygon(list(polygon.each_point_hull()))
    return kdb.Region(hull) - kdb.Region(polygon)


def encloses(polygon, content):
    return content.not_(holes(polygon)).is_empty()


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


# SUBSTRATE RING
def p_tap(flat):
    return (flat.region("Activ") & flat.region("pSD")).not_(flat.region("NWell")).merged()


def content_of(flat, tap, loops):
    """Devices and metal to be guarded, without the tap and the metal of the nets on tap loops."""
    layers = {}
    ring_net = net_metal(flat, flat.region("Metal1").interacting(loops))
    for name in CONTENT_LAYERS:
        region = flat.region(name)
        layers[name] = region.not_(tap) if name == "Activ" else region
    for metal, _ in STACK:
        layers[metal] = flat.region(metal).not_(ring_net[metal])
    return {name: region for name, region in layers.items() if not region.is_empty()}


def judge_loop(flat, loop, content_all, net):
    """Problems of one closed tap loop that encloses the content, and its figures."""
    rule = int(round(tech.RING_MIN_WIDTH / flat.dbu))
    limit = int(round(MEASURE_LIMIT / flat.dbu))
    problems = []
    figures = {}
    loop_region = kdb.Region(loop)

    width, spot = narrowest(loop_region, limit)
    figures["tap"] = width
    if width is not None and width < rule:
        problems.append(f"p+ tap ring is {flat.um(width):.3f} um wide at {flat.where(spot)}, "
                        f"below {tech.RING_MIN_WIDTH:.3f} um")

    metal = (flat.region("Metal1") & loop_region).merged()
    closed = [polygon for polygon in metal.each() if polygon.holes() and encloses(polygon, content_all)]
    if not closed:
        problems.append("Metal1 over the p+ tap ring is open or missing")
    elif loop_region.not_(metal).is_empty():
        figures["metal"] = figures["tap"]   # Metal1 covers all the tap, so a narrow tap is reported once
    else:
        width, spot = narrowest(metal, limit)
        figures["metal"] = width
        if width is not None and width < rule:
            problems.append(f"Metal1 over the p+ tap ring is {flat.um(width):.3f} um wide at {flat.where(spot)}, "
                            f"below {tech.RING_MIN_WIDTH:.3f} um")

    contacts = flat.region("Cont").inside(metal) if not metal.is_empty() else kdb.Region()
    figures["contacts"] = contacts.count()
    if contacts.is_empty():
        problems.append("no contacts join Metal1 to the p+ tap ring")

    if not metal.is_empty():
        names = net_labels(flat, net_metal(flat, metal))
        if net not in names:
            other = f" (it carries {', '.join(sorted(names))})" if names else ""
            problems.append(f"ring is not tied to {net}: no {net} label on its metal{other}")
        elif len(names) > 1:
            problems.append(f"ring's metal also carries label(s) {', '.join(sorted(names - {net}))}")
    return problems, figures


def check_substrate(flat, net):
    """(passed, message) for a p+ substrate ring around everything else in the cell."""
    tap = p_tap(flat)
    loops = [polygon for polygon in tap.each() if polygon.holes()]
    content = content_of(flat, tap, kdb.Region(loops))
    if not content:
        return False, "nothing inside the ring to guard: the cell has no devices or metal besides the ring"
    content_all = kdb.Region()
    for region in content.values():
        content_all += region

    candidates = [loop for loop in loops if encloses(loop, content_all)]
    if not candidates:
        head = "no closed p+ tap ring encloses the content"
        if tap.is_empty():
            return False, f"{head}: no p+ tap (Activ in pSD, outside NWell) in the cell"
        if not loops:
            return False, f"{head}: the p+ tap is open ({tap.count()} piece(s), none closed)"
        largest = max(loops, key=lambda p: p.bbox().area())
        for name, region in content.items():
            outside = region.not_(holes(largest))
            if not outside.is_empty():
                return False, f"{head}: {name} lies outside the largest tap loop at {flat.where(outside.bbox())}"
        return False, f"{head}: undecided, no layer lies outside the largest tap loop"

    judged = []
    for loop in sorted(candidates, key=lambda p: (p.bbox().area(), p.bbox().left, p.bbox().bottom)):
        problems, figures = judge_loop(flat, loop, content_all, net)
        if not problems:
            return True, ("closed, p+ tap {} and Metal1 {} at the narrowest, {} contacts, tied to {}".format(
                width_text(flat, figures["tap"]), width_text(flat, figures["metal"]), figures["contacts"], net))
        judged.append(problems)
    more = f" ({len(judged) - 1} other enclosing loop(s) fail too)" if len(judged) > 1 else ""
    return False, "; ".join(judged[0]) + more


def width_text(flat, width):
    if width is None:
        return f"at least {MEASURE_LIMIT:.3f} um"
    return f"{flat.um(width):.3f} um"


# DEVICE RULES
def npn_count(flat):
    emitters = flat.region("EmWind") + flat.region("EmWiHV")
    return flat.region("TRANS").interacting(emitters).count()


def judge(requirement, root):
    """(passed, message) for one requirement."""
    if requirement.kind == "buried":
        return False, "kind 'buried' (n-well ring over nBuLay) is not implemented in this check"
    flat = load_cell(requirement.gds, requirement.cell, root)
    return check_substrate(flat, requirement.net)


def npn_lines(requirements, root):
    lines = []
    for cell, gds in dict.fromkeys((r.cell, r.gds) for r in requirements):
        try:
            flat = load_cell(gds, cell, root)
            count = npn_count(flat)
        except CellError:
            continue    # already failed on its own line
        except Exception as error:  # a crash must still print its line and fail
            lines.append((False, f"FAIL {cell} (npn13G2 device rule): check could not run: "
                                 f"{type(error).__name__}: {error}"))
            continue
        if count:
            lines.append((False, f"FAIL {cell} (buried ring to VDD, device rule: every npn13G2 lies in a buried ring): "
                                 f"{count} npn13G2 device(s) found, and the buried-ring check is not implemented"))
    return lines


# MAIN
def run(lists, root):
    listed = []
    for path in lists:
        listed += read_list(path)
    results = []
    for requirement in with_device_rules(listed):
        try:
            passed, message = judge(requirement, root)
        except CellError as error:
            passed, message = False, str(error)
        except Exception as error:  # a crash must still print its line and fail
            passed, message = False, f"check could not run: {type(error).__name__}: {error}"
        results.append((passed, f"{'PASS' if passed else 'FAIL'} {requirement.title()}: {message}"))
    results += npn_lines(listed, root)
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
