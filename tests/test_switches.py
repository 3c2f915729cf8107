import math
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "switches"))

import post  # noqa: E402
from sizing import gmid  # noqa: E402
from sizing import ota as ota_sizing  # noqa: E402
from sizing import switches  # noqa: E402

CASES = ROOT / "tests" / "cases" / "switches"
OMEGA = 2 * math.pi * 28e6


# HELPERS
def cubic_record(a3, record=32, product_sign=-1):
    """I and Q of a complex tone through u + a3 u^3, sampled at 32 MS/s; product_sign=+1 moves the product to +3f."""
    k = np.arange(record)
    theta = OMEGA * k / 32e6 + 0.3
    amplitude = 0.6
    i, q = amplitude * np.cos(theta), amplitude * np.sin(theta)
    if product_sign < 0:
        return i + a3 * i ** 3 + 1j * (q + a3 * q ** 3)
    tone = i + 1j * q + 0.75 * a3 * amplitude ** 3 * np.exp(1j * theta)
    return tone + 0.25 * a3 * amplitude ** 3 * np.exp(3j * theta)


def write_samples(folder, charge, rows=None, header=None, garble=None):
    """Accumulator file as the deck writes it, from per-clock charges in coulomb."""
    names = post.names()
    rows = post.DROP + post.RECORD + 1 if rows is None else rows
    columns = []
    for name in names:
        key = name[len("v(q_"):-1]
        # the accumulator counts the charge leaving the virtual ground, 1 V per pC
        steps = -np.asarray(charge[key]) * 1e12
        accumulated = np.concatenate([np.zeros(post.DROP + 1), np.cumsum(steps)])
        columns.append(accumulated[:rows] if len(accumulated) >= rows else
                       np.concatenate([accumulated, np.zeros(rows - len(accumulated))]))
    lines = [header or " ".join(["time"] + names)]
    for index in range(rows):
        values = [f"{index * post.PERIOD_S:.12e}"] + [f"{column[index]:.12e}" for column in columns]
        lines.append(" ".join(values))
    if garble is not None:
        lines[garble] = lines[garble].replace("e", "x", 1)
    path = Path(folder) / post.FILE
    path.write_text("\n".join(lines) + "\n")
    return path


def branch_charges(im3_by_group=None, delays_ps=None, level=0.1):
    """Per-branch charge records of a complex tone, each branch with its own cubic or delay."""
    k = np.arange(post.DROP, post.DROP + post.RECORD)
    t = k * post.PERIOD_S + post.SAMPLE_S
    charge = {}
    for (branch, path), (source, sign) in post.SOURCES.items():
        group = post.REFERENCE[branch]
        delay = (delays_ps or {}).get(f"{branch}_{path}", 0.0) * 1e-12
        u = level * (np.cos(OMEGA * (t - delay)) if source == "i" else np.sin(OMEGA * (t - delay)))
        a3 = (im3_by_group or {}).get(group, 0.0)
        charge[f"{branch}_{path}"] = sign * 1e-13 * (u + a3 * u ** 3)
    for group in ("b1", "b2", "b3"):
        delay = (delays_ps or {}).get(f"ref_{group}", 0.0) * 1e-12
        charge[f"ref_{group}"] = 1e-13 * level * np.cos(OMEGA * (t - delay))
    return charge


# PRODUCT AT THE IF
def test_im3_of_cubic_matches_hand():
    a3 = 0.05
    hand = -20 * math.log10(a3 * 0.6 ** 2 / 4 / (1 + 0.75 * a3 * 0.6 ** 2))
    assert switches.im3_dbc(cubic_record(a3)) == pytest.approx(hand, abs=0.01)


def test_product_at_plus_three_f_is_not_read():
    assert switches.im3_dbc(cubic_record(0.05, product_sign=+1)) > 200


@pytest.mark.parametrize("samples", [np.ones(30), np.full(32, np.nan), np.zeros(32)])
def test_im3_rejects_bad_records(samples):
    with pytest.raises(switches.SizingError):
        switches.im3_dbc(samples)


# NUMERICAL SAMPLER
def test_linear_sampler_lags_by_rc():
    r, c, r_top = 1e3, 100e-15, 500.0
    times, sides, common = switches.interferer("tt", record=32)
    charge = switches.track_and_hold(lambda v: np.full_like(np.asarray(v, dtype=float), r), c, r_top,
                                     times, *sides["I"], common)
    tone = np.sum(charge * np.exp(-2j * math.pi * 28 * np.arange(32) / 32))
    lag = (OMEGA * times[0] - np.angle(tone)) % (2 * math.pi)
    assert lag / OMEGA == pytest.approx(math.atan(OMEGA * (r + r_top) * c) / OMEGA, rel=1e-3)


@pytest.mark.parametrize("curvature", [4.0, -4.0])
def test_quadratic_resistance_gives_hand_hd3(curvature):
    r0, c, r_top = 1e3, 100e-15, 200.0
    common = gmid.named_corner("tt").vdd / 2

    def resistance(v):
        return r0 * (1 + curvature * (np.asarray(v, dtype=float) - common) ** 2)

    amplitude = gmid.named_corner("tt").full_scale
    hand = -20 * math.log10(abs(curvature) * r0 * c * amplitude ** 2 * OMEGA / 16)
    assert switches.modelled_im3(resistance, c, r_top, "tt", record=32) == pytest.approx(hand, abs=0.3)


def test_resistance_outside_table_fails():
    resistance = switches.interpolated([0.3, 0.4, 0.5], [1e3, 1e3, 1e3], 1.0)
    with pytest.raises(switches.SizingError):
        resistance(np.array([0.55]))


# POST SCRIPT
def test_post_reads_im3_and_takes_the_worst_group(tmp_path):
    write_samples(tmp_path, branch_charges({"b1": 0.01, "b2": 0.003, "b3": 0.001}, level=1.0))
    figures = post.im3(post.read(tmp_path))
    assert figures["im3_at_if_dbc"] == pytest.approx(figures["im3_b1_dbc"])
    assert figures["im3_b1_dbc"] < figures["im3_b2_dbc"] < figures["im3_b3_dbc"]


def test_post_worst_group_in_the_other_order(tmp_path):
    write_samples(tmp_path, branch_charges({"b1": 0.001, "b2": 0.003, "b3": 0.01}, level=1.0))
    figures = post.im3(post.read(tmp_path))
    assert figures["im3_at_if_dbc"] == pytest.approx(figures["im3_b3_dbc"])
    hand = -20 * math.log10(0.01 / 4 / (1 + 0.75 * 0.01))
    assert figures["im3_b3_dbc"] == pytest.approx(hand, abs=0.05)


def test_post_delays_and_skew(tmp_path):
    delays = {"ref_b1": 100.0, "ref_b2": 110.0, "ref_b3": 120.0}
    for path in ("i", "q"):
        for branch in post.BRANCHES:
            delays[f"{branch}_{path}"] = delays[f"ref_{post.REFERENCE[branch]}"] + 60.0
    delays["b3_i"] += 7.0
    delays["bf2_q"] += 4.0
    delays["bk2_q"] += 4.0
    write_samples(tmp_path, branch_charges(delays_ps=delays))
    figures = post.delay(post.read(tmp_path))
    assert figures["delay_ref_b2_ps"] == pytest.approx(110.0, abs=0.01)
    assert figures["rc_bf1_i_ps"] == pytest.approx(60.0, abs=0.01)
    assert figures["rc_b3_i_ps"] == pytest.approx(67.0, abs=0.01)
    assert figures["skew_i_ps"] == pytest.approx(7.0, abs=0.01)
    assert figures["skew_q_ps"] == pytest.approx(4.0, abs=0.01)


def test_post_fails_on_a_missing_file(tmp_path):
    with pytest.raises(post.RecordError):
        post.read(tmp_path)


def test_post_fails_on_a_short_record(tmp_path):
    write_samples(tmp_path, branch_charges(), rows=post.DROP + post.RECORD)
    with pytest.raises(post.RecordError, match="needed"):
        post.read(tmp_path)


def test_post_fails_on_a_garbled_line(tmp_path):
    write_samples(tmp_path, branch_charges(), garble=5)
    with pytest.raises(post.RecordError, match="line 6"):
        post.read(tmp_path)


def test_post_fails_on_a_wrong_header(tmp_path):
    write_samples(tmp_path, branch_charges(), header="time v(q_bf1_i)")
    with pytest.raises(post.RecordError, match="header"):
        post.read(tmp_path)


def test_post_command_prints_no_figure_on_failure(tmp_path):
    write_samples(tmp_path, branch_charges(), rows=10)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "switches" / "post.py"), "im3", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout


# SECOND METHOD: KIT SWITCH TABLE IN THE NUMERICAL SAMPLER AGAINST THE BENCH
# The records are the bench's own samples.txt, copied from the runs named in doc/switches.md.
TOLERANCE_DB = 4.5


def modelled_groups(corner):
    sizes = tomllib.loads((ROOT / "sizes" / "switches.toml").read_text())
    ota = tomllib.loads((ROOT / "sizes" / "ota.toml").read_text())
    vdd = gmid.named_corner(corner).vdd
    nodes = switches.table_nodes(corner)
    for group, name in (("b1", "bf1"), ("b2", "bf2"), ("b3", "b3")):
        entry = sizes["input"][name]
        ron = switches.boosted_ron(entry["w_n"], entry["fingers"], corner, nodes,
                                   sizes["bootstrap"]["boost_fraction"] * vdd)
        _, _, r_top = switches.top_switch(ota, name)
        yield group, switches.modelled_im3(switches.interpolated(nodes, ron, 1.0), entry["capacitance_ff"] * 1e-15,
                                           r_top, corner)


@pytest.mark.parametrize("corner", ["tt", "slow_cold"])
def test_model_im3_matches_schematic_bench(corner):
    bench = post.im3(post.read(CASES / f"im3_{corner}"))
    for group, model in modelled_groups(corner):
        assert bench[f"im3_{group}_dbc"] == pytest.approx(model, abs=TOLERANCE_DB), group


# The extracted cell reads 3 to 8 dB below the resistance-only model, which leaves out the junction
# capacitance on the bottom plates and the boost lost to the gate wiring (1.054 V against 1.098 V at tt).
@pytest.mark.xfail(strict=True, reason="the R(v) model misses the extracted parasitics by 3 to 8 dB")
@pytest.mark.parametrize("corner", ["tt", "slow_cold"])
def test_model_im3_matches_extracted_bench(corner):
    bench = post.im3(post.read(CASES / f"im3_pex_{corner}"))
    for group, model in modelled_groups(corner):
        assert bench[f"im3_{group}_dbc"] == pytest.approx(model, abs=TOLERANCE_DB), group


# TOP-PLATE SWITCHES
# A narrow channel loses an edge of NARROW_UM to the field oxide, so a 1 um device overstates the
# conductance of a thin finger.
NARROW_UM = 0.06
SHEET_OHM_UM = 3000.0


def narrow_ron(kind, w_um, l_um, corner, v_node, vdd=None, fingers=1, **_):
    return SHEET_OHM_UM / (w_um - NARROW_UM * fingers)


def top_plate_sizes(monkeypatch, capacitances):
    monkeypatch.setattr(gmid, "switch_ron", narrow_ron)
    monkeypatch.setattr(gmid, "tg_ron", lambda *args, **kwargs: np.full(7, 1e5))
    data = {"branch": [{"name": name, "label": f"{name}_I", "capacitance_ff": c_ff}
                       for name, c_ff in capacitances.items()]}
    sizes, finger, _ = ota_sizing.switch_sizes(data)
    return sizes, finger


def test_top_plate_switches_meet_tau_at_their_own_width(monkeypatch):
    sizes, finger = top_plate_sizes(monkeypatch, {"b1": 133.3, "b2": 45.47, "b3": 22.73, "own1": 683.2})
    target_ps = ota_sizing.SWITCH_TAU_S / 2 * 1e12
    for name, entry in sizes.items():
        each = finger * entry["capacitance_ff"] / 22.73 / entry["top_nmos_fingers"]
        assert entry["top_nmos_w"] / entry["top_nmos_fingers"] == pytest.approx(each, abs=0.0026), name
        tau_ps = narrow_ron("nmos", entry["top_nmos_w"], 0.13, None, None, fingers=entry["top_nmos_fingers"]) \
            * entry["capacitance_ff"] * 1e-3
        assert entry["top_nmos_ron_ohm"] * entry["capacitance_ff"] * 1e-3 == pytest.approx(tau_ps)
        assert tau_ps == pytest.approx(target_ps, rel=0.02), name
    tau = {name: sizes[name]["top_nmos_ron_ohm"] * sizes[name]["capacitance_ff"] * 1e-3 for name in ("b1", "b2", "b3")}
    assert abs(tau["b1"] - 2 * tau["b2"] + tau["b3"]) < 2.0


def test_top_plate_fingers_follow_the_capacitor(monkeypatch):
    sizes, _ = top_plate_sizes(monkeypatch, {"b1": 133.3, "b2": 45.47, "b3": 22.73})
    assert [sizes[name]["top_nmos_fingers"] for name in ("b1", "b2", "b3")] == [6, 2, 1]


def test_top_plate_finger_keeps_the_minimum_width(monkeypatch):
    sizes, finger = top_plate_sizes(monkeypatch, {"b3": 1.0})
    assert finger == ota_sizing.TOP_FINGER_MIN_UM
    assert sizes["b3"]["top_nmos_w"] == ota_sizing.TOP_FINGER_MIN_UM


def test_input_top_plate_switches_match_in_the_sizes():
    ota = tomllib.loads((ROOT / "sizes" / "ota.toml").read_text())
    target_ps = ota["switch"]["tau_ns"] / 2 * 1e3
    tau = {}
    for group, name in (("b1", "bf1"), ("b2", "bf2"), ("b3", "b3")):
        entry = ota["switch"][name]
        tau[group] = entry["top_nmos_ron_ohm"] * entry["capacitance_ff"] * 1e-3
        assert tau[group] == pytest.approx(target_ps, rel=0.02), group
    assert abs(tau["b1"] - 2 * tau["b2"] + tau["b3"]) < 2.0


@pytest.mark.parametrize("entry", [{"top_nmos_w": 0.73, "top_nmos_ron_ohm": 4333},
                                   {"top_nmos_w": 0.73, "top_nmos_fingers": "two", "top_nmos_ron_ohm": 4333}])
def test_top_switch_rejects_an_incomplete_entry(entry):
    with pytest.raises(switches.SizingError):
        switches.top_switch({"switch": {"bf2": entry}}, "bf2")


# GENERATED FILES
def test_sizes_are_current():
    assert switches.main(["--check"]) == 0


def test_benches_are_current():
    result = subprocess.run([sys.executable, str(ROOT / "cells" / "switches" / "benches.py"), "--check"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
