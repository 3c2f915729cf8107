"""Print the OTA figures of a signoff run as markdown tables, one row per figure and a column per corner.

    python3 cells/ota/datasheet.py [build/signoff/cells/spec/values.csv]
"""

import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from sizing.feedback import FeedbackError, HEADER, VALUES, read_rows  # noqa: E402

CORNERS = ("tt", "slow_hot", "slow_cold", "fast_hot", "fast_cold")


def limits(config=ROOT / "signoff" / "cells.toml"):
    data = tomllib.loads(Path(config).read_text())
    return {spec["name"]: spec for spec in data.get("spec", [])}


def table(rows, specs, ota):
    values, samples = {}, []
    for row in rows:
        if len(row) != len(HEADER):
            raise FeedbackError(f"row of {len(row)} fields: {row}")
        name, where, value, unit, netlist = row
        if not name.startswith(f"{ota}_"):
            continue
        if " sample " in where:
            samples.append(float(value))
            continue
        values[(name, where)] = (float(value), unit, netlist)
    lines = ["| Row | Limit | " + " | ".join(CORNERS) + " | Unit |",
             "|---|---|" + "---|" * len(CORNERS) + "---|"]
    for name, spec in specs.items():
        if not name.startswith(f"{ota}_") or spec.get("samples"):
            continue
        bound = f"min {spec['min']:g}" if "min" in spec else f"max {spec['max']:g}"
        cells = []
        for corner in CORNERS:
            if (name, corner) not in values:
                raise FeedbackError(f"no {name} at {corner}")
            value, unit, _ = values[(name, corner)]
            met = value >= spec["min"] if "min" in spec else value <= spec["max"]
            cells.append(f"{value:.4g}" + ("" if met else " (miss)"))
        lines.append(f"| {name[len(ota) + 1:]} | {bound} | " + " | ".join(cells) + f" | {spec.get('unit', '')} |")
    if samples:
        worst = max(samples)
        lines.append("")
        lines.append(f"Offset over {len(samples)} mismatch samples at tt: largest {worst:.3g} mV, "
                     f"mean {sum(samples) / len(samples):.3g} mV.")
    return "\n".join(lines)


def main(argv):
    path = Path(argv[0]) if argv else VALUES
    rows = read_rows(path)
    specs = limits()
    for ota in ("ota1", "ota2"):
        print(f"### {ota}\n")
        print(table(rows, specs, ota))
        print()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (FeedbackError, ValueError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
