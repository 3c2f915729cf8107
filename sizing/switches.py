"""Input and DAC sampling switches of modulator2, written to sizes/switches.toml."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from ancil import generate
from sizing import gmid

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "sizes" / "switches.toml"
MODULATOR = ROOT / "sizes" / "modulator2.toml"
OTA_SIZES = ROOT / "sizes" / "ota.toml"
GENERATOR = "sizing/switches.py"

DESIGN_CORNER = "slow_cold"
L_UM = 0.13
FINGER_MIN_UM = 0.3        # contact across the finger (SwitchPair)
GRID_UM = 0.005
DUMMY_PMOS_UM = 0.3        # the SwitchPair's PMOS, held off; it only has to exist

# Every input and DAC branch gets the same R C through its own bottom-plate switch, an input switch
# at mid-swing at slow_cold and a DAC switch at its rail at slow_hot. The top-plate switch of the
# integrator (sizes/ota.toml) adds its own 0.2 ns.
TAU_INPUT_S = 0.1e-9
IM3_TARGET_DBC = 60.0
IM3_MARGIN_DB = 10.0       # the sizing model leaves out junction capacitance and gate-drive ripple

# INPUT GROUPS
GROUPS = {
    "b1": ("bf1", "bk1"),
    "b2": ("bf2", "bk2", "bf2x", "bk2x"),
    "b3": ("b3",),
}
DAC = ("a1", "a2", "a2x")

# DAC RAIL SWITCHES
# A rail switch conducts with its full gate drive and its source on the rail, so the threshold hardly
# matters and the mobility sets its resistance. slow_hot is therefore its worst corner, not slow_cold,
# which is the worst for a switch at mid-rail, and it runs the kit's cap_wcs.
# The plate allowance comes from the first dacsw layout at slow_hot (doc/dacsw.md). The schematic over
# the hand R C gives the drains, and the extracted cell over the schematic gives the wiring.
RAIL_CORNER = "slow_hot"
RAIL_MIM_SCALE = 1.1       # cap_carea of cap_wcs over nominal
PLATE_WIRING_FF = 3.6      # worst plate, a2xp to VDD
PLATE_DRAIN_FF_UM = 1.07   # junctions and overlaps per um of device width on the plate, VDD side
DAC_FINGERS = 1
DAC_WIDTH_MAX_UM = 20.0
HELD_OFF_UM = 0.3          # the off device of each rail's SwitchPair, on the plate as well

# BOOTSTRAP
BOOT_LOAD_RATIO = 8.0      # Cb over the total capacitance the boosted gate node carries
BOOT_PARASITIC_FF = 12.0   # wells and drains on the boosted node, estimated before layout
BOOT_CAP_SIDE_STEP_UM = 0.5
CMIM_FF_UM2 = 1.5
BOOT_DEVICE = {"w": 1.0, "l": 0.13}           # bootstrap's own switches
BOOT_RELIABILITY = {"w": 1.0, "l": 0.13}      # series devices that keep |Vds| within the supply
BOOT_KEEPER = {"w": 0.3, "l": 0.5}            # pulls the pass gate's gate up in hold; the pull-down must win

# SAMPLER
STEPS_PER_TAU = 60
TRACK_S = 14.6e-9
RECORD = 64


class SizingError(ValueError):
    pass


def load(path):
    return generate.read_toml(path, SizingError)


def branch_table(data):
    table = {}
    for branch in data.get("branch", []):
        if branch["label"].endswith("_I"):
            table[branch["name"]] = branch
    missing = [name for names in GROUPS.values() for name in names if name not in table]
    missing += [name for name in DAC if name not in table]
    if missing:
        raise SizingError(f"{MODULATOR.name}: no I-path branch {', '.join(missing)}")
    return table


def top_switch(ota, name):
    """Width, fingers and on-resistance of the integrator's top-plate NMOS of a branch, from sizes/ota.toml."""
    try:
        entry = ota["switch"][name]
        return float(entry["top_nmos_w"]), int(entry["top_nmos_fingers"]), float(entry["top_nmos_ron_ohm"])
    except (KeyError, TypeError, ValueError) as error:
        raise SizingError(f"{OTA_SIZES.name}: no top-plate switch for {name} ({error})") from None


# KIT TABLES
def swing(corner, points=9):
    corner = gmid.named_corner(corner)
    half = corner.full_scale / 2
    return np.linspace(corner.vdd / 2 - half, corner.vdd / 2 + half, points)


def table_nodes(corner):
    """Node grid for the resistance tables, a little beyond the full-scale swing."""
    corner = gmid.named_corner(corner)
    half = corner.full_scale / 2 + 0.05
    return np.round(np.arange(corner.vdd / 2 - half, corner.vdd / 2 + half + 1e-9, 0.01), 4)


def boosted_ron(w_um, fingers, corner, nodes, boost_v, folder=None):
    """On-resistance in ohm of an NMOS whose gate sits boost_v above its source and drain."""
    corner = gmid.named_corner(corner)
    gmid.check_device("nmos", L_UM, w_um, fingers)
    nodes = np.atleast_1d(np.asarray(nodes, dtype=float))
    if not (math.isfinite(boost_v) and 0 < boost_v <= 1.5 * corner.vdd):
        raise SizingError(f"boost {boost_v} V is outside 0 to 1.5 VDD")
    models, osdi = gmid.kit_files(corner.kit)
    key = {"what": "boosted", "format": gmid.FORMAT, "w_um": gmid.number(w_um), "fingers": fingers,
           "l_um": L_UM, "boost": gmid.number(boost_v), "v_node": [gmid.number(v) for v in nodes],
           "corner": corner.name, "process": corner.process, "temp": gmid.number(corner.temp),
           "kit": corner.kit, "models": gmid.fingerprint(models, osdi), "delta_v": gmid.DELTA_V}

    def compute(run_folder):
        deck = [f"boosted switch on-resistance written by {GENERATOR}",
                f".lib {models} {gmid.LIBRARIES[corner.process]}",
                f".temp {corner.temp:g}"]
        vectors = []
        for index, value in enumerate(nodes):
            deck.append(f"vn{index} n{index} 0 {value:.9g}")
            deck.append(f"vg{index} g{index} 0 {value + boost_v:.9g}")
            for step, across in (("p", gmid.DELTA_V / 2), ("m", -gmid.DELTA_V / 2)):
                deck.append(f"vx{index}{step} d{index}{step} n{index} {across:.9g}")
                deck.append(gmid.instance(f"XM{index}{step}", f"d{index}{step}", f"g{index}", f"n{index}", "0",
                                          "nmos", w_um, L_UM, fingers))
            vectors += [f"i(vx{index}p)", f"i(vx{index}m)"]
        deck += [".control", "op", *gmid.wrdata_block("boosted.txt", vectors), ".endc", ".end"]
        _, raw = gmid.run_deck(run_folder, "\n".join(deck) + "\n", "boosted.txt", vectors, 1, osdi)
        ron = []
        for index in range(len(nodes)):
            current = raw[f"i(vx{index}p)"][0] - raw[f"i(vx{index}m)"][0]
            if not abs(current) > 0:
                raise gmid.SimulationError(f"{run_folder / 'deck.sp'}: node {index} carries no current")
            ron.append(gmid.DELTA_V / abs(current))
        return {"v_node": nodes, "ron": np.array(ron)}

    columns = gmid.cached(folder, f"boosted_{corner.name}", "boosted switch on-resistance", key,
                          ("v_node", "ron"), len(nodes), compute)
    return columns["ron"]


def tg_ron_um(corner, nodes, folder=None):
    """Transmission gate (NMOS 1 um, PMOS 2 um) resistance, ohm um of NMOS width."""
    return np.asarray(gmid.tg_ron(1.0, 2.0, L_UM, corner, nodes, folder=folder))


def gate_capacitance_ff_um(corner, vgs, folder=None):
    table = gmid.sweep("nmos", L_UM, corner, vds=0.05, folder=folder)
    return table.at(vgs=vgs)["cgg_w"] * 1e15


# SAMPLER
def track_and_hold(resistance, capacitance, r_top, times, vin_p, vin_n, common):
    """Differential charge over C at each sampling instant after a first-order nonlinear track.

    resistance(v) is the input switch in ohm at channel voltage v; r_top the top-plate switch.
    times holds the sampling instants; vin_p and vin_n give the input sides at any time. Each
    track starts TRACK_S before its instant with the capacitor at the hold-phase value.
    Returns C (v_p - v_n) at the instants, in coulomb.
    """
    times = np.asarray(times, dtype=float)
    tau = (float(np.min(resistance(np.array([common])))) + r_top) * capacitance
    if not (tau > 0 and math.isfinite(tau)):
        raise SizingError(f"R C of {tau} s is not a positive number")
    steps = int(math.ceil(TRACK_S / (tau / STEPS_PER_TAU)))
    dt = TRACK_S / steps

    def slope(t, vc, source):
        vin = source(t)
        current = (vin - common - vc) / (resistance(vin) + r_top)
        bottom = common + vc + current * r_top
        return (vin - common - vc) / (resistance((vin + bottom) / 2) + r_top) / capacitance

    result = []
    for source in (vin_p, vin_n):
        t = times - TRACK_S
        vc = np.zeros_like(times)
        for _ in range(steps):
            k1 = slope(t, vc, source)
            k2 = slope(t + dt / 2, vc + dt / 2 * k1, source)
            k3 = slope(t + dt / 2, vc + dt / 2 * k2, source)
            k4 = slope(t + dt, vc + dt * k3, source)
            vc = vc + dt / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
            t = t + dt
        result.append(vc)
    return capacitance * (result[0] - result[1])


def interferer(corner, record=RECORD, rate=32e6, frequency=28e6):
    """Sampling instants and the four input sides of the 0 dBFS complex interferer."""
    corner = gmid.named_corner(corner)
    amplitude, common = corner.full_scale, corner.vdd / 2
    times = np.arange(record) / rate + 0.5 / rate
    omega = 2 * math.pi * frequency
    sides = {
        "I": (lambda t: common + amplitude / 2 * np.cos(omega * t), lambda t: common - amplitude / 2 * np.cos(omega * t)),
        "Q": (lambda t: common + amplitude / 2 * np.sin(omega * t), lambda t: common - amplitude / 2 * np.sin(omega * t)),
    }
    return times, sides, common


def im3_dbc(samples, record=None):
    """Interferer's product at the IF below the interferer, dB, from complex samples at 32 MS/s."""
    samples = np.asarray(samples)
    record = len(samples) if record is None else record
    if len(samples) != record or record < 8 or record % 8:
        raise SizingError(f"need a record of a multiple of 8 samples, got {len(samples)}")
    if not np.all(np.isfinite(samples)):
        raise SizingError("the record holds a value that is not a finite number")
    spectrum = np.fft.fft(samples)
    tone = abs(spectrum[7 * record // 8])
    product = abs(spectrum[3 * record // 8])
    if not tone > 0:
        raise SizingError("no interferer in the record")
    return 20 * math.log10(tone / max(product, tone * 1e-15))


def modelled_im3(resistance, capacitance, r_top, corner, record=RECORD):
    """im3 of one branch from a resistance function, complex interferer on I and Q."""
    times, sides, common = interferer(corner, record)
    charge = {path: track_and_hold(resistance, capacitance, r_top, times, *sides[path], common)
              for path in ("I", "Q")}
    return im3_dbc(charge["I"] + 1j * charge["Q"])


def interpolated(nodes, ron_um, width_um):
    nodes = np.asarray(nodes, dtype=float)
    values = np.asarray(ron_um, dtype=float) / width_um

    def resistance(v):
        v = np.asarray(v, dtype=float)
        if np.any(v < nodes[0] - 1e-6) or np.any(v > nodes[-1] + 1e-6):
            raise SizingError(f"channel voltage {float(np.min(v)):.3f} to {float(np.max(v)):.3f} V "
                              f"leaves the table's {nodes[0]:.3f} to {nodes[-1]:.3f} V")
        return np.interp(v, nodes, values)
    return resistance


# SIZING
def snap(value):
    return round(math.ceil(value / GRID_UM - 1e-6) * GRID_UM, 3)


def nearest(value):
    return round(round(value / GRID_UM) * GRID_UM, 3)


def tg_width_for(target_dbc, capacitance, r_top, corner, nodes, ron_um):
    """Smallest TG NMOS width (PMOS twice) that meets target_dbc, by bisection on a log scale."""
    low, high = 1.0, 4000.0

    def im3(width):
        return modelled_im3(interpolated(nodes, ron_um, width), capacitance, r_top, corner, record=32)

    if im3(high) < target_dbc:
        return None, im3(high)
    for _ in range(24):
        middle = math.sqrt(low * high)
        if im3(middle) >= target_dbc:
            high = middle
        else:
            low = middle
    return high, im3(high)


def boost_design(corner, load_um, own_um):
    """Bootstrap capacitor and the boost it leaves after charge sharing with the gate load."""
    corner = gmid.named_corner(corner)
    cgg = gate_capacitance_ff_um(corner, corner.vdd)
    load_ff = cgg * (load_um + own_um) + BOOT_PARASITIC_FF
    cb_ff = BOOT_LOAD_RATIO * load_ff
    side = math.ceil(math.sqrt(cb_ff / CMIM_FF_UM2) / BOOT_CAP_SIDE_STEP_UM) * BOOT_CAP_SIDE_STEP_UM
    cb_ff = side * side * CMIM_FF_UM2
    return {"cgg_ff_um": cgg, "load_ff": load_ff, "cb_ff": cb_ff, "cb_side_um": side,
            "boost_fraction": cb_ff / (cb_ff + load_ff)}


def rail_ron(kind, w_um, fingers, corner=RAIL_CORNER):
    """On-resistance in ohm of an NMOS at VSS or a PMOS at VDD, gate fully on."""
    corner = gmid.named_corner(corner)
    rail = 0.0 if kind == "nmos" else corner.vdd
    return float(gmid.switch_ron(kind, w_um, L_UM, corner.name, np.array([rail]), fingers=fingers)[0])


def plate_ff(c_ff, w_n, w_p, fingers=DAC_FINGERS):
    """Everything a DAC plate carries at the rail corner: the capacitor, the drains and the wiring."""
    drains = w_n + w_p + 2 * HELD_OFF_UM * fingers
    return c_ff * RAIL_MIM_SCALE + PLATE_DRAIN_FF_UM * drains + PLATE_WIRING_FF


def dac_widths(c_ff, fingers=DAC_FINGERS, ron=rail_ron):
    """NMOS and PMOS widths of one DAC branch, each the smallest that meets TAU_INPUT_S at its own width.

    Both drains load the plate, so each device is sized again with the other's new width until neither moves.
    """
    widths = {"nmos": 1.0, "pmos": 1.0}
    for _ in range(10):
        before = dict(widths)
        for kind in widths:
            def tau(width):
                sides = {**widths, kind: width}
                value = ron(kind, width, fingers) * plate_ff(c_ff, sides["nmos"], sides["pmos"], fingers) * 1e-15
                if not (math.isfinite(value) and value > 0):
                    raise SizingError(f"{kind} of {width:g} um gives an R C of {value} s")
                return value
            widths[kind] = smallest_width(tau, widths[kind], fingers)
        if widths == before:
            return widths["nmos"], widths["pmos"]
    raise SizingError(f"DAC widths for {c_ff} fF do not settle: {widths}")


def smallest_width(tau, width, fingers):
    """Smallest width on the grid with tau(width) within TAU_INPUT_S, starting from a guess."""
    step = round(GRID_UM * fingers, 3)
    least = FINGER_MIN_UM * fingers
    for _ in range(3):
        width = max(least, round(snap(width * tau(width) / TAU_INPUT_S / fingers) * fingers, 3))

    # the R C falls as the width grows, so walk up to the first width that meets it, then down
    while tau(width) > TAU_INPUT_S:
        width = round(width + step, 3)
        if width > DAC_WIDTH_MAX_UM:
            raise SizingError(f"no width up to {DAC_WIDTH_MAX_UM:g} um meets {TAU_INPUT_S * 1e12:g} ps")
    while width - step >= least - 1e-9 and tau(round(width - step, 3)) <= TAU_INPUT_S:
        width = round(width - step, 3)
    return width


def size(data=None, ota=None):
    data = load(MODULATOR) if data is None else data
    ota = load(OTA_SIZES) if ota is None else ota
    branches = branch_table(data)
    corner = gmid.named_corner(DESIGN_CORNER)
    nodes = table_nodes(corner.name)
    middle = corner.vdd / 2

    # transmission gate
    tg = tg_ron_um(corner.name, nodes)
    tg_mid = float(np.interp(middle, nodes, tg))
    b1 = branches["bf1"]
    c_b1 = b1["capacitance_ff"] * 1e-15
    _, _, r_top_b1 = top_switch(ota, "bf1")
    tg_at_tau = tg_mid * c_b1 / TAU_INPUT_S
    tg_at_tau_im3 = modelled_im3(interpolated(nodes, tg, tg_at_tau), c_b1, r_top_b1, corner.name, record=32)
    tg_ota_w = float(ota["switch"]["bf1"]["bottom_tg_nmos_w"])
    tg_ota_im3 = modelled_im3(interpolated(nodes, tg, tg_ota_w), c_b1, r_top_b1, corner.name, record=32)
    tg_needed, tg_needed_im3 = tg_width_for(IM3_TARGET_DBC + IM3_MARGIN_DB, c_b1, r_top_b1, corner.name, nodes, tg)

    # finger of the smallest branch sets the unit; every other branch scales it by capacitance
    unit_c = branches["b3"]["capacitance_ff"]
    loads = {name: branches[name]["capacitance_ff"] for names in GROUPS.values() for name in names}

    # first pass with an assumed boost, then again with the boost the capacitor leaves
    fraction = 0.9
    for _ in range(3):
        boost = fraction * corner.vdd
        # narrow fingers are more resistive per um than the 1 um table, so the unit is sized on itself
        ron_unit = boosted_ron(1.0, 1, corner.name, np.array([middle]), boost)[0]
        finger = snap(max(FINGER_MIN_UM, ron_unit * unit_c * 1e-15 / TAU_INPUT_S))
        ron_finger = boosted_ron(finger, 1, corner.name, np.array([middle]), boost)[0]
        finger = snap(max(FINGER_MIN_UM, ron_finger * finger * unit_c * 1e-15 / TAU_INPUT_S))
        sizes = {}
        for name, c_ff in loads.items():
            fingers = max(1, round(c_ff / unit_c))
            width = nearest(finger * c_ff / unit_c / fingers) * fingers
            sizes[name] = {"fingers": fingers, "w_n": round(width, 3)}
        # one input side carries b1 and b2 of its own path, the crossed b2 and b3 of the other
        load_um = sum(sizes[name]["w_n"] for name in ("bf1", "bk1", "bf2", "bk2", "bf2x", "bk2x", "b3"))
        boot = boost_design(corner.name, load_um, own_um=4 * BOOT_DEVICE["w"])
        if abs(boot["boost_fraction"] - fraction) < 1e-3:
            break
        fraction = boot["boost_fraction"]
    boost = boot["boost_fraction"] * corner.vdd

    # resistance of the sized devices over the swing; R C and im3 of each branch
    rows = {}
    for name, entry in sizes.items():
        ron = boosted_ron(entry["w_n"], entry["fingers"], corner.name, nodes, boost)
        resistance = interpolated(nodes, ron, 1.0)
        c = loads[name] * 1e-15
        w_top, top_fingers, r_top = top_switch(ota, name)
        rows[name] = {
            **entry,
            "w_p": DUMMY_PMOS_UM * entry["fingers"],
            "capacitance_ff": loads[name],
            "ron_mid_ohm": float(resistance(middle)),
            "ron_spread_pct": float((np.max(resistance(swing(corner.name))) / np.min(resistance(swing(corner.name))) - 1) * 100),
            "tau_input_ps": float(resistance(middle)) * c * 1e12,
            "top_nmos_w": w_top,
            "top_nmos_fingers": top_fingers,
            "tau_top_ps": r_top * c * 1e12,
            "im3_model_dbc": modelled_im3(resistance, c, r_top, corner.name),
        }

    # DAC rail switches
    dac = {}
    for name in DAC:
        c_ff = branches[name]["capacitance_ff"]
        w_n, w_p = dac_widths(c_ff)
        plate = plate_ff(c_ff, w_n, w_p)
        r_n, r_p = rail_ron("nmos", w_n, DAC_FINGERS), rail_ron("pmos", w_p, DAC_FINGERS)
        w_top, top_fingers, _ = top_switch(ota, name)
        dac[name] = {"capacitance_ff": c_ff, "w_n": w_n, "w_p": w_p, "fingers": DAC_FINGERS, "plate_ff": plate,
                     "ron_vss_ohm": r_n, "ron_vdd_ohm": r_p,
                     "tau_vss_ps": r_n * plate * 1e-3, "tau_vdd_ps": r_p * plate * 1e-3,
                     "top_nmos_w": w_top, "top_nmos_fingers": top_fingers}

    return {"corner": corner, "tg_mid": tg_mid, "tg_at_tau": (tg_at_tau, tg_at_tau_im3),
            "tg_ota": (tg_ota_w, tg_ota_im3), "tg_needed": (tg_needed, tg_needed_im3),
            "finger": finger, "boot": boot, "boost_v": boost, "rows": rows, "dac": dac}


# OUTPUT
def render(result):
    corner = result["corner"]
    tg_needed, tg_needed_im3 = result["tg_needed"]
    needed = f"{tg_needed:.0f}" if tg_needed else "over 4000"
    boot = result["boot"]
    lines = [f"# Generated by {GENERATOR} (python3 -m sizing.switches); do not edit.",
             "# Input and DAC sampling switches of modulator2, one R C on every branch (input at slow_cold, DAC at slow_hot).",
             "",
             "[design]",
             f'corner = "{corner.name}"',
             f"tau_input_ps = {TAU_INPUT_S * 1e12:g}  # input switch R C of every branch at mid-swing",
             f"im3_target_dbc = {IM3_TARGET_DBC:g}",
             'input_switch = "bootstrapped nmos"',
             'reason = "a transmission gate at slow_cold is 47 times more resistive at mid-rail than at the '
             f'ends of the swing; for b1 alone it needs {result["tg_at_tau"][0]:.0f} um of NMOS (PMOS twice) for the '
             f'R C and {needed} um for the im3 target with margin, before its junction capacitance is counted"',
             "",
             "[transmission_gate]  # b1 (133 fF) with its top-plate switch, NMOS width, PMOS twice",
             f"ron_mid_ohm_um = {result['tg_mid']:.1f}",
             f"w_n_for_tau = {result['tg_at_tau'][0]:.1f}",
             f"im3_at_tau_dbc = {result['tg_at_tau'][1]:.1f}",
             f"w_n_ota = {result['tg_ota'][0]:g}",
             f"im3_at_w_n_ota_dbc = {result['tg_ota'][1]:.1f}",
             f"w_n_for_target = \"{needed}\"  # im3 target plus {IM3_MARGIN_DB:g} dB of margin",
             f"im3_at_w_n_for_target_dbc = {tg_needed_im3:.1f}",
             "",
             "[bootstrap]  # one per input side, driving every input switch on that side",
             f"cb_ff = {boot['cb_ff']:.1f}",
             f"cb_side_um = {boot['cb_side_um']:g}  # cap_cmim, square",
             f"gate_load_ff = {boot['load_ff']:.1f}",
             f"boost_fraction = {boot['boost_fraction']:.4f}",
             f"boost_v = {result['boost_v']:.4f}",
             f"device_w = {BOOT_DEVICE['w']:g}",
             f"device_l = {BOOT_DEVICE['l']:g}",
             f"reliability_w = {BOOT_RELIABILITY['w']:g}",
             f"reliability_l = {BOOT_RELIABILITY['l']:g}",
             f"keeper_w = {BOOT_KEEPER['w']:g}",
             f"keeper_l = {BOOT_KEEPER['l']:g}",
             "",
             f"[unit]",
             f"finger_um = {result['finger']:g}  # b3 finger; every other branch scales it by capacitance",
             f"l = {L_UM:g}",
             ""]
    for name, row in result["rows"].items():
        group = next(g for g, names in GROUPS.items() if name in names)
        lines += [f"[input.{name}]",
                  f'group = "{group}"',
                  f"capacitance_ff = {row['capacitance_ff']:.2f}",
                  f"w_n = {row['w_n']:g}",
                  f"w_p = {row['w_p']:g}  # held off",
                  f"fingers = {row['fingers']}",
                  f"ron_mid_ohm = {row['ron_mid_ohm']:.1f}",
                  f"ron_spread_pct = {row['ron_spread_pct']:.2f}  # over the full-scale swing",
                  f"tau_input_ps = {row['tau_input_ps']:.2f}",
                  f"top_nmos_w = {row['top_nmos_w']:g}  # sizes/ota.toml",
                  f"top_nmos_fingers = {row['top_nmos_fingers']}",
                  f"tau_top_ps = {row['tau_top_ps']:.2f}  # top-plate switch with the capacitor",
                  f"im3_model_dbc = {row['im3_model_dbc']:.1f}",
                  ""]
    lines += ["[dac_rails]  # each device at its own width, at the rail corner with everything on the plate",
              f'corner = "{RAIL_CORNER}"',
              f"mim_scale = {RAIL_MIM_SCALE:g}",
              f"plate_wiring_ff = {PLATE_WIRING_FF:g}",
              f"plate_drain_ff_um = {PLATE_DRAIN_FF_UM:g}  # per um of device width on the plate",
              ""]
    for name, row in result["dac"].items():
        lines += [f"[dac.{name}]",
                  f"capacitance_ff = {row['capacitance_ff']:.2f}  # nominal",
                  f"w_n = {row['w_n']:g}",
                  f"w_p = {row['w_p']:g}",
                  f"fingers = {row['fingers']}",
                  f"plate_ff = {row['plate_ff']:.2f}",
                  f"ron_vss_ohm = {row['ron_vss_ohm']:.1f}",
                  f"ron_vdd_ohm = {row['ron_vdd_ohm']:.1f}",
                  f"tau_vss_ps = {row['tau_vss_ps']:.2f}",
                  f"tau_vdd_ps = {row['tau_vdd_ps']:.2f}",
                  f"top_nmos_w = {row['top_nmos_w']:g}  # sizes/ota.toml",
                  f"top_nmos_fingers = {row['top_nmos_fingers']}",
                  ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing.switches")
    parser.add_argument("--check", action="store_true", help="fail if sizes/switches.toml differs from the output")
    args = parser.parse_args(argv)
    try:
        text = render(size())
    except (SizingError, gmid.SimulationError, gmid.CacheError, ValueError) as error:
        print(f"switches: {error}", file=sys.stderr)
        return 1
    return generate.write_or_check({OUTPUT: text}, ROOT, args.check, "python3 -m sizing.switches")


if __name__ == "__main__":
    sys.exit(main())
