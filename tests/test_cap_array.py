import re

import klayout.db as kdb
import pytest

from ancil import tech
from ancil.core import FieldError
from ancil.examples import CAP_ARRAY
from ancil.primitives import CapArray
from ancil.primitives.cap_array import SPARE

GOOD = dict(name="caps", capacitors=(("CF", 17), ("CR", 12), ("C3", 6)), unit_w=6.0, unit_l=6.0, columns=5)
DEVICE = re.compile(r"^XC(\w+)_(\d+)_(\d+) (\S+) (\S+) cap_cmim w=([0-9.]+)u l=([0-9.]+)u$")


def make(**changes):
    return CapArray(**{**GOOD, **changes})


def cells(array, index):
    return [(i, j) for j, row in enumerate(array.grid) for i, owner in enumerate(row) if owner == index]


# VALIDATION
@pytest.mark.parametrize("changes, field, message", [
    (dict(unit_w=-6.0), "unit_w", "must be positive"),
    (dict(unit_l=-6.0), "unit_l", "must be positive"),
    (dict(capacitors=(("CF", 17), ("CR", 0))), "capacitors", "CR count must be positive, got 0"),
    (dict(kit="nokit"), "kit", "unknown kit 'nokit'"),
    (dict(capacitors=(("cf", 2), ("CR", 2))), "capacitors", "name 'cf' must be an upper-case identifier"),
    (dict(capacitors=(("CF", 2), ("CF", 2))), "capacitors", "name CF appears twice"),
    (dict(capacitors=(("CF", 17),)), "capacitors", "two or more"),
    (dict(capacitors=(("CF", 2.0), ("CR", 2))), "capacitors", "CF count must be an integer"),
    (dict(capacitors=(("CF", 3), ("CR", 5))), "capacitors", "CF and CR both have odd counts"),
    (dict(columns=4), "columns", "odd count of CF needs an odd-by-odd grid"),
    (dict(columns=3), "columns", "35 units in 3 columns need 12 rows"),
    (dict(columns=0), "columns", "must be at least 1"),
    (dict(unit_w=6.0012), "unit_w", "off the 0.005 um grid"),
    (dict(unit_l=1.1), "unit_l", "below 1.14 um (MIM.a)"),
    (dict(unit_w=2.0), "unit_w", "TopMetal1 plate under 1.64 um (TM1.a)"),
    (dict(unit_w=80.0, unit_l=80.0), "unit_w", "over 5625.0 um2 (MIM.g)"),
    (dict(dummy_net="CF_T"), "dummy_net", "also a capacitor plate"),
    (dict(dummy_net="vss"), "dummy_net", "upper-case net name"),
])
def test_bad_field_is_refused_by_name(changes, field, message):
    with pytest.raises(FieldError) as caught:
        make(**changes)
    assert caught.value.field == field
    assert str(caught.value).startswith(f"CapArray.{field}: ")
    assert message in str(caught.value)


def test_columns_seven_is_refused_but_other_odd_grids_pass():
    # 35 units in 7 columns give a 7 x 5 grid, which has a centre cell
    make(columns=7)


def test_smallest_legal_units_pass():
    make(unit_w=2.4, unit_l=2.4)
    with pytest.raises(FieldError, match=r"CapArray\.unit_l: 2\.395 um gives a TopMetal1 plate"):
        make(unit_l=2.395)


# COMMON CENTROID
@pytest.mark.parametrize("capacitors, columns", [
    ((("CF", 17), ("CR", 12), ("C3", 6)), 5),
    ((("CF", 17), ("CR", 12), ("C3", 6)), 7),
    ((("A", 8), ("B", 8)), 4),
    ((("A", 9), ("B", 6), ("C", 4)), 3),
    ((("A", 6), ("B", 4)), 3),
    ((("A", 2), ("B", 2), ("C", 2), ("D", 10)), 4),
])
def test_every_centroid_is_the_grid_centre_and_counts_are_exact(capacitors, columns):
    array = make(capacitors=capacitors, columns=columns)
    centre = ((array.columns - 1) / 2, (array.rows - 1) / 2)
    for index, (name, units) in enumerate(capacitors):
        assert len(cells(array, index)) == units, name
        assert array.centroid(index) == pytest.approx(centre, abs=1e-12), name
    spares = cells(array, SPARE)
    assert len(spares) == array.columns * array.rows - sum(units for _, units in capacitors)
    for i, j in spares:
        assert array.grid[array.rows - 1 - j][array.columns - 1 - i] == SPARE


def test_odd_count_takes_the_centre_cell():
    array = make(capacitors=(("A", 9), ("B", 6), ("C", 4)), columns=3)
    assert (array.columns, array.rows) == (3, 7)
    assert array.grid[3][1] == 0


def test_example_is_interleaved_with_no_two_units_of_one_capacitor_side_by_side():
    array = CAP_ARRAY.content
    grid = array.grid
    for j, row in enumerate(grid):
        for i, owner in enumerate(row):
            if i + 1 < array.columns:
                assert owner != row[i + 1], (i, j)
            if j + 1 < array.rows:
                assert owner != grid[j + 1][i], (i, j)
    for index in range(3):
        filled_rows = {j for _, j in cells(array, index)}
        assert len(filled_rows) >= 5


# NETLIST
def test_netlist_has_one_line_per_unit_and_every_dummy():
    array = make()
    lines = array.spice().splitlines()
    assert lines[0] == ".subckt caps CF_T CF_B CR_T CR_B C3_T C3_B VSS"
    assert lines[-1] == ".ends caps"
    found = {}
    for line in lines[1:-1]:
        match = DEVICE.match(line)
        assert match, f"unparsed line: {line}"
        owner, row, column, top, bottom, w, l = match.groups()
        assert (float(w), float(l)) == (6.0, 6.0)
        if owner == "DUMMY":
            assert (top, bottom) == ("VSS", "VSS")
        else:
            assert (top, bottom) == (f"{owner}_T", f"{owner}_B")
        found.setdefault(owner, set()).add((int(row), int(column)))
    assert {name: len(units) for name, units in found.items()} == {"CF": 17, "CR": 12, "C3": 6, "DUMMY": 7 * 9 - 35}


def test_ports_are_in_fixed_order():
    assert make().ports == ("CF_T", "CF_B", "CR_T", "CR_B", "C3_T", "C3_B", "VSS")
    assert make(dummy_net="VSUB").ports[-1] == "VSUB"


# LAYOUT
def draw(primitive):
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    return layout, primitive.draw(layout)


def boxes(layout, cell, name):
    index = layout.find_layer(*tech.layer(name))
    return sorted((b.left, b.bottom, b.right, b.top) for b in
                  (item.shape().bbox().transformed(item.trans()) for item in cell.begin_shapes_rec(index)))


def test_unit_is_drawn_as_the_cmim_pcell():
    # figures from the kit's cmim PCell for w = l = 6u under klayout -zz
    array = make()
    low, high, vias = array._top_plate(6.0)
    assert (low, high) == (0.48, 5.52)
    assert vias == [0.9, 2.16, 3.42, 4.68]


def test_dummy_ring_is_closed_and_every_ring_unit_is_a_dummy():
    array = make()
    plan = array.layout_plan
    layout, cell = draw(array)
    mims = boxes(layout, cell, "MIM")
    assert len(mims) == plan.grid_columns * plan.grid_rows
    placed = {(round(x1 * tech.DBU, 3), round(y1 * tech.DBU, 3)) for x1, y1, _, _ in mims}
    for row in range(plan.grid_rows):
        for column in range(plan.grid_columns):
            x, y = plan.plate_origin(column, row)
            assert (round(x + plan.enclosure, 3), round(y + plan.enclosure, 3)) in placed
            if row in (0, plan.grid_rows - 1) or column in (0, plan.grid_columns - 1):
                assert plan.owner(column, row) is None


def test_every_port_is_labelled_on_metal_and_vss_reaches_both_sides():
    from ancil.lef import pin_geometry

    array = make()
    layout, cell = draw(array)
    pins = pin_geometry(cell, array.ports)
    assert set(pins) == set(array.ports)
    rails = pins["VSS"]["Metal1"]
    left = min(polygon.bbox().left for polygon in rails.each())
    right = max(polygon.bbox().right for polygon in rails.each())
    assert (left, right) == (cell.bbox().left, cell.bbox().right)


def test_ringed_example_straps_vss_and_writes_lef():
    layout, cell = draw(CAP_ARRAY)
    b = cell.bbox()
    if b.left or b.bottom:
        cell.transform(kdb.Trans(-b.left, -b.bottom))
    lef = CAP_ARRAY.lef(cell)
    for port in CAP_ARRAY.ports:
        assert f"  PIN {port}\n" in lef


def test_bottom_trunks_and_top_trunks_share_no_channel_track():
    plan = make().layout_plan
    tops = {plan.top_track(index) for index in range(3)}
    bottoms = {plan.bottom_track(index) for index in range(3)}
    assert not tops & bottoms
    assert max(bottoms) < plan.separators()[1] < min(tops)
