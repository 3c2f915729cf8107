import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from ancil import tech
from ancil.core import FieldError
from ancil.examples import CURRENT_MIRROR
from ancil.primitives import CurrentMirror
from ancil.primitives.current_mirror import mirror_order
from ancil.primitives.diff_pair import METAL2_AREA, MosRow
from ancil.primitives.switch_pair import SD_INNER
from test_diff_pair import centroid, devices, drawn, labels, probe_gates

ROOT = Path(__file__).resolve().parent.parent
GOOD = dict(name="cm", kind="nmos", w=2.0, l=1.0, fingers=1, ratio=(1, 2, 2))


def make(**changes):
    return CurrentMirror(**{**GOOD, **changes})


# VALIDATION
@pytest.mark.parametrize("changes, field", [
    (dict(ratio=()), "ratio"),
    (dict(ratio=(0,)), "ratio"),
    (dict(ratio=[1, 2, 2]), "ratio"),
    (dict(ratio="1:2:2"), "ratio"),
    (dict(ratio=(1, 0, 2)), "ratio"),
    (dict(ratio=(1, -2)), "ratio"),
    (dict(ratio=(1, 2.0)), "ratio"),
    (dict(ratio=(1, 1.5)), "ratio"),
    (dict(ratio=(1, "2")), "ratio"),
    (dict(ratio=(True, 2)), "ratio"),
    (dict(kind="cmos"), "kind"),
    (dict(kind="NMOS"), "kind"),
    (dict(diode=1), "diode"),
    (dict(diode="yes"), "diode"),
    (dict(w=-2.0), "w"),
    (dict(w="2u"), "w"),
    (dict(w=float("inf")), "w"),
    (dict(w=2.001), "w"),
    (dict(w=1.005, fingers=2), "w"),
    (dict(w=0.295), "w"),
    (dict(w=0.59, fingers=2), "w"),
    (dict(l=0.125), "l"),
    (dict(l=1.0025), "l"),
    (dict(fingers=0), "fingers"),
    (dict(fingers=1.0), "fingers"),
    (dict(dummies=0), "dummies"),
    (dict(kit="nokit"), "kit"),
    (dict(name="Mirror"), "name"),
])
def test_refused_naming_the_field(changes, field):
    with pytest.raises(FieldError) as caught:
        make(**changes)
    assert caught.value.field == field
    assert str(caught.value).startswith(f"CurrentMirror.{field}:")


@pytest.mark.parametrize("changes", [
    dict(ratio=(1, 1)),
    dict(ratio=(1,)),
    dict(ratio=(1,), diode=False),
    dict(w=0.3),
    dict(w=0.6, fingers=2),
    dict(l=0.13),
    dict(dummies=1),
    dict(kind="pmos", diode=False),
    dict(w=5.0, ratio=(2, 4, 4)),
])
def test_accepted_at_the_limit(changes):
    make(**changes)


def test_is_frozen():
    mirror = make()
    with pytest.raises(AttributeError):
        mirror.ratio = (1, 4)


# PORTS AND SCHEMATIC
def test_ports_order():
    assert make().ports == ("D1", "D2", "G", "S", "VSS")
    assert make(diode=False).ports == ("D0", "D1", "D2", "G", "S", "VSS")
    assert make(kind="pmos").ports == ("D1", "D2", "G", "S", "VDD", "VSS")
    assert make(ratio=(2, 4, 4, 1), diode=False).ports == ("D0", "D1", "D2", "D3", "G", "S", "VSS")
    assert make(ratio=(1,)).ports == ("G", "S", "VSS")
    assert make(ratio=(1,), diode=False).ports == ("D0", "G", "S", "VSS")
    assert CURRENT_MIRROR.ports == make().ports


@pytest.mark.parametrize("kind, bulk", [("nmos", "VSS"), ("pmos", "VDD")])
def test_spice_devices(kind, bulk):
    mirror = make(kind=kind, w=5.0, fingers=2, ratio=(2, 4, 4), diode=False)
    text = mirror.spice()
    assert text.splitlines()[0] == f".subckt cm {' '.join(mirror.ports)}"
    assert text.splitlines()[-1] == ".ends cm"
    found = devices(text)
    assert sorted(found) == ["XM0", "XM1", "XM2", "XMD_L", "XMD_R"]
    for k, units in enumerate((2, 4, 4)):
        device = found[f"XM{k}"]
        assert device["pins"] == (f"D{k}", "G", "S", bulk)
        assert (device["model"], device["w"], device["l"], device["ng"]) == \
            (f"sg13_lv_{kind}", 5.0 * units, 1.0, 2 * units)
    for name in ("XMD_L", "XMD_R"):
        assert found[name]["pins"] == (bulk,) * 4
        assert (found[name]["w"], found[name]["ng"]) == (2.5, 1)


def test_spice_diode_puts_the_reference_drain_on_the_gate():
    found = devices(make().spice())
    assert found["XM0"]["pins"] == ("G", "G", "S", "VSS")
    assert (found["XM0"]["w"], found["XM0"]["ng"]) == (2.0, 1)
    assert found["XM1"]["pins"] == ("D1", "G", "S", "VSS")


@pytest.mark.parametrize("diode, drain", [(True, "G"), (False, "D0")])
def test_spice_lone_device(diode, drain):
    found = devices(make(kind="pmos", w=3.59, l=2.0, ratio=(1,), diode=diode).spice())
    assert sorted(found) == ["XM0", "XMD_L", "XMD_R"]
    assert found["XM0"]["pins"] == (drain, "G", "S", "VDD")
    assert (found["XM0"]["w"], found["XM0"]["l"], found["XM0"]["ng"]) == (3.59, 2.0, 1)


def test_spice_one_to_one_diode():
    found = devices(make(ratio=(1, 1)).spice())
    assert found["XM0"]["pins"] == ("G", "G", "S", "VSS")
    assert found["XM1"]["pins"] == ("D1", "G", "S", "VSS")


def test_ringed_spice_instantiates_the_core():
    text = CURRENT_MIRROR.spice()
    assert ".subckt current_mirror_core D1 D2 G S VSS" in text
    assert "Xcurrent_mirror_core D1 D2 G S VSS current_mirror_core" in text
    assert len(devices(text)) == 5


# ORDER
@pytest.mark.parametrize("counts, order", [
    ((1, 2, 2), (1, 2, 0, 2, 1)),
    ((2, 4, 4), (1, 1, 2, 2, 0, 0, 2, 2, 1, 1)),
    ((4, 8), (1, 1, 0, 0, 1, 1, 1, 1, 0, 0, 1, 1)),
    ((1, 1), (0, 1)),
    ((1,), (0,)),
    ((3,), (0, 0, 0)),
])
def test_mirror_order(counts, order):
    assert mirror_order(counts) == order


@pytest.mark.parametrize("counts, centre", [
    ((5, 1, 3), 1),
    ((1, 5, 3), 0),
    ((3, 5, 1), 2),
    ((3, 1, 5), 1),
])
def test_fewest_gates_take_the_middle(counts, centre):
    order = mirror_order(counts)
    assert order[len(order) // 2] == centre
    assert [order.count(k) for k in range(len(counts))] == list(counts)


@pytest.mark.parametrize("counts", [(1, 2, 2), (2, 4, 4), (4, 8, 8), (2, 2), (4, 4, 8), (1, 4), (2, 6, 6, 10)])
def test_even_counts_and_one_odd_are_mirror_symmetric(counts):
    order = mirror_order(counts)
    assert order == order[::-1]


# LAYOUT
@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("current_mirror")
    assert shutil.which("klayout"), "klayout is not on PATH"
    environment = dict(os.environ, KLAYOUT_PATH=str(tech.klayout_path()))
    run = subprocess.run(
        ["klayout", "-zz", "-r", "ancil/build.py", "-rd", f"out={out}", "-rd", "cells=current_mirror"],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    assert "built current_mirror" in run.stdout, run.stdout + run.stderr
    layout = kdb.Layout()
    layout.read(str(out / "gds" / "current_mirror.gds"))
    return layout


def check_mirror(gates, mirror):
    """Gates per device, their nets, dummies on the supply and every centroid within one unit pitch."""
    supply = "VDD" if mirror.kind == "pmos" else "VSS"
    dummies = [gate for gate in gates if gate[2] == supply]
    assert len(dummies) == 2 * mirror.dummies
    assert all(gate[3:] == (supply, supply) for gate in dummies)
    row_centre = (gates[0][0] + gates[-1][1]) / 2

    active = [gate for gate in gates if gate[2] != supply]
    drains = {("G" if mirror.diode and k == 0 else f"D{k}"): k for k in range(len(mirror.ratio))}
    owner = {}
    for gate in active:
        assert gate[2] == "G"
        assert "S" in gate[3:]
        drain = gate[4] if gate[3] == "S" else gate[3]
        assert drain in drains, gate
        owner.setdefault(drains[drain], []).append(gate)
    assert sorted(owner) == list(range(len(mirror.ratio)))

    pitch = tech.snap(mirror.l + SD_INNER) / tech.DBU * mirror.fingers
    for k, units in enumerate(mirror.ratio):
        assert len(owner[k]) == units * mirror.fingers
        width = {gate[1] - gate[0] for gate in owner[k]}
        assert width == {round(mirror.l / tech.DBU)}
        assert abs(centroid(owner[k]) - row_centre) <= pitch, f"device {k} centroid is off the row centre"


def test_example_centroids_near_the_row_centre(built):
    check_mirror(probe_gates(built, built.cell("current_mirror")), CURRENT_MIRROR.content)


@pytest.mark.parametrize("changes", [
    dict(w=5.0, ratio=(2, 4, 4)),
    dict(kind="pmos", w=5.0, fingers=2, ratio=(2, 4, 4)),
    dict(kind="pmos", w=2.0, l=0.5),
    dict(w=1.0, l=0.5, ratio=(1, 1), diode=False),
    dict(w=1.0, l=0.5, ratio=(1, 3)),
    dict(w=1.0, l=0.5, ratio=(1, 4), dummies=2),
    dict(w=0.6, l=0.13, fingers=2, ratio=(1, 2, 4, 8)),
    dict(w=0.3, l=0.13, ratio=(2, 2, 4, 4, 8)),
])
def test_variants_centroids_near_the_row_centre(changes):
    mirror = make(**changes)
    layout, top = drawn(mirror)
    check_mirror(probe_gates(layout, top), mirror)


# Each of these leaves the reference drain in an outer diffusion column of its island.
OUTER_REFERENCE = [
    dict(w=2.26, ratio=(1, 1)),
    dict(kind="pmos", w=4.84, l=0.5, fingers=2, ratio=(1, 1)),
    dict(w=0.805, l=2.0, ratio=(1,)),
    dict(kind="pmos", w=3.59, l=2.0, ratio=(1,)),
    dict(w=0.5, l=0.13, ratio=(1,), diode=False),
    dict(kind="pmos", w=1.0, l=0.13, ratio=(1,), diode=False),
    dict(w=1.0, l=0.5, ratio=(3,)),
]


@pytest.mark.parametrize("changes", OUTER_REFERENCE)
def test_outer_reference_drain_reaches_the_gate(changes):
    mirror = make(**changes)
    layout, top = drawn(mirror)
    check_mirror(probe_gates(layout, top), mirror)


def test_probe_finds_a_reference_drain_left_off_the_gate(monkeypatch):
    # the gate line as drawn before, ending at the outer gate vias
    monkeypatch.setattr(MosRow, "line_span", MosRow.strap_span)
    layout, top = drawn(make(w=2.26, ratio=(1, 1)))
    with pytest.raises(AssertionError, match="unlabelled"):
        probe_gates(layout, top)


def small_shapes(layout, top):
    """Merged Metal1 and Metal2 shapes under the kit's minimum areas (M1.d, Mn.d)."""
    found = []
    for name, minimum in (("Metal1", tech.RULES["M1.d"]), ("Metal2", METAL2_AREA)):
        region = kdb.Region(top.begin_shapes_rec(layout.layer(*tech.layer(name)))).merged()
        found += [(name, polygon.area() * tech.DBU ** 2) for polygon in region.each()
                  if polygon.area() * tech.DBU ** 2 < minimum - 1e-9]
    return found


@pytest.mark.parametrize("changes", OUTER_REFERENCE)
def test_gate_line_and_bar_meet_the_minimum_area(changes):
    assert small_shapes(*drawn(make(**changes))) == []


def test_small_shapes_finds_a_short_line():
    layout, top = drawn(make(w=0.5, l=0.13, ratio=(1,), diode=False))
    top.shapes(layout.layer(*tech.layer("Metal1"))).insert(kdb.Box(-5000, -5000, -4700, -4740))
    assert [name for name, _ in small_shapes(layout, top)] == ["Metal1"]


def test_check_mirror_catches_an_off_centre_device():
    mirror = make(w=1.0, l=0.5, ratio=(1, 1), diode=False)
    layout, top = drawn(mirror)
    gates = probe_gates(layout, top)
    shifted = [gate if gate[2] != "G" or "D0" not in gate[3:] else
               (gate[0] - 5000, gate[1] - 5000) + gate[2:] for gate in gates]
    with pytest.raises(AssertionError, match="device 0 centroid"):
        check_mirror(sorted(shifted), mirror)


def test_diode_joins_the_reference_drain_to_the_gate(built):
    gates = probe_gates(built, built.cell("current_mirror"))
    assert any("G" in gate[3:] for gate in gates)
    assert not any("D0" in gate[2:] for gate in gates)


def test_ports_labelled_on_their_metal(built):
    found = labels(built.cell("current_mirror"))
    assert set(found) == set(CURRENT_MIRROR.ports)
    for port in ("D1", "D2", "G", "S"):
        assert found[port] == ["Metal2"], port
    assert found["VSS"] == ["Metal1"]


def test_pmos_labels_both_supplies_on_metal1():
    layout, top = drawn(make(kind="pmos", diode=False))
    found = labels(top)
    assert set(found) == {"D0", "D1", "D2", "G", "S", "VDD", "VSS"}
    assert found["VDD"] == found["VSS"] == ["Metal1"]
