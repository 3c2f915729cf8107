import shutil
from pathlib import Path

import numpy as np
import pytest

from sizing import gmid

CASES = Path(__file__).resolve().parent / "cases" / "gmid"
BOLTZMANN_OVER_Q = 8.617333262e-5     # V/K
NAMES = ["@n.xm.nsg13_lv_nmos[ids]", "@n.xm.nsg13_lv_nmos[gm]"]


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("gmid")


def thermal_voltage(corner):
    return BOLTZMANN_OVER_Q * (gmid.named_corner(corner).temp + 273.15)


def index_near(table, vgs):
    grid = table["vgs"]
    assert grid[2] <= vgs <= grid[-3], f"vgs = {vgs} V is too close to the sweep's ends"
    return int(np.argmin(np.abs(grid - vgs)))


# OPERATING POINT AGAINST THE SWEEP
@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("l_um", [0.13, 0.5])
def test_gm_matches_the_derivative_of_the_current(folder, kind, l_um):
    table = gmid.sweep(kind, l_um, "tt", folder=folder)
    assert len(table) >= 40
    grid, current = table["vgs"], table["id_w"]
    step = grid[1] - grid[0]
    assert np.allclose(np.diff(grid), step, rtol=1e-6)
    vth = table.at(vgs=0.6)["vth"]

    # five-point difference, so its own error stays near 0.03 % even at nUT = 34 mV
    for label, vgs in (("weak", vth - 0.1), ("moderate", vth), ("strong", vth + 0.4)):
        i = index_near(table, vgs)
        slope = (-current[i + 2] + 8 * current[i + 1] - 8 * current[i - 1] + current[i - 2]) / (12 * step)
        gm = table["gm_id"][i] * current[i]
        print(f"{kind} L={l_um} {label} vgs={grid[i]:.2f}: gm/W {gm:.4e} slope {slope:.4e}")
        assert gm == pytest.approx(slope, rel=0.03), label


# HAND CALCULATIONS
@pytest.mark.parametrize("kind,corner", [("nmos", "tt"), ("pmos", "tt"), ("nmos", "slow_cold"), ("pmos", "fast_hot")])
def test_weak_inversion_slope(folder, kind, corner):
    # gm/ID = 1/(n UT) with n = 1 + Cdep/Cox. n is above 1 for any depletion charge, and
    # below 2 because Cdep stays under Cox at this oxide and doping, which brackets gm/ID.
    table = gmid.sweep(kind, 0.5, corner, folder=folder)
    vth = table.at(vgs=0.6)["vth"]
    point = table.at(vgs=vth - 0.12)
    thermal = thermal_voltage(corner)
    print(f"{kind} {corner}: gm/ID {point['gm_id']:.2f} /V, 1/UT {1 / thermal:.2f} /V, n {1 / (thermal * point['gm_id']):.3f}")
    assert 1 / (2 * thermal) < point["gm_id"] < 1 / thermal


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_strong_inversion_square_law(folder, kind):
    # gm = 2 ID / (vgs - vth) holds for the square law only. Mobility degradation and velocity
    # saturation lower gm/ID, and PSP's vth is not the square-law intercept, so at L = 0.5 um
    # and 0.4 V overdrive the model may sit up to 30 % away. Shorter devices are not held to it.
    table = gmid.sweep(kind, 0.5, "tt", folder=folder)
    vth = table.at(vgs=0.6)["vth"]
    point = table.at(vgs=vth + 0.4)
    square_law = 2 / (point["vgs"] - point["vth"])
    print(f"{kind}: gm/ID {point['gm_id']:.3f} /V, square law {square_law:.3f} /V")
    assert point["gm_id"] == pytest.approx(square_law, rel=0.30)


def test_gate_capacitance_matches_an_ac_run(tmp_path):
    # cgg_w must be the whole gate load, overlaps included, as an AC current into the gate sees it
    table = gmid.sweep("nmos", 0.5, "tt", folder=tmp_path / "cache")
    models, osdi = gmid.kit_files("ihp-sg13g2")
    deck = "\n".join([
        "gate capacitance by AC",
        f".lib {models} mos_tt",
        ".temp 27",
        "vd d 0 0.6",
        "vg g 0 dc 0.6 ac 1",
        "XM d g 0 0 sg13_lv_nmos w=10u l=0.5u ng=1",
        ".control",
        "ac lin 1 1e6 1e6",
        "let cgate = -imag(i(vg)) / (2 * pi * 1e6)",
        *gmid.wrdata_block("ac.txt", ["cgate"]),
        ".endc",
        ".end",
    ]) + "\n"
    _, columns = gmid.run_deck(tmp_path / "ac", deck, "ac.txt", ["cgate"], 1, osdi)
    measured = columns["cgate"][0]
    listed = table.at(vgs=0.6)["cgg_w"] * 10
    print(f"gate capacitance: AC {measured * 1e15:.3f} fF, table {listed * 1e15:.3f} fF")
    assert listed == pytest.approx(measured, rel=0.02)


# CORNER ORDER
@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_slow_hot_carries_less_current_than_fast_cold(folder, kind):
    slow = gmid.sweep(kind, 0.13, "slow_hot", vds=0.5, folder=folder)
    fast = gmid.sweep(kind, 0.13, "fast_cold", vds=0.5, folder=folder)
    for vgs in (0.6, 0.9, 1.08):
        ratio = slow.at(vgs=vgs)["id_w"] / fast.at(vgs=vgs)["id_w"]
        print(f"{kind} |vgs| = {vgs} V: slow_hot / fast_cold current {ratio:.3f}")
        assert ratio < 1

    # below threshold the order turns, because vth falls by about 1 mV/K, which shows .temp is applied
    ratio = slow.at(vgs=0.15)["id_w"] / fast.at(vgs=0.15)["id_w"]
    print(f"{kind} |vgs| = 0.15 V: slow_hot / fast_cold current {ratio:.3f}")
    assert ratio > 1


def test_cold_switch_is_more_resistive_at_mid_rail(folder):
    cold = gmid.switch_ron("nmos", 2.0, 0.13, "slow_cold", 0.54, folder=folder)
    hot = gmid.switch_ron("nmos", 2.0, 0.13, "slow_hot", 0.54, folder=folder)
    tg_cold = gmid.tg_ron(2.0, 4.0, 0.13, "slow_cold", 0.54, folder=folder)
    tg_hot = gmid.tg_ron(2.0, 4.0, 0.13, "slow_hot", 0.54, folder=folder)
    print(f"nmos 2/0.13 at 0.54 V: slow_cold {cold:.0f} ohm, slow_hot {hot:.0f} ohm, ratio {cold / hot:.2f}")
    print(f"TG 2/4/0.13 at 0.54 V: slow_cold {tg_cold:.0f} ohm, slow_hot {tg_hot:.0f} ohm, ratio {tg_cold / tg_hot:.2f}")
    assert cold > hot
    assert tg_cold > tg_hot


def test_switch_resistance_two_ways(folder):
    nodes = [0.0, 0.27, 0.54, 0.81, 1.08]
    result = gmid.switch_op([("nmos", 2.0), ("pmos", 4.0)], 0.13, "slow_hot", nodes, folder=folder)
    on = result["ron"] < 1e6
    assert on.sum() >= 6
    assert np.allclose(result["ron"][on], result["ron_gds"][on], rtol=0.01)

    nmos = gmid.switch_ron("nmos", 2.0, 0.13, "slow_hot", nodes, folder=folder)
    pmos = gmid.switch_ron("pmos", 4.0, 0.13, "slow_hot", nodes, folder=folder)
    gate = gmid.tg_ron(2.0, 4.0, 0.13, "slow_hot", nodes, folder=folder)
    assert np.allclose(gate, 1 / (1 / nmos + 1 / pmos), rtol=1e-9)
    assert isinstance(gmid.switch_ron("nmos", 2.0, 0.13, "slow_hot", 0.0, folder=folder), float)

    # nmos loses drive towards VDD and pmos towards ground
    assert nmos[0] < nmos[2] < nmos[4]
    assert pmos[0] > pmos[2] > pmos[4]


# TABLE LOOK-UP
def synthetic(gm_id):
    count = len(gm_id)
    columns = {name: np.linspace(1, 2, count) for name in gmid.COLUMNS}
    columns["vgs"] = 0.1 + 0.1 * np.arange(count)
    columns["gm_id"] = np.array(gm_id, dtype=float)
    return gmid.Table(columns, "nmos", 0.5, gmid.named_corner("tt"), 0.6, 0.0, 10.0, 1)


def test_gm_id_look_up_uses_the_falling_branch():
    # peak inside the sweep: 21 /V is also crossed on the rising side, which must not be picked
    table = synthetic([20, 25, 22, 18, 10])
    assert table.at(gm_id=21)["vgs"] == pytest.approx(0.325)
    assert table.at(gm_id=21)["gm_id"] == pytest.approx(21)
    assert table.at(gm_id=24)["vgs"] == pytest.approx(0.2 + 0.1 / 3)

    # peak at the first point
    table = synthetic([25, 20, 22, 18, 10])
    assert table.at(gm_id=22.5)["vgs"] == pytest.approx(0.15)
    with pytest.raises(ValueError):
        table.at(gm_id=19)


def test_look_up_outside_the_sweep_fails(folder):
    table = gmid.sweep("nmos", 0.5, "tt", folder=folder)
    top, bottom = table["gm_id"].max(), table["gm_id"].min()
    table.at(gm_id=top)
    table.at(gm_id=bottom)
    for value in (top * 1.001, bottom * 0.999):
        with pytest.raises(ValueError):
            table.at(gm_id=value)
    table.at(vgs=1.2)
    for value in (0.099, 1.201):
        with pytest.raises(ValueError):
            table.at(vgs=value)
    with pytest.raises(ValueError):
        table.at()
    with pytest.raises(ValueError):
        table.at(gm_id=15, vgs=0.5)


# CACHE
def test_repeat_call_reads_the_cache(tmp_path, monkeypatch):
    first = gmid.sweep("pmos", 0.25, "tt", folder=tmp_path)
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    again = gmid.sweep("pmos", 0.25, "tt", folder=tmp_path)
    for name in gmid.COLUMNS:
        assert np.array_equal(first[name], again[name])
    with pytest.raises(gmid.SimulationError, match="not on PATH"):
        gmid.sweep("pmos", 0.25, "tt", vds=0.3, folder=tmp_path)


@pytest.mark.parametrize("damage", ["fixture", "number", "truncated"])
def test_unreadable_cache_fails(tmp_path, damage):
    gmid.sweep("nmos", 0.25, "tt", folder=tmp_path)
    (path,) = tmp_path.glob("*.csv")
    lines = path.read_text().splitlines()
    if damage == "fixture":
        shutil.copy(CASES / "cache_garbled.csv", path)
    elif damage == "number":
        lines[10] = lines[10].replace("e-", "x-", 1)
        path.write_text("\n".join(lines) + "\n")
    else:
        path.write_text("\n".join(lines[:-5]) + "\n")
    with pytest.raises(gmid.CacheError):
        gmid.sweep("nmos", 0.25, "tt", folder=tmp_path)


# BAD ARGUMENTS AND BROKEN RUNS
def test_bad_arguments_fail(tmp_path):
    with pytest.raises(ValueError, match="kind"):
        gmid.sweep("nfet", 0.5, "tt", folder=tmp_path)
    with pytest.raises(ValueError, match="corner"):
        gmid.sweep("nmos", 0.5, "typical", folder=tmp_path)
    with pytest.raises(ValueError, match="minimum"):
        gmid.sweep("nmos", 0.129, "tt", folder=tmp_path)
    with pytest.raises(ValueError, match="minimum"):
        gmid.switch_ron("pmos", 2.0, 0.12, "tt", 0.0, folder=tmp_path)
    with pytest.raises(ValueError, match="kind"):
        gmid.switch_ron("npn", 2.0, 0.13, "tt", 0.0, folder=tmp_path)
    for node in (-0.001, 1.201):
        with pytest.raises(ValueError, match="between"):
            gmid.switch_ron("nmos", 2.0, 0.13, "tt", [0.6, node], folder=tmp_path)
    for vds in (0.0, 1.201):
        with pytest.raises(ValueError, match="vds"):
            gmid.sweep("nmos", 0.5, "tt", vds=vds, folder=tmp_path)
    with pytest.raises(ValueError, match="vsb"):
        gmid.sweep("nmos", 0.5, "tt", vsb=-0.001, folder=tmp_path)
    with pytest.raises(ValueError, match="finger"):
        gmid.sweep("pmos", 0.5, "tt", w_um=0.298, fingers=2, folder=tmp_path)
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("case", ["corner_without_vdd", "corner_unknown_process", "missing"])
def test_garbled_limits_fail(case):
    with pytest.raises(ValueError):
        gmid.corners(CASES / f"{case}.limits.toml")


def test_wrong_kit_fails(tmp_path):
    with pytest.raises(gmid.SimulationError, match="nokit"):
        gmid.sweep("nmos", 0.5, "tt", limits=CASES / "nokit.limits.toml", folder=tmp_path)


def test_locked_corners():
    table = gmid.corners()
    assert list(table) == ["tt", "slow_hot", "slow_cold", "fast_hot", "fast_cold"]
    assert table["slow_cold"] == gmid.Corner("slow_cold", "ss", 1.08, -40.0, 0.54, "ihp-sg13g2")


def test_output_parser_reads_a_good_file():
    scale, columns = gmid.parse_wrdata((CASES / "wrdata_good.txt").read_text(), NAMES, 3, "wrdata_good.txt")
    assert list(scale) == [0.1, 0.2, 0.3]
    assert columns[NAMES[1]][2] == 3.708581438235e-04


@pytest.mark.parametrize("case", ["garbled", "nan", "short_row", "missing_row", "wrong_header"])
def test_garbled_output_fails(case):
    with pytest.raises(gmid.SimulationError, match="wrdata_"):
        gmid.parse_wrdata((CASES / f"wrdata_{case}.txt").read_text(), NAMES, 3, f"wrdata_{case}.txt")


def test_empty_output_fails():
    for text in ("", "\n  \n"):
        with pytest.raises(gmid.SimulationError, match="empty"):
            gmid.parse_wrdata(text, NAMES, 3, "empty.txt")


def test_error_in_the_log_fails():
    with pytest.raises(gmid.SimulationError, match="deck.sp: Error: no such vector"):
        gmid.check_log((CASES / "log_error.txt").read_text(), "deck.sp")
    with pytest.raises(gmid.SimulationError, match="exit code 1"):
        gmid.check_log("Circuit: nothing\n", "deck.sp", returncode=1)
    with pytest.raises(gmid.SimulationError, match="aborted"):
        gmid.check_log("doAnalyses: Too many iterations without convergence\nop simulation(s) aborted\n", "deck.sp")
    gmid.check_log("Warning: Model issue on line 233 :\n", "deck.sp")


@pytest.mark.parametrize("case,message", [("no_such_vector", "no such vector"), ("missing_library", "nowhere.lib")])
def test_failing_ngspice_run_fails(tmp_path, case, message):
    _, osdi = gmid.kit_files("ihp-sg13g2")
    deck = (CASES / f"{case}.sp").read_text()
    with pytest.raises(gmid.SimulationError, match=message):
        gmid.run_deck(tmp_path, deck, "out.txt", ["v(a)"], 1, osdi)


def test_ngspice_missing_from_path_fails(tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(gmid.SimulationError, match="not on PATH"):
        gmid.sweep("nmos", 0.5, "tt", folder=tmp_path / "cache")
    with pytest.raises(gmid.SimulationError, match="not on PATH"):
        gmid.tg_ron(2.0, 4.0, 0.13, "tt", 0.6, folder=tmp_path / "cache")


def test_command_line(capsys, monkeypatch, tmp_path):
    monkeypatch.setattr(gmid, "BUILD", tmp_path)
    assert gmid.main(["nmos", "0.5", "tt", "--gm-id", "10", "15", "20"]) == 0
    assert len(capsys.readouterr().out.splitlines()) == 5
    assert gmid.main(["ron", "nmos", "2.0", "0.13", "slow_cold"]) == 0
    assert len(capsys.readouterr().out.splitlines()) == 2 + 13
    assert gmid.main(["nmos", "0.5", "nocorner"]) == 1
    assert "unknown corner" in capsys.readouterr().err
