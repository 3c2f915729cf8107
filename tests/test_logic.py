from pathlib import Path

import klayout.db as kdb
import pytest

import kit
from ancil import route, tech
from ancil.core import FieldError
from ancil.examples import DFF, INVERTER, NAND2, NOR2
from ancil.primitives import Dff, Inverter, Nand2, Nor2
from ancil.primitives.logic import RAIL, Column, Island, PlanError, Poly, draw_plan
from ancil.route import Part
from test_diff_pair import devices
from test_switch_pair import labels

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "logic"
timing = kit.load_script("logic_timing", ROOT / "scripts" / "logic_timing.py")

GATES = (Inverter, Nand2, Nor2, Dff)
GOOD = dict(w_n=0.6, w_p=1.2, l=0.13, fingers=2)


def make(kind, **changes):
    return kind(**{"name": "gate", **GOOD, **changes})


def new_layout():
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    return layout


def um(value):
    return round(value * tech.DBU, 3)


# VALIDATION
@pytest.mark.parametrize("kind", GATES, ids=lambda kind: kind.__name__)
@pytest.mark.parametrize("changes, field", [
    (dict(fingers=0), "fingers"),
    (dict(fingers=2.0), "fingers"),
    (dict(fingers=1.5), "fingers"),
    (dict(w_n=0.295, fingers=1), "w_n"),
    (dict(w_p=0.59, fingers=2), "w_p"),
    (dict(l=0.125), "l"),
    (dict(kit="nokit"), "kit"),
])
def test_refused_naming_the_field(kind, changes, field):
    with pytest.raises(FieldError) as caught:
        make(kind, **changes)
    assert caught.value.field == field
    assert str(caught.value).startswith(f"{kind.__name__}.{field}:")


@pytest.mark.parametrize("kind", GATES, ids=lambda kind: kind.__name__)
@pytest.mark.parametrize("changes", [dict(w_n=0.3, fingers=1), dict(w_p=0.6, fingers=2), dict(l=0.13)])
def test_accepted_at_the_limit(kind, changes):
    make(kind, **changes)


# NETLISTS
def test_inverter_netlist():
    found = devices(make(Inverter, fingers=3, w_n=0.9, w_p=1.8).spice())
    assert found["XMN"]["pins"] == ("Y", "A", "VSS", "VSS")
    assert found["XMP"]["pins"] == ("Y", "A", "VDD", "VDD")
    assert (found["XMN"]["w"], found["XMN"]["ng"], found["XMP"]["w"], found["XMP"]["ng"]) == (0.9, 3, 1.8, 3)


def test_nand2_has_its_nmos_in_series():
    found = devices(make(Nand2).spice())
    assert len(found) == 4
    assert found["XMNA"]["pins"][:3] == ("Y", "A", "X")
    assert found["XMNB"]["pins"][:3] == ("X", "B", "VSS")
    assert {found["XMPA"]["pins"][:3], found["XMPB"]["pins"][:3]} == {("Y", "A", "VDD"), ("Y", "B", "VDD")}


def test_nor2_has_its_pmos_in_series():
    found = devices(make(Nor2).spice())
    assert len(found) == 4
    assert found["XMPA"]["pins"][:3] == ("Y", "A", "X")
    assert found["XMPB"]["pins"][:3] == ("X", "B", "VDD")
    assert {found["XMNA"]["pins"][:3], found["XMNB"]["pins"][:3]} == {("Y", "A", "VSS"), ("Y", "B", "VSS")}


def test_dff_netlist():
    dff = make(Dff, fingers=2)
    text = dff.spice()
    assert text.splitlines()[0] == ".subckt gate D CK R Q QB VDD VSS"
    found = devices(text)
    assert len(found) == 26
    models = [device["model"] for device in found.values()]
    assert models.count("sg13_lv_nmos") == models.count("sg13_lv_pmos") == 13
    drivers = {"XMN11", "XMP11", "XMN13", "XMP13"}
    assert {name for name, device in found.items() if device["ng"] == 2} == drivers
    assert found["XMN13"]["pins"] == ("Q", "QB", "VSS", "VSS")
    # reset: both NOR2 stacks pulled down by R, their pull-ups opened by R
    assert found["XMN5"]["pins"][1] == found["XMN10"]["pins"][1] == "R"
    assert found["XMP4"]["pins"][1:3] == ("R", "VDD") and found["XMP9"]["pins"][1:3] == ("R", "VDD")
    # master: M2 inverts M1, the reset NOR2 drives the feedback node
    assert found["XMN4"]["pins"][:3] == ("M2", "M1", "VSS") and found["XMP5"]["pins"][:3] == ("M2", "M1", "VDD")
    assert found["XMN5"]["pins"][0] == found["XMP6"]["pins"][0] == "MF"


def test_function_at_tt(tmp_path):
    models = kit.ngspice_folder() / "models" / "cornerMOSlv.lib"
    dff = make(Dff, fingers=1, w_n=0.5, w_p=1.0)
    nand = make(Nand2, name="nand")
    nor = make(Nor2, name="nor")
    deck = ["logic function at tt", f".lib {models} mos_tt", ".temp 27", dff.spice(), nand.spice(), nor.spice(),
            "vdd vdd 0 1.2",
            "va a 0 pulse(0 1.2 10n 50p 50p 10n 20n)", "vb b 0 pulse(0 1.2 20n 50p 50p 20n 40n)",
            "xn a b yn vdd 0 nand", "xo a b yo vdd 0 nor",
            "vck ck 0 pulse(0 1.2 5n 50p 50p 5n 10n)",
            "vd d 0 pwl(0 0 12n 0 12.05n 1.2 47n 1.2 47.05n 0)",
            "vr r 0 pwl(0 1.2 2n 1.2 2.05n 0 68n 0 68.05n 1.2)",
            "xd d ck r q qb vdd 0 gate",
            ".control", "tran 20p 72n"]
    probes = {"q14": ("q", 14), "q17": ("q", 17), "q49": ("q", 49), "q57": ("q", 57), "q70": ("q", 70),
              "qb70": ("qb", 70), "qb17": ("qb", 17)}
    probes.update({f"{net}{t}": (net, t) for net in ("yn", "yo") for t in (9, 19, 29, 39)})
    for name, (net, t) in probes.items():
        deck.append(f"meas tran {name} find v({net}) at={t}n")
    deck += ["quit", ".endc", ".end"]
    kit.spiceinit(tmp_path)
    (tmp_path / "run.sp").write_text("\n".join(deck) + "\n")
    found = timing.figures(kit.run_ngspice(tmp_path), list(probes))
    high = {name: value > 1.1 for name, value in found.items() if not 0.1 < value < 1.1}
    assert len(high) == len(found), f"mid-rail outputs: {found}"
    assert [high[f"yn{t}"] for t in (9, 19, 29, 39)] == [True, True, True, False]
    assert [high[f"yo{t}"] for t in (9, 19, 29, 39)] == [True, False, False, False]
    # D rose at 12 ns with CK low, is taken at 15 ns, held through CK high from 45 ns when D falls at 47 ns
    assert (high["q14"], high["q17"], high["qb17"], high["q49"], high["q57"]) == (False, True, False, True, False)
    assert (high["q70"], high["qb70"]) == (False, True)


def reset_with_the_clock_high(folder, dff):
    """Q and QB of two flip-flops, D low and D high, with R released twice while CK is high."""
    models = kit.ngspice_folder() / "models" / "cornerMOSlv.lib"
    deck = ["dff reset released with the clock high", f".lib {models} mos_tt", ".temp 27", dff.spice(),
            "vdd vdd 0 1.2", "vhigh dhigh 0 1.2",
            "vck ck 0 pulse(0 1.2 5n 50p 50p 5n 10n)",
            "vr r 0 pwl(0 1.2 7n 1.2 7.05n 0 26n 0 26.05n 1.2 28n 1.2 28.05n 0)",
            f"xlow 0 ck r qlow qblow vdd 0 {dff.name}", f"xhigh dhigh ck r qhigh qbhigh vdd 0 {dff.name}",
            ".control", "tran 20p 37n"]
    probes = {f"{net}{t}": (net, t) for net in ("qlow", "qblow", "qhigh", "qbhigh") for t in (6, 9, 14, 17, 27, 29, 34, 36)}
    for name, (net, t) in probes.items():
        deck.append(f"meas tran {name} find v({net}) at={t}n")
    deck += ["quit", ".endc", ".end"]
    kit.spiceinit(folder)
    (folder / "run.sp").write_text("\n".join(deck) + "\n")
    found = timing.figures(kit.run_ngspice(folder), list(probes))
    high = {name: value > 1.1 for name, value in found.items() if not 0.1 < value < 1.1}
    assert len(high) == len(found), f"mid-rail outputs: {found}"
    return high


def test_reset_released_with_the_clock_high(tmp_path):
    high = reset_with_the_clock_high(tmp_path, make(Dff, fingers=1, w_n=0.5, w_p=1.0))
    # R falls at 7 ns and 28 ns, each time 2 ns into a CK high phase; D is taken again at 15 ns and 35 ns
    for t in (6, 9, 14, 27, 29, 34):
        assert (high[f"qlow{t}"], high[f"qblow{t}"], high[f"qhigh{t}"], high[f"qbhigh{t}"]) == (False, True, False, True), t
    for t in (17, 36):
        assert (high[f"qlow{t}"], high[f"qblow{t}"], high[f"qhigh{t}"], high[f"qbhigh{t}"]) == (False, True, True, False), t


# DRAWN CELLS
@pytest.fixture(scope="module")
def layout():
    return new_layout()


@pytest.fixture(scope="module")
def drawn(layout):
    return {example.name: example.content.draw(layout) for example in (INVERTER, NAND2, NOR2, DFF)}


def metal_box(cell, metal, point):
    return route.shape_under(cell, metal, point)


@pytest.mark.parametrize("example", (INVERTER, NAND2, NOR2, DFF), ids=lambda example: example.name)
def test_ports_labelled(drawn, example):
    cell = drawn[example.name]
    found = labels(cell)
    assert set(found) == set(example.content.ports)
    width = cell.bbox().width()
    for port, (metal, point) in found.items():
        assert metal == ("Metal1" if port in ("VDD", "VSS") else "Metal2"), port
        under = metal_box(cell, metal, point)
        assert (under.left, under.right) == (cell.bbox().left, cell.bbox().right), f"{port} is not full width"
        assert under.width() == width


def test_rails_at_the_common_height(layout, drawn):
    same = [Inverter(name="a", w_n=0.5, w_p=1.0), Nand2(name="b", w_n=0.5, w_p=1.0),
            Nor2(name="c", w_n=1.0, w_p=2.0, fingers=2)]
    cells = [gate.draw(layout) for gate in same] + list(drawn.values())
    for cell in cells:
        rail = metal_box(cell, "Metal1", labels(cell)["VSS"][1])
        assert (rail.bottom - cell.bbox().bottom, rail.height()) == (0, tech.dbu(RAIL)), cell.name
    tops = {(cell.bbox().height(), labels(cell)["VDD"][1].y) for cell in cells[:3]}
    assert len(tops) == 1


@pytest.mark.parametrize("gate, gates", [
    (Inverter(name="i", w_n=0.9, w_p=1.8, fingers=3), 6),
    (Nand2(name="n", w_n=1.2, w_p=1.2, fingers=2), 8),
    (Nor2(name="o", w_n=0.9, w_p=3.6, fingers=3), 12),
    (Dff(name="d", w_n=0.6, w_p=1.2, fingers=2, l=0.2), 30),
], ids=lambda value: getattr(value, "name", value))
def test_fingers_drawn(layout, gate, gates):
    cell = gate.draw(layout)
    region = lambda name: kdb.Region(cell.begin_shapes_rec(layout.layer(*tech.layer(name))))
    channels = (region("GatPoly") & region("Activ")).merged()
    assert channels.count() == gates
    assert {um(polygon.bbox().width()) for polygon in channels.each()} == {gate.l}


def test_route_builds_a_mixed_tier(tmp_path):
    inverter = Inverter(name="t_inv", w_n=0.5, w_p=1.0)
    nand = Nand2(name="t_nand", w_n=0.5, w_p=1.0)
    nor = Nor2(name="t_nor", w_n=1.0, w_p=2.0, fingers=2)
    dff = Dff(name="t_dff", w_n=0.5, w_p=1.0)
    tiers = [
        [Part("u1", inverter.draw, {"A": "IN", "Y": "N1"}),
         Part("u2", nand.draw, {"A": "N1", "B": "EN", "Y": "N2"}),
         Part("u3", nor.draw, {"A": "N2", "B": "RST", "Y": "N3"}),
         Part("u4", dff.draw, {"D": "N3", "CK": "CLK", "R": "RST", "Q": "OUT", "QB": "OUTB"})],
    ]
    ports = ["IN", "EN", "RST", "CLK", "OUT", "OUTB", "VDD", "VSS"]
    width, height = route.build("t_logic", tiers, ports, tmp_path, "# test\n")
    assert width > 0 and height > 0
    layout = kdb.Layout()
    layout.read(str(tmp_path / "gds" / "t_logic.gds"))
    found = labels(layout.cell("t_logic"))
    assert set(found) == set(ports)
    assert {metal for port, (metal, _) in found.items() if port != "VSS"} == {"Metal3"}
    assert (tmp_path / "lef" / "t_logic.lef").read_text().count("  PIN ") == len(ports)


# PLANS THAT CANNOT BE WIRED
def plan(items, rows, n_width=0.5, p_width=1.0):
    layout = new_layout()
    cell = layout.create_cell("plan")
    return draw_plan(cell, 0.13, [Island(n_width, p_width, items)], rows, ("A", "Y"), 2, 2)


INVERTER_ITEMS = (Column("VSS", "VDD"), Poly("A", "A"), Column("Y", "Y"))


def test_plan_draws_an_inverter():
    width, frame = plan(INVERTER_ITEMS, {"A": ("m0",), "Y": ("n",)})
    assert width > 0 and frame.rows["m0"] < frame.rows["m1"] < frame.p0


def test_plan_refuses_a_gate_on_a_diffusion_row():
    with pytest.raises(PlanError, match="net A"):
        plan(INVERTER_ITEMS, {"A": ("n",), "Y": ("n",)})


def test_plan_refuses_two_nets_on_one_row():
    with pytest.raises(PlanError, match="row m0"):
        plan(INVERTER_ITEMS, {"A": ("m0",), "Y": ("m0",)})


def test_plan_refuses_pins_no_row_joins():
    items = (Column("VSS", "Y"), Poly("A", "A"), Column("Y", "VDD"))
    with pytest.raises(PlanError, match="net Y"):
        plan(items, {"A": ("m0",), "Y": ("n", "p")})


def test_plan_refuses_a_supply_on_the_wrong_row():
    with pytest.raises(PlanError, match="supply"):
        plan((Column("VDD", "VDD"), Poly("A", "A"), Column("Y", "Y")), {"A": ("m0",), "Y": ("n",)})


def test_frame_takes_the_widest_island_in_either_order():
    wide = Island(1.0, 2.0, INVERTER_ITEMS)
    narrow = Island(0.5, 1.0, INVERTER_ITEMS)
    frames = []
    layout = new_layout()
    for order in ([wide, narrow], [narrow, wide]):
        cell = layout.create_cell("plan")
        frames.append(draw_plan(cell, 0.13, order, {"A": ("m0",), "Y": ("n",)}, ("A", "Y"), 2, 2)[1])
    assert frames[0] == frames[1]
    assert frames[0].p1 - frames[0].p0 == pytest.approx(2.0)


# TIMING SCRIPT
def test_figures_read():
    found = timing.figures((CASES / "good.log").read_text(), ["delay_fall", "delay_rise"])
    assert found == {"delay_fall": 4.1e-11, "delay_rise": 4.3e-11}


@pytest.mark.parametrize("case, message", [("missing", "no figure"), ("garbled", "garbled"), ("twice", "twice"),
                                           ("nan", "nan")])
def test_figures_refuse_a_bad_record(case, message):
    with pytest.raises(timing.TimingError, match=message):
        timing.figures((CASES / f"{case}.log").read_text(), ["delay_fall", "delay_rise"])


def test_timing_against_the_estimate(tmp_path, capsys):
    # Within a factor of 2 above the R C estimate, and not below 0.9 of it, so that a halved or a
    # doubled delay is caught for every figure.
    timing.main(["--out", str(tmp_path), "--views", "schematic"])
    text = capsys.readouterr().out
    names = [f"{gate}_fo4_ratio" for gate in ("inverter", "nand2", "nor2")] + ["dff_ck_q_rise_ratio", "dff_ck_q_fall_ratio"]
    ratios = timing.figures(text, names)
    assert all(0.9 <= ratio <= 2.0 for ratio in ratios.values()), ratios


def test_timing_without_the_extracted_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(timing, "ROOT", tmp_path)
    with pytest.raises(timing.TimingError, match="missing"):
        timing.netlist(INVERTER, "extracted")
