"""Timing diagram of clockgen from one run of the clock_timing bench.

    python3 cells/clock/plot_phases.py RUN_FOLDER [--out doc/clock_phases.png]

RUN_FOLDER holds the bench's clock_record.txt, for the datasheet the tt run of the extracted cell.
"""

import argparse
import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
_spec = importlib.util.spec_from_file_location("clock_post", ROOT / "benches" / "clock" / "post.py")
post = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(post)

TRACES = ("clk", "p1", "p1e_i", "p2", "p2e_i", "ckc")
LEAD_NS = 2.0             # shown ahead of the first rising CLK edge of the window
ZOOM_NS = (-0.5, 3.0)     # about the falling CLK edge

def window(record):
    edges = post.Edges(record)
    clocks = post.clock_edges(edges, post.SETTLED_S, record["time"][-1])
    rise = next(t for t, rising in clocks if rising)
    fall = next(t for t, rising in clocks if not rising and t > rise)
    return rise, fall, edges.vdd

def plot(record, out, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    rise, fall, vdd = window(record)
    time = record["time"] * 1e9
    spans = ((rise * 1e9 - LEAD_NS, rise * 1e9 - LEAD_NS + 2 * post.PERIOD_S * 1e9),
             (fall * 1e9 + ZOOM_NS[0], fall * 1e9 + ZOOM_NS[1]))
    figure, axes = plt.subplots(1, 2, figsize=(11, 5.5), gridspec_kw={"width_ratios": [2.2, 1]}, sharey=True)
    step = 1.4 * vdd
    for axis, (start, stop) in zip(axes, spans):
        inside = (time >= start) & (time <= stop)
        for row, name in enumerate(TRACES):
            offset = (len(TRACES) - 1 - row) * step
            axis.plot(time[inside], record[name][inside] + offset, linewidth=1.2)
            axis.axhline(offset + 0.1 * vdd, color="0.85", linewidth=0.6)
            axis.axhline(offset + 0.9 * vdd, color="0.85", linewidth=0.6)
        axis.set_xlim(start, stop)
        axis.set_xlabel("time (ns)")
    axes[0].set_yticks([(len(TRACES) - 1 - row) * step + vdd / 2 for row in range(len(TRACES))])
    axes[0].set_yticklabels([name.upper() for name in TRACES])
    axes[0].set_title("two clock periods")
    axes[1].set_title("CLK falling: early lead and non-overlap")
    figure.suptitle(title)
    figure.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=110)
    print(f"wrote {out}")

def main(argv):
    parser = argparse.ArgumentParser(prog="python3 cells/clock/plot_phases.py")
    parser.add_argument("run")
    parser.add_argument("--out", default=str(ROOT / "doc" / "clock_phases.png"))
    parser.add_argument("--title", default="clockgen, clock_timing bench")
    args = parser.parse_args(argv)
    try:
        record = post.read(args.run)
    except post.RecordError as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    plot(record, Path(args.out), args.title)
    return 0

if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
