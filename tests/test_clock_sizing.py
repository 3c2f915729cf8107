"""Loads, drivers, delay elements and limits of sizing/clock.py, and the clock bench generator."""

import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

import kit

from sizing import clock, gmid
from sizing.integrator import WINDOW_S

ROOT = Path(__file__).resolve().parent.parent
benches = kit.load_script("clock_benches", ROOT / "cells" / "clock" / "benches.py")

# element delay of a 0.4 um delay element at each corner, ps, and how it scales with length
ELEMENT_PS = {"tt": 130.0, "slow_hot": 200.0, "slow_cold": 160.0, "fast_hot": 120.0, "fast_cold": 95.0}


def fake_measure(corner_name, unique, folder=None):
    """Round figures in place of the kit's: 1.2 fF/um of NMOS gate, 1.0 fF/um of PMOS gate."""
    corner = gmid.named_corner(corner_name)
    values = {f"c{index}_ff": (1.2 if kind == "nmos" else 1.0) * w for index, (kind, w, *_) in enumerate(unique)}
    values.update(fall_ps=60.0, rise_ps=80.0, u_stage_ps=20.0)
    for index, length in enumerate(clock.DELAY_LENGTHS_UM):
        values[f"d{index}_stage_ps"] = ELEMENT_PS[corner_name] * (length / 0.4) ** 2
    return values, corner


@pytest.fixture
def design(monkeypatch):
    monkeypatch.setattr(clock, "measure", fake_measure)
    return clock.design()


# CONSUMERS
def test_top_plate_switches_of_every_branch():
    sources = clock.load_sources()
    found = clock.consumers(sources)
    branches = [b for b in sources["modulator"]["branch"] if b["destination"].endswith("_I")]
    early = [c for c in found if c["output"] == "P1E_I"]
    assert len(early) == len(branches) == 16
    assert len([c for c in found if c["output"] == "P2E_I"]) == 14     # y2 and b3 end on the adder
    width = sum(sources["ota"]["switch"][b["name"]]["top_nmos_w"] for b in branches)
    assert sum(c["w"] * c["count"] for c in early) == pytest.approx(2 * width)
    assert width == pytest.approx(41.76)


def test_bootstrap_and_cmfb_gates():
    found = clock.consumers(clock.load_sources())
    boot = [c for c in found if c["source"] == "sizes/switches.toml [bootstrap]"]
    assert {(c["output"], c["count"]) for c in boot} == {("P1", 4), ("P1B", 8)}   # four drivers: CK, CKB twice
    cmfb = [c for c in found if "CMFB" in c["what"]]
    assert {c["output"] for c in cmfb} == {"P1", "P1B", "P2", "P2B"}
    assert all(c["count"] == 8 for c in cmfb)                                    # four switches, two paths


def test_wire_allowance_by_hand():
    length, wire = clock.wire_ff(clock.load_sources()["block"])
    assert length == pytest.approx(2 * math.sqrt(120000))
    assert wire == pytest.approx(692.82 * (0.2 * 11.994 + 2 * 31.352) * 1e-3, rel=1e-4)


# DRIVERS
@pytest.mark.parametrize("inverting", [False, True])
@pytest.mark.parametrize("final", [(0.5, 1.0), (3.2, 6.3), (7.7, 16.1)])
def test_driver_polarity_and_taper(final, inverting):
    stages = clock.driver(*final, inverting)
    assert (len(stages) % 2 == 1) == inverting
    assert stages[-1]["w_n"] >= final[0] and stages[-1]["w_p"] >= final[1]
    for before, after in zip(stages, stages[1:]):
        assert after["w_n"] / before["w_n"] <= clock.FANOUT + 1e-9
    for entry in stages:
        assert entry["w_n"] == pytest.approx(entry["fingers"] * clock.FINGER["w_n"])


def test_final_stage_meets_the_edge_target(design):
    for output, entry in design["drivers"].items():
        last = entry["stages"][-1]
        for corner in clock.CORNERS:
            scale = design["loads"][output][corner] / clock.C_REF_FF
            assert 60.0 * scale * clock.DRIVE_UNIT["w_n"] / last["w_n"] <= clock.EDGE_TARGET_S * 1e12 + 1e-6
            assert 80.0 * scale * clock.DRIVE_UNIT["w_p"] / last["w_p"] <= clock.EDGE_TARGET_S * 1e12 + 1e-6


# LOADS
def test_loads_are_gates_and_wiring(design):
    _, wire = design["wire"]
    for output in clock.OUTPUTS:
        gates = sum(c["count"] * (1.2 if c["kind"] == "nmos" else 1.0) * c["w"]
                    for c in design["consumers"] if c["output"] == output)
        assert design["loads"][output]["tt"] == pytest.approx(gates + wire)


def test_early_branch_loads(design):
    b1 = design["branches"]["b1"]["ff"]["tt"]
    assert b1 == pytest.approx(4 * 2.1 * 1.2)        # bf1 and bk1, two sides each


# DELAY ELEMENTS
def figures_with(elements):
    return {corner: {"element_ps": {length: elements[corner](length) for length in clock.DELAY_LENGTHS_UM}}
            for corner in clock.CORNERS}


def test_delay_chain_meets_the_margin_with_the_least_slow_lead():
    figures = figures_with({corner: (lambda length, c=corner: ELEMENT_PS[c] * (length / 0.4) ** 2)
                            for corner in clock.CORNERS})
    length, count = clock.choose_delay(figures)
    fast = min(ELEMENT_PS.values()) * (length / 0.4) ** 2 * 1e-12
    assert count * fast >= clock.DELAY_MARGIN * clock.EARLY_LEAD_S
    slow = max(ELEMENT_PS.values()) * 1e-12
    for other in clock.DELAY_LENGTHS_UM:
        for n in clock.DELAY_COUNTS:
            if n * min(ELEMENT_PS.values()) * (other / 0.4) ** 2 * 1e-12 >= clock.DELAY_MARGIN * clock.EARLY_LEAD_S:
                assert count * (length / 0.4) ** 2 * slow <= n * (other / 0.4) ** 2 * slow + 1e-18


@pytest.mark.parametrize("order", [0, 1])
def test_delay_chain_least_of_two_candidates_in_both_orders(order):
    # two lengths reach the margin with four elements; one is slower at the slow corner
    good, bad = (clock.DELAY_LENGTHS_UM[1], clock.DELAY_LENGTHS_UM[2])[::1 if order else -1]

    def element(corner, length):
        if length not in (good, bad):
            return 1.0                                  # far too fast to reach the lead
        fast = clock.DELAY_MARGIN * clock.EARLY_LEAD_S * 1e12 / 4
        return fast if corner == "fast_cold" else (2.0 if length == good else 3.0) * fast

    figures = figures_with({corner: (lambda length, c=corner: element(c, length)) for corner in clock.CORNERS})
    assert clock.choose_delay(figures) == (good, 4)


def test_delay_chain_that_never_reaches_the_lead_fails():
    figures = figures_with({corner: (lambda length: 1.0) for corner in clock.CORNERS})
    with pytest.raises(clock.SizingError, match="reaches the lead"):
        clock.choose_delay(figures)


def test_lead_just_short_takes_the_next_count():
    need = clock.DELAY_MARGIN * clock.EARLY_LEAD_S * 1e12
    figures = figures_with({corner: (lambda length: need / 2 * (0.999 if length == 0.3 else 10.0))
                            for corner in clock.CORNERS})
    assert clock.choose_delay(figures) == (0.3, 4)


# LIMITS
def test_limits_and_their_sources(design):
    text = clock.render(design)
    limits = tomllib.loads(text)["limits"]
    assert limits["non_overlap_min_ns"] == 0.4
    assert limits["early_lead_min_ns"] == 0.3
    assert limits["window_min_ns"] == pytest.approx(WINDOW_S * 1e9) == 12
    assert limits["edge_max_ns"] == limits["early_lead_min_ns"]
    assert limits["supply_max_ua"] == 150
    assert limits["period_ns"] == pytest.approx(31.25)
    assert "sizing/integrator.py WINDOW_S" in text and "Noise and OTA budget" in text


def test_committed_sizes_hold_the_same_limits():
    committed = tomllib.loads((ROOT / "sizes" / "clock.toml").read_text())
    assert committed["limits"] == {"non_overlap_min_ns": 0.4, "early_lead_min_ns": 0.3, "window_min_ns": 12,
                                   "edge_max_ns": 0.3, "supply_max_ua": 150, "period_ns": 31.25}
    assert committed["gates"]["lead_elements"] % 2 == 0


# BENCH GENERATOR
def test_bench_and_rows_up_to_date():
    assert benches.main(["--check"]) == 0


def test_rows_take_their_limits_from_the_sizes():
    rows = {row["name"]: row for row in tomllib.loads(benches.rows())["spec"]}
    assert rows["clock_non_overlap"]["min"] == 0.4
    assert rows["clock_early_lead"]["min"] == 0.3
    assert rows["clock_window"]["min"] == 12
    assert rows["clock_edges"]["max"] == 0.3
    assert rows["clock_supply_current"]["max"] == 150
    assert all(row["about"] and row["cell"] == "clockgen" for row in rows.values())


def test_load_lines_tie_rails_and_bias():
    sizes = {"consumer": {output: [] for output in benches.schematic.OUTPUTS}, "wiring": {"load_ff": 45.1}}
    sizes["consumer"]["P1"] = [
        {"what": "a", "source": "s", "kind": "nmos", "w": 2.79, "l": 0.13, "fingers": 2, "count": 8, "bias": 0.5},
        {"what": "b", "source": "s", "kind": "nmos", "w": 1.0, "l": 0.13, "fingers": 1, "count": 4, "bias": 0.0},
        {"what": "c", "source": "s", "kind": "pmos", "w": 2.0, "l": 0.13, "fingers": 2, "count": 2, "bias": 1.0}]
    lines = benches.load_lines(sizes)
    assert "VBP1_1 BP1_1 0 {0.5*vdd}" in lines
    assert "XLP1_1 BP1_1 P1 BP1_1 0 sg13_lv_nmos w=2.79u l=0.13u ng=2 m=8" in lines
    assert "XLP1_2 0 P1 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=4" in lines
    assert "XLP1_3 VDDL P1 VDDL VDDL sg13_lv_pmos w=2u l=0.13u ng=2 m=2" in lines
    assert sum(line.startswith("CW") for line in lines) == len(benches.schematic.OUTPUTS)


@pytest.mark.parametrize("change", [{"drop": "window_min_ns"}, {"set": ("edge_max_ns", -0.3)},
                                    {"set": ("supply_max_ua", "many")}, {"set": ("period_ns", 30.0)}])
def test_limits_missing_or_garbled_fail(change):
    sizes = tomllib.loads((ROOT / "sizes" / "clock.toml").read_text())
    if "drop" in change:
        del sizes["limits"][change["drop"]]
    else:
        key, value = change["set"]
        sizes["limits"][key] = value
    with pytest.raises(benches.BenchError):
        benches.limits(sizes)


# GATE CHARGE AGAINST THE GM/ID TABLE
# The deck's gate charge over a full swing against the integral of the kit's small-signal cgg
# (overlaps included) over the same swing, with source and drain at their bias. The table leaves
# out the body effect, so the window is wide, but a factor of 2 or a lost unit falls far outside.
@pytest.mark.parametrize("kind, width", [("nmos", 2.1), ("nmos", 10.8), ("pmos", 5.58)])
def test_gate_charge_against_the_table(kind, width):
    found = clock.consumers(clock.load_sources())
    unique = clock.devices(found)
    values, corner = clock.measure("tt", unique)
    index, (_, w, l, fingers, bias) = next((k, d) for k, d in enumerate(unique) if d[0] == kind and d[1] == width)
    source = bias * corner.vdd if kind == "nmos" else (1 - bias) * corner.vdd
    table = gmid.sweep(kind, l, "tt", vds=0.01, w_um=w, fingers=fingers)
    swing = np.linspace(-source, corner.vdd - source, 400)
    cgg = np.interp(swing, table["vgs"], table["cgg_w"] * w)
    hand_ff = np.trapezoid(cgg, swing) / corner.vdd * 1e15
    assert 0.85 <= values[f"c{index}_ff"] / hand_ff <= 1.15


# MEASUREMENT LOG
def test_figures_of_the_log():
    log = "junk\nc0_ff = 2.5\nfall_ps = 61.2\n"
    assert clock.parse_figures(log, ["c0_ff", "fall_ps"], "log") == {"c0_ff": 2.5, "fall_ps": 61.2}


@pytest.mark.parametrize("log, message", [("c0_ff = 2.5\n", "no fall_ps"),
                                          ("c0_ff = 2.5\nfall_ps = x\n", "not a number"),
                                          ("c0_ff = 2.5\nfall_ps = nan\n", "not a positive"),
                                          ("c0_ff = 2.5\nfall_ps = -3\n", "not a positive"),
                                          ("c0_ff = 2.5\nc0_ff = 2.6\nfall_ps = 3\n", "twice")])
def test_missing_or_garbled_log_fails(log, message):
    with pytest.raises(clock.SizingError, match=message):
        clock.parse_figures(log, ["c0_ff", "fall_ps"], "log")


def test_comparator_clock_gates():
    sources = clock.load_sources()
    found = [c for c in clock.consumers(sources) if c["output"] == "CKC"]
    tail, reset = sources["comparator"]["tail"], sources["comparator"]["reset"]
    assert {(c["kind"], c["w"], c["count"]) for c in found} == {(tail["kind"], tail["w"], 2), (reset["kind"], reset["w"], 8)}


# SCHEMATIC
schematic = benches.schematic


def test_schematic_holds_only_logic_primitives():
    text = schematic.render()
    body = text.split(".subckt clockgen ", 1)[1].split(".ends clockgen", 1)[0].splitlines()[1:]
    assert len(body) > 40 and all(line.startswith("X") and line.split()[-1].startswith("clockgen_") for line in body)
    # every other line is a transistor of the kit inside a gate
    devices = [line for line in text.splitlines() if line and line[0] not in "*." and line not in body]
    assert devices and all(line.startswith("XM") and " sg13_lv_" in line for line in devices)


@pytest.mark.parametrize("output", ["P1", "P1B", "P2E_Q", "CKC"])
def test_driver_of_the_wrong_sense_fails(output):
    sizes = tomllib.loads((ROOT / "sizes" / "clock.toml").read_text())
    entry = sizes["driver"][output]
    for key in ("w_n", "w_p", "fingers"):
        entry[key] = entry[key][1:]
    with pytest.raises(schematic.SchematicError, match="polarity"):
        schematic.clockgen(sizes)
