"""Non-overlap of clockgen on its schematic against its extracted netlist, corner by corner.

    python3 cells/clock/compare.py SCHEMATIC_VALUES EXTRACTED_VALUES

Both files are the spec/values.csv that `signoff sim build/scratch_clock.toml clock_timing` leaves,
once with --schematic and once without.
"""

import argparse
import csv
import math
import sys
from pathlib import Path

ROW = "clock_non_overlap"
CORNERS = ("tt", "slow_hot", "slow_cold", "fast_hot", "fast_cold")
# Extracted over schematic. The extracted cell carries about 220 fF of wiring that the schematic
# lacks, which slows every gate, so the gap reads 22 to 33 % longer there. A factor of 2 either way
# falls outside, as does a gap taken from an early phase's edge in place of its late phase's, which
# adds the 0.3 to 0.7 ns lead to a gap of 0.5 to 1.2 ns (a ratio of 1.8 or more).
LOW, HIGH = 0.9, 1.5


class CompareError(ValueError):
    pass


def read(path, netlist):
    """Figures of the row by corner; every corner once, of the named netlist."""
    path = Path(path)
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise CompareError(f"{path}: {error}") from None
    if not rows or not {"row", "where", "value", "netlist"} <= set(rows[0]):
        raise CompareError(f"{path}: no row, where, value and netlist columns")
    found = {}
    for number, entry in enumerate(rows, start=2):
        if entry["row"] != ROW:
            continue
        if entry["netlist"] != netlist:
            raise CompareError(f"{path}: line {number}: {ROW} on the {entry['netlist']} netlist, {netlist} expected")
        try:
            value = float(entry["value"])
        except (TypeError, ValueError):
            raise CompareError(f"{path}: line {number}: {entry['value']!r} is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise CompareError(f"{path}: line {number}: {value} is not a positive gap")
        if entry["where"] in found:
            raise CompareError(f"{path}: line {number}: {entry['where']} twice")
        found[entry["where"]] = value
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise CompareError(f"{path}: no {ROW} at {', '.join(missing)}")
    return found


def compare(schematic, extracted, low=LOW, high=HIGH):
    """(corner, schematic, extracted, ratio, within) of every corner."""
    result = []
    for corner in CORNERS:
        ratio = extracted[corner] / schematic[corner]
        result.append((corner, schematic[corner], extracted[corner], ratio, low <= ratio <= high))
    return result


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 cells/clock/compare.py")
    parser.add_argument("schematic")
    parser.add_argument("extracted")
    args = parser.parse_args(argv)
    try:
        rows = compare(read(args.schematic, "schematic"), read(args.extracted, "layout"))
    except CompareError as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    print("| Corner | Schematic (ns) | Extracted (ns) | Ratio |")
    print("|---|---|---|---|")
    for corner, first, second, ratio, _ in rows:
        print(f"| {corner} | {first:.4g} | {second:.4g} | {ratio:.3f} |")
    outside = [corner for corner, *_, within in rows if not within]
    if outside:
        print(f"compare: {ROW} extracted over schematic outside {LOW:g} to {HIGH:g} at {', '.join(outside)}",
              file=sys.stderr)
        return 1
    print(f"every corner within {LOW:g} to {HIGH:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
