"""Write the OTA benches benches/NAME_BENCH.sp and signoff/cells.toml from benches/ota/*.sp.in and sizes/ota.toml.

    python3 cells/ota/benches.py [--check]
"""

import math
import string
import sys
from pathlib import Path

import schematic

ROOT = Path(__file__).resolve().parent.parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from ancil import generate  # noqa: E402

TEMPLATES = ROOT / "benches" / "ota"
SIZES = ROOT / "sizes" / "ota.toml"
MODULATOR = ROOT / "sizes" / "modulator2.toml"
OUT = ROOT / "benches"
GENERATOR = "cells/ota/benches.py"
BENCHES = ("ac", "step", "noise", "swing", "cmfb", "offset")
CONFIG = ROOT / "signoff" / "cells.toml"
LAYOUT = "build/cells/gds/{cell}.gds"
MERGED = "build/merged/{cell}.spice"     # written by make extracted

# STEP BENCH TIMING, ns
PERIOD = 31.25
EDGE = 0.2
RISE_AT = 0.4             # phase rise after its half-period boundary
HIGH = 14.6               # phase high time, edges excluded
RESET_CYCLES = 6
LONG = 60.0               # the long phase that gives each final value, over 20 time constants
CM_ERROR_V = 0.01         # common mode settled within this of its final level
CMFB_RELEASE = 40.0
TRAN_STEP_PS = 100        # every step and cmfb figure within 2 % of its 20 ps value at every corner (doc/step_study.md)


class BenchError(ValueError):
    pass


def load(path):
    try:
        return schematic.load(path)
    except schematic.SchematicError as error:
        raise BenchError(str(error)) from error


def pulse(start, high):
    """PWL points of one clock pulse rising at start and high for high ns."""
    return [(start, 0.0), (start + EDGE, 1.0), (start + EDGE + high, 1.0), (start + 2 * EDGE + high, 0.0)]


def clocks():
    """P1 and P2 of the step bench, with the times the measurements need."""
    # P1 starts high, so that at the operating point every capacitor plate has a closed switch
    p1, p2 = [(0.0, 1.0)], [(0.0, 0.0)]
    for cycle in range(RESET_CYCLES + 1):
        base = cycle * PERIOD
        p1 += pulse(base + RISE_AT, HIGH)[2:] if cycle == 0 else pulse(base + RISE_AT, HIGH)
        p2 += pulse(base + PERIOD / 2 + RISE_AT, HIGH)
    cycle_a = RESET_CYCLES * PERIOD
    cycle_b = cycle_a + PERIOD
    p1 += pulse(cycle_b + RISE_AT, HIGH)
    integrate = cycle_b + PERIOD / 2 + RISE_AT
    p2 += pulse(integrate, LONG)
    sample = integrate + LONG + 2 * EDGE + 2 * RISE_AT
    p1 += pulse(sample, LONG)
    stop = sample + LONG + 2 * EDGE + 1.0
    times = {
        "cycle_a": cycle_a, "cycle_b": cycle_b,
        "reset_end": cycle_a - 1.0, "reset_fall": cycle_a - 1.0 + EDGE,
        "input_a": cycle_a - PERIOD / 2 + RISE_AT + HIGH + 2 * EDGE + 0.1,
        "input_b": cycle_a + PERIOD / 2 + RISE_AT + HIGH + 2 * EDGE + 0.1,
        "integrate_start": integrate, "slope_from": integrate + 2 * EDGE + 0.5, "integrate_window": integrate + EDGE / 2 + 12.0,
        "integrate_end": integrate + LONG,
        "sample_window": sample + EDGE / 2 + 12.0, "sample_end": sample + LONG,
        "stop": stop,
    }
    times["input_a_end"] = times["input_a"] + EDGE
    times["input_b_end"] = times["input_b"] + EDGE

    def text(points):
        return " ".join(f"{t:.2f}n {{{level:g}*vdd}}" if level else f"{t:.2f}n 0" for t, level in points)

    return text(p1), text(p2), times


def parameters(name, sizes, modulator):
    try:
        ota = sizes["ota"][name]
        bias = sizes["bias"]
        tt = ota["corner"]["tt"]
        full_scale = next(c for c in load(ROOT / "signoff" / "cells.limits.toml")["corner"]
                          if c["name"] == "tt")["params"]["full_scale"]
        peak_fs = modulator["scaling"][f"{ota['stage']}_peak_fs"]
        summing_node = ota["summing_ff"] + ota["summing_parasitic_ff"]
        step_fs = 2 * tt["integrate_step_v"] / full_scale
        values = {
            "name": name,
            "cm_fraction": bias["input_cm_fraction"],
            "ibias_ua": bias["ibias_ua"],
            "ci_ff": ota["ci_ff"],
            "summing_ff": ota["summing_ff"],
            "summing_parasitic_ff": ota["summing_parasitic_ff"],
            "summing_node_ff": round(summing_node, 2),
            "output_parasitic_ff": ota["output_parasitic_ff"],
            "sampling_ff": ota["sampling_ff"],
            "feedback_db": round(-20 * math.log10(ota["beta_integrate"]), 3),
            "input_step_fs": round(step_fs * ota["ci_ff"] / ota["summing_ff"], 5),
            "swing_fs": peak_fs,
            "switch_ron": round(sizes["switch"]["tau_ns"] * 1e-9 / (2 * ota["summing_ff"] * 1e-15), 1),
            "cm_error": CM_ERROR_V,
            "tran_step": TRAN_STEP_PS,
            "release": CMFB_RELEASE, "release_end": CMFB_RELEASE + EDGE,
        }
    except (KeyError, StopIteration) as error:
        raise BenchError(f"{name}: sizes lack {error}") from error
    p1, p2, times = clocks()
    values.update(p1=p1, p2=p2, **{key: f"{value:.2f}" for key, value in times.items()})
    return values


def render(name, bench, sizes, modulator):
    template = (TEMPLATES / f"{bench}.sp.in").read_text()
    title, _, body = template.partition("\n")
    text = string.Template(title + "\n" + f"* Generated by {GENERATOR} from benches/ota/{bench}.sp.in and sizes/ota.toml; edit those.\n" + body)
    return text.substitute(parameters(name, sizes, modulator))


# SIGN-OFF CONFIGURATION
# (figure, bound, limit key or value, unit, about) of every row; a limit key is read from sizes/ota.toml
ROWS = (
    ("dc_gain", "ac.dc_gain_db", "min", "gain_required_db", "dB",
     "open-loop gain at 1 kHz; the static error of both integrators keeps the notch (sizing/)"),
    ("phase_margin", "ac.phase_margin_deg", "min", "phase_margin_deg", "deg",
     "phase margin of the integrate-phase loop (sizing/)"),
    ("settling", "step.settling_error_pct", "max", "settling_error_pct", "%",
     "integrate-phase error 12 ns after the largest state step (sizing/)"),
    ("sample_settling", "step.sample_error_pct", "max", "settling_error_pct", "%",
     "sample-phase error 12 ns after the next branches load the output (sizing/)"),
    ("slew_time", "step.slew_time_ns", "max", "slew_time_max_ns", "ns",
     "time the output moves at 80 % or more of its largest slope in that step (sizing/)"),
    ("noise", "noise.noise_uv", "max", "noise_budget_uv", "uV",
     "integrated differential output noise in the integrate phase, against the switch kT/C of the stage at slow_hot (sizing/)"),
    ("swing", "swing.gain_swing_db", "min", "gain_required_db", "dB",
     "DC gain at the state's differential peak at the corner's full scale (sizing/)"),
    ("cmfb_settling", "cmfb.cmfb_settle_ns", "max", "cmfb_settle_ns", "ns",
     "output common mode within 10 mV of its final value after power-down is released (sizing/)"),
    ("supply_current", "step.supply_ua", "max", "supply_budget_ua", "uA",
     "mean supply current over one clock, bias current included (sizing/)"),
)
OFFSET_SAMPLES = 20

# cells whose benches and rows come from their own generators, and the fragment each folder writes
FRAGMENTS = ((("bias",), ROOT / "cells" / "bias" / "rows.toml"), (("cmref",), ROOT / "cells" / "cmref" / "rows.toml"),
             (("insw", "boot"), ROOT / "cells" / "switches" / "rows.toml"),
             (("dacsw",), ROOT / "cells" / "dacsw" / "rows.toml"),
             (("wakeup",), ROOT / "cells" / "wakeup" / "rows.toml"),
             (("comparator",), ROOT / "cells" / "comparator" / "rows.toml"),
             (("clockgen",), ROOT / "cells" / "clock" / "rows.toml"))


def config(sizes):
    bias = sizes["bias"]
    common = {"phase_margin_deg": bias["phase_margin_deg"], "settling_error_pct": bias["settling_error"] * 100,
              "slew_time_max_ns": bias["slew_time_max_ns"], "cmfb_settle_ns": bias["cmfb_settle_ns"]}
    names = list(sizes["ota"])
    cells = names + [cell for group, _ in FRAGMENTS for cell in group]
    lines = [f"# Generated by {GENERATOR} from sizes/ota.toml and the rows fragments of the other cells; edit those.",
             'include = "signoff/cells.limits.toml"', "",
             "[library]",
             f"cells = [{', '.join(repr(n).replace(chr(39), chr(34)) for n in cells)}]",
             f'layout = "{LAYOUT}"',
             'schematic = "build/cells/spice/{cell}.spice"',
             'lef = ["build/cells/lef/{cell}.lef"]',
             f'extracted = "{MERGED}"', ""]
    for name in names:
        for bench in BENCHES:
            lines += ["[[bench]]", f'name = "{name}_{bench}"', f'deck = "benches/{name}_{bench}.sp"', ""]
    for name in names:
        ota = sizes["ota"][name]
        slow_hot = ota["corner"]["slow_hot"]
        values = {**common, **ota, "noise_budget_uv": slow_hot["noise_budget_uv"]}
        for row, figure, bound, key, unit, about in ROWS:
            lines += ["[[spec]]", f'name = "{name}_{row}"', f'figure = "{name}_{figure}"',
                      f"{bound} = {float(values[key]):.4g}", f'unit = "{unit}"', f'cell = "{name}"',
                      f'about = "{about}"', ""]
        lines += ["[[spec]]", f'name = "{name}_offset"', f'figure = "{name}_offset.offset_mv"',
                  f"max = {bias['offset_max_mv']:g}", 'unit = "mV"', f'cell = "{name}"',
                  f"samples = {OFFSET_SAMPLES}",
                  'about = "input offset in differential unity feedback, every fixed-seed mismatch sample (sizing/)"', ""]
    for group, fragment in FRAGMENTS:
        if not fragment.is_file():
            raise BenchError(f"{fragment}: no rows fragment for {', '.join(group)}")
        text = fragment.read_text()
        lines += [f"# {', '.join(group)}: {fragment.relative_to(ROOT)}", text.partition("\n")[2].strip(), ""]
    return "\n".join(lines)


def outputs():
    sizes, modulator = load(SIZES), load(MODULATOR)
    names = list(sizes.get("ota", {}))
    if not names:
        raise BenchError(f"{SIZES}: no [ota.*] tables")
    files = {OUT / f"{name}_{bench}.sp": render(name, bench, sizes, modulator) for name in names for bench in BENCHES}
    try:
        files[CONFIG] = config(sizes)
    except KeyError as error:
        raise BenchError(f"{SIZES}: no {error} for the sign-off rows") from error
    return files


def main(argv):
    return generate.generator_main(argv, outputs, ROOT, f"python3 {GENERATOR}")


if __name__ == "__main__":
    generate.run(main, BenchError, "benches")
