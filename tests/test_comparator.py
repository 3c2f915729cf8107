import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import kit
from ancil.core import FieldError
from ancil.primitives.cross_pair import CrossPair
from model import comparator as model
from model import design
from sizing import comparator as sizing

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "comparator"
benches = kit.load_script("comparator_benches", ROOT / "cells" / "comparator" / "benches.py")
schematic = kit.load_script("comparator_schematic", ROOT / "cells" / "comparator" / "schematic.py")
post = kit.load_script("comparator_post", ROOT / "benches" / "comparator" / "post.py")


def sizes():
    return schematic.load()


# MODEL: LIMIT PICKS
@pytest.mark.parametrize("costs, limit", [
    ([0.2, 0.9, 1.01, 0.3], 2.0),      # just past 1 dB at the third point
    ([0.2, 0.9, 1.0, 3.0], 3.0),       # exactly 1 dB still holds
    ([0.2, 1.5, 0.1, 0.1], 1.0),       # a later dip does not count
])
def test_first_cost_is_the_last_value_before_the_first_crossing(costs, limit):
    assert model.first_cost((1.0, 2.0, 3.0, 4.0), costs) == limit


def test_first_cost_past_the_grid_is_infinite():
    assert model.first_cost((1.0, 2.0), (0.1, 0.2)) == math.inf


@pytest.mark.parametrize("grid, costs", [
    ((1.0, 2.0), (1.2, 0.1)),              # the first value already costs too much
    ((1.0, 2.0), (0.1, float("nan"))),
    ((1.0, 2.0, 3.0), (0.1, 0.2)),
    ((2.0, 1.0), (0.1, 0.2)),
    ((1.0,), (0.1,)),
])
def test_first_cost_refuses_garbled_scans(grid, costs):
    with pytest.raises(model.ComparatorModelError):
        model.first_cost(grid, costs)


@pytest.mark.parametrize("limits, case", [({"a": 1.0, "b": 2.0}, "a"), ({"a": 2.0, "b": 1.0}, "b")])
def test_worst_takes_the_smallest_limit_in_either_order(limits, case):
    assert model.worst(limits) == (case, limits[case])


@pytest.mark.parametrize("limits", [{}, {"a": math.inf, "b": math.inf}])
def test_worst_without_a_finite_limit_fails(limits):
    with pytest.raises(model.ComparatorModelError):
        model.worst(limits)


# MODEL: COMPARATOR SEMANTICS
@pytest.fixture(scope="module")
def loop():
    return design.loop()


def test_offset_moves_the_threshold(loop):
    u = np.zeros(64, dtype=complex)
    bits, _ = model.simulate(loop, u, offset=1e6)
    assert np.all(bits == 1 + 1j)
    bits, _ = model.simulate(loop, u, offset=(1e6, -1e6))
    assert np.all(bits == 1 - 1j)


@pytest.mark.parametrize("memory, toggles", [(1e6, False), (-1e6, True)])
def test_memory_holds_or_pushes_away_from_the_last_bit(loop, memory, toggles):
    bits, _ = model.simulate(loop, np.zeros(16, dtype=complex), memory=memory)
    changes = np.count_nonzero(np.diff(bits.real))
    assert changes == (15 if toggles else 0)


def test_a_perfect_comparator_matches_the_loop_model(loop):
    from model.loop import simulate as ideal
    u = 0.1 * np.exp(2j * np.pi * 0.37 * np.arange(256))
    bits, adder = model.simulate(loop, u)
    reference, reference_adder, _ = ideal(loop, u)
    assert np.array_equal(bits, reference)
    assert np.allclose(adder, reference_adder, atol=1e-12)


@pytest.mark.parametrize("changes", [
    {"u": np.array([0.1, np.nan])}, {"u": np.zeros((2, 2))}, {"noise_rms": -1.0},
    {"offset": (0.1, np.inf)}, {"input_noise": np.zeros(3)},
])
def test_simulate_refuses_illegal_inputs(loop, changes):
    arguments = {"u": np.zeros(8, dtype=complex), **changes}
    with pytest.raises(model.ComparatorModelError):
        model.simulate(loop, **arguments)


def test_noise_budget_gives_the_plan_sndr(loop):
    # the -63 dBFS budget leaves about 59.5 dB with the wanted tone at -15.5 dBFS
    assert model.sndr_db(loop, -15.5, 11, n=8192) == pytest.approx(59.5, abs=1.5)


def test_unknown_scenario_fails():
    with pytest.raises(model.ComparatorModelError):
        model.record(1024, "nokit", -15.5, 1)


def test_plan_without_an_adder_fails():
    with pytest.raises(model.ComparatorModelError):
        model.plan(CASES / "modulator2_no_adder.toml")


# SIZING: LIMITS AND DERIVATIONS
def test_decision_budget_from_the_clock():
    assert sizing.decision_budget() == pytest.approx(31.25e-9 / 2 + 0.3e-9 - 12e-9 - 1e-9)


def test_a_window_past_the_half_period_leaves_no_decision_time():
    with pytest.raises(sizing.SizingError):
        sizing.decision_budget(window=15.0e-9)


FAKE_STUDY = {kind: {"limit": 0.5, "scenario": "interferer", "case": "x"} for kind in ("offset", "memory", "noise")}


@pytest.mark.parametrize("window, expected", [(12e-9, sizing.PLAN_DECISION_S), (13.5e-9, 1.425e-9)])
def test_decision_limit_is_the_tighter_of_plan_and_clock(monkeypatch, window, expected):
    monkeypatch.setattr(sizing, "WINDOW_S", window)
    monkeypatch.setattr(sizing, "decision_budget", lambda: 31.25e-9 / 2 + 0.3e-9 - window - 1e-9)
    assert sizing.limits(FAKE_STUDY)["decision_s"] == pytest.approx(expected)


def test_adder_full_scale_matches_the_model_at_its_input():
    assert sizing.adder_vq_ratio(design.COMPARATOR_INPUT_FF) == pytest.approx(model.plan()[1], abs=1e-5)


@pytest.mark.parametrize("input_scale, lower", [(0.5, "model"), (2.0, "built")])
def test_limits_take_the_lower_full_scale(monkeypatch, input_scale, lower):
    input_ff = input_scale * design.COMPARATOR_INPUT_FF
    monkeypatch.setattr(sizing, "INPUT_BUDGET_FF", input_ff)
    result = sizing.limits(FAKE_STUDY)
    expected = model.plan()[1] if lower == "model" else sizing.adder_vq_ratio(input_ff)
    assert result["vq_ratio"] == pytest.approx(expected)
    assert result["offset"]["v"] == pytest.approx(0.5 * expected * model.lowest_full_scale())


def test_limits_in_volts_use_the_lowest_full_scale():
    table = sizes()["limits"]
    vq = table["vq_ratio"] * model.lowest_full_scale()
    assert table["vq_mv"] == pytest.approx(vq * 1e3, abs=0.01)
    assert model.lowest_full_scale() == 0.54
    for key in ("offset_mv", "memory_mv", "noise_mv"):
        assert 0 < table[key] < table["vq_mv"]


def test_input_capacitance_stays_within_its_budget():
    point = sizes()["operating_point"]
    assert point["input_cgg_ff"] + point["wiring_ff"] <= point["input_ff"]


def test_input_capacitance_within_the_model():
    point = sizes()["operating_point"]
    assert point["input_ff"] <= point["model_input_ff"]


def test_sizes_file_is_current():
    result = subprocess.run([sys.executable, "-m", "sizing.comparator", "--check"], cwd=ROOT,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr


# SCHEMATIC AND PRIMITIVE
def test_schematic_ports_and_nets():
    text = schematic.render()
    assert ".subckt comparator INP INN CK Q QB VDD VSS" in text
    assert "XNAND_LEFT QB SETB Q VDD VSS comparator_nand" in text
    assert "XNAND_RIGHT Q RSTB QB VDD VSS comparator_nand" in text
    assert "XFIRST_LEFT OUTN SET VDD VSS comparator_first" in text
    assert "XSECOND_RIGHT RST RSTB VDD VSS comparator_second" in text
    assert "XLATCH_N_LEFT OUTN OUTP DP DN VSS comparator_latch_n" in text
    assert "XLATCH_N_RIGHT OUTP OUTN DN DP VSS comparator_latch_n" in text
    assert "XINPUT_RIGHT DN DP INN INP TAIL VSS comparator_input" in text


@pytest.mark.parametrize("edit", [lambda s: s["input"].update(fingers=3), lambda s: s.pop("tail"),
                                  lambda s: s["logic"].update(w_n="wide")])
def test_schematic_refuses_illegal_sizes(edit):
    broken = sizes()
    edit(broken)
    with pytest.raises(schematic.SchematicError):
        schematic.comparator(broken)


def test_cross_pair_gates_on_the_other_drain():
    pair = CrossPair(name="latch", kind="nmos", w=2.0, l=0.13, fingers=2, sources="separate")
    lines = pair.spice().splitlines()
    assert pair.ports == ("DA", "DB", "SA", "SB", "VSS")
    assert "XMA DA DB SA VSS sg13_lv_nmos w=2u l=0.13u ng=2" in lines
    assert "XMB DB DA SB VSS sg13_lv_nmos w=2u l=0.13u ng=2" in lines
    common = CrossPair(name="latch", kind="pmos", w=2.0, l=0.13, fingers=2)
    assert common.ports == ("DA", "DB", "S", "VDD", "VSS")


@pytest.mark.parametrize("changes", [
    {"kind": "npn"}, {"sources": "shared"}, {"fingers": 3}, {"fingers": 0}, {"l": 0.1}, {"w": 0.2},
    {"w": 2.0025}, {"kit": "nokit"}, {"name": "Latch"},
])
def test_cross_pair_refuses_illegal_fields(changes):
    fields = {**dict(name="latch", kind="nmos", w=2.0, l=0.13, fingers=2), **changes}
    with pytest.raises(FieldError):
        CrossPair(**fields)


def test_cross_pair_draws_its_drains_onto_the_gate_straps():
    import klayout.db as kdb
    from ancil import tech
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    cell = CrossPair(name="latch", kind="nmos", w=2.0, l=0.13, fingers=2, sources="separate").draw(layout)
    index = layout.find_layer(*tech.label_layer("Metal2"))
    names = sorted(s.text.string for s in cell.shapes(index).each() if s.is_text())
    assert names == ["DA", "DB", "SA", "SB"]


# BENCH GENERATOR
def test_benches_are_current():
    result = subprocess.run([sys.executable, "cells/comparator/benches.py", "--check"], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr


def test_adder_has_the_branch_units_of_the_model():
    lines, units, side = benches.adder_lines(benches.load(benches.MODULATOR))
    assert units == {"y2": 17, "b3": 2} and side == 2.7
    assert len(lines) == 2 * 19


@pytest.mark.parametrize("key, value", [("offset_mv", -1.0), ("memory_mv", "x"), ("decision_ns", float("nan"))])
def test_rows_refuse_a_garbled_limit(key, value):
    broken = sizes()
    broken["limits"][key] = value
    with pytest.raises(benches.BenchError):
        benches.rows(broken)


def test_rows_carry_the_sized_limits():
    text = benches.rows()
    table = sizes()["limits"]
    assert f"max = {table['decision_ns'] * 1e3:g}" in text
    assert f"min = {-table['offset_mv']:g}" in text and 'statistic = "3sigma"' in text and "samples = 40" in text


# POST STEP OF THE DECISION BENCH
def synthetic(delays_ps, current_a=2e-6, vdd=1.2, step=5e-12):
    """A record of the decision bench with Q settling delays_ps after the CK edge of each timed cycle."""
    pattern = benches.DECISION_SIGNS
    stop = (benches.FIRST + len(pattern) * benches.PERIOD) * 1e-9
    time = np.arange(0, stop + step, step)
    ck = np.zeros_like(time)
    q = np.zeros_like(time)
    delays = iter(delays_ps)
    for cycle, sign in enumerate(pattern):
        rise = (benches.FIRST + cycle * benches.PERIOD) * 1e-9
        ck[(time >= rise) & (time < rise + benches.PERIOD / 2 * 1e-9)] = vdd
        delay = next(delays) * 1e-12 if benches.TIMED[cycle] else 50e-12
        q = np.where(time >= rise + delay, vdd if sign > 0 else 0.0, q)
    # finite edges, so the crossings interpolate
    ck = np.convolve(ck, np.ones(5) / 5, mode="same")
    q = np.convolve(q, np.ones(5) / 5, mode="same")
    return {"time": time, "v(ck)": ck, "v(q)": q, "v(qb)": vdd - q, "v(vdd)": np.full_like(time, vdd),
            "supply_charge": current_a * time}


def write_record(folder, record):
    lines = [" ".join(post.COLUMNS)]
    rows = np.stack([record[name] for name in post.COLUMNS], axis=1)
    lines += [" ".join(f"{value:.9e}" for value in row) for row in rows]
    (folder / post.RECORD).write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("delays, rise, fall", [((300, 500, 310, 480), 310, 500), ((500, 300, 480, 310), 500, 310)])
def test_post_takes_the_slower_of_each_edge_in_either_order(tmp_path, delays, rise, fall):
    write_record(tmp_path, synthetic(delays))
    values = post.figures(post.read(tmp_path))
    assert values["decision_rise_ps"] == pytest.approx(rise, abs=8)
    assert values["decision_fall_ps"] == pytest.approx(fall, abs=8)
    assert values["decision_ps"] == pytest.approx(max(rise, fall), abs=8)
    assert values["supply_ua"] == pytest.approx(2.0, rel=1e-6)


def test_post_fails_on_a_cycle_that_does_not_decide(tmp_path):
    record = synthetic((300, 300, 300, 300))
    settle = (benches.FIRST + 3 * benches.PERIOD + 2) * 1e-9   # the second timed cycle
    for name in ("v(q)", "v(qb)"):
        record[name] = np.where(record["time"] > settle, 0.6, record[name])
    write_record(tmp_path, record)
    with pytest.raises(post.RecordError, match="undecided or wrong"):
        post.figures(post.read(tmp_path))


def test_post_fails_on_a_wrong_decision(tmp_path):
    record = synthetic((300, 300, 300, 300))
    record["v(q)"], record["v(qb)"] = record["v(qb)"], record["v(q)"]
    write_record(tmp_path, record)
    with pytest.raises(post.RecordError):
        post.figures(post.read(tmp_path))


def test_post_fails_on_a_short_record(tmp_path):
    record = synthetic((300, 300, 300, 300))
    keep = record["time"] < 100e-9
    write_record(tmp_path, {name: values[keep] for name, values in record.items()})
    with pytest.raises(post.RecordError, match="record ends"):
        post.read(tmp_path)


def test_post_fails_on_garbled_or_missing_records(tmp_path):
    with pytest.raises(post.RecordError):
        post.read(tmp_path)
    shutil.copy(CASES / "garbled_record.txt", tmp_path / post.RECORD)
    with pytest.raises(post.RecordError, match="finite"):
        post.read(tmp_path)
    (tmp_path / post.RECORD).write_text("time v(q)\n0 1\n")
    with pytest.raises(post.RecordError, match="header"):
        post.read(tmp_path)


def test_post_command_prints_nothing_on_failure(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "comparator" / "post.py"), str(tmp_path)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1 and "=" not in result.stdout


# BENCHES IN NGSPICE
HEADER = """* {title}
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
.param full_scale=0.6
.include {cell}
"""


def deck(folder, bench, cell, extra="", probe="", search=True):
    """A bench deck with the header that signoff would give it at tt, and the cell netlist; probe
    goes in ahead of the record's linearize. Without search the trip points are taken as zero,
    which suits the schematic, whose two sides are equal."""
    text = (ROOT / "benches" / f"comparator_{bench}.sp").read_text()
    models = kit.ngspice_folder() / "models"
    body = text.partition("\n")[2]
    if probe:
        body = body.replace("  let supply_charge", probe + "  let supply_charge")
    if not search:
        start, end = body.index("* TRIP POINTS"), body.index("* DECISIONS")
        body = body[:start] + "set failed = 0\nset full = 0.6\nset after_low = 0\nset after_high = 0\n" + body[end:]
    (folder / "run.sp").write_text(HEADER.format(title=bench, models=models, cell=cell) + extra + body)
    kit.spiceinit(folder)
    return kit.run_ngspice(folder, "run.sp", timeout=600)


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def test_trip_search_finds_a_known_threshold(tmp_path):
    output = deck(tmp_path, "trip", CASES / "follows.spice")
    values = figures(output)
    assert values["offset_mv"] == pytest.approx(2.0, abs=0.05)
    assert values["memory_mv"] == pytest.approx(0.0, abs=0.05)


def test_trip_memory_against_charge_sharing(tmp_path):
    # each 1 fF hold capacitor still carries the prior input when it meets the adder's top plate,
    # which moves the trip point by the prior's full scale times 1 fF over the node's capacitance
    lines, _, side = benches.adder_lines(benches.load(benches.MODULATOR))
    adder = len(lines) / 2 * unit_ff(side)
    hand = 0.6 * 1.0 / (adder + 1.0) * 1e3
    values = figures(deck(tmp_path, "trip", CASES / "sharing.spice"))
    assert values["memory_mv"] == pytest.approx(hand, rel=0.05)
    assert values["offset_mv"] == pytest.approx(2.0, abs=0.05)


def unit_ff(side):
    from model.studies import unit_ff as capacitance
    return capacitance(side)


def test_trip_bench_prints_no_figure_when_the_output_never_flips(tmp_path):
    output = deck(tmp_path, "trip", CASES / "stuck.spice")
    assert "does not decide" in output or "wrong or undecided" in output
    assert not any(name in figures(output) for name in ("offset_mv", "memory_mv"))


# HAND DECISION TIME AGAINST THE SCHEMATIC
# The hand estimate keeps square-law phase boundaries and leaves out the common-mode dip of both
# outputs, so it reads low. A window of 0.7 to 1.4 still fails a factor of 2 either way.
LOW, HIGH = 0.7, 1.4


@pytest.fixture(scope="module")
def schematic_run(tmp_path_factory):
    """The decision bench on the schematic at tt, which also writes the StrongARM outputs."""
    folder = tmp_path_factory.mktemp("decision")
    cell = folder / "comparator.spice"
    cell.write_text(schematic.render())
    probe = ("  set wr_vecnames\n  set wr_singlescale\n"
             "  wrdata outputs.txt v(ck) v(xdut.outp) v(xdut.outn) v(vdd)\n")
    text = deck(folder, "decision", cell, probe=probe, search=False)
    return folder, text


def strongarm_time(folder):
    """CK at half supply to the first StrongARM output at half supply, slowest over the timed cycles."""
    data = np.loadtxt(folder / "outputs.txt", skiprows=1)
    time, ck, outp, outn, vdd = data.T
    half = float(np.median(vdd)) / 2
    worst = 0.0
    for cycle in (cycle for cycle, timed in enumerate(benches.TIMED) if timed):
        rise = (benches.FIRST + cycle * benches.PERIOD) * 1e-9
        start = [t for t, sense in post.crossings(time, ck, half) if sense > 0 and abs(t - rise) < 1e-9][0]
        window = (time > start) & (time < start + 5e-9)
        falls = [t for name in (outp, outn) for t, sense in post.crossings(time[window], name[window], half)
                 if sense < 0]
        worst = max(worst, min(falls) - start)
    return worst


def test_hand_strongarm_time_against_the_schematic(schematic_run):
    folder, _ = schematic_run
    hand = sizes()["hand"]
    estimate = (hand["t_drain_ps"] + hand["t_output_ps"] + hand["t_regenerate_ps"]) * 1e-12
    measured = strongarm_time(folder)
    assert LOW <= estimate / measured <= HIGH, f"hand {estimate * 1e12:.0f} ps, bench {measured * 1e12:.0f} ps"


def test_hand_decision_time_against_the_schematic(schematic_run):
    folder, _ = schematic_run
    measured = post.figures(post.read(folder))["decision_ps"]
    estimate = sizes()["hand"]["decision_ps"]
    assert LOW <= estimate / measured <= HIGH, f"hand {estimate:.0f} ps, bench {measured:.0f} ps"
