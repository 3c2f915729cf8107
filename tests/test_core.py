import klayout.db as kdb
import pytest

from ancil import tech
from ancil.core import FieldError, box, label
from ancil.lef import LefError, write_lef
from ancil.primitives import Ringed, SubstrateRing


# FIELD VALIDATION
def test_ring_refuses_negative_width():
    with pytest.raises(FieldError, match=r"SubstrateRing\.width: must be positive"):
        SubstrateRing(name="ring", inner_w=5.0, inner_h=5.0, width=-0.5)


def test_ring_refuses_nokit():
    with pytest.raises(FieldError, match=r"SubstrateRing\.kit: unknown kit 'nokit'"):
        SubstrateRing(name="ring", inner_w=5.0, inner_h=5.0, kit="nokit")


def test_ring_refuses_width_one_grid_step_below_rule():
    narrow = round(tech.RING_MIN_WIDTH - tech.GRID, 3)
    with pytest.raises(FieldError, match=r"SubstrateRing\.width: 0.295 um is below 0.3 um"):
        SubstrateRing(name="ring", inner_w=5.0, inner_h=5.0, width=narrow)
    SubstrateRing(name="ring", inner_w=5.0, inner_h=5.0, width=tech.RING_MIN_WIDTH)


def test_ring_refuses_off_grid_and_non_numbers():
    with pytest.raises(FieldError, match=r"inner_w: 5.0012 um is off the 0.005 um grid"):
        SubstrateRing(name="ring", inner_w=5.0012, inner_h=5.0)
    with pytest.raises(FieldError, match=r"inner_h: must be a number"):
        SubstrateRing(name="ring", inner_w=5.0, inner_h="5")
    with pytest.raises(FieldError, match=r"inner_h: must be a number"):
        SubstrateRing(name="ring", inner_w=5.0, inner_h=float("nan"))


def test_bad_cell_name_is_refused():
    with pytest.raises(FieldError, match=r"SubstrateRing\.name"):
        SubstrateRing(name="Ring-1", inner_w=5.0, inner_h=5.0)


def test_ringed_needs_a_primitive():
    with pytest.raises(FieldError, match=r"Ringed\.content: must be a Primitive"):
        Ringed(name="wrapped", content="cap_array")


# TECHNOLOGY DATA
def test_layers_come_from_the_kit():
    assert tech.layer("Metal1") == (8, 0)
    assert tech.layer("TopMetal1", "text") == (126, 25)
    assert tech.layer("MIM") == (36, 0)


def test_unknown_layer_fails():
    with pytest.raises(tech.KitError, match="Metal9.drawing"):
        tech.layer("Metal9")


def test_kit_lookup(monkeypatch, tmp_path):
    with pytest.raises(tech.KitError, match="unknown kit 'nokit'"):
        tech.kit_dir("nokit")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(tech.KitError, match="PDK_ROOT is not set"):
        tech.kit_dir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(tech.KitError, match="not found under"):
        tech.kit_dir()


def test_snap_rounds_to_grid():
    assert tech.snap(0.3012) == 0.3
    assert tech.snap(0.3038) == 0.305
    assert tech.dbu(1.2345) == 1235


# LEF WRITER
LAYOUTS = []


def _cell_with_pins():
    layout = kdb.Layout()
    LAYOUTS.append(layout)  # a cell dies with its layout
    layout.dbu = tech.DBU
    cell = layout.create_cell("lef_case")
    box(cell, "Metal1", 0, 0, 10, 1)
    box(cell, "Metal2", 2, 2, 3, 8)
    box(cell, "Metal2", 6, 2, 7, 8)
    label(cell, "Metal1", "VSS", 5, 0.5)
    label(cell, "Metal2", "A", 2.5, 5)
    return cell


def test_lef_pins_and_obstruction():
    text = write_lef(_cell_with_pins(), ("A", "VSS"))
    assert "SIZE 10.000 BY 8.000 ;" in text
    assert "PIN A" in text and "USE GROUND ;" in text
    pin_a = text.split("PIN A")[1].split("END A")[0]
    assert "LAYER Metal2 ;" in pin_a and "RECT 2.000 2.000 3.000 8.000 ;" in pin_a
    obs = text.split("  OBS")[1]
    assert "RECT 6.000 2.000 7.000 8.000 ;" in obs
    assert "RECT 2.000 2.000 3.000 8.000" not in obs


def test_lef_fails_on_missing_label():
    with pytest.raises(LefError, match="no label on metal for port.*B"):
        write_lef(_cell_with_pins(), ("A", "B", "VSS"))


def test_lef_fails_on_label_off_metal():
    cell = _cell_with_pins()
    label(cell, "Metal2", "B", 9, 9)
    with pytest.raises(LefError, match="label B on Metal2 lies on no Metal2 shape"):
        write_lef(cell, ("A", "B", "VSS"))


def test_lef_fails_off_origin():
    cell = _cell_with_pins()
    box(cell, "Metal1", -1, -1, 0, 0)
    with pytest.raises(LefError, match="must start at the origin"):
        write_lef(cell, ("A", "VSS"))
