"""Bias generator sizes: constant-gm reference on an rppd resistor, start-up and mirrors, written to sizes/bias.toml."""

import argparse
import math
from pathlib import Path

from ancil import generate, tech
from ancil.primitives.resistor import HEAD_OHM_UM, SHEET_OHM, WIDTH_GROWTH, Resistor
from sizing import gmid

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "sizes" / "bias.toml"
OTA_SIZES = ROOT / "sizes" / "ota.toml"
GENERATOR = "sizing/bias.py"
DESIGN_CORNER = "tt"

# REFERENCE
# The NMOS runs at gm/ID = 6, near strong inversion where gm R = 2 (1 - 1/sqrt(m)) holds. Its VGS
# of 0.56 V then lies close to the 0.6 V that the OTA's PMOS diode leaves at an IBP output, which
# keeps the NMOS mirror error near 2 % (gm/ID = 8 left 5 %).
M_RATIO = 4
GM_ID_N = 6.0
GM_ID_P = 8.0
L_N = 2.0
L_P = 2.0
VDS_SIZING = 0.5
RES_W = 1.0
RES_SEGMENTS = 16
RES_DUMMIES = 1
SOLVE_STEPS = 4

# OUTPUTS
NMOS_OUTPUTS = ("IBP1", "IBP2", "IBP3", "IBP4")          # 5 uA drawn out of each OTA's VBP diode
PMOS_OUTPUTS = ("IB1", "IB2", "IB3", "IB4", "IBCM")      # 5 uA pushed into each NMOS diode

# START-UP AND POWER-DOWN
# The pull-up is long and narrow so that it costs about a microampere once MS2 holds ST low. The
# injector is weak on purpose: at 1 um / 2 um the outputs overshot to 3.8 times their final value
# at slow_cold after PD release, at 0.3 um / 4 um by 1.4 times, for 40 ns more of wake time.
STARTUP = {
    "pullup": {"kind": "pmos", "w": 0.3, "l": 8.0},      # MS1, VDD to ST, gate PD
    "sense": {"kind": "nmos", "w": 1.0, "l": 1.0},       # MS2, ST to VSS, gate NG
    "inject": {"kind": "nmos", "w": 0.3, "l": 4.0},      # MS3, PG to VSS, gate ST
    "clear": {"kind": "nmos", "w": 0.5, "l": 0.13},      # MS4, ST to VSS, gate PD
}
LOGIC = {"w_n": 0.5, "w_p": 1.0, "l": 0.13}


class SizingError(ValueError):
    pass


def ota_unit_current():
    sizes = generate.read_toml(OTA_SIZES, SizingError)
    try:
        return float(sizes["bias"]["ibias_ua"]) * 1e-6
    except (KeyError, TypeError, ValueError) as error:
        raise SizingError(f"{OTA_SIZES}: no [bias] ibias_ua ({error})") from error


def unit_width(kind, l_um, gm_id, current):
    point = gmid.sweep(kind, l_um, DESIGN_CORNER, vds=VDS_SIZING).at(gm_id=gm_id)
    return tech.snap(current / point["id_w"])


def point_at(kind, l_um, width, fingers, current, vsb=0.0, vds=VDS_SIZING):
    """Every table column of a device at the given current, from a table of its own width and fingers.

    The wide table of unit_width reads VGS about 40 mV low for a 1 um finger (narrow-width effect),
    which would leave the reference 4 % high.
    """
    table = gmid.sweep(kind, l_um, DESIGN_CORNER, vds=round(vds, 2), vsb=vsb, w_um=width, fingers=fingers)
    density = current / width
    return table.at(vgs=float(_interp_log(density, table["id_w"], table["vgs"])))


def _interp_log(x, xs, ys):
    import numpy as np
    if not xs[0] <= x <= xs[-1]:
        raise SizingError(f"{x:.3g} A/um lies outside the swept current density")
    return np.interp(math.log(x), np.log(xs), ys)


def ota_loads(current):
    """Voltage at an IB output (the OTA's NMOS unit diode) and at an IBP output (VDD less its PMOS diode)."""
    sizes = generate.read_toml(OTA_SIZES, SizingError)
    try:
        device = sizes["ota"]["ota1"]["device"]
        n, p = device["nmos_unit"], device["pmos_unit"]
    except KeyError as error:
        raise SizingError(f"{OTA_SIZES}: no OTA unit devices ({error})") from error
    vdd = gmid.named_corner(DESIGN_CORNER).vdd
    v_ib = point_at("nmos", n["l"], n["w"], n["ng"], current)["vgs"]
    v_ibp = vdd - point_at("pmos", p["l"], p["w"], p["ng"], current)["vgs"]
    return vdd, v_ib, v_ibp


def size():
    current = ota_unit_current()
    ng_n, w_n = fingers(unit_width("nmos", L_N, GM_ID_N, current), L_N)
    ng_p, w_p = fingers(unit_width("pmos", L_P, GM_ID_P, current), L_P)
    vdd, v_ib, v_ibp = ota_loads(current)

    # Mirror errors from channel-length modulation at tt: MP1 sees VDD - VGS1 against the diode's VSG,
    # and the outputs see the OTA's diodes. The reference is set so that the IB and IBP outputs
    # straddle the nominal current, because the NMOS side reads about 2 % above the PMOS side.
    reference = current
    vsg, vgs1 = VDS_SIZING, VDS_SIZING
    for _ in range(SOLVE_STEPS):
        p2 = point_at("pmos", L_P, w_p, ng_p, reference, vds=vsg)
        n1 = point_at("nmos", L_N, w_n, ng_n, reference, vds=vgs1)
        vsg, vgs1 = p2["vgs"], n1["vgs"]
        feed = 1 + p2["gds_id"] * (vdd - n1["vgs"] - p2["vgs"])          # I(MN1) / I(MN2)
        ib = reference * (1 + p2["gds_id"] * (vdd - v_ib - p2["vgs"]))
        ibp = reference * feed * (1 + n1["gds_id"] * (v_ibp - n1["vgs"]))
        reference *= current / ((ib + ibp) / 2)

    # R from the tabulated VGS difference of MN1 and MN2, with MN2's source lifted by VR
    n1 = point_at("nmos", L_N, w_n, ng_n, reference * feed, vds=vgs1)
    vgs1, gm1 = n1["vgs"], n1["gm_id"] * reference * feed
    vr = 0.0
    for _ in range(SOLVE_STEPS):
        vsb = round(vr, 2)
        vgs2 = point_at("nmos", L_N, tech.snap(M_RATIO * w_n), M_RATIO * ng_n, reference, vsb=vsb,
                        vds=vdd - vsg - vr)["vgs"]
        vr = vgs1 - vgs2
    if vr <= 0:
        raise SizingError(f"MN2 at {M_RATIO} units does not leave a positive VR ({vr:.3f} V)")
    r_target = vr / reference
    r_square_law = 2 * (1 - 1 / math.sqrt(M_RATIO)) / gm1

    # rppd segments of equal length that give r_target
    heads = 2 * HEAD_OHM_UM / RES_W
    squares = (r_target / RES_SEGMENTS - heads) / SHEET_OHM
    seg_l = tech.snap(squares * (RES_W + WIDTH_GROWTH))
    resistor = Resistor(name="bias_res", w=RES_W, l=seg_l, segments=RES_SEGMENTS, dummies=RES_DUMMIES)

    k_n = gm1 ** 2 / (2 * reference * feed)
    i_hand = 2 * (1 - 1 / math.sqrt(M_RATIO)) ** 2 / (resistor.ohm() ** 2 * k_n)
    return {
        "current": current, "reference": reference, "feed": feed, "ib": ib, "ibp": ibp,
        "w_n": w_n, "ng_n": ng_n, "w_p": w_p, "ng_p": ng_p, "vgs1": vgs1, "gm1": gm1, "vr": vr,
        "r_target": r_target, "r_square_law": r_square_law, "resistor": resistor, "k_n": k_n,
        "i_hand": i_hand,
    }


def fingers(width, l_um):
    """Gates per unit so that no finger is much wider than the device is long, at least 0.3 um each."""
    count = max(1, math.ceil(width / max(2 * l_um, 2.0) - 1e-9))
    while count > 1 and width / count < tech.RING_MIN_WIDTH:
        count -= 1
    step = tech.GRID * count
    return count, round(math.ceil(width / step - 1e-9) * step, 3)


# OUTPUT
def render(s):
    ng_n, w_n, ng_p, w_p = s["ng_n"], s["w_n"], s["ng_p"], s["w_p"]
    r = s["resistor"]
    lines = [f"# Generated by {GENERATOR} (python3 -m sizing.bias); do not edit.",
             "# Constant-gm bias reference, its start-up and the output mirrors of modulator2's bias cell.",
             "",
             "[reference]",
             f"current_ua = {s['current'] * 1e6:g}  # every output",
             f"reference_ua = {s['reference'] * 1e6:.3f}  # MN2 and the PMOS diode",
             f"feed_ratio = {s['feed']:.4f}  # I(MN1) / I(MN2), MP1's higher VSD",
             f"predicted_ib_ua = {s['ib'] * 1e6:.3f}  # at tt into the OTA's NMOS diode",
             f"predicted_ibp_ua = {s['ibp'] * 1e6:.3f}  # at tt out of the OTA's PMOS diode",
             f"m = {M_RATIO}  # MN2 units against MN1",
             f"gm_id_n = {GM_ID_N:g}",
             f"gm_id_p = {GM_ID_P:g}",
             f"vgs_mn1_v = {s['vgs1']:.4f}",
             f"vr_v = {s['vr']:.4f}  # VGS(MN1) - VGS(MN2) with MN2's body effect, from the gm/ID tables",
             f"r_target_kohm = {s['r_target'] / 1e3:.3f}",
             f"r_square_law_kohm = {s['r_square_law'] / 1e3:.3f}  # 2 (1 - 1/sqrt(m)) / gm1",
             f"r_drawn_kohm = {r.ohm() / 1e3:.3f}  # at 260 Ohm/sq, heads included",
             f"gm_mn1_us = {s['gm1'] * 1e6:.3f}",
             f"k_mn1_ua_v2 = {s['k_n'] * 1e6:.2f}  # gm1^2 / (2 I)",
             f"current_square_law_ua = {s['i_hand'] * 1e6:.3f}  # 2 (1 - 1/sqrt(m))^2 / (R^2 K) with the drawn R",
             "",
             "[resistor]",
             f"w = {r.w:g}",
             f"l = {r.l:g}  # each segment",
             f"segments = {r.segments}",
             f"dummies = {r.dummies}",
             "",
             "[nmos_unit]  # MN1, MN2 (m units) and every NMOS output",
             f"w = {w_n:g}", f"l = {L_N:g}", f"ng = {ng_n}",
             "",
             "[pmos_unit]  # the PMOS diode, the MN1 feed and every PMOS output",
             f"w = {w_p:g}", f"l = {L_P:g}", f"ng = {ng_p}",
             "",
             "[outputs]",
             "nmos = [" + ", ".join(f'"{name}"' for name in NMOS_OUTPUTS) + "]",
             "pmos = [" + ", ".join(f'"{name}"' for name in PMOS_OUTPUTS) + "]",
             ""]
    for name, device in STARTUP.items():
        lines += [f"[startup.{name}]", f'kind = "{device["kind"]}"', f"w = {device['w']:g}",
                  f"l = {device['l']:g}", ""]
    lines += ["[logic]  # power-down inverter and clamps",
              *(f"{key} = {value:g}" for key, value in LOGIC.items()), ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing.bias")
    parser.add_argument("--check", action="store_true", help="fail if sizes/bias.toml differs from the output")
    args = parser.parse_args(argv)
    text = render(size())
    return generate.write_or_check({OUTPUT: text}, ROOT, args.check, "python3 -m sizing.bias")


if __name__ == "__main__":
    generate.run(main, (SizingError, gmid.SimulationError, ValueError), "sizing")
