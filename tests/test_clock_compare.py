"""Non-overlap of the schematic against the extracted clockgen: the recorded runs agree, a factor of 2 or a gap
taken from the wrong edge does not."""

import csv
from pathlib import Path

import pytest

import kit

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "clock"
compare = kit.load_script("clock_compare", ROOT / "cells" / "clock" / "compare.py")


def values(name, netlist, row=compare.ROW):
    with open(CASES / name, newline="") as handle:
        return {entry["where"]: float(entry["value"]) for entry in csv.DictReader(handle)
                if entry["row"] == row and entry["netlist"] == netlist}


def write(path, figures, netlist, row=compare.ROW):
    lines = ["row,where,value,unit,netlist"] + [f"{row},{corner},{value},ns,{netlist}" for corner, value in figures.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_recorded_runs_agree():
    schematic = compare.read(CASES / "values_schematic.csv", "schematic")
    extracted = compare.read(CASES / "values_extracted.csv", "layout")
    assert all(within for *_, within in compare.compare(schematic, extracted))


def test_recorded_runs_through_the_command(capsys):
    status = compare.main([str(CASES / "values_schematic.csv"), str(CASES / "values_extracted.csv")])
    assert status == 0
    assert "every corner within" in capsys.readouterr().out


@pytest.mark.parametrize("factor", [2.0, 0.5])
@pytest.mark.parametrize("corner", ["tt", "fast_cold"])
def test_factor_of_two_fails(factor, corner):
    schematic = values("values_schematic.csv", "schematic")
    extracted = values("values_extracted.csv", "layout")
    extracted[corner] *= factor
    result = {row[0]: row[4] for row in compare.compare(schematic, extracted)}
    assert result[corner] is False
    assert all(within for name, within in result.items() if name != corner)


@pytest.mark.parametrize("corner", compare.CORNERS)
def test_gap_from_the_early_edge_fails(corner):
    # the gap read from the early phase's falling edge in place of the late one's grows by the lead
    schematic = values("values_schematic.csv", "schematic")
    extracted = values("values_extracted.csv", "layout")
    lead = values("values_extracted.csv", "layout", row="clock_early_lead")
    extracted[corner] += lead[corner]
    assert {row[0]: row[4] for row in compare.compare(schematic, extracted)}[corner] is False


def test_schematic_and_extracted_swapped_fails():
    schematic = values("values_schematic.csv", "schematic")
    extracted = values("values_extracted.csv", "layout")
    assert not all(within for *_, within in compare.compare(extracted, schematic))


def test_missing_corner_fails(tmp_path):
    figures = values("values_extracted.csv", "layout")
    del figures["slow_cold"]
    with pytest.raises(compare.CompareError, match="slow_cold"):
        compare.read(write(tmp_path / "v.csv", figures, "layout"), "layout")


def test_garbled_value_fails(tmp_path):
    figures = {corner: "nan" if corner == "tt" else "0.5" for corner in compare.CORNERS}
    with pytest.raises(compare.CompareError):
        compare.read(write(tmp_path / "v.csv", figures, "layout"), "layout")
    figures["tt"] = "fast"
    with pytest.raises(compare.CompareError, match="not a number"):
        compare.read(write(tmp_path / "w.csv", figures, "layout"), "layout")


def test_wrong_netlist_fails(tmp_path):
    figures = values("values_schematic.csv", "schematic")
    with pytest.raises(compare.CompareError, match="schematic netlist"):
        compare.read(write(tmp_path / "v.csv", figures, "schematic"), "layout")


def test_missing_file_fails(tmp_path, capsys):
    assert compare.main([str(tmp_path / "none.csv"), str(CASES / "values_extracted.csv")]) == 1
