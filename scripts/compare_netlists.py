#!/usr/bin/env python3
"""Run every bench of a cell configuration at one corner on Magic's netlist and on the merged one, and compare.

    python3 scripts/compare_netlists.py signoff/cells.toml [--corner tt] [--jobs 6] [--out doc/merge_comparison.md]
"""

import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = Path("build/compare")
EXTRACTED = "build/extracted/{cell}.spice"     # Magic's, from make extracted
RELATIVE_PCT = 0.5        # each figure, merged against Magic
SAMPLE_MV = 0.1           # each mismatch sample of a figure in mV
KINDS = ("magic", "merged")
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
DATA_ROWS = re.compile(r"^No\. of Data Rows\s*:\s*(\d+)", re.M)


class CompareError(ValueError):
    pass


# CONFIGURATIONS
def load(config):
    try:
        return tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CompareError(f"{config}: {error}") from error


def magic_config(config, target):
    """A copy of the configuration without its extracted key, so that signoff simulates Magic's netlist."""
    lines = Path(config).read_text().splitlines()
    kept = [line for line in lines if not re.match(r"\s*extracted\s*=", line)]
    if len(kept) != len(lines) - 1:
        raise CompareError(f"{config}: needs exactly one extracted key")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(kept) + "\n")
    return target


def benches(data):
    """(bench, samples) of every bench, samples from the rows that name it."""
    samples = {}
    for row in data.get("spec", []):
        bench = row["figure"].split(".")[0]
        samples[bench] = max(samples.get(bench, 0), row.get("samples", 0))
    names = [bench["name"] for bench in data.get("bench", [])]
    if not names:
        raise CompareError("the configuration has no [[bench]]")
    return [(name, samples.get(name, 0)) for name in names]


# READING SIGNOFF SIM
def figures(bench, corner, stdout):
    """Every figure of the line 'BENCH CORNER: a=1, b=2' that signoff sim prints."""
    prefix = f"{bench} {corner}: "
    lines = [line for line in stdout.splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        raise CompareError(f"{bench}: {len(lines)} figure lines for {corner} in the output of signoff sim")
    found = {}
    for item in lines[0][len(prefix):].split(", "):
        name, _, text = item.partition("=")
        try:
            found[name.strip()] = float(text)
        except ValueError:
            raise CompareError(f"{bench}: cannot read {item!r}") from None
    if not found:
        raise CompareError(f"{bench}: no figures")
    return found


def sample_values(path, corner, count):
    """{(row, sample): value} from the values.csv of a mismatch run."""
    try:
        rows = list(csv.DictReader(Path(path).open()))
    except OSError as error:
        raise CompareError(f"{path}: {error}") from error
    found = {}
    for row in rows:
        match = re.fullmatch(rf"{corner} sample (\d+)", row.get("where") or "")
        if not match:
            raise CompareError(f"{path}: cannot read the place {row.get('where')!r}")
        try:
            found[(row["row"], int(match.group(1)))] = float(row["value"])
        except (KeyError, TypeError, ValueError):
            raise CompareError(f"{path}: cannot read {row}") from None
    samples = {sample for _, sample in found}
    if samples != set(range(1, count + 1)):
        raise CompareError(f"{path}: samples {sorted(samples)}, not 1 to {count}")
    return found


# COMPARISON
def compare(magic, merged, limit, absolute=False):
    """(name, magic, merged, difference, within) of every figure; absolute in the figure's unit, else in %."""
    if set(magic) != set(merged):
        missing = sorted(set(magic) ^ set(merged), key=str)
        raise CompareError(f"figures of only one netlist: {missing}")
    rows = []
    for name in sorted(magic, key=str):
        a, b = magic[name], merged[name]
        if absolute:
            difference = abs(b - a)
        elif a == b:
            difference = 0.0
        elif a == 0:
            raise CompareError(f"{name}: Magic's figure is 0, so no relative difference")
        else:
            difference = abs(b - a) / abs(a) * 100
        rows.append((name, a, b, difference, difference <= limit))
    return rows


# RUNS
def run_sim(config, bench, corner, samples, out):
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "-j", "1", "--out", str(out)]
    if samples:
        command += ["--samples", str(samples)]
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    stdout = process.stdout.read()
    _, status, usage = os.wait4(process.pid, 0)
    # signoff sim exits with 1 when a row is missed, which is a figure like any other here
    if os.waitstatus_to_exitcode(status) not in (0, 1):
        raise CompareError(f"{' '.join(command)} failed:\n{stdout[-2000:]}")
    return stdout, usage.ru_utime + usage.ru_stime


def run_ngspice(folder, target):
    """CPU seconds and accepted time points of the deck that signoff wrote, run again alone."""
    if target.exists():
        shutil.rmtree(target)
    shutil.copytree(folder, target, ignore=shutil.ignore_patterns("*.log", "*.raw"))
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    if not all((kit / name).is_file() for name in OSDI):
        raise CompareError(f"no kit models under {kit}: set PDK_ROOT")
    (target / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi '{kit / name}'\n" for name in OSDI))
    environment = {**os.environ, "HOME": str(target.resolve())}
    with (target / "cost.log").open("w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=target, stdout=log, stderr=subprocess.STDOUT,
                                   env=environment)
        _, status, usage = os.wait4(process.pid, 0)
    text = (target / "cost.log").read_text()
    if os.waitstatus_to_exitcode(status) != 0:
        raise CompareError(f"ngspice failed in {target}")
    match = DATA_ROWS.search(text)
    return usage.ru_utime + usage.ru_stime, int(match.group(1)) if match else None


def instances(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CompareError(f"{path}: {error}") from error
    return len(re.findall(r"^X\S*\s.*\ssg13_(?:lv|hv)_[np]mos\s", text, re.M))


def one(kind, config, bench, corner, samples):
    out = WORK / "runs" / kind / bench
    stdout, cpu = run_sim(config, bench, corner, samples, out)
    run = ROOT / out / "spec"
    if samples:
        found = sample_values(run / "values.csv", corner, samples)
        cost = (None, None)
    else:
        found = figures(bench, corner, stdout)
        cost = run_ngspice(run / bench / corner, ROOT / WORK / "cost" / kind / bench)
    return {"figures": found, "cpu": cpu, "ngspice_cpu": cost[0], "points": cost[1]}


# REPORT
def number(x):
    return f"{x:.6g}"


def mean(values):
    return sum(values) / len(values)


def rms(values):
    return math.sqrt(sum(v * v for v in values) / len(values))


def report(config, corner, results, data):
    lines = [f"<!-- Generated by scripts/compare_netlists.py {config} --corner {corner}; rerun it to renew. -->", "",
             f"| bench | figure | Magic | merged | difference | within |", "|---|---|---|---|---|---|"]
    misses = []
    for bench, samples in benches(data):
        magic, merged = results["magic"][bench], results["merged"][bench]
        limit, unit = (SAMPLE_MV, "mV") if samples else (RELATIVE_PCT, "%")
        for name, a, b, difference, within in compare(magic["figures"], merged["figures"], limit, bool(samples)):
            label = f"{name[0]} sample {name[1]}" if samples else name
            lines.append(f"| {bench} | {label} | {number(a)} | {number(b)} | {difference:.3g} {unit} | "
                         f"{'yes' if within else 'no'} |")
            if not within:
                misses.append(f"{bench} {label}")
    spread = [(bench, results["magic"][bench]["figures"], results["merged"][bench]["figures"])
              for bench, samples in benches(data) if samples]
    if spread:
        lines += ["", "| bench | largest, Magic | merged | mean, Magic | merged | rms, Magic | merged |",
                  "|---|---|---|---|---|---|---|"]
        for bench, magic, merged in spread:
            cells = []
            for statistic in (max, mean, rms):
                cells += [number(statistic(list(magic.values()))), number(statistic(list(merged.values())))]
            lines.append(f"| {bench} | {' | '.join(cells)} |")
    lines += ["", "| cell | MOS instances, Magic | merged |", "|---|---|---|"]
    template = data["library"]["extracted"]
    for cell in data["library"]["cells"]:
        lines.append(f"| {cell} | {instances(ROOT / EXTRACTED.format(cell=cell))} | "
                     f"{instances(ROOT / template.format(cell=cell))} |")
    lines += ["", "| bench | CPU of signoff sim, Magic | merged | ratio | ngspice CPU, Magic | merged | ratio | "
              "accepted time points |", "|---|---|---|---|---|---|---|---|"]
    for bench, samples in benches(data):
        magic, merged = results["magic"][bench], results["merged"][bench]
        spice = "| - | - | - |"
        if magic["ngspice_cpu"]:
            spice = (f"| {magic['ngspice_cpu']:.1f} s | {merged['ngspice_cpu']:.1f} s | "
                     f"{magic['ngspice_cpu'] / merged['ngspice_cpu']:.1f} |")
        points = merged["points"] if merged["points"] else "-"
        lines.append(f"| {bench}{f' ({samples} samples)' if samples else ''} | {magic['cpu']:.1f} s | "
                     f"{merged['cpu']:.1f} s | {magic['cpu'] / merged['cpu']:.1f} {spice} {points} |")
    return "\n".join(lines) + "\n", misses


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("config")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--only", help="comma-separated benches")
    parser.add_argument("--out")
    args = parser.parse_args(argv)
    try:
        data = load(args.config)
        name = Path(args.config).stem
        configs = {"magic": magic_config(args.config, ROOT / WORK / f"{name}_magic.toml"),
                   "merged": Path(args.config)}
        chosen = benches(data)
        if args.only:
            wanted = args.only.split(",")
            chosen = [(bench, samples) for bench, samples in chosen if bench in wanted]
            data = {**data, "bench": [b for b in data["bench"] if b["name"] in wanted]}
        jobs = [(kind, bench, samples) for bench, samples in chosen for kind in KINDS]
        results = {kind: {} for kind in KINDS}
        with ThreadPoolExecutor(args.jobs) as pool:
            futures = {pool.submit(one, kind, configs[kind], bench, args.corner, samples): (kind, bench)
                       for kind, bench, samples in jobs}
            for future, (kind, bench) in futures.items():
                results[kind][bench] = future.result()
                print(f"ran {bench} on the {kind} netlist: {results[kind][bench]['cpu']:.1f} s CPU", flush=True)
        text, misses = report(args.config, args.corner, results, data)
    except CompareError as error:
        print(f"compare_netlists: {error}", file=sys.stderr)
        return 1
    if args.out:
        Path(args.out).write_text(text)
    print(text)
    for miss in misses:
        print(f"outside the tolerance: {miss}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
