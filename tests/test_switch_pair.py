import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from ancil import tech
from ancil.core import FieldError
from ancil.examples import SWITCH_PAIR
from ancil.primitives import SwitchPair
from test_diff_pair import devices

ROOT = Path(__file__).resolve().parent.parent
GOOD = dict(name="tg", w_n=2.0, w_p=4.0, l=0.13, fingers=2, dummies=1)


def make(**changes):
    return SwitchPair(**{**GOOD, **changes})


# VALIDATION
@pytest.mark.parametrize("changes, field", [
    (dict(w_n=-2.0), "w_n"),
    (dict(w_p=-4.0), "w_p"),
    (dict(w_n=0.0), "w_n"),
    (dict(l=-0.13), "l"),
    (dict(fingers=0), "fingers"),
    (dict(fingers=2.0), "fingers"),
    (dict(fingers=True), "fingers"),
    (dict(dummies=0), "dummies"),
    (dict(w_n="2u"), "w_n"),
    (dict(w_p=float("nan")), "w_p"),
    (dict(w_n=2.001), "w_n"),
    (dict(l=0.1325), "l"),
    (dict(l=0.125), "l"),
    (dict(w_n=1.0, fingers=3), "w_n"),
    (dict(w_p=0.59, fingers=2), "w_p"),
    (dict(w_n=0.295, fingers=1), "w_n"),
    (dict(kit="nokit"), "kit"),
    (dict(name="Switch"), "name"),
])
def test_refused_naming_the_field(changes, field):
    with pytest.raises(FieldError) as caught:
        make(**changes)
    assert caught.value.field == field
    assert str(caught.value).startswith(f"SwitchPair.{field}:")


@pytest.mark.parametrize("changes", [
    dict(l=0.13),
    dict(w_n=0.3, fingers=1),
    dict(w_p=0.6, fingers=2),
    dict(dummies=1),
    dict(w_n=1.05, w_p=2.31, fingers=3),
])
def test_accepted_at_the_limit(changes):
    make(**changes)


def test_is_frozen():
    switch = make()
    with pytest.raises(AttributeError):
        switch.w_n = 3.0


# PORTS AND SCHEMATIC
def test_ports_order():
    assert make().ports == ("A_I", "B_I", "A_Q", "B_Q", "CK", "CKB", "VDD", "VSS")
    assert SWITCH_PAIR.ports == make().ports


def test_spice_switches():
    text = make().spice()
    assert text.splitlines()[0] == ".subckt tg A_I B_I A_Q B_Q CK CKB VDD VSS"
    assert text.splitlines()[-1] == ".ends tg"
    found = devices(text)
    assert len(found) == 8
    for path in ("I", "Q"):
        nmos, pmos = found[f"XMN_{path}"], found[f"XMP_{path}"]
        assert nmos["pins"] == (f"A_{path}", "CK", f"B_{path}", "VSS")
        assert pmos["pins"] == (f"A_{path}", "CKB", f"B_{path}", "VDD")
        assert (nmos["model"], nmos["w"], nmos["l"], nmos["ng"]) == ("sg13_lv_nmos", 2.0, 0.13, 2)
        assert (pmos["model"], pmos["w"], pmos["l"], pmos["ng"]) == ("sg13_lv_pmos", 4.0, 0.13, 2)


def test_spice_dummies_shorted_to_their_supply():
    found = devices(make(w_n=3.0, w_p=6.0, fingers=3, dummies=2).spice())
    dummies = {name: device for name, device in found.items() if "_D" in name}
    assert sorted(dummies) == ["XMN_DL", "XMN_DR", "XMP_DL", "XMP_DR"]
    for name, device in dummies.items():
        supply = "VSS" if device["model"] == "sg13_lv_nmos" else "VDD"
        assert device["pins"] == (supply,) * 4, name
        assert device["ng"] == 2
        assert device["w"] == (2.0 if supply == "VSS" else 4.0)
    assert {found["XMN_DL"]["model"], found["XMP_DL"]["model"]} == {"sg13_lv_nmos", "sg13_lv_pmos"}


def test_ringed_spice_instantiates_the_core():
    text = SWITCH_PAIR.spice()
    assert ".subckt switch_pair_core A_I B_I A_Q B_Q CK CKB VDD VSS" in text
    assert "Xswitch_pair_core A_I B_I A_Q B_Q CK CKB VDD VSS switch_pair_core" in text
    assert len(devices(text)) == 8


# LAYOUT
DRAWN = ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "pSD", "NWell")


def mirror_about(box):
    return kdb.Trans(kdb.Trans.M90, kdb.Vector(box.left + box.right, 0))


def asymmetry(cell):
    """Layers whose shapes differ from their mirror image about the cell's centre line."""
    layout = cell.layout()
    flip = mirror_about(cell.bbox())
    uneven = []
    for name in DRAWN:
        index = layout.find_layer(*tech.layer(name))
        if index is None:
            continue
        region = kdb.Region(cell.begin_shapes_rec(index)).merged()
        if not (region ^ region.transformed(flip)).is_empty():
            uneven.append(name)
    return uneven


def labels(cell):
    layout = cell.layout()
    found = {}
    for metal in tech.METALS:
        index = layout.find_layer(*tech.label_layer(metal))
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found[shape.text.string] = (metal, shape.text.trans.disp)
    return found


def test_asymmetry_finds_a_one_sided_shape():
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell("probe")
    metal = layout.layer(*tech.layer("Metal1"))
    cell.shapes(metal).insert(kdb.Box(0, 0, 1000, 200))
    cell.shapes(metal).insert(kdb.Box(0, 500, 1000, 700))
    assert asymmetry(cell) == []
    cell.shapes(metal).insert(kdb.Box(0, 300, 300, 400))
    assert asymmetry(cell) == ["Metal1"]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("switch_pair")
    assert shutil.which("klayout"), "klayout is not on PATH"
    environment = dict(os.environ, KLAYOUT_PATH=str(tech.klayout_path()))
    run = subprocess.run(
        ["klayout", "-zz", "-r", "ancil/build.py", "-rd", f"out={out}", "-rd", "cells=switch_pair"],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    assert "built switch_pair" in run.stdout, run.stdout + run.stderr
    layout = kdb.Layout()
    layout.read(str(out / "gds" / "switch_pair.gds"))
    return layout


def test_paths_mirror_matched(built):
    core = built.cell("switch_pair_core")
    assert core is not None
    assert asymmetry(core) == []

    bbox = core.bbox()
    flip = mirror_about(bbox)
    gates = kdb.Region(core.begin_shapes_rec(built.layer(*tech.layer("GatPoly")))) \
        & kdb.Region(core.begin_shapes_rec(built.layer(*tech.layer("Activ"))))
    left = gates & kdb.Region(kdb.Box(bbox.left, bbox.bottom, bbox.center().x, bbox.top))
    right = gates - left
    assert left.count() == right.count() == 6     # two NMOS and two PMOS fingers, one dummy in each row
    assert (left.transformed(flip) ^ right).is_empty()


def test_ports_labelled_mirror_matched(built):
    top = built.cell("switch_pair")
    core = built.cell("switch_pair_core")
    placed = [instance for instance in top.each_inst() if instance.cell_index == core.cell_index()]
    assert len(placed) == 1
    bbox = core.bbox().transformed(placed[0].trans)
    flip = mirror_about(bbox)

    found = labels(top)
    assert set(found) == set(SWITCH_PAIR.ports)
    for i_port, q_port in (("A_I", "A_Q"), ("B_I", "B_Q")):
        assert found[i_port][0] == found[q_port][0] == "Metal2"
        assert found[i_port][1].x < bbox.center().x
        assert flip * kdb.Point(found[i_port][1]) == kdb.Point(found[q_port][1])
    for port in ("CK", "CKB", "VDD", "VSS"):
        assert found[port][0] == "Metal1"
        assert flip * kdb.Point(found[port][1]) == kdb.Point(found[port][1])


def substrate_ties(cell, vss):
    """p+ tie Activ of a cell under the Metal1 rail through vss (a point in the cell), holding contacts."""
    layout = cell.layout()
    region = lambda name: kdb.Region(cell.begin_shapes_rec(layout.layer(*tech.layer(name))))
    rail = kdb.Region([polygon for polygon in region("Metal1").merged().each() if polygon.inside(vss)])
    assert not rail.is_empty(), f"no Metal1 at the VSS label in cell {cell.name}"
    ties = (region("Activ") & region("pSD")) - region("GatPoly") - region("NWell")
    return ties.interacting(region("Cont") & rail) & rail


def core_vss(layout):
    """The VSS label of the top cell, in the core's coordinates."""
    top, core = layout.cell("switch_pair"), layout.cell("switch_pair_core")
    placed = [instance for instance in top.each_inst() if instance.cell_index == core.cell_index()]
    return core, placed[0].trans.inverted() * kdb.Point(labels(top)["VSS"][1])


def test_substrate_tie_under_the_vss_rail(built):
    core, vss = core_vss(built)
    ties = substrate_ties(core, vss)
    assert ties.count() == 1
    nmos = kdb.Region(core.begin_shapes_rec(built.layer(*tech.layer("Activ")))) - \
        kdb.Region(core.begin_shapes_rec(built.layer(*tech.layer("pSD")))) - \
        kdb.Region(core.begin_shapes_rec(built.layer(*tech.layer("NWell"))))
    tie = ties.bbox()
    assert tie.left <= nmos.bbox().left and tie.right >= nmos.bbox().right, "tie is shorter than the NMOS row"
    assert tie.top < nmos.bbox().bottom


def test_substrate_ties_finds_none_without_psd(built):
    core, vss = core_vss(built)
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    copy = layout.create_cell("copy")
    copy.copy_tree(core)
    copy.shapes(layout.layer(*tech.layer("pSD"))).clear()
    assert substrate_ties(copy, vss).is_empty()


def test_substrate_ties_fails_off_the_rail(built):
    core, vss = core_vss(built)
    with pytest.raises(AssertionError, match="no Metal1"):
        substrate_ties(core, kdb.Point(vss.x, core.bbox().bottom - 1000))
