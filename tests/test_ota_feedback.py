import math

import pytest

from model import design
from sizing import feedback, integrator
from sizing.feedback import FeedbackError

CORNERS = ("tt", "slow_hot", "slow_cold", "fast_hot", "fast_cold")
SIZES = {"ota": {"ota1": {"beta_integrate": 0.2}, "ota2": {"beta_integrate": 0.18}}}


def budget_uv(ota, temp):
    stage = integrator.stages(integrator.read_modulator())[feedback.STAGE_OF[ota]]
    return math.sqrt(integrator.noise_budget_v2(stage, temp)) * 1e6


def csv_text(settling=(0.0, 0.0), sampled=(0.0, 0.0), gain_db=(300.0, 300.0), noise=None, extra=()):
    temps = {name: temp for name, (temp, _, _) in design.corners().items()}
    lines = [",".join(feedback.HEADER)]
    for corner in CORNERS:
        for index, ota in enumerate(("ota1", "ota2")):
            level = budget_uv(ota, temps[corner]) if noise is None else noise[index]
            lines += [f"{ota}_settling,{corner},{settling[index] * 100},%,layout",
                      f"{ota}_sample_settling,{corner},{sampled[index] * 100},%,layout",
                      f"{ota}_dc_gain,{corner},{gain_db[index]},dB,layout",
                      f"{ota}_noise,{corner},{level},uV,layout"]
    lines += list(extra)
    return "\n".join(lines) + "\n"


def run(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return feedback.consequences(feedback.read_values(path), sizes=SIZES)


def test_ideal_otas_leave_the_nominal_notch(tmp_path):
    table = run(tmp_path, csv_text())
    assert table["tt"]["rejection_db"] > 110


def test_noise_at_the_budget_gives_the_model_target(tmp_path):
    # OTA noise equal to the switch kT/C is the model's own assumption: -63.0 dBFS at slow_hot
    table = run(tmp_path, csv_text())
    assert table["slow_hot"]["noise_dbfs"] == pytest.approx(design.NOISE_TARGET_DBFS, abs=0.1)
    assert table["slow_hot"]["excess_x1"] == pytest.approx(1.0)


def test_twice_the_noise_voltage_adds_to_the_floor(tmp_path):
    temps = {name: temp for name, (temp, _, _) in design.corners().items()}
    doubled = (2 * budget_uv("ota1", temps["slow_hot"]), 2 * budget_uv("ota2", temps["slow_hot"]))
    table = run(tmp_path, csv_text(noise=doubled))
    assert table["slow_hot"]["excess_x1"] == pytest.approx(4.0)
    # switch part 1 + OTA part 4 against 1 + 1: 10 log10(5 / 2) more
    assert table["slow_hot"]["noise_dbfs"] == pytest.approx(design.NOISE_TARGET_DBFS + 10 * math.log10(2.5), abs=0.15)


def test_settling_error_in_one_stage_matches_the_branch_study(tmp_path):
    # 0.5 % on every branch into x1 alone gives 54.2 dB (the model's table for a stage error)
    table = run(tmp_path, csv_text(settling=(0.005, 0.0)))
    assert table["tt"]["rejection_db"] == pytest.approx(54.2, abs=0.2)


def test_settling_errors_in_either_order_differ(tmp_path):
    first = run(tmp_path, csv_text(settling=(0.01, 0.0)))["tt"]["rejection_db"]
    second = run(tmp_path, csv_text(settling=(0.0, 0.01)))["tt"]["rejection_db"]
    assert first != pytest.approx(second, abs=0.05)
    assert min(first, second) > 45


def test_equal_errors_cancel(tmp_path):
    alone = run(tmp_path, csv_text(settling=(0.01, 0.0)))["tt"]["rejection_db"]
    both = run(tmp_path, csv_text(settling=(0.01, 0.01)))["tt"]["rejection_db"]
    assert both > alone + 20


def test_sample_error_counts(tmp_path):
    clean = run(tmp_path, csv_text())["tt"]["rejection_db"]
    sampled = run(tmp_path, csv_text(sampled=(0.01, 0.0)))["tt"]["rejection_db"]
    assert sampled < clean - 20


def test_mismatch_samples_are_skipped(tmp_path):
    table = run(tmp_path, csv_text(extra=["ota1_offset,tt sample 3,1.2,mV,layout"]))
    assert "tt" in table


@pytest.mark.parametrize("text, message", [
    ("row,where,value\n", "header"),
    (",".join(feedback.HEADER) + "\nota1_settling,tt,abc,%,layout\n", "not a number"),
    (",".join(feedback.HEADER) + "\nota1_settling,tt,nan,%,layout\n", "not finite"),
    (",".join(feedback.HEADER) + "\nota1_settling,tt,0.1\n", "fields"),
    ("", "header"),
])
def test_garbled_values_fail(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(FeedbackError, match=message):
        feedback.read_values(path)


def test_missing_figure_fails(tmp_path):
    text = "\n".join(line for line in csv_text().splitlines() if not line.startswith("ota2_noise,fast_cold"))
    with pytest.raises(FeedbackError, match="ota2_noise"):
        run(tmp_path, text + "\n")


def test_missing_file_fails(tmp_path):
    with pytest.raises(FeedbackError):
        feedback.read_values(tmp_path / "none.csv")


# DATASHEET TABLES
def datasheet():
    import importlib.util
    from pathlib import Path
    path = Path(__file__).resolve().parent.parent / "cells" / "ota" / "datasheet.py"
    spec = importlib.util.spec_from_file_location("datasheet", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


SPECS = {"ota1_settling": {"name": "ota1_settling", "max": 0.5, "unit": "%"},
         "ota1_dc_gain": {"name": "ota1_dc_gain", "min": 47.8, "unit": "dB"}}


def rows(settling=0.4, gain=48.0, drop=None):
    found = []
    for corner in CORNERS:
        for name, value in (("ota1_settling", settling), ("ota1_dc_gain", gain)):
            if (name, corner) != drop:
                found.append([name, corner, str(value), "", "layout"])
    return found


def test_datasheet_marks_a_miss_just_past_each_limit():
    module = datasheet()
    text = module.table(rows(settling=0.5001, gain=47.7999), SPECS, "ota1")
    assert text.count("(miss)") == 2 * len(CORNERS)
    text = module.table(rows(settling=0.5, gain=47.8), SPECS, "ota1")
    assert "(miss)" not in text


def test_datasheet_missing_corner_fails():
    module = datasheet()
    with pytest.raises(FeedbackError, match="slow_cold"):
        module.table(rows(drop=("ota1_dc_gain", "slow_cold")), SPECS, "ota1")


def test_datasheet_garbled_header_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("a,b\n")
    with pytest.raises(FeedbackError):
        datasheet().read_rows(path)
