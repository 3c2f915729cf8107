"""Switched load, schematic and bench generation of the common-mode reference."""

import copy
import tomllib
from pathlib import Path

import pytest

import kit

from sizing import cmref

ROOT = Path(__file__).resolve().parent.parent


schematic = kit.load_script("cmref_schematic", ROOT / "cells" / "cmref" / "schematic.py")
benches = kit.load_script("cmref_benches", ROOT / "cells" / "cmref" / "benches.py")


def read(path):
    return tomllib.loads((ROOT / path).read_text())


def branch(name, destination, capacitance):
    return {"name": name, "destination": destination, "capacitance_ff": capacitance}


@pytest.fixture
def small():
    modulator = {"loop": {"sample_rate_hz": 32e6},
                 "branch": [branch("a", "x1_I", 100.0), branch("a", "x1_Q", 100.0),
                            branch("b", "x2_I", 30.0), branch("b", "x2_Q", 50.0),
                            branch("y", "adder_I", 1000.0)]}
    ota = {"switch": {"tau_ns": 0.4},
           "ota": {"one": {"stage": "x1", "cmfb_switched_ff": 5.0}, "two": {"stage": "x2", "cmfb_switched_ff": 7.0}}}
    return modulator, ota


# SWITCHED LOAD
def test_load_sums_both_sides_and_every_cmfb(small):
    load = cmref.switched_load(*small)
    assert load["branch_ff"] == 2 * (100 + 100 + 30 + 50)
    assert load["cmfb_ff"] == 2 * 2 * (5 + 7)
    assert load["total_ff"] == 560 + 48
    assert load["switch_ron_ohm"] == pytest.approx(0.4e-9 / (2 * 608e-15), abs=0.01)
    assert load["equivalent_kohm"] == pytest.approx(1 / (32e6 * 608e-15) / 1e3, abs=1e-3)


def test_load_of_the_committed_sizes():
    load = cmref.switched_load(read("sizes/modulator2.toml"), read("sizes/ota.toml"))
    x1 = read("sizes/ota.toml")["ota"]["ota1"]["summing_ff"]
    x2 = read("sizes/ota.toml")["ota"]["ota2"]["summing_ff"]
    assert load["branch_ff"] == pytest.approx(2 * 2 * (x1 + x2), abs=0.05)


def test_load_refuses_a_missing_path(small):
    modulator, ota = small
    modulator["branch"] = [b for b in modulator["branch"] if b["destination"] != "x2_Q"]
    with pytest.raises(cmref.SizingError, match="x2_Q"):
        cmref.switched_load(modulator, ota)


def test_load_refuses_a_stage_without_its_ota(small):
    modulator, ota = small
    del ota["ota"]["two"]
    with pytest.raises(cmref.SizingError, match="x2"):
        cmref.switched_load(modulator, ota)


def test_load_refuses_missing_keys(small):
    modulator, ota = small
    del ota["switch"]
    with pytest.raises(cmref.SizingError, match="switch"):
        cmref.switched_load(modulator, ota)


def test_sizes_file_is_current():
    assert cmref.main(["--check"]) == 0


# SCHEMATIC
def test_schematic_names_every_segment():
    sizes = read("sizes/cmref.toml")
    text = schematic.render(sizes)
    divider = sizes["divider"]
    assert text.count(" rppd ") == 6 * divider["unit_segments"] + 2 * divider["zero_segments"]
    assert "XRU3_1 R2 U3_1 VSS rppd" in text
    assert f"XRU3_{divider['unit_segments']} U3_{divider['unit_segments'] - 1} VSS VSS rppd" in text
    assert "XM2 A REF TAIL" in text and "XM1 DA FB TAIL" in text


def test_schematic_refuses_an_odd_miller_count():
    sizes = copy.deepcopy(read("sizes/cmref.toml"))
    sizes["count"]["miller_units"] = 13
    with pytest.raises(schematic.SchematicError, match="13"):
        schematic.render(sizes)


def test_schematic_refuses_garbled_sizes():
    sizes = copy.deepcopy(read("sizes/cmref.toml"))
    del sizes["device"]["tail"]
    with pytest.raises(schematic.SchematicError, match="tail"):
        schematic.render(sizes)
    sizes = copy.deepcopy(read("sizes/cmref.toml"))
    sizes["divider"]["unit_segments"] = 0
    with pytest.raises(schematic.SchematicError, match="segment"):
        schematic.render(sizes)


# BENCHES AND ROWS
def test_rows_take_their_bounds_from_the_sizes():
    sizes = copy.deepcopy(read("sizes/cmref.toml"))
    sizes["spec"]["error_mv"] = 7.5
    rows = tomllib.loads(benches.rows(sizes))
    dc = next(s for s in rows["spec"] if s["name"] == "cmref_dc_error")
    assert (dc["min"], dc["max"]) == (-7.5, 7.5)
    pd = next(s for s in rows["spec"] if s["name"] == "cmref_pd_current")
    assert pd["max"] == sizes["spec"]["pd_current_ua"] * 1e3
    assert {b["name"] for b in rows["bench"]} == {f"cmref_{b}" for b in benches.BENCHES}


def test_ripple_samples_stay_inside_each_half():
    sizes = read("sizes/cmref.toml")
    values, stop = benches.parameters(sizes)
    period = 1e9 / sizes["load"]["clock_hz"]
    ends = [float(values["flip"]), float(stop)]
    for start, end in zip(values["starts"].split(), ends):
        first = float(start.replace("e-9", ""))
        last = first + (values["cycles"] - 1) * period + float(values["p1_sample"])
        assert first > 0 and last < end


def test_bench_refuses_a_sample_after_the_phase():
    sizes = copy.deepcopy(read("sizes/cmref.toml"))
    sizes["spec"]["sample_ns"] = 15.0
    with pytest.raises(benches.BenchError, match="outside P2"):
        benches.parameters(sizes)


def test_bench_refuses_missing_sizes():
    sizes = copy.deepcopy(read("sizes/cmref.toml"))
    del sizes["load"]["total_ff"]
    with pytest.raises(benches.BenchError, match="total_ff"):
        benches.render("ripple", sizes)


def test_benches_and_rows_are_current():
    assert benches.main(["--check"]) == 0
