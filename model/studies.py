import argparse
import math

import numpy as np

from ancil.tech import CMIM_AREA_F_PER_UM2, CMIM_PERIM_F_PER_UM
from model import design, spectrum
from model.loop import complex_matrices, input_responses, responses, simulate, synthesize, transfer

K_BOLTZMANN = 1.380649e-23
SAMPLES = 8192
SETTLE = 256
WANTED_BELOW_MSA_DB = 3.0
MSA_DROP_DB = 6.0
INPUT_GROUPS = {"b1": ("bf1", "bk1"), "b2": ("bf2", "bf2x", "bk2", "bk2x"), "b3": ("b3",)}


# RECORDS
def tones(n, settle, *parts):
    """Sum of coherent complex tones, each (bin, amplitude, phase)."""
    index = np.arange(n + settle)
    return sum(amplitude * np.exp(1j * (2 * np.pi * k * index / n + phase)) for k, amplitude, phase in parts)


def level(dbfs):
    return 10 ** (dbfs / 20)


def run(loop, u, settle=SETTLE, **options):
    bits, adder, states = simulate(loop, u, **options)
    return bits[settle:], adder[settle:], states[settle:]


def measured_sndr(bits, adder, tone_bin, ntf=None):
    """SNDR with both estimates; a loop whose I and Q are not matched uses the band sum alone."""
    if ntf is None:
        return spectrum.sndr(bits, tone_bin)
    return spectrum.sndr(bits, tone_bin, q=bits - adder, ntf=ntf)


def design_ntf(loop):
    (num, den), _ = transfer(loop)
    return num, den


def rejection_db(loop, values=None, wanted_hz=design.IF_HZ):
    stf = responses(loop, [wanted_hz, design.INTERFERER_HZ], values=values)[0]
    return 20 * math.log10(abs(stf[0]) / abs(stf[1]))


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


# MSA AND STATE PEAKS
def sqnr_sweep(loop, levels, n=SAMPLES):
    tone_bin = spectrum.sndr_tone_bin(n)
    ntf = design_ntf(loop)
    result = []
    for dbfs in levels:
        bits, adder, _ = run(loop, tones(n, SETTLE, (tone_bin, level(dbfs), 0.0)))
        try:
            result.append(measured_sndr(bits, adder, tone_bin, ntf).sndr_db)
        except spectrum.RecordError:
            result.append(float("nan"))
    return result


def msa_dbfs(levels, sqnr, drop_db=MSA_DROP_DB):
    """Highest level reached from the best SQNR upward while the SQNR stays within drop_db of it."""
    if len(levels) != len(sqnr) or not levels:
        raise ValueError("levels and SQNR values must be non-empty and of equal length")
    order = list(np.argsort(levels))
    best = int(np.nanargmax(sqnr))
    msa = levels[best]
    for index in order[order.index(best) + 1:]:
        if not sqnr[index] >= sqnr[best] - drop_db:
            break
        msa = levels[index]
    else:
        raise ValueError("MSA not bracketed by the levels swept")
    return msa


def state_peaks(loop, wanted_dbfs, n=SAMPLES, phases=8):
    """Largest |state| per integrator and of the adder over several tone phases, full-scale units."""
    peaks = np.zeros(3)
    for step in range(phases):
        u = tones(n, SETTLE, (spectrum.interferer_tone_bin(n), level(wanted_dbfs), 0.9 * step),
                  (spectrum.interferer_bin(n), 1.0, 0.4 * step))
        bits, adder, states = run(loop, u)
        stage = np.abs(states).reshape(-1, 2, 2).max(axis=(0, 2))
        peaks = np.maximum(peaks, [stage[0], stage[1], np.abs(np.r_[adder.real, adder.imag]).max()])
    return peaks


def study_msa():
    loop = design.loop()
    levels = [float(x) for x in np.arange(-20.0, -9.5, 0.5)]
    sqnr = sqnr_sweep(loop, levels)
    msa = msa_dbfs(levels, sqnr)
    rows = [(f"{dbfs:.1f}", f"{value:.1f}") for dbfs, value in zip(levels, sqnr)]
    text = table(("wanted tone (dBFS)", "SQNR (dB)"), rows)
    return msa, f"{text}\n\nMSA = {msa:.1f} dBFS (SQNR within {MSA_DROP_DB:g} dB of the best {np.nanmax(sqnr):.1f} dB)"


def study_peaks(msa, vq_ratio):
    """State peaks before and after scaling; the adder's volts use its full scale vq_ratio x FS."""
    wanted = msa - WANTED_BELOW_MSA_DB
    corners = design.corners()
    slow_fs = min(fs for _, _, fs in corners.values())
    unscaled = synthesize(design.POLE_R, design.F, 1, 1, design.CI_UNITS, design.CI_UNITS)
    before = state_peaks(unscaled, wanted)
    after = state_peaks(design.loop(), wanted)
    scales = (design.SCALE1, design.SCALE2, None)
    volts = (1.0, 1.0, vq_ratio)
    rows = []
    for name, raw, scaled, scale, ratio in zip(("x1", "x2", "adder y"), before, after, scales, volts):
        rows.append((name, f"{raw:.2f}", str(scale) if scale else "-", f"{scaled:.3f}",
                     f"{scaled * ratio * corners['tt'][2]:.3f}", f"{scaled * ratio * slow_fs:.3f}"))
    header = ("node", "peak before scaling (FS)", "scale", "peak after (FS)", "volts at tt", f"volts at {slow_fs:g} V full scale")
    return before, after, table(header, rows)


# REJECTION AGAINST BRANCH ERRORS, DELAY AND RC
def study_branch_errors(error=1e-3):
    loop = design.loop()
    names = list(dict.fromkeys(b.name for b in loop.branches))
    rows = []
    for name in names:
        labels = [b.label for b in loop.branches if b.name == name]
        both = rejection_db(loop, loop.perturbed({label: error for label in labels}))
        one = rejection_db(loop, loop.perturbed({label: error for label in labels if label.endswith("_I")}))
        rows.append((name, len(labels), f"{both:.1f}", f"{one:.1f}"))
    header = ("coefficient", "branches", f"rejection, {error:.1%} on both paths (dB)", f"rejection, {error:.1%} on I only (dB)")
    return table(header, rows)


def rejection_with_factors(loop, factor):
    """Rejection when each input branch's gain is multiplied by factor(coefficient, f)."""
    per_branch = input_responses(loop, [design.IF_HZ, design.INTERFERER_HZ])
    names = {b.label: b.name for b in loop.branches}
    stf = sum(gain * np.array([factor(names[label], f) for f in (design.IF_HZ, design.INTERFERER_HZ)])
              for label, gain in per_branch.items())
    return 20 * math.log10(abs(stf[0]) / abs(stf[1]))


def group_of(name):
    for group, members in INPUT_GROUPS.items():
        if name in members:
            return group
    raise KeyError(name)


def study_delay():
    loop = design.loop()
    cases = [
        ("b2 sampled 0.2 ns late", {"b2": 0.2e-9}),
        ("b1 sampled 0.2 ns late", {"b1": 0.2e-9}),
        ("b3 sampled 0.2 ns late", {"b3": 0.2e-9}),
        ("D2 = 10 ps (|D1 - 2D2 + D3| = 20 ps)", {"b2": 10e-12}),
        ("D1 = 20 ps (|D1 - 2D2 + D3| = 20 ps)", {"b1": 20e-12}),
        ("all three 0.5 ns late", {"b1": 0.5e-9, "b2": 0.5e-9, "b3": 0.5e-9}),
        ("linear skew 0, 0.1, 0.2 ns", {"b1": 0.0, "b2": 0.1e-9, "b3": 0.2e-9}),
    ]
    rows = []
    for label, delays in cases:
        def factor(name, f):
            return np.exp(-2j * np.pi * f * delays.get(group_of(name), 0.0))
        skew = abs(delays.get("b1", 0) - 2 * delays.get("b2", 0) + delays.get("b3", 0))
        hand = "-" if skew == 0 else f"{20 * math.log10(1 / (2 * math.pi * design.INTERFERER_HZ * skew)):.1f}"
        rows.append((label, f"{skew * 1e12:.0f}", f"{rejection_with_factors(loop, factor):.1f}", hand))
    delay_table = table(("case", "|D1 - 2D2 + D3| (ps)", "rejection (dB)", "1/|2 pi f skew| (dB)"), rows)

    rc_cases = [
        ("equal RC 50 ps on every branch", {"b1": 50e-12, "b2": 50e-12, "b3": 50e-12}),
        ("b2 RC 10 % above b1 and b3 (50 ps)", {"b1": 50e-12, "b2": 55e-12, "b3": 50e-12}),
        ("b3 RC 20 % above b1 and b2 (50 ps)", {"b1": 50e-12, "b2": 50e-12, "b3": 60e-12}),
        ("b2 RC 100 ps, b1 and b3 50 ps", {"b1": 50e-12, "b2": 100e-12, "b3": 50e-12}),
    ]
    rows = []
    for label, tau in rc_cases:
        def factor(name, f):
            return 1 / (1 + 2j * np.pi * f * tau[group_of(name)])
        rows.append((label, f"{rejection_with_factors(loop, factor):.1f}"))
    return delay_table, table(("case (settled track phase, first-order RC)", "rejection (dB)"), rows)


# MONTE CARLO OF UNIT MISMATCH
def unit_sigma(area_um2):
    return 0.01 / math.sqrt(area_um2)


def mismatch_values(loop, sigmas, rng):
    """Branch values with every unit of both sides of every capacitor drawn independently."""
    def capacitor(units, sigma):
        return np.sum(1 + sigma * rng.standard_normal(2 * units)) / 2

    drawn = {}
    references = {}
    for path in ("I", "Q"):
        references[("x1", path)] = capacitor(loop.reference["x1"], sigmas["x1"])
        references[("x2", path)] = capacitor(loop.reference["x2"], sigmas["x2"])
    for branch in loop.branches:
        stage, path = branch.destination.split("_")
        drawn[branch] = capacitor(branch.units, sigmas[stage])
    for branch in loop.branches:
        stage, path = branch.destination.split("_")
        if stage == "adder":
            references[("adder", path)] = next(drawn[b] for b in loop.branches
                                               if b.name == "b3" and b.destination == branch.destination)
    return {b.label: b.sign * drawn[b] / references[tuple(b.destination.split("_"))] for b in loop.branches}


def montecarlo(loop, sigmas, samples=200, seed=20261220):
    rng = np.random.default_rng(seed)
    return np.array([rejection_db(loop, mismatch_values(loop, sigmas, rng)) for _ in range(samples)])


def study_montecarlo(unit_sets):
    loop = design.loop()
    rows = []
    for label, areas in unit_sets:
        sigmas = {stage: unit_sigma(area) for stage, area in areas.items()}
        result = montecarlo(loop, sigmas)
        rows.append((label, ", ".join(f"{sigmas[s]:.2%}" for s in ("x1", "x2", "adder")),
                     f"{result.min():.1f}", f"{np.percentile(result, 1):.1f}", f"{np.median(result):.1f}",
                     int(np.sum(result < 40)), int(np.sum(result < 60))))
    header = ("unit areas (x1, x2, adder)", "unit sigma", "min (dB)", "1st percentile", "median",
              "below 40 dB", "below 60 dB")
    return table(header, rows)


# THERMAL NOISE BUDGET
def noise_transfers(loop, f_hz):
    """|gain|^2 from complex noise added to each state, and at the adder, to the complex output.

    I and Q noise are independent and of equal size, so they form a circular complex noise and
    the complex transfer applies; a real-matrix response of one path would add the mirror band.
    """
    a, b_u, b_v, c, d_u = complex_matrices(loop)
    a_loop = a + b_v @ c
    gains = {"x1": [], "x2": [], "adder": []}
    for f in f_hz:
        z = np.exp(2j * np.pi * f / design.FS)
        to_output = c @ np.linalg.inv(z * np.eye(2) - a_loop)
        gains["x1"].append(abs(to_output[0, 0]) ** 2)
        gains["x2"].append(abs(to_output[0, 1]) ** 2)
        gains["adder"].append(abs((to_output @ b_v)[0, 0] + 1) ** 2)
    return {stage: np.array(values) for stage, values in gains.items()}


def noise_budget(loop, unit_ff, temp_c, full_scale, ota_excess, comparator_ff=design.COMPARATOR_INPUT_FF):
    """In-band output noise (complex power, FS units) of every branch on the I path, and the total.

    A branch of capacitance C into an integrating capacitor CI adds a differential state noise
    of 4 kT C / CI^2 per clock (two phases, two sides), times (1 + ota_excess) for the OTA.
    Noise of the I and Q paths is independent and of equal size, so the complex total is twice
    the I path's. The adder's noise is kT over its total capacitance on each side, shaped by the NTF.
    """
    kt = K_BOLTZMANN * (temp_c + 273.15)
    band = design.IF_HZ + np.linspace(-spectrum.BAND_HZ / 2, spectrum.BAND_HZ / 2, 201)
    in_band = {stage: np.mean(gain) * spectrum.BAND_HZ / design.FS
               for stage, gain in noise_transfers(loop, band).items()}
    rows = []
    for branch in loop.branches:
        stage, path = branch.destination.split("_")
        if path != "I" or stage == "adder":
            continue
        c_branch = branch.units * unit_ff[stage] * 1e-15
        c_int = loop.reference[stage] * unit_ff[stage] * 1e-15
        variance = 4 * kt * c_branch / c_int ** 2 * (1 + ota_excess) / full_scale ** 2
        rows.append((branch.label, stage, c_branch, variance, variance * in_band[stage]))
    adder_total = sum(b.units for b in loop.branches if b.destination == "adder_I") * unit_ff["adder"] * 1e-15
    adder_total += comparator_ff * 1e-15
    vq = full_scale * loop.reference["adder"] * unit_ff["adder"] * 1e-15 / adder_total
    variance = 2 * kt / adder_total / vq ** 2
    rows.append(("adder", "adder", adder_total, variance, variance * in_band["adder"]))
    total = 2 * sum(row[4] for row in rows)
    return rows, total, vq


def first_unit_for(target_dbfs, loop, fixed_ff, temp_c, full_scale, ota_excess):
    """Smallest x1 unit (fF) meeting the target with the x2 and adder units fixed.

    The x1 terms scale as 1/C, so the unit follows from one evaluation at 1 fF.
    """
    rows, _, _ = noise_budget(loop, {"x1": 1.0, **fixed_ff}, temp_c, full_scale, ota_excess)
    first = 2 * sum(row[4] for row in rows if row[1] == "x1")
    rest = 2 * sum(row[4] for row in rows if row[1] != "x1")
    room = 10 ** (target_dbfs / 10) - rest
    if not room > 0:
        raise ValueError(f"x2 and adder alone exceed {target_dbfs} dBFS")
    return first / room


def unit_side_um(capacitance_ff, grid=0.005):
    """Side of the smallest square cap_cmim unit on the grid with at least this capacitance."""
    steps = 1
    while True:
        side = steps * grid
        if (CMIM_AREA_F_PER_UM2 * side * side + CMIM_PERIM_F_PER_UM * 4 * side) * 1e15 >= capacitance_ff:
            return round(side, 3)
        steps += 1


def unit_ff(side_um):
    return (CMIM_AREA_F_PER_UM2 * side_um ** 2 + CMIM_PERIM_F_PER_UM * 4 * side_um) * 1e15


def study_noise(second_side_um):
    """Noise budget at the noise corner; x2 and the adder use a unit of second_side_um."""
    loop = design.loop()
    temp, _, full_scale = design.corners()[design.NOISE_CORNER]
    fixed = {"x2": unit_ff(second_side_um), "adder": unit_ff(second_side_um)}
    required = first_unit_for(design.NOISE_TARGET_DBFS, loop, fixed, temp, full_scale, design.OTA_EXCESS)
    side = unit_side_um(required)
    units = {"x1": unit_ff(side), **fixed}
    rows, total, vq = noise_budget(loop, units, temp, full_scale, design.OTA_EXCESS)
    lines = [(label, stage, f"{c * 1e15:.1f}", f"{math.sqrt(var) * full_scale * 1e6:.0f}",
              f"{10 * math.log10(2 * part):.1f}") for label, stage, c, var, part in rows]
    branch_table = table(("branch (I path)", "stage", "C (fF)", "state noise per clock (uV rms)",
                          "in band at output, both paths (dBFS)"), lines)
    sweep = []
    for excess in (0.0, 0.5, 1.0, 2.0):
        _, value, _ = noise_budget(loop, units, temp, full_scale, excess)
        sweep.append((f"{excess:g}", f"{10 * math.log10(value):.1f}"))
    excess_table = table(("OTA noise / switch kT/C", "in-band thermal noise (dBFS)"), sweep)
    return required, side, units, vq / full_scale, total, branch_table, excess_table


# SWAP FAULT
def study_swap(msa):
    loop = design.loop()
    n = SAMPLES
    tone_bin = spectrum.sndr_tone_bin(n)
    u = tones(n, SETTLE, (tone_bin, level(msa - WANTED_BELOW_MSA_DB), 0.0))
    bits, adder, _ = run(loop, u)
    rows = [("none", f"{measured_sndr(bits, adder, tone_bin).sndr_db:.1f}")]
    for name in dict.fromkeys(b.name for b in loop.branches if b.source[-1] != b.destination[-1]):
        swapped = loop.swapped(name)
        bits, adder, _ = run(swapped, u, clip=1e6)
        rows.append((name, f"{measured_sndr(bits, adder, tone_bin).sndr_db:.1f}"))
    return table(("cross-coupled coefficient with I-to-Q and Q-to-I wires exchanged", "SNDR (dB, band sum)"), rows)


# INTERFERER THIRD-ORDER PRODUCT
def study_im3(msa, hd3_dbc=(-40.0, -50.0, -60.0, -70.0)):
    loop = design.loop()
    n = SAMPLES
    wanted_bin, interferer_bin = spectrum.interferer_tone_bin(n), spectrum.interferer_bin(n)
    u = tones(n, SETTLE, (wanted_bin, level(msa - WANTED_BELOW_MSA_DB), 0.3), (interferer_bin, 1.0, 0.0))
    ntf = design_ntf(loop)
    stf_if = abs(responses(loop, [design.IF_HZ])[0][0])
    rows = []
    for hd3 in hd3_dbc:
        # a full-scale sine on one path gives a third harmonic hd3 below it: a3/4 = hd3
        a3 = 4 * level(hd3)
        bits, adder, _ = run(loop, u, nonlinearity=lambda x, a3=a3: x + a3 * x ** 3)
        clean = bits - spectrum.apply(ntf, bits - adder)
        product = math.sqrt(spectrum.tone_power(spectrum.power_spectrum(clean), spectrum.if_bin(n)))
        measured = 20 * math.log10(product / stf_if)
        rows.append((f"{hd3:.0f}", f"{measured:.1f}", f"{20 * math.log10(a3 / 4):.1f}"))
    return table(("input switch HD3 at full scale (dBc)", "product at the IF, input-referred (dBc)", "hand a3 A^2/4 (dBc)"), rows)


# ESTIMATORS
def study_sndr_estimator(msa, draws=40, noise_dbfs=-63.0):
    """SNDR estimate against the true value, white input-referred noise of known power."""
    loop = design.loop()
    ntf = design_ntf(loop)
    wanted = level(msa - WANTED_BELOW_MSA_DB)
    stf_if = abs(responses(loop, [design.IF_HZ])[0][0])
    rows = []
    for n in (1024, 8192):
        tone_bin = spectrum.sndr_tone_bin(n)
        # in-band output noise noise_dbfs from a white input noise through the STF
        sigma2 = level(noise_dbfs) ** 2 / stf_if ** 2 * design.FS / spectrum.BAND_HZ
        true_db = 10 * math.log10((wanted * stf_if) ** 2 / level(noise_dbfs) ** 2)
        combined, band_only = [], []
        for seed in range(draws):
            rng = np.random.default_rng(1000 + seed)
            size = n + SETTLE
            noise = math.sqrt(sigma2 / 2) * (rng.standard_normal(size) + 1j * rng.standard_normal(size))
            u = tones(n, SETTLE, (tone_bin, wanted, 0.7 * seed)) + noise
            bits, adder, _ = run(loop, u)
            result = spectrum.sndr(bits, tone_bin, q=bits - adder, ntf=ntf)
            combined.append(result.sndr_db - true_db)
            band_only.append(10 * math.log10(result.signal / result.noise_band) - true_db)
        for label, errors in (("band sum alone", band_only), ("larger of the two", combined)):
            errors = np.array(errors)
            rows.append((n, label, f"{true_db:.1f}", f"{errors.mean():+.2f}", f"{errors.std():.2f}",
                         f"{errors.max():+.2f}", int(np.sum(errors > 1.0))))
    header = ("points", "estimate", "true SNDR (dB)", "mean error (dB)", "spread (dB)", "highest error (dB)",
              f"draws reading over 1 dB high (of {draws})")
    return table(header, rows)


def study_irr_estimator(msa, f_error=0.03, ntf_error=0.03, vq_error=0.10):
    """irr_db at several record lengths against the exact linear rejection of a loop with F off.

    The estimator is also given an NTF whose z^-1 and z^-2 coefficients are ntf_error high and a
    full scale vq_error high, the errors a prediction from extracted ratios could carry.
    """
    loop = design.loop()
    values = loop.perturbed({b.label: f_error for b in loop.branches if b.name in ("bf1", "bf2", "bf2x")})
    num, den = design_ntf(loop)
    _, stf = transfer(loop)
    wrong_ntf = (num * np.r_[1, np.full(num.size - 1, 1 + ntf_error)], den)
    rows = []
    for n in (128, 256, 1024):
        wanted_bin, interferer_bin = spectrum.interferer_tone_bin(n), spectrum.interferer_bin(n)
        exact = rejection_db(loop, values, wanted_bin * design.FS / n)
        u = tones(n, 32, (wanted_bin, level(msa - WANTED_BELOW_MSA_DB), 0.2), (interferer_bin, 1.0, 0.0))
        bits, adder, _ = run(loop, u, settle=32, values=values)
        u = u[32:]
        cells = [n, f"{exact:.1f}"]
        for ntf, vq in (((num, den), 1.0), (wrong_ntf, 1.0), ((num, den), 1 + vq_error), (wrong_ntf, 1 + vq_error)):
            cells.append(f"{spectrum.irr_db(bits, adder, vq, ntf, u, wanted_bin, interferer_bin):.1f}")
        fitted = spectrum.fit_vq(bits, adder, u, wrong_ntf, stf)
        cells.append(f"{spectrum.irr_db(bits, adder, fitted, wrong_ntf, u, wanted_bin, interferer_bin):.1f}")
        cells.append(f"{spectrum.irr_raw_db(bits, u, wanted_bin, interferer_bin):.1f}")
        rows.append(cells)
    header = ("points", "exact linear (dB)", "irr_db", f"NTF {ntf_error:.0%} off", f"Vq {vq_error:.0%} off",
              "both", "NTF off, Vq fitted", "irr_raw_db")
    return table(header, rows)


# COMMAND LINE
SECOND_SIDE_UM = 2.7  # x2 and adder unit, set by matching (Monte Carlo), not by noise
MONTECARLO_SETS = (
    ("36, 36, 36 um2 (6 um units)", {"x1": 36.0, "x2": 36.0, "adder": 36.0}),
    ("10.8, 7.3, 7.3 um2 (design: 3.28 um and 2.7 um units)", {"x1": 3.28 ** 2, "x2": 2.7 ** 2, "adder": 2.7 ** 2}),
)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.studies")
    parser.add_argument("study", nargs="?", default="all",
                        choices=("all", "msa", "errors", "delay", "montecarlo", "noise", "swap", "im3", "estimators"))
    study = parser.parse_args(argv).study
    msa, msa_table = study_msa()
    noise = study_noise(SECOND_SIDE_UM)
    if study in ("all", "msa"):
        _, _, peaks = study_peaks(msa, noise[3])
        print(f"## MSA\n\n{msa_table}\n\n## State peaks at {msa - WANTED_BELOW_MSA_DB:.1f} dBFS with a 0 dBFS interferer\n\n{peaks}\n")
    if study in ("all", "errors"):
        print(f"## Rejection against branch errors\n\n{study_branch_errors()}\n")
    if study in ("all", "delay"):
        delay, rc = study_delay()
        print(f"## Rejection against sampling delay\n\n{delay}\n\n## Rejection against R C\n\n{rc}\n")
    if study in ("all", "montecarlo"):
        print(f"## Rejection over 200 mismatch samples\n\n{study_montecarlo(MONTECARLO_SETS)}\n")
    if study in ("all", "noise"):
        required, side, units, vq_ratio, total, branches, excess = noise
        print(f"## Noise budget at {design.NOISE_CORNER}\n\nx1 unit needed {required:.2f} fF, drawn {side} um "
              f"({units['x1']:.2f} fF); x2 and adder unit {SECOND_SIDE_UM} um ({units['x2']:.2f} fF); "
              f"total {10 * math.log10(total):.1f} dBFS; Vq = {vq_ratio:.4f} x full scale\n\n{branches}\n\n{excess}\n")
    if study in ("all", "swap"):
        print(f"## Swap fault\n\n{study_swap(msa)}\n")
    if study in ("all", "im3"):
        print(f"## Interferer third-order product\n\n{study_im3(msa)}\n")
    if study in ("all", "estimators"):
        print(f"## SNDR estimator\n\n{study_sndr_estimator(msa)}\n\n## irr_db estimator\n\n{study_irr_estimator(msa)}\n")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
