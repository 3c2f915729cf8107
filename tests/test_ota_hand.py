"""The OTA's input-pair gm and integrated noise against hand calculations, at tt on the schematic."""

import math
import re
import tomllib
from pathlib import Path

import pytest

import kit

ROOT = Path(__file__).resolve().parent.parent
K_BOLTZMANN = 1.380649e-23
GAMMA = 2 / 3  # long-channel thermal noise factor
PROBES = {"gm1": "@n.xdut.xm1.nsg13_lv_pmos[gm]", "gm3": "@n.xdut.xm3.nsg13_lv_nmos[gm]",
          "gm3c": "@n.xdut.xm3c.nsg13_lv_nmos[gm]", "gm9": "@n.xdut.xm9.nsg13_lv_pmos[gm]",
          "id1": "@n.xdut.xm1.nsg13_lv_pmos[ids]"}


def figures(text):
    found = {}
    for name, probe in PROBES.items():
        match = re.search(re.escape(probe) + r" = (\S+)", text)
        if match is None:
            raise ValueError(f"no {probe} in the ngspice output")
        found[name] = abs(float(match.group(1)))
    match = re.search(r"^noise_uv = (\S+)", text, re.M)
    if match is None:
        raise ValueError("no noise_uv in the ngspice output")
    found["noise_uv"] = float(match.group(1))
    return found


def run_noise_bench(folder, name="ota1"):
    pdk = kit.ngspice_folder()
    schematic = kit.load_script("ota_schematic", ROOT / "cells" / "ota" / "schematic.py")
    (folder / "ota.spice").write_text(schematic.render(name))
    kit.spiceinit(folder)
    bench = (ROOT / "benches" / f"{name}_noise.sp").read_text().splitlines()
    probes = " ".join(PROBES.values())
    body = [line if line != "run" else f"op\nprint {probes}\nrun" for line in bench[1:]]
    header = [bench[0], f".lib {pdk}/models/cornerMOSlv.lib mos_tt", f".lib {pdk}/models/cornerCAP.lib cap_typ",
              ".temp 27", ".param vdd=1.2 full_scale=0.6 sample_rate=32e6", ".include ota.spice"]
    (folder / "run.sp").write_text("\n".join(header + body) + "\n")
    return figures(kit.run_ngspice(folder))


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    return run_noise_bench(tmp_path_factory.mktemp("ota_hand"))


@pytest.fixture(scope="module")
def sizes():
    return tomllib.loads((ROOT / "sizes" / "ota.toml").read_text())


def test_input_pair_gm_against_hand(measured, sizes):
    # gm = (gm/ID) ID with the design's gm/ID and half the tail current
    from sizing import ota
    hand = ota.GM_ID_INPUT * sizes["ota"]["ota1"]["tail_ua"] * 1e-6 / 2
    assert 0.8 <= measured["gm1"] / hand <= 1.25, (measured["gm1"], hand)


def test_integrated_noise_against_hand(measured, sizes):
    # 2 kT gamma (1 + (gm3 + gm3c)/gm1 + gm9/gm1) / (beta CL) with the sizing code's beta and load.
    # The hand value leaves out the CMFB and bias noise and the loop's peaking, which add,
    # and the OTA's own output capacitance, which subtracts; the measured figure reads higher.
    ota = sizes["ota"]["ota1"]
    sinks = measured["gm3"] + measured["gm3c"]
    excess = GAMMA * (1 + sinks / measured["gm1"] + measured["gm9"] / measured["gm1"])
    hand = 2 * K_BOLTZMANN * 300.15 * excess / (ota["beta_integrate"] * ota["load_integrate_ff"] * 1e-15)
    ratio = measured["noise_uv"] * 1e-6 / math.sqrt(hand)
    assert 1.0 <= ratio <= 1.5, ratio


def test_missing_probe_fails():
    with pytest.raises(ValueError):
        figures("noise_uv = 500\n")


def test_garbled_noise_line_fails():
    text = "".join(f"{probe} = 1e-3\n" for probe in PROBES.values()) + "noise_uv = abc\n"
    with pytest.raises(ValueError):
        figures(text)
