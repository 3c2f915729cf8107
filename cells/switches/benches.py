"""Write benches/switches_im3.sp and benches/switches_delay.sp, and cells/switches/rows.toml.

    python3 cells/switches/benches.py [--check]
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from ancil import generate  # noqa: E402

TEMPLATE = ROOT / "benches" / "switches" / "sampling.sp.in"
MODULATOR = ROOT / "sizes" / "modulator2.toml"
OTA = ROOT / "sizes" / "ota.toml"
ROWS = ROOT / "cells" / "switches" / "rows.toml"
GENERATOR = "cells/switches/benches.py"
POST = "python3 benches/switches/post.py"

INPUT_BRANCHES = ("bf1", "bk1", "bf2", "bk2", "bf2x", "bk2x", "b3")
REFERENCES = {"b1": "bf1", "b2": "bf2", "b3": "b3"}   # ideal input connection, for R C
PATHS = ("I", "Q")
SIDES = ("P", "N")
OUTPUT_ORDER = ("BF1", "BK1", "BF2", "BK2", "BF2X", "BK2X", "B3")

# TIMING, ns
PERIOD = 31.25
EDGE = 0.1
CK_DELAY = 0.3
CK_HIGH = 14.7
CKE_HIGH = 14.2            # top plates open 0.5 ns before the input switches
P2_DELAY = 15.8
P2_HIGH = 14.8
STEP_PS = 20
DROP = 2
RECORD = 32

BENCHES = {
    "im3": {"title": "switches_im3: third-order product of the 0 dBFS complex interferer at 28 MHz, sampled at 32 MHz",
            "level": 1.0},
    "delay": {"title": "switches_delay: sampling delay and R C of every input branch, -20 dBFS complex tone at 28 MHz",
              "level": 0.1},
}


class BenchError(ValueError):
    pass


def load(path):
    return generate.read_toml(path, BenchError)


def sample_instant():
    """Top-plate opening (CKE at half swing) within a period, ns."""
    return CK_DELAY + EDGE + CKE_HIGH + EDGE / 2


def branches(modulator, ota):
    """Input branches of both paths with their top-plate switches from sizes/ota.toml."""
    table = []
    for entry in modulator.get("branch", []):
        if entry["name"] not in INPUT_BRANCHES:
            continue
        try:
            top = ota["switch"][entry["name"]]["top_nmos_w"]
            fingers = ota["switch"][entry["name"]]["top_nmos_fingers"]
        except KeyError:
            raise BenchError(f"{OTA.name}: no top-plate switch for {entry['name']}") from None
        table.append({"name": entry["name"], "path": entry["label"][-1], "source": entry["source"][-1],
                      "sign": int(entry["sign"]), "c_ff": float(entry["capacitance_ff"]), "top_w": float(top),
                      "top_fingers": int(fingers)})
    if len(table) != 2 * len(INPUT_BRANCHES):
        raise BenchError(f"{MODULATOR.name}: found {len(table)} input branches, expected {2 * len(INPUT_BRANCHES)}")
    return table


def branch_lines(tag, bottom, c_ff, top_w, top_fingers):
    """Capacitor, top-plate switch, transfer switches and accumulator of one differential branch."""
    lines = [f"* {tag}"]
    for side in SIDES:
        top = f"T_{tag}{side}"
        lines += [f"C_{tag}{side} {bottom[side]} {top} {c_ff:.2f}f",
                  f"XMT_{tag}{side} {top} CKE CMI VSS sg13_lv_nmos w={top_w:g}u l=0.13u ng={top_fingers}",
                  f"SB_{tag}{side} {bottom[side]} VCM P2 0 idealsw",
                  f"ST_{tag}{side} {top} VG_{tag}{side} P2 0 idealsw",
                  f"VM_{tag}{side} VG_{tag}{side} CMI 0"]
    accumulator = f"Q_{tag}"
    lines += [f"FP_{tag} 0 {accumulator} VM_{tag}P 1",
              f"FN_{tag} {accumulator} 0 VM_{tag}N 1",
              f"CQ_{tag} {accumulator} 0 1p",
              f"RQ_{tag} {accumulator} 0 1e12"]
    return lines, accumulator.lower()


def netlist(modulator, ota):
    lines, vectors = [], []
    table = branches(modulator, ota)
    for branch in table:
        tag = f"{branch['name']}_{branch['path']}".upper()
        bottom = {}
        for side in SIDES:
            source_side = side if branch["sign"] > 0 else ("N" if side == "P" else "P")
            bottom[side] = f"{branch['source']}_{branch['name'].upper()}{source_side}"
        block, vector = branch_lines(tag, bottom, branch["c_ff"], branch["top_w"], branch["top_fingers"])
        lines += block
        vectors.append(f"v({vector})")

    # reference branches on u_I: same capacitor and top-plate switch, ideal input connection
    sizes = {b["name"]: b for b in table if b["path"] == "I"}
    for group, name in REFERENCES.items():
        tag = f"REF_{group}".upper()
        bottom = {side: f"RB_{group.upper()}{side}" for side in SIDES}
        block, vector = branch_lines(tag, bottom, sizes[name]["c_ff"], sizes[name]["top_w"], sizes[name]["top_fingers"])
        block += [f"SR_{tag}{side} {bottom[side]} IN{side}_I CK 0 idealsw" for side in SIDES]
        lines += block
        vectors.append(f"v({vector})")
    return "\n".join(lines), vectors


def outputs(path):
    return " ".join(f"{path}_{net}{side}" for net in OUTPUT_ORDER for side in SIDES)


def render(bench, modulator=None, ota=None):
    modulator = load(MODULATOR) if modulator is None else modulator
    ota = load(OTA) if ota is None else ota
    body, vectors = netlist(modulator, ota)
    try:
        summing = ota["bias"]["input_cm_fraction"]
        interferer = modulator["loop"]["interferer_hz"]
    except KeyError as error:
        raise BenchError(f"sizes lack {error}") from None
    values = {
        **BENCHES[bench], "interferer_hz": f"{interferer:g}", "summing_cm": f"{summing:g}",
        "period": f"{PERIOD:g}", "edge": f"{EDGE:g}", "ck_delay": f"{CK_DELAY:g}", "ck_high": f"{CK_HIGH:g}",
        "cke_high": f"{CKE_HIGH:g}", "p2_delay": f"{P2_DELAY:g}", "p2_high": f"{P2_HIGH:g}",
        "stop": f"{(DROP + RECORD + 1) * PERIOD:g}", "step": f"{STEP_PS:g}",
        "outputs_i": outputs("I"), "outputs_q": outputs("Q"),
        "branches": body, "vectors": " ".join(vectors),
    }
    return generate.substitute(TEMPLATE, values)


def rows():
    lines = [f"# Generated by {GENERATOR}; rows of the input sampling switches for signoff/cells.toml.",
             "",
             "[[bench]]",
             'name = "switches_im3"',
             'deck = "benches/switches_im3.sp"',
             f'post = "{POST} im3"',
             "",
             "[[bench]]",
             'name = "switches_delay"',
             'deck = "benches/switches_delay.sp"',
             f'post = "{POST} delay"',
             "",
             "[[spec]]",
             'name = "switches_im3"',
             'figure = "switches_im3.im3_at_if_dbc"',
             "min = 60",
             'unit = "dB"',
             'cell = "insw"',
             'about = "third-order product of the 0 dBFS complex interferer at 28 MHz, aliased onto the IF, '
             'below the interferer (shared/architecture.md, Matching and timing at the STF notch)"',
             ""]
    for path in ("i", "q"):
        lines += ["[[spec]]",
                  f'name = "switches_skew_{path}"',
                  f'figure = "switches_delay.skew_{path}_ps"',
                  "max = 20",
                  'unit = "ps"',
                  'cell = "insw"',
                  f'about = "|D1 - 2D2 + D3| of the {path.upper()} path\'s input branches: input switch, top-plate switch '
                  '(sizes/ota.toml) and capacitor; the early-phase routing is the block\'s '
                  '(shared/architecture.md, Matching and timing at the STF notch)"',
                  ""]
    return "\n".join(lines)


def generated():
    files = {ROOT / "benches" / f"switches_{bench}.sp": render(bench) for bench in BENCHES}
    files[ROWS] = rows()
    return files


def main(argv):
    return generate.generator_main(argv, generated, ROOT, f"python3 {GENERATOR}")


if __name__ == "__main__":
    generate.run(main, BenchError, "benches")
