import dataclasses

import klayout.db as kdb
import pytest

from ancil import tech
from ancil.core import FieldError
from ancil.examples import BURIED_RING
from ancil.primitives import Buried, BuriedRing, CurrentMirror, DiffPair

RING = dict(name="ring", inner_w=10.0, inner_h=10.0)
MIRROR = CurrentMirror(name="mirror", kind="nmos", w=2.0, l=1.0, fingers=1, ratio=(1, 2))


# VALIDATION
@pytest.mark.parametrize("changes, field", [
    (dict(width=0.995), "width"),
    (dict(width=0.0), "width"),
    (dict(width=1.0025), "width"),
    (dict(tap=0.295), "tap"),
    (dict(tap=0.6, width=1.075), "width"),
    (dict(inner_w=1.495), "inner_w"),
    (dict(inner_h=-1.0), "inner_h"),
    (dict(net="V DD"), "net"),
    (dict(net=5), "net"),
    (dict(kit="nokit"), "kit"),
])
def test_ring_refused_naming_the_field(changes, field):
    with pytest.raises(FieldError) as caught:
        BuriedRing(**{**RING, **changes})
    assert caught.value.field == field
    assert str(caught.value).startswith(f"BuriedRing.{field}:")


@pytest.mark.parametrize("changes", [
    dict(width=1.0),
    dict(tap=0.3),
    dict(tap=0.6, width=1.08),
    dict(inner_w=1.5, inner_h=1.5),
])
def test_ring_accepted_at_the_limit(changes):
    BuriedRing(**{**RING, **changes})


@pytest.mark.parametrize("changes, field", [
    (dict(ring_width=0.995), "ring_width"),
    (dict(clearance=0.995), "clearance"),
    (dict(clearance=1.0025), "clearance"),
    (dict(content="mirror"), "content"),
    (dict(kit="nokit"), "kit"),
])
def test_wrapper_refused_naming_the_field(changes, field):
    with pytest.raises(FieldError) as caught:
        Buried(**{"name": "guard", "content": MIRROR, **changes})
    assert caught.value.field == field
    assert str(caught.value).startswith(f"Buried.{field}:")


def test_wrapper_refuses_content_that_has_the_ring_net():
    pmos = DiffPair(name="pair", kind="pmos", w=4.0, l=0.5, fingers=2)
    with pytest.raises(FieldError) as caught:
        Buried(name="guard", content=pmos)
    assert caught.value.field == "net"


def test_wrapper_accepted_at_the_limit():
    Buried(name="guard", content=MIRROR, clearance=1.0, ring_width=1.0)


def test_is_frozen():
    with pytest.raises(dataclasses.FrozenInstanceError):
        BuriedRing(**RING).width = 2.0


# VIEWS
def test_spice_and_ports():
    assert BuriedRing(**RING).ports == ("VDD",)
    assert BURIED_RING.ports == ("D1", "D2", "G", "S", "VSS", "VDD")
    text = BURIED_RING.spice()
    assert ".subckt buried_ring_guard D1 D2 G S VSS VDD" in text
    assert "Xburied_ring_core D1 D2 G S VSS buried_ring_core" in text


def layers_of(cell):
    layout = cell.layout()

    def region(name):
        index = layout.find_layer(*tech.layer(name))
        return kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index)).merged()
    return region


def test_ring_is_nwell_and_nbulay_over_a_contacted_tap():
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    ring = BuriedRing(**RING)
    region = layers_of(ring.draw(layout))
    well, buried, tap, metal = region("NWell"), region("nBuLay"), region("Activ"), region("Metal1")
    assert (well ^ buried).is_empty()
    assert well.count() == 1 and list(well.each())[0].holes() == 1
    outer = well.bbox()
    assert (outer.width() * tech.DBU, outer.height() * tech.DBU) == pytest.approx((13.0, 13.0))
    assert tap.not_(well).is_empty() and (tap ^ metal).is_empty()
    assert well.width_check(tech.dbu(tech.RULES["NBL.a"])).is_empty()
    enclosure = tech.dbu(tech.RULES["NW.e"])
    assert tap.inside_check(well, enclosure).is_empty()
    assert region("pSD").is_empty()
    assert region("Cont").not_(tap).is_empty() and region("Cont").count() > 100


def test_example_keeps_the_mirror_clear_of_the_ring():
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    region = layers_of(BURIED_RING.draw(layout))
    n_plus = region("Activ").not_(region("pSD")).not_(region("NWell"))
    assert not n_plus.is_empty()
    assert n_plus.separation_check(region("nBuLay"), tech.dbu(tech.RULES["NBL.e"])).is_empty()
