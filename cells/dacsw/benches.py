"""Write benches/dacsw_rc.sp and cells/dacsw/rows.toml.

    python3 cells/dacsw/benches.py [--check]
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
_spec = importlib.util.spec_from_file_location("dacsw_schematic", ROOT / "cells" / "dacsw" / "schematic.py")
schematic = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(schematic)

TEMPLATE = ROOT / "benches" / "dacsw" / "rc.sp.in"
MODULATOR = ROOT / "sizes" / "modulator2.toml"
OTA = ROOT / "sizes" / "ota.toml"
SWITCHES = ROOT / "sizes" / "switches.toml"
ROWS = ROOT / "cells" / "dacsw" / "rows.toml"
BENCH = ROOT / "benches" / "dacsw_rc.sp"
GENERATOR = "cells/dacsw/benches.py"

# TIMING, ns
EDGE = 0.1
GAP = 0.2                 # between one rail device off and the other on
FIRST = 1.0               # P sides to VDD, N sides to VSS
SECOND = 6.0              # and back
STOP = 11.0
STEP_PS = 1
NEAR = 0.01               # tail of the step between these two fractions of the supply from the rail
CLOSE = 0.001

TITLE = ("dacsw_rc: R C of every DAC branch side through its rail switch, with the branch capacitor, "
         "and its settling to 0.1 % of the supply")


class BenchError(ValueError):
    pass


def load(path):
    return generate.read_toml(path, BenchError)


def loads(modulator):
    """Unit count and unit side of the capacitor of every DAC branch of the I path."""
    found = {}
    for entry in modulator.get("branch", []):
        if entry.get("label", "").endswith("_I") and entry.get("name") in schematic.BRANCHES:
            stage = entry["destination"].split("_")[0]
            try:
                side = float(modulator["stage"][stage]["unit_side_um"])
            except KeyError:
                raise BenchError(f"{MODULATOR.name}: no unit size for stage {stage}") from None
            found[entry["name"]] = {"units": int(entry["units"]), "side_um": side}
    missing = [name for name in schematic.BRANCHES if name not in found]
    if missing:
        raise BenchError(f"{MODULATOR.name}: no I-path branch {', '.join(missing)}")
    return found


def pwl(points):
    return "PWL(" + " ".join(f"{t:g}n {level}" for t, level in points) + ")"


def gate_sources():
    """PWL sources of the DN and UPB gate of every plate, and the time each rail device turns on."""
    lines, turn_on = [], {}
    high, low = "{vdd}", "0"
    for plate in schematic.PLATES:
        first, second = ("vdd", "vss") if plate.endswith("P") else ("vss", "vdd")
        # both gates high holds the plate on VSS, both low on VDD
        start = high if first == "vdd" else low
        dn, upb = [(0, start)], [(0, start)]
        for off, rail in ((FIRST, first), (SECOND, second)):
            on = off + GAP
            if rail == "vdd":
                dn += [(off, high), (off + EDGE, low)]
                upb += [(on, high), (on + EDGE, low)]
            else:
                upb += [(off, low), (off + EDGE, high)]
                dn += [(on, low), (on + EDGE, high)]
            turn_on[(plate, rail)] = on + EDGE / 2
        lines.append(f"V{plate}_DN {plate}_DN 0 {pwl(dn)}")
        lines.append(f"V{plate}_UPB {plate}_UPB 0 {pwl(upb)}")
    return lines, turn_on


def load_lines(modulator):
    sizes = loads(modulator)
    lines = []
    for plate in schematic.PLATES:
        branch = plate[:-1].lower()
        entry = sizes[branch]
        for unit in range(entry["units"]):
            lines.append(f"XC{plate}_{unit + 1} CMI {plate} cap_cmim w={entry['side_um']:g}u l={entry['side_um']:g}u")
    return lines


def measure_lines(turn_on):
    lines = []
    figures = []
    for plate in schematic.PLATES:
        for rail in ("vdd", "vss"):
            on = turn_on[(plate, rail)]
            window = f"from={on:g}n to={SECOND if on < SECOND else STOP:g}n"
            node = f"v({plate.lower()})"
            near, close = ("high_near", "high_close") if rail == "vdd" else ("near", "close")
            tag = f"{plate.lower()}_{rail}"
            lines += [f"meas tran t_near_{tag} when {node}=$&{near} cross=last {window}",
                      f"meas tran t_close_{tag} when {node}=$&{close} cross=last {window}",
                      f"let tau_{tag}_ps = (t_close_{tag} - t_near_{tag}) / ln({NEAR / CLOSE:g}) * 1e12",
                      f"let settle_{tag}_ns = (t_close_{tag} - {on:g}e-9) * 1e9",
                      f'echo "tau_{tag}_ps = $&tau_{tag}_ps"']
            figures.append(tag)

    # worst of each kind, and the pull-up against the pull-down of every side
    def worst(name, vectors):
        block = [f"let {name} = {vectors[0]}"]
        for vector in vectors[1:]:
            block += [f"if {vector} > {name}", f"  let {name} = {vector}", "end"]
        return block

    lines += worst("tau_max_ps", [f"tau_{tag}_ps" for tag in figures])
    lines += worst("tau_vdd_max_ps", [f"tau_{tag}_ps" for tag in figures if tag.endswith("vdd")])
    lines += worst("tau_vss_max_ps", [f"tau_{tag}_ps" for tag in figures if tag.endswith("vss")])
    lines += worst("settle_max_ns", [f"settle_{tag}_ns" for tag in figures])
    for plate in schematic.PLATES:
        tag = plate.lower()
        lines.append(f"let mismatch_{tag}_pct = abs(tau_{tag}_vdd_ps / tau_{tag}_vss_ps - 1) * 100")
    lines += worst("rail_mismatch_pct", [f"mismatch_{plate.lower()}_pct" for plate in schematic.PLATES])
    for name in ("tau_max_ps", "tau_vdd_max_ps", "tau_vss_max_ps", "settle_max_ns", "rail_mismatch_pct"):
        lines.append(f'echo "{name} = $&{name}"')
    return lines


def render(modulator=None, ota=None):
    modulator = load(MODULATOR) if modulator is None else modulator
    ota = load(OTA) if ota is None else ota
    try:
        summing = ota["bias"]["input_cm_fraction"]
    except KeyError as error:
        raise BenchError(f"{OTA.name} lacks {error}") from None
    gates, turn_on = gate_sources()
    values = {
        "title": TITLE, "summing_cm": f"{summing:g}", "gates": "\n".join(gates),
        "ports": " ".join((*schematic.PLATES, *schematic.GATES)), "loads": "\n".join(load_lines(modulator)),
        "step": f"{STEP_PS:g}", "stop": f"{STOP:g}", "measures": "\n".join(measure_lines(turn_on)),
    }
    return generate.substitute(TEMPLATE, values)


def target_ps(switches=None):
    """The sizing code's R C of the DAC switches, from its [design] table."""
    switches = load(SWITCHES) if switches is None else switches
    try:
        value = float(switches["design"]["tau_input_ps"])
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"{SWITCHES.name}: no design R C ({error})") from None
    if not (math.isfinite(value) and value > 0):
        raise BenchError(f"{SWITCHES.name}: design R C {value} is not a positive number")
    return value


def rows(switches=None):
    target = target_ps(switches)
    return "\n".join([
        f"# Generated by {GENERATOR}; rows of the DAC rail switches for signoff/cells.toml.",
        "",
        "[[bench]]",
        'name = "dacsw_rc"',
        'deck = "benches/dacsw_rc.sp"',
        "",
        "[[spec]]",
        'name = "dacsw_rc"',
        'figure = "dacsw_rc.tau_max_ps"',
        f"max = {target:g}",
        'unit = "ps"',
        'cell = "dacsw"',
        'about = "R C of every DAC branch side through its conducting rail switch, with the branch capacitor; '
        'the target that sizing/switches.py sizes the DAC switches for (TAU_INPUT_S, sizes/switches.toml [design])"',
        ""])


def generated():
    return {BENCH: render(), ROWS: rows()}


def main(argv):
    return generate.generator_main(argv, generated, ROOT, f"python3 {GENERATOR}")


if __name__ == "__main__":
    generate.run(main, (BenchError, schematic.SchematicError), "benches")
