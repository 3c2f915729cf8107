import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

from tests.cases import ring_cases as cases
from tests.cases import ring_mutants as mutants

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "ring_check.py"

spec = importlib.util.spec_from_file_location("ring_check", SCRIPT)
ring_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ring_check)

TITLE = f"{cases.CELL} (substrate ring to VSS)"
NO_RING = f"FAIL {TITLE}: no closed p+ tap ring encloses the content"
BURIED = f"{cases.CELL} (buried ring to VDD)"
NPN_RULE = f"{cases.CELL} (buried ring to VDD, device rule: every npn13G2 lies in a buried ring)"
SUBSTRATE_RULE = f"{cases.CELL} (substrate ring to VSS, device rule: every listed cell lies in a substrate ring to VSS)"
NO_BURIED = "no closed n+ tap ring encloses the content"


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
    assert lines[0].startswith(f"PASS {TITLE}: closed, p+ tap 0.500 um and Metal1 0.500 um at the narrowest, "
                               "contacts per side ")
    assert "(bottom/top/left/right), every point of a side within 6.000 um of one (LU.d1), tied to VSS" in lines[0]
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


def test_metal_of_an_outer_ring_beyond_its_tap_is_content_of_the_inner(tmp_path, capsys):
    code, lines = check_case(tmp_path, capsys, "double_outer_metal_beyond_tap")
    assert code == 1
    assert lines[0] == (f"FAIL {TITLE}: p+ tap ring is 0.295 um wide at (-1.300, -1.300; 5.960, -1.005) um, "
                        "below 0.300 um")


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
@pytest.mark.parametrize("name, layer, where", [
    ("device_outside", "Activ", "(6.060, 1.000; 8.060, 2.000) um"),
    ("metal2_across_ring", "Metal2", "(4.530, 2.000; 7.060, 2.400) um"),
    ("vss_metal2_across_ring", "Metal2", "(4.530, 2.330; 6.030, 2.730) um"),
    ("metal2_over_ring", "Metal2", "(0.080, 0.080; 1.430, 1.330) um"),
    ("ring_shifted", "Activ", "(3.060, 2.330; 3.530, 3.330) um"),
])
def test_content_outside_the_ring_fails(tmp_path, capsys, name, layer, where):
    code, lines = check_case(tmp_path, capsys, name)
    assert code == 1
    assert lines[0] == f"{NO_RING}: {layer} lies outside the largest tap loop at {where}"


# CONTACTS PER SIDE
@pytest.mark.parametrize("side", ["bottom", "top", "left", "right"])
def test_side_without_contacts_fails(tmp_path, capsys, side):
    code, lines = check_case(tmp_path, capsys, f"spaced_{side}_bare")
    assert code == 1
    assert lines[0] == f"FAIL {TITLE}: no contacts on the {side} side of the p+ tap ring"


def test_evenly_contacted_ring_passes(tmp_path, capsys):
    code, lines = check_case(tmp_path, capsys, "spaced_good")
    assert code == 0, lines
    assert "contacts per side 10/10/10/10 (bottom/top/left/right)" in lines[0]


@pytest.mark.parametrize("name, counts", [("spaced_gap_at_rule", "3/10/10/10"), ("spaced_end_at_rule", "3/10/10/3")])
def test_contacts_exactly_at_the_latch_up_rule_pass(tmp_path, capsys, name, counts):
    code, lines = check_case(tmp_path, capsys, name)
    assert code == 0, lines
    assert f"contacts per side {counts} (bottom/top/left/right)" in lines[0]


@pytest.mark.parametrize("name, reason", [
    ("spaced_gap_over_rule", "p+ tap ring's bottom side: 12.005 um between contacts at x = 0.760 to 12.765 um, "
                             "more than 2 x LU.d1 = 12.000 um"),
    ("spaced_start_over_rule", "p+ tap ring's bottom side: its left end at x = 0.000 um lies 6.005 um "
                               "from the nearest contact, more than LU.d1 = 6.000 um"),
    ("spaced_end_over_rule", "p+ tap ring's right side: its upper end at y = 30.000 um lies 6.005 um "
                             "from the nearest contact, more than LU.d1 = 6.000 um"),
])
def test_contacts_one_grid_step_too_far_apart_fail(tmp_path, capsys, name, reason):
    code, lines = check_case(tmp_path, capsys, name)
    assert code == 1
    assert lines[0] == f"FAIL {TITLE}: {reason}"


@pytest.mark.parametrize("name, side", [("spaced_longer_gap_top", "top"), ("spaced_longer_gap_bottom", "bottom")])
def test_longest_gap_is_reported_in_either_order(tmp_path, capsys, name, side):
    code, lines = check_case(tmp_path, capsys, name)
    assert code == 1
    assert lines[0] == (f"FAIL {TITLE}: p+ tap ring's {side} side: 14.000 um between contacts at x = 0.760 to "
                        "14.760 um, more than 2 x LU.d1 = 12.000 um (1 more stretch(es) too far from a contact)")


@pytest.mark.parametrize("name", ["corner_notch", "two_holes"])
def test_non_rectangular_ring_is_not_judged_and_fails(tmp_path, capsys, name):
    code, lines = check_case(tmp_path, capsys, name)
    assert code == 1
    assert lines[0].startswith(f"FAIL {TITLE}: contacts per side cannot be judged on a non-rectangular ring "
                               "(the p+ tap loop at ")


# BURIED RING
def check_buried(tmp_path, capsys, name, net="VDD"):
    return check(tmp_path, capsys, cases.entry(cases.write_case(name, tmp_path), kind="buried", net=net))


@pytest.mark.parametrize("name, figures", [
    ("buried_good", "n+ tap 0.500 um and Metal1 0.500 um at the narrowest, NWell 0.300 um beyond the tap and "
                    "nBuLay loop 1.500 um"),
    ("buried_at_rule", "n+ tap 0.300 um and Metal1 0.300 um at the narrowest, NWell 0.300 um beyond the tap and "
                       "nBuLay loop 1.000 um"),
    ("buried_well_at_rule", "n+ tap 0.500 um and Metal1 0.500 um at the narrowest, NWell 0.240 um beyond the tap "
                            "and nBuLay loop 1.500 um"),
    ("buried_vss_bridge", "n+ tap 0.500 um and Metal1 0.500 um at the narrowest, NWell 0.300 um beyond the tap and "
                          "nBuLay loop 1.500 um"),
])
def test_good_buried_ring_passes(tmp_path, capsys, name, figures):
    code, lines = check_buried(tmp_path, capsys, name)
    assert code == 0, lines
    assert lines[0] == (f"PASS {BURIED}: closed, encloses the content (1 npn13G2), {figures} at the narrowest, "
                        "contacts per side 7/7/7/7 (bottom/top/left/right), every point of a side within 6.000 um "
                        "of one (LU.d), tied to VDD")
    assert lines[1].startswith(f"PASS {SUBSTRATE_RULE}: closed")
    assert lines[-1] == "ring_check: PASS, 2 of 2"


@pytest.mark.parametrize("name, reason", [
    ("buried_tap_gap", f"{NO_BURIED}: the n+ tap is open (1 piece(s), none closed)"),
    ("buried_metal_gap", "Metal1 over the n+ tap ring is open or missing"),
    ("buried_nbl_gap", "n+ tap ring leaves the nBuLay at (3.800, 0.000; 4.200, 0.500) um; "
                       "nBuLay under the n+ tap ring is open (no nBuLay loop around the content)"),
    # the ring's Metal1 left over the narrowed tap is content, and it lies over the nBuLay ring
    ("buried_tap_narrow", "n+ tap ring is 0.295 um wide at (0.000, 0.000; 8.000, 0.295) um, below 0.300 um; "
                          "no nBuLay loop under the n+ tap ring encloses the content: Metal1 lies outside the "
                          "largest nBuLay loop at (0.300, 0.295; 7.700, 0.300) um"),
    ("buried_nbl_narrow", "nBuLay under the n+ tap ring is 0.995 um wide at (-0.500, -0.495; 8.500, 0.500) um, "
                          "below NBL.a = 1.000 um"),
    ("buried_without_nbl", "no nBuLay under the n+ tap ring"),
    ("buried_npn_outside", f"{NO_BURIED}: npn13G2 (TRANS) lies outside the largest tap loop at "
                           "(8.800, 3.600; 10.800, 4.400) um"),
    ("buried_missing", f"{NO_BURIED}: no n+ tap (Activ in NWell, outside pSD) in the cell"),
    ("buried_unlabelled", "ring is not tied to VDD: no VDD label on its metal"),
    ("buried_wrong_label", "ring is not tied to VDD: no VDD label on its metal (it carries VSS)"),
    ("buried_second_label", "ring's metal also carries label(s) VSS"),
    ("buried_left_bare", "no contacts on the left side of the n+ tap ring"),
    ("buried_without_npn", "nothing inside the ring to guard: the cell has no devices or metal besides its rings"),
    ("buried_well_short", "NWell reaches 0.235 um beyond the n+ tap ring at (0.500, 0.500; 7.500, 0.735) um, "
                          "below NW.e = 0.240 um"),
    ("buried_well_at_tap_edge", "NWell reaches 0.000 um beyond the n+ tap ring at (0.000, -0.300; 0.000, 8.300) um, "
                                "below NW.e = 0.240 um"),
    ("buried_device_outside", f"{NO_BURIED}: Activ lies outside the largest tap loop at (9.000, 3.000; 10.000, 5.000) um"),
    ("buried_signal_across", f"{NO_BURIED}: Metal2 lies outside the largest tap loop at (7.500, 2.000; 10.000, 2.400) um"),
    ("buried_own_net_beyond", f"{NO_BURIED}: Metal1 lies outside the largest tap loop at "
                              "(8.000, 5.000; 10.000, 5.400) um"),
    ("buried_vss_by_name", f"{NO_BURIED}: Metal1 lies outside the largest tap loop at "
                           "(-2.600, 1.100; -1.700, 1.500) um"),
])
def test_bad_buried_ring_fails(tmp_path, capsys, name, reason):
    code, lines = check_buried(tmp_path, capsys, name)
    assert code == 1
    assert lines[0] == f"FAIL {BURIED}: {reason}"
    assert lines[1].startswith(f"PASS {SUBSTRATE_RULE}: closed")
    assert lines[-1] == "ring_check: FAIL, 1 of 2 failed"


@pytest.mark.parametrize("name, reason", [
    ("buried_nbl_narrower_bottom", "nBuLay under the n+ tap ring is 0.990 um wide at (-0.500, -0.490; 8.500, 0.500) um, "
                                   "below NBL.a = 1.000 um"),
    ("buried_nbl_narrower_top", "nBuLay under the n+ tap ring is 0.990 um wide at (-0.500, 7.500; 8.500, 8.490) um, "
                                "below NBL.a = 1.000 um"),
    ("buried_well_shorter_bottom", "NWell reaches 0.230 um beyond the n+ tap ring at (0.500, 0.500; 7.500, 0.730) um, "
                                   "below NW.e = 0.240 um"),
    ("buried_well_shorter_top", "NWell reaches 0.230 um beyond the n+ tap ring at (0.500, 7.270; 7.500, 7.500) um, "
                                "below NW.e = 0.240 um"),
])
def test_narrowest_nbl_or_well_side_is_reported_in_either_order(tmp_path, capsys, name, reason):
    code, lines = check_buried(tmp_path, capsys, name)
    assert code == 1
    assert lines[0] == f"FAIL {BURIED}: {reason}"


def test_buried_ring_tied_to_another_listed_net_fails_and_the_device_rule_passes(tmp_path, capsys):
    code, lines = check_buried(tmp_path, capsys, "buried_good", net="AVDD")
    assert code == 1
    assert lines[0].startswith(f"FAIL {cases.CELL} (buried ring to AVDD): ring is not tied to AVDD")
    assert lines[1].startswith(f"PASS {SUBSTRATE_RULE}: ")
    assert lines[2].startswith(f"PASS {NPN_RULE}: closed, encloses the content (1 npn13G2)")
    assert lines[-1] == "ring_check: FAIL, 1 of 3 failed"


# DEVICE RULES
@pytest.mark.parametrize("name", ["npn_inside", "buried_missing"])
def test_npn_without_buried_ring_fails_the_device_rule(tmp_path, capsys, name):
    code, lines = check_case(tmp_path, capsys, name)
    assert code == 1
    assert lines[0].startswith(f"PASS {TITLE}: closed")
    assert lines[1] == f"FAIL {NPN_RULE}: {NO_BURIED}: no n+ tap (Activ in NWell, outside pSD) in the cell"
    assert lines[-1] == "ring_check: FAIL, 1 of 2 failed"


def test_npn_in_a_buried_ring_passes_the_device_rule(tmp_path, capsys):
    code, lines = check_case(tmp_path, capsys, "buried_good")
    assert code == 0, lines
    assert lines[0].startswith(f"PASS {TITLE}: closed")
    assert lines[1].startswith(f"PASS {NPN_RULE}: closed, encloses the content (1 npn13G2)")


def test_buried_kind_is_judged_on_a_cell_without_one(tmp_path, capsys):
    code, lines = check_buried(tmp_path, capsys, "good")
    assert code == 1
    assert lines[0] == f"FAIL {BURIED}: {NO_BURIED}: no n+ tap (Activ in NWell, outside pSD) in the cell"
    assert lines[1].startswith(f"PASS {SUBSTRATE_RULE}: closed")


# CRASHES
def test_crash_in_a_check_is_a_failing_line(tmp_path, capsys, monkeypatch):
    def broken(flat, net):
        raise RuntimeError("planted")
    monkeypatch.setattr(ring_check, "check_buried", broken)
    code, lines = check_buried(tmp_path, capsys, "buried_good")
    assert code == 1
    assert lines[0] == f"FAIL {BURIED}: check could not run: RuntimeError: planted"
    assert lines[1].startswith(f"PASS {SUBSTRATE_RULE}: closed")


def test_crash_while_counting_npn_adds_a_failing_device_rule_line(tmp_path, capsys, monkeypatch):
    def broken(flat):
        raise RuntimeError("planted")
    monkeypatch.setattr(ring_check, "npn_region", broken)
    code, lines = check_case(tmp_path, capsys, "good")
    assert code == 1
    assert lines[0].startswith(f"PASS {TITLE}: closed")
    assert lines[1] == f"FAIL {NPN_RULE}: check could not run: RuntimeError: planted"


# EXAMPLES AND THEIR MUTANTS
def check_example(tmp_path, capsys, layout, name):
    gds = mutants.write(layout, tmp_path, name)
    return check(tmp_path, capsys, cases.entry(gds.name, cell=name))


@pytest.mark.parametrize("name", sorted(mutants.EXAMPLES))
def test_example_passes(tmp_path, capsys, name):
    layout, _ = mutants.example(name)
    code, lines = check_example(tmp_path, capsys, layout, name)
    assert code == 0, lines
    assert lines[0].startswith(f"PASS {name} (substrate ring to VSS): closed, p+ tap 0.500 um and Metal1 0.500 um")


def test_switch_pair_without_bottom_contacts_fails(tmp_path, capsys):
    layout, _, removed = mutants.contacts_removed("switch_pair", "bottom")
    assert removed == 24
    code, lines = check_example(tmp_path, capsys, layout, "switch_pair")
    assert code == 1
    assert lines[0] == "FAIL switch_pair (substrate ring to VSS): no contacts on the bottom side of the p+ tap ring"


def test_cap_array_without_right_contacts_fails(tmp_path, capsys):
    layout, _, removed = mutants.contacts_removed("cap_array", "right")
    assert removed == 207
    code, lines = check_example(tmp_path, capsys, layout, "cap_array")
    assert code == 1
    assert lines[0] == "FAIL cap_array (substrate ring to VSS): no contacts on the right side of the p+ tap ring"


def test_cap_array_ring_moved_left_leaves_its_own_net_outside_and_fails(tmp_path, capsys):
    layout, _, _ = mutants.ring_moved("cap_array", -2.0)
    code, lines = check_example(tmp_path, capsys, layout, "cap_array")
    assert code == 1
    assert lines[0].startswith("FAIL cap_array (substrate ring to VSS): no closed p+ tap ring encloses the content: "
                               "Metal1 lies outside the largest tap loop")


@pytest.mark.parametrize("name, npn", [("npn_pair", 9), ("buried_ring", 0)])
def test_buried_examples_pass_both_rings(tmp_path, capsys, name, npn):
    layout, _ = mutants.example(name)
    gds = mutants.write(layout, tmp_path, name)
    code, lines = check(tmp_path, capsys, cases.entry(gds.name, cell=name, kind="buried", net="VDD"),
                        cases.entry(gds.name, cell=name))
    assert code == 0, lines
    assert lines[0].startswith(f"PASS {name} (buried ring to VDD): closed, encloses the content ({npn} npn13G2), "
                               "n+ tap 0.500 um and Metal1 0.500 um at the narrowest, NWell 0.500 um beyond the tap "
                               "and nBuLay loop 1.500 um at the narrowest")
    assert lines[1].startswith(f"PASS {name} (substrate ring to VSS): closed")


def test_npn_pair_without_nbulay_fails(tmp_path, capsys):
    layout, _ = mutants.buried_layer_removed("npn_pair")
    gds = mutants.write(layout, tmp_path, "npn_pair")
    code, lines = check(tmp_path, capsys, cases.entry(gds.name, cell="npn_pair", kind="buried", net="VDD"))
    assert code == 1
    assert lines[0] == "FAIL npn_pair (buried ring to VDD): no nBuLay under the n+ tap ring"


def test_npn_pair_without_its_buried_ring_fails_the_device_rule(tmp_path, capsys):
    layout, _ = mutants.buried_ring_deleted("npn_pair")
    code, lines = check_example(tmp_path, capsys, layout, "npn_pair")
    assert code == 1
    assert lines[0].startswith("PASS npn_pair (substrate ring to VSS)")
    assert lines[1].startswith("FAIL npn_pair (buried ring to VDD, device rule: every npn13G2 lies in a buried ring): "
                               f"{NO_BURIED}")


BESIDE = "no closed n+ tap ring encloses the content: {} lies outside the largest tap loop at "
SHEET = "no nBuLay loop under the n+ tap ring encloses the content: {} lies outside the largest nBuLay loop at "


@pytest.mark.parametrize("mutate, reason", [(mutants.buried_ring_beside, BESIDE), (mutants.buried_layer_sheet, SHEET)])
@pytest.mark.parametrize("name, first", [("buried_ring", "Activ"), ("npn_pair", "npn13G2 (TRANS)")])
def test_buried_ring_or_nbulay_loop_beside_the_content_fails(tmp_path, capsys, mutate, reason, name, first):
    layout, _ = mutate(name)
    gds = mutants.write(layout, tmp_path, name)
    code, lines = check(tmp_path, capsys, cases.entry(gds.name, cell=name, kind="buried", net="VDD"))
    assert code == 1
    assert lines[0].startswith(f"FAIL {name} (buried ring to VDD): {reason.format(first)}")
    assert lines[1].startswith(f"PASS {name} (substrate ring to VSS, device rule: ")


def test_switch_pair_without_its_ring_fails_as_the_fault_expects(tmp_path, capsys):
    layout, _ = mutants.ring_deleted("switch_pair")
    code, lines = check_example(tmp_path, capsys, layout, "switch_pair")
    assert code == 1
    assert lines[0].startswith("FAIL switch_pair (substrate ring to VSS): no closed p+ tap ring encloses the content")


# UNUSABLE GDS
def test_missing_gds_fails(tmp_path, capsys):
    code, lines = check(tmp_path, capsys, cases.entry("nowhere.gds"))
    assert code == 1
    assert lines[0] == f"FAIL {TITLE}: GDS nowhere.gds not found"


def test_missing_gds_fails_every_line_of_a_buried_ring(tmp_path, capsys):
    code, lines = check(tmp_path, capsys, cases.entry("nowhere.gds", kind="buried", net="VDD"))
    assert code == 1
    assert lines[:2] == [f"FAIL {BURIED}: GDS nowhere.gds not found",
                         f"FAIL {SUBSTRATE_RULE}: GDS nowhere.gds not found"]
    assert lines[-1] == "ring_check: FAIL, 2 of 2 failed"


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
def test_primitives_ring_list_names_every_example():
    # Names only: buried_ring.gds and npn_pair.gds are built once the NpnPair and BuriedRing primitives exist.
    listed = ring_check.read_list(ROOT / "signoff" / "rings.toml")
    assert {(r.cell, r.gds, r.kind, r.net) for r in listed} == {
        ("cap_array", "build/gds/cap_array.gds", "substrate", "VSS"),
        ("switch_pair", "build/gds/switch_pair.gds", "substrate", "VSS"),
        ("diff_pair", "build/gds/diff_pair.gds", "substrate", "VSS"),
        ("current_mirror", "build/gds/current_mirror.gds", "substrate", "VSS"),
        ("buried_ring", "build/gds/buried_ring.gds", "buried", "VDD"),
        ("buried_ring", "build/gds/buried_ring.gds", "substrate", "VSS"),
        ("npn_pair", "build/gds/npn_pair.gds", "buried", "VDD"),
        ("npn_pair", "build/gds/npn_pair.gds", "substrate", "VSS"),
        ("resistor", "build/gds/resistor.gds", "substrate", "VSS"),
        ("inverter", "build/gds/inverter.gds", "substrate", "VSS"),
        ("nand2", "build/gds/nand2.gds", "substrate", "VSS"),
        ("nor2", "build/gds/nor2.gds", "substrate", "VSS"),
        ("dff", "build/gds/dff.gds", "substrate", "VSS"),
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

