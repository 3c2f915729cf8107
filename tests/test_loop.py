import math
from dataclasses import replace
from fractions import Fraction

import numpy as np
import pytest

from model import loop as loopmod
from model.loop import LoopError, synthesize, simulate, transfer, values, responses

SQRT2 = math.sqrt(2)
NTF1 = np.array([1, SQRT2 * (1 - 1j), -1j])
STF1 = np.array([1j, -SQRT2 * (1 + 1j), 1])


def causal(poly, x):
    return np.convolve(poly, x)[: x.size]


@pytest.fixture(scope="module")
def design():
    return synthesize(scale1=Fraction(17, 4), scale2=Fraction(17, 2))


# IDEAL COEFFICIENTS GIVE NTF1 AND STF1
def test_ideal_transfer_is_ntf1_stf1(design):
    ideal = values(design, 1 / SQRT2, SQRT2, 17 / 4, 17 / 2)
    (ntf, ntf_den), (stf, stf_den) = transfer(design, ideal)
    assert np.allclose(ntf, NTF1, atol=1e-12)
    assert np.allclose(stf, STF1, atol=1e-12)
    assert np.allclose(ntf_den, [1, 0, 0], atol=1e-12)
    assert np.allclose(stf_den, [1, 0, 0], atol=1e-12)


def test_ideal_simulation_obeys_polynomials(design):
    ideal = values(design, 1 / SQRT2, SQRT2, 17 / 4, 17 / 2)
    rng = np.random.default_rng(3)
    u = 0.2 * (rng.standard_normal(4096) + 1j * rng.standard_normal(4096))
    bits, adder, _ = simulate(design, u, values=ideal)
    rebuilt = causal(STF1, u) + causal(NTF1, bits - adder)
    assert np.max(np.abs(rebuilt - bits)) < 1e-9


# REALISED UNIT COUNTS
def test_realised_loop_is_double_zero_form(design):
    k = f = 17 / 12
    p = 17 / 24 * (-1 + 1j)
    (ntf, _), (stf, _) = transfer(design)
    assert np.allclose(ntf, np.convolve([1, -p], [1, -p]), atol=1e-12)
    assert np.allclose(ntf, [1, k * (1 - 1j), -1j * k * k / 2], atol=1e-12)
    assert np.allclose(stf, [1j, -f * (1 + 1j), f * f / 2], atol=1e-12)


def test_realised_simulation_obeys_its_polynomials(design):
    (ntf, _), (stf, _) = transfer(design)
    rng = np.random.default_rng(4)
    u = 0.2 * np.exp(2j * np.pi * rng.random(2048))
    bits, adder, _ = simulate(design, u)
    assert np.max(np.abs(causal(stf, u) + causal(ntf, bits - adder) - bits)) < 1e-9


def test_f_within_two_per_mille(design):
    counts = {b.label: b.units for b in design.branches}
    f = counts["bf2_I"] * Fraction(17, 2) / design.reference["x2"]
    assert abs(float(f) / SQRT2 - 1) < 0.002
    assert f == Fraction(17, 12)


def test_unit_counts_are_integers(design):
    assert all(isinstance(b.units, int) and b.units > 0 for b in design.branches)


def test_a1_is_purely_cross_coupled(design):
    a1 = [b for b in design.branches if b.name == "a1"]
    assert len(a1) == 2
    assert all(b.source[-1] != b.destination[-1] for b in a1)


def test_non_integer_count_fails():
    with pytest.raises(LoopError, match="not an integer"):
        synthesize(scale1=Fraction(17, 5), scale2=Fraction(17, 2))


# MISMATCH AND FAULTS
def test_matched_loop_has_no_mirror(design):
    _, mirror, _, ntf_mirror = responses(design, [12e6, 28e6])
    assert np.max(np.abs(mirror)) < 1e-12
    assert np.max(np.abs(ntf_mirror)) < 1e-12


def test_mismatch_gives_a_mirror_and_fails_the_complex_form(design):
    perturbed = design.perturbed({"bf2_I": 0.01})
    _, mirror, _, _ = responses(design, [28e6], values=perturbed)
    assert abs(mirror[0]) > 1e-4
    with pytest.raises(LoopError, match="not matched"):
        transfer(design, perturbed)


def test_swapped_a1_keeps_destination_and_sign(design):
    swapped = design.swapped("a1")
    a1 = [b for b in swapped.branches if b.name == "a1"]
    assert {(b.source, b.destination, b.sign) for b in a1} == {("v_I", "x1_I", -1), ("v_Q", "x1_Q", 1)}


def test_swap_of_a_direct_branch_fails(design):
    with pytest.raises(LoopError, match="no cross-coupled"):
        design.swapped("c12")


def test_unknown_perturbation_fails(design):
    with pytest.raises(LoopError, match="no such branch"):
        design.perturbed({"cf9_I": 0.01})


# GARBLED BRANCH LISTS
@pytest.mark.parametrize("change, message", [
    (dict(source="w_I"), "unknown source"),
    (dict(destination="x3_I"), "unknown destination"),
    (dict(units=0), "positive integer"),
    (dict(units=2.5), "positive integer"),
    (dict(sign=0), "sign"),
])
def test_bad_branch_fails(design, change, message):
    branches = (replace(design.branches[0], **change),) + design.branches[1:]
    with pytest.raises(LoopError, match=message):
        replace(design, branches=branches).check()


def test_adder_takes_no_dac(design):
    bad = loopmod.Branch("b3", "v_I", "adder_I", 1, 1)
    with pytest.raises(LoopError, match="adder"):
        replace(design, branches=design.branches + (bad,)).check()


def test_missing_reference_fails(design):
    with pytest.raises(LoopError, match="reference"):
        replace(design, reference={"x1": 24, "x2": 24}).check()


@pytest.mark.parametrize("record", [np.array([]), np.array([0.1, np.nan]), np.zeros((4, 2))])
def test_bad_input_record_fails(design, record):
    with pytest.raises(LoopError, match="input record"):
        simulate(design, record)


# SECOND SIMULATION
def test_branch_list_and_polynomial_loop_give_the_same_bits(design):
    from model.transfer import simulate as simulate_polynomials
    ideal = values(design, 1 / SQRT2, SQRT2, 17 / 4, 17 / 2)
    n = np.arange(4096)
    u = 10 ** (-15.5 / 20) * np.exp(2j * np.pi * 1537 * n / 4096)
    bits, adder, _ = simulate(design, u, values=ideal)
    reference, reference_adder = simulate_polynomials(NTF1, STF1, u)
    assert np.mean(bits == reference) > 0.999
    assert np.max(np.abs(adder - reference_adder)) < 1e-6
