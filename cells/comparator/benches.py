"""Write benches/comparator_decision.sp, benches/comparator_trip.sp and cells/comparator/rows.toml.

    python3 cells/comparator/benches.py [--check]
"""

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from ancil import generate  # noqa: E402

TEMPLATES = ROOT / "benches" / "comparator"
MODULATOR = ROOT / "sizes" / "modulator2.toml"
SIZES = ROOT / "sizes" / "comparator.toml"
ROWS = ROOT / "cells" / "comparator" / "rows.toml"
DECISION = ROOT / "benches" / "comparator_decision.sp"
TRIP = ROOT / "benches" / "comparator_trip.sp"
GENERATOR = "cells/comparator/benches.py"
POST = "python3 benches/comparator/post.py"
ADDER_BRANCHES = ("y2", "b3")

# TIMING, ns
PERIOD = 31.25            # 32 MS/s
FIRST = 2.0               # first rising CK edge
EDGE = 0.05
HOLD_LEAD = 0.1           # the adder's charge is held this long before CK rises
HOLD_LAG = 0.3            # and set again this long after CK falls
CHANGE = 0.75             # the next input is applied at this fraction of the period after CK rises
RECORD_STEP_PS = 5
DECISION_MAX_STEP_PS = 10
TRIP_MAX_STEP_PS = 20

# DECISION PATTERN: each timed decision is OVERDRIVE past the trip point that the search found
# after a full-scale decision of the other sign, and follows such a decision, because after a
# small decision the trip point moved by more than 1 mV on the extracted cell. The last four
# full-scale cycles toggle Q every cycle. The supply current is the mean over every cycle but the first.
DECISION_PATTERN = (("full", -1), ("over", 1), ("full", 1), ("over", -1), ("full", -1), ("over", 1),
                    ("full", 1), ("over", -1), ("full", 1), ("full", -1), ("full", 1), ("full", -1))
DECISION_SIGNS = tuple(sign for _, sign in DECISION_PATTERN)
TIMED = tuple(kind == "over" for kind, _ in DECISION_PATTERN)
OVERDRIVE_MV = 1.0
RECORD = "decision.txt"

# TRIP SEARCH
RANGE_V = 0.08
STEPS = 14
DECISION_STEPS = 12

TITLES = {
    "decision": "comparator_decision: time from CK to the SR latch output with 1 mV past the trip point on the "
                "adder's capacitors, and the supply current at 32 MHz",
    "trip": "comparator_trip: input at which the output flips after a full-scale decision of each sign, "
            "giving the offset and the memory",
}


class BenchError(ValueError):
    pass


def load(path):
    return generate.read_toml(path, BenchError)


# ADDER
def adder_lines(modulator):
    """The y2 and b3 branches of the I path on each comparator input, one cap_cmim per unit."""
    try:
        side = float(modulator["stage"]["adder"]["unit_side_um"])
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"{MODULATOR.name}: no adder unit size ({error})") from None
    units = {}
    for entry in modulator.get("branch", []):
        if entry.get("label") in (f"{name}_I" for name in ADDER_BRANCHES):
            units[entry["name"]] = int(entry["units"])
    missing = [name for name in ADDER_BRANCHES if name not in units]
    if missing:
        raise BenchError(f"{MODULATOR.name}: no I-path branch {', '.join(missing)}")
    lines = []
    for port in ("INP", "INN"):
        for name in ADDER_BRANCHES:
            for unit in range(units[name]):
                lines.append(f"XC{port}_{name}_{unit + 1} {port} BOTTOM cap_cmim w={side:g}u l={side:g}u")
    return lines, units, side


# TIMING
def clock_values(cycles):
    high = PERIOD / 2 - EDGE
    return {"period": f"{PERIOD:g}", "first": f"{FIRST:g}", "edge": f"{EDGE:g}", "high": f"{high:g}",
            "hold": f"{HOLD_LEAD:g}", "hold_start": f"{FIRST - HOLD_LEAD - EDGE:g}",
            "hold_width": f"{PERIOD / 2 + HOLD_LEAD + HOLD_LAG:g}", "stop": f"{FIRST + cycles * PERIOD:g}"}


def rising(cycle):
    return FIRST + cycle * PERIOD + EDGE / 2


def select_pwl(cycles):
    """0 in the first cycle, k from the middle of the reset phase before cycle k."""
    points = [(0.0, 0)]
    for cycle in range(1, cycles):
        change = rising(cycle - 1) + CHANGE * PERIOD
        points += [(change, cycle - 1), (change + 0.1, cycle)]
    return "PWL(" + " ".join(f"{t:.4f}n {v}" for t, v in points) + ")"


def choice(cycles):
    """B-source expression that picks v(ck) of the cycle that SELECT names."""
    expression = f"v(c{cycles - 1})"
    for cycle in range(cycles - 2, -1, -1):
        expression = f"v(select) < {cycle + 0.5:g} ? v(c{cycle}) : ({expression})"
    return expression


def circuit(sizes, modulator, cycles):
    lines, _, _ = adder_lines(modulator)
    try:
        operating = sizes["operating_point"]
        values = {"cm_fraction": f"{float(operating['input_cm_fraction']):g}",
                  "load_ff": f"{float(operating['load_ff']):g}"}
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"{SIZES.name}: no operating point ({error})") from None
    values.update(clock_values(cycles))
    values.update({"adder": "\n".join(lines), "select": select_pwl(cycles), "choice": choice(cycles),
                   "cycle_sources": "\n".join(f"VC{cycle} C{cycle} 0 0" for cycle in range(cycles))})
    return generate.substitute(TEMPLATES / "circuit.sp.in", values).rstrip("\n")


def search(steps, max_step):
    values = {"step": f"{RECORD_STEP_PS:g}", "max_step": f"{max_step:g}", "stop_search": f"{FIRST + 2 * PERIOD:g}",
              "prior_at": f"{rising(1) - 1.0:g}", "trial_at": f"{rising(1) + PERIOD / 2 - 1.0:g}",
              "range": f"{RANGE_V:g}", "steps": f"{steps}"}
    return generate.substitute(TEMPLATES / "search.in", values).rstrip("\n")


def render_decision(sizes, modulator):
    cycles = len(DECISION_PATTERN)
    names = {("over", -1): "down0", ("over", 1): "up0", ("full", -1): "low0", ("full", 1): "high0"}
    alters = [f"  alter vc{cycle} dc = $&{names[entry]}" for cycle, entry in enumerate(DECISION_PATTERN)]
    values = {"title": TITLES["decision"], "circuit": circuit(sizes, modulator, cycles),
              "search": search(DECISION_STEPS, DECISION_MAX_STEP_PS), "overdrive": f"{OVERDRIVE_MV:g}",
              "alters": "\n".join(alters), "record": RECORD, "step": f"{RECORD_STEP_PS:g}",
              "stop": clock_values(cycles)["stop"], "max_step": f"{DECISION_MAX_STEP_PS:g}"}
    return generate.substitute(TEMPLATES / "decision.sp.in", values)


def render_trip(sizes, modulator):
    values = {"title": TITLES["trip"], "circuit": circuit(sizes, modulator, 2),
              "search": search(STEPS, TRIP_MAX_STEP_PS)}
    return generate.substitute(TEMPLATES / "trip.sp.in", values)


# ROWS
def limit(sizes, key):
    try:
        value = float(sizes["limits"][key])
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"{SIZES.name}: no limit {key} ({error})") from None
    if not (math.isfinite(value) and value > 0):
        raise BenchError(f"{SIZES.name}: limit {key} = {value} is not a positive number")
    return value


def rows(sizes=None):
    sizes = load(SIZES) if sizes is None else sizes
    decision = limit(sizes, "decision_ns") * 1e3
    budget = limit(sizes, "decision_budget_ns")
    supply = limit(sizes, "supply_ua")
    offset = limit(sizes, "offset_mv")
    memory = limit(sizes, "memory_mv")
    return "\n".join([
        f"# Generated by {GENERATOR}; rows of the comparator for signoff/cells.toml.",
        "",
        "[[bench]]",
        'name = "comparator_decision"',
        'deck = "benches/comparator_decision.sp"',
        f'post = "{POST}"',
        "",
        "[[bench]]",
        'name = "comparator_trip"',
        'deck = "benches/comparator_trip.sp"',
        "# the memory reads far below its limit in mV, which signoff would take for a missing prefix",
        'as_printed = ["memory_mv"]',
        "",
        "[[spec]]",
        'name = "comparator_decision"',
        'figure = "comparator_decision.decision_ps"',
        f"max = {decision:g}",
        'unit = "ps"',
        'cell = "comparator"',
        'about = "CK to the SR latch output with 1 mV past the trip point, held on the adder\'s y2 and b3 '
        'capacitors with kickback, the slower edge; the plan\'s 2 ns, inside the '
        f'{budget:g} ns that the clock leaves (sizing/comparator.py, sizes/comparator.toml [limits])"',
        "",
        "[[spec]]",
        'name = "comparator_supply_current"',
        'figure = "comparator_decision.supply_ua"',
        f"max = {supply:g}",
        'unit = "uA"',
        'cell = "comparator"',
        'about = "mean supply current over eleven 32 MHz periods, eight of which toggle the output, four of '
        'them decided 1 mV past the trip point; the plan\'s 20 uA share (sizing/comparator.py, '
        'sizes/comparator.toml [limits])"',
        "",
        "[[spec]]",
        'name = "comparator_memory"',
        'figure = "comparator_trip.memory_mv"',
        f"max = {memory:g}",
        'unit = "mV"',
        'cell = "comparator"',
        'about = "half the gap between the trip points after a full-scale decision of each sign; the memory '
        'that costs 1 dB of SNDR in model/comparator.py (sizes/comparator.toml [limits])"',
        "",
        "[[spec]]",
        'name = "comparator_offset"',
        'figure = "comparator_trip.offset_mv"',
        f"min = {-offset:g}",
        f"max = {offset:g}",
        'unit = "mV"',
        'cell = "comparator"',
        "samples = 40",
        'statistic = "3sigma"',
        'corners = ["tt"]',
        'reason = "mismatch samples are drawn at the typical corner, as in the OTA offset rows"',
        'about = "mean of the trip points after a full-scale decision of each sign, mean plus and minus three '
        'sigma over 40 mismatch samples; the offset that costs 1 dB of SNDR in model/comparator.py '
        '(sizes/comparator.toml [limits])"',
        ""])


def generated():
    sizes, modulator = load(SIZES), load(MODULATOR)
    return {DECISION: render_decision(sizes, modulator), TRIP: render_trip(sizes, modulator), ROWS: rows(sizes)}


def main(argv):
    return generate.generator_main(argv, generated, ROOT, f"python3 {GENERATOR}")


if __name__ == "__main__":
    generate.run(main, BenchError, "benches")
