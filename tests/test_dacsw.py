"""The DAC rail switches: their sizing, and the R C of every branch side against the kit's switch resistance."""

import importlib.util
import math
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

import kit

from sizing import gmid, switches

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow_cold")
MIM_SCALE = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}   # cap_carea of the kit's cornerCAP.lib sections
# The bench's tail R C holds the junctions of the four drains on the plate besides the capacitor,
# 5 to 7 % at tt, so the window is asymmetric. A factor of 2 either way falls far outside it.
LOW, HIGH = 0.95, 1.15


_spec = importlib.util.spec_from_file_location("dacsw_benches", ROOT / "cells" / "dacsw" / "benches.py")
benches = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(benches)
schematic = benches.schematic


def figures(text):
    """Every tau_*_ps the bench printed, by plate and rail."""
    found = {}
    for plate in schematic.PLATES:
        for rail in ("vdd", "vss"):
            name = f"tau_{plate.lower()}_{rail}_ps"
            match = re.search(rf"^{name} = (\S+)$", text, re.M)
            if match is None:
                raise ValueError(f"no {name} in the ngspice output")
            value = float(match.group(1))
            if not (math.isfinite(value) and value > 0):
                raise ValueError(f"{name} = {match.group(1)} is not a positive number")
            found[(plate, rail)] = value
    return found


def corner_cap(corner_name):
    limits = tomllib.loads((ROOT / "signoff" / "cells.limits.toml").read_text())
    return next(c["cap"] for c in limits["corner"] if c["name"] == corner_name)


def run(folder, corner_name):
    corner = gmid.named_corner(corner_name)
    cap = corner_cap(corner_name)
    pdk = kit.ngspice_folder()
    folder.mkdir(parents=True, exist_ok=True)
    kit.spiceinit(folder)
    (folder / "dacsw.spice").write_text(schematic.render())
    title, body = benches.render().split("\n", 1)
    header = [f".lib {pdk}/models/cornerMOSlv.lib {gmid.LIBRARIES[corner.process]}",
              f".lib {pdk}/models/cornerCAP.lib cap_{cap}", f".temp {corner.temp:g}",
              f".param vdd={corner.vdd:g}", ".include dacsw.spice"]
    (folder / "run.sp").write_text("\n".join([title, *header, body]))
    log = kit.run_ngspice(folder)
    (folder / "run.log").write_text(log)
    return figures(log), MIM_SCALE[cap]


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    base = tmp_path_factory.mktemp("dacsw")
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = pool.map(lambda corner: run(base / corner, corner), CORNERS)
    return dict(zip(CORNERS, results))


@pytest.fixture(scope="module")
def sizes():
    return tomllib.loads((ROOT / "sizes" / "switches.toml").read_text())


def hand_tau_ps(sizes, plate, rail, corner_name, mim_scale):
    """R C from the kit's resistance of the device at its own width, gate at the rail."""
    corner = gmid.named_corner(corner_name)
    entry = sizes["dac"][plate[:-1].lower()]
    kind, width, node = ("pmos", entry["w_p"], corner.vdd) if rail == "vdd" else ("nmos", entry["w_n"], 0.0)
    ron = float(gmid.switch_ron(kind, width, switches.L_UM, corner_name, np.array([node]))[0])
    return ron * entry["capacitance_ff"] * mim_scale * 1e-3


def agrees(tau, hand):
    return LOW <= tau / hand <= HIGH


# HAND VALUE
@pytest.mark.parametrize("corner", CORNERS)
def test_rc_against_kit_switch_resistance(measured, sizes, corner):
    values, mim_scale = measured[corner]
    for (plate, rail), tau in values.items():
        hand = hand_tau_ps(sizes, plate, rail, corner, mim_scale)
        assert agrees(tau, hand), f"{plate} to {rail} at {corner}: {tau:.1f} ps against {hand:.1f} ps by hand"


def test_window_edges():
    assert agrees(LOW * 100, 100) and agrees(HIGH * 100, 100)
    assert not agrees(LOW * 99.9, 100) and not agrees(HIGH * 100.1, 100)
    assert not agrees(200, 100) and not agrees(50, 100)


# SCHEMATIC
def test_devices_as_sized(sizes):
    text = schematic.render(sizes)
    for branch in schematic.BRANCHES:
        entry = sizes["dac"][branch]
        assert f"XMN_I A_I CK B_I VSS sg13_lv_nmos w={entry['w_n']:g}u" in text
        assert f"XMP_I A_I CKB B_I VDD sg13_lv_pmos w={entry['w_p']:g}u" in text
    assert len(re.findall(r"^X\S+ .* dacsw_a\S+$", text, re.M)) == 4 * len(schematic.BRANCHES)


def test_each_plate_has_one_device_to_each_rail():
    for plate in schematic.PLATES:
        down, up = schematic.pair_nets(plate, "dn"), schematic.pair_nets(plate, "up")
        assert (down["A_I"], down["B_I"], down["CK"], down["CKB"]) == ("VSS", plate, f"{plate}_DN", "VDD")
        assert (up["A_I"], up["B_I"], up["CK"], up["CKB"]) == ("VDD", plate, "VSS", f"{plate}_UPB")
        assert down["A_Q"] == down["B_Q"] == "VSS" and up["A_Q"] == up["B_Q"] == "VDD"


def test_sizes_without_a_branch_fail(sizes):
    broken = {**sizes, "dac": {name: value for name, value in sizes["dac"].items() if name != "a2x"}}
    with pytest.raises(schematic.SchematicError):
        schematic.render(broken)


# BENCH AND ROWS
def test_bench_and_rows_are_current():
    assert benches.main(["--check"]) == 0


def test_row_limit_is_the_sizing_target(sizes):
    rows = tomllib.loads(benches.rows(sizes))
    assert rows["spec"][0]["max"] == sizes["design"]["tau_input_ps"]


@pytest.mark.parametrize("value", [0, -100, float("nan"), "fast"])
def test_garbled_target_fails(sizes, value):
    with pytest.raises(benches.BenchError):
        benches.target_ps({**sizes, "design": {**sizes["design"], "tau_input_ps": value}})


def test_missing_branch_capacitor_fails():
    modulator = tomllib.loads((ROOT / "sizes" / "modulator2.toml").read_text())
    modulator["branch"] = [b for b in modulator["branch"] if b["name"] != "a1"]
    with pytest.raises(benches.BenchError):
        benches.loads(modulator)


def test_garbled_output_fails():
    good = "\n".join(f"tau_{plate.lower()}_{rail}_ps = 90.0" for plate in schematic.PLATES for rail in ("vdd", "vss"))
    assert len(figures(good)) == 2 * len(schematic.PLATES)
    with pytest.raises(ValueError):
        figures(good.replace("tau_a2xn_vss_ps = 90.0", ""))
    with pytest.raises(ValueError):
        figures(good.replace("tau_a1p_vdd_ps = 90.0", "tau_a1p_vdd_ps = nan"))
    with pytest.raises(ValueError):
        figures(good.replace("tau_a1n_vss_ps = 90.0", "tau_a1n_vss_ps = -3"))


# SIZING
def stand_in(kind, width, fingers):
    """Rail resistance with a narrow-channel loss, so a narrow device is more resistive per um."""
    per_um = 900.0 if kind == "nmos" else 2500.0
    return per_um / width * (1 + 0.15 * fingers / width)


def stand_in_tau_ps(c_ff, w_n, w_p, kind):
    width = w_n if kind == "nmos" else w_p
    return stand_in(kind, width, 1) * switches.plate_ff(c_ff, w_n, w_p) * 1e-3


@pytest.mark.parametrize("c_ff", [22.73, 45.47, 66.65, 133.3])
def test_dac_widths_meet_the_target_at_their_own_width(c_ff):
    target = switches.TAU_INPUT_S * 1e12
    w_n, w_p = switches.dac_widths(c_ff, ron=stand_in)
    step = switches.GRID_UM
    for width in (w_n, w_p):
        assert abs(width / step - round(width / step)) < 1e-6
    assert stand_in_tau_ps(c_ff, w_n, w_p, "nmos") <= target
    assert stand_in_tau_ps(c_ff, w_n, w_p, "pmos") <= target
    assert stand_in_tau_ps(c_ff, w_n - step, w_p, "nmos") > target
    assert stand_in_tau_ps(c_ff, w_n, w_p - step, "pmos") > target


def test_width_scaled_from_one_um_misses():
    c_ff = 45.47
    w_n, w_p = switches.dac_widths(c_ff, ron=stand_in)
    scaled = stand_in("nmos", 1.0, 1) * switches.plate_ff(c_ff, 1.0, 1.0) * 1e-15 / switches.TAU_INPUT_S
    scaled = switches.snap(scaled)
    assert scaled < w_n
    assert stand_in_tau_ps(c_ff, scaled, w_p, "nmos") > switches.TAU_INPUT_S * 1e12


def test_dac_widths_keep_the_minimum_finger():
    assert switches.dac_widths(0.5, ron=stand_in) == (switches.FINGER_MIN_UM, switches.FINGER_MIN_UM)


@pytest.mark.parametrize("value", [0.0, -50.0, float("nan"), float("inf")])
def test_dac_widths_refuse_a_garbled_resistance(value):
    with pytest.raises(switches.SizingError):
        switches.dac_widths(45.47, ron=lambda kind, width, fingers: value)


def test_dac_widths_fail_when_no_width_meets_the_target():
    with pytest.raises(switches.SizingError):
        switches.dac_widths(45.47, ron=lambda kind, width, fingers: 1e4)


def test_rail_mim_scale_is_that_of_the_rail_corner():
    assert switches.RAIL_MIM_SCALE == MIM_SCALE[corner_cap(switches.RAIL_CORNER)]


def test_sizes_meet_the_target_at_the_rail_corner(sizes):
    target = sizes["design"]["tau_input_ps"]
    for branch in schematic.BRANCHES:
        entry = sizes["dac"][branch]
        plate = switches.plate_ff(entry["capacitance_ff"], entry["w_n"], entry["w_p"], entry["fingers"])
        assert plate == pytest.approx(entry["plate_ff"], abs=0.01)
        for kind, width in (("nmos", entry["w_n"]), ("pmos", entry["w_p"])):
            assert width >= switches.FINGER_MIN_UM * entry["fingers"]
            tau = switches.rail_ron(kind, width, entry["fingers"]) * plate * 1e-3
            assert tau <= target, f"{branch} {kind}: {tau:.2f} ps at {switches.RAIL_CORNER}"

            # one grid step narrower misses
            narrower = round(width - switches.GRID_UM * entry["fingers"], 3)
            sides = {"nmos": entry["w_n"], "pmos": entry["w_p"], kind: narrower}
            plate_narrower = switches.plate_ff(entry["capacitance_ff"], sides["nmos"], sides["pmos"], entry["fingers"])
            assert switches.rail_ron(kind, narrower, entry["fingers"]) * plate_narrower * 1e-3 > target


def test_rail_corner_is_the_worst(sizes):
    for branch in schematic.BRANCHES:
        entry = sizes["dac"][branch]
        for kind, width in (("nmos", entry["w_n"]), ("pmos", entry["w_p"])):
            tau = {name: switches.rail_ron(kind, width, entry["fingers"], name) * MIM_SCALE[corner_cap(name)]
                   for name in gmid.corners()}
            assert max(tau, key=tau.get) == switches.RAIL_CORNER, f"{branch} {kind}: {tau}"
