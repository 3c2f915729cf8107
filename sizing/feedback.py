"""The model's rejection and noise with the OTA figures that a signoff run measured.

    python3 -m sizing.feedback [build/signoff/cells/spec/values.csv]
"""

import csv
import math
import sys
import tomllib
from pathlib import Path

from model import design
from model.studies import noise_budget, rejection_db
from sizing import integrator

ROOT = Path(__file__).resolve().parent.parent
VALUES = ROOT / "build" / "signoff" / "cells" / "spec" / "values.csv"
SIZES = ROOT / "sizes" / "ota.toml"
HEADER = ["row", "where", "value", "unit", "netlist"]
STAGE_OF = {"ota1": "x1", "ota2": "x2"}
FIGURES = ("settling", "dc_gain", "noise")


class FeedbackError(ValueError):
    pass


def read_rows(path=VALUES):
    """Rows of a signoff run's values.csv below its header."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise FeedbackError(f"{path}: {error}") from error
    if not rows or rows[0] != HEADER:
        raise FeedbackError(f"{path}: header is not {','.join(HEADER)}")
    return rows[1:]


def read_values(path=VALUES):
    """Figures of a signoff run as {(row, corner): value}; mismatch samples are left out."""
    values = {}
    for number, row in enumerate(read_rows(path), start=2):
        if len(row) != len(HEADER):
            raise FeedbackError(f"{path}:{number}: {len(row)} fields")
        name, where, value = row[0], row[1], row[2]
        if " sample " in where:
            continue
        try:
            values[(name, where)] = float(value)
        except ValueError:
            raise FeedbackError(f"{path}:{number}: value {value!r} is not a number") from None
        if not math.isfinite(values[(name, where)]):
            raise FeedbackError(f"{path}:{number}: value {value!r} is not finite")
    return values


def figures_at(values, corner):
    """Settling error (fraction), gain (V/V) and noise (V rms) of each OTA at one corner."""
    result = {}
    for ota in STAGE_OF:
        try:
            result[ota] = {"settling": values[(f"{ota}_settling", corner)] / 100,
                           "sampled": values[(f"{ota}_sample_settling", corner)] / 100,
                           "gain": 10 ** (values[(f"{ota}_dc_gain", corner)] / 20),
                           "noise": values[(f"{ota}_noise", corner)] * 1e-6}
        except KeyError as error:
            raise FeedbackError(f"no figure {error.args[0]} in the run") from None
    return result


def branch_values(loop, figures, betas):
    """Branch values with each stage's settling errors and finite gain.

    An integrate-phase error e scales every branch into the stage by 1 - e and leaves the
    retained charge alone. A sample-phase error scales every branch that samples the stage's
    output. The finite gain acts as in integrator.gain_values.
    """
    gains = {STAGE_OF[ota]: f["gain"] for ota, f in figures.items()}
    values = integrator.gain_values(loop, gains, betas)
    for branch in loop.branches:
        stage = branch.destination.split("_")[0]
        for ota, f in figures.items():
            if STAGE_OF[ota] != stage:
                continue
            nominal = loop.value(branch)
            if branch.source == branch.destination:
                # the retained 1 is not scaled: only the branch part of the diagonal is
                leak = values[branch.label] - nominal * _charge_factor(f["gain"], betas[stage])
                values[branch.label] = nominal * _charge_factor(f["gain"], betas[stage]) * (1 - f["settling"]) + leak
            else:
                values[branch.label] *= 1 - f["settling"]
    for branch in loop.branches:
        source = branch.source.split("_")[0]
        for ota, f in figures.items():
            if STAGE_OF[ota] == source and branch.source != branch.destination:
                values[branch.label] *= 1 - f["sampled"]
            elif STAGE_OF[ota] == source:
                leak = values[branch.label] - _own_part(loop, branch, figures, betas)
                values[branch.label] = _own_part(loop, branch, figures, betas) * (1 - f["sampled"]) + leak
    return values


def _own_part(loop, branch, figures, betas):
    stage = branch.destination.split("_")[0]
    f = next(f for ota, f in figures.items() if STAGE_OF[ota] == stage)
    return loop.value(branch) * _charge_factor(f["gain"], betas[stage]) * (1 - f["settling"])


def _charge_factor(gain, beta):
    return 1 / (1 + 1 / (beta * gain))


def in_band_noise_dbfs(loop, modulator, figures, corner_temp, full_scale):
    """In-band output noise with each stage's OTA noise as measured instead of the budget's assumption."""
    units = {stage: modulator["stage"][stage]["unit_ff"] for stage in ("x1", "x2", "adder")}
    stages = integrator.stages(modulator)
    rows, _, _ = noise_budget(loop, units, corner_temp, full_scale, 0.0)
    excess = {}
    for ota, f in figures.items():
        stage = stages[STAGE_OF[ota]]
        switch = integrator.noise_budget_v2(stage, corner_temp) / design.OTA_EXCESS
        excess[stage.name] = f["noise"] ** 2 / switch
    total = 2 * sum(part * (1 + excess.get(stage, 0.0)) for _, stage, _, _, part in rows)
    return 10 * math.log10(total), excess


def consequences(values, sizes=None, modulator=None):
    sizes = tomllib.loads(SIZES.read_text()) if sizes is None else sizes
    modulator = integrator.read_modulator() if modulator is None else modulator
    loop = integrator.loop_from(modulator)
    betas = {STAGE_OF[ota]: sizes["ota"][ota]["beta_integrate"] for ota in STAGE_OF}
    corners = design.corners()
    table = {}
    for corner, (temp, _, full_scale) in corners.items():
        figures = figures_at(values, corner)
        rejection = rejection_db(loop, branch_values(loop, figures, betas))
        noise, excess = in_band_noise_dbfs(loop, modulator, figures, temp, full_scale)
        table[corner] = {"rejection_db": rejection, "noise_dbfs": noise,
                         "excess_x1": excess["x1"], "excess_x2": excess["x2"]}
    return table


def main(argv):
    path = Path(argv[0]) if argv else VALUES
    table = consequences(read_values(path))
    print("| Corner | Rejection in the model (dB) | In-band noise (dBFS) | OTA noise / switch kT/C, x1 | x2 |")
    print("|---|---|---|---|---|")
    for corner, row in table.items():
        print(f"| {corner} | {row['rejection_db']:.1f} | {row['noise_dbfs']:.1f} | "
              f"{row['excess_x1']:.2f} | {row['excess_x2']:.2f} |")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except FeedbackError as error:
        print(f"feedback: {error}", file=sys.stderr)
        sys.exit(1)
