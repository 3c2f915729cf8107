import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from ancil import tech
from ancil.core import FieldError
from ancil.examples import DIFF_PAIR
from ancil.primitives import DiffPair, Ringed
from ancil.primitives.diff_pair import split_row

ROOT = Path(__file__).resolve().parent.parent
GOOD = dict(name="dp", kind="pmos", w=16.0, l=0.5, fingers=8)
DEVICE = re.compile(
    r"^(XM\w+) (\S+) (\S+) (\S+) (\S+) (sg13_lv_[np]mos) w=([0-9.]+)u l=([0-9.]+)u ng=(\d+)$")


def make(**changes):
    return DiffPair(**{**GOOD, **changes})


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("XM"):
            match = DEVICE.match(line)
            assert match, f"unparsed device line: {line}"
            name, drain, gate, source, bulk, model, w, l, ng = match.groups()
            found[name] = dict(pins=(drain, gate, source, bulk), model=model, w=float(w), l=float(l), ng=int(ng))
    return found


# GDS PROBES
def probe_gates(layout, top):
    """Every gate of a drawn cell, left to right: (left, right, gate net, left net, right net) in dbu.

    Nets are traced through diffusion, contacts, Metal1, Via1 and Metal2 to the labels in the top cell.
    A gate without a labelled net on every terminal fails.
    """
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))

    def make_layer(name):
        index = layout.find_layer(*tech.layer(name))
        assert index is not None, f"no {name} layer in the layout"
        return l2n.make_layer(index, name)

    activ, poly, cont, metal1, via1, metal2 = (
        make_layer(name) for name in ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2"))
    texts = []
    for metal in ("Metal1", "Metal2"):
        index = layout.find_layer(*tech.label_layer(metal))
        texts.append(l2n.make_text_layer(index if index is not None else layout.layer(), f"{metal}_text"))
    diffusion = activ - poly
    l2n.register(diffusion, "diffusion")
    for layer in (diffusion, poly, metal1, metal2):
        l2n.connect(layer)
    for lower, upper in ((diffusion, cont), (poly, cont), (cont, metal1), (metal1, via1), (via1, metal2),
                         (metal1, texts[0]), (metal2, texts[1])):
        l2n.connect(lower, upper)
    l2n.extract_netlist()

    found = []
    for polygon in (activ & poly).merged().each():
        b = polygon.bbox()
        y = (b.top + b.bottom) // 2
        nets = []
        for region, x in ((poly, b.center().x), (diffusion, b.left - 10), (diffusion, b.right + 10)):
            net = l2n.probe_net(region, kdb.Point(x, y))
            assert net is not None and net.name, f"gate at x = {b.left} dbu has an unlabelled terminal"
            nets.append(net.name)
        found.append((b.left, b.right, *nets))
    assert found, f"no gate in cell {top.name}"
    return sorted(found)


def centroid(gates):
    return sum(left + right for left, right, *_ in gates) / (2 * len(gates))


def labels(cell):
    layout = cell.layout()
    found = {}
    for metal in tech.METALS:
        index = layout.find_layer(*tech.label_layer(metal))
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text.string, []).append(metal)
    return found


def drawn(primitive):
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    top = Ringed(name=primitive.name + "_ringed", content=primitive).draw(layout)
    return layout, top


def bare_cell(name, *boxes):
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell(name)
    for layer in ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2"):
        layout.layer(*tech.layer(layer))
    for layer, shape in boxes:
        cell.shapes(layout.layer(*tech.layer(layer))).insert(shape)
    return layout, cell


def test_probe_fails_on_a_cell_without_gates():
    layout, cell = bare_cell("empty", ("Activ", kdb.Box(0, 0, 1000, 1000)), ("GatPoly", kdb.Box(2000, 0, 2500, 1000)))
    with pytest.raises(AssertionError, match="no gate"):
        probe_gates(layout, cell)


def test_probe_fails_on_an_unlabelled_gate():
    layout, cell = bare_cell("bare", ("Activ", kdb.Box(0, 0, 2000, 1000)), ("GatPoly", kdb.Box(800, -200, 1300, 1200)))
    with pytest.raises(AssertionError, match="unlabelled"):
        probe_gates(layout, cell)


def test_probe_fails_on_a_missing_layer():
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell("no_layers")
    cell.shapes(layout.layer(*tech.layer("Activ"))).insert(kdb.Box(0, 0, 2000, 1000))
    with pytest.raises(AssertionError, match="no GatPoly layer"):
        probe_gates(layout, cell)


# VALIDATION
@pytest.mark.parametrize("changes, field", [
    (dict(fingers=3), "fingers"),
    (dict(fingers=7), "fingers"),
    (dict(fingers=1), "fingers"),
    (dict(fingers=0), "fingers"),
    (dict(fingers=8.0), "fingers"),
    (dict(fingers=True), "fingers"),
    (dict(dummies=0), "dummies"),
    (dict(kind="cmos"), "kind"),
    (dict(kind="PMOS"), "kind"),
    (dict(kind=None), "kind"),
    (dict(common="drain"), "common"),
    (dict(common=None), "common"),
    (dict(w=-16.0), "w"),
    (dict(w=0.0), "w"),
    (dict(w="16u"), "w"),
    (dict(w=float("nan")), "w"),
    (dict(w=16.001), "w"),
    (dict(w=1.005, fingers=2), "w"),
    (dict(w=0.59, fingers=2), "w"),
    (dict(l=-0.5), "l"),
    (dict(l=0.125), "l"),
    (dict(l=0.1325), "l"),
    (dict(kit="nokit"), "kit"),
    (dict(name="DiffPair"), "name"),
])
def test_refused_naming_the_field(changes, field):
    with pytest.raises(FieldError) as caught:
        make(**changes)
    assert caught.value.field == field
    assert str(caught.value).startswith(f"DiffPair.{field}:")


@pytest.mark.parametrize("changes", [
    dict(fingers=2),
    dict(w=0.6, fingers=2),
    dict(l=0.13),
    dict(dummies=1),
    dict(kind="nmos", common="gate"),
    dict(w=60.0, l=0.35, fingers=12),
])
def test_accepted_at_the_limit(changes):
    make(**changes)


def test_is_frozen():
    pair = make()
    with pytest.raises(AttributeError):
        pair.w = 20.0


# PORTS AND SCHEMATIC
def test_ports_order():
    assert make().ports == ("DA", "DB", "GA", "GB", "S", "VDD", "VSS")
    assert make(common="gate").ports == ("DA", "DB", "SA", "SB", "G", "VDD", "VSS")
    assert make(kind="nmos").ports == ("DA", "DB", "GA", "GB", "S", "VSS")
    assert make(kind="nmos", common="gate").ports == ("DA", "DB", "SA", "SB", "G", "VSS")
    assert DIFF_PAIR.ports == make().ports


@pytest.mark.parametrize("kind, bulk", [("pmos", "VDD"), ("nmos", "VSS")])
def test_spice_input_pair(kind, bulk):
    text = make(kind=kind).spice()
    assert text.splitlines()[0] == f".subckt dp {' '.join(make(kind=kind).ports)}"
    assert text.splitlines()[-1] == ".ends dp"
    found = devices(text)
    assert sorted(found) == ["XMA", "XMB", "XMD_L", "XMD_R"]
    assert found["XMA"]["pins"] == ("DA", "GA", "S", bulk)
    assert found["XMB"]["pins"] == ("DB", "GB", "S", bulk)
    for name in ("XMA", "XMB"):
        assert (found[name]["model"], found[name]["w"], found[name]["l"], found[name]["ng"]) == \
            (f"sg13_lv_{kind}", 16.0, 0.5, 8)


def test_spice_cascode_pair():
    found = devices(make(common="gate").spice())
    assert found["XMA"]["pins"] == ("DA", "G", "SA", "VDD")
    assert found["XMB"]["pins"] == ("DB", "G", "SB", "VDD")


def test_spice_dummies_shorted_to_their_supply():
    found = devices(make(kind="nmos", w=12.0, fingers=4, dummies=2).spice())
    for name in ("XMD_L", "XMD_R"):
        assert found[name]["pins"] == ("VSS",) * 4
        assert (found[name]["w"], found[name]["ng"]) == (6.0, 2)


def test_ringed_spice_instantiates_the_core():
    text = DIFF_PAIR.spice()
    assert ".subckt diff_pair_core DA DB GA GB S VDD VSS" in text
    assert "Xdiff_pair_core DA DB GA GB S VDD VSS diff_pair_core" in text
    assert len(devices(text)) == 4


# ORDER AND ISLANDS
def test_order_is_abba():
    assert make(fingers=2).order() == ("A", "B", "B", "A")
    assert make(w=12.0, fingers=6).order() == ("A", "B", "B", "A") * 3


def test_source_mode_is_one_island_sharing_the_source():
    islands = make().row().islands
    assert len(islands) == 1
    assert islands[0].columns == ("DA", "S", "DB", "S") * 4 + ("DA",)


def test_gate_mode_cuts_at_every_device_boundary():
    islands = make(common="gate").row().islands
    assert [island.devices for island in islands] == \
        [("A",)] + [("B", "B"), ("A", "A")] * 3 + [("B", "B"), ("A",)]
    assert islands[0].columns == ("SA", "DA")
    assert islands[-1].columns == ("DA", "SA")
    assert all(island.columns[1] in ("DA", "DB") for island in islands[1:-1])


@pytest.mark.parametrize("devices, islands", [
    (("A", "A"), [("S", "D", "S")]),
    (("A", "B"), [("D", "S", "D")]),
    (("B", "A"), [("D", "S", "D")]),
    (("A", "B", "A"), [("S", "D"), ("S", "D"), ("D", "S")]),
])
def test_split_row_prefers_fewest_islands_then_fewest_drains(devices, islands):
    drain = {"A": "D", "B": "D"} if len(set(devices)) == 1 else {"A": "DA", "B": "DB"}
    found = split_row(devices, drain, {"A": "S", "B": "S"}, {"A": "G", "B": "G"})
    assert [tuple(net[0] for net in island.columns) for island in found] == islands


# LAYOUT
@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("diff_pair")
    assert shutil.which("klayout"), "klayout is not on PATH"
    environment = dict(os.environ, KLAYOUT_PATH=str(tech.klayout_path()))
    run = subprocess.run(
        ["klayout", "-zz", "-r", "ancil/build.py", "-rd", f"out={out}", "-rd", "cells=diff_pair"],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    assert "built diff_pair" in run.stdout, run.stdout + run.stderr
    layout = kdb.Layout()
    layout.read(str(out / "gds" / "diff_pair.gds"))
    return layout


def check_pair(gates, pair):
    supply = "VDD" if pair.kind == "pmos" else "VSS"
    dummies = [gate for gate in gates if gate[2] == supply]
    assert len(dummies) == 2 * pair.dummies
    assert all(gate[3:] == (supply, supply) for gate in dummies)
    active = [gate for gate in gates if gate[2] != supply]
    if pair.common == "source":
        order = [{"GA": "A", "GB": "B"}[gate[2]] for gate in active]
        for gate, name in zip(active, order):
            assert set(gate[3:]) == {f"D{name}", "S"}
    else:
        order = [gate[3][-1] for gate in active]
        for gate, name in zip(active, order):
            assert gate[2] == "G"
            assert set(gate[3:]) == {f"D{name}", f"S{name}"}
    assert "".join(order) == "ABBA" * (pair.fingers // 2)
    a = [gate for gate, name in zip(active, order) if name == "A"]
    b = [gate for gate, name in zip(active, order) if name == "B"]
    assert len(a) == len(b) == pair.fingers
    assert abs(centroid(a) - centroid(b)) < tech.GRID / tech.DBU


def test_example_is_abba_with_equal_centroids(built):
    check_pair(probe_gates(built, built.cell("diff_pair")), DIFF_PAIR.content)


@pytest.mark.parametrize("changes", [
    dict(common="gate"),
    dict(kind="nmos", w=8.0, l=0.13, fingers=4),
    dict(kind="nmos", w=0.6, l=0.13, fingers=2, common="gate"),
    dict(w=60.0, l=0.35, fingers=12),
    dict(w=60.0, l=0.35, fingers=12, common="gate"),
    dict(kind="nmos", w=1.2, l=0.135, fingers=2, dummies=2),
])
def test_variants_are_abba_with_equal_centroids(changes):
    pair = make(**changes)
    layout, top = drawn(pair)
    check_pair(probe_gates(layout, top), pair)


def test_check_pair_catches_a_swapped_finger():
    layout, top = drawn(make(fingers=4))
    gates = probe_gates(layout, top)
    first = next(k for k, gate in enumerate(gates) if gate[2] == "GA")
    swapped = list(gates)
    swapped[first] = swapped[first][:2] + ("GB", "DB", "S")
    with pytest.raises(AssertionError):
        check_pair(swapped, make(fingers=4))


def test_gate_widths_and_lengths(built):
    core = built.cell("diff_pair_core")
    gates = kdb.Region(core.begin_shapes_rec(built.layer(*tech.layer("GatPoly")))) \
        & kdb.Region(core.begin_shapes_rec(built.layer(*tech.layer("Activ"))))
    sizes = {(polygon.bbox().width(), polygon.bbox().height()) for polygon in gates.each()}
    assert sizes == {(500, 2000)}
    assert gates.count() == 18


def test_ports_labelled_on_their_metal(built):
    found = labels(built.cell("diff_pair"))
    assert set(found) == set(DIFF_PAIR.ports)
    for port in ("DA", "DB", "GA", "GB", "S"):
        assert found[port] == ["Metal2"], port
    for port in ("VDD", "VSS"):
        assert found[port] == ["Metal1"], port


def test_nmos_cell_has_no_vdd_label():
    layout, top = drawn(make(kind="nmos"))
    found = labels(top)
    assert set(found) == {"DA", "DB", "GA", "GB", "S", "VSS"}
    assert layout.find_layer(*tech.layer("NWell")) is None or \
        kdb.Region(top.begin_shapes_rec(layout.find_layer(*tech.layer("NWell")))).is_empty()


def test_lef_pins_in_port_order(built):
    from ancil.lef import write_lef
    text = write_lef(built.cell("diff_pair"), DIFF_PAIR.ports)
    assert re.findall(r"^  PIN (\S+)$", text, re.M) == list(DIFF_PAIR.ports)
