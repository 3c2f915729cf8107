"""Plot the output currents of one bias_wake run against time, from the wake.txt its deck writes.

    python3 cells/bias/plot_startup.py RUN_FOLDER OUT.png [TITLE]
"""

import sys
from pathlib import Path

import numpy as np

PORTS = ("IB1", "IB2", "IB3", "IB4", "IBCM", "IBP1", "IBP2", "IBP3", "IBP4")
WINDOW_NS = (0, 800)


def read_waves(path):
    """Time in ns, PD in V and each output current in uA, from ngspice wrdata columns (time, value pairs)."""
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: {error}") from error
    if data.ndim != 2 or data.shape[1] != 2 * (1 + len(PORTS)):
        raise ValueError(f"{path}: expected {2 * (1 + len(PORTS))} columns, found {data.shape}")
    time = data[:, 0] * 1e9
    currents = {port: data[:, 2 * (k + 1) + 1] * 1e6 for k, port in enumerate(PORTS)}
    return time, data[:, 1], currents


def plot(run, out, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time, pd, currents = read_waves(Path(run) / "wake.txt")
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5), height_ratios=(1, 3))
    top.plot(time, pd, color="black")
    top.set_ylabel("PD (V)")
    for port, values in currents.items():
        bottom.plot(time, values, label=port, linestyle="-" if port.startswith("IBP") else "--")
    bottom.set_xlim(*WINDOW_NS)
    bottom.set_xlabel("time (ns)")
    bottom.set_ylabel("output current (uA)")
    bottom.grid(True, alpha=0.3)
    bottom.legend(ncol=3, fontsize=8)
    top.set_title(title)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    plot(argv[0], argv[1], argv[2] if len(argv) == 3 else "bias_wake")
    print(f"wrote {argv[1]}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except ValueError as error:
        print(f"plot: {error}", file=sys.stderr)
        sys.exit(1)
