"""Figures of the wakeup_release and wakeup_rearm benches from the record of CLK, PD and the outputs.

    python3 benches/wakeup/post.py release|rearm [FOLDER]

FOLDER defaults to $SIGNOFF_DIR. Every level is judged at half of the recorded VDD.
"""

import sys
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent.parent
if str(BENCHES) not in sys.path:
    sys.path.insert(0, str(BENCHES))

import table  # noqa: E402

FILE = "sequence.txt"
COLUMNS = ("v(clk)", "v(pd)", "v(rst)", "v(rstb)", "v(dacen)", "v(vdd)")
MIN_ROWS = 100
# the sense in which each output leaves its held level
RELEASED = {"rst": -1, "rstb": 1, "dacen": 1}
HELD_AT_START = {"rst": 1, "rstb": 0, "dacen": 0}
# a rising CLK edge more than this fraction of a period late or early counts as missing or extra
PERIOD_TOLERANCE = 0.05
MODES = {"release": 1, "rearm": 2}


class RecordError(ValueError):
    pass


def read(folder):
    """Columns of the record by name (time, clk, pd, rst, rstb, dacen, vdd)."""
    path = Path(folder) / FILE

    def check(header, line):
        if not header or header[0].lower() != "time" or sorted(header[1:]) != sorted(COLUMNS):
            raise RecordError(f"{path}: line 1: header {line!r} does not name {' '.join(COLUMNS)}")

    header, data = table.read(path, RecordError, check)
    if len(data) < MIN_ROWS:
        raise RecordError(f"{path}: {len(data)} time points, at least {MIN_ROWS} needed")
    # ngspice writes a breakpoint twice at one time, so equal times are kept
    if np.any(np.diff(data[:, 0]) < 0):
        raise RecordError(f"{path}: time runs backwards")
    record = {"time": data[:, 0]}
    for index, name in enumerate(header[1:], start=1):
        record[name[2:-1].lower()] = data[:, index]
    if not np.all(record["vdd"] > 0):
        raise RecordError(f"{path}: VDD is not positive throughout")
    return record


def crossings(record, name):
    """(time, sense) of every crossing of half VDD, sense +1 rising and -1 falling, by linear interpolation."""
    time = record["time"]
    level = record[name] - record["vdd"] / 2
    above = level > 0
    found = []
    for k in np.flatnonzero(above[1:] != above[:-1]):
        fraction = level[k] / (level[k] - level[k + 1])
        found.append((float(time[k] + fraction * (time[k + 1] - time[k])), 1 if above[k + 1] else -1))
    return found


def clock_edges(record):
    """Rising CLK edges, which must follow one another at one period."""
    edges = np.array([t for t, sense in crossings(record, "clk") if sense > 0])
    if edges.size < 3:
        raise RecordError(f"{edges.size} rising CLK edges in the record")
    gaps = np.diff(edges)
    period = float(np.median(gaps))
    bad = np.flatnonzero(np.abs(gaps / period - 1) > PERIOD_TOLERANCE)
    if bad.size:
        raise RecordError(f"CLK edge missing or extra near {edges[bad[0]] * 1e9:.3f} ns "
                          f"(gap {gaps[bad[0]] * 1e9:.3f} ns against {period * 1e9:.3f} ns)")
    return edges, period


def power_down(record, releases):
    """Falls and rises of PD: it starts high and falls releases times, rising between falls."""
    if not record["pd"][0] > record["vdd"][0] / 2:
        raise RecordError("PD is not high at the start of the record")
    events = crossings(record, "pd")
    senses = [sense for _, sense in events]
    expected = [-1, 1] * (releases - 1) + [-1]
    if senses != expected:
        raise RecordError(f"PD crosses {len(events)} times ({senses}), expected {expected}")
    return [t for t, sense in events if sense < 0], [t for t, sense in events if sense > 0]


def first_after(events, sense, start, stop, what):
    for t, s in events:
        if s == sense and start < t:
            if t > stop:
                break
            return t
    raise RecordError(f"no {what} between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")


def figures(record, mode):
    releases = MODES[mode]
    edges, period = clock_edges(record)
    falls, rises = power_down(record, releases)
    end = float(record["time"][-1])
    outputs = {name: crossings(record, name) for name in RELEASED}
    for name, level in HELD_AT_START.items():
        if (record[name][0] > record["vdd"][0] / 2) != bool(level):
            raise RecordError(f"{name.upper()} is not at its held level at the start of the record")

    found = []
    expected = 0
    for index, fall in enumerate(falls):
        stop = rises[index] if index < len(rises) else end
        times = {name: first_after(events, RELEASED[name], fall, stop, f"release of {name.upper()}")
                 for name, events in outputs.items()}
        expected += len(times)
        release, last = min(times.values()), max(times.values())
        before = edges[edges < release]
        if before.size == 0 or before[-1] <= fall:
            raise RecordError(f"no rising CLK edge between PD release at {fall * 1e9:.3f} ns and the release")
        edge = before[-1]
        result = {"release_ns": (release - fall) * 1e9,
                  "edges": int(np.count_nonzero((edges > fall) & (edges < edge))),
                  "skew_ns": (last - release) * 1e9,
                  "clock_to_release_ns": (last - edge) * 1e9}
        if index < len(rises):
            rise = rises[index]
            back = [first_after(events, -RELEASED[name], rise, falls[index + 1], f"re-assertion of {name.upper()}")
                    for name, events in outputs.items()]
            expected += len(back)
            result["assert_ns"] = (max(back) - rise) * 1e9
        found.append(result)
    total = sum(len(events) for events in outputs.values())

    printed = dict(found[-1])
    printed.pop("assert_ns", None)
    if mode == "rearm":
        printed.update({f"first_{key}": value for key, value in found[0].items()})
    printed["glitches"] = total - expected
    printed["period_ns"] = period * 1e9
    return printed


def main(argv):
    return table.main(argv, "python3 benches/wakeup/post.py release|rearm [FOLDER]",
                      lambda folder, mode: figures(read(folder), mode), RecordError, modes=MODES)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
