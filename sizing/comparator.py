import argparse
import math
from pathlib import Path

from ancil import generate, tech
from model import comparator as model
from model import design
from sizing import gmid
from sizing.integrator import WINDOW_S

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "sizes" / "comparator.toml"
MODULATOR = ROOT / "sizes" / "modulator2.toml"
GENERATOR = "sizing/comparator.py"
DESIGN_CORNER = "tt"

# PLAN AND TIMING CONTRACT
PERIOD_S = 1 / design.FS
EARLY_LEAD_S = 0.3e-9        # P1E falls, and CKC rises, at least this long before P1
DAC_LOGIC_S = 1.0e-9         # bit to DAC bottom plates: the gating and the rail switch drivers
PLAN_DECISION_S = 2.0e-9     # the comparator's share in the plan's budget table
PLAN_CURRENT_A = 20e-6
INPUT_DELTA_V = 1e-3         # differential input of the decision-time row

# DEVICES
L = 0.13
INPUT_CM_FRACTION = 0.5      # adder top plates on VDD/2 from the common-mode reference
INPUT_FINGERS = 8
# The input pair is 0.2 um long, because the kit draws a 2 nm length deviation for every device,
# which at 0.13 um put the offset's three sigma past the model's limit. Shorter is also slower here:
# at slow_cold the threshold rises at short lengths, and the VDD/2 common mode leaves the pair only
# 0.1 V of drive. Its width follows from the input capacitance, 48.5 fF with the wiring of the drawn
# cell, which the decision time at slow_cold needs (25 fF left it at 2.4 ns). The limits below take
# the adder's full scale with that capacitance, 14 % lower than the model's with 10 fF.
INPUT_L = 0.2
INPUT_BUDGET_FF = 48.5
WIRING_FF = 8.5              # 8.2 fF on INP and INN in the merged netlist
TAIL = {"w": 2.0, "fingers": 2}
# The NMOS latch carries the input pair's current into the outputs with the drains as sources, so
# its threshold sets when the outputs start to fall. At 0.25 um it is 90 mV lower than at 0.13 um at
# slow_cold.
LATCH_N = {"w": 3.0, "fingers": 4, "l": 0.25}
LATCH_P = {"w": 2.0, "fingers": 4}
RESET = {"w": 1.0, "fingers": 1}
# Each StrongARM output reaches the SR latch through two inverters. The first has a strong PMOS, so
# it switches once the output has fallen by a PMOS threshold; at slow_cold the output took
# 1.3 ns from half the supply down to where the NAND latch flipped. The inverters also keep the
# latch's state-dependent load off the StrongARM outputs. The NAND pull-downs are 2 um, because a
# falling Q passes two of them in series after QB has risen.
FIRST = {"w_n": 0.3, "w_p": 2.0, "l": 0.13, "fingers": 1}
SECOND = {"w_n": 1.0, "w_p": 1.0, "l": 0.13, "fingers": 1}
LOGIC = {"w_n": 2.0, "w_p": 2.0, "l": 0.13, "fingers": 2}
LOAD_FF = 10.0               # DAC logic on Q and on QB, the bench's load

# Drain and source junctions are not in the gm/ID tables. The hand estimate takes 0.6 fF per um of
# width for each, from the kit's area and sidewall capacitance at a 0.3 um diffusion, near 0 V.
JUNCTION_FF_PER_UM = 0.6


class SizingError(ValueError):
    pass


def floor_width(width, fingers):
    step = tech.GRID * fingers
    return round(math.floor(width / step + 1e-9) * step, 3)


# INPUT PAIR
def input_pair(corner=DESIGN_CORNER):
    """Width of each input device from the input capacitance, less the wiring."""
    vdd = gmid.named_corner(corner).vdd
    vcm = INPUT_CM_FRACTION * vdd
    point = gmid.sweep("nmos", INPUT_L, corner, vds=vcm).at(vgs=vcm)
    room = INPUT_BUDGET_FF - WIRING_FF
    if not room > 0:
        raise SizingError(f"the wiring's {WIRING_FF} fF leaves nothing of the {INPUT_BUDGET_FF} fF input")
    width = floor_width(room * 1e-15 / point["cgg_w"], INPUT_FINGERS)
    if width / INPUT_FINGERS < tech.RING_MIN_WIDTH:
        raise SizingError(f"input device of {width} um leaves fingers below {tech.RING_MIN_WIDTH} um")
    return {"w": width, "fingers": INPUT_FINGERS, "cgg_ff": width * point["cgg_w"] * 1e15, "vcm": vcm}


# HAND DECISION TIME
def decision_time(widths, corner=DESIGN_CORNER, delta_v=INPUT_DELTA_V):
    """Decision time from CK to the SR latch output, by phases (Razavi's StrongARM analysis).

    The tail's on-resistance and the input pair's current fix the tail node. The input pair then
    discharges the drain nodes by VTHN until the NMOS latch conducts (t1), and the outputs by |VTHP|
    until the PMOS latch conducts (t2), which leaves the outputs apart by gm/ID |VTHP| times the
    input. Regeneration grows that with the latch's C/gm to half the supply (t3), and the SR latch
    adds two inverters, a PMOS pull-up and a series NMOS pull-down (t4).
    """
    info = gmid.named_corner(corner)
    vdd = info.vdd
    vcm = INPUT_CM_FRACTION * vdd
    half = vdd / 2
    n_table = gmid.sweep("nmos", L, corner, vds=half)
    latch_table = gmid.sweep("nmos", LATCH_N["l"], corner, vds=half)
    p_table = gmid.sweep("pmos", L, corner, vds=half)
    in_table = gmid.sweep("nmos", INPUT_L, corner, vds=half)
    w_in, w_tail = widths["input"], widths["tail"]
    w_n, w_p, w_reset = widths["latch_n"], widths["latch_p"], widths["reset"]
    ron_tail = gmid.switch_ron("nmos", w_tail, L, corner, 0.05, fingers=widths["tail_fingers"])

    # tail node: 2 I_in(vcm - vs) R_tail = vs
    low, high = 0.0, vcm - 0.15
    for _ in range(60):
        vs = (low + high) / 2
        current = in_table.at(vgs=vcm - vs)["id_w"] * w_in
        low, high = (low, vs) if 2 * current * ron_tail < vs else (vs, high)
    point_in = in_table.at(vgs=vcm - vs)
    current = point_in["id_w"] * w_in
    vthn = point_in["vth"]
    vthp = p_table.at(vgs=half)["vth"]

    n_on, p_on, latch_on = n_table.at(vgs=half), p_table.at(vgs=half), latch_table.at(vgs=half)
    junction = JUNCTION_FF_PER_UM * 1e-15
    c_drain = (w_in * (point_in["cgd_w"] + junction) + w_n * (latch_on["cgg_w"] - latch_on["cgd_w"] + junction)
               + w_reset * (p_on["cgd_w"] + junction))
    gate_first = FIRST["w_n"] * n_on["cgg_w"] + FIRST["w_p"] * p_on["cgg_w"]
    c_out = (w_n * (latch_on["cgd_w"] + junction + latch_on["cgg_w"]) + w_p * (p_on["cgd_w"] + junction + p_on["cgg_w"])
             + w_reset * (p_on["cgd_w"] + junction) + gate_first)
    t1 = c_drain * vthn / current
    t2 = c_out * vthp / current
    gain = point_in["gm_id"] * vthp
    gm_latch = latch_on["gm_id"] * latch_on["id_w"] * w_n + p_on["gm_id"] * p_on["id_w"] * w_p
    tau = c_out / gm_latch
    t3 = tau * math.log(half / (gain * delta_v))

    # Inverters and SR latch, each stage C (VDD/2) / I at full drive. The first inverter's input is
    # the StrongARM output, a ramp at the input pair's current, which adds half its transition
    # time; the second NAND's input comes from the first NAND, about twice its step delay.
    n_full, p_full = n_table.at(vgs=vdd), p_table.at(vgs=vdd)

    def gate(sizes, table):
        return (sizes["w_n"] * table[0]["cgg_w"] + sizes["w_p"] * table[1]["cgg_w"])

    def drains(sizes, parallel_p=1):
        return (parallel_p * sizes["w_p"] * (p_full["cgd_w"] + junction) + sizes["w_n"] * (n_full["cgd_w"] + junction))

    ramp = c_out * vdd / current
    t_first = (gate(SECOND, (n_on, p_on)) + drains(FIRST)) * half / (p_full["id_w"] * FIRST["w_p"]) + ramp / 2
    t_second = (gate(LOGIC, (n_on, p_on)) + drains(SECOND)) * half / (n_full["id_w"] * SECOND["w_n"])
    c_node = LOAD_FF * 1e-15 + gate(LOGIC, (n_on, p_on)) + drains(LOGIC, 2)
    t_up = c_node * half / (p_full["id_w"] * LOGIC["w_p"])
    t_down = c_node * half / (n_full["id_w"] * LOGIC["w_n"] / 2)
    t4 = t_first + t_second + t_up + t_down + t_up
    return {"vs": vs, "current": current, "gm_in": point_in["gm_id"] * current, "c_drain": c_drain,
            "c_out": c_out, "gain": gain, "gm_latch": gm_latch, "tau": tau,
            "ramp": ramp, "t1": t1, "t2": t2, "t3": t3, "t4": t4, "total": t1 + t2 + t3 + t4}


# LIMITS
def decision_budget(period=PERIOD_S, lead=EARLY_LEAD_S, window=WINDOW_S, logic=DAC_LOGIC_S):
    """Time from CKC to the bit that still leaves the OTA its window before P2 ends.

    P2 ends half a period after P1 falls less the non-overlap, and P2 rises the non-overlap after
    P1 falls, so the non-overlap drops out: CKC to the end of P2 is T/2 + the early lead.
    """
    budget = period / 2 + lead - window - logic
    if not budget > 0:
        raise SizingError(f"the clock leaves no decision time ({budget * 1e9:.2f} ns)")
    return budget


def adder_vq_ratio(input_ff, path=MODULATOR):
    """Adder full scale over the modulator's with input_ff on each comparator input: the b3 branch
    over everything on the adder node."""
    sizes = generate.read_toml(path, SizingError)
    try:
        unit = float(sizes["stage"]["adder"]["unit_ff"])
        units = {entry["name"]: int(entry["units"]) for entry in sizes["branch"]
                 if entry["destination"] == "adder_I"}
        b3 = units["b3"] * unit
    except (KeyError, TypeError, ValueError) as error:
        raise SizingError(f"{path}: no adder branches ({error})") from None
    return b3 / (sum(units.values()) * unit + input_ff)


def limits(study=None):
    """The limits in volts take the adder's full scale with the comparator as built, which is lower
    than the model's because the input holds more than the model's 10 fF."""
    study = model.study(kinds=("offset", "memory", "noise")) if study is None else study
    wanted, model_vq = model.plan()
    vq_ratio = min(model_vq, adder_vq_ratio(INPUT_BUDGET_FF))
    full_scale = model.lowest_full_scale()
    budget = decision_budget()
    result = {"decision_budget_s": budget, "decision_s": min(budget, PLAN_DECISION_S),
              "current_a": PLAN_CURRENT_A, "vq_v": model.volts(1, full_scale, vq_ratio), "full_scale": full_scale,
              "wanted_dbfs": wanted, "vq_ratio": vq_ratio, "model_vq_ratio": model_vq}
    for kind in ("offset", "memory", "noise"):
        entry = study[kind]
        result[kind] = {"units": entry["limit"], "v": model.volts(entry["limit"], full_scale, vq_ratio),
                        "scenario": entry["scenario"], "case": entry["case"]}
    return result


def size(study=None):
    pair = input_pair()
    widths = {"input": pair["w"], "tail": TAIL["w"], "tail_fingers": TAIL["fingers"], "latch_n": LATCH_N["w"],
              "latch_p": LATCH_P["w"], "reset": RESET["w"]}
    return {"pair": pair, "hand": decision_time(widths), "limits": limits(study)}


# OUTPUT
def device(name, kind, width, fingers, note, length=L):
    return [f"[{name}]  # {note}", f'kind = "{kind}"', f"w = {width:g}", f"l = {length:g}", f"fingers = {fingers}", ""]


def render(s):
    pair, hand, lim = s["pair"], s["hand"], s["limits"]
    offset, memory, noise = lim["offset"], lim["memory"], lim["noise"]
    lines = [f"# Generated by {GENERATOR} (python3 -m sizing.comparator); do not edit.",
             "# StrongARM latch and NAND SR latch of each modulator2 path: devices, limits and the hand decision time.",
             "",
             "[operating_point]  # evaluation: CK high, outputs precharged to VDD",
             f"input_cm_fraction = {INPUT_CM_FRACTION:g}  # of VDD",
             f"input_cm_v = {pair['vcm']:.3f}  # at {DESIGN_CORNER}",
             f"input_cgg_ff = {pair['cgg_ff']:.2f}  # each input device at VGS = VCM",
             f"wiring_ff = {WIRING_FF:g}",
             f"input_ff = {INPUT_BUDGET_FF:g}  # gates and wiring at each input",
             f"model_input_ff = {design.COMPARATOR_INPUT_FF:g}  # what the model assumes",
             f"load_ff = {LOAD_FF:g}  # on Q and on QB",
             ""]
    lines += device("input", "nmos", pair["w"], pair["fingers"], "each device, drawn as two DiffPair halves",
                    INPUT_L)
    lines += device("tail", "nmos", TAIL["w"], TAIL["fingers"], "gate CK, two halves")
    lines += device("latch_n", "nmos", LATCH_N["w"], LATCH_N["fingers"], "each device, sources on the input drains, two CrossPair halves",
                    LATCH_N["l"])
    lines += device("latch_p", "pmos", LATCH_P["w"], LATCH_P["fingers"], "each device, sources on VDD, two CrossPair halves")
    lines += device("reset", "pmos", RESET["w"], RESET["fingers"], "each of four, gate CK, outputs and input drains to VDD")
    lines += ["[first]  # Inverter on each StrongARM output, switching high", *(f"{key} = {value:g}" for key, value in FIRST.items()), ""]
    lines += ["[second]  # Inverter into the SR latch", *(f"{key} = {value:g}" for key, value in SECOND.items()), ""]
    lines += ["[logic]  # both Nand2 of the SR latch", *(f"{key} = {value:g}" for key, value in LOGIC.items()), ""]
    lines += ["[limits]",
              f"decision_ns = {lim['decision_s'] * 1e9:.3f}  # the plan's 2 ns, inside the clock budget below",
              f"decision_budget_ns = {lim['decision_budget_s'] * 1e9:.3f}  # T/2 + {EARLY_LEAD_S * 1e9:g} ns early lead "
              f"- {WINDOW_S * 1e9:g} ns OTA window - {DAC_LOGIC_S * 1e9:g} ns DAC logic",
              f"supply_ua = {lim['current_a'] * 1e6:g}  # the plan's share, at 32 MHz",
              f"offset_mv = {offset['v'] * 1e3:.2f}  # {offset['units']:g} Vq, {offset['scenario']} scenario, {offset['case']}",
              f"memory_mv = {memory['v'] * 1e3:.2f}  # {memory['units']:g} Vq, {memory['scenario']} scenario, {memory['case']}",
              f"noise_mv = {noise['v'] * 1e3:.2f}  # rms, {noise['units']:g} Vq, {noise['scenario']} scenario",
              f"vq_mv = {lim['vq_v'] * 1e3:.2f}  # adder full scale at the lowest full scale {lim['full_scale']:g} V",
              f"vq_ratio = {lim['vq_ratio']:.5f}  # with this comparator's input; the model has {lim['model_vq_ratio']:.5f}",
              f"sndr_cost_db = {model.COST_DB:g}  # each limit costs at most this at {lim['wanted_dbfs']:g} dBFS",
              "",
              f"[hand]  # decision time at {DESIGN_CORNER} with {INPUT_DELTA_V * 1e3:g} mV, gm/ID tables of the kit",
              f"tail_node_v = {hand['vs']:.4f}",
              f"input_current_ua = {hand['current'] * 1e6:.2f}  # each side",
              f"input_gm_us = {hand['gm_in'] * 1e6:.1f}",
              f"drain_node_ff = {hand['c_drain'] * 1e15:.2f}",
              f"output_node_ff = {hand['c_out'] * 1e15:.2f}",
              f"initial_gain = {hand['gain']:.2f}  # gm/ID |VTHP|",
              f"latch_gm_us = {hand['gm_latch'] * 1e6:.1f}",
              f"tau_ps = {hand['tau'] * 1e12:.2f}  # C/gm of the latch",
              f"t_drain_ps = {hand['t1'] * 1e12:.1f}",
              f"t_output_ps = {hand['t2'] * 1e12:.1f}",
              f"t_regenerate_ps = {hand['t3'] * 1e12:.1f}",
              f"output_ramp_ps = {hand['ramp'] * 1e12:.1f}  # StrongARM output, C VDD / I",
              f"t_logic_ps = {hand['t4'] * 1e12:.1f}  # both inverters and the SR latch",
              f"decision_ps = {hand['total'] * 1e12:.1f}",
              ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing.comparator")
    parser.add_argument("--check", action="store_true", help="fail if sizes/comparator.toml differs from the output")
    args = parser.parse_args(argv)
    text = render(size())
    return generate.write_or_check({OUTPUT: text}, ROOT, args.check, "python3 -m sizing.comparator")


if __name__ == "__main__":
    generate.run(main, (SizingError, model.ComparatorModelError, gmid.SimulationError, ValueError), "sizing")
