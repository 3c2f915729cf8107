import importlib.util
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "cap_extract.py"
CASES = ROOT / "tests" / "cases" / "cap_extract"

spec = importlib.util.spec_from_file_location("cap_extract", SCRIPT)
cap_extract = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cap_extract)


def run(capsys, *args):
    code = cap_extract.main([str(arg) for arg in args])
    return code, capsys.readouterr().out.splitlines()


# PASSING NETLISTS
def test_pass_prints_one_line_per_capacitor_and_a_verdict(capsys):
    code, lines = run(capsys, CASES / "pass.spice")
    assert code == 0, lines
    assert lines[0] == ("PASS CF: 17 devices 934.320 fF + wiring 10.200 fF = 944.520 fF, hand value 934.320 fF "
                        "(17 x 54.9600 fF), difference +1.092 % (limit 5 %)")
    assert lines[1].startswith("PASS CR: 12 devices 659.520 fF + wiring 7.200 fF")
    assert lines[2].startswith("PASS C3: 6 devices 329.760 fF + wiring 3.600 fF")
    assert lines[3] == "PASS ratio CF/CR: 1.416667 against 17/12 = 1.416667, error +0.0000 % (limit 0.2 %)"
    assert lines[4] == "cap_extract: PASS, 3 capacitors and the CF/CR ratio"


def test_dummies_and_cross_coupling_are_left_out(capsys):
    text = (CASES / "pass.spice").read_text()
    assert "VSS VSS cap_cmim" in text and "CF_T CR_T" in text
    code, lines = run(capsys, CASES / "pass.spice")
    assert code == 0
    assert "wiring 10.200 fF" in lines[0]


@pytest.mark.parametrize("case, line", [
    ("c3_inside.spice", "difference +4.998 %"),
    ("ratio_inside.spice", "error +0.1969 %"),
])
def test_just_inside_each_limit_passes(capsys, case, line):
    code, lines = run(capsys, CASES / case)
    assert code == 0, lines
    assert any(line in text for text in lines)


# MISSES
def test_capacitor_just_past_five_percent_fails(capsys):
    code, lines = run(capsys, CASES / "c3_over.spice")
    assert code == 1
    assert lines[2].startswith("FAIL C3:") and "difference +5.013 % (limit 5 %)" in lines[2]
    assert lines[0].startswith("PASS CF:") and lines[1].startswith("PASS CR:")
    assert lines[-1] == "cap_extract: FAIL, C3 +5.013 %"


def test_capacitor_missing_a_unit_fails_low(capsys):
    code, lines = run(capsys, CASES / "c3_missing_unit.spice")
    assert code == 1
    assert lines[2].startswith("FAIL C3: 5 devices")
    assert lines[-1] == "cap_extract: FAIL, C3 -15.575 %"


@pytest.mark.parametrize("case, error", [
    ("ratio_cf_high.spice", "+0.2012 %"),
    ("ratio_cr_high.spice", "-0.2006 %"),
])
def test_ratio_just_past_limit_fails_in_both_directions(capsys, case, error):
    code, lines = run(capsys, CASES / case)
    assert code == 1
    assert all(line.startswith("PASS") for line in lines[:3]), lines
    assert lines[3].startswith("FAIL ratio CF/CR: ")
    assert lines[3].endswith(f"against 17/12 = 1.416667, error {error} (limit 0.2 %)")
    assert lines[-1] == f"cap_extract: FAIL, ratio CF/CR {error}"


# UNUSABLE INPUT
@pytest.mark.parametrize("case, message", [
    ("missing.spice", "no extracted netlist at"),
    ("empty.spice", "empty.spice holds no device"),
    ("garbled.spice", "garbled.spice:13: unparsed device line: X11 CF_T CF_B cap_cmim l=6u w="),
    ("no_c3.spice", "C3: no cap_cmim device between C3_T and C3_B"),
    ("reversed.spice", "plates reversed, the top plate must come first"),
])
def test_unusable_netlist_fails(capsys, case, message):
    code, lines = run(capsys, CASES / case)
    assert code == 2
    assert lines[-1].startswith("cap_extract: FAIL, ") and message in lines[-1], lines


def test_resistor_line_is_not_read_as_wiring(tmp_path, capsys):
    netlist = tmp_path / "rc.spice"
    netlist.write_text((CASES / "pass.spice").read_text().replace(".ends", "R1 CF_T CF_T__1 1.2\n.ends"))
    code, lines = run(capsys, netlist)
    assert code == 2
    assert "unparsed device line: R1 CF_T CF_T__1 1.2" in lines[-1]


def test_ratio_names_must_be_capacitors(capsys):
    code, lines = run(capsys, CASES / "pass.spice", "--ratio", "CF/CX")
    assert code == 2
    assert "--ratio CF/CX must name two of CF, CR, C3" in lines[-1]


def test_values_with_suffixes_and_multipliers(tmp_path, capsys):
    netlist = tmp_path / "short.spice"
    netlist.write_text(
        ".subckt cap_array CF_T CF_B CR_T CR_B C3_T C3_B VSS\n"
        "X1 CF_T CF_B cap_cmim w=6u l=6u m=17\n"
        "X2 CR_T CR_B cap_cmim w=6u\n+ l=6u m=12\n"
        "X3 C3_T C3_B cap_cmim w=6u l=6u m=6\n"
        "C1 CF_T CF_B 10.2f\nC2 CR_B CR_T 7.2fF\nC3 C3_T C3_B 0.0036p\n"
        ".ends\n")
    code, lines = run(capsys, netlist)
    assert code == 0, lines
    assert "17 devices 934.320 fF + wiring 10.200 fF" in lines[0]
    assert "12 devices 659.520 fF + wiring 7.200 fF" in lines[1]
    assert "6 devices 329.760 fF + wiring 3.600 fF" in lines[2]


def test_command_line_exit_code(tmp_path):
    result = subprocess.run(["python3", str(SCRIPT), str(CASES / "c3_over.spice")], capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout.splitlines()[-1] == "cap_extract: FAIL, C3 +5.013 %"


# BUILT CELL
# Runs after the views are built (make views). A missing build or tool fails here.
def test_extracted_cap_array():
    assert shutil.which("signoff"), "signoff is not on PATH"
    for view in ("gds", "spice"):
        built = ROOT / "build" / view / f"cap_array.{view}"
        assert built.is_file(), f"{built} is missing: build the views first"
    extract = subprocess.run(["signoff", "extract", "signoff/primitives.toml", "cap_array"],
                             cwd=ROOT, capture_output=True, text=True)
    assert extract.returncode == 0, extract.stdout + extract.stderr
    result = subprocess.run(["python3", str(SCRIPT), "build/extracted/cap_array.spice"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(":")[0] for line in lines] == ["PASS CF", "PASS CR", "PASS C3", "PASS ratio CF/CR", "cap_extract"]
