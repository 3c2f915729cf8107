"""Clock generator of modulator2: phase loads, drivers, delay elements and timing limits, written to sizes/clock.toml."""

import argparse
import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from ancil import generate
from sizing import gmid
from sizing.integrator import WINDOW_S

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "sizes" / "clock.toml"
MODULATOR = ROOT / "sizes" / "modulator2.toml"
OTA_SIZES = ROOT / "sizes" / "ota.toml"
SWITCH_SIZES = ROOT / "sizes" / "switches.toml"
COMPARATOR_SIZES = ROOT / "sizes" / "comparator.toml"
BLOCK_LIMITS = ROOT / "signoff" / "modulator2.limits.toml"
GENERATOR = "sizing/clock.py"
CORNERS = ("tt", "slow_hot", "slow_cold", "fast_hot", "fast_cold")

# TIMING LIMITS
NON_OVERLAP_S = 0.4e-9     # plan, Noise and OTA budget: at fast_cold
EARLY_LEAD_S = 0.3e-9      # timing contract: each early phase falls this far ahead of its late phase
CURRENT_BUDGET_A = 150e-6  # plan, Noise and OTA budget
# An edge of the early phase must be over, from 90 % to 10 %, within the lead, so the top-plate
# switch is off before the late phase starts to open the bottom plate (linear edges, lead at 50 %).
EDGE_MAX_S = EARLY_LEAD_S
EDGE_TARGET_S = EDGE_MAX_S / 2   # driver sizing, for self-loading and the block's wire resistance

# GATES
L_UM = 0.13
# Every logic gate ahead of the drivers has two fingers of 0.5 um and 1.0 um: the width gives the
# router room for a trunk per port over each gate.
UNIT = {"w_n": 1.0, "w_p": 2.0, "fingers": 2}
# Delay elements are long inverters of one driver finger. The channel length and the count are
# chosen together, so the lead at the fastest corner meets its margin with the least lead, and so
# the least window, at the slowest.
DELAY = {"w_n": 1.0, "w_p": 2.0}
DELAY_LENGTHS_UM = (0.3, 0.35, 0.4, 0.45, 0.5, 0.6)
DELAY_COUNTS = (2, 4, 6)   # even, so the late tap has the early tap's sense
DELAY_MARGIN = 1.25        # over the early lead, for the corners' and the layout's spread
# wiring on each inner node of a lead chain in the first layout's extraction: 2.7 to 4.0 fF
DELAY_WIRE_FF = 4.0
# feedback inverter and NAND, start NOR, two buffers and the early NAND lie in every gap, as do
# the stages of the driver that opens the next phase
CONTROL_STAGES = 6
FANOUT = 4.0
# Every driver stage past the first is whole fingers of one size, so the stages of a tier share
# one height and their supply rails join into one run.
FINGER = {"w_n": 1.0, "w_p": 2.0}

# MEASUREMENT DECK
C_REF_FF = 200.0
DRIVE_UNIT = {"w_n": 1.0, "w_p": 2.0}
RAMP_S = 0.2e-9
TIMEOUT_S = 300

# BLOCK WIRING
# One net crosses half the perimeter of the square block at its area limit, on a 0.2 um Metal3
# wire: area and fringe capacitance of Magic's extraction table of the kit, 11.994 aF/um2 and
# 31.352 aF/um a side.
WIRE_WIDTH_UM = 0.2
WIRE_AREA_AF_UM2 = 11.994
WIRE_FRINGE_AF_UM = 31.352

# ALLOWANCES FOR SWITCHES NOT SIZED YET
# Every mid-rail bottom-plate switch that is not an input switch is taken to be bootstrapped like
# insw, one driver per source and side, so it loads the phase with one boot cell's clock devices.
DECODER_INPUTS_PER_PLATE = 2     # DN and UPB of each DAC plate
RESETS = 4                       # precharge devices of each StrongARM on CK

OUTPUTS = ("P1", "P1B", "P1E_I", "P1E_Q", "P2", "P2B", "P2E_I", "P2E_Q", "CKC")
PATHS = ("I", "Q")
# tap of every driver and whether the output is the tap's complement
DRIVES = {"P1": ("L1", False), "P1B": ("L1", True), "P1E_I": ("EB1", True), "P1E_Q": ("EB1", True),
          "P2": ("L2", False), "P2B": ("L2", True), "P2E_I": ("EB2", True), "P2E_Q": ("EB2", True),
          "CKC": ("C", False)}
EARLY_OF = {"P1": ("P1E_I", "P1E_Q"), "P2": ("P2E_I", "P2E_Q")}
INPUT_GROUPS = {"b1": ("bf1", "bk1"), "b2": ("bf2", "bk2", "bf2x", "bk2x"), "b3": ("b3",)}


class SizingError(ValueError):
    pass


# SOURCES
def load_sources():
    read = lambda path: generate.read_toml(path, SizingError)
    return {"modulator": read(MODULATOR), "ota": read(OTA_SIZES), "switches": read(SWITCH_SIZES),
            "comparator": read(COMPARATOR_SIZES), "block": read(BLOCK_LIMITS)}


def consumer(output, what, kind, w, l, fingers, count, bias, source):
    if not (w > 0 and count > 0 and fingers >= 1):
        raise SizingError(f"{output}: {what} has no width or count")
    return {"output": output, "what": what, "kind": kind, "w": round(float(w), 4), "l": float(l),
            "fingers": int(fingers), "count": int(count), "bias": float(bias), "source": source}


def consumers(sources):
    """Every gate on every phase output, with its source and drain bias as a fraction of the supply."""
    try:
        branches = sources["modulator"]["branch"]
        switch = sources["ota"]["switch"]
        cm = float(sources["ota"]["bias"]["input_cm_fraction"])
        boot = sources["switches"]["bootstrap"]
        otas = {name: entry["cmfb_switch"] for name, entry in sources["ota"]["ota"].items()}
        tail, reset = sources["comparator"]["tail"], sources["comparator"]["reset"]
    except (KeyError, TypeError) as error:
        raise SizingError(f"sizes lack {error}") from None
    found = []

    # top-plate switches
    for branch in branches:
        path = branch["destination"].split("_")[-1]
        stage = branch["destination"].split("_")[0]
        try:
            top = switch[branch["name"]]
            width, fingers = float(top["top_nmos_w"]), int(top["top_nmos_fingers"])
        except KeyError as error:
            raise SizingError(f"sizes/ota.toml: no top-plate switch {error} for {branch['label']}") from None
        found.append(consumer(f"P1E_{path}", f"{branch['name']} top plate to common mode", "nmos",
                              width, L_UM, fingers, 2, cm, "sizes/ota.toml [switch]"))
        if stage in ("x1", "x2"):
            found.append(consumer(f"P2E_{path}", f"{branch['name']} top plate to summing node", "nmos",
                                  width, L_UM, fingers, 2, cm, "sizes/ota.toml [switch]"))

    # bootstrap drivers of the input switches, and those assumed for the other mid-rail switches
    inputs = sorted({b["source"] for b in branches if b["source"].startswith("u_")})
    states = sorted({b["source"] for b in branches if b["source"].startswith("x")})
    device = (float(boot["device_w"]), float(boot["device_l"]), 1)
    for late, count, what, origin in (
            ("P1", 2 * len(inputs), "boot", "sizes/switches.toml [bootstrap]"),
            ("P1", 2 * len(states), "state sampling, bootstrapped (allowance)", "branch list, assumed boot"),
            ("P2", 2 * (len(inputs) + len(states)), "bottom-plate reset, bootstrapped (allowance)",
             "branch list, assumed boot")):
        # CK drives XMZA, CKB drives XMX and XMG1
        found.append(consumer(late, f"{what} CK", "nmos", *device, count, 0.0, origin))
        found.append(consumer(f"{late}B", f"{what} CKB", "nmos", *device, 2 * count, 0.0, origin))

    # CMFB of every OTA, one per path
    for name, gate in otas.items():
        for phase in ("1", "2"):
            found.append(consumer(f"P{phase}", f"{name} CMFB nmos", "nmos", float(gate["w_n"]), float(gate["l"]),
                                  int(gate["fingers"]), 4 * len(PATHS), 0.5, "sizes/ota.toml cmfb_switch"))
            found.append(consumer(f"P{phase}B", f"{name} CMFB pmos", "pmos", float(gate["w_p"]), float(gate["l"]),
                                  int(gate["fingers"]), 4 * len(PATHS), 0.5, "sizes/ota.toml cmfb_switch"))

    # StrongARM of each path: tail on its source node near VSS, resets with source and drain on VDD
    for device, count, bias in ((tail, len(PATHS), 0.0), (reset, RESETS * len(PATHS), 1.0)):
        found.append(consumer("CKC", f"comparator {'tail' if device is tail else 'reset'}", device["kind"],
                              float(device["w"]), float(device["l"]), int(device["fingers"]), count, bias,
                              "sizes/comparator.toml"))

    # DAC decoder (allowance)
    plates = 2 * len({b["name"] for b in branches if b["source"].startswith("v_")}) * len(PATHS)
    for kind, bias in (("nmos", 0.0), ("pmos", 1.0)):
        found.append(consumer("P2", f"DAC decoder input {kind} (allowance)", kind, UNIT[f"w_{kind[0]}"], L_UM,
                              UNIT["fingers"], plates * DECODER_INPUTS_PER_PLATE, bias, "branch list, unit gate"))
    return found


def wire_ff(block):
    try:
        area = next(float(row["max"]) for row in block["spec"] if row["name"] == "area")
    except (KeyError, StopIteration, TypeError, ValueError):
        raise SizingError("signoff/modulator2.limits.toml: no area row") from None
    length = 2 * math.sqrt(area)
    per_um = (WIRE_AREA_AF_UM2 * WIRE_WIDTH_UM + 2 * WIRE_FRINGE_AF_UM) * 1e-3
    return length, length * per_um


# MEASUREMENT
def devices(found):
    """Unique gate devices of the consumers and of the unit gates, as (kind, w, l, fingers, bias)."""
    keys = {(c["kind"], c["w"], c["l"], c["fingers"], c["bias"]) for c in found}
    keys |= {("nmos", UNIT["w_n"], L_UM, UNIT["fingers"], 0.0), ("pmos", UNIT["w_p"], L_UM, UNIT["fingers"], 1.0)}
    return sorted(keys)


def deck(corner, unique, models):
    vdd = corner.vdd
    lines = [f"clock generator gate charge, drive and delay written by {GENERATOR}",
             f".lib {models} {gmid.LIBRARIES[corner.process]}", f".temp {corner.temp:g}",
             f"vdd vdd 0 {vdd:g}"]
    ramp = RAMP_S * 1e9
    for index, (kind, w, l, fingers, bias) in enumerate(unique):
        off, on = (0, vdd) if kind == "nmos" else (vdd, 0)
        bulk = "0" if kind == "nmos" else "vdd"
        lines += [f"vg{index} g{index} 0 PWL(0 {off:g} 0.2n {off:g} {0.2 + ramp:g}n {on:g} 3n {on:g})",
                  f"vb{index} b{index} 0 {bias * vdd:g}",
                  gmid.instance(f"XM{index}", f"b{index}", f"g{index}", f"b{index}", bulk, kind, w, l, fingers)]

    # unit inverter into the reference load
    lines += [f"vin in 0 PWL(0 0 4n 0 4.02n {vdd:g} 8n {vdd:g} 8.02n 0)",
              gmid.instance("XUN", "out", "in", "0", "0", "nmos", DRIVE_UNIT["w_n"], L_UM, 1),
              gmid.instance("XUP", "out", "in", "vdd", "vdd", "pmos", DRIVE_UNIT["w_p"], L_UM, 1),
              f"cref out 0 {C_REF_FF:g}f"]

    # chains of delay elements of every length, with their wiring, and of unit inverters
    chains = {f"d{index}": {**DELAY, "l": length} for index, length in enumerate(DELAY_LENGTHS_UM)}
    chains["u"] = {**UNIT, "l": L_UM}
    for chain, size in chains.items():
        for stage in range(6):
            a, y = f"{chain}{stage}", f"{chain}{stage + 1}"
            fingers = size.get("fingers", 1)
            lines += [gmid.instance(f"X{chain.upper()}N{stage}", y, a, "0", "0", "nmos", size["w_n"], size["l"], fingers),
                      gmid.instance(f"X{chain.upper()}P{stage}", y, a, "vdd", "vdd", "pmos", size["w_p"], size["l"], fingers)]
            if chain != "u":
                lines.append(f"CW{chain}{stage} {y} 0 {DELAY_WIRE_FF:g}f")
        lines.append(f"v{chain} {chain}0 0 PWL(0 0 12n 0 12.05n {vdd:g} 16n {vdd:g} 16.05n 0)")

    half, low, high = vdd / 2, 0.1 * vdd, 0.9 * vdd
    control = [".control", "tran 1p 20n", f"let vdd_v = {vdd:g}"]
    for index in range(len(unique)):
        control += [f"meas tran q{index} integ i(vg{index}) from=0.1n to=3n",
                    f"let c{index}_ff = abs(q{index}) / vdd_v * 1e15", f'echo "c{index}_ff = $&c{index}_ff"']
    control += [f"meas tran f90 when v(out)={high:g} fall=1", f"meas tran f10 when v(out)={low:g} fall=1",
                f"meas tran r10 when v(out)={low:g} rise=1", f"meas tran r90 when v(out)={high:g} rise=1",
                "let fall_ps = (f10 - f90) * 1e12", "let rise_ps = (r90 - r10) * 1e12",
                'echo "fall_ps = $&fall_ps"', 'echo "rise_ps = $&rise_ps"']
    for chain in chains:
        control += [f"meas tran {chain}r2 when v({chain}2)={half:g} rise=1", f"meas tran {chain}r4 when v({chain}4)={half:g} rise=1",
                    f"meas tran {chain}f2 when v({chain}2)={half:g} fall=1", f"meas tran {chain}f4 when v({chain}4)={half:g} fall=1",
                    f"let {chain}_stage_ps = ({chain}r4 - {chain}r2 + {chain}f4 - {chain}f2) / 4 * 1e12",
                    f'echo "{chain}_stage_ps = $&{chain}_stage_ps"']
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")


def parse_figures(text, names, source):
    """name = number lines of an ngspice log; every name exactly once and finite."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        if match.group(1) in found:
            raise SizingError(f"{source}: {match.group(1)} printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise SizingError(f"{source}: {match.group(1)} is not a number: {match.group(2)!r}") from None
        if not math.isfinite(value) or value <= 0:
            raise SizingError(f"{source}: {match.group(1)} = {value} is not a positive number")
        found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SizingError(f"{source}: no {', '.join(missing)}")
    return found


def measure(corner_name, unique, folder=None):
    corner = gmid.named_corner(corner_name)
    models, osdi = gmid.kit_files(corner.kit)
    names = ([f"c{index}_ff" for index in range(len(unique))] + ["fall_ps", "rise_ps", "u_stage_ps"]
             + [f"d{index}_stage_ps" for index in range(len(DELAY_LENGTHS_UM))])
    key = {"what": "clock", "corner": corner.name, "process": corner.process, "temp": gmid.number(corner.temp),
           "vdd": gmid.number(corner.vdd), "devices": [list(d) for d in unique], "delay": DELAY, "lengths": list(DELAY_LENGTHS_UM),
           "delay_wire_ff": DELAY_WIRE_FF, "unit": UNIT,
           "drive": DRIVE_UNIT, "c_ref_ff": C_REF_FF, "models": gmid.fingerprint(models, osdi)}

    def compute(run_folder):
        ngspice = shutil.which("ngspice")
        if ngspice is None:
            raise gmid.SimulationError("ngspice is not on PATH")
        run_folder.mkdir(parents=True, exist_ok=True)
        (run_folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {osdi}\n")
        (run_folder / "deck.sp").write_text(deck(corner, unique, models))
        result = subprocess.run([ngspice, "-b", "deck.sp"], cwd=run_folder, capture_output=True, text=True,
                                timeout=TIMEOUT_S)
        log = result.stdout + result.stderr
        (run_folder / "ngspice.log").write_text(log)
        gmid.check_log(log, run_folder / "deck.sp", result.returncode)
        values = parse_figures(log, names, run_folder / "ngspice.log")
        return {name: np.array([values[name]]) for name in names}

    columns = gmid.cached(folder, f"clock_{corner.name}", "clock generator figures", key, names, 1, compute)
    return {name: float(columns[name][0]) for name in names}, corner


# DESIGN
def stage(w_n, w_p):
    fingers = max(1, math.ceil(max(w_n / FINGER["w_n"], w_p / FINGER["w_p"]) - 1e-9))
    return {"w_n": FINGER["w_n"] * fingers, "w_p": FINGER["w_p"] * fingers, "fingers": fingers}


def driver(final_n, final_p, inverting, least=1):
    """One finger, then a chain tapered by FANOUT to the final stage, with the output's polarity."""
    last = stage(final_n, final_p)
    ratio = max(last["w_n"] / FINGER["w_n"], 1.0)
    count = max(least, 1 + (math.ceil(math.log(ratio) / math.log(FANOUT) - 1e-9) if ratio > 1 else 0))
    if (count % 2 == 1) != inverting:
        count += 1
    stages = [stage(FINGER["w_n"], FINGER["w_p"])]
    for index in range(1, count):
        scale = ratio ** (index / (count - 1))
        stages.append(last if index == count - 1 else stage(FINGER["w_n"] * scale, FINGER["w_p"] * scale))
    return stages


def even_up(value):
    count = math.ceil(value - 1e-9)
    return count + count % 2


def design(sources=None, folder=None):
    sources = load_sources() if sources is None else sources
    found = consumers(sources)
    unique = devices(found)
    wire_um, wire = wire_ff(sources["block"])
    figures = {}
    for name in CORNERS:
        values, corner = measure(name, unique, folder)
        cap = {key: values[f"c{index}_ff"] for index, key in enumerate(unique)}
        figures[name] = {"corner": corner, "cap": cap, **{k: values[k] for k in ("fall_ps", "rise_ps", "u_stage_ps")},
                         "element_ps": {length: values[f"d{index}_stage_ps"] for index, length in enumerate(DELAY_LENGTHS_UM)}}

    # loads
    loads = {output: {} for output in OUTPUTS}
    for name in CORNERS:
        for output in OUTPUTS:
            gates = sum(c["count"] * figures[name]["cap"][(c["kind"], c["w"], c["l"], c["fingers"], c["bias"])]
                        for c in found if c["output"] == output)
            loads[output][name] = gates + wire
    for output in OUTPUTS:
        if not any(c["output"] == output for c in found):
            raise SizingError(f"output {output} drives nothing")

    # drivers: the final stage meets the edge target at every corner. A late phase has at least one
    # stage more than its early phases, whose path holds the early NAND as well, so the lead is
    # the delay elements' alone.
    drivers = {}
    for output in sorted(OUTPUTS, key=lambda name: name in EARLY_OF):
        w_n = max(DRIVE_UNIT["w_n"] * figures[n]["fall_ps"] * 1e-12 * loads[output][n] / C_REF_FF / EDGE_TARGET_S
                  for n in CORNERS)
        w_p = max(DRIVE_UNIT["w_p"] * figures[n]["rise_ps"] * 1e-12 * loads[output][n] / C_REF_FF / EDGE_TARGET_S
                  for n in CORNERS)
        tap, inverting = DRIVES[output]
        least = max((len(drivers[early]["stages"]) + 1 for early in EARLY_OF.get(output, ())), default=1)
        drivers[output] = {"tap": tap, "inverting": inverting, "stages": driver(w_n, w_p, inverting, least)}
    drivers = {output: drivers[output] for output in OUTPUTS}

    # delay elements: the lead at the fastest corner meets its margin, the least lead at the slowest
    length, lead_elements = choose_delay(figures)
    element = {n: figures[n]["element_ps"][length] * 1e-12 for n in CORNERS}
    fastest = min(CORNERS, key=lambda n: element[n])
    unit_stage = figures[fastest]["u_stage_ps"] * 1e-12
    fixed = CONTROL_STAGES + min(len(d["stages"]) for d in drivers.values())
    gap_short = DELAY_MARGIN * NON_OVERLAP_S - fixed * unit_stage - lead_elements * element[fastest]
    gap_elements = even_up(gap_short / element[fastest]) if gap_short > 0 else 0

    period = 1 / sample_rate(sources["block"])
    predicted = {}
    for name in CORNERS:
        f = figures[name]
        gap = fixed * f["u_stage_ps"] * 1e-12 + (gap_elements + lead_elements) * element[name]
        lead = lead_elements * element[name]
        switched = sum(loads[o][name] for o in OUTPUTS) * 1e-15
        predicted[name] = {"gap_ns": gap * 1e9, "lead_ns": lead * 1e9,
                           "window_ns": (period / 2 - gap - lead) * 1e9,
                           "load_current_ua": switched * f["corner"].vdd / period * 1e6}
    return {"consumers": found, "figures": figures, "loads": loads, "wire": (wire_um, wire), "drivers": drivers,
            "lead_elements": lead_elements, "gap_elements": gap_elements, "fastest": fastest,
            "delay_l": length, "element_ps": element[fastest] * 1e12,
            "predicted": predicted, "period": period, "branches": branch_loads(found, figures)}


def choose_delay(figures):
    """(channel length, count) of the lead chain: the margin at the fastest corner, the least lead at the slowest."""
    best = None
    for length in DELAY_LENGTHS_UM:
        fast = min(figures[n]["element_ps"][length] for n in CORNERS) * 1e-12
        slow = max(figures[n]["element_ps"][length] for n in CORNERS) * 1e-12
        for count in DELAY_COUNTS:
            if count * fast >= DELAY_MARGIN * EARLY_LEAD_S and (best is None or count * slow < best[0]):
                best = (count * slow, length, count)
    if best is None:
        raise SizingError(f"no lead chain of {', '.join(map(str, DELAY_COUNTS))} elements reaches the lead")
    return best[1], best[2]


def sample_rate(block):
    try:
        rates = {float(c["params"]["sample_rate"]) for c in block["corner"]}
    except (KeyError, TypeError, ValueError):
        raise SizingError("signoff/modulator2.limits.toml: a corner lacks sample_rate") from None
    if len(rates) != 1:
        raise SizingError(f"signoff/modulator2.limits.toml: sample rates {sorted(rates)} differ over the corners")
    return rates.pop()


def branch_loads(found, figures):
    """Gate load of each input group's top-plate switches on one path's P1E net, fF at every corner."""
    result = {}
    for group, names in INPUT_GROUPS.items():
        members = [c for c in found if c["output"] == "P1E_I" and c["what"].split()[0] in names]
        if len(members) != len(names):
            raise SizingError(f"P1E_I: {len(members)} top-plate switches of {group}, {len(names)} expected")
        result[group] = {"branches": names, "switches": [(c["w"], c["fingers"]) for c in members],
                         "ff": {n: sum(c["count"] * figures[n]["cap"][(c["kind"], c["w"], c["l"], c["fingers"], c["bias"])]
                                       for c in members) for n in CORNERS}}
    return result


def drive_ohm(stages, figures, corner):
    """Output resistance of the final stage, from the unit inverter's edge into the reference load."""
    last = stages[-1]
    f = figures[corner]
    fall = f["fall_ps"] * 1e-12 * DRIVE_UNIT["w_n"] / last["w_n"] / (math.log(9) * C_REF_FF * 1e-15)
    rise = f["rise_ps"] * 1e-12 * DRIVE_UNIT["w_p"] / last["w_p"] / (math.log(9) * C_REF_FF * 1e-15)
    return fall, rise


# OUTPUT
def render(result):
    f = result["figures"]
    lines = [f"# Generated by {GENERATOR} (python3 -m sizing.clock); do not edit.",
             "# Clock generator of modulator2: phase loads, drivers, non-overlap delay elements and timing limits.",
             "",
             "[limits]",
             f"non_overlap_min_ns = {NON_OVERLAP_S * 1e9:g}  # plan, Noise and OTA budget (fast_cold)",
             f"early_lead_min_ns = {EARLY_LEAD_S * 1e9:g}  # timing contract",
             f"window_min_ns = {WINDOW_S * 1e9:g}  # sizing/integrator.py WINDOW_S, from the 90 % point of the opening edges",
             f"edge_max_ns = {EDGE_MAX_S * 1e9:g}  # 10 to 90 %; an early edge must be over within the lead",
             f"supply_max_ua = {CURRENT_BUDGET_A * 1e6:g}  # plan, Noise and OTA budget",
             f"period_ns = {result['period'] * 1e9:g}",
             "",
             "[gates]",
             f"l = {L_UM:g}",
             f"unit_w_n = {UNIT['w_n']:g}",
             f"unit_w_p = {UNIT['w_p']:g}",
             f"unit_fingers = {UNIT['fingers']}",
             f"delay_w_n = {DELAY['w_n']:g}",
             f"delay_w_p = {DELAY['w_p']:g}",
             f"delay_l = {result['delay_l']:g}",
             f"lead_elements = {result['lead_elements']}  # between the early and the late tap",
             f"gap_elements = {result['gap_elements']}  # between the start gate and the early tap",
             f"element_delay_ps = {result['element_ps']:.4g}  # at {result['fastest']}, the fastest, with {DELAY_WIRE_FF:g} fF of wiring",
             f"unit_delay_ps = {f[result['fastest']]['u_stage_ps']:.4g}",
             "",
             "[wiring]",
             f"length_um = {result['wire'][0]:.1f}  # half the perimeter of the block at its area limit",
             f"load_ff = {result['wire'][1]:.2f}  # on every output",
             ""]
    for output in OUTPUTS:
        d = result["drivers"][output]
        lines += [f"[driver.{output}]", f'tap = "{d["tap"]}"', f"inverting = {str(d['inverting']).lower()}",
                  "w_n = [" + ", ".join(f"{s['w_n']:g}" for s in d["stages"]) + "]",
                  "w_p = [" + ", ".join(f"{s['w_p']:g}" for s in d["stages"]) + "]",
                  "fingers = [" + ", ".join(str(s["fingers"]) for s in d["stages"]) + "]",
                  *(f"{n} = {result['loads'][output][n]:.2f}  # load, fF" for n in CORNERS), ""]
    for output in OUTPUTS:
        for index, c in enumerate(c for c in result["consumers"] if c["output"] == output):
            lines += [f"[[consumer.{output}]]", f'what = "{c["what"]}"', f'kind = "{c["kind"]}"', f"w = {c['w']:g}",
                      f"l = {c['l']:g}", f"fingers = {c['fingers']}", f"count = {c['count']}",
                      f"bias = {c['bias']:g}  # source and drain, fraction of the supply", f'source = "{c["source"]}"',
                      *(f"{n}_ff = {c['count'] * f[n]['cap'][(c['kind'], c['w'], c['l'], c['fingers'], c['bias'])]:.2f}"
                        for n in CORNERS), ""]
    for output in ("P1E_I", "P1E_Q"):
        stages = result["drivers"][output]["stages"]
        lines += [f"[early.{output}]  # one path's early net, for the block layout",
                  f"final_w_n = {stages[-1]['w_n']:g}", f"final_w_p = {stages[-1]['w_p']:g}"]
        for n in CORNERS:
            fall, rise = drive_ohm(stages, f, n)
            lines.append(f"{n}_ohm = [{fall:.1f}, {rise:.1f}]  # falling, rising")
        lines.append("")
        for group, entry in result["branches"].items():
            lines += [f"[early.{output}.{group}]", "branches = [" + ", ".join(f'"{b}"' for b in entry["branches"]) + "]",
                      *(f"{n}_ff = {entry['ff'][n]:.2f}" for n in CORNERS), ""]
    for n in CORNERS:
        p = result["predicted"][n]
        lines += [f"[predicted.{n}]  # delay elements and unit gates only, driver stages counted as unit gates",
                  f"gap_ns = {p['gap_ns']:.3f}", f"lead_ns = {p['lead_ns']:.3f}", f"window_ns = {p['window_ns']:.3f}",
                  f"load_current_ua = {p['load_current_ua']:.1f}", ""]
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing.clock")
    parser.add_argument("--check", action="store_true", help="fail if sizes/clock.toml differs from the output")
    args = parser.parse_args(argv)
    result = design()
    for n in CORNERS:
        if result["predicted"][n]["window_ns"] < WINDOW_S * 1e9:
            raise SizingError(f"{n}: the delay elements leave {result['predicted'][n]['window_ns']:.2f} ns of window")
    return generate.write_or_check({OUTPUT: render(result)}, ROOT, args.check, "python3 -m sizing.clock")


if __name__ == "__main__":
    generate.run(main, (SizingError, gmid.SimulationError, gmid.CacheError, ValueError), "sizing")
