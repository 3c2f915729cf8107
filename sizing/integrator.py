"""Requirements of the two integrator OTAs from the branch list of sizes/modulator2.toml."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import design, spectrum
from model.loop import Branch, Loop
from model.studies import SETTLE, level, rejection_db, simulate, tones

ROOT = Path(__file__).resolve().parent.parent
MODULATOR = ROOT / "sizes" / "modulator2.toml"
K_BOLTZMANN = 1.380649e-23

# TIMING
WINDOW_S = 12e-9          # settling window of each phase at 32 MS/s
SETTLING_ERROR = 0.005    # linear settling error per stage: the coefficient budget
PHASE_MARGIN_DEG = 60.0
SLEW_TIME_MAX_S = 6e-9    # half the window; the other half holds the 5.3 tau of linear settling

# REJECTION BUDGET FOR THE STATIC GAIN
# One stage alone must keep the locked 40 dB; both stages at the same gain keep the 52 dB
# design value (their errors cancel to first order, so the pair gives more than either).
REJECTION_ALONE_DB = 40.0
REJECTION_BOTH_DB = 52.0

# PARASITICS ASSUMED UNTIL THE BLOCK IS EXTRACTED
SUMMING_PARASITIC_FF = 40.0   # switch junctions and wiring on each summing node
OUTPUT_PARASITIC_FF = 140.0   # the OTA's own drains (106 fF at tt, outputs driven, earlier sizing) and wiring

# CMFB CAPACITORS, in units of the x2 capacitor
CMFB_SENSE_UNITS = 2
CMFB_SWITCHED_UNITS = 4

# OTHER BUDGETS
OFFSET_MAX_V = 5e-3       # input offset; at beta near 0.2 it moves a state by 25 mV of its 0.5 V
CMFB_SETTLE_S = 300e-9    # from PD release, leaving 200 ns of the bias block's 500 ns start
CURRENT_BUDGET_A = {"x1": 300e-6, "x2": 200e-6}


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Stage:
    name: str
    unit_ff: float
    ci_ff: float
    summing_ff: float       # every branch capacitor switched onto the summing node, one side
    sampling_ff: float      # every branch capacitor that samples this stage's output, one side
    state_peak_fs: float    # differential peak of the state, full-scale units


def read_modulator(path=MODULATOR):
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    for key in ("stage", "scaling", "branch", "loop"):
        if key not in data:
            raise SizingError(f"{path}: no [{key}] section")
    return data


def loop_from(data):
    """The branch list of the file as a model Loop, so the model studies read the committed sizes."""
    branches = tuple(Branch(b["name"], b["source"], b["destination"], int(b["sign"]), int(b["units"]))
                     for b in data["branch"])
    reference = {name: int(stage["reference_units"]) for name, stage in data["stage"].items()}
    return Loop(branches, reference).check()


def stages(data):
    result = {}
    for name in ("x1", "x2"):
        stage = data["stage"].get(name)
        if stage is None:
            raise SizingError(f"no [stage.{name}]")
        unit = float(stage["unit_ff"])
        summing = sum(b["capacitance_ff"] for b in data["branch"] if b["destination"] == f"{name}_I")
        sampling = sum(b["capacitance_ff"] for b in data["branch"] if b["source"] == f"{name}_I")
        if summing <= 0 or sampling <= 0:
            raise SizingError(f"stage {name}: no branch into or out of it")
        peak = float(data["scaling"][f"{name}_peak_fs"])
        result[name] = Stage(name, unit, stage["reference_units"] * unit, summing, sampling, peak)
    return result


# STATE STEPS
def state_steps(loop, wanted_dbfs, n=2048, phases=4):
    """Largest change of each state in one clock, differential, in full-scale units.

    The record holds the wanted tone at MSA - 3 dB and the 0 dBFS interferer, as the state scaling does.
    """
    steps = np.zeros(2)
    for step in range(phases):
        u = tones(n, SETTLE, (spectrum.interferer_tone_bin(n), level(wanted_dbfs), 0.9 * step),
                  (spectrum.interferer_bin(n), 1.0, 0.4 * step))
        _, _, states = simulate(loop, u)
        change = np.abs(np.diff(states[SETTLE:], axis=0))
        steps = np.maximum(steps, [change[:, 0:2].max(), change[:, 2:4].max()])
    return {"x1": float(steps[0]), "x2": float(steps[1])}


# STATIC GAIN
def gain_values(loop, gains, betas):
    """Branch values of the loop with finite OTA gain in each stage.

    Charge conservation on the summing node gives each branch the factor 1/(1 + 1/(beta A)),
    and the retained charge of the integrating capacitor loses (sum Cs/CI)/A per clock.
    """
    values = {b.label: loop.value(b) for b in loop.branches}
    for branch in loop.branches:
        stage = branch.destination.split("_")[0]
        gain = gains.get(stage)
        if gain is None or math.isinf(gain):
            continue
        values[branch.label] *= 1 / (1 + 1 / (betas[stage] * gain))
    for stage, gain in gains.items():
        if math.isinf(gain):
            continue
        ratio = sum(b.units for b in loop.branches if b.destination == f"{stage}_I") / loop.reference[stage]
        leak = ratio / gain / (1 + 1 / (betas[stage] * gain))
        for branch in loop.branches:
            if branch.source == branch.destination and branch.destination.startswith(stage):
                values[branch.label] -= leak
    return values


def minimum_gain(loop, betas, alone_db=REJECTION_ALONE_DB, both_db=REJECTION_BOTH_DB):
    """Smallest OTA gain (V/V, on a 1/8-octave grid) meeting both rejection conditions."""
    gain = 10.0
    while gain < 1e6:
        alone = min(rejection_db(loop, gain_values(loop, {stage: gain}, betas)) for stage in ("x1", "x2"))
        both = rejection_db(loop, gain_values(loop, {"x1": gain, "x2": gain}, betas))
        if alone >= alone_db and both >= both_db:
            return gain
        gain *= 2 ** 0.125
    raise SizingError("no OTA gain below 120 dB meets the rejection budget")


# SETTLING
def settling_time(step_v, slew_v_per_s, tau_s, error=SETTLING_ERROR):
    """Time to settle a step to the error: slewing, then single-pole settling.

    The OTA slews until the remaining step equals slew x tau, where the linear response
    would take over at the same rate.
    """
    if step_v <= 0 or slew_v_per_s <= 0 or tau_s <= 0:
        raise SizingError("step, slew rate and time constant must be positive")
    linear = slew_v_per_s * tau_s
    if step_v <= linear:
        return tau_s * math.log(1 / error)
    return (step_v - linear) / slew_v_per_s + tau_s * math.log(linear / (error * step_v))


def phase_loads(stage, input_ff, cmfb_ff):
    """Feedback factor and effective load (fF, one side) of each phase.

    sample: the stage holds while the next branches sample its output.
    integrate: every branch of the stage dumps its charge into the integrating capacitor.
    """
    sense, switched = cmfb_ff
    ci = stage.ci_ff
    hold = ci + SUMMING_PARASITIC_FF + input_ff
    beta_sample = ci / hold
    load_sample = stage.sampling_ff + sense + switched + OUTPUT_PARASITIC_FF + ci * (1 - beta_sample)
    total = ci + stage.summing_ff + SUMMING_PARASITIC_FF + input_ff
    beta_integrate = ci / total
    load_integrate = sense + OUTPUT_PARASITIC_FF + ci * (1 - beta_integrate)
    return {"sample": (beta_sample, load_sample), "integrate": (beta_integrate, load_integrate)}


def required_gm(step_v, load_f, beta, slew_current_a, window_s=WINDOW_S, error=SETTLING_ERROR):
    """Smallest transconductance that settles the step within the window (bisection on gm)."""
    slew = slew_current_a / load_f
    if step_v / slew >= window_s:
        raise SizingError(f"slewing {step_v:.3f} V at {slew * 1e-6:.0f} V/us alone takes the window")
    low, high = 1e-6, 1.0
    if settling_time(step_v, slew, load_f / (beta * high), error) > window_s:
        raise SizingError("no transconductance settles within the window")
    for _ in range(100):
        middle = math.sqrt(low * high)
        if settling_time(step_v, slew, load_f / (beta * middle), error) <= window_s:
            high = middle
        else:
            low = middle
    return high


# NOISE
def noise_budget_v2(stage, temp_c):
    """Differential state noise per clock allowed for the OTA (V^2): the stage's switch kT/C."""
    kt = K_BOLTZMANN * (temp_c + 273.15)
    return 4 * kt * stage.summing_ff * 1e-15 / (stage.ci_ff * 1e-15) ** 2 * design.OTA_EXCESS


def ota_noise_v2(excess, beta, load_f, temp_c):
    """Differential output noise of the OTA in the integrate phase, sampled (V^2).

    Input noise density 8 kT excess / gm (both halves) over the closed-loop noise bandwidth
    beta gm / (4 CL) and a gain of 1/beta: gm cancels, leaving 2 kT excess / (beta CL).
    """
    kt = K_BOLTZMANN * (temp_c + 273.15)
    return 2 * kt * excess / (beta * load_f)
