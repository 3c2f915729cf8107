"""Figures of the switches_im3 and switches_delay benches from the charge accumulators.

    python3 benches/switches/post.py im3|delay [FOLDER]

FOLDER defaults to $SIGNOFF_DIR. Each accumulator integrates the differential charge of one branch
into its virtual ground at 1 V per pC, read once per clock at the cycle boundary.
"""

import math
import sys
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent.parent
if str(BENCHES) not in sys.path:
    sys.path.insert(0, str(BENCHES))

import table  # noqa: E402

DROP = 2
RECORD = 32
PERIOD_S = 31.25e-9
SAMPLE_S = 14.65e-9         # CKE at half swing within the period
INTERFERER_HZ = 28e6
BRANCHES = ("bf1", "bk1", "bf2", "bk2", "bf2x", "bk2x", "b3")
GROUPS = {"b1": ("bf1", "bk1"), "b2": ("bf2", "bk2", "bf2x", "bk2x"), "b3": ("b3",)}
REFERENCE = {"bf1": "b1", "bk1": "b1", "bf2": "b2", "bk2": "b2", "bf2x": "b2", "bk2x": "b2", "b3": "b3"}
# source path and sign of each branch, for the phase of its sample
SOURCES = {("bf1", "i"): ("i", 1), ("bk1", "i"): ("i", 1), ("bf2", "i"): ("i", -1), ("bk2", "i"): ("i", -1),
           ("bf2x", "i"): ("q", 1), ("bk2x", "i"): ("q", 1), ("b3", "i"): ("q", -1),
           ("bf1", "q"): ("q", 1), ("bk1", "q"): ("q", 1), ("bf2", "q"): ("q", -1), ("bk2", "q"): ("q", -1),
           ("bf2x", "q"): ("i", -1), ("bk2x", "q"): ("i", -1), ("b3", "q"): ("i", 1)}
FILE = "samples.txt"


class RecordError(ValueError):
    pass


def names():
    return ([f"v(q_{branch}_{path})" for path in ("i", "q") for branch in BRANCHES]
            + [f"v(q_ref_{group})" for group in ("b1", "b2", "b3")])


def read(folder):
    path = Path(folder) / FILE

    def check(header, line):
        if sorted(header[1:]) != sorted(names()) or header[0].lower() != "time":
            raise RecordError(f"{path}: line 1: header {line!r} does not name the accumulators")

    header, data = table.read(path, RecordError, check)
    if len(data) < DROP + RECORD + 1:
        raise RecordError(f"{path}: {len(data)} clock boundaries, {DROP + RECORD + 1} needed")
    times = data[:, 0]
    expected = np.arange(len(times)) * PERIOD_S
    if np.max(np.abs(times - expected)) > 1e-12:
        raise RecordError(f"{path}: the rows are not at multiples of the {PERIOD_S * 1e9:g} ns clock")
    charge = {}
    for index, name in enumerate(header[1:], start=1):
        key = name[len("v(q_"):-1]
        accumulated = data[DROP:DROP + RECORD + 1, index]
        # the accumulator counts the charge leaving the virtual ground, so the sample is its negative
        charge[key] = -np.diff(accumulated) * 1e-12
    return charge


# IM3
def product_dbc(samples):
    spectrum = np.fft.fft(samples)
    tone = abs(spectrum[7 * RECORD // 8])
    product = abs(spectrum[3 * RECORD // 8])
    if not tone > 0:
        raise RecordError("no interferer in the record")
    return 20 * math.log10(tone / max(product, tone * 1e-15))


def im3(charge):
    figures = {}
    for group, members in GROUPS.items():
        complex_charge = sum(charge[f"{m}_i"] for m in members) + 1j * sum(charge[f"{m}_q"] for m in members)
        figures[f"im3_{group}_dbc"] = product_dbc(complex_charge)
    # the input-referred product at the IF is a weighted mean of the three groups', never above the worst
    figures["im3_at_if_dbc"] = min(figures.values())
    return figures


# DELAY
def delay_ps(samples, source, sign):
    """Lag of a branch's sample behind the input at the CKE edge, ps."""
    omega = 2 * math.pi * INTERFERER_HZ
    bin_ = np.sum(samples * np.exp(-2j * math.pi * 7 * np.arange(RECORD) / 8))
    if not abs(bin_) > 0:
        raise RecordError("no tone in a branch record")
    # positive-frequency part of cos(w t), sin(w t) = cos(w t - pi/2), at t = k T + SAMPLE_S
    expected = omega * (DROP * PERIOD_S + SAMPLE_S) - (math.pi / 2 if source == "q" else 0.0)
    expected += 0.0 if sign > 0 else math.pi
    lag = (expected - np.angle(bin_)) % (2 * math.pi)
    if lag > math.pi:
        lag -= 2 * math.pi
    return lag / omega * 1e12


def delay(charge):
    figures, delays = {}, {}
    for group in ("b1", "b2", "b3"):
        delays[f"ref_{group}"] = delay_ps(charge[f"ref_{group}"], "i", 1)
        figures[f"delay_ref_{group}_ps"] = delays[f"ref_{group}"]
    for path in ("i", "q"):
        for branch in BRANCHES:
            source, sign = SOURCES[(branch, path)]
            value = delay_ps(charge[f"{branch}_{path}"], source, sign)
            delays[f"{branch}_{path}"] = value
            figures[f"delay_{branch}_{path}_ps"] = value
            figures[f"rc_{branch}_{path}_ps"] = value - delays[f"ref_{REFERENCE[branch]}"]
        group = {g: float(np.mean([delays[f"{m}_{path}"] for m in members])) for g, members in GROUPS.items()}
        figures[f"skew_{path}_ps"] = abs(group["b1"] - 2 * group["b2"] + group["b3"])
    return figures


def main(argv):
    def compute(folder, mode):
        charge = read(folder)
        return im3(charge) if mode == "im3" else delay(charge)

    return table.main(argv, "python3 benches/switches/post.py im3|delay [FOLDER]", compute, RecordError,
                      modes=("im3", "delay"), digits=4)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
