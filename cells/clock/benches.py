"""Write benches/clock_timing.sp and cells/clock/rows.toml from sizes/clock.toml.

    python3 cells/clock/benches.py [--check]
"""

import importlib.util
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from ancil import generate  # noqa: E402

# loaded by path, because the other cells' generators are also named schematic
_spec = importlib.util.spec_from_file_location("clock_schematic", ROOT / "cells" / "clock" / "schematic.py")
schematic = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(schematic)
_spec = importlib.util.spec_from_file_location("clock_post", ROOT / "benches" / "clock" / "post.py")
post = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(post)

TEMPLATE = ROOT / "benches" / "clock" / "timing.sp.in"
SIZES = ROOT / "sizes" / "clock.toml"
ROWS = ROOT / "cells" / "clock" / "rows.toml"
BENCH = ROOT / "benches" / "clock_timing.sp"
GENERATOR = "cells/clock/benches.py"

# TIMING, ns
CLOCK_START = 5.0
EDGE = 0.1
RELEASE = 40.0            # CLK high, so the phases hold until the next falling edge
STOP = 200.0
STEP_PS = 10
RAILS = {0.0: "0", 1.0: "VDDL"}

TITLE = "clock_timing: clockgen into its switch gates at 32 MHz; non-overlap, early lead, window, edges, supply, PD state"


class BenchError(ValueError):
    pass


def load(path=SIZES):
    return generate.read_toml(path, BenchError)


def limits(sizes):
    try:
        table = sizes["limits"]
        values = {key: float(table[key]) for key in ("non_overlap_min_ns", "early_lead_min_ns", "window_min_ns",
                                                     "edge_max_ns", "supply_max_ua", "period_ns")}
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"{SIZES.name}: no limit {error}") from None
    for key, value in values.items():
        if not (math.isfinite(value) and value > 0):
            raise BenchError(f"{SIZES.name}: limit {key} = {value} is not a positive number")
    if abs(values["period_ns"] * 1e-9 - post.PERIOD_S) > 1e-15:
        raise BenchError(f"{SIZES.name}: period {values['period_ns']} ns differs from the post step's")
    return values


def load_lines(sizes):
    """One device per consumer of each output, m in parallel, source and drain on their own bias."""
    lines = []
    try:
        table = sizes["consumer"]
        for output in schematic.OUTPUTS:
            for index, entry in enumerate(table[output]):
                tag = f"{output}_{index + 1}"
                kind = entry["kind"]
                bulk = "0" if kind == "nmos" else "VDDL"
                bias = float(entry["bias"])
                lines.append(f"* {entry['what']} ({entry['source']})")
                # a device with source and drain on a rail takes the rail itself
                if bias in RAILS:
                    node = RAILS[bias]
                else:
                    node = f"B{tag}"
                    lines.append(f"VB{tag} {node} 0 {{{bias:g}*vdd}}")
                lines.append(f"XL{tag} {node} {output} {node} {bulk} sg13_lv_{kind} w={float(entry['w']):g}u "
                             f"l={float(entry['l']):g}u ng={int(entry['fingers'])} m={int(entry['count'])}")
        wire = float(sizes["wiring"]["load_ff"])
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"{SIZES.name}: consumers lack {error}") from None
    lines.append("* block wiring of every output")
    lines += [f"CW{output} {output} 0 {wire:g}f" for output in schematic.OUTPUTS]
    return lines


def render(sizes=None):
    sizes = load() if sizes is None else sizes
    limit = limits(sizes)
    period = limit["period_ns"]
    vectors = " ".join(f"v({name})" for name in post.COLUMNS) + " i(vdd)"
    values = {"title": TITLE, "clock_start": f"{CLOCK_START:g}", "edge": f"{EDGE:g}",
              "clock_high": f"{period / 2 - EDGE:g}", "period": f"{period:g}", "release": f"{RELEASE:g}",
              "release_end": f"{RELEASE + EDGE:g}", "ports": " ".join(schematic.PORTS),
              "loads": "\n".join(load_lines(sizes)), "step": f"{STEP_PS:g}", "stop": f"{STOP:g}", "vectors": vectors,
              "nodeset": " ".join(f"v({name})={{vdd}}" if high else f"v({name})=0" for name, high in post.PD_STATE.items())}
    return generate.substitute(TEMPLATE, values)


ROW_TEXT = {
    "non_overlap": ("non_overlap_ns", "min", "non_overlap_min_ns", "ns",
                    "worst gap over both transitions between the last output of one phase (late, early, complement) at 10 % "
                    "from its off rail and the first of the other leaving its off rail by 10 %; plan, Noise and OTA budget "
                    "(0.4 ns, fast_cold the worst case)"),
    "early_lead": ("early_lead_ns", "min", "early_lead_min_ns", "ns",
                   "least lead of P1E_I, P1E_Q, P2E_I and P2E_Q falling ahead of their late phase, at half the supply; "
                   "timing contract of the modulator"),
    "window": ("window_ns", "min", "window_min_ns", "ns",
               "least time from the last output of a phase fully on (90 %) to its early phase falling through half the "
               "supply; the OTA settling window of sizing/integrator.py (WINDOW_S), counted from the switches' full gate drive"),
    "edges": ("edge_max_ns", "max", "edge_max_ns", "ns",
              "slowest 10 to 90 % edge of every output into its switch gates and the block's wiring allowance "
              "(sizes/clock.toml); an early edge must be over within the 0.3 ns lead of the timing contract"),
    "supply_current": ("supply_ua", "max", "supply_max_ua", "uA",
                       "mean supply current at 32 MHz over three clocks, switch gates charged; plan, Noise and OTA budget"),
    "ckc_reset": ("ckc_clear_ns", "min", None, "ns",
                  "CKC below 10 % ahead of P1 and its early phases leaving their off rail; the timing contract holds "
                  "the comparator in reset through P1"),
    "pd_state": ("pd_state_errors", "max", None, "",
                 "outputs not at their PD state (P1, P1E_I, P1E_Q and P2B high, the others low) with PD high and CLK "
                 "running; timing contract, PD high"),
}
FIXED = {"ckc_reset": 0, "pd_state": 0}


def rows(sizes=None):
    sizes = load() if sizes is None else sizes
    limit = limits(sizes)
    lines = [f"# Generated by {GENERATOR}; rows of the clock generator for signoff/cells.toml.", "",
             "[[bench]]", 'name = "clock_timing"', 'deck = "benches/clock_timing.sp"',
             'post = "python3 benches/clock/post.py"', ""]
    for name, (figure, bound, key, unit, about) in ROW_TEXT.items():
        value = FIXED[name] if key is None else limit[key]
        lines += ["[[spec]]", f'name = "clock_{name}"', f'figure = "clock_timing.{figure}"', f"{bound} = {value:g}"]
        if unit:
            lines.append(f'unit = "{unit}"')
        lines += ['cell = "clockgen"', f'about = "{about}"', ""]
    return "\n".join(lines)


def generated():
    sizes = load()
    return {BENCH: render(sizes), ROWS: rows(sizes)}


def main(argv):
    return generate.generator_main(argv, generated, ROOT, f"python3 {GENERATOR}")


if __name__ == "__main__":
    generate.run(main, (BenchError, schematic.SchematicError), "benches")
