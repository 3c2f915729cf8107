import math

import numpy as np
import pytest

from model import spectrum, sweep
from model.transfer import (
    evaluate,
    ntf1,
    rejection_db,
    simulate,
    stf1,
    zero_table,
    zeros,
)

ROOT2 = math.sqrt(2)
IF = 12e6
IMAGE = 28e6


# GAINS AT THE DESIGN VALUES
def test_stf_gain_at_the_if_is_four():
    assert abs(abs(evaluate(stf1(ROOT2), IF)) - 4) < 1e-12


def test_ntf_gain_at_seven_quarters_fn_is_four():
    assert abs(abs(evaluate(ntf1(ROOT2), IMAGE)) - 4) < 1e-12


def test_negative_frequency_is_the_same_point():
    assert abs(evaluate(ntf1(ROOT2), -4e6) - evaluate(ntf1(ROOT2), IMAGE)) < 1e-12
    assert abs(evaluate(stf1(1.3), IF + 32e6) - evaluate(stf1(1.3), IF)) < 1e-12


def test_rational_transfer_divides():
    value = evaluate(([1.0, -0.5], [1.0, 0.5]), 0.0)
    assert abs(value - 0.5 / 1.5) < 1e-15


# ZEROS
def test_ntf_double_zero_at_three_quarters_fn():
    target = np.exp(3j * np.pi / 4)
    roots = zeros(ntf1(ROOT2))
    assert roots.size == 2
    assert np.all(np.abs(roots - target) < 1e-6)


def test_stf_double_zero_at_seven_quarters_fn():
    target = np.exp(7j * np.pi / 4)
    roots = zeros(stf1(ROOT2))
    assert roots.size == 2
    assert np.all(np.abs(roots - target) < 1e-6)


def test_ntf_zeros_split_on_the_circle_for_k_1p4():
    rows = zero_table(ntf1(1.4))
    assert [round(row["fraction"], 3) for row in rows] == [0.352, 0.398]
    assert abs(rows[0]["fraction"] - 0.352) < 1e-3
    assert abs(rows[1]["fraction"] - 0.398) < 1e-3
    for row in rows:
        assert abs(row["radius"] - 1) < 1e-9
        assert abs(row["mhz"] - row["fraction"] * 32) < 1e-9


def test_ntf_zeros_split_radially_for_k_17_12():
    rows = zero_table(ntf1(17 / 12))
    radii = sorted(row["radius"] for row in rows)
    assert abs(radii[0] - 2 * ROOT2 / 3) < 1e-9
    assert abs(radii[1] - 3 / ROOT2 / 2) < 1e-9
    for row in rows:
        assert abs(row["fraction"] - 0.375) < 1e-9


def test_zero_table_sorts_by_frequency_in_either_order():
    low, high = np.exp(2j * np.pi * 0.1), 0.5 * np.exp(2j * np.pi * 0.9)
    for pair in ((low, high), (high, low)):
        rows = zero_table(np.poly(pair))
        assert [round(row["fraction"], 9) for row in rows] == [0.1, 0.9]
        assert abs(rows[1]["radius"] - 0.5) < 1e-12


def test_zero_table_wraps_negative_angles():
    rows = zero_table([1.0, -np.exp(-2j * np.pi * 0.125)])
    assert abs(rows[0]["fraction"] - 0.875) < 1e-12
    assert abs(rows[0]["mhz"] - 28.0) < 1e-9


# REJECTION AT 7fN/4
def test_rejection_for_f_1p4():
    assert abs(rejection_db(stf1(1.4)) - 45.9) < 0.05


def test_rejection_for_f_17_12():
    assert abs(rejection_db(stf1(17 / 12)) - 61.2) < 0.05


def test_rejection_for_f_1p3():
    assert abs(rejection_db(stf1(1.3)) - 27.5) < 0.1


@pytest.mark.parametrize("error", [-0.01, -0.002, 0.002, 0.01])
def test_rejection_follows_two_over_e(error):
    F = ROOT2 * (1 + error)
    assert abs(rejection_db(stf1(F)) - 20 * math.log10(2 / abs(error))) < 0.05


@pytest.mark.parametrize("error", [-0.05, -0.01, 0.01, 0.05])
def test_rejection_exact_form(error):
    # |STF(IF)| = 4 + 2e and |STF(7fN/4)| = 2|e|, both exactly linear in F
    F = ROOT2 * (1 + error)
    assert abs(rejection_db(stf1(F)) - 20 * math.log10((2 + error) / abs(error))) < 1e-9


def test_rejection_of_the_double_zero_is_infinite():
    assert rejection_db(stf1(ROOT2)) == math.inf


def test_rejection_just_off_the_double_zero_is_finite():
    F = ROOT2 * (1 + 1e-9)
    assert abs(rejection_db(stf1(F)) - 20 * math.log10(2e9)) < 1e-3


def test_rejection_without_if_gain_fails():
    with pytest.raises(ValueError, match="zero gain at the IF"):
        rejection_db(np.poly([np.exp(2j * np.pi * 0.375)]))


# BEHAVIOURAL MODULATOR
def test_simulate_obeys_the_loop_identity():
    rng = np.random.default_rng(7)
    u = 0.3 * (rng.standard_normal(4000) + 1j * rng.standard_normal(4000))
    ntf, stf = ntf1(1.37), stf1(1.33)
    bits, adder = simulate(ntf, stf, u)
    rebuilt = spectrum.apply(stf, u) + spectrum.apply(ntf, bits - adder)
    assert np.max(np.abs(bits - rebuilt)) < 1e-12


def test_simulate_bits_are_unit_pairs_and_zero_decides_plus():
    bits, adder = simulate(ntf1(ROOT2), stf1(ROOT2), np.zeros(16, dtype=complex))
    assert bits[0] == 1 + 1j
    assert adder[0] == 0
    assert set(np.abs(bits.real)) == {1.0}
    assert set(np.abs(bits.imag)) == {1.0}


def test_sqnr_at_the_double_zero_beats_k_1p30():
    assert sweep.sqnr_db(ROOT2) > sweep.sqnr_db(1.30)


# STOPBAND WIDTH
def test_notch_width_is_zero_when_28_mhz_is_not_deep_enough():
    assert sweep.notch_width_mhz(stf1(1.3)) == 0


def test_notch_width_just_past_the_rejection():
    stf = stf1(1.4)
    depth = rejection_db(stf)
    assert sweep.notch_width_mhz(stf, depth + 0.01) == 0
    assert sweep.notch_width_mhz(stf, depth - 0.01) > 1


def test_notch_width_of_the_double_zero():
    # |STF| = (2 sin(d/2))^2 at an offset d rad from the double zero, against 4 at the IF
    width = sweep.notch_width_mhz(stf1(ROOT2))
    offset = 2 * math.asin(0.1)
    assert abs(width - 2 * offset * 32 / (2 * np.pi)) < 0.002


# BAD INPUTS
def test_empty_polynomial_fails():
    with pytest.raises(ValueError, match="empty"):
        zeros([])
    with pytest.raises(ValueError, match="empty"):
        evaluate([], IF)
    with pytest.raises(ValueError, match="empty"):
        simulate([], stf1(ROOT2), np.ones(8))


def test_nan_polynomial_fails():
    with pytest.raises(ValueError, match="NaN"):
        zeros([1.0, float("nan")])
    with pytest.raises(ValueError, match="NaN"):
        evaluate(([1.0], [1.0, float("nan")]), IF)
    with pytest.raises(ValueError, match="NaN"):
        simulate(ntf1(ROOT2), [1j, float("nan")], np.ones(8))
    with pytest.raises(ValueError, match="finite"):
        ntf1(float("nan"))


def test_ntf_must_start_with_one():
    with pytest.raises(ValueError, match=r"ntf\[0\] must be 1"):
        simulate([2.0, 1.0], stf1(ROOT2), np.ones(8))
    with pytest.raises(ValueError, match=r"ntf\[0\] must be 1"):
        simulate([1.0 + 1e-12, 1.0], stf1(ROOT2), np.ones(8))


def test_garbled_input_fails():
    with pytest.raises(ValueError, match="not numeric"):
        zeros(["one", "two"])
    with pytest.raises(ValueError, match="NaN"):
        simulate(ntf1(ROOT2), stf1(ROOT2), np.array([0.1, np.nan]))
    with pytest.raises(ValueError, match="empty"):
        simulate(ntf1(ROOT2), stf1(ROOT2), [])
    with pytest.raises(ValueError, match="must start with 1"):
        evaluate(([1.0], [2.0, 1.0]), IF)
