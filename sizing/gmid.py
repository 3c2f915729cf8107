import argparse
import hashlib
import json
import math
import os
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = "signoff/cells.limits.toml"
BUILD = ROOT / "build" / "sizing" / "gmid"
GENERATOR = "sizing/gmid.py"
FORMAT = 2      # raise when a deck or a column changes, so older cache files are not read

KINDS = ("nmos", "pmos")
LIBRARIES = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"}
L_MIN_UM = 0.13
W_MIN_UM = 0.15     # per finger
VGS_START = 0.1
VGS_STEP = 0.01     # fine enough for a central difference in weak inversion
MIN_ROWS = 40
DELTA_V = 1e-3      # across a switch
TIMEOUT_S = 300

COLUMNS = ("vgs", "id_w", "gm_id", "gds_id", "gm_gds", "cgg_w", "cgd_w", "vdsat", "vth", "ft")
LOG_COLUMNS = ("id_w", "ft")
OPVARS = ("ids", "gm", "gds", "cgg", "cgd", "cgsol", "cgdol", "vdss", "vth")


class SimulationError(RuntimeError):
    pass


class CacheError(RuntimeError):
    pass


# CORNERS
@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    full_scale: float
    kit: str


def corners(path=LIMITS):
    """Locked corners by name. A relative path is taken from the repository root."""
    path = Path(path)
    if not path.is_absolute():
        path = ROOT / path
    try:
        with open(path, "rb") as handle:
            limits = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"{path}: {error}") from error
    kit = limits.get("kit")
    if not isinstance(kit, str) or not kit:
        raise ValueError(f"{path}: no kit name")
    table = {}
    for entry in limits.get("corner", []):
        try:
            corner = Corner(str(entry["name"]), str(entry["process"]), float(entry["vdd"]),
                            float(entry["temp"]), float(entry["params"]["full_scale"]), kit)
        except (KeyError, TypeError, ValueError) as error:
            raise ValueError(f"{path}: corner {entry.get('name', '?')} lacks or garbles {error}") from error
        if corner.process not in LIBRARIES:
            raise ValueError(f"{path}: corner {corner.name} has unknown process {corner.process!r}")
        table[corner.name] = corner
    if not table:
        raise ValueError(f"{path}: no [[corner]] entries")
    return table


def named_corner(name, limits=LIMITS):
    if isinstance(name, Corner):
        return name
    table = corners(limits)
    if name not in table:
        raise ValueError(f"unknown corner {name!r}, the limits file has {', '.join(table)}")
    return table[name]


# KIT
def kit_files(kit):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    tech = Path(root) / kit / "libs.tech" / "ngspice"
    models = tech / "models" / "cornerMOSlv.lib"
    osdi = tech / "osdi" / "psp103.osdi"
    for path in (models, osdi):
        if not path.is_file():
            raise SimulationError(f"{path}: not found in kit {kit}")
    return models, osdi


@lru_cache(maxsize=None)
def fingerprint(models, osdi):
    """Hash of the model files, so a changed kit never reads an old cache."""
    digest = hashlib.sha256()
    files = [models, osdi] + sorted(models.parent.glob("sg13g2_moslv*.lib"))
    for path in files:
        digest.update(path.name.encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()[:16]


# NGSPICE
LOG_FAILURES = ("error", "fatal", "no such vector", "aborted")


def check_log(text, deck, returncode=0):
    for line in text.splitlines():
        if any(word in line.lower() for word in LOG_FAILURES):
            raise SimulationError(f"{deck}: {line.strip()}")
    if returncode != 0:
        last = [line.strip() for line in text.splitlines() if line.strip()]
        raise SimulationError(f"{deck}: ngspice exit code {returncode}: {last[-1] if last else 'no output'}")


def parse_wrdata(text, names, rows, source):
    """Scale and columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise SimulationError(f"{source}: empty output")
    header = lines[0].split()
    if header[1:] != list(names):
        raise SimulationError(f"{source}: line 1: header {lines[0].strip()!r} does not name {' '.join(names)}")
    values = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise SimulationError(f"{source}: line {number}: not a number in {line.strip()!r}") from None
        if len(row) != len(names) + 1 or not all(math.isfinite(value) for value in row):
            raise SimulationError(f"{source}: line {number}: expected {len(names) + 1} finite numbers in {line.strip()!r}")
        values.append(row)
    if len(values) != rows:
        raise SimulationError(f"{source}: {len(values)} rows where {rows} were asked for")
    array = np.array(values, dtype=float).reshape(rows, len(names) + 1)
    return array[:, 0], {name: array[:, index + 1] for index, name in enumerate(names)}


def run_deck(folder, text, output, names, rows, osdi):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SimulationError("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {osdi}\n")
    deck = folder / "deck.sp"
    deck.write_text(text)
    result_file = folder / output
    result_file.unlink(missing_ok=True)
    try:
        result = subprocess.run([ngspice, "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck}: ngspice did not finish within {TIMEOUT_S} s") from None
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    check_log(log, deck, result.returncode)
    if not result_file.is_file():
        raise SimulationError(f"{deck}: ngspice wrote no {output}")
    return parse_wrdata(result_file.read_text(), names, rows, f"{deck} ({output})")


def wrdata_block(output, vectors):
    return ["set wr_vecnames", "set wr_singlescale", "option numdgt=12",
            f"wrdata {output} {' '.join(vectors)}"]


# CACHE
def cache_name(prefix, key):
    text = json.dumps(key, sort_keys=True)
    return f"{prefix}_{hashlib.sha256(text.encode()).hexdigest()[:16]}"


def write_csv(path, title, key, columns):
    names = list(columns)
    lines = [f"# {title} written by {GENERATOR}", "# key " + json.dumps(key, sort_keys=True), ",".join(names)]
    for row in zip(*(columns[name] for name in names)):
        lines.append(",".join(repr(float(value)) for value in row))
    partial = path.with_suffix(".partial")
    partial.write_text("\n".join(lines) + "\n")
    os.replace(partial, path)


def read_csv(path, key, names, rows):
    """A cache file that cannot be read is an error, so a broken cache is seen and must be deleted."""
    def fail(reason):
        raise CacheError(f"{path}: {reason}, delete the file to run again")

    lines = path.read_text().splitlines()
    if len(lines) < 3 or not lines[0].startswith("# ") or GENERATOR not in lines[0]:
        fail("not a cache file of this generator")
    if lines[1] != "# key " + json.dumps(key, sort_keys=True):
        fail("written for other arguments")
    if lines[2].split(",") != list(names):
        fail(f"header {lines[2]!r} is not {','.join(names)}")
    values = []
    for number, line in enumerate(lines[3:], start=4):
        fields = line.split(",")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            fail(f"line {number}: not a number in {line!r}")
        if len(row) != len(names) or not all(math.isfinite(value) for value in row):
            fail(f"line {number}: expected {len(names)} finite numbers in {line!r}")
        values.append(row)
    if len(values) != rows:
        fail(f"{len(values)} rows where {rows} were written")
    array = np.array(values, dtype=float).reshape(rows, len(names))
    return {name: array[:, index] for index, name in enumerate(names)}


def cached(folder, prefix, title, key, names, rows, compute):
    folder = Path(folder) if folder is not None else BUILD
    name = cache_name(prefix, key)
    path = folder / f"{name}.csv"
    if path.exists():
        return read_csv(path, key, names, rows)
    columns = compute(folder / name)
    folder.mkdir(parents=True, exist_ok=True)
    write_csv(path, title, key, columns)
    return columns


# CHECKS
def check_device(kind, l_um, w_um, fingers):
    if kind not in KINDS:
        raise ValueError(f"unknown device kind {kind!r}, use nmos or pmos")
    if not (isinstance(fingers, int) and fingers >= 1):
        raise ValueError(f"fingers must be a whole number of at least 1, not {fingers!r}")
    if not (math.isfinite(l_um) and l_um >= L_MIN_UM - 1e-9):
        raise ValueError(f"l = {l_um} um is below the kit's minimum of {L_MIN_UM} um")
    if not (math.isfinite(w_um) and w_um / fingers >= W_MIN_UM - 1e-9):
        raise ValueError(f"w = {w_um} um over {fingers} fingers is below {W_MIN_UM} um a finger")


def instance(name, drain, gate, source, bulk, kind, w_um, l_um, fingers):
    return f"{name} {drain} {gate} {source} {bulk} sg13_lv_{kind} w={w_um:.6g}u l={l_um:.6g}u ng={fingers}"


def number(value):
    return float(f"{float(value):.9g}")


# GM/ID TABLE
class Table:
    def __init__(self, columns, kind, l_um, corner, vds, vsb, w_um, fingers):
        self.columns = {name: np.asarray(columns[name], dtype=float) for name in COLUMNS}
        self.kind, self.l_um, self.corner = kind, l_um, corner
        self.vds, self.vsb, self.w_um, self.fingers = vds, vsb, w_um, fingers

    def __getitem__(self, name):
        return self.columns[name]

    def __len__(self):
        return len(self.columns["vgs"])

    def at(self, *, gm_id=None, vgs=None):
        """Every column at one gm/ID (on the branch above the weak-inversion peak) or one |Vgs|."""
        if (gm_id is None) == (vgs is None):
            raise ValueError("give exactly one of gm_id and vgs")
        if gm_id is not None:
            vgs = self.vgs_at(gm_id)
        grid = self.columns["vgs"]
        if not grid[0] <= vgs <= grid[-1]:
            raise ValueError(f"vgs = {vgs} V lies outside the swept {grid[0]:.3f} to {grid[-1]:.3f} V")
        point = {}
        for name, values in self.columns.items():
            if name in LOG_COLUMNS:
                point[name] = float(np.exp(np.interp(vgs, grid, np.log(values))))
            else:
                point[name] = float(np.interp(vgs, grid, values))
        return point

    def vgs_at(self, gm_id):
        ratio, grid = self.columns["gm_id"], self.columns["vgs"]
        peak = int(np.argmax(ratio))
        end = peak + 1
        while end < len(ratio) and ratio[end] < ratio[end - 1]:
            end += 1
        falling, vgs = ratio[peak:end][::-1], grid[peak:end][::-1]
        if not falling[0] <= gm_id <= falling[-1]:
            raise ValueError(f"gm/ID = {gm_id} /V lies outside {falling[0]:.2f} to {falling[-1]:.2f} /V, "
                             "the falling part of the sweep")
        return float(np.interp(gm_id, falling, vgs))

    def format(self):
        lines = [f"{self.kind} w={self.w_um:g}u l={self.l_um:g}u ng={self.fingers} corner {self.corner.name} "
                 f"({self.corner.process}, {self.corner.temp:g} C) |vds| = {self.vds:g} V |vsb| = {self.vsb:g} V",
                 "  vgs V   id_w uA/um  gm_id /V  gds_id /V  gm_gds  cgg_w fF/um  cgd_w fF/um  vdsat V   vth V   ft GHz"]
        for index in range(len(self)):
            row = {name: values[index] for name, values in self.columns.items()}
            lines.append(row_text(row))
        return "\n".join(lines)


def row_text(row):
    return (f"{row['vgs']:7.3f} {row['id_w'] * 1e6:11.4g} {row['gm_id']:9.3f} {row['gds_id']:10.4f} "
            f"{row['gm_gds']:7.1f} {row['cgg_w'] * 1e15:12.4f} {row['cgd_w'] * 1e15:12.4f} "
            f"{row['vdsat']:8.4f} {row['vth']:7.4f} {row['ft'] * 1e-9:8.3f}")


def sweep(kind, l_um, corner, vds=None, vsb=0.0, w_um=10.0, fingers=1, limits=LIMITS, folder=None):
    """gm/ID table over |Vgs| from 0.1 V to the corner's supply, every column a magnitude."""
    corner = named_corner(corner, limits)
    check_device(kind, l_um, w_um, fingers)
    vds = corner.vdd / 2 if vds is None else vds
    if not (math.isfinite(vds) and 0 < vds <= corner.vdd + 1e-9):
        raise ValueError(f"|vds| = {vds} V is outside 0 to {corner.vdd} V")
    if not (math.isfinite(vsb) and 0 <= vsb <= corner.vdd + 1e-9):
        raise ValueError(f"|vsb| = {vsb} V is outside 0 to {corner.vdd} V")
    models, osdi = kit_files(corner.kit)
    rows = int(math.floor((corner.vdd - VGS_START) / VGS_STEP + 1e-6)) + 1
    if rows < MIN_ROWS:
        raise ValueError(f"a supply of {corner.vdd} V gives {rows} points, fewer than {MIN_ROWS}")
    stop = VGS_START + (rows - 1) * VGS_STEP

    key = {"what": "sweep", "format": FORMAT, "kind": kind, "l_um": number(l_um), "w_um": number(w_um),
           "fingers": fingers, "vds": number(vds), "vsb": number(vsb), "corner": corner.name,
           "process": corner.process, "vdd": number(corner.vdd), "temp": number(corner.temp),
           "kit": corner.kit, "models": fingerprint(models, osdi), "start": VGS_START, "step": VGS_STEP,
           "rows": rows}

    def compute(run_folder):
        sign = 1 if kind == "nmos" else -1
        inner = f"n.xm.nsg13_lv_{kind}"
        vectors = [f"@{inner}[{name}]" for name in OPVARS]
        deck = [
            f"gm/ID sweep written by {GENERATOR}",
            f".lib {models} {LIBRARIES[corner.process]}",
            f".temp {corner.temp:g}",
            f"vd d 0 {sign * vds:.9g}",
            f"vg g 0 {sign * VGS_START:.9g}",
            f"vb b 0 {-sign * vsb:.9g}",
            instance("XM", "d", "g", "0", "b", kind, w_um, l_um, fingers),
            ".control",
            "save " + " ".join(vectors),
            f"dc vg {sign * VGS_START:.9g} {sign * stop:.9g} {sign * VGS_STEP:.9g}",
            *wrdata_block("sweep.txt", vectors),
            ".endc",
            ".end",
        ]
        scale, raw = run_deck(run_folder, "\n".join(deck) + "\n", "sweep.txt", vectors, rows, osdi)
        raw = {name: raw[vector] for name, vector in zip(OPVARS, vectors)}
        grid = VGS_START + VGS_STEP * np.arange(rows)
        if np.max(np.abs(np.abs(scale) - grid)) > 1e-6:
            raise SimulationError(f"{run_folder / 'deck.sp'}: the swept gate voltages are not the asked grid")
        return derive(raw, np.abs(scale), w_um, run_folder / "deck.sp")

    columns = cached(folder, f"{kind}_l{l_um:g}_{corner.name}", "gm/ID sweep", key, COLUMNS, rows, compute)
    return Table(columns, kind, l_um, corner, vds, vsb, w_um, fingers)


def derive(raw, vgs, w_um, deck):
    """Table columns from the operating-point vectors of one sweep."""
    ids, gm, gds = np.abs(raw["ids"]), np.abs(raw["gm"]), np.abs(raw["gds"])

    # PSP's cgg is the intrinsic part only, so the overlaps are added to give the gate's whole load
    cgg = raw["cgg"] + raw["cgsol"] + raw["cgdol"]
    cgd = raw["cgd"] + raw["cgdol"]
    for name, values in (("ids", ids), ("gm", gm), ("gds", gds), ("cgg", cgg)):
        if not np.all(values > 0):
            raise SimulationError(f"{deck}: {name} is not positive at every point")
    return {
        "vgs": vgs,
        "id_w": ids / w_um,
        "gm_id": gm / ids,
        "gds_id": gds / ids,
        "gm_gds": gm / gds,
        "cgg_w": cgg / w_um,
        "cgd_w": cgd / w_um,
        "vdsat": np.abs(raw["vdss"]),
        "vth": np.abs(raw["vth"]),
        "ft": gm / (2 * math.pi * cgg),
    }


# SWITCHES
def switch_op(devices, l_um, corner, v_node, vdd=None, fingers=1, limits=LIMITS, folder=None):
    """On-resistance in ohm of switches with the gate at the rail, source and drain both at v_node.

    devices is a sequence of (kind, w_um). Every device and node gets three instances, with
    +DELTA_V/2, -DELTA_V/2 and nothing across them. ron is the central difference of the
    first two, so leakage into the drain cancels, and ron_gds is 1/gds of the third. Both
    have the shape (devices, nodes).
    """
    corner = named_corner(corner, limits)
    devices = tuple((kind, float(w_um)) for kind, w_um in devices)
    if not devices:
        raise ValueError("no switch devices")
    for kind, w_um in devices:
        check_device(kind, l_um, w_um, fingers)
    vdd = corner.vdd if vdd is None else float(vdd)
    if not (math.isfinite(vdd) and 0 < vdd <= 2.0):
        raise ValueError(f"gate drive {vdd} V is outside 0 to 2 V")
    nodes = np.atleast_1d(np.asarray(v_node, dtype=float))
    if nodes.ndim != 1 or not len(nodes) or not np.all(np.isfinite(nodes)):
        raise ValueError(f"v_node must be a number or a flat list of numbers, not {v_node!r}")
    if np.any(nodes < -1e-9) or np.any(nodes > vdd + 1e-9):
        raise ValueError(f"v_node must lie between 0 and {vdd} V")
    models, osdi = kit_files(corner.kit)

    key = {"what": "switch", "format": FORMAT, "devices": [[kind, number(w)] for kind, w in devices],
           "l_um": number(l_um), "fingers": fingers, "vdd": number(vdd), "v_node": [number(v) for v in nodes],
           "corner": corner.name, "process": corner.process, "temp": number(corner.temp), "kit": corner.kit,
           "models": fingerprint(models, osdi), "delta_v": DELTA_V}
    names = ["v_node"] + [f"{what}_{index}" for index in range(len(devices)) for what in ("ron", "ron_gds")]

    def compute(run_folder):
        deck = [f"switch on-resistance written by {GENERATOR}",
                f".lib {models} {LIBRARIES[corner.process]}",
                f".temp {corner.temp:g}",
                f"vhigh high 0 {vdd:.9g}"]
        vectors = []
        for node, value in enumerate(nodes):
            deck.append(f"vn{node} n{node} 0 {value:.9g}")
            for index, (kind, w_um) in enumerate(devices):
                gate, bulk = ("high", "0") if kind == "nmos" else ("0", "high")
                for step, across in (("p", DELTA_V / 2), ("m", -DELTA_V / 2), ("z", 0.0)):
                    name = f"{index}_{node}{step}"
                    deck.append(f"vx{name} d{name} n{node} {across:.9g}")
                    deck.append(instance(f"XM{name}", f"d{name}", gate, f"n{node}", bulk, kind, w_um, l_um, fingers))
                vectors += [f"i(vx{index}_{node}p)", f"i(vx{index}_{node}m)", f"@n.xm{index}_{node}z.nsg13_lv_{kind}[gds]"]
        deck += [".control", "op", *wrdata_block("switch.txt", vectors), ".endc", ".end"]
        _, raw = run_deck(run_folder, "\n".join(deck) + "\n", "switch.txt", vectors, 1, osdi)

        columns = {"v_node": nodes}
        for index, (kind, _) in enumerate(devices):
            ron, ron_gds = [], []
            for node in range(len(nodes)):
                current = raw[f"i(vx{index}_{node}p)"][0] - raw[f"i(vx{index}_{node}m)"][0]
                gds = raw[f"@n.xm{index}_{node}z.nsg13_lv_{kind}[gds]"][0]
                if not (abs(current) > 0 and abs(gds) > 0):
                    raise SimulationError(f"{run_folder / 'deck.sp'}: device {index} at node {node} carries no current")
                ron.append(DELTA_V / abs(current))
                ron_gds.append(1 / abs(gds))
            columns[f"ron_{index}"] = np.array(ron)
            columns[f"ron_gds_{index}"] = np.array(ron_gds)
        return columns

    columns = cached(folder, f"switch_l{l_um:g}_{corner.name}", "switch on-resistance", key, names, len(nodes), compute)
    return {"v_node": columns["v_node"],
            "ron": np.array([columns[f"ron_{index}"] for index in range(len(devices))]),
            "ron_gds": np.array([columns[f"ron_gds_{index}"] for index in range(len(devices))])}


def shaped(values, v_node):
    return float(values[0]) if np.ndim(v_node) == 0 else values


def switch_ron(kind, w_um, l_um, corner, v_node, vdd=None, fingers=1, limits=LIMITS, folder=None):
    """On-resistance of one nmos (gate at vdd) or pmos (gate at 0) switch, ohm."""
    result = switch_op([(kind, w_um)], l_um, corner, v_node, vdd, fingers, limits, folder)
    return shaped(result["ron"][0], v_node)


def tg_ron(w_n, w_p, l, corner, v_node, vdd=None, fingers=1, limits=LIMITS, folder=None):
    """On-resistance of a transmission gate, the parallel of its nmos and pmos, ohm."""
    result = switch_op([("nmos", w_n), ("pmos", w_p)], l, corner, v_node, vdd, fingers, limits, folder)
    nmos, pmos = result["ron"]
    return shaped(nmos * pmos / (nmos + pmos), v_node)


# COMMAND LINE
def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if argv and argv[0] in ("ron", "tg"):
            return main_switch(argv)
        return main_sweep(argv)
    except (ValueError, SimulationError, CacheError) as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1


def main_sweep(argv):
    parser = argparse.ArgumentParser(prog="python3 -m sizing.gmid", description="gm/ID table from the kit's models")
    parser.add_argument("kind", choices=KINDS)
    parser.add_argument("l_um", type=float)
    parser.add_argument("corner")
    parser.add_argument("--vds", type=float, help="|vds| in V, half the supply by default")
    parser.add_argument("--vsb", type=float, default=0.0)
    parser.add_argument("--w", type=float, default=10.0, help="width in um")
    parser.add_argument("--fingers", type=int, default=1)
    parser.add_argument("--gm-id", type=float, nargs="+", help="print only these gm/ID points")
    args = parser.parse_args(argv)
    table = sweep(args.kind, args.l_um, args.corner, vds=args.vds, vsb=args.vsb, w_um=args.w, fingers=args.fingers)
    if args.gm_id:
        print(table.format().splitlines()[0])
        print(table.format().splitlines()[1])
        for value in args.gm_id:
            print(row_text(table.at(gm_id=value)))
    else:
        print(table.format())
    return 0


def main_switch(argv):
    parser = argparse.ArgumentParser(prog="python3 -m sizing.gmid ron|tg",
                                     description="switch on-resistance over the node voltage")
    parser.add_argument("what", choices=("ron", "tg"))
    parser.add_argument("sizes", nargs="+", help="ron: KIND W L, tg: W_N W_P L")
    parser.add_argument("corner")
    parser.add_argument("--points", type=int, default=13)
    parser.add_argument("--vdd", type=float, help="gate drive in V, the corner's supply by default")
    parser.add_argument("--nodes", type=float, nargs="+", help="node voltages instead of an even grid")
    args = parser.parse_args(argv)
    if len(args.sizes) != 3:
        parser.error("give three sizes")
    supply = named_corner(args.corner).vdd if args.vdd is None else args.vdd
    nodes = np.array(args.nodes) if args.nodes else np.linspace(0, supply, args.points)
    if args.what == "ron":
        kind, w_um, l_um = args.sizes[0], float(args.sizes[1]), float(args.sizes[2])
        ron = switch_ron(kind, w_um, l_um, args.corner, nodes, vdd=args.vdd)
        print(f"{kind} switch w={w_um:g}u l={l_um:g}u corner {args.corner}, gate drive {supply:g} V")
    else:
        w_n, w_p, l_um = (float(size) for size in args.sizes)
        ron = tg_ron(w_n, w_p, l_um, args.corner, nodes, vdd=args.vdd)
        print(f"transmission gate w_n={w_n:g}u w_p={w_p:g}u l={l_um:g}u corner {args.corner}, supply {supply:g} V")
    print(" v_node V      ron ohm")
    for node, value in zip(nodes, ron):
        print(f"{node:8.3f} {value:12.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
