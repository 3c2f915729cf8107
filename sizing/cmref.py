"""Common-mode reference load and device sizes, written to sizes/cmref.toml."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from ancil import generate  # noqa: E402
from ancil.primitives.resistor import Resistor  # noqa: E402

MODULATOR = ROOT / "sizes" / "modulator2.toml"
OTA = ROOT / "sizes" / "ota.toml"
OUTPUT = ROOT / "sizes" / "cmref.toml"
GENERATOR = "sizing/cmref.py"

STAGES = ("x1", "x2")
PATHS = 2
SIDES = 2

# REQUIREMENTS
ERROR_MV = 10.0          # VCM against VDD/2, at DC and at the sampling instant
SETTLE_NS = 500.0        # bias ready time after PD release
SAMPLE_NS = 12.0         # the integrators' settling window after a phase edge
PD_CURRENT_UA = 1.0
SUPPLY_BUDGET_UA = 20.0
IBIAS_UA = 5.0

# The branches sample sources whose common mode is VDD/2 (DAC rails, inputs) or VCM itself (the
# OTA outputs), so the common-mode charge each clock is set by VCM's own error. The bench steps
# the load's source by the whole DC band, both signs.
CM_STEP_MV = ERROR_MV

# DIVIDERS
# Reference 2/3 VDD from three units, feedback VCM + (VDD - VCM)/3 from three more, so the
# nmos input pair sits at 2/3 VDD and the loop holds VCM at VDD/2 by the unit ratio alone.
SEGMENT = {"w": 0.5, "l": 36.0}
UNIT_SEGMENTS = 8
# The Miller capacitor is drawn as two halves, each with its own nulling resistor of twice the
# value, so each half is routed as a net of its own.
ZERO_SEGMENTS = 10

DEVICES = {
    "nmos_unit": {"kind": "nmos", "w": 2.26, "l": 1.0, "ng": 1},   # IBIAS diode convention, 5 uA
    "tail": {"kind": "nmos", "w": 2.26, "l": 4.0, "ng": 1},        # 2.2 uA at tt, not the long-channel quarter
    "input": {"kind": "nmos", "w": 8.0, "l": 1.0, "ng": 2},
    "load": {"kind": "pmos", "w": 4.0, "l": 1.0, "ng": 1},          # input pair's mirror
    "output_unit": {"kind": "pmos", "w": 2.0, "l": 0.5, "ng": 1},
    "switch": {"kind": "pmos", "w": 4.0, "l": 0.13, "ng": 2},      # power-down series switches
    "pull": {"kind": "nmos", "w": 0.5, "l": 0.13, "ng": 1},        # power-down pull-downs
    "decoupling": {"kind": "nmos", "w": 10.0, "l": 10.0, "ng": 1},
}
SINK_UNITS = 2
OUTPUT_UNITS = 16
DECOUPLING_UNITS = 4
MILLER_UNITS = 8
MILLER_SIDE_UM = 6.0


class SizingError(ValueError):
    pass


def load(path):
    return generate.read_toml(path, SizingError)


def switched_load(modulator, ota):
    """Capacitance returned to VCM on P2 in one clock, fF, by part."""
    try:
        branches = [b for b in modulator["branch"] if b["destination"].split("_")[0] in STAGES]
        stage_ff = SIDES * sum(b["capacitance_ff"] for b in branches)
        stages = {o["stage"]: o["cmfb_switched_ff"] for o in ota["ota"].values()}
        cmfb_ff = PATHS * SIDES * sum(stages[s] for s in STAGES)
        clock = modulator["loop"]["sample_rate_hz"]
        tau_s = ota["switch"]["tau_ns"] * 1e-9
    except KeyError as error:
        raise SizingError(f"sizes lack {error}") from error
    destinations = {b["destination"] for b in branches}
    wanted = {f"{s}_{p}" for s in STAGES for p in ("I", "Q")}
    if destinations != wanted:
        raise SizingError(f"branch list feeds {sorted(destinations)}, expected {sorted(wanted)}")
    total = stage_ff + cmfb_ff
    if total <= 0:
        raise SizingError("no switched capacitance found")
    return {
        "clock_hz": clock,
        "branch_ff": round(stage_ff, 2),
        "cmfb_ff": round(cmfb_ff, 2),
        "total_ff": round(total, 2),
        # one of the two switches in series of a branch, lumped over the whole load
        "switch_ron_ohm": round(tau_s / (2 * total * 1e-15), 2),
        "equivalent_kohm": round(1 / (clock * total * 1e-15) / 1e3, 3),
        "cm_step_mv": CM_STEP_MV,
    }


def divider():
    unit = Resistor(name="unit", w=SEGMENT["w"], l=SEGMENT["l"], segments=UNIT_SEGMENTS)
    zero = Resistor(name="zero", w=SEGMENT["w"], l=SEGMENT["l"], segments=ZERO_SEGMENTS)
    return {
        "segment_w": SEGMENT["w"], "segment_l": SEGMENT["l"],
        "unit_segments": UNIT_SEGMENTS, "zero_segments": ZERO_SEGMENTS,
        "unit_kohm": round(unit.ohm() / 1e3, 2), "zero_kohm": round(zero.ohm() / 1e3, 2),
    }


def budget(resistors):
    """Design currents at 1.2 V, uA."""
    unit = resistors["unit_kohm"] * 1e3
    vdd = 1.2
    tail = IBIAS_UA * DEVICES["tail"]["l"] ** -1 * DEVICES["nmos_unit"]["l"]
    return {
        "reference_ua": round(vdd / (3 * unit) * 1e6, 3),
        "feedback_ua": round(vdd / 2 / (3 * unit) * 1e6, 3),
        "tail_ua": round(tail, 3),
        "sink_ua": IBIAS_UA * SINK_UNITS,
    }


def render(modulator, ota):
    items = switched_load(modulator, ota)
    resistors = divider()
    currents = budget(resistors)
    currents["supply_ua"] = round(sum(currents.values()), 2)
    if currents["supply_ua"] > SUPPLY_BUDGET_UA:
        raise SizingError(f"design current {currents['supply_ua']} uA is over {SUPPLY_BUDGET_UA} uA")

    def table(name, values, comment=""):
        lines = [f"[{name}]" + (f"  # {comment}" if comment else "")]
        for key, value in values.items():
            lines.append(f"{key} = {value!r}".replace("'", '"'))
        return lines + [""]

    lines = [f"# Generated by {GENERATOR} (python3 -m sizing.cmref); do not edit.",
             "# Common-mode reference: switched load on VCM, requirements, device sizes.", ""]
    lines += table("load", items, "returned to VCM on P2 every clock: both stages, both paths, both sides, and the CMFB Cs")
    lines += table("spec", {"error_mv": ERROR_MV, "settle_ns": SETTLE_NS, "sample_ns": SAMPLE_NS,
                            "pd_current_ua": PD_CURRENT_UA, "supply_budget_ua": SUPPLY_BUDGET_UA,
                            "ibias_ua": IBIAS_UA})
    lines += table("divider", resistors, "rppd segments in series")
    lines += table("current", currents, "hand values at 1.2 V; the tail as a long-channel quarter unit, which reads 2.2 uA at tt")
    lines += table("count", {"sink_units": SINK_UNITS, "output_units": OUTPUT_UNITS,
                             "decoupling_units": DECOUPLING_UNITS, "miller_units": MILLER_UNITS,
                             "miller_side_um": MILLER_SIDE_UM})
    for name, device in DEVICES.items():
        lines += table(f"device.{name}", device)
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", action="store_true", help="fail if sizes/cmref.toml differs from the output")
    args = parser.parse_args(argv)
    text = render(load(MODULATOR), load(OTA))
    return generate.write_or_check({OUTPUT: text}, ROOT, args.check, "python3 -m sizing.cmref")


if __name__ == "__main__":
    generate.run(main, SizingError, "sizing")
