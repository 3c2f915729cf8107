import math
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from model import design
from model.studies import rejection_db
from sizing import integrator
from sizing.integrator import SizingError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "ota"


@pytest.fixture(scope="module")
def data():
    return integrator.read_modulator()


@pytest.fixture(scope="module")
def loop(data):
    return integrator.loop_from(data)


# SETTLING
def test_linear_settling_is_tau_log():
    tau = 2e-9
    assert integrator.settling_time(0.1, 1e9, tau, 0.005) == pytest.approx(tau * math.log(200))


def test_slewing_adds_the_ramp():
    tau, slew = 1e-9, 1e8
    step = 1.0
    expected = (step - slew * tau) / slew + tau * math.log(slew * tau / (0.005 * step))
    assert integrator.settling_time(step, slew, tau, 0.005) == pytest.approx(expected)


def test_step_just_past_the_linear_range_is_continuous():
    tau, slew = 1e-9, 1e8
    edge = slew * tau
    below = integrator.settling_time(edge * 0.999, slew, tau)
    above = integrator.settling_time(edge * 1.001, slew, tau)
    assert above > below
    assert above == pytest.approx(below, rel=1e-3)


@pytest.mark.parametrize("args", [(0.0, 1e8, 1e-9), (0.1, 0.0, 1e-9), (0.1, 1e8, -1e-9)])
def test_settling_refuses_non_positive_inputs(args):
    with pytest.raises(SizingError):
        integrator.settling_time(*args)


def test_required_gm_meets_the_window_and_no_less():
    load, beta, slew = 400e-15, 0.2, 80e-6
    gm = integrator.required_gm(0.3, load, beta, slew)
    assert integrator.settling_time(0.3, slew / load, load / (beta * gm)) <= integrator.WINDOW_S
    assert integrator.settling_time(0.3, slew / load, load / (beta * gm * 0.99)) > integrator.WINDOW_S


def test_required_gm_hand_value_without_slewing():
    # a tiny step settles linearly: gm = CL ln(1/e) / (beta T)
    load, beta = 400e-15, 0.2
    gm = integrator.required_gm(1e-4, load, beta, 1e-3)
    assert gm == pytest.approx(load * math.log(1 / integrator.SETTLING_ERROR) / (beta * integrator.WINDOW_S), rel=1e-6)


def test_slewing_alone_over_the_window_fails():
    with pytest.raises(SizingError):
        integrator.required_gm(1.0, 1e-12, 0.2, 50e-6)


# LOADS
def test_phase_loads_hand_values(data):
    stage = integrator.stages(data)["x1"]
    loads = integrator.phase_loads(stage, 100.0, (40.0, 20.0))
    total = stage.ci_ff + stage.summing_ff + integrator.SUMMING_PARASITIC_FF + 100.0
    assert loads["integrate"][0] == pytest.approx(stage.ci_ff / total)
    assert stage.summing_ff == pytest.approx(78 * stage.unit_ff, rel=1e-3)
    assert stage.sampling_ff == pytest.approx(683.16 + 283.26 + 193.24, rel=1e-4)
    expected = 40.0 + integrator.OUTPUT_PARASITIC_FF + stage.ci_ff * (1 - loads["integrate"][0])
    assert loads["integrate"][1] == pytest.approx(expected)


def test_missing_section_fails(tmp_path):
    path = tmp_path / "modulator2.toml"
    path.write_text("[loop]\nk = 1\n")
    with pytest.raises(SizingError):
        integrator.read_modulator(path)


def test_garbled_sizes_fail(tmp_path):
    path = tmp_path / "modulator2.toml"
    path.write_text((CASES / "garbled_modulator.toml").read_text())
    with pytest.raises(tomllib.TOMLDecodeError):
        integrator.read_modulator(path)


# STATIC GAIN
def test_infinite_gain_leaves_the_loop(loop):
    values = integrator.gain_values(loop, {"x1": math.inf, "x2": math.inf}, {"x1": 0.2, "x2": 0.2})
    assert values == {b.label: loop.value(b) for b in loop.branches}


def test_gain_error_matches_charge_conservation(loop):
    # one branch of x1 at A = 100, beta = 0.2: factor 1 / (1 + 1 / 20)
    values = integrator.gain_values(loop, {"x1": 100.0}, {"x1": 0.2})
    branch = next(b for b in loop.branches if b.label == "bf1_I")
    assert values["bf1_I"] == pytest.approx(loop.value(branch) / 1.05)


def test_minimum_gain_is_the_least_that_holds(loop):
    betas = {"x1": 0.2147, "x2": 0.1757}
    gain = integrator.minimum_gain(loop, betas)
    below = gain / 2 ** 0.125

    def holds(a):
        alone = min(rejection_db(loop, integrator.gain_values(loop, {s: a}, betas)) for s in ("x1", "x2"))
        both = rejection_db(loop, integrator.gain_values(loop, {"x1": a, "x2": a}, betas))
        return alone >= integrator.REJECTION_ALONE_DB and both >= integrator.REJECTION_BOTH_DB

    assert holds(gain) and not holds(below)


def test_one_stage_at_the_gain_keeps_the_locked_limit_in_either_order(loop):
    betas = {"x1": 0.2147, "x2": 0.1757}
    gain = integrator.minimum_gain(loop, betas)
    first = rejection_db(loop, integrator.gain_values(loop, {"x1": gain}, betas))
    second = rejection_db(loop, integrator.gain_values(loop, {"x2": gain}, betas))
    assert min(first, second) >= integrator.REJECTION_ALONE_DB
    assert first != second


# NOISE
def test_noise_budget_hand_value(data):
    stage = integrator.stages(data)["x1"]
    kt = integrator.K_BOLTZMANN * (85 + 273.15)
    expected = 4 * kt * stage.summing_ff * 1e-15 / (stage.ci_ff * 1e-15) ** 2 * design.OTA_EXCESS
    assert integrator.noise_budget_v2(stage, 85) == pytest.approx(expected)
    assert math.sqrt(expected) == pytest.approx(401e-6, rel=0.01)


# GENERATED FILES
@pytest.mark.parametrize("command", [
    [sys.executable, "-m", "sizing.ota", "--check"],
    [sys.executable, "cells/ota/benches.py", "--check"],
])
def test_generated_files_are_current(command):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def test_schematic_of_missing_sizes_fails():
    sys.path.insert(0, str(ROOT / "cells" / "ota"))
    import schematic
    sizes = tomllib.loads((ROOT / "sizes" / "ota.toml").read_text())
    del sizes["ota"]["ota1"]["device"]["input"]
    with pytest.raises(schematic.SchematicError):
        schematic.render("ota1", sizes)


def test_schematic_holds_the_unit_counts():
    sys.path.insert(0, str(ROOT / "cells" / "ota"))
    import schematic
    sizes = tomllib.loads((ROOT / "sizes" / "ota.toml").read_text())
    text = schematic.render("ota1", sizes)
    ota = sizes["ota"]["ota1"]
    unit = ota["device"]["pmos_unit"]
    tail = next(line for line in text.splitlines() if line.startswith("XM0 "))
    assert f"w={round(unit['w'] * ota['tail_units'], 3):g}u" in tail
    assert f"ng={unit['ng'] * ota['tail_units']}" in tail
