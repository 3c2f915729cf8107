import math

import numpy as np
import pytest

from model import design, generate, studies
from model.loop import transfer

SLOW_HOT = (85.0, 0.54)


@pytest.fixture(scope="module")
def loop():
    return design.loop()


# MSA PICK
@pytest.mark.parametrize("levels, sqnr, msa", [
    ([-20, -15, -12, -10], [80, 88, 84, 10], -12),
    ([-10, -12, -15, -20], [10, 84, 88, 80], -12),
    ([-20, -15, -12, -10], [80, 88, 81, 10], -15),
    ([-20, -15, -12, -10], [88, 80, 87, 10], -20),
    ([-20, -15, -12, -10], [88, 83, 87, 10], -12),
])
def test_msa_is_the_highest_level_within_the_drop(levels, sqnr, msa):
    assert studies.msa_dbfs(levels, sqnr) == msa


@pytest.mark.parametrize("levels, sqnr", [([], []), ([-20, -15], [80]), ([-20, -15], [80, 84])])
def test_msa_not_bracketed_or_garbled_fails(levels, sqnr):
    with pytest.raises(ValueError):
        studies.msa_dbfs(levels, sqnr)


def test_msa_stops_at_a_nan(loop):
    assert studies.msa_dbfs([-20, -15, -12], [84, float("nan"), 84]) == -20


# STATE PEAKS PICK THE LARGEST OVER PHASES
@pytest.mark.parametrize("order", [(0.5, 2.0), (2.0, 0.5)])
def test_state_peaks_take_the_largest_phase(loop, monkeypatch, order):
    records = iter(order)

    def fake_run(_loop, u, settle=studies.SETTLE, **options):
        peak = next(records)
        states = np.zeros((8, 4))
        states[3] = [0.1, -peak, 0.2, 0.3 * peak]
        return np.ones(8), np.full(8, peak * (1 + 1j)), states

    monkeypatch.setattr(studies, "run", fake_run)
    peaks = studies.state_peaks(loop, -15.0, n=8, phases=2)
    assert peaks == pytest.approx([2.0, 0.6, 2.0])


# REJECTION: HAND VALUES
def test_nominal_rejection_is_the_double_zero(loop):
    rho = float(design.F) / math.sqrt(2)
    hand = 20 * math.log10((1 + rho) ** 2 / (rho - 1) ** 2)
    assert studies.rejection_db(loop) == pytest.approx(hand, abs=1e-3)


def test_b2_late_by_0_2_ns_leaves_23_db(loop):
    def factor(name, f):
        return np.exp(-2j * np.pi * f * 0.2e-9) if studies.group_of(name) == "b2" else 1.0
    assert studies.rejection_with_factors(loop, factor) == pytest.approx(23.0, abs=0.2)


@pytest.mark.parametrize("group, delay", [("b2", 10e-12), ("b1", 20e-12), ("b3", 20e-12)])
def test_skew_rule(loop, group, delay):
    def factor(name, f):
        return np.exp(-2j * np.pi * f * delay) if studies.group_of(name) == group else 1.0
    hand = 20 * math.log10(1 / (2 * math.pi * design.INTERFERER_HZ * 20e-12))
    assert studies.rejection_with_factors(loop, factor) == pytest.approx(hand, abs=0.2)


def test_unknown_input_group_fails():
    with pytest.raises(KeyError):
        studies.group_of("a1")


def test_montecarlo_is_repeatable_and_zero_sigma_is_nominal(loop):
    sigmas = {"x1": 0.003, "x2": 0.004, "adder": 0.004}
    first = studies.montecarlo(loop, sigmas, samples=5, seed=1)
    assert np.array_equal(first, studies.montecarlo(loop, sigmas, samples=5, seed=1))
    assert np.all(first < studies.rejection_db(loop))
    flat = studies.montecarlo(loop, {"x1": 0.0, "x2": 0.0, "adder": 0.0}, samples=3)
    assert flat == pytest.approx(studies.rejection_db(loop), abs=1e-6)


def test_unit_sigma_is_one_percent_over_root_area():
    assert studies.unit_sigma(36.0) == pytest.approx(0.01 / 6)


# NOISE BUDGET: HAND CALCULATION
def test_first_stage_noise_is_unshaped(loop):
    gains = studies.noise_transfers(loop, [12e6, 12.1e6, 4e6])
    hand = float(design.K * design.SCALE1) ** 2
    assert gains["x1"] == pytest.approx([hand] * 3, rel=1e-9)


def test_second_stage_and_adder_are_shaped(loop):
    gains = studies.noise_transfers(loop, [12e6, 4e6])
    (ntf, _), _ = transfer(loop)
    at_if = abs(np.polyval(ntf[::-1], np.exp(-2j * np.pi * 12e6 / 32e6))) ** 2
    assert gains["adder"][0] == pytest.approx(at_if, rel=1e-6)
    assert gains["x2"][0] < 1e-3 * gains["x2"][1]


def test_branch_noise_against_kt_over_c(loop):
    units = {"x1": 10.0, "x2": 10.0, "adder": 10.0}
    rows, _, _ = studies.noise_budget(loop, units, 27.0, 0.6, 1.0)
    own1 = next(row for row in rows if row[0] == "own1_I")
    kt = studies.K_BOLTZMANN * 300.15
    hand = 4 * kt * (41 * 10e-15) / (24 * 10e-15) ** 2 * 2 / 0.6 ** 2
    assert own1[3] == pytest.approx(hand, rel=1e-9)


def test_first_unit_meets_the_target_and_one_percent_less_misses(loop):
    temp, full_scale = SLOW_HOT
    fixed = {"x2": 11.0, "adder": 11.0}
    unit = studies.first_unit_for(-63.0, loop, fixed, temp, full_scale, 1.0)
    for scale, meets in ((1.0, True), (0.99, False)):
        _, total, _ = studies.noise_budget(loop, {"x1": unit * scale, **fixed}, temp, full_scale, 1.0)
        assert (10 * math.log10(total) <= -63.0 + 1e-9) == meets


def test_unreachable_target_fails(loop):
    with pytest.raises(ValueError, match="exceed"):
        studies.first_unit_for(-200.0, loop, {"x2": 11.0, "adder": 11.0}, 85.0, 0.54, 1.0)


@pytest.mark.parametrize("target", [16.62, 11.0, 5.0])
def test_unit_side_is_the_smallest_on_grid(target):
    side = studies.unit_side_um(target)
    assert studies.unit_ff(side) >= target > studies.unit_ff(side - 0.005)


# SWAP FAULT AND THIRD-ORDER PRODUCT
def test_swapped_a1_destroys_the_noise_shaping(loop):
    n = 8192
    tone = studies.tones(n, studies.SETTLE, (3 * n // 8 + 1, studies.level(-15.5), 0.0))
    results = {}
    for name in ("a1", "bf2x"):
        bits, adder, _ = studies.run(loop.swapped(name), tone, clip=1e6)
        results[name] = studies.measured_sndr(bits, adder, 3 * n // 8 + 1).sndr_db
    assert results["a1"] < 20 < 80 < results["bf2x"]


def test_third_order_product_matches_hand():
    text = studies.study_im3(-12.5, hd3_dbc=(-60.0,))
    measured, hand = (float(cell) for cell in text.splitlines()[-1].strip("| ").split(" | ")[1:])
    assert measured == pytest.approx(hand, abs=0.3)


# CORNERS AND THE GENERATED SIZES
def test_corners_are_read_from_the_limits():
    corners = design.corners()
    assert set(corners) == {"tt", "slow_hot", "slow_cold", "fast_hot", "fast_cold"}
    assert corners["slow_hot"] == (85.0, 1.08, 0.54)


def test_corners_missing_fail(tmp_path):
    empty = tmp_path / "limits.toml"
    empty.write_text('kind = "analog"\n')
    with pytest.raises(ValueError, match="corner"):
        design.corners(empty)
    with pytest.raises(FileNotFoundError):
        design.corners(tmp_path / "nokit.toml")


def test_committed_sizes_match_the_generator():
    assert generate.main(["--check"]) == 0


def test_edited_sizes_fail_the_check(tmp_path, monkeypatch):
    copy = tmp_path / "modulator2.toml"
    copy.write_text(generate.OUTPUT.read_text().replace("units = 41", "units = 40", 1))
    monkeypatch.setattr(generate, "OUTPUT", copy)
    monkeypatch.setattr(generate.design, "ROOT", tmp_path)
    assert generate.main(["--check"]) == 1


# WAKE-UP: RESIDUAL OF A LATE START
@pytest.mark.parametrize("overload, settled_by", [(0, 16), (64, 160)])
def test_t_valid_follows_an_overload_at_the_start(loop, overload, settled_by):
    from model import spectrum
    n = 1024
    u = studies.tones(n, 0, (3 * n // 8 + 1, studies.level(-15.5), 0.0))
    u[:overload] = 1.5 * np.exp(2j * np.pi * 0.3 * np.arange(overload))
    # state noise stands in for thermal noise, without which the residual is rounding only
    noise = 1e-4 * np.random.default_rng(11).standard_normal((n, 4))
    bits, adder, _ = studies.simulate(loop, u, noise=noise, clip=1.0)
    (ntf, _), (stf, _) = transfer(loop)
    residual = spectrum.loop_residual(bits, adder, 1.0, u, ntf, stf)
    t_valid = spectrum.t_valid(residual) * design.FS
    assert overload <= t_valid <= settled_by
