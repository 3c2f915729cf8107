import math
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

import kit
from sizing import wakeup as sizing

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "wakeup"
post = kit.load_script("wakeup_post", ROOT / "benches" / "wakeup" / "post.py")
benches = kit.load_script("wakeup_benches", ROOT / "cells" / "wakeup" / "benches.py")
schematic = kit.load_script("wakeup_schematic", ROOT / "cells" / "wakeup" / "schematic.py")

PERIOD = 31.25
INPUTS = {"period_ns": PERIOD, "bias_ready_ns": 500.0, "cmfb_settle_ns": 300.0, "wake_ns": 1000.0,
          "wake_goal_ns": 400.0, "window": 8}


def rows():
    text = (ROOT / "cells" / "wakeup" / "rows.toml").read_text()
    return {row["name"]: row for row in tomllib.loads(text)["spec"]}


# COUNT
def test_count_is_the_bias_ready_time_in_cycles():
    result = sizing.count(**INPUTS)
    assert (result["needed_cycles"], result["cycles"], result["bits"]) == (16, 16, 4)
    assert result["earliest_release_ns"] == 500.0
    assert result["latest_release_ns"] == 531.25
    assert result["loop_room_ns"] == 468.75
    assert result["goal_miss_ns"] == 100.0
    assert result["goal_cycles"] == 11


def test_count_from_the_project_files():
    source = sizing.inputs()
    assert source == pytest.approx(INPUTS)
    assert sizing.count(**source)["cycles"] == 16


def test_bias_ready_just_past_a_whole_cycle_takes_the_next_counter():
    # 17 cycles round up to the 32 of a five-bit counter, whose release no longer leaves the loop a window
    with pytest.raises(sizing.SizingError, match="residual window"):
        sizing.count(**{**INPUTS, "bias_ready_ns": 500.01})
    result = sizing.count(**{**INPUTS, "bias_ready_ns": 500.01, "wake_ns": 33 * PERIOD + 8 * PERIOD})
    assert (result["needed_cycles"], result["cycles"], result["bits"]) == (17, 32, 5)


def test_loop_room_just_short_of_one_window_fails():
    edge = 17 * PERIOD + 8 * PERIOD
    assert sizing.count(**{**INPUTS, "wake_ns": edge})["loop_room_cycles"] == 8
    with pytest.raises(sizing.SizingError, match="residual window"):
        sizing.count(**{**INPUTS, "wake_ns": edge - 0.01})


def test_common_mode_outside_the_bias_ready_time_fails():
    assert sizing.count(**{**INPUTS, "cmfb_settle_ns": 500.0})["cycles"] == 16
    with pytest.raises(sizing.SizingError, match="common mode"):
        sizing.count(**{**INPUTS, "cmfb_settle_ns": 500.01})


@pytest.mark.parametrize("name, value", [("period_ns", 0.0), ("bias_ready_ns", math.nan), ("wake_ns", -1.0),
                                         ("window", 0), ("window", 8.0), ("window", True)])
def test_garbled_count_inputs_fail(name, value):
    with pytest.raises(sizing.SizingError):
        sizing.count(**{**INPUTS, name: value})


def test_corners_with_two_sample_rates_fail():
    limits = {"corner": [{"params": {"sample_rate": 32e6}}, {"params": {"sample_rate": 16e6}}]}
    with pytest.raises(sizing.SizingError, match="sample rate"):
        sizing.period_ns(limits)
    with pytest.raises(sizing.SizingError, match="sample rate"):
        sizing.period_ns({"corner": [{"params": {}}]})


def test_missing_row_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="no row"):
        sizing.spec_max({"spec": [{"name": "other", "max": 1}]}, "bias_ready", tmp_path / "nokit.toml")
    with pytest.raises(sizing.SizingError):
        sizing.load(tmp_path / "nokit.toml")


def test_committed_sizes_match_the_generator():
    assert sizing.main(["--check"]) == 0


# SCHEMATIC
def test_every_flip_flop_leaves_reset_with_its_clock_low():
    # RI falls only while CLK is low, and the ripple stages are clocked by Q, which reset holds low
    flops = [(instance, nets) for instance, key, nets in schematic.gates() if key == "dff"]
    assert len(flops) == schematic.BITS + 2
    for instance, nets in flops:
        assert nets["R"] == "RI", instance
        assert nets["CK"] == "CLK" or nets["CK"].startswith("Q") and not nets["CK"].startswith("QB"), instance
    released = {nets["Y"]: nets["A"] for instance, key, nets in schematic.gates() if key == "driver"}
    assert released == {"RST": "GO", "RSTB": "GOB", "DACEN": "GOB"}


def test_netlist_holds_only_kit_devices_and_gates():
    text = schematic.render()
    assert ".subckt wakeup CLK PD RST RSTB DACEN VDD VSS" in text.splitlines()
    for line in text.splitlines():
        if line and not line.startswith(("*", ".subckt", ".ends")):
            fields = line.split()
            assert fields[0].startswith("X"), line
            assert fields[-1].startswith("wakeup_") or fields[5] in ("sg13_lv_nmos", "sg13_lv_pmos"), line


def test_count_that_the_zero_detect_cannot_serve_fails():
    sizes = tomllib.loads((ROOT / "sizes" / "wakeup.toml").read_text())
    sizes["count"]["bits"], sizes["count"]["cycles"] = 5, 32
    with pytest.raises(schematic.SchematicError, match="zero detect"):
        schematic.render(sizes)


# BENCHES AND ROWS
def test_committed_benches_and_rows_match_the_generator():
    assert benches.main(["--check"]) == 0


def test_row_limits_follow_the_count():
    sizes = {"count": {"cycles": 8, "period_ns": 40.0}}
    spec = {row["name"]: row for row in tomllib.loads(benches.rows(sizes))["spec"]}
    assert (spec["wakeup_release"]["min"], spec["wakeup_release"]["max"]) == (320, 360)
    assert (spec["wakeup_count"]["min"], spec["wakeup_count"]["max"]) == (8, 8)
    assert spec["wakeup_skew"]["max"] == 20
    assert spec["wakeup_rearm_held"]["max"] == 0
    assert spec["wakeup_cm_ready"]["max"] == 320


def test_joint_deck_puts_the_bias_in_place_of_the_ideal_sources():
    text = benches.joint(benches.OTA_CMFB.read_text(), benches.BIAS_WAKE.read_text())
    lines = text.splitlines()
    assert not any(line.startswith(("IB VDD IBIAS", "IBP VBP 0")) for line in lines)
    assert "XBIAS IBIAS IB2 IB3 IB4 VBP IBP2 IBP3 IBP4 IBCM PD VDD 0 bias" in lines
    assert ".tran 100p 800n 0 100p" in lines
    assert "meas tran cm_final avg common from=700n to=800n" in lines
    assert not any(line.startswith(("VSIB1 ", "VSIBP1 ")) for line in lines)


@pytest.mark.parametrize("source, drop", [("cmfb", "IBP VBP 0"), ("cmfb", ".tran"), ("wake", "VSIBP3"),
                                          ("wake", "XDUT"), ("cmfb", "* Generated")])
def test_joint_deck_refuses_a_source_deck_it_does_not_know(source, drop):
    decks = {"cmfb": benches.OTA_CMFB.read_text(), "wake": benches.BIAS_WAKE.read_text()}
    decks[source] = "\n".join(line for line in decks[source].splitlines() if not line.startswith(drop))
    with pytest.raises(benches.BenchError):
        benches.joint(decks["cmfb"], decks["wake"])


def test_pd_falls_between_clock_edges():
    phases = {}
    for mode in ("release", "rearm"):
        fields = benches.power_down(mode, 16, PERIOD)[0].split()
        points = [(float(fields[k][:-1]), fields[k + 1]) for k in range(0, len(fields), 2)]
        falls = [t for (t, level), (_, after) in zip(points, points[1:]) if level == "{vdd}" and after == "0"]
        phases[mode] = [round((t - benches.DELAY) / PERIOD % 1, 6) for t in falls]
    assert phases == {"release": [benches.FIRST_PHASE], "rearm": [benches.FIRST_PHASE, benches.SECOND_PHASE]}


def test_missing_count_fails():
    with pytest.raises(benches.BenchError):
        benches.count({"count": {"period_ns": 31.25}})
    with pytest.raises(benches.BenchError):
        benches.count({"count": {"cycles": 16.0, "period_ns": 31.25}})


# POST STEP
def square(times, edges, start_high=False):
    """Logic level on times from a list of crossing times, 0.1 ns edges."""
    level = np.full(times.size, 1.2 if start_high else 0.0)
    high = start_high
    for edge in edges:
        ramp = np.clip((times - edge) / 0.1e-9 + 0.5, 0, 1)
        level = level + (-1.2 if high else 1.2) * ramp
        high = not high
    return level


def record(folder, pd=(141.6e-9,), release=(661.7e-9,), offsets=(0.0, 0.0, 0.0), stop=760e-9, clock_gap=None,
           extra=None, header=None, rows=None):
    """A sequence.txt of a CLK at 31.25 ns, PD and the three outputs, crossings at the given times."""
    times = np.linspace(0, stop, 15201)
    clock = []
    t = 5.05e-9
    while t < stop:
        clock += [t, t + PERIOD * 0.5e-9]
        t += PERIOD * 1e-9
    if clock_gap is not None:
        clock = [edge for edge in clock if abs(edge - clock_gap) > 1e-9]
    # PD and the outputs alternate: release after each PD fall, re-assertion 0.5 ns after each PD rise
    outputs = {name: [] for name in ("rst", "rstb", "dacen")}
    for index, name in enumerate(outputs):
        for k, moment in enumerate(release):
            outputs[name].append(moment + offsets[index] * 1e-9)
            if 2 * k + 1 < len(pd):
                outputs[name].append(pd[2 * k + 1] + 0.5e-9)
    if extra:
        for name, moments in extra.items():
            outputs[name] = sorted(outputs[name] + list(moments))
    columns = {"v(clk)": square(times, clock), "v(pd)": square(times, pd, start_high=True),
               "v(rst)": square(times, outputs["rst"], start_high=True),
               "v(rstb)": square(times, outputs["rstb"]), "v(dacen)": square(times, outputs["dacen"]),
               "v(vdd)": np.full(times.size, 1.2)}
    names = list(columns) if header is None else header
    lines = [" ".join(["time", *names])]
    count = times.size if rows is None else rows
    for k in range(count):
        lines.append(" ".join([f"{times[k]:.12e}"] + [f"{columns[name][k]:.12e}" for name in columns]))
    (Path(folder) / post.FILE).write_text("\n".join(lines) + "\n")


def edge_time(index):
    return (5.05 + index * PERIOD) * 1e-9


def test_post_release_figures(tmp_path):
    pd = edge_time(4) + 0.37 * PERIOD * 1e-9
    release = edge_time(21) + 0.4e-9
    record(tmp_path, pd=(pd,), release=(release,), offsets=(0.05, 0.0, 0.01))
    figures = post.figures(post.read(tmp_path), "release")
    assert figures["release_ns"] == pytest.approx((release - pd) * 1e9, abs=0.01)
    assert figures["edges"] == 16
    assert figures["skew_ns"] == pytest.approx(0.05, abs=0.005)
    assert figures["clock_to_release_ns"] == pytest.approx(0.45, abs=0.005)
    assert figures["glitches"] == 0
    assert figures["period_ns"] == pytest.approx(PERIOD)


@pytest.mark.parametrize("offsets", [(0.3, 0.0, 0.1), (0.0, 0.1, 0.3)])
def test_post_takes_the_earliest_output_in_both_orders(tmp_path, offsets):
    pd = edge_time(4) + 0.37 * PERIOD * 1e-9
    release = edge_time(21) + 0.4e-9
    record(tmp_path, pd=(pd,), release=(release,), offsets=offsets)
    figures = post.figures(post.read(tmp_path), "release")
    assert figures["release_ns"] == pytest.approx((release - pd) * 1e9, abs=0.01)
    assert figures["skew_ns"] == pytest.approx(0.3, abs=0.005)
    assert figures["clock_to_release_ns"] == pytest.approx(0.7, abs=0.005)


def test_release_just_before_the_count_reads_below_its_row(tmp_path):
    # PD just before edge 5, release before the 16th edge after it: 15 edges and 499.9 ns
    pd = edge_time(5) - 0.3e-9
    record(tmp_path, pd=(pd,), release=(pd + 499.9e-9,))
    figures = post.figures(post.read(tmp_path), "release")
    limits = rows()
    assert figures["release_ns"] == pytest.approx(499.9, abs=0.01)
    assert figures["release_ns"] < limits["wakeup_release"]["min"]
    assert figures["edges"] == 15 < limits["wakeup_count"]["min"]


def test_release_just_after_count_plus_one_reads_above_its_row(tmp_path):
    # PD just after edge 4, release 0.06 ns after the 17th edge
    pd = edge_time(4) + 0.01e-9
    record(tmp_path, pd=(pd,), release=(pd + 531.3e-9,))
    figures = post.figures(post.read(tmp_path), "release")
    assert figures["release_ns"] == pytest.approx(531.3, abs=0.01)
    assert figures["release_ns"] > rows()["wakeup_release"]["max"]
    assert figures["edges"] == 16


def test_release_one_edge_late_counts_seventeen(tmp_path):
    pd = edge_time(4) + 0.37 * PERIOD * 1e-9
    record(tmp_path, pd=(pd,), release=(edge_time(22) + 0.4e-9,))
    figures = post.figures(post.read(tmp_path), "release")
    assert figures["edges"] == 17 > rows()["wakeup_count"]["max"]
    assert figures["release_ns"] > rows()["wakeup_release"]["max"]


def test_skew_just_past_half_a_period(tmp_path):
    pd = edge_time(4) + 0.37 * PERIOD * 1e-9
    release = edge_time(21) + 0.2e-9
    record(tmp_path, pd=(pd,), release=(release,), offsets=(0.0, 15.7, 0.0), stop=800e-9)
    figures = post.figures(post.read(tmp_path), "release")
    limits = rows()
    assert figures["skew_ns"] == pytest.approx(15.7, abs=0.005)
    assert figures["skew_ns"] > limits["wakeup_skew"]["max"]
    assert figures["clock_to_release_ns"] > limits["wakeup_clock_to_release"]["max"]


def test_release_on_a_falling_edge_shows_in_the_clock_delay(tmp_path):
    pd = edge_time(4) + 0.37 * PERIOD * 1e-9
    release = edge_time(20) + 0.5 * PERIOD * 1e-9 + 0.4e-9
    record(tmp_path, pd=(pd,), release=(release,))
    figures = post.figures(post.read(tmp_path), "release")
    assert figures["clock_to_release_ns"] > rows()["wakeup_clock_to_release"]["max"]


@pytest.mark.parametrize("name, moments", [("dacen", (60e-9, 60.5e-9)), ("rst", (300e-9, 300.4e-9))])
def test_a_glitch_while_held_counts(tmp_path, name, moments):
    pd = edge_time(4) + 0.37 * PERIOD * 1e-9
    record(tmp_path, pd=(pd,), release=(edge_time(21) + 0.4e-9,), extra={name: moments})
    figures = post.figures(post.read(tmp_path), "release")
    if moments[0] > pd:
        # after PD release the glitch is taken as the release, and reads early
        assert figures["release_ns"] < rows()["wakeup_release"]["min"]
    assert figures["glitches"] == 2 > rows()["wakeup_held"]["max"]


def test_post_rearm_figures(tmp_path):
    first = edge_time(4) + 0.37 * PERIOD * 1e-9
    rise = edge_time(24) + 0.55 * PERIOD * 1e-9
    second = edge_time(26) + 0.85 * PERIOD * 1e-9
    record(tmp_path, pd=(first, rise, second), release=(edge_time(21) + 0.4e-9, edge_time(43) + 0.4e-9),
           stop=1450e-9)
    figures = post.figures(post.read(tmp_path), "rearm")
    assert figures["release_ns"] == pytest.approx((edge_time(43) + 0.4e-9 - second) * 1e9, abs=0.01)
    assert figures["edges"] == 16
    assert figures["first_edges"] == 16
    assert figures["first_assert_ns"] == pytest.approx(0.5, abs=0.005)
    assert figures["glitches"] == 0


def test_rearm_without_the_second_release_fails(tmp_path):
    first = edge_time(4) + 0.37 * PERIOD * 1e-9
    rise = edge_time(24) + 0.55 * PERIOD * 1e-9
    second = edge_time(26) + 0.85 * PERIOD * 1e-9
    record(tmp_path, pd=(first, rise, second), release=(edge_time(21) + 0.4e-9,), stop=1450e-9)
    with pytest.raises(post.RecordError, match="release"):
        post.figures(post.read(tmp_path), "rearm")


def test_missing_release_fails(tmp_path):
    record(tmp_path, pd=(edge_time(4) + 11e-9,), release=())
    with pytest.raises(post.RecordError, match="no release"):
        post.figures(post.read(tmp_path), "release")


def test_missing_clock_edge_fails(tmp_path):
    record(tmp_path, pd=(edge_time(4) + 11e-9,), release=(edge_time(21) + 0.4e-9,), clock_gap=edge_time(12))
    with pytest.raises(post.RecordError, match="CLK edge"):
        post.figures(post.read(tmp_path), "release")


def test_pd_low_from_the_start_fails(tmp_path):
    record(tmp_path, pd=(-1e-9,), release=(edge_time(17) + 0.4e-9,))
    with pytest.raises(post.RecordError, match="PD"):
        post.figures(post.read(tmp_path), "release")


def test_missing_file_fails(tmp_path):
    with pytest.raises(post.RecordError):
        post.read(tmp_path)


def test_short_record_fails(tmp_path):
    record(tmp_path, rows=post.MIN_ROWS - 1)
    with pytest.raises(post.RecordError, match="needed"):
        post.read(tmp_path)


def test_wrong_header_fails(tmp_path):
    record(tmp_path, header=["v(clk)", "v(pd)", "v(rst)", "v(rstb)", "v(dacen)", "v(vss)"])
    with pytest.raises(post.RecordError, match="header"):
        post.read(tmp_path)


@pytest.mark.parametrize("case, message", [("garbled.txt", "line 4"), ("backwards.txt", "backwards"),
                                           ("empty.txt", "empty"), ("short_line.txt", "line 3")])
def test_garbled_record_fails(tmp_path, case, message):
    (tmp_path / post.FILE).write_text((CASES / case).read_text())
    with pytest.raises(post.RecordError, match=message):
        post.read(tmp_path)


def test_post_command_prints_no_figure_on_failure(tmp_path):
    (tmp_path / post.FILE).write_text((CASES / "garbled.txt").read_text())
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "wakeup" / "post.py"), "release", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert " = " not in result.stdout


# HAND CHECK
def run_release(folder):
    pdk = kit.ngspice_folder()
    (folder / "wakeup.spice").write_text(schematic.render())
    kit.spiceinit(folder)
    bench = (ROOT / "benches" / "wakeup_release.sp").read_text().splitlines()
    circuit = bench[1:bench.index(".control")]
    control = bench[bench.index(".control"):]
    deck = [bench[0], f".lib {pdk}/models/cornerMOSlv.lib mos_tt", ".temp 27", ".param vdd=1.2",
            ".include wakeup.spice", *circuit, *control]
    (folder / "run.sp").write_text("\n".join(deck) + "\n")
    kit.run_ngspice(folder)
    return post.figures(post.read(folder), "release")


def test_release_time_against_hand(tmp_path):
    # PD falls 0.37 T after edge 4. The releasing edge is the 17th after it, so the hand value is
    # (16 + 1 - 0.37) T plus the release flop and driver, about eight gate delays, taken as 0.1 to 1.5 ns.
    # One edge more or less moves it by 31.25 ns, a release on the falling edge by 15.6 ns.
    figures = run_release(tmp_path)
    count = tomllib.loads((ROOT / "sizes" / "wakeup.toml").read_text())["count"]["cycles"]
    edges = (count + 1 - benches.FIRST_PHASE) * PERIOD
    assert edges + 0.1 <= figures["release_ns"] <= edges + 1.5, figures
    assert figures["edges"] == count


# LAYOUT
def test_layout_places_every_gate_and_labels_the_ports(tmp_path):
    environment = {**os.environ, "KLAYOUT_PATH": str(kit.tech.pdk_root() / "ihp-sg13g2" / "libs.tech" / "klayout")}
    result = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "cells" / "wakeup" / "layout.py"), "-rd",
                             f"out={tmp_path}"], capture_output=True, text=True, env=environment, timeout=120)
    assert result.returncode == 0 and "built wakeup" in result.stdout, result.stdout + result.stderr
    lef = (tmp_path / "lef" / "wakeup.lef").read_text()
    pins = [line.split()[1] for line in lef.splitlines() if line.strip().startswith("PIN ")]
    assert pins == list(schematic.PORTS)


# DFF RESET WITH THE CLOCK HIGH
def test_dff_leaves_reset_low_with_its_clock_high(tmp_path):
    dff = schematic.primitives(tomllib.loads((ROOT / "sizes" / "wakeup.toml").read_text()))["dff"]
    deck = ["* Dff with D low, R released at mid-clock while CK is high",
            f".lib {kit.ngspice_folder()}/models/cornerMOSlv.lib mos_tt", ".temp 27", dff.spice(),
            "VDD VDD 0 1.2", "VD D 0 0", "VCK CK 0 PULSE(0 1.2 5n 0.1n 0.1n 9.9n 20n)",
            "VR R 0 PWL(0 1.2 8n 1.2 8.1n 0)", f"X1 D CK R Q QB VDD 0 {dff.name}", ".tran 10p 12n",
            ".control", "run", "meas tran q_out find v(q) at=9.9n", ".endc", ".end"]
    (tmp_path / "run.sp").write_text("\n".join(deck) + "\n")
    kit.spiceinit(tmp_path)
    output = kit.run_ngspice(tmp_path)
    value = float(output.split("q_out")[1].split("=")[1].split()[0])
    assert value < 0.1
