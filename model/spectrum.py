import math
from dataclasses import dataclass

import numpy as np
from numpy.lib.stride_tricks import sliding_window_view

FS = 32e6
BAND_HZ = 200e3  # full width, centred on the IF
FLOOR_HZ = 1e6  # half width of the floor estimate

NO_TONE = 1e-12  # input tone power relative to the input's total
ROUNDING_DB = 200.0  # an SNDR this high is FFT rounding


class RecordError(ValueError):
    pass


# RECORD AND ARGUMENT CHECKS
def check_record(x, name, n=None):
    if x is None:
        raise RecordError(f"{name}: record is missing")
    try:
        record = np.asarray(x, dtype=np.complex128)
    except (TypeError, ValueError) as error:
        raise RecordError(f"{name}: not a numeric record ({error})") from None
    if record.ndim != 1:
        raise RecordError(f"{name}: record must be 1-D, got shape {record.shape}")
    if record.size == 0:
        raise RecordError(f"{name}: record is empty")
    finite = np.isfinite(record)
    if not finite.all():
        raise RecordError(f"{name}: NaN or inf at sample {int(np.argmin(finite))}")
    if record.size % 8:
        raise RecordError(f"{name}: length {record.size} is not a multiple of 8")
    if n is not None and record.size != n:
        raise RecordError(f"{name}: length {record.size}, expected {n}")
    return record


def _count(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value <= 0:
        raise RecordError(f"{name}: must be a positive integer, got {value!r}")
    return int(value)


def _points(n):
    n = _count(n, "n")
    if n % 8:
        raise RecordError(f"n: {n} is not a multiple of 8")
    return n


def _bin(k, n, name):
    if isinstance(k, bool) or not isinstance(k, (int, np.integer)):
        raise RecordError(f"{name}: bin must be an integer, got {k!r}")
    return int(k) % n


def _number(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise RecordError(f"{name}: must be a real number, got {value!r}") from None
    if not math.isfinite(value):
        raise RecordError(f"{name}: must be finite, got {value!r}")
    return value


def _positive(value, name):
    value = _number(value, name)
    if value <= 0:
        raise RecordError(f"{name}: must be positive, got {value!r}")
    return value


def _spectrum(p):
    if p is None:
        raise RecordError("p: spectrum is missing")
    p = np.asarray(p)
    if np.iscomplexobj(p):
        raise RecordError("p: a power spectrum must be real")
    try:
        p = p.astype(np.float64)
    except (TypeError, ValueError):
        raise RecordError("p: not a numeric spectrum") from None
    if p.ndim != 1 or p.size < 3:
        raise RecordError(f"p: must be 1-D with at least 3 bins, got shape {p.shape}")
    if not np.isfinite(p).all() or (p < 0).any():
        raise RecordError("p: bins must be finite and not negative")
    return p


# BINS
def if_bin(n):
    return 3 * _points(n) // 8


def interferer_bin(n):
    return 7 * _points(n) // 8


def sndr_tone_bin(n):
    return if_bin(n) + 1


def interferer_tone_bin(n):
    return if_bin(n) + 3


# SPECTRA
def hann(n):
    n = _count(n, "n")
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(n) / n)


def power_spectrum(x):
    x = check_record(x, "x")
    n = x.size
    window = hann(n)
    return np.abs(np.fft.fft(x * window)) ** 2 / (n * np.sum(window**2))


def band_weights(n, fs, center_hz, half_width_hz):
    n = _count(n, "n")
    fs = _positive(fs, "fs")
    center = _number(center_hz, "center_hz") * n / fs
    half = _positive(half_width_hz, "half_width_hz") * n / fs

    # circular distance from the centre, in bins
    distance = np.abs((np.arange(n) - center + n / 2) % n - n / 2)
    covered = np.minimum(distance + 0.5, half) - np.maximum(distance - 0.5, -half)
    return np.clip(covered, 0.0, 1.0)


def tone_power(p, k):
    p = _spectrum(p)
    n = p.size
    k = _bin(k, n, "k")
    return float(p[(k - 1) % n] + p[k] + p[(k + 1) % n])


# FILTERING
def _is_vector(part):
    try:
        return np.ndim(part) == 1
    except ValueError:
        return False


def check_coefficients(values, name):
    if values is None:
        raise RecordError(f"{name}: coefficients are missing")
    try:
        values = np.asarray(values, dtype=np.complex128)
    except (TypeError, ValueError):
        raise RecordError(f"{name}: coefficients are not numeric") from None
    if values.ndim != 1 or values.size == 0:
        raise RecordError(f"{name}: must be a non-empty 1-D array, got shape {values.shape}")
    if not np.isfinite(values).all():
        raise RecordError(f"{name}: holds NaN or inf")
    return values


def check_transfer(tf, name="tf"):
    """A polynomial in z^-1, or a (num, den) pair of them with den[0] = 1."""
    if isinstance(tf, (tuple, list)) and len(tf) == 2 and all(_is_vector(part) for part in tf):
        num, den = tf
    else:
        num, den = tf, [1.0]
    num = check_coefficients(num, f"{name} numerator")
    den = check_coefficients(den, f"{name} denominator")
    if den[0] != 1:
        raise RecordError(f"{name} denominator: must start with 1, got {den[0]}")
    return num, den


def apply(tf, x):
    num, den = check_transfer(tf)
    x = check_record(x, "x")
    n = x.size
    out = np.convolve(x, num)[:n].copy()

    feedback = den[1:]
    if not feedback.any():
        return out
    for i in range(1, n):
        past = out[max(0, i - feedback.size):i][::-1]
        out[i] -= np.dot(feedback[: past.size], past)
    return out


# SNDR
@dataclass(frozen=True)
class SndrResult:
    sndr_db: float
    signal: float
    noise_band: float
    noise_floor: float | None
    noise: float


def _weighted_mean(p, weights, kept, what):
    if not kept.any():
        raise RecordError(f"sndr: no {what} bins left after the tone and other bins")
    return float(np.sum(weights[kept] * p[kept]) / np.sum(weights[kept]))


def sndr(y, tone_bin, fs=FS, band_hz=BAND_HZ, q=None, ntf=None, floor_hz=FLOOR_HZ, other_bins=()):
    y = check_record(y, "y")
    n = y.size
    if (q is None) != (ntf is None):
        raise RecordError("sndr: q and ntf must be given together")
    if q is not None:
        q = check_record(q, "q", n)
    fs = _positive(fs, "fs")
    band_hz = _positive(band_hz, "band_hz")
    floor_hz = _positive(floor_hz, "floor_hz")
    tone = _bin(tone_bin, n, "tone_bin")
    try:
        others = [_bin(k, n, "other_bins") for k in other_bins]
    except TypeError:
        raise RecordError(f"other_bins: must be a sequence of bins, got {other_bins!r}") from None

    spectrum = power_spectrum(y)
    signal = tone_power(spectrum, tone)
    center = if_bin(n) * fs / n
    weights = band_weights(n, fs, center, band_hz / 2)
    skirt = (tone + np.arange(-1, 2)) % n
    if (weights[skirt] == 0).any():
        raise RecordError(f"sndr: tone bin {tone_bin} reaches outside the {band_hz:g} Hz band around bin {if_bin(n)}")
    excluded = np.zeros(n, dtype=bool)
    excluded[skirt] = True
    excluded[others] = True

    # band estimate, excluded bins filled with the in-band mean
    mean = _weighted_mean(spectrum, weights, (weights > 0) & ~excluded, "in-band")
    noise_band = float(np.sum(weights * np.where(excluded, mean, spectrum)))

    # floor estimate, shaped quantization noise removed
    noise_floor = None
    if q is not None:
        clean = power_spectrum(y - apply(ntf, q))
        floor_weights = band_weights(n, fs, center, floor_hz)
        floor_mean = _weighted_mean(clean, floor_weights, (floor_weights > 0) & ~excluded, "floor")
        noise_floor = floor_mean * band_hz * n / fs

    noise = noise_band if noise_floor is None else max(noise_band, noise_floor)
    if signal <= 0:
        raise RecordError(f"sndr: y has no tone at bin {tone_bin}")
    # Refuse a noise at the FFT's rounding level as well as an exact zero, because
    # either would report a number that says nothing about the record.
    if not noise > signal * 10 ** (-ROUNDING_DB / 10):
        raise RecordError(f"sndr: no noise in the band, SNDR is undecided (tone bin {tone_bin})")
    return SndrResult(10 * math.log10(signal / noise), signal, noise_band, noise_floor, noise)


# GAIN AND IMAGE REJECTION
def gain_at(y, u, k):
    y = check_record(y, "y")
    u = check_record(u, "u", y.size)
    k = _bin(k, y.size, "k")
    input_spectrum = power_spectrum(u)
    tone_in = tone_power(input_spectrum, k)
    if tone_in <= 0 or tone_in < NO_TONE * np.sum(input_spectrum):
        raise RecordError(f"u: no input tone at bin {k}")
    return math.sqrt(tone_power(power_spectrum(y), k) / tone_in)


def _rejection_db(w, u, wanted_bin, interferer_bin):
    wanted = gain_at(w, u, wanted_bin)
    interferer = gain_at(w, u, interferer_bin)
    if wanted == 0 or interferer == 0:
        raise RecordError(f"irr: zero gain at bin {wanted_bin if wanted == 0 else interferer_bin}, rejection is undecided")
    return 20 * math.log10(wanted / interferer)


def irr_db(y, v, vq, ntf, u, wanted_bin, interferer_bin):
    y = check_record(y, "y")
    v = check_record(v, "v", y.size)
    u = check_record(u, "u", y.size)
    vq = _positive(vq, "vq")
    return _rejection_db(y - apply(ntf, y - v / vq), u, wanted_bin, interferer_bin)


def irr_raw_db(y, u, wanted_bin, interferer_bin):
    y = check_record(y, "y")
    u = check_record(u, "u", y.size)
    return _rejection_db(y, u, wanted_bin, interferer_bin)


# LOOP RESIDUAL AND SETTLING
def loop_residual(y, v, vq, u, ntf, stf):
    y = check_record(y, "y")
    v = check_record(v, "v", y.size)
    u = check_record(u, "u", y.size)
    vq = _positive(vq, "vq")
    return apply(ntf, v / vq) - apply(stf, u) + y - apply(ntf, y)


def fit_vq(y, v, u, ntf, stf):
    """Adder full scale that minimises the loop residual, by least squares in 1/vq.

    irr_db with a full scale 10 % off can read 11 dB high at 256 points, because the error
    leaves part of the shaped quantization noise at 7fN/4. The fit takes vq from the record.
    """
    y = check_record(y, "y")
    v = check_record(v, "v", y.size)
    u = check_record(u, "u", y.size)
    shaped = apply(ntf, v)
    target = apply(stf, u) - y + apply(ntf, y)
    norm = float(np.real(np.vdot(shaped, shaped)))
    if not norm > 0:
        raise RecordError("v: adder record is zero, full scale is undecided")
    gain = float(np.real(np.vdot(shaped, target))) / norm
    if not gain > 0:
        raise RecordError(f"v: fitted full scale is not positive (1/vq = {gain:g})")
    return 1 / gain


def t_valid(r, fs=FS, window=8):
    r = check_record(r, "r")
    fs = _positive(fs, "fs")
    window = _count(window, "window")
    n = r.size
    if n < 2 * window:
        raise RecordError(f"r: {n} samples, at least {2 * window} needed for a window of {window}")

    power = np.abs(r) ** 2
    reference = math.sqrt(np.mean(power[n // 2:]))
    local = np.sqrt(sliding_window_view(power, window).mean(axis=1))
    over = np.flatnonzero(local > 2 * reference)
    if over.size == 0:
        return 0.0
    if over[-1] == local.size - 1:
        raise RecordError("r: residual has not settled by the end of the record")
    return float(over[-1] + 1) / fs
