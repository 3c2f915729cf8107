import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

from tests.cases import ring_cases as cases

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "ring_check.py"

spec = importlib.util.spec_from_file_location("ring_check", SCRIPT)
ring_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ring_check)

TITLE = f"{cases.CELL} (substrate ring to VSS)"
NO_RING = f"FAIL {TITLE}: no closed p+ tap ring encloses the content"


def check(tmp_path, capsys, *entries):
    ring_list = cases.write_list(tmp_path, list(entries))
    code = ring_check.main([str(ring_list), "--root", str(tmp_path)])
    return code, capsys.readouterr().out.splitlines()


def check_case(tmp_path, capsys, name):
    return check(tmp_path, capsys, cases.entry(cases.write_case(name, tmp_path)))


# GOOD RINGS
@pytest.mark.parametrize("name", ["good", "good_label_on_ring", "tied_through_metal2"])
def test_good_ring_passes(tmp_path, capsys, name):
    code, lines = check_case(tmp_path, capsys, name)
    assert code == 0, lines
    assert lines[0].startswith(f"PASS {TITLE}: closed, p+ tap 0.500 um and Metal1 0.500 um")
    assert lines[-1] == "ring_check: PASS, 1 of 1"


def test_ring_exactly_at_rule_passes(tmp_path, capsys):
    code, lines = check_case(tmp_path, capsys, "at_rule")
    assert code == 0, lines
    assert "p+ tap 0.300 um and Metal1 0.300 um" in lines[0]


# GAPS
@pytest.mark.parametrize("name", ["activ_gap", "psd_gap", "nwell_over_ring"])
def test_open_tap_fails(tmp_path, capsys, name):
    code, lines = check_case(tmp_path, capsys, name)
    assert code == 1
    assert lines[0] == f"{NO_RING}: the p+ tap is open (1 piece(s), none closed)"


def test_metal_gap_fails(tmp_path, capsys):
    code, lines = check_case(tmp_path, capsys, "metal_gap")
    assert code == 1
    assert lines[0] == f"FAIL {TITLE}: Metal1 over the p+ tap ring is open or missing"
    assert lines[-1] == "ring_check: FAIL, 1 of 1 failed"


# WIDTH
@pytest.mark.parametrize("name, layer, where", [
    ("activ_narrow_bottom", "p+ tap ring", "(0.030, 0.030;"),
    ("activ_narrow_top", "p+ tap ring", "(0.030, 4.935;"),
    ("metal_narrow_bottom", "Metal1 over the p+ tap ring", "(0.030, 0.030;"),
    ("metal_narrow_top", "Metal1 over the p+ tap ring", "(0.030, 4.935;"),
])
def test_ring_one_grid_step_narrow_fails(tmp_path, capsys, name, layer, where):
    code, lines = check_case(tmp_path, capsys, name)
    assert code == 1
    assert lines[0].startswith(f"FAIL {TITLE}: {layer} is 0.295 um wide at {where}")
    assert lines[0].endswith("below 0.300 um")


@pytest.mark.parametrize("name, layer, where", [
    ("activ_narrower_bottom", "p+ tap ring", "(0.030, 0.030;"),
    ("activ_narrower_top", "p+ tap ring", "(0.030, 4.940;"),
    ("metal_narrower_bottom", "Metal1 over the p+ tap ring", "(0.030, 0.030;"),
    ("metal_narrower_top", "Metal1 over the p+ tap ring", "(0.030, 4.940;"),
])
def test_narrowest_side_is_reported_in_either_order(tmp_path, capsys, name, layer, where):
    code, lines = check_case(tmp_path, capsys, name)
    assert code == 1
    assert lines[0].startswith(f"FAIL {TITLE}: {layer} is 0.290 um wide at {where}")


# SEVERAL LOOPS
@pytest.mark.parametrize("name", ["double_inner_narrow", "double_outer_narrow"])
def test_one_good_ring_of_two_passes_in_either_order(tmp_path, capsys, name):
    code, lines = check_case(tmp_path, capsys, name)
    assert code == 0, lines
    assert "p+ tap 0.300 um" in lines[0]


def test_two_narrow_rings_fail_on_the_inner(tmp_path, capsys):
    code, lines = check_case(tmp_path, capsys, "double_both_narrow")
    assert code == 1
    assert lines[0] == (f"FAIL {TITLE}: p+ tap ring is 0.295 um wide at (0.030, 0.030; 4.630, 0.325) um, "
                        "below 0.300 um (1 other enclosing loop(s) fail too)")


# MISSING RING
def test_missing_ring_fails(tmp_path, capsys):
    code, lines = check_case(tmp_path, capsys, "no_ring")
    assert code == 1
    assert lines[0] == f"{NO_RING}: no p+ tap (Activ in pSD, outside NWell) in the cell"


def test_ring_removed_with_its_cell_and_label_fails(tmp_path, capsys):
    code, lines = check_case(tmp_path, capsys, "ring_and_marks_removed")
    assert code == 1
    assert lines[0].startswith(NO_RING)


def test_ring_without_content_fails(tmp_path, capsys):
    code, lines = check_case(tmp_path, capsys, "ring_only")
    assert code == 1
    assert "nothing inside the ring to guard" in lines[0]


# TIE TO THE NET
@pytest.mark.parametrize("name, reason", [
    ("unlabelled", "ring is not tied to VSS: no VSS label on its metal"),
    ("label_off_ring", "ring is not tied to VSS: no VSS label on its metal"),
    ("wrong_label", "ring is not tied to VSS: no VSS label on its metal (it carries VDD)"),
    ("second_label", "ring's metal also carries label(s) VDD"),
])
def test_untied_ring_fails(tmp_path, capsys, name, reason):
    code, lines = check_case(tmp_path, capsys, name)
    assert code == 1
    assert lines[0] == f"FAIL {TITLE}: {reason}"


def test_ring_without_contacts_fails(tmp_path, capsys):
    code, lines = check_case(tmp_path, capsys, "no_contacts")
    assert code == 1
    assert lines[0] == f"FAIL {TITLE}: no contacts join Metal1 to the p+ tap ring"


def test_ring_tied_to_another_listed_net_fails_the_device_rule(tmp_path, capsys):
    gds = cases.write_case("good", tmp_path)
    code, lines = check(tmp_path, capsys, cases.entry(gds, net="AVSS"))
    assert code == 1
    assert lines[0].startswith(f"FAIL {cases.CELL} (substrate ring to AVSS): ring is not tied to AVSS")
    assert lines[1].startswith(f"PASS {cases.CELL} (substrate ring to VSS, device rule: ")
    assert lines[-1] == "ring_check: FAIL, 1 of 2 failed"


# CONTENT OUTSIDE
@pytest.mark.parametrize("name, layer", [("device_outside", "Activ"), ("metal2_across_ring", "Metal2")])
def test_content_outside_the_ring_fails(tmp_path, capsys, name, layer):
    code, lines = check_case(tmp_path, capsys, name)
    assert code == 1
    assert lines[0].startswith(f"{NO_RING}: {layer} lies outside the largest tap loop")


# DEVICE RULES AND KINDS
def test_npn_without_buried_ring_fails(tmp_path, capsys):
    code, lines = check_case(tmp_path, capsys, "npn_inside")
    assert code == 1
    assert lines[0].startswith(f"PASS {TITLE}")
    assert lines[1] == (f"FAIL {cases.CELL} (buried ring to VDD, device rule: every npn13G2 lies in a buried ring): "
                        "1 npn13G2 device(s) found, and the buried-ring check is not implemented")


def test_buried_kind_is_not_implemented_and_fails(tmp_path, capsys):
    gds = cases.write_case("good", tmp_path)
    code, lines = check(tmp_path, capsys, cases.entry(gds, kind="buried", net="VDD"))
    assert code == 1
    assert lines[0] == (f"FAIL {cases.CELL} (buried ring to VDD): "
                        "kind 'buried' (n-well ring over nBuLay) is not implemented in this check")
    assert lines[1].startswith(f"PASS {cases.CELL} (substrate ring to VSS, device rule: ")


# UNUSABLE GDS
def test_missing_gds_fails(tmp_path, capsys):
    code, lines = check(tmp_path, capsys, cases.entry("nowhere.gds"))
    assert code == 1
    assert lines[0] == f"FAIL {TITLE}: GDS nowhere.gds not found"


def test_unreadable_gds_fails(tmp_path, capsys):
    code, lines = check(tmp_path, capsys, cases.entry(cases.write_garbage(tmp_path).name))
    assert code == 1
    assert lines[0].startswith(f"FAIL {TITLE}: GDS garbage.gds is unreadable: ")


def test_gds_without_cells_fails(tmp_path, capsys):
    code, lines = check(tmp_path, capsys, cases.entry(cases.write_no_cells(tmp_path).name))
    assert code == 1
    assert lines[0] == f"FAIL {TITLE}: GDS no_cells.gds holds no cells"


def test_empty_cell_fails(tmp_path, capsys):
    code, lines = check(tmp_path, capsys, cases.entry(cases.write_case("empty_cell", tmp_path).name))
    assert code == 1
    assert lines[0] == f"FAIL {TITLE}: cell {cases.CELL} in empty_cell.gds is empty"


def test_cell_not_found_fails(tmp_path, capsys):
    code, lines = check(tmp_path, capsys, cases.entry(cases.write_case("good", tmp_path).name, cell="other"))
    assert code == 1
    assert lines[0] == f"FAIL other (substrate ring to VSS): no cell named other in good.gds (top cells: {cases.CELL})"


# RING LIST
def run_list(tmp_path, capsys, text):
    path = tmp_path / "rings.toml"
    if text is not None:
        path.write_text(text)
    code = ring_check.main([str(path), "--root", str(tmp_path)])
    return code, capsys.readouterr().out.strip()


GOOD_ENTRY = '[[ring]]\ncell = "guarded"\ngds = "good.gds"\nkind = "substrate"\nnet = "VSS"\n'


@pytest.mark.parametrize("text, message", [
    (None, "not found"),
    ("", "lists no rings"),
    ("ring = []\n", "lists no rings"),
    ("[[ring]\ncell = \n", "is not valid TOML"),
    ("[ring]\ncell = \"guarded\"\n", "'ring' must be an array of tables"),
    ("cells = [\"guarded\"]\n" + GOOD_ENTRY, "unknown key(s) cells"),
    (GOOD_ENTRY + "width = 0.5\n", "ring 1: unknown key(s) width"),
    (GOOD_ENTRY.replace('net = "VSS"\n', ""), "ring 1: missing key(s) net"),
    (GOOD_ENTRY.replace('"substrate"', '"nwell"'), "ring 1: unknown kind 'nwell'"),
    (GOOD_ENTRY.replace('"VSS"', "0"), "ring 1: net must be a non-empty string, got 0"),
    (GOOD_ENTRY.replace('"guarded"', '""'), "ring 1: cell must be a non-empty string"),
    (GOOD_ENTRY + GOOD_ENTRY, "ring 2: guarded (substrate ring to VSS) is listed twice"),
])
def test_bad_ring_list_fails(tmp_path, capsys, text, message):
    cases.write_case("good", tmp_path)
    code, out = run_list(tmp_path, capsys, text)
    assert code == 2
    assert out.startswith("ring_check: FAIL, ring list ")
    assert message in out


def test_binary_ring_list_fails(tmp_path, capsys):
    (tmp_path / "rings.toml").write_bytes(b"\xff\xfe\x00garbage")
    code = ring_check.main([str(tmp_path / "rings.toml")])
    assert code == 2
    assert "is not valid TOML" in capsys.readouterr().out


def test_good_ring_list_passes(tmp_path, capsys):
    cases.write_case("good", tmp_path)
    code, out = run_list(tmp_path, capsys, GOOD_ENTRY)
    assert code == 0, out


# PROJECT LIST AND COMMAND LINE
def test_primitives_ring_list_names_both_examples():
    listed = ring_check.read_list(ROOT / "signoff" / "rings.toml")
    assert {(r.cell, r.gds, r.kind, r.net) for r in listed} == {
        ("cap_array", "build/gds/cap_array.gds", "substrate", "VSS"),
        ("switch_pair", "build/gds/switch_pair.gds", "substrate", "VSS"),
        ("diff_pair", "build/gds/diff_pair.gds", "substrate", "VSS"),
        ("current_mirror", "build/gds/current_mirror.gds", "substrate", "VSS"),
    }


def test_command_line_exit_codes(tmp_path):
    good = cases.write_list(tmp_path, [cases.entry(cases.write_case("good", tmp_path))], name="good.toml")
    bad = cases.write_list(tmp_path, [cases.entry(cases.write_case("no_ring", tmp_path))], name="bad.toml")
    runs = {name: subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
            for name, path in (("good", good), ("bad", bad), ("none", tmp_path / "none.toml"))}
    assert runs["good"].returncode == 0, runs["good"].stdout + runs["good"].stderr
    assert runs["bad"].returncode == 1
    assert NO_RING in runs["bad"].stdout
    assert runs["bad"].stdout.splitlines()[-1] == "ring_check: FAIL, 1 of 1 failed"
    assert runs["none"].returncode == 2


def test_check_without_the_kit_fails(tmp_path):
    ring_list = cases.write_list(tmp_path, [cases.entry(cases.write_case("good", tmp_path))])
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    run = subprocess.run([sys.executable, str(SCRIPT), str(ring_list)], capture_output=True, text=True, env=environment)
    assert run.returncode != 0
    assert "PDK_ROOT is not set" in run.stdout
    assert "PASS" not in run.stdout
