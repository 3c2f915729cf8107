import math

import numpy as np

from model.spectrum import check_coefficients, check_transfer

FS = 32e6
ROUNDING = 1e-12  # relative numerator level taken as an exact zero


# INPUT CHECKS
def _parameter(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ValueError(f"{name}: must be a real number, got {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"{name}: must be finite, got {value}")
    return float(value)


# LOOP POLYNOMIALS
def ntf1(k):
    k = _parameter(k, "k")
    return np.array([1.0, k * (1 - 1j), -1j], dtype=complex)


def stf1(F):
    F = _parameter(F, "F")
    return np.array([1j, -F * (1 + 1j), 1.0], dtype=complex)


# FREQUENCY RESPONSE
def evaluate(tf, f_hz, fs=FS):
    numerator, denominator = check_transfer(tf)
    f = np.asarray(f_hz, dtype=float)
    if not np.all(np.isfinite(f)):
        raise ValueError("f_hz: holds NaN or infinite frequencies")
    fs = _parameter(fs, "fs")
    if fs <= 0:
        raise ValueError(f"fs: must be positive, got {fs}")

    # polynomials in w = z^-1
    w = np.exp(-2j * np.pi * f / fs)
    value = np.polyval(numerator[::-1], w) / np.polyval(denominator[::-1], w)
    return value if value.ndim else complex(value)


def zeros(poly):
    return np.roots(check_coefficients(poly, "polynomial"))


def zero_table(poly, fs=FS):
    fs = _parameter(fs, "fs")
    if fs <= 0:
        raise ValueError(f"fs: must be positive, got {fs}")

    rows = []
    for zero in zeros(poly):
        fraction = float(np.mod(np.angle(zero), 2 * np.pi) / (2 * np.pi))
        if fraction >= 1.0:
            fraction = 0.0
        rows.append({"fraction": fraction, "mhz": fraction * fs / 1e6, "radius": float(abs(zero))})

    # ties in angle (radial split) fall back to the radius
    rows.sort(key=lambda row: (round(row["fraction"], 9), row["radius"]))
    return rows


def rejection_db(stf, fs=FS):
    fs = _parameter(fs, "fs")
    numerator, denominator = check_transfer(stf, "stf")
    wanted = abs(evaluate((numerator, denominator), 3 * fs / 8, fs))
    image = abs(evaluate((numerator, denominator), 7 * fs / 8, fs))

    # A numerator this small is a zero on the circle left over from rounding (F = sqrt(2)
    # leaves about 1e-16), so it counts as exact.
    rounding = ROUNDING * np.sum(np.abs(numerator))
    if abs(evaluate(numerator, 3 * fs / 8, fs)) <= rounding:
        raise ValueError("stf: zero gain at the IF, rejection undefined")
    if abs(evaluate(numerator, 7 * fs / 8, fs)) <= rounding:
        return math.inf
    return 20 * math.log10(wanted / image)


# BEHAVIOURAL MODULATOR
def simulate(ntf, stf, u):
    ntf = check_coefficients(ntf, "ntf")
    stf = check_coefficients(stf, "stf")
    if ntf[0] != 1:
        raise ValueError(f"ntf: ntf[0] must be 1, got {ntf[0]}")
    u = check_coefficients(u, "u")

    feedback = ntf[1:]
    bits = np.empty(u.size, dtype=complex)
    adder = np.empty(u.size, dtype=complex)
    error = np.zeros(u.size, dtype=complex)
    for n in range(u.size):
        taps = min(stf.size, n + 1)
        value = np.dot(stf[:taps], u[n::-1][:taps])
        taps = min(feedback.size, n)
        if taps:
            value += np.dot(feedback[:taps], error[n - 1::-1][:taps])
        adder[n] = value

        # a zero adder output decides +1
        bits[n] = (1.0 if value.real >= 0 else -1.0) + 1j * (1.0 if value.imag >= 0 else -1.0)
        error[n] = bits[n] - value
    return bits, adder
