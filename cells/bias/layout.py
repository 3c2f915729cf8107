"""Layout of the bias generator from ANCIL primitives, routed with the OTA's trunk router.

    klayout -zz -r cells/bias/layout.py -rd out=build/cells
"""

import importlib.util
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import klayout.db as kdb  # noqa: E402

from ancil import tech  # noqa: E402
from ancil.core import box, label, place  # noqa: E402
from ancil.lef import write_lef  # noqa: E402
from ancil.primitives import CurrentMirror, Resistor, SubstrateRing  # noqa: E402

SIZES = ROOT / "sizes" / "bias.toml"
GENERATOR = "cells/bias/layout.py"
NAME = "bias"
PORTS = ("IB1", "IB2", "IB3", "IB4", "IBP1", "IBP2", "IBP3", "IBP4", "IBCM", "PD", "VDD", "VSS")

# The router of cells/ota/layout.py is loaded from its file, because both scripts are named layout.py.
_spec = importlib.util.spec_from_file_location("ota_layout", ROOT / "cells" / "ota" / "layout.py")
router = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(router)
Part, Net, LayoutError = router.Part, router.Net, router.LayoutError

ROW_GAP = 0.8
PART_GAP = 1.0
RING_CLEARANCE = 1.0


def load(path=SIZES):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LayoutError(f"{path}: {error}") from error


def tiers(sizes):
    """Parts in tiers from top to bottom, each tier left to right."""
    try:
        n, p = sizes["nmos_unit"], sizes["pmos_unit"]
        m = sizes["reference"]["m"]
        pushed, drawn = sizes["outputs"]["pmos"], sizes["outputs"]["nmos"]
        start, logic = sizes["startup"], sizes["logic"]
        res = sizes["resistor"]
    except KeyError as error:
        raise LayoutError(f"sizes lack {error}") from error

    def part(name, primitive, nets):
        return Part(name, lambda layout: primitive.draw(layout), nets)

    def single(name, kind, w, l, nets):
        return part(name, CurrentMirror(name=f"{NAME}_{name}", kind=kind, w=w, l=l, ratio=(1,), diode=False), nets)

    # PMOS ROW: the reference diode, the MN1 feed and the pushed outputs, then start-up and power-down
    p_nets = {"G": "PG", "S": "VDD", "D1": "NG"}
    p_nets.update({f"D{k + 2}": port for k, port in enumerate(pushed)})
    pmirror = CurrentMirror(name=f"{NAME}_pmirror", kind="pmos", w=p["w"], l=p["l"], fingers=p["ng"],
                            ratio=(1,) * (2 + len(pushed)), diode=True)
    pull = start["pullup"]
    upper = [
        part("pmirror", pmirror, p_nets),
        single("pullup", "pmos", pull["w"], pull["l"], {"D0": "ST", "G": "PD", "S": "VDD"}),
        single("pdinv", "pmos", logic["w_p"], logic["l"], {"D0": "PDB", "G": "PD", "S": "VDD"}),
        single("pdclamp", "pmos", logic["w_p"], logic["l"], {"D0": "PG", "G": "PDB", "S": "VDD"}),
    ]

    # NMOS ROW: MN1 with the drawn outputs, MN2, start-up and the PD pull-downs
    n_nets = {"G": "NG", "S": "VSS"}
    n_nets.update({f"D{k + 1}": port for k, port in enumerate(drawn)})
    nmirror = CurrentMirror(name=f"{NAME}_nmirror", kind="nmos", w=n["w"], l=n["l"], fingers=n["ng"],
                            ratio=(1,) * (1 + len(drawn)), diode=True)
    mn2 = CurrentMirror(name=f"{NAME}_mn2", kind="nmos", w=n["w"], l=n["l"], fingers=n["ng"], ratio=(m,),
                        diode=False)
    sense, inject = start["sense"], start["inject"]
    pdoff = CurrentMirror(name=f"{NAME}_pdoff", kind="nmos", w=logic["w_n"], l=logic["l"], ratio=(1, 1, 1),
                          diode=False)
    lower = [
        part("nmirror", nmirror, n_nets),
        part("mn2", mn2, {"D0": "PG", "G": "NG", "S": "NR"}),
        single("sense", "nmos", sense["w"], sense["l"], {"D0": "ST", "G": "NG", "S": "VSS"}),
        single("inject", "nmos", inject["w"], inject["l"], {"D0": "PG", "G": "ST", "S": "VSS"}),
        part("pdoff", pdoff, {"D0": "ST", "D1": "PDB", "D2": "NG", "G": "PD", "S": "VSS"}),
    ]

    resistor = Resistor(name=f"{NAME}_res", w=res["w"], l=res["l"], segments=res["segments"],
                        dummies=res["dummies"])
    return [upper, lower, [part("res", resistor, {"PLUS": "NR", "MINUS": "VSS"})]]


def tie_to_rail(top, cell, trans):
    """Join a resistor's MINUS head to its own VSS rail, straight down on Metal1."""
    found = dict(router.texts(cell, "Metal1"))
    head = router.shape_under(cell, "Metal1", found["MINUS"]).transformed(trans)
    rail = router.shape_under(cell, "Metal1", found["VSS"]).transformed(trans)
    dbu = tech.DBU
    box(top, "Metal1", head.left * dbu, rail.top * dbu - 0.05, head.right * dbu, head.bottom * dbu + 0.05)


def build(sizes, out):
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    layout.technology_name = "sg13g2"
    top = layout.create_cell(NAME)

    # TIERS OF PARTS
    nets = {}
    vss_rails = []
    y = 0.0
    for tier in tiers(sizes):
        placed = []
        for part in tier:
            cell = part.draw(layout)
            b = cell.bbox()
            placed.append((part, cell, [v * tech.DBU for v in (b.left, b.bottom, b.right, b.top)]))
        widths = [tech.snap(b[2] - b[0]) for *_, b in placed]
        height = max(b[3] - b[1] for *_, b in placed)
        x = tech.snap(-(sum(widths) + PART_GAP * (len(placed) - 1)) / 2)
        bottom = tech.snap(y - height)

        found = []
        for j, (part, cell, (x1, y1, x2, y2)) in enumerate(placed):
            dx, dy = tech.snap(x - x1), tech.snap(bottom - y1)
            place(top, cell, dx, dy)
            trans = kdb.Trans(0, False, tech.dbu(dx), tech.dbu(dy))
            reach = (x, tech.snap(x + widths[j])) if len(placed) > 1 else None
            if part.name == "res":
                tie_to_rail(top, cell, trans)
            for a in router.attachments(part, cell, trans, reach):
                if a.kind == "line" and a.net == "VSS":
                    continue     # the resistor's MINUS, tied to its rail above
                found.append((j, part, a))
            router.clear_labels(cell)
            x = tech.snap(x + widths[j] + PART_GAP)

        # Parts of a tier are bottom-aligned, so their VSS rails line up and one strap crosses the tier
        rails = [a for _, _, a in found if a.kind == "rail" and a.net == "VSS"]
        if len({(a.y, a.height) for a in rails}) > 1:
            raise LayoutError(f"VSS rails of tier {[part.name for part, *_ in placed]} do not line up")
        vss_rails += rails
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
        for j, part, a in found:
            if a.kind == "rail" and a.net == "VDD" and a not in merged:
                continue
            if a.kind == "rail" and a.net == "VSS" and part.nets.get("S") != "VSS":
                continue
            nets.setdefault(a.net, Net(a.net)).attachments.append(a)
        y = tech.snap(bottom - ROW_GAP)

    # TRUNKS
    nets, links = router.split(nets)
    router.choose(nets, [])
    router.route(top, nets)
    router.place_links(top, nets, links)

    # SUBSTRATE RING, VSS RAILS STRAPPED INTO IT
    b = top.bbox()
    x1, y1, x2, y2 = (v * tech.DBU for v in (b.left, b.bottom, b.right, b.top))
    ring = SubstrateRing(name=f"{NAME}_ring", inner_w=tech.snap(x2 - x1 + 2 * RING_CLEARANCE),
                         inner_h=tech.snap(y2 - y1 + 2 * RING_CLEARANCE))
    edge = ring.margin + ring.width
    rx, ry = tech.snap(x1 - RING_CLEARANCE - edge), tech.snap(y1 - RING_CLEARANCE - edge)
    ring_cell = layout.create_cell(ring.name)
    ring.draw_into(ring_cell, 0.0, 0.0)
    place(top, ring_cell, rx, ry)
    inner_left = tech.snap(rx + ring.margin + ring.width / 2)
    inner_right = tech.snap(rx + ring.outer[0] - ring.margin - ring.width / 2)
    for rail in vss_rails:
        y_low, y_high = tech.snap(rail.y - rail.height / 2), tech.snap(rail.y + rail.height / 2)
        box(top, "Metal1", inner_left, y_low, rail.x1 + 0.05, y_high)
        box(top, "Metal1", rail.x2 - 0.05, y_low, inner_right, y_high)

    # PORT LABELS
    for port in PORTS:
        if port == "VSS":
            label(top, "Metal1", "VSS", inner_left, tech.snap(ry + ring.outer[1] / 2))
            continue
        if port not in nets:
            raise LayoutError(f"port {port} has no wire")
        net = nets[port]
        low, high = net.span
        label(top, "Metal3", port, net.x, tech.snap((low + high) / 2))

    # ORIGIN, BOUNDARY AND VIEWS
    b = top.bbox()
    top.transform(kdb.Trans(-b.left, -b.bottom))
    b = top.bbox()
    box(top, "prBoundary", 0, 0, b.right * tech.DBU, b.top * tech.DBU)
    for folder in ("gds", "lef"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    layout.write(str(out / "gds" / f"{NAME}.gds"))
    (out / "lef" / f"{NAME}.lef").write_text(f"# Generated by {GENERATOR} from sizes/bias.toml.\n"
                                             + write_lef(top, PORTS))
    return b.width() * tech.DBU, b.height() * tech.DBU


def main(out):
    width, height = build(load(), out)
    print(f"built {NAME}: {width:.2f} x {height:.2f} um, {width * height:.0f} um2")


if __name__ == "__main__":
    arguments = globals()
    try:
        main(Path(arguments.get("out", "build")))
    except Exception as error:  # klayout -zz exits 0 on an uncaught error
        import traceback
        traceback.print_exc()
        print(f"bias layout: {error}", file=sys.stderr)
        sys.exit(1)
