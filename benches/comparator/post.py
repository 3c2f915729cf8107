"""Figures of the comparator_decision bench from its record.

    python3 benches/comparator/post.py [FOLDER]

FOLDER defaults to $SIGNOFF_DIR. The record holds CK, Q, QB, VDD and the charge drawn from VDD on
a uniform time grid.
"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from cells.comparator.benches import DECISION_SIGNS, FIRST, PERIOD, RECORD, TIMED  # noqa: E402

if str(ROOT / "benches") not in sys.path:
    sys.path.insert(0, str(ROOT / "benches"))

import table  # noqa: E402

COLUMNS = ("time", "v(ck)", "v(q)", "v(qb)", "v(vdd)", "supply_charge")
SETTLED_NS = 1.0            # Q and QB are read this long before CK falls
WINDOW_NS = 1.0             # the CK edge is looked for this far either side of its nominal time
SUPPLY_FROM_NS = 1.0        # each supply period starts this long before its CK edge


class RecordError(ValueError):
    pass


def read(folder):
    path = Path(folder) / RECORD

    def check(header, line):
        if [name.lower() for name in header] != list(COLUMNS):
            raise RecordError(f"{path}: line 1: header {line!r} is not {' '.join(COLUMNS)}")

    _, data = table.read(path, RecordError, check)
    record = {name: data[:, index] for index, name in enumerate(COLUMNS)}
    time = record["time"]
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise RecordError(f"{path}: time does not rise")
    end = (FIRST + len(DECISION_SIGNS) * PERIOD - SUPPLY_FROM_NS) * 1e-9
    if time[-1] < end:
        raise RecordError(f"{path}: record ends at {time[-1] * 1e9:.2f} ns, before {end * 1e9:.2f} ns")
    return record


def crossings(time, values, level):
    """Times at which values cross level, by linear interpolation, with +1 rising and -1 falling."""
    above = values >= level
    index = np.flatnonzero(above[1:] != above[:-1])
    found = []
    for k in index:
        t = time[k] + (level - values[k]) * (time[k + 1] - time[k]) / (values[k + 1] - values[k])
        found.append((float(t), 1 if above[k + 1] else -1))
    return found


def value_at(record, name, t):
    return float(np.interp(t, record["time"], record[name]))


def decisions(record, pattern=DECISION_SIGNS, timed=TIMED):
    """Decision time of every timed cycle, with its edge: CK at half supply to the last crossing of
    Q before CK falls. A cycle whose Q and QB do not settle to the input's sign fails."""
    time = record["time"]
    half = float(np.median(record["v(vdd)"])) / 2
    if not half > 0:
        raise RecordError("no supply in the record")
    result = []
    for cycle in range(len(pattern)):
        nominal = (FIRST + cycle * PERIOD) * 1e-9
        edges = [t for t, sense in crossings(time, record["v(ck)"], half)
                 if sense > 0 and abs(t - nominal) < WINDOW_NS * 1e-9]
        if len(edges) != 1:
            raise RecordError(f"cycle {cycle}: {len(edges)} rising CK edges near {nominal * 1e9:g} ns")
        start = edges[0]
        settled = start + (PERIOD / 2 - SETTLED_NS) * 1e-9
        q, qb = value_at(record, "v(q)", settled), value_at(record, "v(qb)", settled)
        want = pattern[cycle] > 0
        if (q > half) != want or (qb > half) == want or abs(q - qb) < half:
            raise RecordError(f"cycle {cycle}: Q = {q:.3f} V and QB = {qb:.3f} V after an input of sign "
                              f"{pattern[cycle]:+d}, undecided or wrong")
        if not timed[cycle]:
            continue
        if cycle == 0 or (pattern[cycle] > 0) == (pattern[cycle - 1] > 0):
            raise RecordError(f"cycle {cycle}: the pattern does not toggle the output")
        mask = (time >= start) & (time <= settled)
        edges = crossings(time[mask], record["v(q)"][mask], half)
        if not edges:
            raise RecordError(f"cycle {cycle}: Q does not cross half the supply")
        last, sense = edges[-1]
        if (sense > 0) != want:
            raise RecordError(f"cycle {cycle}: Q's last crossing goes the wrong way")
        result.append((cycle, "rise" if want else "fall", last - start))
    return result


def supply_current(record, pattern=DECISION_SIGNS):
    """Mean current over every period after the first, from the drawn charge."""
    start = (FIRST + PERIOD - SUPPLY_FROM_NS) * 1e-9
    end = (FIRST + len(pattern) * PERIOD - SUPPLY_FROM_NS) * 1e-9
    charge = np.interp([start, end], record["time"], record["supply_charge"])
    return float((charge[1] - charge[0]) / (end - start))


def figures(record):
    found = decisions(record)
    by_edge = {}
    for _, edge, seconds in found:
        by_edge[edge] = max(by_edge.get(edge, 0.0), seconds)
    if set(by_edge) != {"rise", "fall"}:
        raise RecordError("the record does not time both edges of Q")
    current = supply_current(record)
    if not current > 0:
        raise RecordError(f"supply current {current:g} A is not positive")
    return {"decision_rise_ps": by_edge["rise"] * 1e12, "decision_fall_ps": by_edge["fall"] * 1e12,
            "decision_ps": max(by_edge.values()) * 1e12, "supply_ua": current * 1e6}


def main(argv):
    return table.main(argv, "python3 benches/comparator/post.py [FOLDER]", lambda folder: figures(read(folder)),
                      RecordError, digits=5)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
