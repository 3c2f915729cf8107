import math
import re
from pathlib import Path

import numpy as np
import pytest

from sizing import gmid, noise

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "noise"
SHORT = 200          # held samples of the repeat tests
MEDIUM = 4000        # held samples of the tolerance test, 1.1 % scatter of a sigma


@pytest.fixture(scope="module")
def table():
    return noise.read_table()


@pytest.fixture(scope="module")
def corners():
    return noise.corners()


@pytest.fixture(scope="module")
def net():
    return noise.network()


# CHECK FUNCTION
@pytest.mark.parametrize("value, reference, expected", [
    (1.0499, 1.0, True), (0.9501, 1.0, True),
    (1.0501, 1.0, False), (0.9499, 1.0, False),
    (1.0, 1.06, False), (1.06, 1.0, False),
    (math.nan, 1.0, False), (1.0, math.nan, False), (0.0, 1.0, False), (-1.0, -1.0, False), (math.inf, math.inf, False),
])
def test_within_five_percent(value, reference, expected):
    assert noise.within(value, reference) is expected


# KT/C AGAINST THE HAND VALUE
@pytest.mark.parametrize("corner_name", ["tt", "slow_hot"])
def test_ktc_noise_against_hand(corner_name, corners, net, tmp_path):
    corner = corners[corner_name]
    measured = noise.ktc_noise(corner, net, tmp_path)
    assert set(measured) == set(noise.BRANCHES)
    for branch in net.branches:
        hand, _ = noise.hand_ktc(branch, corner)
        assert noise.within(measured[branch.name] ** 2, hand ** 2), branch.name
        # half the capacitance must miss
        assert not noise.within(measured[branch.name] ** 2, 2 * hand ** 2)


def test_ktc_deck_with_resistors_reads_the_hand_value(corners, net, tmp_path):
    """The switches as plain resistors leave only the capacitor, so the deck and its band must give kT/C."""
    corner = corners["slow_hot"]
    text = noise.ktc_deck(corner, net)
    text = re.sub(r"^XMP_\S+ .*$", "", text, flags=re.M)
    text = re.sub(r"^XMN_(\S+) (\S+) G IN 0 .*$", r"RN_\1 \2 IN 2000", text, flags=re.M)
    text = re.sub(r"^XMT_(\S+) (\S+) VDD CM 0 .*$", r"RT_\1 \2 CM 4000", text, flags=re.M)
    assert "sg13_lv_" not in text
    _, osdi = noise.kit_folder(corner.kit)
    log = noise.run_deck(tmp_path, text, osdi)
    found = noise.figures(log, [f"ktc_{name}_uv" for name in noise.BRANCHES], "resistor deck")
    for branch in net.branches:
        hand, _ = noise.hand_ktc(branch, corner)
        assert found[f"ktc_{branch.name}_uv"] * 1e-6 == pytest.approx(hand, rel=1e-3), branch.name


def test_hand_ktc_follows_the_capacitor_corner(corners, net):
    bf1 = next(branch for branch in net.branches if branch.name == "bf1")
    hand, capacitance = noise.hand_ktc(bf1, corners["tt"])
    assert capacitance * 1e15 == pytest.approx(bf1.capacitance_ff, abs=0.01)
    assert hand == pytest.approx(math.sqrt(1.380649e-23 * 300.15 / (bf1.capacitance_ff * 1e-15)), rel=1e-4)
    _, worst = noise.hand_ktc(bf1, corners["slow_hot"])
    _, best = noise.hand_ktc(bf1, corners["fast_hot"])
    perimeter = bf1.units * 40e-18 * 4 * bf1.side_um
    assert worst - perimeter == pytest.approx(1.1 * (capacitance - perimeter), rel=1e-9)
    assert best - perimeter == pytest.approx(0.9 * (capacitance - perimeter), rel=1e-9)


def test_cap_area_reader():
    text = (CASES / "cornerCAP.lib").read_text()
    assert noise.cap_area_in(text, "typ", "case") == pytest.approx(1.5e-15)
    assert noise.cap_area_in(text, "wcs", "case") == pytest.approx(1.65e-15)
    with pytest.raises(noise.NoiseError, match="not a product"):
        noise.cap_area_in(text, "bcs", "case")
    with pytest.raises(noise.NoiseError, match="sets no cap_carea"):
        noise.cap_area_in(text, "hot", "case")
    with pytest.raises(noise.NoiseError, match="no section"):
        noise.cap_area_in(text, "cold", "case")


def test_wrong_kit_fails():
    with pytest.raises(gmid.SimulationError, match="nokit"):
        noise.cmim_area("nokit", "typ")


# NGSPICE OUTPUT
def test_figures_of_the_ktc_log():
    names = [f"ktc_{name}_uv" for name in noise.BRANCHES]
    found = noise.figures((CASES / "ktc_tt.log").read_text(), names, "case")
    assert found["ktc_bf1_uv"] == pytest.approx(178.202)
    assert found["ktc_b3_uv"] == pytest.approx(430.91)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("ktc_b3_uv = 430.91\n", ""), "no figure ktc_b3_uv"),
    (lambda text: text.replace("ktc_b3_uv = 430.91", "ktc_b3_uv = 430,91"), "not a number"),
    (lambda text: text.replace("ktc_b3_uv = 430.91", "ktc_b3_uv = nan"), "is nan"),
    (lambda text: text + "ktc_bf1_uv = 178.202\n", "printed twice"),
    (lambda text: "", "no figure"),
])
def test_garbled_ktc_log_fails(change, message):
    names = [f"ktc_{name}_uv" for name in noise.BRANCHES]
    with pytest.raises(noise.NoiseError, match=message):
        noise.figures(change((CASES / "ktc_tt.log").read_text()), names, "case")


def test_failed_ngspice_run_raises(tmp_path, corners):
    _, osdi = noise.kit_folder(corners["tt"].kit)
    with pytest.raises(noise.NoiseError, match="unknown subckt"):
        noise.run_deck(tmp_path, "broken deck\nR1 a 0 1k\nX1 a b nosuchmodel\n.op\n.end\n", osdi)


def write_record(folder, names, rows, garble=None, step=noise.CLOCK_S):
    lines = [" ".join(["time", *names])]
    generator = np.random.default_rng(5)
    for row in range(rows):
        lines.append(" ".join([f"{row * step:.12e}", *(f"{value:.12e}" for value in generator.normal(size=len(names)))]))
    if garble is not None:
        lines[garble] = lines[garble].replace("e", "x", 1)
    (folder / "held.txt").write_text("\n".join(lines) + "\n")


def test_held_record_reads(tmp_path):
    write_record(tmp_path, ["s_a", "s_b"], 11)
    record = noise.held_samples(tmp_path, ["s_a", "s_b"], 10)
    assert len(record["s_a"]) == 10 and len(record["s_b"]) == 10


@pytest.mark.parametrize("rows, garble, step, message", [
    (10, None, noise.CLOCK_S, "rows"),
    (11, 4, noise.CLOCK_S, "not a number"),
    (11, None, noise.CLOCK_S / 2, "one row a clock"),
])
def test_short_or_garbled_held_record_fails(tmp_path, rows, garble, step, message):
    write_record(tmp_path, ["s_a", "s_b"], rows, garble, step)
    with pytest.raises(noise.NoiseError, match=message):
        noise.held_samples(tmp_path, ["s_a", "s_b"], 10)


def test_missing_held_record_fails(tmp_path):
    with pytest.raises(noise.NoiseError, match="no record"):
        noise.held_samples(tmp_path, ["s_a"], 10)


# SIZES FILE
def test_sizes_file_is_current():
    assert noise.main(["--check"]) == 0


def test_table_holds_every_source(table):
    table_corners, sources = table
    assert list(table_corners) == ["tt", "slow_hot", "slow_cold", "fast_hot", "fast_cold"]
    assert set(sources) == {f"ktc.{name}" for name in noise.BRANCHES} | {"comparator"}
    for corners_of_source in sources.values():
        for side, differential in corners_of_source.values():
            assert differential == pytest.approx(math.sqrt(2) * side, rel=1e-3)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.split("[comparator]")[0], "comparator"),
    (lambda text: text.replace("sigma_side_uv = 178.20", "sigma_side_uv = -178.20", 1), "positive"),
    (lambda text: text.replace("sigma_side_uv = 178.20", 'sigma_side_uv = "x"', 1), "garbles"),
    (lambda text: re.sub(r", sigma_differential_uv = [0-9.]+", "", text, count=1), "garbles"),
    (lambda text: text.replace("hold_ns = 31.25", "hold_ns = 62.5"), "clock period"),
    (lambda text: text.replace("[source]", "[source", 1), "Expected"),
])
def test_garbled_sizes_file_fails(tmp_path, change, message):
    path = tmp_path / "noise.toml"
    path.write_text(change(noise.OUTPUT.read_text()))
    with pytest.raises(noise.NoiseError, match=message):
        noise.read_table(path)


def test_missing_sizes_file_fails(tmp_path):
    with pytest.raises(noise.NoiseError, match="No such file"):
        noise.read_table(tmp_path / "noise.toml")


def test_comparator_against_hand():
    data = noise.load(noise.OUTPUT)
    for corner in noise.corners():
        row = data["comparator"][corner]
        assert noise.within(row["white_nv"], row["hand_white_nv"], noise.HAND_WHITE), corner
        # a factor of 2 in noise power, either way, misses the hand value
        assert not noise.within(row["white_nv"] * math.sqrt(2), row["hand_white_nv"], noise.HAND_WHITE)
        assert not noise.within(row["white_nv"] / math.sqrt(2), row["hand_white_nv"], noise.HAND_WHITE)


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("input"), "input"),
    (lambda data: data["latch_p"].update(kind="nmos"), "latch_p"),
    (lambda data: data["tail"].update(w="wide"), "garbles"),
])
def test_garbled_comparator_sizes_fail(change, message):
    data = noise.load(noise.COMPARATOR)
    change(data)
    with pytest.raises(noise.NoiseError, match=message):
        noise.comparator_values(data)


# SOURCE LINES
def test_source_lines_at_a_corner(table):
    lines = noise.source_lines("ktc.bf1", (("IN", "A"), ("INB", "B")), seed=7, first_draw_s=noise.CLOCK_S / 4,
                               corner="slow_hot", table=table)
    sigma = table[1]["ktc.bf1"]["slow_hot"][0]
    assert lines[1] == ".option seed=7"
    assert lines[2] == f"VNZ_KTC_BF1_P A IN dc 0 trrandom(2 3.125e-08 7.8125e-09 {sigma:.6g} 0)"
    assert lines[3] == f"VNZ_KTC_BF1_N B INB dc 0 trrandom(2 3.125e-08 7.8125e-09 {sigma:.6g} 0)"
    unseeded = noise.source_lines("ktc.bf1", (("IN", "A"), ("INB", "B")), seed=None, first_draw_s=noise.CLOCK_S / 4,
                                  corner="slow_hot", table=table)
    assert not any(".option" in line for line in unseeded)


@pytest.mark.parametrize("arguments, message", [
    ({"source": "ktc.bf9"}, "no noise source"),
    ({"corner": "nocorner"}, "no corner"),
    ({"seed": 0}, "seed"),
    ({"seed": 1.5}, "seed"),
    ({"seed": True}, "seed"),
    ({"sides": (("IN", "A"),)}, "sides"),
    ({"sides": (("IN", "A"), ("IN", ""))}, "sides"),
    ({"hold_s": 0.0}, "hold"),
    ({"first_draw_s": -1e-9}, "first draw"),
])
def test_bad_source_arguments_fail(table, arguments, message):
    call = {"source": "comparator", "sides": (("R", "P"), ("R", "N")), "seed": 3, "first_draw_s": 0.0, "corner": "tt",
            **arguments}
    with pytest.raises(noise.NoiseError, match=message):
        noise.source_lines(call.pop("source"), call.pop("sides"), table=table, **call)


def corner_deck(table, vdd, temp):
    lines = noise.source_lines("comparator", (("R", "P"), ("R", "N")), seed=3, first_draw_s=noise.CLOCK_S * 3 / 4,
                               table=table)
    return "\n".join([
        "expression sources",
        f".param vdd={vdd}",
        f".temp {temp}",
        "VR R 0 0.6",
        *lines,
        ".control",
        "tran 1n 200n",
        "let across = v(p) - v(r)",
        "meas tran noise_at find across at=100n",
        "meas tran unit_at find v(nzu_comparator_p) at=100n",
        ".endc",
        ".end",
    ]) + "\n"


def test_expression_sources_pick_the_corner(table, corners, tmp_path):
    _, osdi = noise.kit_folder(corners["tt"].kit)
    log = noise.run_deck(tmp_path, corner_deck(table, 1.08, 85), osdi)
    found = noise.figures(log, ["noise_at", "unit_at"], "expression deck")
    assert abs(found["unit_at"]) > 0.05
    assert found["noise_at"] / found["unit_at"] == pytest.approx(table[1]["comparator"]["slow_hot"][0], rel=1e-5)


def test_expression_sources_stop_at_an_unknown_corner(table, corners, tmp_path):
    _, osdi = noise.kit_folder(corners["tt"].kit)
    with pytest.raises(noise.NoiseError):
        noise.run_deck(tmp_path, corner_deck(table, 1.1, 85), osdi)


# SEEDED TRANSIENT RUNS
def test_one_seed_repeats_and_another_differs(table, corners, net, tmp_path):
    runs = [noise.run_held(corners["tt"], SHORT, seed, tmp_path / f"run_{index}", table, net)
            for index, seed in enumerate((11, 11, 12))]
    assert runs[0] == runs[1]
    first, other = runs[0][0], runs[2][0]
    assert all(first[name] != other[name] for name in first)


def test_held_sigmas_within_tolerance(table, corners, net, tmp_path):
    figures, correlations = noise.run_held(corners["slow_hot"], MEDIUM, noise.SEED, tmp_path, table, net)
    lines, misses = noise.held_report(figures, correlations, MEDIUM)
    assert misses == [], lines
    assert len(figures) == 3 * len(table[1])


@pytest.mark.parametrize("sample, correlation, missed", [
    (1.0499, 0.0, []),
    (1.0501, 0.0, ["sigma_x_p_uv"]),
    (0.9499, 0.0, ["sigma_x_p_uv"]),
    (1.0, 5 / math.sqrt(100), ["correlation_max"]),
])
def test_held_report_just_past(sample, correlation, missed):
    _, misses = noise.held_report({"sigma_x_p_uv": (sample * 300.0, 300.0)}, {"correlation_max": correlation}, 100)
    assert misses == missed


@pytest.mark.parametrize("old, new, message", [('cap = "wcs"', 'capx = "wcs"', "capacitor corner"),
                                               ('process = "ss"', 'process = "nokit_ss"', "unknown process"),
                                               ("vdd = 1.08", 'vdd = "high"', "garbles")])
def test_corners_refuse_a_garbled_limits_file(tmp_path, old, new, message):
    text = (noise.ROOT / "signoff" / "modulator2.limits.toml").read_text()
    assert old in text
    path = tmp_path / "limits.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(noise.NoiseError, match=message):
        noise.corners(path)
