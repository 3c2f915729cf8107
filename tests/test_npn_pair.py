import dataclasses
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from ancil import tech
from ancil.core import FieldError
from ancil.examples import NPN_PAIR
from ancil.primitives import Buried, NpnPair, Ringed
from ancil.primitives.npn_pair import grid, arrangement

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
EMISSION = 1.018        # emission coefficient of the kit's VBIC npn13G2 model
CORE = NPN_PAIR.content.content


# VALIDATION
@pytest.mark.parametrize("changes, field", [
    (dict(n=0), "n"),
    (dict(n=1), "n"),
    (dict(n=3), "n"),
    (dict(n=9), "n"),
    (dict(n=-8), "n"),
    (dict(n=8.0), "n"),
    (dict(n="8"), "n"),
    (dict(n=True), "n"),
    (dict(kit="nokit"), "kit"),
    (dict(name="NpnPair"), "name"),
])
def test_refused_naming_the_field(changes, field):
    with pytest.raises(FieldError) as caught:
        NpnPair(**{"name": "pair", **changes})
    assert caught.value.field == field
    assert str(caught.value).startswith(f"NpnPair.{field}:")


@pytest.mark.parametrize("n", [2, 4, 6, 8, 24])
def test_accepted(n):
    NpnPair(name="pair", n=n)


def test_is_frozen():
    with pytest.raises(dataclasses.FrozenInstanceError):
        CORE.n = 4


# ARRANGEMENT
@pytest.mark.parametrize("n", [2, 4, 6, 8, 10, 12, 14, 24, 48])
def test_units_surround_the_single_device_in_common_centroid(n):
    rows, cols = grid(n)
    roles = arrangement(n)
    assert rows % 2 == 1 and cols % 2 == 1 and rows <= cols <= 3 * rows
    assert sorted(roles) == [(r, c) for r in range(rows) for c in range(cols)]
    assert [site for site, role in roles.items() if role == "1"] == [(rows // 2, cols // 2)]
    units = [site for site, role in roles.items() if role == "N"]
    assert len(units) == n
    assert sum(r for r, _ in units) == n * (rows // 2)
    assert sum(c for _, c in units) == n * (cols // 2)
    for role in ("N", "D"):
        sites = {site for site, value in roles.items() if value == role}
        assert sites == {(rows - 1 - r, cols - 1 - c) for r, c in sites}


@pytest.mark.parametrize("n", [2, 4, 6, 8, 10, 24])
def test_grid_has_the_fewest_sites(n):
    rows, cols = grid(n)
    smaller = [(r, c) for r in range(1, rows + 3, 2) for c in range(r, 3 * r + 1, 2)
               if r * c - 1 >= n and r * c < rows * cols]
    assert smaller == []


def test_units_fill_the_nearest_sites_first():
    roles = arrangement(4)
    assert {site for site, role in roles.items() if role == "N"} == {(0, 1), (1, 0), (1, 2), (2, 1)}
    assert {site for site, role in roles.items() if role == "D"} == {(0, 0), (0, 2), (2, 0), (2, 2)}


# SCHEMATIC
def test_spice_of_the_example():
    lines = CORE.spice().splitlines()
    assert lines[0] == ".subckt npn_pair_core C1 B1 E1 CN BN EN VSS"
    devices = [line for line in lines if line.startswith("XQ")]
    assert devices.count("XQ1 C1 B1 E1 VSS npn13G2 Nx=1") == 1
    assert sum(1 for line in devices if re.fullmatch(r"XQN\d+ CN BN EN VSS npn13G2 Nx=1", line)) == 8
    assert len(devices) == 9


def test_dummies_tie_every_terminal_to_vss():
    devices = [line for line in NpnPair(name="pair", n=4).spice().splitlines() if line.startswith("XQ")]
    dummies = [line for line in devices if line.startswith("XQD")]
    assert len(devices) == 9 and len(dummies) == 4
    assert all(line.split()[1:5] == ["VSS"] * 4 for line in dummies)


def test_example_ports_in_order():
    assert NPN_PAIR.ports == ("C1", "B1", "E1", "CN", "BN", "EN", "VSS", "VDD")
    assert NPN_PAIR.spice().rstrip().endswith(".ends npn_pair")


# LAYOUT
@pytest.fixture(scope="module")
def drawn():
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    top = NPN_PAIR.draw(layout)
    return layout, top


def region(layout, top, name, purpose="drawing"):
    index = layout.find_layer(*tech.layer(name, purpose))
    return kdb.Region() if index is None else kdb.Region(top.begin_shapes_rec(index)).merged()


def test_nine_npn13g2_of_the_kit(drawn):
    layout, top = drawn
    instances = [i for i in layout.cell("npn_pair_core").each_inst() if i.cell.basic_name() == "npn13G2"]
    assert len(instances) == 9
    assert region(layout, top, "EmWind").count() == 9
    assert region(layout, top, "TRANS").count() == 9


def test_emitters_on_a_centred_grid(drawn):
    layout, top = drawn
    centres = sorted((p.bbox().center().x, p.bbox().center().y) for p in region(layout, top, "EmWind").each())
    xs = sorted({x for x, _ in centres})
    ys = sorted({y for _, y in centres})
    assert len(xs) == 3 and len(ys) == 3
    assert xs[1] - xs[0] == xs[2] - xs[1] and ys[1] - ys[0] == ys[2] - ys[1]


def test_ports_labelled_on_their_metal(drawn):
    layout, top = drawn
    found = {}
    for metal in ("Metal1", "Metal4"):
        index = layout.find_layer(*tech.label_layer(metal))
        shapes = top.begin_shapes_rec(index)
        shapes.max_depth = 0
        for item in shapes.each():
            if item.shape().is_text():
                found.setdefault(item.shape().text_string, set()).add(metal)
    for port in ("C1", "B1", "E1", "CN", "BN", "EN"):
        assert found[port] == {"Metal4"}
    assert found["VDD"] == {"Metal1"} and found["VSS"] == {"Metal1"}


def test_buried_ring_keeps_the_npn_rules(drawn):
    layout, top = drawn
    trans = region(layout, top, "TRANS")
    for name in ("NWell", "nBuLay"):
        ring = region(layout, top, name)
        assert not ring.is_empty()
        assert trans.separation_check(ring, tech.dbu(tech.RULES["npnG2.d"])).is_empty(), name


# DELTA-VBE ON THE SCHEMATIC
def dvbe(folder, pair, temp=27):
    """dvbe_mv and hand_mv of benches/dvbe.sp on the schematic of a Ringed NpnPair, typical models."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    bench = (ROOT / "benches" / "dvbe.sp").read_text().splitlines()
    deck = [bench[0], f".lib {models}/cornerHBT.lib hbt_typ", ".param vdd = 1.2", f".temp {temp}",
            pair.spice()] + bench[1:]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "dvbe.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "dvbe.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    figures = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", result.stdout, re.M))
    for name in ("dvbe_mv", "hand_mv"):
        if name not in figures:
            raise RuntimeError(f"no {name} in the ngspice output")
    return float(figures["dvbe_mv"]), float(figures["hand_mv"])


def halved(pair):
    core = pair.content.content
    return dataclasses.replace(pair, content=dataclasses.replace(pair.content,
                                                                 content=dataclasses.replace(core, n=core.n // 2)))


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    folder = tmp_path_factory.mktemp("dvbe")
    return {"n8": dvbe(folder / "n8", NPN_PAIR), "n4": dvbe(folder / "n4", halved(NPN_PAIR))}


def test_dvbe_against_kt_over_q_ln_n(measured):
    # The model's emission coefficient scales kT/q, so the hand value carries it; what is left is
    # the base current and the series resistances at 1 uA.
    dvbe_mv, _ = measured["n8"]
    hand_mv = BOLTZMANN * 300.15 / CHARGE * math.log(8) * 1000
    assert hand_mv == pytest.approx(53.785, abs=0.001)
    assert dvbe_mv / (EMISSION * hand_mv) == pytest.approx(1.0, abs=0.01)


def test_bench_hand_value_is_kt_over_q_ln_8(measured):
    assert measured["n8"][1] == pytest.approx(BOLTZMANN * 300.15 / CHARGE * math.log(8) * 1000, rel=1e-4)


def test_n_halved_moves_dvbe_by_the_ln2_step(measured):
    step_mv = measured["n8"][0] - measured["n4"][0]
    hand_mv = EMISSION * BOLTZMANN * 300.15 / CHARGE * math.log(2) * 1000
    assert step_mv == pytest.approx(hand_mv, rel=0.03)
    assert measured["n4"][0] / measured["n8"][0] == pytest.approx(2 / 3, abs=0.01)


def test_halved_copy_leaves_the_example_alone():
    copy = halved(NPN_PAIR)
    assert copy.content.content.n == 4 and NPN_PAIR.content.content.n == 8
    assert isinstance(copy, Ringed) and isinstance(copy.content, Buried)
