"""The common-mode reference's DC transfer, DC output resistance and decoupling against hand values, at tt on the schematic."""

import math
import re
import tomllib
from pathlib import Path

import pytest

import kit

ROOT = Path(__file__).resolve().parent.parent
BETA = 2 / 3             # dFB/dVCM of the feedback divider, VCM + (VDD - VCM)/3
OFFSETS = (0.02, -0.03)  # volts in series with the REF input, unequal and of both signs
LOAD_UA = (1.0, -2.0)    # DC current into VCM
Z_FREQUENCY = 100e6      # far above the loop's unity gain, where the capacitors set VCM's impedance
EPSILON_OX = 3.9 * 8.854e-12
TOX = 2.2404e-9          # toxo of the kit's sg13_lv_nmos
PROBES = {"gm1": "@n.xdut.xm1.nsg13_lv_nmos[gm]", "gds2": "@n.xdut.xm2.nsg13_lv_nmos[gds]",
          "gds4": "@n.xdut.xm4.nsg13_lv_pmos[gds]", "gm5": "@n.xdut.xm5.nsg13_lv_pmos[gm]",
          "gds5": "@n.xdut.xm5.nsg13_lv_pmos[gds]", "gds_sink": "@n.xdut.xmb1.nsg13_lv_nmos[gds]"}


def deck(schematic_text, header):
    """The cell with an offset source at the REF input, fed and probed."""
    if "XM2 A REF TAIL" not in schematic_text:
        raise ValueError("the schematic has no XM2 A REF TAIL line to put the offset in front of")
    text = schematic_text.replace("XM2 A REF TAIL", "XM2 A REFX TAIL").replace(
        ".ends cmref", "VOS REFX REF {vos}\n.ends cmref")
    probes = " ".join(PROBES.values())
    lines = [
        ".param vdd=1.2 vos=0 iload=0",
        "XDUT VCM IBIAS PD VDD VSS cmref",
        "VDD VDD 0 {vdd}", "VSS VSS 0 0", "VB BIAS 0 {vdd}", "IB BIAS IBIAS 5u", "VPD PD 0 0",
        "IL 0 VCM dc {iload} ac 1",
        ".control",
        "op",
        f"print {probes}",
        'echo "vcm_zero = $&v(vcm)"',
        f"ac lin 1 {Z_FREQUENCY:g} {Z_FREQUENCY:g}",
        "let z = abs(v(vcm))",
        'echo "z_ohm = $&z"',
    ]
    for index, offset in enumerate(OFFSETS):
        lines += [f"alterparam vos={offset:g}", "reset", "op", f'echo "vcm_offset{index} = $&v(vcm)"']
    lines += ["alterparam vos=0"]
    for index, current in enumerate(LOAD_UA):
        lines += [f"alterparam iload={current:g}u", "reset", "op", f'echo "vcm_load{index} = $&v(vcm)"']
    lines += [".endc", ".end"]
    return "\n".join(["* cmref hand comparison"] + header + [text] + lines) + "\n"


def figures(text):
    found = {}
    for name, probe in PROBES.items():
        match = re.search(re.escape(probe) + r" = (\S+)", text)
        if match is None:
            raise ValueError(f"no {probe} in the ngspice output")
        found[name] = abs(float(match.group(1)))
    names = ["vcm_zero", "z_ohm"] + [f"vcm_offset{k}" for k in range(len(OFFSETS))] + \
        [f"vcm_load{k}" for k in range(len(LOAD_UA))]
    for name in names:
        match = re.search(rf"^{name} = (\S+)", text, re.M)
        if match is None:
            raise ValueError(f"no {name} in the ngspice output")
        found[name] = float(match.group(1))
    return found


def loop_deck(schematic_text, header, load_ff):
    """The loop broken at the FB input (DC closed through 1 GH), the switched load as a fixed capacitor."""
    if "XM1 DA FB TAIL" not in schematic_text:
        raise ValueError("the schematic has no XM1 DA FB TAIL line to break the loop at")
    text = schematic_text.replace("XM1 DA FB TAIL", "XM1 DA FBI TAIL").replace(
        ".ends cmref", "LB FB FBI 1g\nCB FBI FBS 1\nVB FBS 0 dc 0 ac 1\n.ends cmref")
    lines = [
        "XDUT VCM IBIAS PD VDD VSS cmref",
        "VDD VDD 0 1.2", "VSS VSS 0 0", "VB BIAS 0 1.2", "IB BIAS IBIAS 5u", "VPD PD 0 0",
        f"CL VCM 0 {load_ff:g}f",
        ".control",
        "ac dec 40 1k 1g",
        "let t = -v(xdut.fb) / v(xdut.fbi)",
        "let mag = db(t)",
        "let phase = 180 / pi * cph(t)",
        "meas ac unity when mag=0",
        "meas ac at_unity find phase at=unity",
        "let margin = 180 + at_unity",
        'echo "phase_margin_deg = $&margin"',
        'echo "unity_hz = $&unity"',
        ".endc", ".end",
    ]
    return "\n".join(["* cmref loop gain"] + header + [text] + lines) + "\n"


def run(folder):
    pdk = kit.ngspice_folder()
    schematic = kit.load_script("cmref_schematic", ROOT / "cells" / "cmref" / "schematic.py")
    kit.spiceinit(folder)
    header = [f".lib {pdk}/models/cornerMOSlv.lib mos_tt", f".lib {pdk}/models/cornerRES.lib res_typ",
              f".lib {pdk}/models/cornerCAP.lib cap_typ", ".temp 27"]
    load_ff = tomllib.loads((ROOT / "sizes" / "cmref.toml").read_text())["load"]["total_ff"]
    (folder / "run.sp").write_text(deck(schematic.render(), header))
    (folder / "loop.sp").write_text(loop_deck(schematic.render(), header, load_ff))
    found = {}
    for name in ("run.sp", "loop.sp"):
        output = kit.run_ngspice(folder, name)
        found.update(figures(output) if name == "run.sp" else loop_figures(output))
    return found


def loop_figures(text):
    found = {}
    for name in ("phase_margin_deg", "unity_hz"):
        match = re.search(rf"^{name} = (\S+)", text, re.M)
        if match is None:
            raise ValueError(f"no {name} in the ngspice output")
        found[name] = float(match.group(1))
    return found


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    return run(tmp_path_factory.mktemp("cmref_hand"))


@pytest.fixture(scope="module")
def sizes():
    return tomllib.loads((ROOT / "sizes" / "cmref.toml").read_text())


def test_dc_output_against_divider(measured):
    # The divider alone gives VDD/2. The power-down switches in series with the dividers and the
    # output stage running at the sink current less the feedback divider's leave about 1 mV.
    assert abs(measured["vcm_zero"] - 0.6) <= 2e-3, measured["vcm_zero"]


def test_offset_reaches_output_through_the_divider(measured):
    # An offset at the REF input moves VCM by offset / beta; the finite loop gain takes well under 1 %.
    for index, offset in enumerate(OFFSETS):
        shift = measured[f"vcm_offset{index}"] - measured["vcm_zero"]
        hand = offset / BETA
        assert 0.97 <= shift / hand <= 1.01, (offset, shift, hand)


def test_dc_output_resistance_against_loop_gain(measured, sizes):
    # Rout = 1 / (g_out (1 + T)) with T = beta gm1 gm5 / ((gds2 + gds4) g_out), where g_out holds
    # the output devices and the feedback divider seen from VCM (three units to VDD).
    unit = sizes["divider"]["unit_kohm"] * 1e3
    g_out = measured["gds5"] + measured["gds_sink"] + 1 / (3 * unit)
    loop = BETA * measured["gm1"] * measured["gm5"] / ((measured["gds2"] + measured["gds4"]) * g_out)
    hand = 1 / (g_out * (1 + loop))
    currents = [c * 1e-6 for c in LOAD_UA]
    simulated = (measured["vcm_load0"] - measured["vcm_load1"]) / (currents[0] - currents[1])
    assert 0.67 <= simulated / hand <= 1.5, (simulated, hand, loop)


def test_impedance_above_the_loop_against_decoupling(measured, sizes):
    modulator = tomllib.loads((ROOT / "sizes" / "modulator2.toml").read_text())
    # |Z| = 1 / (2 pi f C) with C the gate oxide of the decoupling devices and the Miller capacitor.
    # Depletion under the gate and the inversion charge at VDD/2 leave the real gate capacitance
    # about 30 % under the oxide value, so the measured impedance reads up to 1.5 times the hand value.
    device, count = sizes["device"]["decoupling"], sizes["count"]
    oxide = EPSILON_OX / TOX * device["w"] * device["l"] * 1e-12 * count["decoupling_units"]
    stage = modulator["stage"]["x2"]
    density = stage["unit_ff"] * 1e-15 / stage["unit_side_um"] ** 2
    miller = density * count["miller_side_um"] ** 2 * count["miller_units"]
    hand = 1 / (2 * math.pi * Z_FREQUENCY * (oxide + miller))
    assert 1.0 <= measured["z_ohm"] / hand <= 1.6, (measured["z_ohm"], hand)


def test_phase_margin_with_the_switched_load(measured):
    # The whole switched load hangs on VCM during P2; 45 degrees is the least the design keeps
    # there at every corner in the sizing runs.
    assert measured["phase_margin_deg"] >= 45, measured
    assert 1e6 <= measured["unity_hz"] <= 10e6, measured


def test_parsers_refuse_garbled_output():
    with pytest.raises(ValueError, match="gm"):
        figures("vcm_zero = 0.6\n")
    with pytest.raises(ValueError, match="phase_margin_deg"):
        loop_figures("unity_hz = 2e6\n")
    with pytest.raises(ValueError, match="XM2"):
        deck("XM2 A REFX TAIL VSS sg13_lv_nmos\n", [])
