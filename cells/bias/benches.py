"""Write the bias benches benches/bias_*.sp and the rows fragment cells/bias/rows.toml.

    python3 cells/bias/benches.py [--check]
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from ancil import generate  # noqa: E402

TEMPLATES = ROOT / "benches" / "bias"
SIZES = ROOT / "sizes" / "bias.toml"
OTA_SIZES = ROOT / "sizes" / "ota.toml"
OUT = ROOT / "benches"
ROWS = Path(__file__).with_name("rows.toml")
GENERATOR = "cells/bias/benches.py"

# TIMING, ns
RELEASE = 100.0
EDGE = 1.0
WAKE_STOP = 3000.0
WAKE_STEP = 1.0
FINAL_WINDOW = 100.0      # each final value is the mean over the last 100 ns
READY_BAND = 0.02
RAMPS = {"ramp_fast": 1000.0, "ramp_slow": 100000.0}
RAMP_HOLD = 3000.0        # after the ramp ends
RAMP_STEPS = 2000         # time step limit: ramp and hold over this count

# ROW LIMITS
# The OTA rows were signed off with an ideal 5 uA at every corner. ota1's supply row has 3.2 %
# left at fast_hot (290.6 uA against 300 uA), and its settling row is open at slow_hot and
# fast_hot, so every output is held to 5 uA within 3 %.
CURRENT_BAND = 0.03
READY_MAX_NS = 500.0
# A started reference lands within the corners' spread of the output current, and the
# zero-current state leaves every output below a tenth of it.
START_RATIO = (0.5, 2.0)
PD_MAX_UA = 1.0
OWN_MAX_UA = 20.0         # a third of the 60 uA for bias and common-mode reference


class BenchError(ValueError):
    pass


def load(path):
    return generate.read_toml(path, BenchError)


def outputs(sizes):
    try:
        return list(sizes["outputs"]["pmos"]), list(sizes["outputs"]["nmos"])
    except (KeyError, TypeError) as error:
        raise BenchError(f"{SIZES}: no [outputs] lists ({error})") from error


def load_lines(sizes, ota, supply):
    """Each output into the diode the OTA has there: NMOS unit at IBx and IBCM, PMOS unit at IBPx."""
    pushed, drawn = outputs(sizes)
    try:
        n, p = ota["ota"]["ota1"]["device"]["nmos_unit"], ota["ota"]["ota1"]["device"]["pmos_unit"]
    except KeyError as error:
        raise BenchError(f"{OTA_SIZES}: no unit device {error}") from error
    lines = ["* LOADS: the OTA's own diode at each output, with a 0 V sense source in series", supply]
    for port in pushed:
        lines += [f"VS{port} {port} L{port} 0",
                  f"XL{port} L{port} L{port} 0 0 sg13_lv_nmos w={n['w']:g}u l={n['l']:g}u ng={n['ng']}"]
    for port in drawn:
        lines += [f"VS{port} L{port} {port} 0",
                  f"XL{port} L{port} L{port} VDDL VDDL sg13_lv_pmos w={p['w']:g}u l={p['l']:g}u ng={p['ng']}"]
    return "\n".join(lines)


def figure(port):
    return port.lower()


def ratio_lines(ports, stop, nominal_a, prefix):
    """The lowest and highest final output current against the nominal, as two figures."""
    lines = ["let lowest = 1e9", "let highest = -1e9"]
    for port in ports:
        name = figure(port)
        lines += [f"meas tran final_{name} avg i(vs{name}) from={stop - FINAL_WINDOW:g}n to={stop:g}n",
                  f"let r_{name} = final_{name} / {nominal_a:g}",
                  f"if r_{name} < lowest", f"let lowest = r_{name}", "end",
                  f"if r_{name} > highest", f"let highest = r_{name}", "end"]
    # a missing output leaves its ratio undefined, and the figures with it, so the run fails
    every = " + ".join(f"r_{figure(port)}" for port in ports)
    lines += [f"let {prefix}_low = lowest + 0 * ({every})", f"let {prefix}_high = highest + 0 * ({every})",
              f'echo "{prefix}_low = $&{prefix}_low"', f'echo "{prefix}_high = $&{prefix}_high"']
    return "\n".join(lines)


def settle_lines(ports, stop):
    """Latest time at which any output lies outside its band about its final value."""
    lines = []
    for port in ports:
        name = figure(port)
        lines += [f"meas tran end_{name} avg i(vs{name}) from={stop - FINAL_WINDOW:g}n to={stop:g}n",
                  f"let out_{name} = abs(i(vs{name}) / end_{name} - 1) gt {READY_BAND:g}",
                  f"let last_{name} = vecmax(out_{name} * time)",
                  f"if last_{name} > ready", f"let ready = last_{name}", "end"]
    every = " + ".join(f"last_{figure(port)}" for port in ports)
    lines.append(f"let settled = ready + 0 * ({every})")
    return "\n".join(lines)


def render(template, values):
    return generate.substitute(TEMPLATES / template, values)


def benches(sizes, ota):
    pushed, drawn = outputs(sizes)
    ports = pushed + drawn
    nominal = float(sizes["reference"]["current_ua"]) * 1e-6
    steady = load_lines(sizes, ota, "VDDL VDDL 0 {vdd}")
    decks = {}

    currents = "\n".join(f"let {figure(p)}_ua = i(vs{figure(p)}) * 1e6\necho \"{figure(p)}_ua = $&{figure(p)}_ua\""
                         for p in ports)
    decks["bias_dc"] = render("dc.sp.in", {
        "loads": steady, "currents": currents,
        "pushed": " + ".join(f"{figure(p)}_ua" for p in pushed)})

    decks["bias_wake"] = render("wake.sp.in", {
        "loads": steady, "release": f"{RELEASE:g}", "release_end": f"{RELEASE + EDGE:g}",
        "step": f"{WAKE_STEP:g}", "stop": f"{WAKE_STOP:g}",
        "settle": settle_lines(ports, WAKE_STOP),
        "waves": " ".join(["v(pd)"] + [f"i(vs{figure(p)})" for p in ports]),
        "ratios": ratio_lines(ports, WAKE_STOP, nominal, "start")})

    for name, ramp in RAMPS.items():
        stop = ramp + RAMP_HOLD
        text = f"{ramp / 1000:g} us"
        decks[f"bias_{name}"] = render("ramp.sp.in", {
            "name": name, "ramp": f"{ramp:g}", "ramp_text": text,
            "loads": load_lines(sizes, ota, f"VDDL VDDL 0 PWL(0 0 {ramp:g}n {{vdd}})"),
            "step": f"{stop / RAMP_STEPS:g}", "stop": f"{stop:g}",
            "ratios": ratio_lines(ports, stop, nominal, "start")})
    return decks


def toml_string(text):
    return '"' + text.replace("\\", "\\\\").replace('"', '\\"') + '"'


def rows(sizes):
    pushed, drawn = outputs(sizes)
    nominal = float(sizes["reference"]["current_ua"])
    low, high = nominal * (1 - CURRENT_BAND), nominal * (1 + CURRENT_BAND)
    lines = [f"# Generated by {GENERATOR} from sizes/bias.toml; rows of the bias cell for the cells configuration.", ""]
    for bench in ("bias_dc", "bias_wake", *(f"bias_{name}" for name in RAMPS)):
        lines += ["[[bench]]", f'name = "{bench}"', f'deck = "benches/{bench}.sp"', ""]

    def spec(name, fig, unit, about, minimum=None, maximum=None):
        entry = ["[[spec]]", f'name = "{name}"', f'figure = "{fig}"']
        if minimum is not None:
            entry.append(f"min = {minimum:g}")
        if maximum is not None:
            entry.append(f"max = {maximum:g}")
        entry += [f'unit = "{unit}"', 'cell = "bias"', f"about = {toml_string(about)}", ""]
        return entry

    for port in pushed + drawn:
        load = "NMOS" if port in pushed else "PMOS"
        lines += spec(f"bias_{port.lower()}", f"bias_dc.{port.lower()}_ua", "uA",
                      f"{port} into the OTA's {load} unit diode against the sizing code's {nominal:g} uA "
                      f"(sizing/bias.py); within {CURRENT_BAND * 100:g} %, the headroom of ota1's supply row "
                      f"at fast_hot", low, high)
    lines += spec("bias_ready", "bias_wake.ready_ns", "ns",
                  f"every output within {READY_BAND * 100:g} % of its final value after PD release, "
                  "the bias share of the plan's Wake-up section", maximum=READY_MAX_NS)
    for bench, what in (("bias_wake", "from the zero-current state that PD holds"),
                        ("bias_ramp_fast", "after a 1 us supply ramp from 0"),
                        ("bias_ramp_slow", "after a 100 us supply ramp from 0")):
        short = bench.replace("bias_", "").replace("wake", "zero")
        lines += spec(f"bias_start_{short}_low", f"{bench}.start_low", "",
                      f"lowest output current against {nominal:g} uA {what} (sizing/bias.py start-up); "
                      "a reference left in its zero-current state reads near 0", START_RATIO[0], START_RATIO[1])
        lines += spec(f"bias_start_{short}_high", f"{bench}.start_high", "",
                      f"highest output current against {nominal:g} uA {what}", START_RATIO[0], START_RATIO[1])
    lines += spec("bias_pd_current", "bias_dc.pd_current_ua", "uA",
                  "supply current of the cell and its loads with PD high; the plan's Wake-up section "
                  "has the bias off while PD is high", maximum=PD_MAX_UA)
    lines += spec("bias_own_current", "bias_dc.own_ua", "uA",
                  "the cell's own supply current with PD low: VDD current less the currents pushed into "
                  "IB1 to IB4 and IBCM (the IBP outputs draw from the loads' own supply); a third of the plan's "
                  "60 uA for bias and common-mode reference, which leaves 40 uA for the latter and its buffer", maximum=OWN_MAX_UA)

    # the patch edits the layout script, so the merged netlist must be rebuilt from it
    lines += ["[[fault]]", 'name = "bias_startup_removed"', 'patch = "tests/faults/bias_startup_removed.patch"',
              'build = "make extracted"', 'fails = "spec:bias_start_zero_low"', ""]
    return "\n".join(lines)


def generated():
    sizes, ota = load(SIZES), load(OTA_SIZES)
    files = {OUT / f"{name}.sp": text for name, text in benches(sizes, ota).items()}
    files[ROWS] = rows(sizes)
    return files


def main(argv):
    return generate.generator_main(argv, generated, ROOT, f"python3 {GENERATOR}")


if __name__ == "__main__":
    generate.run(main, BenchError, "benches")
