import argparse
import math
import tomllib

import numpy as np

from model import design, spectrum
from model.studies import SETTLE, design_ntf, level, table, tones
from model.loop import responses

SIZES = design.ROOT / "sizes" / "modulator2.toml"
SAMPLES = 8192
SEEDS = (11, 12)
COST_DB = 1.0
# adder units, reaching well past the adder peak of 7.2
GRID = tuple(round(float(x), 3) for x in np.geomspace(0.05, 16.0, 16))
GRIDS = {"offset": GRID, "memory": GRID, "noise": GRID}


class ComparatorModelError(ValueError):
    pass


def plan(path=SIZES):
    """Wanted level (dBFS) and the adder's full scale over the modulator's full scale."""
    try:
        with open(path, "rb") as handle:
            sizes = tomllib.load(handle)
        wanted = float(sizes["loop"]["wanted_dbfs"])
        vq_ratio = float(sizes["adder"]["vq_over_full_scale"])
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise ComparatorModelError(f"{path}: no wanted level or adder full scale ({error})") from None
    if not (math.isfinite(wanted) and wanted < 0 and 0 < vq_ratio < 1):
        raise ComparatorModelError(f"{path}: wanted {wanted} dBFS or Vq ratio {vq_ratio} out of range")
    return wanted, vq_ratio


def _pair(value, name):
    pair = np.broadcast_to(np.asarray(value, dtype=float), (2,)).copy()
    if not np.all(np.isfinite(pair)):
        raise ComparatorModelError(f"{name}: must be finite, got {value!r}")
    return pair


# LOOP WITH A REAL COMPARATOR
def simulate(loop, u, offset=0.0, memory=0.0, noise_rms=0.0, seed=0, input_noise=None, clip=None):
    """The loop of model.loop.simulate with a comparator that has offset, memory and noise.

    All three are in adder units (volts over Vq), one value or an (I, Q) pair. The comparator
    decides on y + offset + memory v[n-1] + noise, so a positive memory holds the last bit
    (hysteresis) and a negative one pushes away from it. input_noise is added to u.
    """
    a, b_u, b_v, c, d_u = loop.matrices()
    u = np.asarray(u, dtype=complex)
    if u.ndim != 1 or u.size == 0 or not np.all(np.isfinite(u)):
        raise ComparatorModelError("input record must be a non-empty finite 1-D array")
    offset, memory = _pair(offset, "offset"), _pair(memory, "memory")
    noise_rms = float(noise_rms)
    if not (math.isfinite(noise_rms) and noise_rms >= 0):
        raise ComparatorModelError(f"noise_rms: must be finite and not negative, got {noise_rms!r}")
    if input_noise is not None:
        if np.shape(input_noise) != u.shape:
            raise ComparatorModelError("input noise must match the input record")
        u = u + input_noise
    decision_noise = noise_rms * np.random.default_rng(seed).standard_normal((u.size, 2))

    # plain floats, several times faster than numpy on 4 x 4 matrices
    drive = (np.stack([u.real, u.imag], axis=1) @ b_u.T).tolist()
    direct = (np.stack([u.real, u.imag], axis=1) @ d_u.T).tolist()
    shift = (offset + decision_noise).tolist()
    a, b_v, c = a.tolist(), b_v.tolist(), c.tolist()
    memory = memory.tolist()
    state = [0.0] * 4
    last = [1.0, 1.0]
    adder = np.empty((u.size, 2))
    bits = np.empty((u.size, 2))
    for n in range(u.size):
        y = [sum(c[row][k] * state[k] for k in range(4)) + direct[n][row] for row in (0, 1)]
        seen = [y[row] + shift[n][row] + memory[row] * last[row] for row in (0, 1)]
        last = [1.0 if value >= 0 else -1.0 for value in seen]
        adder[n] = y
        bits[n] = last
        state = [sum(a[row][k] * state[k] for k in range(4)) + drive[n][row]
                 + b_v[row][0] * last[0] + b_v[row][1] * last[1] for row in range(4)]
        if clip is not None:
            state = [min(max(value, -clip), clip) for value in state]
    return bits[:, 0] + 1j * bits[:, 1], adder[:, 0] + 1j * adder[:, 1]


def budget_noise(loop, n, seed, noise_dbfs=design.NOISE_TARGET_DBFS):
    """White complex input noise that puts the in-band output noise at the budget."""
    stf_if = abs(responses(loop, [design.IF_HZ])[0][0])
    variance = level(noise_dbfs) ** 2 / stf_if ** 2 * design.FS / spectrum.BAND_HZ
    rng = np.random.default_rng(seed)
    return math.sqrt(variance / 2) * (rng.standard_normal(n) + 1j * rng.standard_normal(n))


def state_limit_fs():
    """The plan's state limit in full-scale units at the lowest full scale."""
    return design.STATE_LIMIT_V / lowest_full_scale()


def record(n, scenario, wanted_dbfs, seed):
    """Input, wanted bin and other bins of one scenario: the sndr bench, or the interferer bench."""
    if scenario == "sndr":
        tone_bin = spectrum.sndr_tone_bin(n)
        return tones(n, SETTLE, (tone_bin, level(wanted_dbfs), 0.7 * seed)), tone_bin, ()
    if scenario == "interferer":
        tone_bin, interferer = spectrum.interferer_tone_bin(n), spectrum.interferer_bin(n)
        u = tones(n, SETTLE, (tone_bin, level(wanted_dbfs), 0.7 * seed), (interferer, 1.0, 0.4 * seed))
        return u, tone_bin, (interferer,)
    raise ComparatorModelError(f"scenario: 'sndr' or 'interferer', got {scenario!r}")


def sndr_db(loop, wanted_dbfs, seed, n=SAMPLES, scenario="sndr", **comparator):
    """SNDR at the wanted level with the thermal noise budget and the given comparator.

    The interferer scenario adds the 0 dBFS interferer at 7fN/4 and clips every state at the
    plan's state limit, so an impairment that pushes the states past their swing costs SNDR.
    """
    u, tone_bin, others = record(n, scenario, wanted_dbfs, seed)
    clip = state_limit_fs() if scenario == "interferer" else None
    bits, adder = simulate(loop, u, seed=seed, input_noise=budget_noise(loop, u.size, seed), clip=clip, **comparator)
    bits, adder = bits[SETTLE:], adder[SETTLE:]
    return spectrum.sndr(bits, tone_bin, q=bits - adder, ntf=design_ntf(loop), other_bins=others).sndr_db


# LIMITS
def first_cost(grid, costs, cost_db=COST_DB):
    """Largest grid value below the first one whose cost exceeds cost_db.

    The grid is scanned upward rather than bisected, because the SNDR of a one-bit loop is not
    monotonic in a small impairment. Fails when the first value already costs too much, and
    gives infinity when none does (the limit lies past the grid).
    """
    if len(grid) != len(costs) or len(grid) < 2:
        raise ComparatorModelError("grid and costs must be of equal length, two or more")
    if any(b <= a for a, b in zip(grid, grid[1:])):
        raise ComparatorModelError("grid must rise")
    if not all(math.isfinite(cost) for cost in costs):
        raise ComparatorModelError("a cost is not a number")
    for index, cost in enumerate(costs):
        if cost > cost_db:
            if index == 0:
                raise ComparatorModelError(f"the smallest value {grid[0]:g} already costs {cost:.2f} dB")
            return grid[index - 1]
    return math.inf


def costs(loop, wanted_dbfs, kind, grid, seeds=SEEDS, n=SAMPLES, pattern=(1.0, 1.0), scenario="sndr"):
    """Mean SNDR loss (dB) over the seeds at each grid value of one impairment.

    pattern gives the sign of the I and Q parts, so (1, -1) puts opposite offsets on the two paths.
    """
    if kind not in GRIDS:
        raise ComparatorModelError(f"kind: one of {', '.join(GRIDS)}, got {kind!r}")
    reference = [sndr_db(loop, wanted_dbfs, seed, n, scenario) for seed in seeds]
    result = []
    for value in grid:
        if kind == "noise":
            comparator = {"noise_rms": value}
        else:
            comparator = {kind: value * np.asarray(pattern, dtype=float)}
        loss = [ref - sndr_db(loop, wanted_dbfs, seed, n, scenario, **comparator)
                for ref, seed in zip(reference, seeds)]
        result.append(float(np.mean(loss)))
    return float(np.mean(reference)), result


def worst(limits):
    """The smallest limit of several cases, with its case; fails when every case lies past the grid."""
    if not limits:
        raise ComparatorModelError("no cases")
    case = min(limits, key=lambda key: limits[key])
    if not math.isfinite(limits[case]):
        raise ComparatorModelError("no case costs more than the allowed SNDR within the grid")
    return case, limits[case]


CASES = {
    "offset": {"same sign on I and Q": (1.0, 1.0), "opposite signs": (1.0, -1.0)},
    "memory": {"holds the last bit": (1.0, 1.0), "pushes away from it": (-1.0, -1.0)},
    "noise": {"independent on I and Q": (1.0, 1.0)},
}


SCENARIOS = ("sndr", "interferer")


def study(loop=None, wanted_dbfs=None, seeds=SEEDS, n=SAMPLES, kinds=tuple(CASES)):
    """Limit of each impairment in adder units, with the scenario and case that set it and the scans."""
    loop = design.loop() if loop is None else loop
    wanted_dbfs = plan()[0] if wanted_dbfs is None else wanted_dbfs
    result = {}
    for kind in kinds:
        limits, scans, references = {}, {}, {}
        for scenario in SCENARIOS:
            for case, pattern in CASES[kind].items():
                reference, loss = costs(loop, wanted_dbfs, kind, GRIDS[kind], seeds, n, pattern, scenario)
                limits[(scenario, case)] = first_cost(GRIDS[kind], loss)
                scans[(scenario, case)] = loss
                references[scenario] = reference
        (scenario, case), limit = worst(limits)
        result[kind] = {"limit": limit, "scenario": scenario, "case": case, "references": references,
                        "scans": scans, "limits": limits}
    return result


def volts(units, full_scale, vq_ratio):
    return units * vq_ratio * full_scale


def lowest_full_scale():
    return min(fs for _, _, fs in design.corners().values())


# COMMAND LINE
def report(result, wanted, vq_ratio, full_scale):
    lines = [f"## Comparator impairments at {wanted:.1f} dBFS with the {design.NOISE_TARGET_DBFS:g} dBFS noise budget", ""]
    references = next(iter(result.values()))["references"]
    lines += [f"SNDR without impairment {references['sndr']:.1f} dB (sndr scenario) and {references['interferer']:.1f} dB "
              f"(interferer scenario, states clipped at {state_limit_fs():.3f} FS), mean of seeds "
              f"{', '.join(map(str, SEEDS))} at {SAMPLES} points. Vq = {vq_ratio:.4f} x full scale, "
              f"{volts(1, full_scale, vq_ratio) * 1e3:.1f} mV at the lowest full scale {full_scale:g} V.", ""]
    for kind, entry in result.items():
        keys = list(entry["scans"])
        rows = [(f"{value:.3g}", f"{volts(value, full_scale, vq_ratio) * 1e3:.2f}",
                 *(f"{entry['scans'][key][k]:+.2f}" for key in keys)) for k, value in enumerate(GRIDS[kind])]
        lines += [f"### {kind}", "", table((f"{kind} (Vq)", "mV", *(f"{s}, {c} (dB)" for s, c in keys)), rows), ""]
        lines += [f"Limit {entry['limit']:.3g} Vq = {volts(entry['limit'], full_scale, vq_ratio) * 1e3:.2f} mV, "
                  f"set by the {entry['scenario']} scenario, {entry['case']}.", ""]
    return "\n".join(lines)


def main(argv=None):
    argparse.ArgumentParser(prog="python3 -m model.comparator").parse_args(argv)
    wanted, vq_ratio = plan()
    print(report(study(wanted_dbfs=wanted), wanted, vq_ratio, lowest_full_scale()))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
