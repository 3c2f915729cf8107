"""Integrator OTA requirements and device sizes, written to sizes/ota.toml."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from sizing import gmid
from sizing import integrator as stage_budget

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "sizes" / "ota.toml"
GENERATOR = "sizing/ota.py"

# BIAS
IBIAS_A = 5e-6           # reference current into each OTA, and the unit of every mirror
BIAS_BRANCHES = 4        # IBIAS, VBP and the two cascode-gate diodes, one unit each
INPUT_CM_FRACTION = 0.25  # summing-node common mode as a fraction of VDD (PMOS pair headroom at slow_cold)

# DEVICE CHOICES
# The kit's nmos has an intrinsic gain near 25 even at L = 1 um (pmos 50 to 190), so the
# nmos cascode side sets the gain and gets the long devices.
L_INPUT = 0.18
L_PMOS = 0.5             # tail, sources and the VBP mirror
L_NMOS = 1.0             # sinks and the IBIAS mirror
L_NCASCODE = 1.5
L_PCASCODE = 0.5
L_BIAS_DIODE = 2.0       # the two low-current diodes that set the cascode gates
GM_ID_INPUT = 18.0
GM_ID_PMOS = 14.0
GM_ID_NMOS = 14.0
GM_ID_NCASCODE = 16.0
GM_ID_PCASCODE = 16.0
VDS_SIZING = 0.3
CASCODE_MARGIN_V = 0.02   # drain-source room above vdsat for the sink and source under a cascode
# The step deck needs about 1.6 times the single-pole gm at slow_hot, for the feedthrough dip,
# the slewing and the switches that the settling model leaves out.
GM_MARGIN = 1.6
MAX_FINGER_UM = 4.0

# CMFB AND POWER-DOWN DEVICES
# Part of each sink is driven by the CMFB and the rest by the bias, so that the CMC node carries
# less gate capacitance against the CMFB's switched capacitor and settles in fewer clocks.
CMFB_SHARE = 0.35
CMFB_TAU_S = 2e-9        # R C of a CMFB switch with its Cs, at slow_cold
CMFB_SWITCH_MIN_UM = 0.5
CMFB_SWITCH_FINGER_UM = 2.0
LOGIC = {"w_n": 0.5, "w_p": 1.0, "l": 0.13}

# INTEGRATOR SWITCHES
SWITCH_TAU_S = 0.4e-9     # R C of each branch, two switches in series
SWITCH_L = 0.13
SWITCH_GRID_UM = 0.005
TOP_FINGER_MIN_UM = 0.3

# Supply cap of the sizing. ota2 is given ota1's current: at the plan's 200 uA share its settling
# error in the step deck on the schematic was 3.4 % at slow_hot, which the model turns into 37.6 dB
# of rejection (39.7 dB with ota1's error), below the locked 40 dB. Its supply row keeps the plan's
# share and stands open in signoff/pending.
SUPPLY_CAP_A = {"ota1": 300e-6, "ota2": 300e-6}

OTAS = {
    "ota1": {"stage": "x1", "cascode_share": 0.35},
    "ota2": {"stage": "x2", "cascode_share": 0.35},
}
DESIGN_CORNER = "tt"


class SizingError(ValueError):
    pass


def fingers_for(width, even=False, minimum=1):
    count = max(minimum, math.ceil(width / MAX_FINGER_UM - 1e-9))
    if even and count % 2:
        count += 1
    finger = math.ceil(width / count / 0.005 - 1e-6) * 0.005
    return count, round(finger * count, 3)


def density(kind, l_um, corner, gm_id, vds=VDS_SIZING):
    return gmid.sweep(kind, l_um, corner, vds=vds).at(gm_id=gm_id)


def at_density(kind, l_um, corner, id_w, vds=VDS_SIZING):
    """Every column at a given current per um, by interpolation on the rising current."""
    table = gmid.sweep(kind, l_um, corner, vds=vds)
    current = table["id_w"]
    if not current[0] <= id_w <= current[-1]:
        raise SizingError(f"{kind} L={l_um} at {corner}: {id_w:.3g} A/um is outside the sweep")
    vgs = float(np.interp(np.log(id_w), np.log(current), table["vgs"]))
    return table.at(vgs=vgs)


# REQUIREMENTS
def requirements(name, input_ff, data, corners, steps, cmfb_ff):
    stage = stage_budget.stages(data)[OTAS[name]["stage"]]
    loads = stage_budget.phase_loads(stage, input_ff, cmfb_ff)
    rows = {}
    for corner in corners.values():
        peak = stage.state_peak_fs * corner.full_scale
        step = steps[stage.name] * corner.full_scale / 2
        hold_step = peak / 2 * stage.sampling_ff / (stage.sampling_ff + loads["sample"][1])
        rows[corner.name] = {
            "swing_v": peak,
            "integrate_step_v": step,
            "sample_step_v": hold_step,
            "noise_budget_uv": math.sqrt(stage_budget.noise_budget_v2(stage, corner.temp)) * 1e6,
        }
    return stage, loads, rows


def required_gm(loads, rows, slew_current):
    need = 0.0
    for row in rows.values():
        for phase, step in (("integrate", row["integrate_step_v"]), ("sample", row["sample_step_v"])):
            beta, load = loads[phase]
            need = max(need, stage_budget.required_gm(step, load * 1e-15, beta, slew_current))
    return need


# SIZING
def size(name, data, corners, steps):
    unit2 = stage_budget.stages(data)["x2"].unit_ff
    cmfb_ff = (stage_budget.CMFB_SENSE_UNITS * unit2, stage_budget.CMFB_SWITCHED_UNITS * unit2)
    share = OTAS[name]["cascode_share"]
    input_pair = density("pmos", L_INPUT, DESIGN_CORNER, GM_ID_INPUT)

    # smallest even tail count whose pair gm settles both phases; the slew current is the
    # smaller of half the tail and the cascode branch
    tail_units = 2
    while True:
        tail = tail_units * IBIAS_A
        w_in = tail / 2 / input_pair["id_w"]
        input_ff = w_in * input_pair["cgg_w"] * 1e15
        stage, loads, rows = requirements(name, input_ff, data, corners, steps, cmfb_ff)
        slew = min(tail / 2, max(1, round(share * tail_units)) * IBIAS_A)
        try:
            gm = required_gm(loads, rows, slew)
        except stage_budget.SizingError:
            gm = math.inf
        if GM_ID_INPUT * tail / 2 >= gm * GM_MARGIN:
            break
        tail_units += 2
        if tail_units > 400:
            raise SizingError(f"{name}: no tail current up to 2 mA settles the integrator")

    # the supply budget caps the tail; the settling rows then show the shortfall
    budget_units = round(SUPPLY_CAP_A[name] / IBIAS_A) - BIAS_BRANCHES
    capped = False
    while tail_units > 2 and tail_units + 2 * max(1, round(share * tail_units)) > budget_units:
        tail_units -= 2
        capped = True
    tail = tail_units * IBIAS_A
    w_in = tail / 2 / input_pair["id_w"]
    input_ff = w_in * input_pair["cgg_w"] * 1e15
    stage, loads, rows = requirements(name, input_ff, data, corners, steps, cmfb_ff)
    cascode_units = max(1, round(share * tail_units))
    cascode = cascode_units * IBIAS_A
    sink_units = tail_units // 2 + cascode_units
    trim_units = max(1, round(CMFB_SHARE * sink_units))

    # widths from the design corner's current densities
    unit_p = IBIAS_A / density("pmos", L_PMOS, DESIGN_CORNER, GM_ID_PMOS)["id_w"]
    unit_n = IBIAS_A / density("nmos", L_NMOS, DESIGN_CORNER, GM_ID_NMOS)["id_w"]
    ncas = cascode / density("nmos", L_NCASCODE, DESIGN_CORNER, GM_ID_NCASCODE)["id_w"]
    pcas = cascode / density("pmos", L_PCASCODE, DESIGN_CORNER, GM_ID_PCASCODE)["id_w"]
    ng_in, w_in = fingers_for(w_in, even=True, minimum=4)
    unit_p_ng, unit_p = fingers_for(unit_p)
    unit_n_ng, unit_n = fingers_for(unit_n)
    ng_ncas, ncas = fingers_for(ncas, even=True)
    ng_pcas, pcas = fingers_for(pcas, even=True)

    # cascode gates: a diode of one unit current at the gate voltage each cascode needs
    tt = gmid.named_corner(DESIGN_CORNER)
    ncas_point = at_density("nmos", L_NCASCODE, tt.name, cascode / ncas)
    sink_point = at_density("nmos", L_NMOS, tt.name, IBIAS_A / unit_n)
    vbnc = ncas_point["vgs"] + sink_point["vdsat"] + CASCODE_MARGIN_V
    pcas_point = at_density("pmos", L_PCASCODE, tt.name, cascode / pcas)
    source_point = at_density("pmos", L_PMOS, tt.name, IBIAS_A / unit_p)
    vsg_pc = pcas_point["vgs"] + source_point["vdsat"] + CASCODE_MARGIN_V
    bnc = diode_width("nmos", vbnc, tt.name)
    bpc = diode_width("pmos", vsg_pc, tt.name)

    devices = {
        "input": {"kind": "pmos", "w": w_in, "l": L_INPUT, "ng": ng_in},
        "pmos_unit": {"kind": "pmos", "w": unit_p, "l": L_PMOS, "ng": unit_p_ng},
        "nmos_unit": {"kind": "nmos", "w": unit_n, "l": L_NMOS, "ng": unit_n_ng},
        "ncascode": {"kind": "nmos", "w": ncas, "l": L_NCASCODE, "ng": ng_ncas},
        "pcascode": {"kind": "pmos", "w": pcas, "l": L_PCASCODE, "ng": ng_pcas},
        "nbias_diode": {"kind": "nmos", "w": bnc, "l": L_BIAS_DIODE, "ng": 1},
        "pbias_diode": {"kind": "pmos", "w": bpc, "l": L_BIAS_DIODE, "ng": 1},
    }
    counts = {"tail_units": tail_units, "source_units": cascode_units, "sink_units": sink_units,
              "trim_units": trim_units}
    currents = {"tail_ua": tail * 1e6, "cascode_ua": cascode * 1e6, "sink_ua": sink_units * IBIAS_A * 1e6,
                "supply_ua": (tail + 2 * cascode + BIAS_BRANCHES * IBIAS_A) * 1e6}
    switch_n, switch_fingers = cmfb_switch(cmfb_ff[1], rows)
    return {"stage": stage, "loads": loads, "rows": rows, "devices": devices, "counts": counts,
            "currents": currents, "gm_required": gm, "capped": capped,
            "gm_design_ms": GM_ID_INPUT * tail / 2 * 1e3,
            "cmfb_switch": {"w_n": switch_n, "w_p": 2 * switch_n, "l": SWITCH_L, "fingers": switch_fingers},
            "input_ff": input_ff, "cmfb_ff": cmfb_ff, "predicted": predict(devices, counts, corners),
            "vbnc_v": vbnc, "vsg_pc_v": vsg_pc}


def cmfb_switch(switched_ff, rows, corner_name="slow_cold"):
    """NMOS width (pmos twice) and fingers of the CMFB transmission gates.

    The gate that joins Cs to an output passes VDD/2 plus or minus half the state's peak, where a
    transmission gate at slow_cold is weakest; R Cs must stay within CMFB_TAU_S, or the slow charge
    sharing shows up as a differential settling error in the sample phase.
    """
    corner = gmid.named_corner(corner_name)
    half = rows[corner.name]["swing_v"] / 2
    nodes = np.linspace(corner.vdd / 2 - half, corner.vdd / 2 + half, 7)
    ron = float(np.max(gmid.tg_ron(1.0, 2.0, SWITCH_L, corner.name, nodes)))
    width = max(CMFB_SWITCH_MIN_UM, ron * switched_ff * 1e-15 / CMFB_TAU_S)
    fingers = max(1, math.ceil(width / CMFB_SWITCH_FINGER_UM - 1e-9))
    finger = math.ceil(width / fingers / 0.005 - 1e-6) * 0.005
    return round(finger * fingers, 3), fingers


def diode_width(kind, vgs, corner):
    """Width of an L_BIAS_DIODE diode that carries IBIAS at this |Vgs|."""
    table = gmid.sweep(kind, L_BIAS_DIODE, corner, vds=vgs)
    point = table.at(vgs=vgs)
    width = IBIAS_A / point["id_w"]
    return max(0.15, round(math.ceil(width / 0.005) * 0.005, 3))


def predict(devices, counts, corners):
    """Small-signal gain, gm and noise factor at every corner from the gm/ID tables."""
    out = {}
    tail = counts["tail_units"] * IBIAS_A
    cascode = counts["source_units"] * IBIAS_A
    sink = counts["sink_units"] * IBIAS_A
    unit_n, unit_p = devices["nmos_unit"], devices["pmos_unit"]
    for corner in corners.values():
        pair = at_density("pmos", L_INPUT, corner.name, tail / 2 / devices["input"]["w"], vds=0.4)
        sinker = at_density("nmos", L_NMOS, corner.name, IBIAS_A / unit_n["w"], vds=0.25)
        source = at_density("pmos", L_PMOS, corner.name, IBIAS_A / unit_p["w"], vds=0.25)
        ncas = at_density("nmos", L_NCASCODE, corner.name, cascode / devices["ncascode"]["w"], vds=0.3)
        pcas = at_density("pmos", L_PCASCODE, corner.name, cascode / devices["pcascode"]["w"], vds=0.3)
        gm_in = pair["gm_id"] * tail / 2
        g_fold = sinker["gds_id"] * sink + pair["gds_id"] * tail / 2
        g_n = ncas["gds_id"] / ncas["gm_id"] * g_fold
        g_p = pcas["gds_id"] / pcas["gm_id"] * source["gds_id"] * cascode
        gain = gm_in / (g_n + g_p)
        excess = 1 + sinker["gm_id"] * sink / gm_in + source["gm_id"] * cascode / gm_in
        headroom = corner.vdd - (sinker["vdsat"] + ncas["vdsat"] + source["vdsat"] + pcas["vdsat"])
        out[corner.name] = {"gm_ms": gm_in * 1e3, "gain_db": 20 * math.log10(gain),
                            "noise_factor": excess, "swing_headroom_v": headroom}
    return out


# SWITCHES
def switch_sizes(data, corner_name="slow_cold"):
    """Integrator switch widths at slow_cold for R C = SWITCH_TAU_S with two switches per branch.

    Top-plate switches sit at the summing-node common mode (nmos); bottom-plate switches
    see the input or state swing about VDD/2 (transmission gate, nmos:pmos 1:2).
    """
    corner = gmid.named_corner(corner_name)
    cm = INPUT_CM_FRACTION * corner.vdd
    nodes = np.linspace(corner.vdd / 2 - corner.full_scale / 2, corner.vdd / 2 + corner.full_scale / 2, 7)
    bottom = np.max(gmid.tg_ron(1.0, 2.0, SWITCH_L, corner.name, nodes))
    branches = [branch for branch in data["branch"] if branch["label"].endswith("_I")]
    target = SWITCH_TAU_S / 2

    # Every top-plate switch is made of one unit finger, repeated in proportion to its capacitor,
    # so the input branches keep the same R C at every corner. The unit is sized on the smallest
    # capacitor at its own width, because a narrow finger is more resistive per um than a wide one.
    unit_ff = min(branch["capacitance_ff"] for branch in branches)
    finger = 1.0
    for _ in range(10):
        ron = gmid.switch_ron("nmos", finger, SWITCH_L, corner.name, cm)
        sized = grid(max(TOP_FINGER_MIN_UM, ron * finger * unit_ff * 1e-15 / target), math.ceil)
        if sized == finger:
            break
        finger = sized

    result = {}
    for branch in branches:
        c = branch["capacitance_ff"] * 1e-15
        r_each = SWITCH_TAU_S / c / 2
        fingers = max(1, round(branch["capacitance_ff"] / unit_ff))
        width = round(grid(finger * branch["capacitance_ff"] / unit_ff / fingers, round) * fingers, 3)
        result[branch["name"]] = {"capacitance_ff": branch["capacitance_ff"],
                                  "ron_ohm": r_each,
                                  "top_nmos_w": width,
                                  "top_nmos_fingers": fingers,
                                  "top_nmos_ron_ohm": gmid.switch_ron("nmos", width, SWITCH_L, corner.name, cm,
                                                                      fingers=fingers),
                                  "bottom_tg_nmos_w": round(bottom / r_each, 2)}
    return result, finger, bottom


def grid(value, rounding):
    return round(rounding(value / SWITCH_GRID_UM - 1e-6) * SWITCH_GRID_UM, 3)


# OUTPUT
def render(results, switches, top_finger, bottom_ron):
    lines = [f"# Generated by {GENERATOR} (python3 -m sizing.ota); do not edit.",
             "# Integrator OTA requirements at every locked corner, device sizes and integrator switch sizes.",
             "",
             "[bias]",
             f"ibias_ua = {IBIAS_A * 1e6:g}",
             f"input_cm_fraction = {INPUT_CM_FRACTION:g}  # summing-node common mode / VDD",
             f"window_ns = {stage_budget.WINDOW_S * 1e9:g}",
             f"settling_error = {stage_budget.SETTLING_ERROR:g}",
             f"phase_margin_deg = {stage_budget.PHASE_MARGIN_DEG:g}",
             f"offset_max_mv = {stage_budget.OFFSET_MAX_V * 1e3:g}",
             f"cmfb_settle_ns = {stage_budget.CMFB_SETTLE_S * 1e9:g}",
             f"slew_time_max_ns = {stage_budget.SLEW_TIME_MAX_S * 1e9:g}",
             ""]
    for name, r in results.items():
        stage, loads = r["stage"], r["loads"]
        lines += [f"[ota.{name}]",
                  f'stage = "{stage.name}"',
                  f"ci_ff = {stage.ci_ff:.2f}",
                  f"summing_ff = {stage.summing_ff:.2f}  # every branch into the summing node, one side",
                  f"sampling_ff = {stage.sampling_ff:.2f}  # every branch sampling the output, one side",
                  f"summing_parasitic_ff = {stage_budget.SUMMING_PARASITIC_FF:g}",
                  f"output_parasitic_ff = {stage_budget.OUTPUT_PARASITIC_FF:g}",
                  f"input_ff = {r['input_ff']:.1f}  # input pair gate capacitance from the gm/ID table",
                  f"cmfb_sense_ff = {r['cmfb_ff'][0]:.2f}",
                  f"cmfb_switched_ff = {r['cmfb_ff'][1]:.2f}",
                  f"beta_integrate = {loads['integrate'][0]:.4f}",
                  f"load_integrate_ff = {loads['integrate'][1]:.1f}",
                  f"beta_sample = {loads['sample'][0]:.4f}",
                  f"load_sample_ff = {loads['sample'][1]:.1f}",
                  f"gm_required_ms = {r['gm_required'] * 1e3:.3f}",
                  f"gm_design_ms = {r['gm_design_ms']:.3f}  # at the design gm/ID; below the requirement when the budget caps the tail",
                  f"capped_by_supply_budget = {str(r['capped']).lower()}",
                  f"gain_required_db = {r['gain_required_db']:.1f}",
                  f"loop_bandwidth_required_mhz = {r['loop_bandwidth_mhz']:.1f}",
                  f"supply_budget_ua = {stage_budget.CURRENT_BUDGET_A[stage.name] * 1e6:g}",
                  f"noise_excess_allowed = {r['excess_allowed']:.3f}",
                  *(f"{key} = {value:.1f}" for key, value in r["currents"].items()),
                  *(f"{key} = {value}" for key, value in r["counts"].items()),
                  f"vbnc_design_v = {r['vbnc_v']:.3f}",
                  f"vsg_pcascode_design_v = {r['vsg_pc_v']:.3f}",
                  ""]
        switch = r["cmfb_switch"]
        lines += [f"[ota.{name}.cmfb_switch]  # each transmission gate of the CMFB",
                  f"w_n = {switch['w_n']:g}", f"w_p = {switch['w_p']:g}", f"l = {switch['l']:g}",
                  f"fingers = {switch['fingers']}", "",
                  f"[ota.{name}.logic]  # power-down inverter and pull devices",
                  *(f"{key} = {value:g}" for key, value in LOGIC.items()), ""]
        for device, values in r["devices"].items():
            lines += [f"[ota.{name}.device.{device}]",
                      f'kind = "{values["kind"]}"', f"w = {values['w']:g}", f"l = {values['l']:g}",
                      f"ng = {values['ng']}", ""]
        for corner, row in r["rows"].items():
            p = r["predicted"][corner]
            lines += [f"[ota.{name}.corner.{corner}]",
                      *(f"{key} = {value:.4g}" for key, value in row.items()),
                      *(f"predicted_{key} = {value:.4g}" for key, value in p.items()),
                      ""]
    lines += ["[switch]",
              "corner = \"slow_cold\"",
              f"tau_ns = {SWITCH_TAU_S * 1e9:g}",
              f"top_finger_um = {top_finger:g}  # unit finger of every top-plate nmos, at the summing-node common mode",
              f"bottom_tg_ron_ohm_um = {bottom_ron:.1f}  # per um of nmos width (pmos twice), worst over the swing",
              ""]
    for branch, values in switches.items():
        lines += [f"[switch.{branch}]", *(f"{key} = {value:.4g}" for key, value in values.items()), ""]
    return "\n".join(lines)


def run():
    data = stage_budget.read_modulator()
    loop = stage_budget.loop_from(data)
    corners = gmid.corners()
    steps = stage_budget.state_steps(loop, data["loop"]["wanted_dbfs"])
    results = {name: size(name, data, corners, steps) for name in OTAS}
    betas = {r["stage"].name: r["loads"]["integrate"][0] for r in results.values()}
    gain = stage_budget.minimum_gain(loop, betas)
    for r in results.values():
        beta, load = r["loads"]["integrate"]
        r["gain_required_db"] = 20 * math.log10(gain)
        r["loop_bandwidth_mhz"] = beta * r["gm_required"] / (2 * math.pi * load * 1e-15) / 1e6
        hot = max(gmid.corners().values(), key=lambda c: c.temp)
        allowed = stage_budget.noise_budget_v2(r["stage"], hot.temp)
        r["excess_allowed"] = allowed / stage_budget.ota_noise_v2(1.0, beta, load * 1e-15, hot.temp)
    switches, finger, bottom = switch_sizes(data)
    return results, render(results, switches, finger, bottom)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing.ota")
    parser.add_argument("--check", action="store_true", help="fail if sizes/ota.toml differs from the output")
    args = parser.parse_args(argv)
    _, text = run()
    if args.check:
        if not OUTPUT.is_file() or OUTPUT.read_text() != text:
            print(f"{OUTPUT.relative_to(ROOT)} differs from {GENERATOR}; run python3 -m sizing.ota", file=sys.stderr)
            return 1
        return 0
    OUTPUT.write_text(text)
    print(f"wrote {OUTPUT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
