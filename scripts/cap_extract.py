#!/usr/bin/env python3
import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from ancil import tech  # noqa: E402

CAP_LIMIT_PCT = 5.0       # each capacitor against its area and perimeter value
RATIO_LIMIT_PCT = 0.2     # first capacitor over second against the unit-count ratio

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)


class NetlistError(ValueError):
    pass


@dataclass
class Capacitor:
    name: str
    units: int
    devices: int = 0
    device_f: float = 0.0
    wiring_f: float = 0.0
    names: list = field(default_factory=list)

    @property
    def top(self):
        return f"{self.name}_T"

    @property
    def bottom(self):
        return f"{self.name}_B"

    @property
    def total_f(self):
        return self.device_f + self.wiring_f


def value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{where}: cannot read the value {text!r}")
    number = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return number * SUFFIX.get(suffix, 1.0)


def unit_farads(w_um, l_um):
    return w_um * l_um * tech.CMIM_AREA_F_PER_UM2 + 2 * (w_um + l_um) * tech.CMIM_PERIM_F_PER_UM


def read_netlist(path, capacitors):
    """Add the cap_cmim devices and wiring capacitance of each capacitor's own two nets."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no extracted netlist at {path}")
    lines = path.read_text().splitlines()
    by_nets = {(cap.top, cap.bottom): cap for cap in capacitors}
    by_pair = {frozenset(nets): cap for nets, cap in by_nets.items()}
    elements = 0

    # continuation lines are joined first
    joined = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if text.startswith("+") and joined:
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + text[1:].strip())
        else:
            joined.append((number, text))

    for number, text in joined:
        where = f"{path.name}:{number}"
        if not text or text.startswith("*"):
            continue
        head = text.split()[0].lower()
        if head in (".subckt", ".ends", ".end"):
            continue
        words = text.split()
        if head.startswith("x"):
            if len(words) < 4 or words[3].lower() != "cap_cmim":
                raise NetlistError(f"{where}: unparsed device line: {text}")
            params = {}
            for word in words[4:]:
                key, _, raw = word.partition("=")
                if not raw:
                    raise NetlistError(f"{where}: unparsed device line: {text}")
                params[key.lower()] = value(raw, where)
            if "w" not in params or "l" not in params:
                raise NetlistError(f"{where}: cap_cmim without w and l: {text}")
            multiplier = params.get("m", 1.0)
            if multiplier != int(multiplier) or multiplier < 1:
                raise NetlistError(f"{where}: multiplier must be a whole number: {text}")
            elements += 1
            nets = (words[1], words[2])
            cap = by_nets.get(nets)
            if cap is None:
                if frozenset(nets) in by_pair:
                    raise NetlistError(f"{where}: plates reversed, the top plate must come first: {text}")
                continue
            cap.devices += int(multiplier)
            cap.device_f += multiplier * unit_farads(params["w"] * 1e6, params["l"] * 1e6)
            cap.names.append(words[0])
        elif head.startswith("c"):
            if len(words) != 4:
                raise NetlistError(f"{where}: unparsed device line: {text}")
            elements += 1
            cap = by_pair.get(frozenset(words[1:3]))
            if cap is not None:
                cap.wiring_f += value(words[3], where)
        else:
            raise NetlistError(f"{where}: unparsed device line: {text}")

    if elements == 0:
        raise NetlistError(f"{path} holds no device")
    for cap in capacitors:
        if cap.devices == 0:
            raise NetlistError(f"{cap.name}: no cap_cmim device between {cap.top} and {cap.bottom}")


def judge(capacitors, w_um, l_um, ratio):
    """Report lines and the misses."""
    report, misses = [], []
    unit_f = unit_farads(w_um, l_um)
    for cap in capacitors:
        hand = cap.units * unit_f
        difference = (cap.total_f / hand - 1) * 100
        verdict = "PASS" if abs(difference) <= CAP_LIMIT_PCT else "FAIL"
        if verdict == "FAIL":
            misses.append(f"{cap.name} {difference:+.3f} %")
        report.append(
            f"{verdict} {cap.name}: {cap.devices} devices {cap.device_f * 1e15:.3f} fF + wiring {cap.wiring_f * 1e15:.3f} fF"
            f" = {cap.total_f * 1e15:.3f} fF, hand value {hand * 1e15:.3f} fF ({cap.units} x {unit_f * 1e15:.4f} fF),"
            f" difference {difference:+.3f} % (limit {CAP_LIMIT_PCT:g} %)")

    first, second = ratio
    wanted = first.units / second.units
    got = first.total_f / second.total_f
    error = (got / wanted - 1) * 100
    verdict = "PASS" if abs(error) <= RATIO_LIMIT_PCT else "FAIL"
    if verdict == "FAIL":
        misses.append(f"ratio {first.name}/{second.name} {error:+.4f} %")
    report.append(
        f"{verdict} ratio {first.name}/{second.name}: {got:.6f} against {first.units}/{second.units} = {wanted:.6f},"
        f" error {error:+.4f} % (limit {RATIO_LIMIT_PCT:g} %)")
    return report, misses


def example_array(cell):
    from ancil.examples import EXAMPLES
    from ancil.primitives import CapArray

    for primitive in EXAMPLES:
        if primitive.name == cell:
            array = getattr(primitive, "content", primitive)
            if isinstance(array, CapArray):
                return array
    raise NetlistError(f"no example CapArray named {cell}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Extracted capacitor values against the hand calculation.")
    parser.add_argument("netlist", nargs="?", default="build/extracted/cap_array.spice")
    parser.add_argument("--cell", default="cap_array", help="example cell whose CapArray gives units and size")
    parser.add_argument("--ratio", help="FIRST/SECOND capacitor names (default: the first two)")
    args = parser.parse_args(argv)

    try:
        array = example_array(args.cell)
        capacitors = [Capacitor(name, units) for name, units in array.capacitors]
        names = {cap.name: cap for cap in capacitors}
        pair = args.ratio.split("/") if args.ratio else [capacitors[0].name, capacitors[1].name]
        if len(pair) != 2 or any(name not in names for name in pair) or pair[0] == pair[1]:
            raise NetlistError(f"--ratio {args.ratio} must name two of {', '.join(names)}")
        read_netlist(args.netlist, capacitors)
    except NetlistError as error:
        print(f"cap_extract: FAIL, {error}")
        return 2

    report, misses = judge(capacitors, array.unit_w, array.unit_l, (names[pair[0]], names[pair[1]]))
    print("\n".join(report))
    if misses:
        print(f"cap_extract: FAIL, {'; '.join(misses)}")
        return 1
    print(f"cap_extract: PASS, {len(capacitors)} capacitors and the {pair[0]}/{pair[1]} ratio")
    return 0


if __name__ == "__main__":
    sys.exit(main())
