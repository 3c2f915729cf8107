import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

import kit

from ancil import tech
from ancil.core import FieldError
from ancil.primitives import Resistor, Ringed
from ancil.primitives.resistor import HeadFrame

ROOT = Path(__file__).resolve().parent.parent
GOOD = dict(name="res", w=0.5, l=10.0, segments=4, dummies=1)
DEVICE = re.compile(r"^(XR\S*) (\S+) (\S+) (\S+) rppd w=([0-9.]+)u l=([0-9.]+)u$")


def make(**changes):
    return Resistor(**{**GOOD, **changes})


def devices(text):
    found = {}
    for line in text.splitlines():
        match = DEVICE.match(line)
        if match:
            name, plus, minus, bulk, w, l = match.groups()
            found[name] = ((plus, minus, bulk), float(w), float(l))
    return found


# VALIDATION
@pytest.mark.parametrize("changes, field", [
    (dict(w=0.495), "w"),
    (dict(w=-1.0), "w"),
    (dict(w="0.5u"), "w"),
    (dict(w=float("nan")), "w"),
    (dict(w=0.5025), "w"),
    (dict(l=0.495), "l"),
    (dict(l=0), "l"),
    (dict(l=10.001), "l"),
    (dict(segments=0), "segments"),
    (dict(segments=2.0), "segments"),
    (dict(segments=True), "segments"),
    (dict(dummies=-1), "dummies"),
    (dict(dummies=1.5), "dummies"),
    (dict(kit="nokit"), "kit"),
    (dict(name="R1"), "name"),
])
def test_refused_naming_the_field(changes, field):
    with pytest.raises(FieldError) as caught:
        make(**changes)
    assert caught.value.field == field
    assert str(caught.value).startswith(f"Resistor.{field}:")


@pytest.mark.parametrize("changes", [
    dict(w=0.5, l=0.5),
    dict(segments=1),
    dict(dummies=0),
    dict(w=2.0, segments=7, dummies=2),
])
def test_accepted_at_the_limit(changes):
    make(**changes)


def test_is_frozen():
    with pytest.raises(AttributeError):
        make().segments = 2


# PORTS AND SCHEMATIC
def test_ports_follow_the_kit_node_order():
    # rppd in resistors_mod.lib is ".subckt rppd 1 2 bn"
    assert make().ports == ("PLUS", "MINUS", "VSS")
    assert Ringed(name="ringed", content=make()).ports == ("PLUS", "MINUS", "VSS")


def test_spice_segments_in_series():
    text = make().spice()
    assert text.splitlines()[0] == ".subckt res PLUS MINUS VSS"
    assert text.splitlines()[-1] == ".ends res"
    found = devices(text)
    chain = [found[f"XR{k}"][0] for k in range(1, 5)]
    assert chain == [("PLUS", "N1", "VSS"), ("N1", "N2", "VSS"), ("N2", "N3", "VSS"), ("N3", "MINUS", "VSS")]
    assert all((w, l) == (0.5, 10.0) for _, w, l in found.values())


def test_spice_dummies_on_vss():
    found = devices(make(dummies=2).spice())
    dummies = [name for name in found if name.startswith("XRD_")]
    assert sorted(dummies) == ["XRD_L1", "XRD_L2", "XRD_R1", "XRD_R2"]
    assert all(found[name][0] == ("VSS",) * 3 for name in dummies)


def test_single_segment():
    found = devices(make(segments=1, dummies=0).spice())
    assert found == {"XR1": (("PLUS", "MINUS", "VSS"), 0.5, 10.0)}


# VALUE
def test_hand_value_from_the_sheet_resistance():
    # 260 Ohm/sq over 10 um / 0.512 um, plus 35 Ohm um / 0.5 um at each head
    assert make(segments=1).segment_ohm() == pytest.approx(260 * 10 / 0.512 + 140, rel=1e-9)
    assert make().ohm() == pytest.approx(4 * 5218.125, rel=1e-6)
    assert make().ohm(286.0) > make().ohm() > make().ohm(234.0)


def simulated_ohm(folder, resistor):
    models = kit.ngspice_folder()
    kit.spiceinit(folder, osdi=("r3_cmc.osdi",))
    deck = [
        "* resistor value",
        f".lib {models}/models/cornerRES.lib res_typ",
        ".temp 27",
        resistor.spice(),
        f"X1 a 0 0 {resistor.name}",
        "V1 a 0 0.1",
        ".control", "op", "print -0.1/i(V1)", ".endc", ".end",
    ]
    (folder / "run.sp").write_text("\n".join(deck) + "\n")
    output = kit.run_ngspice(folder, timeout=120)
    match = re.search(r"^-0\.1/i\(v1\) = (\S+)", output, re.M)
    if match is None:
        raise RuntimeError(f"no resistance in the ngspice output:\n{output[-1500:]}")
    return float(match.group(1))


@pytest.mark.parametrize("changes", [dict(), dict(w=1.0, l=5.0, segments=3)])
def test_kit_model_against_hand_value(tmp_path, changes):
    resistor = make(**changes)
    measured = simulated_ohm(tmp_path, resistor)
    assert measured == pytest.approx(resistor.ohm(), rel=0.002)


# LAYOUT
def draw(primitive):
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    return layout, primitive.draw(layout)


def label_points(cell):
    layout = cell.layout()
    index = layout.find_layer(*tech.label_layer("Metal1"))
    return {s.text.string: s.text.trans.disp for s in cell.shapes(index).each() if s.is_text()}


def boxes(layout, cell, name):
    index = layout.find_layer(*tech.layer(name))
    if index is None:
        return []
    return sorted(p.bbox() for p in kdb.Region(cell.begin_shapes_rec(index)).merged().each())


def test_bodies_are_the_pcell_at_equal_pitch():
    resistor = make(dummies=2)
    layout, cell = draw(resistor)
    bodies = boxes(layout, cell, "PolyRes")
    assert len(bodies) == resistor.segments + 2 * resistor.dummies
    assert {(b.width(), b.height()) for b in bodies} == {(tech.dbu(0.5), tech.dbu(10.0))}
    lefts = [b.left for b in bodies]
    assert {right - left for left, right in zip(lefts, lefts[1:])} == {tech.dbu(resistor.pitch)}
    assert len(boxes(layout, cell, "EXTBlock")) == 1


def test_head_frame_refuses_a_cell_without_heads():
    layout = kdb.Layout()
    with pytest.raises(tech.KitError):
        HeadFrame(layout.create_cell("empty"))


@pytest.mark.parametrize("segments", [1, 2, 3, 4])
def test_series_chain_connects_plus_to_minus(segments):
    # Metal1 pieces joined with the bodies as edges must give one path from PLUS to MINUS
    resistor = make(segments=segments)
    layout, cell = draw(resistor)
    metal = kdb.Region(cell.begin_shapes_rec(layout.find_layer(*tech.layer("Metal1")))).merged()
    pieces = list(metal.each())
    found = label_points(cell)

    def piece_of(point):
        probe = kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)
        hits = [k for k, p in enumerate(pieces) if p.touches(probe)]
        assert len(hits) == 1
        return hits[0]

    plus, minus, vss = (piece_of(found[name]) for name in ("PLUS", "MINUS", "VSS"))
    assert len({plus, minus, vss}) == 3
    edges = []
    for body in boxes(layout, cell, "PolyRes"):
        ends = [piece_of(kdb.Point(body.center().x, y)) for y in (body.bottom - tech.dbu(0.28),
                                                                 body.top + tech.dbu(0.28))]
        edges.append(tuple(ends))
    active = [e for e in edges if e != (vss, vss)]
    assert len(active) == segments
    node, used = plus, set()
    for _ in range(segments):
        step = [k for k, e in enumerate(active) if node in e and k not in used]
        assert len(step) == 1
        used.add(step[0])
        a, b = active[step[0]]
        node = b if a == node else a
    assert node == minus


def test_vss_rail_spans_the_cell():
    from ancil.lef import pin_geometry

    resistor = make()
    layout, cell = draw(resistor)
    rails = pin_geometry(cell, resistor.ports)["VSS"]["Metal1"]
    assert rails.bbox().left == cell.bbox().left
    assert rails.bbox().right == cell.bbox().right


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("resistor")
    assert shutil.which("klayout"), "klayout is not on PATH"
    script = out / "build_resistor.py"
    script.write_text(
        "import sys\n"
        f"sys.path.insert(0, {str(ROOT)!r})\n"
        "from pathlib import Path\n"
        "from ancil.build import build_one\n"
        "from ancil.primitives import Resistor, Ringed\n"
        "cell = Ringed(name='resistor', content=Resistor(name='resistor_core', w=0.5, l=10.0, segments=4))\n"
        f"build_one(cell, Path({str(out)!r}))\n"
        "print('built resistor')\n")
    environment = dict(os.environ, KLAYOUT_PATH=str(tech.klayout_path()))
    run = subprocess.run(["klayout", "-zz", "-r", str(script)], cwd=ROOT, env=environment,
                         capture_output=True, text=True, timeout=300)
    assert "built resistor" in run.stdout, run.stdout + run.stderr
    return out


def test_built_under_klayout_with_lef(built):
    lef = (built / "lef" / "resistor.lef").read_text()
    for port in ("PLUS", "MINUS", "VSS"):
        assert f"PIN {port}" in lef
    layout = kdb.Layout()
    layout.read(str(built / "gds" / "resistor.gds"))
    top = layout.top_cell()
    assert top.name == "resistor"
    assert len(boxes(layout, top, "PolyRes")) == 6
