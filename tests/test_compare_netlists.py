import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import compare_netlists as compare  # noqa: E402


# FIGURES OF SIGNOFF SIM
def test_figures_read_from_the_bench_line():
    stdout = "ota1_ac tt: dc_gain_db=50.476, loop_ugf=7.0962e+07\nrow ota1_dc_gain, met: 50.47604 dB\n"
    assert compare.figures("ota1_ac", "tt", stdout) == {"dc_gain_db": 50.476, "loop_ugf": 7.0962e7}


@pytest.mark.parametrize("stdout, says", [
    ("", "0 figure lines"),
    ("ota1_ac slow_hot: dc_gain_db=50.4\n", "0 figure lines"),
    ("ota1_ac tt: dc_gain_db=50.4\nota1_ac tt: dc_gain_db=50.5\n", "2 figure lines"),
    ("ota1_ac tt: dc_gain_db=fifty\n", "cannot read"),
    ("ota1_ac tt: dc_gain_db\n", "cannot read"),
    ('ota1_ac tt: ngspice: Too few parameters for subcircuit type "ota1" (instance: xxdut), Simulation '
     "interrupted due to error! and 1 more; see build/signoff/cfg.sim.broken/spec/broken/tt/run.log\n", "cannot read"),
])
def test_garbled_output_fails(stdout, says):
    with pytest.raises(compare.CompareError, match=says):
        compare.figures("ota1_ac", "tt", stdout)


def write_values(path, rows):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"ota1_offset,{w},{v},mV,layout\n" for w, v in rows))
    return path


def test_sample_values(tmp_path):
    path = write_values(tmp_path / "values.csv", [("tt sample 1", "1.5"), ("tt sample 2", "0.25")])
    assert compare.sample_values(path, "tt", 2) == {("ota1_offset", 1): 1.5, ("ota1_offset", 2): 0.25}


@pytest.mark.parametrize("rows, says", [
    ([("tt sample 1", "1.5")], "not 1 to 2"),
    ([("tt sample 1", "1.5"), ("tt", "0.2")], "cannot read the place"),
    ([("tt sample 1", "1.5"), ("tt sample 2", "x")], "cannot read"),
])
def test_bad_sample_values_fail(tmp_path, rows, says):
    with pytest.raises(compare.CompareError, match=says):
        compare.sample_values(write_values(tmp_path / "values.csv", rows), "tt", 2)


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(compare.CompareError):
        compare.sample_values(tmp_path / "none.csv", "tt", 2)


# TOLERANCES
@pytest.mark.parametrize("magic, merged, within", [
    (100.0, 100.49, True),
    (100.0, 100.51, False),          # just past 0.5 %
    (100.51, 100.0, False),          # the same the other way round
    (-100.0, -100.51, False),
    (100.0, 99.51, True),
])
def test_relative_tolerance(magic, merged, within):
    [(name, _, _, difference, ok)] = compare.compare({"x": magic}, {"x": merged}, compare.RELATIVE_PCT)
    assert ok is within and name == "x"


@pytest.mark.parametrize("magic, merged, within", [
    (1.20, 1.29, True),
    (1.20, 1.31, False),             # just past 0.1 mV
    (1.31, 1.20, False),
])
def test_sample_tolerance(magic, merged, within):
    [(_, _, _, _, ok)] = compare.compare({("r", 1): magic}, {("r", 1): merged}, compare.SAMPLE_MV, absolute=True)
    assert ok is within


def test_figure_of_one_netlist_only_fails():
    with pytest.raises(compare.CompareError, match="only one netlist"):
        compare.compare({"a": 1.0, "b": 2.0}, {"a": 1.0}, compare.RELATIVE_PCT)


def test_zero_magic_figure_fails():
    with pytest.raises(compare.CompareError, match="is 0"):
        compare.compare({"a": 0.0}, {"a": 1e-3}, compare.RELATIVE_PCT)


# CONFIGURATIONS
def test_magic_config_drops_the_extracted_key(tmp_path):
    config = tmp_path / "cells.toml"
    config.write_text('[library]\ncells = ["ota1"]\nextracted = "build/merged/{cell}.spice"\n')
    text = compare.magic_config(config, tmp_path / "magic.toml").read_text()
    assert "extracted" not in text and 'cells = ["ota1"]' in text


@pytest.mark.parametrize("body", ['[library]\ncells = ["ota1"]\n',
                                  '[library]\nextracted = "a"\n[[cell]]\nextracted = "b"\n'])
def test_magic_config_needs_one_extracted_key(tmp_path, body):
    config = tmp_path / "cells.toml"
    config.write_text(body)
    with pytest.raises(compare.CompareError, match="exactly one extracted key"):
        compare.magic_config(config, tmp_path / "magic.toml")


def test_benches_take_samples_from_their_rows():
    data = {"bench": [{"name": "ota1_ac"}, {"name": "ota1_offset"}],
            "spec": [{"figure": "ota1_ac.dc_gain_db"}, {"figure": "ota1_offset.offset_mv", "samples": 20}]}
    assert compare.benches(data) == [("ota1_ac", 0), ("ota1_offset", 20)]
    with pytest.raises(compare.CompareError, match="no \\[\\[bench\\]\\]"):
        compare.benches({})


# REPORT
def test_report_lists_each_figure_outside_the_tolerance(tmp_path, monkeypatch):
    for kind in ("magic", "merged"):
        (tmp_path / f"{kind}.spice").write_text(
            "X0 a b c d sg13_lv_nmos w=1u l=1u\nX1 a b c d sg13_lv_nmos w=1u l=1u\n"[: 36 if kind == "merged" else None])
    monkeypatch.setattr(compare, "EXTRACTED", str(tmp_path / "magic.spice"))
    data = {"library": {"cells": ["ota1"], "extracted": str(tmp_path / "merged.spice")},
            "bench": [{"name": "ota1_ac"}, {"name": "ota1_offset"}],
            "spec": [{"figure": "ota1_offset.offset_mv", "samples": 2}]}
    results = {
        "magic": {"ota1_ac": {"figures": {"gain": 50.0, "pm": 75.0}, "cpu": 4.0, "ngspice_cpu": 2.0, "points": 281},
                  "ota1_offset": {"figures": {("r", 1): 1.0, ("r", 2): 2.0}, "cpu": 8.0, "ngspice_cpu": None,
                                  "points": None}},
        "merged": {"ota1_ac": {"figures": {"gain": 50.0, "pm": 75.5}, "cpu": 2.0, "ngspice_cpu": 0.5, "points": 281},
                   "ota1_offset": {"figures": {("r", 1): 1.05, ("r", 2): 2.5}, "cpu": 4.0, "ngspice_cpu": None,
                                   "points": None}}}
    text, misses = compare.report("cells.toml", "tt", results, data)
    assert misses == ["ota1_ac pm", "ota1_offset r sample 2"]
    assert "| ota1 | 2 | 1 |" in text
    assert "| ota1_offset | 2 | 2.5 | 1.5 | 1.775 |" in text
