import tomllib
from fractions import Fraction
from pathlib import Path

from model.loop import synthesize

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "modulator2.limits.toml"

FS = 32e6
IF_HZ = 12e6
INTERFERER_HZ = 28e6

# LOOP
# p = (17/24)(-1 + j) puts the double NTF zero exactly on the IF angle at radius 1.0017, and
# F = 17/12 puts the double STF zero on 7fN/4 at radius 0.9983. A pole slightly outside the
# unit circle also leaves room for the leakage of a finite-gain OTA, which pulls it inward.
POLE_R = Fraction(17, 24)
K = 2 * POLE_R
F = Fraction(17, 12)

# state scaling: both states stay within 0.5 V differential peak at 1.08 V (full scale 0.54 V)
# with the wanted tone at MSA - 3 dB and a 0 dBFS interferer at 7fN/4
SCALE1 = Fraction(17, 4)
SCALE2 = Fraction(17, 2)
CI_UNITS = 24
STATE_LIMIT_V = 0.5

# NOISE BUDGET
NOISE_TARGET_DBFS = -63.0
NOISE_CORNER = "slow_hot"
OTA_EXCESS = 1.0  # OTA noise as a multiple of the switches' kT/C in the same stage
COMPARATOR_INPUT_FF = 48.5  # comparator input and adder wiring, on each adder output


def loop():
    return synthesize(POLE_R, F, SCALE1, SCALE2, CI_UNITS, CI_UNITS)


def corners(path=LIMITS):
    """Locked corners: name -> (temperature in C, supply in V, full scale in V)."""
    with open(path, "rb") as handle:
        limits = tomllib.load(handle)
    table = {}
    for corner in limits.get("corner", []):
        table[corner["name"]] = (float(corner["temp"]), float(corner["vdd"]),
                                 float(corner["params"]["full_scale"]))
    if not table:
        raise ValueError(f"{path}: no [[corner]] entries")
    return table
