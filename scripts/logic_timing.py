#!/usr/bin/env python3
"""Fan-out-of-4 delay of the example gates and clock-to-Q of the example Dff at tt, against an R C estimate.

    python3 scripts/logic_timing.py --out build/logic_timing [--views extracted|schematic]
"""

import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
for folder in (ROOT, ROOT / "tests"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

from ancil.examples import DFF, INVERTER, NAND2, NOR2  # noqa: E402
from kit import ngspice_folder, run_ngspice, spiceinit  # noqa: E402

VDD = 1.2
STEP = "1p"
GAMMA = 1.0              # drain capacitance of a gate's own devices per unit of their gate capacitance
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)")


class TimingError(RuntimeError):
    pass


# RECORDS
def figures(text, names):
    """The named figures of an ngspice log, each exactly once and finite."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise TimingError(f"{match.group(1)} is printed twice")
            try:
                value = float(match.group(2))
            except ValueError:
                raise TimingError(f"{match.group(1)}: garbled value {match.group(2)!r}") from None
            if not math.isfinite(value):
                raise TimingError(f"{match.group(1)}: {value}")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise TimingError(f"no figure for {', '.join(missing)}")
    return found


def netlist(example, views):
    if views == "schematic":
        return example.spice()
    path = ROOT / "build" / "extracted" / f"{example.name}.spice"
    if not path.is_file():
        raise TimingError(f"{path} is missing; run signoff extract on the logic cells first")
    return path.read_text()


def wiring(example, views):
    """Extracted wiring capacitance on each net of an example, coupling included, in F; none for the schematic."""
    found = {}
    if views == "schematic":
        return found
    for line in netlist(example, views).splitlines():
        if line.startswith("Cw"):
            fields = line.split()
            if len(fields) != 4:
                raise TimingError(f"{example.name}: unparsed capacitor line {line!r}")
            for net in fields[1:3]:
                found[net] = found.get(net, 0.0) + float(fields[3])
    return found


def header(title):
    models = ngspice_folder() / "models" / "cornerMOSlv.lib"
    return [title, f".lib {models} mos_tt", ".temp 27", f"vdd vdd 0 {VDD}"]


def show(name, expression):
    """Control lines that print one figure as name = value."""
    return [f"let {name} = {expression}", f"echo \"{name} = $&{name}\""]


def simulate(folder, lines, names):
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    return figures(run_ngspice(folder), names)


# UNIT DEVICES
def units(folder):
    """Saturation current and mean gate capacitance of 1 um devices at the gates' length."""
    length = INVERTER.content.l
    lines = header("unit devices for the R C estimate") + [
        f"xn dn gn 0 0 sg13_lv_nmos w=1u l={length}u ng=1",
        f"xp dp gp vdd vdd sg13_lv_pmos w=1u l={length}u ng=1",
        "vdn dn 0 1.2", "vgn gn 0 1.2", "vdp dp 0 0", "vgp gp 0 0",
        f"xcn 0 cg 0 0 sg13_lv_nmos w=1u l={length}u ng=1",
        f"xcp vdd cgp vdd vdd sg13_lv_pmos w=1u l={length}u ng=1",
        "vcg cg 0 dc 0 ac 1", "vcgp cgp 0 dc 0 ac 1",
        ".control",
        "op",
        *show("idsat_n", "-i(vdn)"),
        *show("idsat_p", "i(vdp)"),
    ]
    # gate capacitance off and on, averaged over the swing
    for kind, source, values in (("n", "vcg", (0, VDD)), ("p", "vcgp", (VDD, 0))):
        for state, value in zip(("off", "on"), values):
            lines += [f"alter {source} dc = {value}", "ac lin 1 1e6 1e6",
                      *show(f"cg_{kind}_{state}", f"-imag(i({source})) / (2 * pi * 1e6)"), "destroy"]
    lines += ["quit", ".endc", ".end"]
    found = simulate(folder, lines, ["idsat_n", "idsat_p", "cg_n_off", "cg_n_on", "cg_p_off", "cg_p_on"])
    return {
        "r_n": 0.75 * VDD / found["idsat_n"],          # ohm um
        "r_p": 0.75 * VDD / found["idsat_p"],
        "c_n": (found["cg_n_off"] + found["cg_n_on"]) / 2,   # F per um
        "c_p": (found["cg_p_off"] + found["cg_p_on"]) / 2,
    }


# FAN-OUT OF 4
GATES = {"inverter": INVERTER, "nand2": NAND2, "nor2": NOR2}


def instance(example, name, a, y):
    """One example gate with its other input held at the value that lets A through."""
    if "B" in example.ports:
        other = "vdd" if example is NAND2 else "0"
        return f"x{name} {a} {other} {y} vdd 0 {example.name}"
    return f"x{name} {a} {y} vdd 0 {example.name}"


def fo4_deck(example, views):
    lines = header(f"fan-out of 4 of {example.name}") + [netlist(example, views)]
    lines += ["vin in 0 pulse(0 1.2 1n 50p 50p 2n 4n)", instance(example, "shape", "in", "a"),
              instance(example, "dut", "a", "y")]
    lines += [instance(example, f"load{k}", "y", f"z{k}") for k in range(4)]
    lines += [".control", f"tran {STEP} 6n",
              "meas tran fall when v(y)=0.6 fall=1", "meas tran rise when v(y)=0.6 rise=1",
              "meas tran in_rise when v(a)=0.6 rise=1", "meas tran in_fall when v(a)=0.6 fall=1",
              *show("delay_fall", "fall - in_rise"), *show("delay_rise", "rise - in_fall"),
              "quit", ".endc", ".end"]
    return lines


def fo4_hand(example, unit, wires):
    core = example.content
    series_n = 2 if example is NAND2 else 1
    series_p = 2 if example is NOR2 else 1
    r_fall = series_n * unit["r_n"] / core.w_n
    r_rise = series_p * unit["r_p"] / core.w_p
    c_in = unit["c_n"] * core.w_n + unit["c_p"] * core.w_p
    drains = {INVERTER: (1, 1), NAND2: (1, 2), NOR2: (2, 1)}[example]     # devices on Y, NMOS and PMOS
    c_self = GAMMA * (drains[0] * unit["c_n"] * core.w_n + drains[1] * unit["c_p"] * core.w_p)
    c_wire = wires.get("Y", 0.0) + 4 * wires.get("A", 0.0)
    return 0.69 * (r_fall + r_rise) / 2 * (4 * c_in + c_self + c_wire)


# DFF CLOCK TO Q
def dff_deck(views):
    lines = header("clock to Q of the dff") + [netlist(DFF, views), netlist(INVERTER, views)]
    lines += [
        "vck ck0 0 pulse(0 1.2 2n 50p 50p 2n 4n)", f"xck ck0 ckb0 vdd 0 {INVERTER.name}", f"xck2 ckb0 ck vdd 0 {INVERTER.name}",
        "vd d 0 pwl(0 1.2 4.5n 1.2 4.55n 0)", "vr r 0 pwl(0 1.2 0.5n 1.2 0.55n 0)",
        f"xdut d ck r q qb vdd 0 {DFF.name}",
        f"xq q z1 vdd 0 {INVERTER.name}", f"xqb qb z2 vdd 0 {INVERTER.name}",
        ".control", f"tran {STEP} 8n",
        "meas tran ck1 when v(ck)=0.6 rise=1", "meas tran ck2 when v(ck)=0.6 rise=2",
        "meas tran q_rise when v(q)=0.6 rise=1", "meas tran q_fall when v(q)=0.6 fall=1",
        *show("ck_q_rise", "q_rise - ck1"), *show("ck_q_fall", "q_fall - ck2"),
        "quit", ".endc", ".end",
    ]
    return lines


def dff_hand(unit, wires, load_wires):
    """Sum of R C over the stages from CK to Q, for Q rising and for Q falling."""
    core = DFF.content
    n, p = core.w_n, core.w_p
    r_n, r_p = unit["r_n"] / n, unit["r_p"] / p
    gate = lambda wn, wp: unit["c_n"] * wn + unit["c_p"] * wp
    drain = lambda wn, wp: GAMMA * gate(wn, wp)
    load = gate(INVERTER.content.w_n, INVERTER.content.w_p) + load_wires.get("A", 0.0)
    wire = lambda net: wires.get(net, wires.get(f"x{DFF.content.name}_{net.lower()}", 0.0))
    transmission = 1 / (1 / r_n + 1 / r_p)
    c_ckb = gate(3 * n, 3 * p) + drain(n, p) + wire("CKB")      # inverter, four transmission gates
    c_cki = gate(2 * n, 2 * p) + drain(n, p) + wire("CKI")
    c_s1 = gate(n, p) + drain(2 * n, 2 * p) + wire("S1")
    c_s2 = gate(n, p) + drain(2 * n, p) + wire("S2")
    c_qb = gate(n, p) + load + drain(2 * n, 2 * p) + wire("QB")
    c_q = load + drain(n, p) + wire("Q")
    # the slave opens once CKB has fallen and CKI has risen
    clocks = [(r_n, c_ckb), (r_p, c_cki)]
    rising = clocks + [(r_n + transmission, c_s1), (2 * r_p, c_s2), (r_n, c_qb), (r_p, c_q)]
    falling = clocks + [(r_p + transmission, c_s1), (r_n, c_s2), (r_p, c_qb), (r_n, c_q)]
    return tuple(0.69 * sum(r * c for r, c in stages) for stages in (rising, falling))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "logic_timing")
    parser.add_argument("--views", choices=("extracted", "schematic"), default="extracted")
    args = parser.parse_args(argv)

    unit = units(args.out / "units")
    for name, example in GATES.items():
        found = simulate(args.out / name, fo4_deck(example, args.views), ["delay_fall", "delay_rise"])
        delay = (found["delay_fall"] + found["delay_rise"]) / 2
        hand = fo4_hand(example, unit, wiring(example, args.views))
        print(f"{name}_fo4_ps = {delay * 1e12:.1f}")
        print(f"{name}_fo4_hand_ps = {hand * 1e12:.1f}")
        print(f"{name}_fo4_ratio = {delay / hand:.2f}")

    found = simulate(args.out / "dff", dff_deck(args.views), ["ck_q_rise", "ck_q_fall"])
    hands = dff_hand(unit, wiring(DFF, args.views), wiring(INVERTER, args.views))
    for edge, hand in zip(("rise", "fall"), hands):
        delay = found[f"ck_q_{edge}"]
        print(f"dff_ck_q_{edge}_ps = {delay * 1e12:.1f}")
        print(f"dff_ck_q_{edge}_hand_ps = {hand * 1e12:.1f}")
        print(f"dff_ck_q_{edge}_ratio = {delay / hand:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (TimingError, RuntimeError) as error:
        print(f"logic_timing: {error}", file=sys.stderr)
        sys.exit(1)
