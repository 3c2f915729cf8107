import numpy as np
import pytest

from model.spectrum import (
    fit_vq,
    BAND_HZ,
    FS,
    RecordError,
    apply,
    band_weights,
    check_record,
    gain_at,
    if_bin,
    interferer_bin,
    interferer_tone_bin,
    irr_db,
    irr_raw_db,
    loop_residual,
    power_spectrum,
    sndr,
    sndr_tone_bin,
    t_valid,
    tone_power,
)

POLE = np.exp(3j * np.pi / 4)
NTF = np.array([1, -2 * POLE, POLE**2])  # double zero at the IF
VQ = 0.4


def tone(n, k, amplitude=0.25):
    return amplitude * np.exp(2j * np.pi * k * np.arange(n) / n)


def white(n, variance, seed):
    rng = np.random.default_rng(seed)
    return np.sqrt(variance / 2) * (rng.standard_normal(n) + 1j * rng.standard_normal(n))


def uniform(n, seed):
    rng = np.random.default_rng(seed)
    return rng.uniform(-1, 1, n) + 1j * rng.uniform(-1, 1, n)


def two_tap(n, bins, gains):
    """The FIR a + b z^-1 with the given complex gains at two bins."""
    delays = np.exp(-2j * np.pi * np.asarray(bins) / n)
    return np.linalg.solve(np.column_stack([np.ones(2), delays]), np.asarray(gains, dtype=complex))


def linear_loop(n, wanted_gain=1.0, image_gain=0.01, seed=5):
    wanted, image = interferer_tone_bin(n), interferer_bin(n)
    stf = two_tap(n, [wanted, image], [wanted_gain, image_gain])
    u = tone(n, wanted, 0.5) + tone(n, image, 0.5)
    q = uniform(n, seed)
    y = apply(stf, u) + apply(NTF, q)
    return dict(y=y, v=VQ * (y - q), u=u, q=q, stf=stf)


# BINS, SPECTRUM SCALING AND BAND WEIGHTS
def test_bins_at_1024():
    assert (if_bin(1024), interferer_bin(1024), sndr_tone_bin(1024), interferer_tone_bin(1024)) == (384, 896, 385, 387)


@pytest.mark.parametrize("n", [1020, 0, -8, 8.0, None])
def test_bins_refuse_bad_lengths(n):
    with pytest.raises(RecordError):
        if_bin(n)


def test_tone_sums_to_its_power_over_three_bins():
    p = power_spectrum(tone(1024, 385, 0.25 - 0.1j))
    assert tone_power(p, 385) == pytest.approx(abs(0.25 - 0.1j) ** 2, rel=1e-12)
    assert np.sum(p) - tone_power(p, 385) < 1e-25


def test_white_noise_bins_average_variance_over_n():
    n, variance = 65536, 3e-3
    assert np.mean(power_spectrum(white(n, variance, 7))) == pytest.approx(variance / n, rel=0.03)


@pytest.mark.parametrize("n, total", [(1024, 6.4), (8192, 51.2)])
def test_band_weight_sums(n, total):
    assert np.sum(band_weights(n, FS, 12e6, BAND_HZ / 2)) == pytest.approx(total, rel=1e-12)


def test_band_weights_at_1024():
    weights = band_weights(1024, FS, 12e6, BAND_HZ / 2)
    assert np.allclose(weights[380:389], [0, 0.7, 1, 1, 1, 1, 1, 0.7, 0])
    assert np.count_nonzero(weights) == 7


def test_band_weights_wrap_around():
    weights = band_weights(1024, FS, -4e6, BAND_HZ / 2)
    assert np.allclose(weights, band_weights(1024, FS, 28e6, BAND_HZ / 2))
    assert weights[interferer_bin(1024)] == 1


# SNDR
# Listed misses: one record's band sum scatters by 0.6 (1024 points) and 0.2 (8192 points)
# of its mean, so these two seeds read 1.9 and 1.65 dB low.
@pytest.mark.xfail(strict=True, reason="listed miss: single-record spread of the band sum exceeds 0.5 dB")
@pytest.mark.parametrize("n, seed", [(1024, 1), (8192, 2)])
def test_sndr_of_tone_in_white_noise(n, seed):
    variance = 1e-3
    y = tone(n, sndr_tone_bin(n)) + white(n, variance, seed)
    true_db = 10 * np.log10(0.25**2 / (variance * BAND_HZ / FS))
    assert sndr(y, sndr_tone_bin(n)).sndr_db == pytest.approx(true_db, abs=0.5)


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_floor_estimate_of_white_noise(seed):
    n, variance = 8192, 1e-3
    y = tone(n, sndr_tone_bin(n)) + white(n, variance, seed)
    result = sndr(y, sndr_tone_bin(n), q=np.zeros(n), ntf=np.array([1.0]))
    assert 10 * np.log10(result.noise_floor / (variance * BAND_HZ / FS)) == pytest.approx(0, abs=0.5)


@pytest.mark.parametrize("n, records", [(1024, 1000), (8192, 200)])
def test_sndr_noise_is_unbiased_over_many_records(n, records):
    # A single record scatters by about 0.6 of its mean at 1024 points, so the bias is checked on the average.
    variance, k = 1e-3, sndr_tone_bin(n)
    noise = [sndr(tone(n, k) + white(n, variance, seed), k).noise for seed in range(100, 100 + records)]
    assert 10 * np.log10(np.mean(noise) / (variance * BAND_HZ / FS)) == pytest.approx(0, abs=0.5)


@pytest.mark.parametrize("offset, fits", [(2, True), (3, False), (-2, True), (-3, False)])
def test_tone_at_the_band_edge(offset, fits):
    n = 1024
    k = if_bin(n) + offset
    y = tone(n, k) + white(n, 1e-3, 3)
    if fits:
        assert sndr(y, k).signal == pytest.approx(0.0625, rel=0.01)
    else:
        with pytest.raises(RecordError, match="outside"):
            sndr(y, k)


def test_pure_tone_is_undecided():
    with pytest.raises(RecordError, match="undecided"):
        sndr(tone(1024, 385), 385)


@pytest.mark.parametrize("target_db, decided", [(199.0, True), (201.0, False)])
def test_rounding_limit(target_db, decided):
    n, k, spur = 1024, 385, 382
    reference = sndr(tone(n, k) + tone(n, spur, 1e-6), k).sndr_db
    y = tone(n, k) + tone(n, spur, 1e-6 * 10 ** ((reference - target_db) / 20))
    if decided:
        assert sndr(y, k).sndr_db == pytest.approx(target_db, abs=0.01)
    else:
        with pytest.raises(RecordError, match="undecided"):
            sndr(y, k)


def test_other_bins_are_left_out_of_the_band():
    n, k, spur = 1024, 385, 382
    y = tone(n, k) + white(n, 1e-3, 4) + tone(n, spur, 0.05)
    polluted = sndr(y, k)
    clean = sndr(y, k, other_bins=(spur - 1, spur, spur + 1))
    assert clean.noise < polluted.noise / 10


# SECOND ESTIMATE
def test_floor_recovers_white_noise_when_the_band_is_larger():
    n, variance, k = 8192, 1e-4, sndr_tone_bin(8192)
    q = 1000 * uniform(n, 11)
    y = tone(n, k) + white(n, variance, 12) + apply(NTF, q)
    result = sndr(y, k, q=q, ntf=NTF)
    assert 10 * np.log10(result.noise_floor / (variance * BAND_HZ / FS)) == pytest.approx(0, abs=1)
    assert result.noise_band > 10 * result.noise_floor
    assert result.noise == result.noise_band


def test_floor_is_taken_when_it_is_larger():
    n, variance, k = 8192, 1e-4, sndr_tone_bin(8192)
    spur = if_bin(n) + 128  # 500 kHz off the IF, outside the band, inside the floor
    q = uniform(n, 13)
    y = tone(n, k) + white(n, variance, 14) + apply(NTF, q) + tone(n, spur, 0.01)
    result = sndr(y, k, q=q, ntf=NTF)
    assert result.noise_floor > 10 * result.noise_band
    assert result.noise == result.noise_floor

    spared = sndr(y, k, q=q, ntf=NTF, other_bins=(spur - 1, spur, spur + 1))
    assert 10 * np.log10(spared.noise_floor / (variance * BAND_HZ / FS)) == pytest.approx(0, abs=1)


def test_q_without_ntf_is_refused():
    n = 1024
    with pytest.raises(RecordError, match="together"):
        sndr(tone(n, 385) + white(n, 1e-3, 1), 385, q=uniform(n, 1))


# IMAGE REJECTION
@pytest.mark.parametrize("n", [128, 1024])
def test_irr_equals_the_stf_ratio(n):
    loop = linear_loop(n)
    wanted, image = interferer_tone_bin(n), interferer_bin(n)
    assert irr_db(loop["y"], loop["v"], VQ, NTF, loop["u"], wanted, image) == pytest.approx(40.0, abs=0.01)
    assert irr_raw_db(loop["y"], loop["u"], wanted, image) < 40.0 - 3


def test_irr_has_a_sign():
    n = 1024
    loop = linear_loop(n, wanted_gain=0.01, image_gain=1.0)
    wanted, image = interferer_tone_bin(n), interferer_bin(n)
    assert irr_db(loop["y"], loop["v"], VQ, NTF, loop["u"], wanted, image) == pytest.approx(-40.0, abs=0.01)


@pytest.mark.parametrize("power, present", [(2e-12, True), (0.5e-12, False)])
def test_input_tone_just_past_the_no_tone_limit(power, present):
    n = 1024
    u = tone(n, 387, 1.0) + tone(n, 896, np.sqrt(power))
    if present:
        assert gain_at(u, u, 896) == pytest.approx(1.0)
    else:
        with pytest.raises(RecordError, match="no input tone"):
            gain_at(u, u, 896)


# LOOP RESIDUAL AND SETTLING
@pytest.mark.parametrize("n", [128, 1024])
def test_linear_loop_residual_is_zero(n):
    loop = linear_loop(n)
    residual = loop_residual(loop["y"], loop["v"], VQ, loop["u"], NTF, loop["stf"])
    assert np.max(np.abs(residual)) < 1e-9


def small_residual(n):
    return 1e-6 * np.exp(0.3j * np.arange(n))


def test_t_valid_after_an_early_burst():
    r = small_residual(1024)
    r[:20] = 1.0
    assert t_valid(r) == 20 / FS


def test_t_valid_refuses_a_late_burst():
    r = small_residual(1024)
    r[-5:] = 1.0
    with pytest.raises(RecordError, match="not settled"):
        t_valid(r)


@pytest.mark.parametrize("height, expected", [(2.01, 501), (1.99, 0)])
def test_t_valid_window_just_past_twice_the_reference(height, expected):
    r = small_residual(1024)
    r[500:508] *= height
    assert t_valid(r) == expected / FS


def test_t_valid_of_zero_residual():
    assert t_valid(np.zeros(1024)) == 0.0


def test_t_valid_needs_two_windows():
    assert t_valid(small_residual(16)) == 0.0
    with pytest.raises(RecordError, match="at least 16"):
        t_valid(small_residual(8))


# FILTERS
def test_rational_filter_impulse_response():
    impulse = np.zeros(16)
    impulse[0] = 1
    assert np.allclose(apply(([1.0], [1.0, -0.5]), impulse), 0.5 ** np.arange(16))
    assert np.allclose(apply([1.0, 2.0], impulse)[:3], [1, 2, 0])


@pytest.mark.parametrize("tf", [([1.0], [2.0, 1.0]), [], ([], [1.0]), [1.0, np.nan], ([1.0], [1.0, np.nan]), None])
def test_bad_transfer_functions(tf):
    with pytest.raises(RecordError, match="tf"):
        apply(tf, np.ones(8))


# GARBLED RECORDS
def garbled(kind, record):
    if kind == "missing":
        return None
    if kind == "empty":
        return np.array([])
    if kind == "nan":
        bad = record.copy()
        bad[5] = np.nan
        return bad
    if kind == "2-D":
        return np.stack([record, record])
    if kind == "wrong length":
        return record[:8]
    return record[:-4]


def records():
    loop = linear_loop(1024)
    return dict(loop, r=small_residual(1024))


N = 1024
CALLS = {
    "sndr": (("y", "q"), lambda a: sndr(a["y"], sndr_tone_bin(N), q=a["q"], ntf=NTF)),
    "irr_db": (("y", "v", "u"), lambda a: irr_db(a["y"], a["v"], VQ, NTF, a["u"], interferer_tone_bin(N), interferer_bin(N))),
    "irr_raw_db": (("y", "u"), lambda a: irr_raw_db(a["y"], a["u"], interferer_tone_bin(N), interferer_bin(N))),
    "loop_residual": (("y", "v", "u"), lambda a: loop_residual(a["y"], a["v"], VQ, a["u"], NTF, a["stf"])),
    "t_valid": (("r",), lambda a: t_valid(a["r"])),
}
KINDS = ["missing", "empty", "nan", "2-D", "wrong length", "not a multiple of 8"]


@pytest.mark.parametrize("function", CALLS)
def test_clean_records_are_accepted(function):
    CALLS[function][1](records())


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize(
    "function, name", [(function, name) for function, (names, _) in CALLS.items() for name in names]
)
def test_garbled_records_are_refused(function, name, kind):
    arguments = records()
    arguments[name] = garbled(kind, arguments[name])
    with pytest.raises(RecordError):
        CALLS[function][1](arguments)


def test_record_errors_name_the_record():
    with pytest.raises(RecordError, match="^q: length 1016, expected 1024"):
        check_record(np.ones(1016), "q", 1024)
    with pytest.raises(RecordError, match="^u: NaN or inf at sample 3"):
        check_record([0, 0, 0, np.inf, 0, 0, 0, 0], "u")


# FULL-SCALE FIT
def linear_loop_records(n, vq, seed=5):
    rng = np.random.default_rng(seed)
    stf = np.array([1j, -1.4 * (1 + 1j), 1.0])
    ntf = np.array([1, 1.4 * (1 - 1j), -1j])
    u = 0.1 * np.exp(2j * np.pi * rng.random(n))
    q = rng.uniform(-0.5, 0.5, n) + 1j * rng.uniform(-0.5, 0.5, n)
    y = apply(stf, u) + apply(ntf, q)
    return y, (y - q) * vq, u, ntf, stf


@pytest.mark.parametrize("vq", [0.05, 0.5])
def test_fit_vq_recovers_the_full_scale(vq):
    y, v, u, ntf, stf = linear_loop_records(256, vq)
    assert fit_vq(y, v, u, ntf, stf) == pytest.approx(vq, rel=1e-9)


def test_fit_vq_refuses_a_zero_adder():
    y, v, u, ntf, stf = linear_loop_records(256, 0.1)
    with pytest.raises(RecordError, match="zero"):
        fit_vq(y, np.zeros(256), u, ntf, stf)


def test_fit_vq_refuses_an_inverted_adder():
    y, v, u, ntf, stf = linear_loop_records(256, 0.1)
    with pytest.raises(RecordError, match="not positive"):
        fit_vq(y, -v, u, ntf, stf)


@pytest.mark.parametrize("bad", [None, np.array([]), np.full(256, np.nan), np.zeros(128)])
def test_fit_vq_refuses_a_garbled_adder(bad):
    y, v, u, ntf, stf = linear_loop_records(256, 0.1)
    with pytest.raises(RecordError):
        fit_vq(y, bad, u, ntf, stf)
