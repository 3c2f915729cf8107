"""Figures of the clock_timing bench from its waveform record.

    python3 benches/clock/post.py [FOLDER]

FOLDER defaults to $SIGNOFF_DIR. The record holds every output of clockgen, CLK, PD and the supply.
"""

import sys
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent.parent
if str(BENCHES) not in sys.path:
    sys.path.insert(0, str(BENCHES))

import table  # noqa: E402

FILE = "clock_record.txt"
PERIOD_S = 31.25e-9
PD_SAMPLE_S = 30e-9        # PD high, after one rising and one falling CLK edge
SETTLED_S = 65e-9          # first CLK edge of the measured window, two clocks after PD release
PERIODS = 3                # whole periods in the supply average
SUPPLY_LEAD_S = 2e-9       # the average starts this far ahead of a rising CLK edge

OUTPUTS = ("p1", "p1b", "p1e_i", "p1e_q", "p2", "p2b", "p2e_i", "p2e_q", "ckc")
ACTIVE_LOW = ("p1b", "p2b")
PHASES = {"1": ("p1", "p1b", "p1e_i", "p1e_q"), "2": ("p2", "p2b", "p2e_i", "p2e_q")}
EARLY = {"1": ("p1e_i", "p1e_q"), "2": ("p2e_i", "p2e_q")}
# state held while PD is high: True for at the supply
PD_STATE = {"p1": True, "p1b": False, "p1e_i": True, "p1e_q": True, "p2": False, "p2b": True,
            "p2e_i": False, "p2e_q": False, "ckc": False}
COLUMNS = ("clk", "pd", *OUTPUTS, "vdd")


class RecordError(ValueError):
    pass


def names():
    return ["time"] + [f"v({name})" for name in COLUMNS] + ["i(vdd)"]


def read(folder):
    path = Path(folder) / FILE

    def check(header, line):
        if [field.lower().replace("vdd#branch", "i(vdd)") for field in header] != names():
            raise RecordError(f"{path}: line 1: header {line!r} is not {' '.join(names())}")

    _, data = table.read(path, RecordError, check)
    if len(data) < 2 or np.any(np.diff(data[:, 0]) <= 0):
        raise RecordError(f"{path}: time does not rise through the record")
    needed = SETTLED_S + (PERIODS + 1) * PERIOD_S
    if data[-1, 0] < needed:
        raise RecordError(f"{path}: record ends at {data[-1, 0] * 1e9:.2f} ns, {needed * 1e9:.2f} ns needed")
    record = {name: data[:, index] for index, name in enumerate(["time", *COLUMNS, "supply"])}
    return record


# CROSSINGS
def crossings(time, values, level, rising):
    """Times at which values cross level in one direction, linearly interpolated."""
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    t0, t1, v0, v1 = time[index], time[index + 1], values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first(times, start, stop, what):
    inside = times[(times >= start) & (times < stop)]
    if not len(inside):
        raise RecordError(f"no {what} between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return float(inside[0])


class Edges:
    """Crossing times of one record at 10, 50 and 90 % of the supply."""

    def __init__(self, record):
        self.record = record
        vdd = record["vdd"]
        if np.ptp(vdd) > 1e-6 or not vdd[0] > 0:
            raise RecordError("the supply column is not one positive value")
        self.vdd = float(vdd[0])
        self.cache = {}

    def all(self, name, fraction, rising):
        key = (name, fraction, rising)
        if key not in self.cache:
            self.cache[key] = crossings(self.record["time"], self.record[name], fraction * self.vdd, rising)
        return self.cache[key]

    def at(self, name, fraction, rising, start, stop):
        sense = "rising" if rising else "falling"
        return first(self.all(name, fraction, rising), start, stop, f"{sense} {fraction:.0%} crossing of {name}")

    # phase events, in the sense of each output's own polarity
    def leaves_off(self, name, start, stop):
        low = name in ACTIVE_LOW
        return self.at(name, 0.9 if low else 0.1, not low, start, stop)

    def reaches_off(self, name, start, stop):
        low = name in ACTIVE_LOW
        return self.at(name, 0.9 if low else 0.1, low, start, stop)

    def fully_on(self, name, start, stop):
        low = name in ACTIVE_LOW
        return self.at(name, 0.1 if low else 0.9, not low, start, stop)

    def half_off(self, name, start, stop):
        low = name in ACTIVE_LOW
        return self.at(name, 0.5, low, start, stop)


# FIGURES
def clock_edges(edges, start, stop):
    """Rising and falling CLK edges at half the supply inside the window, each followed by half a period."""
    time = edges.record["time"]
    end = min(stop, time[-1]) - PERIOD_S / 2
    result = []
    for rising in (True, False):
        found = crossings(time, edges.record["clk"], 0.5 * edges.vdd, rising)
        result += [(float(t), rising) for t in found if start <= t <= end]
    result.sort()
    if sum(1 for _, r in result if r) < 2 or sum(1 for _, r in result if not r) < 2:
        raise RecordError(f"fewer than two rising and two falling CLK edges between {start * 1e9:.2f} and {end * 1e9:.2f} ns")
    return result


def figures(record):
    edges = Edges(record)
    half = PERIOD_S / 2
    window_start = SETTLED_S
    clocks = clock_edges(edges, window_start, record["time"][-1])
    gaps, leads, windows, ckc_clear, ckc_delay = [], [], [], [], []
    for t, rising in clocks:
        # CLK rising ends phase 2 and starts phase 1, falling the reverse
        ending, starting = ("2", "1") if rising else ("1", "2")
        off = max(edges.reaches_off(name, t, t + half) for name in PHASES[ending])
        on = min(edges.leaves_off(name, t, t + half) for name in PHASES[starting])
        gaps.append(on - off)
        for early in EARLY[ending]:
            leads.append(edges.half_off(f"p{ending}", t, t + half) - edges.half_off(early, t, t + half))
        if t + half + half <= record["time"][-1]:
            opened = max(edges.fully_on(name, t, t + half) for name in PHASES[starting])
            for early in EARLY[starting]:
                windows.append(edges.half_off(early, t + half - 1e-12, t + 2 * half) - opened)
        if rising:
            ckc_off = edges.at("ckc", 0.1, False, t - half, t + half)
            ckc_clear.append(min(edges.leaves_off(name, t, t + half) for name in ("p1", "p1e_i", "p1e_q")) - ckc_off)
        else:
            ckc_delay.append(edges.at("ckc", 0.5, True, t, t + half) - edges.half_off("p1e_i", t, t + half))

    # every output moves once after every CLK edge, in one direction or the other
    slopes = []
    for name in OUTPUTS:
        for t, _ in clocks:
            found = []
            for rising in (True, False):
                low, high = edges.all(name, 0.1, rising), edges.all(name, 0.9, rising)
                a, b = low[(low >= t) & (low < t + half)], high[(high >= t) & (high < t + half)]
                if len(a) and len(b):
                    found.append(abs(float(b[0]) - float(a[0])))
            if len(found) != 1:
                raise RecordError(f"{name} makes {len(found)} full edges in the half period after {t * 1e9:.3f} ns, not one")
            slopes += found

    # supply over whole periods from ahead of a rising CLK edge
    first_rise = next(t for t, rising in clocks if rising)
    a, b = first_rise - SUPPLY_LEAD_S, first_rise - SUPPLY_LEAD_S + PERIODS * PERIOD_S
    if b > record["time"][-1]:
        raise RecordError(f"the supply average needs the record to {b * 1e9:.2f} ns")
    time, current = record["time"], -record["supply"]
    inside = (time >= a) & (time <= b)
    grid = np.concatenate(([a], time[inside], [b]))
    values = np.interp(grid, time, current)
    supply = float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid)) / (b - a))

    # PD state
    wrong = 0
    for name, high in PD_STATE.items():
        level = float(np.interp(PD_SAMPLE_S, record["time"], record[name]))
        if (level < 0.9 * edges.vdd) if high else (level > 0.1 * edges.vdd):
            wrong += 1
    high_pd = float(np.interp(PD_SAMPLE_S, record["time"], record["pd"]))
    if high_pd < 0.9 * edges.vdd:
        raise RecordError(f"PD is {high_pd:.3f} V at {PD_SAMPLE_S * 1e9:g} ns, not high")

    return {"non_overlap_ns": min(gaps) * 1e9, "early_lead_ns": min(leads) * 1e9, "window_ns": min(windows) * 1e9,
            "edge_max_ns": max(slopes) * 1e9, "supply_ua": supply * 1e6, "ckc_clear_ns": min(ckc_clear) * 1e9,
            "ckc_delay_ns": max(ckc_delay) * 1e9, "pd_state_errors": float(wrong)}


def main(argv):
    return table.main(argv, "python3 benches/clock/post.py [FOLDER]", lambda folder: figures(read(folder)), RecordError)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
