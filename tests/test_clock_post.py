"""The clock_timing post step on records of known timing, garbled and missing records, and the rows' limits."""

import tomllib
from pathlib import Path

import numpy as np
import pytest

import kit

ROOT = Path(__file__).resolve().parent.parent
post = kit.load_script("clock_post", ROOT / "benches" / "clock" / "post.py")

VDD = 1.2
PERIOD = 31.25
START = 5.0               # first rising CLK edge, ns
RELEASE = 40.0
STOP = 200.0
RAMP = 0.15               # 0 to 100 % of every synthetic edge, so 10 to 90 % is 0.12 ns

# 50 % times after the CLK edge that ends (off) or starts (on) each output's phase, ns
TIMING = {
    "fall": {"p1e_i": 0.5, "p1e_q": 0.5, "p1": 1.0, "p1b": 0.95, "p2": 2.0, "p2e_i": 2.0, "p2e_q": 2.0, "p2b": 1.95,
             "ckc": 0.55},
    "rise": {"p2e_i": 0.5, "p2e_q": 0.5, "p2": 1.0, "p2b": 0.95, "p1": 2.0, "p1e_i": 2.0, "p1e_q": 2.0, "p1b": 1.95,
             "ckc": 0.3},
}
# high after the CLK falling edge, low after the rising one
AFTER_FALL_HIGH = {"p1": False, "p1e_i": False, "p1e_q": False, "p1b": True, "p2": True, "p2e_i": True,
                   "p2e_q": True, "p2b": False, "ckc": True}


def ramp_points(events, start_level):
    """PWL points of a signal from (50 % time, new level, ramp) events."""
    points = [(0.0, start_level)]
    level = start_level
    for t, new, ramp in sorted(events):
        if new == level:
            continue
        points += [(t - ramp / 2, level), (t + ramp / 2, new)]
        level = new
    points.append((STOP, level))
    return np.array(points)


def record(timing=TIMING, ramps=None, current_ua=80.0, pd_state=None, stuck=None, stop=STOP):
    """Columns of a synthetic clock_record.txt, ns and V; every edge a linear ramp.

    The time grid holds every corner of every ramp, so the record is exactly piecewise linear.
    """
    ramps = ramps or {}
    clock_events, events = [], {name: [] for name in post.OUTPUTS}
    k = 0
    while START + k * PERIOD < stop:
        rise, fall = START + k * PERIOD, START + k * PERIOD + PERIOD / 2
        clock_events += [(rise + 0.05, VDD, 0.1), (fall + 0.05, 0.0, 0.1)]
        for edge, after in (("fall", fall + 0.05), ("rise", rise + 0.05)):
            if after < RELEASE:
                continue
            for name, offset in timing[edge].items():
                high = AFTER_FALL_HIGH[name] if edge == "fall" else not AFTER_FALL_HIGH[name]
                events[name].append((after + offset, VDD if high else 0.0, ramps.get(name, RAMP)))
        k += 1
    state = dict(post.PD_STATE, **(pd_state or {}))
    shapes = {"clk": ramp_points(clock_events, 0.0), "pd": ramp_points([(RELEASE, 0.0, 0.1)], VDD)}
    for name in post.OUTPUTS:
        level = VDD if state[name] else 0.0
        shapes[name] = ramp_points([] if name == stuck else events[name], level)
    grid = np.concatenate([np.arange(0.0, stop, 0.05), [stop]] + [points[:, 0] for points in shapes.values()])
    time = np.unique(np.round(grid[(grid >= 0) & (grid <= stop)], 9))
    columns = {"time": time, **{name: np.interp(time, *points.T) for name, points in shapes.items()}}
    columns["vdd"] = np.full_like(time, VDD)
    columns["supply"] = np.full_like(time, -current_ua * 1e-6)
    return columns


def write(folder, columns, header=None, extra=""):
    names = ["time", *post.COLUMNS, "supply"]
    lines = [" ".join(header or post.names())]
    data = np.column_stack([columns[name] * (1e-9 if name == "time" else 1.0) for name in names])
    lines += [" ".join(f"{value:.9g}" for value in row) for row in data]
    (Path(folder) / post.FILE).write_text("\n".join(lines) + "\n" + extra)


def figures(tmp_path, **arguments):
    write(tmp_path, record(**arguments))
    return post.figures(post.read(tmp_path))


def shifted(changes):
    timing = {edge: dict(values) for edge, values in TIMING.items()}
    for (edge, name), value in changes.items():
        timing[edge][name] = value
    return timing


# KNOWN RECORD
def test_figures_of_a_known_record(tmp_path):
    result = figures(tmp_path)
    edge = 0.8 * RAMP
    assert result["non_overlap_ns"] == pytest.approx(1.95 - 1.0 - edge, abs=2e-3)
    assert result["early_lead_ns"] == pytest.approx(0.5, abs=2e-3)
    assert result["window_ns"] == pytest.approx(PERIOD / 2 + 0.5 - 2.0 - RAMP * 0.4, abs=2e-3)
    assert result["edge_max_ns"] == pytest.approx(edge, abs=2e-3)
    assert result["supply_ua"] == pytest.approx(80.0, rel=1e-6)
    assert result["ckc_clear_ns"] == pytest.approx(2.0 - 0.4 * RAMP - (0.3 + 0.4 * RAMP), abs=2e-3)
    assert result["pd_state_errors"] == 0


# ROWS JUST PAST THEIR LIMITS
def rows():
    text = (ROOT / "cells" / "clock" / "rows.toml").read_text()
    return {row["figure"].split(".", 1)[1]: row for row in tomllib.loads(text)["spec"]}


def meets(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def past(limit, direction):
    """Timing changes that put each figure 2 ps (or 0.1 uA, one output) on either side of its limit."""
    edge = 0.8 * RAMP
    ons = ("p2", "p2e_i", "p2e_q", "p2b")
    if direction == "non_overlap_ns":
        on = 1.0 + edge + limit
        return {"timing": shifted({("fall", name): on + (0.05 if name == "p2" else 0) for name in ons})}
    if direction == "early_lead_ns":
        return {"timing": shifted({("fall", "p1e_i"): 1.0 - limit})}
    if direction == "window_ns":
        opened = PERIOD / 2 + 0.5 - limit - 0.4 * RAMP
        return {"timing": shifted({("fall", name): opened for name in ons})}
    if direction == "edge_max_ns":
        return {"ramps": {"p2b": limit / 0.8}}
    if direction == "supply_ua":
        return {"current_ua": limit}
    if direction == "ckc_clear_ns":
        return {"timing": shifted({("rise", "ckc"): 2.0 - 0.8 * RAMP - limit})}
    raise ValueError(direction)


@pytest.mark.parametrize("figure", ["non_overlap_ns", "early_lead_ns", "window_ns", "edge_max_ns", "supply_ua",
                                    "ckc_clear_ns"])
def test_each_row_just_past_its_limit(tmp_path, figure):
    row = rows()[figure]
    bound = row.get("min", row.get("max"))
    step = 0.01 if figure == "supply_ua" else 0.002
    outside = -step if "min" in row else step
    for offset, expected in ((outside, False), (-outside, True)):
        folder = tmp_path / f"{offset:+g}"
        folder.mkdir()
        value = figures(folder, **past(bound + offset, figure))[figure]
        assert value == pytest.approx(bound + offset, abs=step / 4)
        assert meets(row, value) is expected


def test_pd_state_row_just_past(tmp_path):
    row = rows()["pd_state_errors"]
    assert meets(row, figures(tmp_path)["pd_state_errors"])
    wrong = tmp_path / "wrong"
    wrong.mkdir()
    assert not meets(row, figures(wrong, pd_state={"ckc": True})["pd_state_errors"])


# WORST OF
def test_non_overlap_worst_of_both_transitions(tmp_path):
    late = {("fall", name): 1.7 for name in ("p2", "p2e_i", "p2e_q", "p2b")}
    early = {("rise", name): 1.7 for name in ("p1", "p1e_i", "p1e_q", "p1b")}
    edge = 0.8 * RAMP
    for changes in (late, early):
        folder = tmp_path / next(iter(changes))[0]
        folder.mkdir()
        assert figures(folder, timing=shifted(changes))["non_overlap_ns"] == pytest.approx(0.7 - edge, abs=2e-3)


@pytest.mark.parametrize("late_off", ["p1", "p1b", "p1e_q"])
def test_non_overlap_takes_the_last_output_off(tmp_path, late_off):
    result = figures(tmp_path, timing=shifted({("fall", late_off): 1.3}))
    assert result["non_overlap_ns"] == pytest.approx(1.95 - 1.3 - 0.8 * RAMP, abs=2e-3)


@pytest.mark.parametrize("early", [("fall", "p1e_i"), ("fall", "p1e_q"), ("rise", "p2e_i"), ("rise", "p2e_q")])
def test_early_lead_worst_of_paths_and_phases(tmp_path, early):
    result = figures(tmp_path, timing=shifted({early: 0.65}))
    assert result["early_lead_ns"] == pytest.approx(0.35, abs=2e-3)


@pytest.mark.parametrize("edge", ["fall", "rise"])
def test_window_worst_of_both_phases(tmp_path, edge):
    starting = ("p2", "p2e_i", "p2e_q", "p2b") if edge == "fall" else ("p1", "p1e_i", "p1e_q", "p1b")
    result = figures(tmp_path, timing=shifted({(edge, name): 3.0 for name in starting}))
    assert result["window_ns"] == pytest.approx(PERIOD / 2 + 0.5 - 3.0 - 0.4 * RAMP, abs=2e-3)


@pytest.mark.parametrize("name", ["p1e_i", "p2b", "ckc"])
def test_edge_worst_of_outputs(tmp_path, name):
    assert figures(tmp_path, ramps={name: 0.3})["edge_max_ns"] == pytest.approx(0.24, abs=2e-3)


# MISSING AND GARBLED RECORDS
def run_main(folder, capsys):
    status = post.main([str(folder)])
    out = capsys.readouterr()
    return status, out.out


def test_missing_record_fails(tmp_path, capsys):
    status, out = run_main(tmp_path, capsys)
    assert status == 1 and "=" not in out


def test_empty_record_fails(tmp_path, capsys):
    (tmp_path / post.FILE).write_text("")
    status, out = run_main(tmp_path, capsys)
    assert status == 1 and "=" not in out


def test_wrong_header_fails(tmp_path, capsys):
    header = post.names()
    header[3], header[4] = header[4], header[3]
    write(tmp_path, record(), header=header)
    status, out = run_main(tmp_path, capsys)
    assert status == 1 and "=" not in out


def test_garbled_line_fails(tmp_path, capsys):
    write(tmp_path, record(), extra="2.1e-07 " + "x " * (len(post.names()) - 1) + "\n")
    status, out = run_main(tmp_path, capsys)
    assert status == 1 and "=" not in out


def test_short_line_fails(tmp_path, capsys):
    write(tmp_path, record(), extra="2.1e-07 1.2\n")
    status, out = run_main(tmp_path, capsys)
    assert status == 1 and "=" not in out


def test_short_record_fails(tmp_path, capsys):
    write(tmp_path, record(stop=150.0))
    status, out = run_main(tmp_path, capsys)
    assert status == 1 and "=" not in out


@pytest.mark.parametrize("name", ["p2e_q", "p1b", "ckc"])
def test_missing_crossing_fails(tmp_path, capsys, name):
    write(tmp_path, record(stuck=name))
    status, out = run_main(tmp_path, capsys)
    assert status == 1 and "=" not in out


def test_good_record_prints_every_figure(tmp_path, capsys):
    write(tmp_path, record())
    status, out = run_main(tmp_path, capsys)
    assert status == 0
    printed = dict(line.split(" = ") for line in out.splitlines())
    assert set(printed) == {"non_overlap_ns", "early_lead_ns", "window_ns", "edge_max_ns", "supply_ua",
                            "ckc_clear_ns", "ckc_delay_ns", "pd_state_errors"}
