import argparse
import math

import numpy as np

from model import spectrum
from model.transfer import evaluate, ntf1, rejection_db, simulate, stf1, zero_table

ROOT2 = math.sqrt(2)
GRID = [round(1.30 + 0.02 * step, 2) for step in range(6)]
REFERENCES = [("sqrt(2)", ROOT2), ("17/12", 17 / 12)]
PLOTTED = [1.30, 1.35, 1.40, ROOT2]
SWEEP = np.round(1.30 + 0.005 * np.arange(25), 3)
REJECTION_TOP_DB = 100.0

SAMPLES = 8192
SETTLE = 256
TONE_DBFS = -15.0
DEPTH_DB = 40.0


# MEASUREMENTS
def sqnr_db(k, samples=SAMPLES, settle=SETTLE):
    tone_bin = spectrum.sndr_tone_bin(samples)
    n = np.arange(samples + settle)
    u = 10 ** (TONE_DBFS / 20) * np.exp(2j * np.pi * tone_bin * n / samples)

    ntf = ntf1(k)
    bits, adder = simulate(ntf, stf1(ROOT2), u)
    bits, adder = bits[settle:], adder[settle:]
    return spectrum.sndr(bits, tone_bin, q=bits - adder, ntf=ntf).sndr_db


def notch_width_mhz(stf, depth_db=DEPTH_DB, fs=spectrum.FS, step_hz=1e3):
    """Width of the band around 7fN/4 in which |STF| stays depth_db or more below |STF(IF)|."""
    if not depth_db > 0:
        raise ValueError(f"depth_db: must be positive, got {depth_db}")
    centre = 7 * fs / 8
    reach = int(round(fs / 4 / step_hz))
    f = centre + step_hz * np.arange(-reach, reach + 1)
    level = 20 * np.log10(np.abs(evaluate(stf, f, fs)) / abs(evaluate(stf, 3 * fs / 8, fs)))
    excess = level + depth_db  # negative inside the stopband

    if excess[reach] > 0:
        return 0.0
    outside = np.flatnonzero(excess > 0)
    below, above = outside[outside < reach], outside[outside > reach]
    if below.size == 0 or above.size == 0:
        raise ValueError(f"stopband reaches the edge of the search window (+-{fs / 4e6:g} MHz)")

    # edges interpolated in dB between the grid points
    def edge(inside, out):
        return f[inside] + (f[out] - f[inside]) * (-excess[inside]) / (excess[out] - excess[inside])

    left = edge(below[-1] + 1, below[-1])
    right = edge(above[0] - 1, above[0])
    return (right - left) / 1e6


# TABLES
def _zero_cells(poly):
    rows = zero_table(poly)
    return [f"{row['mhz']:.3f} MHz, r = {row['radius']:.4f}" for row in rows]


def _rows():
    return [(f"{value:.2f}", value) for value in GRID] + REFERENCES


def ntf_table():
    lines = [
        "| k | zero 1 | zero 2 | \\|NTF1(IF)\\| (dB) | SQNR (dB) |",
        "|---|---|---|---|---|",
    ]
    for label, k in _rows():
        ntf = ntf1(k)
        gain = abs(evaluate(ntf, 3 * spectrum.FS / 8))
        gain_db = "zero" if gain < 1e-12 else f"{20 * math.log10(gain):.1f}"
        first, second = _zero_cells(ntf)
        lines.append(f"| {label} | {first} | {second} | {gain_db} | {sqnr_db(k):.1f} |")
    return "\n".join(lines)


def stf_table():
    lines = [
        "| F | zero 1 | zero 2 | \\|STF1(IF)\\| (dB) | rejection at 7fN/4 (dB) | 40 dB width (MHz) |",
        "|---|---|---|---|---|---|",
    ]
    for label, F in _rows():
        stf = stf1(F)
        gain_db = 20 * math.log10(abs(evaluate(stf, 3 * spectrum.FS / 8)))
        rejection = rejection_db(stf)
        shown = "double zero" if rejection == math.inf else f"{rejection:.1f}"
        first, second = _zero_cells(stf)
        lines.append(
            f"| {label} | {first} | {second} | {gain_db:.2f} | {shown} | {notch_width_mhz(stf):.3f} |"
        )
    return "\n".join(lines)


# PLOT
def plot(path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fs = spectrum.FS
    f = np.linspace(0, fs, 3201)
    figure = plt.figure(figsize=(8, 10))
    grid = figure.add_gridspec(3, 2)
    upper = figure.add_subplot(grid[0, :])
    lower = figure.add_subplot(grid[1, :], sharex=upper)

    # RESPONSES
    for axes, build, symbol, name in ((upper, ntf1, "k", "NTF1"), (lower, stf1, "F", "STF1")):
        for value in PLOTTED:
            label = "sqrt(2)" if value == ROOT2 else f"{value:.2f}"
            magnitude = np.maximum(np.abs(evaluate(build(value), f, fs)), 1e-6)
            axes.plot(f / 1e6, 20 * np.log10(magnitude), label=f"{symbol} = {label}")
        axes.axvline(3 * fs / 8e6, color="grey", linestyle="--", linewidth=0.8)
        axes.axvline(7 * fs / 8e6, color="grey", linestyle=":", linewidth=0.8)
        axes.set_ylabel(f"|{name}| (dB)")
        axes.set_ylim(-80, 20)
        axes.grid(True, linewidth=0.3)
        axes.legend(loc="lower left", fontsize=8)

    upper.text(3 * fs / 8e6, 15, " IF", fontsize=8)
    upper.text(7 * fs / 8e6, 15, " 7fN/4", fontsize=8)
    upper.tick_params(labelbottom=False)
    lower.set_xlabel("frequency (MHz)")
    lower.set_xlim(0, fs / 1e6)

    # SWEPT FIGURES
    points = np.sort(np.append(SWEEP, ROOT2))
    exact = int(np.flatnonzero(points == ROOT2)[0])
    sqnr = np.array([sqnr_db(k) for k in points])
    rejection = np.minimum([rejection_db(stf1(F)) for F in points], REJECTION_TOP_DB)
    left = figure.add_subplot(grid[2, 0])
    right = figure.add_subplot(grid[2, 1])

    for axes, values, symbol in ((left, sqnr, "k"), (right, rejection, "F")):
        axes.plot(points, values, marker=".", markersize=4, linewidth=1)
        axes.axvline(ROOT2, color="tab:red", linestyle="--", linewidth=0.8, label="sqrt(2)")
        axes.axvline(17 / 12, color="tab:green", linestyle=":", linewidth=0.8, label="17/12")
        axes.set_xlabel(symbol)
        axes.set_xlim(SWEEP[0], SWEEP[-1])
        axes.grid(True, linewidth=0.3)
        axes.legend(loc="upper left", fontsize=8)

    left.plot(ROOT2, sqnr[exact], "o", color="tab:red", markersize=5)
    left.annotate(f"{sqnr[exact]:.1f} dB", (ROOT2, sqnr[exact]), xytext=(-8, 0),
                  textcoords="offset points", ha="right", va="center", fontsize=8)
    left.set_ylabel("in-band SQNR (dB)")

    # The double zero gives infinite rejection, so the point is drawn at the top edge.
    right.plot(ROOT2, REJECTION_TOP_DB, "^", color="tab:red", markersize=6, clip_on=False)
    right.annotate("double zero", (ROOT2, REJECTION_TOP_DB), xytext=(-8, -4),
                   textcoords="offset points", ha="right", va="top", fontsize=8)
    right.set_ylabel("rejection at 7fN/4 (dB)")
    right.set_ylim(20, REJECTION_TOP_DB)

    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Software": None})
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.sweep")
    parser.add_argument("--plot", metavar="PNG", help="also write the NTF1 and STF1 plot")
    args = parser.parse_args(argv)

    print(ntf_table())
    print()
    print(stf_table())
    if args.plot:
        plot(args.plot)


if __name__ == "__main__":
    main()
