"""The bias reference current at tt on the schematic against the constant-gm hand value."""

import math
import re
import tomllib
from pathlib import Path

import pytest

import kit

ROOT = Path(__file__).resolve().parent.parent
PROBES = {"gm1": "@n.xdut.xmn1.nsg13_lv_nmos[gm]", "id1": "@n.xdut.xmn1.nsg13_lv_nmos[ids]",
          "id2": "@n.xdut.xmn2.nsg13_lv_nmos[ids]"}


def figures(text):
    found = {}
    for name, probe in PROBES.items():
        match = re.search(re.escape(probe) + r" = (\S+)", text)
        if match is None:
            raise ValueError(f"no {probe} in the ngspice output")
        found[name] = abs(float(match.group(1)))
    return found


def run_operating_point(folder):
    pdk = kit.ngspice_folder()
    schematic = kit.load_script("bias_schematic", ROOT / "cells" / "bias" / "schematic.py")
    (folder / "bias.spice").write_text(schematic.render())
    kit.spiceinit(folder)
    bench = (ROOT / "benches" / "bias_dc.sp").read_text().splitlines()
    circuit = bench[1:bench.index(".control")]
    deck = [bench[0], f".lib {pdk}/models/cornerMOSlv.lib mos_tt", f".lib {pdk}/models/cornerRES.lib res_typ",
            ".temp 27", ".param vdd=1.2", ".include bias.spice", *circuit,
            ".control", "op", f"print {' '.join(PROBES.values())}", ".endc", ".end"]
    (folder / "run.sp").write_text("\n".join(deck) + "\n")
    return figures(kit.run_ngspice(folder))


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    return run_operating_point(tmp_path_factory.mktemp("bias_hand"))


@pytest.fixture(scope="module")
def sizes():
    return tomllib.loads((ROOT / "sizes" / "bias.toml").read_text())


def hand_current(m, r_ohm, k):
    return 2 * (1 - 1 / math.sqrt(m)) ** 2 / (r_ohm ** 2 * k)


def test_reference_current_against_hand(measured, sizes):
    # K = mu Cox W/L of MN1 from its own operating point, R the drawn rppd at 260 Ohm/sq.
    # MN2's body effect (VSB = VR, 0.15 V) and the departure from the square law put the
    # circuit about 17 % below the hand value.
    from ancil.primitives import Resistor

    r = sizes["resistor"]
    resistor = Resistor(name="r", w=r["w"], l=r["l"], segments=r["segments"])
    k = measured["gm1"] ** 2 / (2 * measured["id1"])
    hand = hand_current(sizes["reference"]["m"], resistor.ohm(), k)
    ratio = measured["id2"] / hand
    assert 0.75 <= ratio <= 1.05, (measured, hand)


def test_reference_current_near_the_design(measured, sizes):
    assert measured["id2"] == pytest.approx(sizes["reference"]["current_ua"] * 1e-6, rel=0.1)


def test_hand_value_scales_as_one_over_r_squared():
    assert hand_current(4, 20e3, 150e-6) == pytest.approx(4 * hand_current(4, 40e3, 150e-6))
    assert hand_current(4, 20e3, 150e-6) == pytest.approx(0.5 / (4e8 * 150e-6))


def test_missing_probe_fails():
    with pytest.raises(ValueError):
        figures(f"{PROBES['gm1']} = 4e-05\n")


def test_garbled_value_fails():
    text = "".join(f"{probe} = 1e-6\n" for probe in PROBES.values()).replace("1e-6", "abc", 1)
    with pytest.raises(ValueError):
        figures(text)
