#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist into single instances with m.

    python3 scripts/merge_fingers.py IN.spice OUT.spice [--keep-dummies]
    python3 scripts/merge_fingers.py --config signoff/cells.toml [--keep-dummies]
"""

import argparse
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = "build/extracted/{cell}.spice"     # where signoff extract writes
MAGIC_TITLE = "* {cell}, extracted by Magic"

# node count of every subcircuit model that an extracted netlist may hold
MOS = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "sg13_hv_nmos": 4, "sg13_hv_pmos": 4}
KEPT = {"cap_cmim": 2, "cap_rfcmim": 3, "rppd": 3, "rsil": 3, "rhigh": 3, "npn13G2": 4}
SIZES = ("ad", "pd", "as", "ps")
SWAP = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?$", re.I)
KIT_AREA = 1e-50          # the kit computes ad, as, pd and ps itself when as is at most this


class MergeError(ValueError):
    pass


def value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise MergeError(f"{where}: cannot read the value {text!r}")
    return float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)


def number(x):
    return f"{x:.9g}"


@dataclass
class Mos:
    name: str
    nodes: list           # d g s b
    model: str
    params: dict          # every parameter as written, lower-case keys
    where: str
    m: float = 1.0
    sizes: dict = field(default_factory=dict)

    @property
    def kit_sized(self):
        return self.sizes.get("as", 0.0) <= KIT_AREA

    @property
    def shorted(self):
        return len(set(self.nodes)) == 1

    def key(self):
        """Instances with equal keys are parallel fingers of one device."""
        d, g, s, b = self.nodes
        fixed = tuple(sorted((k, round(value(v, self.where), 18) if NUMBER.match(v) else v)
                             for k, v in self.params.items() if k not in SIZES and k != "m"))
        # the kit's own diffusion sizes are not symmetric for every ng, so keep the orientation
        ends = (d, s) if self.kit_sized else tuple(sorted((d, s)))
        return (self.model, g, b, ends, self.kit_sized, fixed)

    def oriented(self, drain):
        """Sizes of this instance with drain as its first node."""
        if self.nodes[0] == drain or self.kit_sized:
            return dict(self.sizes)
        return {SWAP[k]: v for k, v in self.sizes.items()}


def cards(text, path):
    """(line number, tokens) of every card, with continuation lines joined."""
    joined = []
    for number_, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise MergeError(f"{path}:{number_}: continuation line with no card before it")
            joined[-1][1].extend(line[1:].split())
            continue
        joined.append((number_, line.split()))
    return joined


def mos(tokens, where):
    positional = [t for t in tokens[1:] if "=" not in t]
    named = [t for t in tokens[1:] if "=" in t]
    if tokens[1:len(positional) + 1] != positional:
        raise MergeError(f"{where}: a parameter stands before the nodes of {tokens[0]}")
    model = positional[-1]
    nodes = positional[:-1]
    if len(nodes) != MOS[model]:
        raise MergeError(f"{where}: {tokens[0]} ({model}) has {len(nodes)} nodes, not {MOS[model]}")
    params = {}
    for item in named:
        key, _, text = item.partition("=")
        if not key or not text:
            raise MergeError(f"{where}: cannot read the parameter {item!r} of {tokens[0]}")
        params[key.lower()] = text
    for needed in ("w", "l"):
        if needed not in params:
            raise MergeError(f"{where}: {tokens[0]} has no {needed}")
    device = Mos(tokens[0], nodes, model, params, where)
    device.m = value(params.get("m", "1"), where)
    device.sizes = {k: value(params.get(k, "0"), where) for k in SIZES}
    value(params["w"], where)
    value(params["l"], where)
    return device


def check_kept(tokens, where):
    """A card written through unchanged must still be whole."""
    letter = tokens[0][0].upper()
    if letter in "CR":
        if len(tokens) < 4:
            raise MergeError(f"{where}: {tokens[0]} needs two nodes and a value")
        value(tokens[3], where)
        return
    positional = [t for t in tokens[1:] if "=" not in t]
    model = positional[-1] if positional else ""
    if model not in KEPT:
        raise MergeError(f"{where}: unknown device model {model!r} on {tokens[0]}")
    if len(positional) - 1 != KEPT[model]:
        raise MergeError(f"{where}: {tokens[0]} ({model}) has {len(positional) - 1} nodes, not {KEPT[model]}")


def merged_card(group):
    first = group[0]
    drain = first.nodes[0]
    count = sum(d.m for d in group)
    totals = {k: 0.0 for k in SIZES}
    for device in group:
        for k, v in device.oriented(drain).items():
            totals[k] += v * device.m
    params = dict(first.params)
    for k in SIZES:
        if k in params or totals[k]:
            params[k] = number(totals[k] / count)
    params["m"] = number(count)
    names = "".join(f" {k}={v}" for k, v in params.items())
    return f"{first.name} {' '.join(first.nodes)} {first.model}{names}"


@dataclass
class Summary:
    mos_in: int = 0
    mos_out: int = 0
    dropped: int = 0
    kept: int = 0
    capacitance_f: float = 0.0


def merge(text, path="netlist", drop_dummies=True):
    """The merged netlist and its summary."""
    parsed = cards(text, path)
    if not parsed:
        raise MergeError(f"{path}: empty netlist")
    out = [line for line in text.splitlines() if line.startswith("*")][:1]
    summary = Summary()
    groups, order, inside = {}, [], False

    def flush():
        for key in order:
            out.append(merged_card(groups[key]))
            summary.mos_out += 1
        groups.clear()
        order.clear()

    for line_number, tokens in parsed:
        where = f"{path}:{line_number}"
        head = tokens[0].lower()
        if head == ".subckt":
            if inside or len(tokens) < 2:
                raise MergeError(f"{where}: .subckt inside a subcircuit or without a name")
            inside = True
            out.append(" ".join(tokens))
            continue
        if head == ".ends":
            if not inside:
                raise MergeError(f"{where}: .ends with no .subckt")
            flush()
            inside = False
            out.append(" ".join(tokens))
            continue
        if head == ".end":
            continue
        if not inside:
            raise MergeError(f"{where}: card {tokens[0]!r} outside a subcircuit")
        letter = head[0]
        if letter == "x":
            positional = [t for t in tokens[1:] if "=" not in t]
            if positional and positional[-1] in MOS:
                device = mos(tokens, where)
                summary.mos_in += 1
                if drop_dummies and device.shorted:
                    summary.dropped += 1
                    continue
                key = device.key()
                if key not in groups:
                    groups[key] = []
                    order.append(key)
                groups[key].append(device)
                continue
            check_kept(tokens, where)
            summary.kept += 1
        elif letter in "cr":
            check_kept(tokens, where)
            if letter == "c":
                summary.capacitance_f += value(tokens[3], where)
        else:
            raise MergeError(f"{where}: unknown card {tokens[0]!r}")
        out.append(" ".join(tokens))
    if inside:
        raise MergeError(f"{path}: .subckt with no .ends")
    if not summary.mos_in and not summary.kept:
        raise MergeError(f"{path}: no devices")
    return "\n".join(out) + "\n", summary


def merge_file(source, target, drop_dummies=True, title=None):
    source, target = Path(source), Path(target)
    if not source.is_file():
        raise MergeError(f"{source}: no such netlist")
    original = source.read_text()
    if title and original.partition("\n")[0] != title:
        raise MergeError(f"{source}: the first line is not {title!r}, so this is not Magic's netlist")
    text, summary = merge(original, str(source), drop_dummies)
    shown = source.resolve().relative_to(ROOT) if source.resolve().is_relative_to(ROOT) else source
    header = (f"* merged by scripts/merge_fingers.py from {shown}: {summary.mos_in} MOS instances into "
              f"{summary.mos_out}, {summary.dropped} shorted dummies dropped, {summary.kept} other devices "
              f"and every capacitor kept\n")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(header + text)
    return summary


def config_pairs(config):
    """(extracted, merged) netlist paths of every cell of a sign-off configuration."""
    try:
        data = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MergeError(f"{config}: {error}") from error
    library = data.get("library", {})
    template = library.get("extracted")
    cells = library.get("cells")
    if not template or not cells:
        raise MergeError(f"{config}: [library] needs cells and extracted")
    return [(ROOT / EXTRACTED.format(cell=cell), ROOT / template.format(cell=cell), MAGIC_TITLE.format(cell=cell))
            for cell in cells]


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("paths", nargs="*")
    parser.add_argument("--config")
    parser.add_argument("--keep-dummies", action="store_true")
    args = parser.parse_args(argv)
    try:
        if args.config and not args.paths:
            pairs = config_pairs(args.config)
        elif len(args.paths) == 2 and not args.config:
            pairs = [(*args.paths, None)]
        else:
            raise MergeError("give IN.spice OUT.spice, or --config CONFIG")
        for source, target, title in pairs:
            summary = merge_file(source, target, not args.keep_dummies, title)
            print(f"merged {Path(source).stem}: {summary.mos_in} MOS instances into {summary.mos_out} "
                  f"({summary.dropped} shorted dummies dropped), {summary.kept} other devices and "
                  f"{summary.capacitance_f * 1e15:.3f} fF of wiring capacitance kept")
    except MergeError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
