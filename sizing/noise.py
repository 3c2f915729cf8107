import argparse
import math
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ancil import generate, tech
from sizing import gmid
from sizing.ota import SWITCH_L
from sizing.switches import GROUPS

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "sizes" / "noise.toml"
MODULATOR = ROOT / "sizes" / "modulator2.toml"
SWITCHES = ROOT / "sizes" / "switches.toml"
OTA_SIZES = ROOT / "sizes" / "ota.toml"
COMPARATOR = ROOT / "sizes" / "comparator.toml"
LIMITS = ROOT / "signoff" / "modulator2.limits.toml"
BENCHES = ROOT / "benches" / "noise"
BUILD = ROOT / "build" / "noise"
GENERATOR = "sizing/noise.py"
COMMAND = "python3 -m sizing.noise"

K_BOLTZMANN = 1.380649e-23
CLOCK_S = 1 / 32e6
TOLERANCE = 0.05            # each source against its second figure
TIMEOUT_S = 600
BRANCHES = tuple(name for names in GROUPS.values() for name in names)

# The band holds the whole kT/C: the slowest track pole is near 0.45 GHz (slow_cold) and the
# fastest near 1.1 GHz (fast_cold), so a first-order roll-off leaves under 0.1 % above 1 THz.
BAND_HZ = (1e3, 1e12)
POINTS_PER_DECADE = 50

# Held samples of the transient check: the sample sigma scatters by 1/sqrt(2 N), 0.71 % at 10000.
SAMPLES = 10000
SEED = 20261221
HELD_FIRST_DRAW_S = CLOCK_S / 4  # draws change a quarter clock after each sampling instant


class NoiseError(ValueError):
    pass


def load(path):
    return generate.read_toml(path, NoiseError)


# CORNERS
@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    cap: str
    kit: str


def corners(path=LIMITS):
    """Locked corners of the modulator by name, with the kit's capacitor corner."""
    try:
        locked = gmid.corners(path)
    except ValueError as error:
        raise NoiseError(str(error)) from None
    caps = {str(entry.get("name")): entry.get("cap") for entry in load(path).get("corner", [])}
    table = {}
    for name, corner in locked.items():
        if not isinstance(caps.get(name), str) or not caps[name]:
            raise NoiseError(f"{path}: corner {name} lacks its capacitor corner (cap)")
        table[name] = Corner(name, corner.process, corner.vdd, corner.temp, caps[name], corner.kit)
    return table


def kit_folder(kit):
    models, osdi = gmid.kit_files(kit)
    return models.parent.parent, osdi


def cmim_area(kit, cap):
    """cap_carea of the kit's capacitor corner in F per um2, from its cornerCAP.lib."""
    folder, _ = kit_folder(kit)
    path = folder / "models" / "cornerCAP.lib"
    try:
        text = path.read_text()
    except OSError as error:
        raise NoiseError(f"{path}: {error}") from None
    return cap_area_in(text, cap, path)


def cap_area_in(text, cap, source):
    section = re.search(rf"^\.LIB\s+cap_{re.escape(cap)}\s*$(.*?)^\.ENDL", text, re.M | re.S | re.I)
    if section is None:
        raise NoiseError(f"{source}: no section cap_{cap}")
    value = re.search(r"^\.param\s+cap_carea\s*=\s*([0-9eE.+\-*\s]+)$", section.group(1), re.M | re.I)
    if value is None:
        raise NoiseError(f"{source}: section cap_{cap} sets no cap_carea")
    try:
        area = math.prod(float(factor) for factor in value.group(1).split("*"))
    except ValueError:
        raise NoiseError(f"{source}: cap_carea of cap_{cap} is not a product of numbers: {value.group(1).strip()}") from None
    if not (math.isfinite(area) and area > 0):
        raise NoiseError(f"{source}: cap_carea of cap_{cap} is {area}")
    return area


# INPUT BRANCHES
@dataclass(frozen=True)
class Branch:
    name: str
    group: str
    units: int
    side_um: float
    capacitance_ff: float
    w_n: float
    w_p: float
    fingers: int
    l_um: float
    top_w: float
    top_fingers: int

    def capacitance(self, area_f_um2):
        """Capacitance in F at a corner's cap_carea, area and perimeter of every unit."""
        unit = area_f_um2 * self.side_um ** 2 + tech.CMIM_PERIM_F_PER_UM * 4 * self.side_um
        return self.units * unit


@dataclass(frozen=True)
class Network:
    branches: tuple
    boost_fraction: float
    summing_fraction: float


def network(modulator=None, switches=None, ota=None):
    """The input branches with their switches, and the track-phase biases, from the sizes files."""
    modulator = load(MODULATOR) if modulator is None else modulator
    switches = load(SWITCHES) if switches is None else switches
    ota = load(OTA_SIZES) if ota is None else ota
    rows = {entry.get("name"): entry for entry in modulator.get("branch", [])
            if str(entry.get("label", "")).endswith("_I")}
    branches = []
    for name in BRANCHES:
        try:
            row = rows[name]
            stage = row["destination"].split("_")[0]
            side = float(modulator["stage"][stage]["unit_side_um"])
            entry = switches["input"][name]
            branches.append(Branch(name, str(entry["group"]), int(row["units"]), side,
                                   float(row["capacitance_ff"]), float(entry["w_n"]), float(entry["w_p"]),
                                   int(entry["fingers"]), float(switches["unit"]["l"]),
                                   float(entry["top_nmos_w"]), int(entry["top_nmos_fingers"])))
        except (KeyError, TypeError, ValueError, AttributeError) as error:
            raise NoiseError(f"branch {name}: the sizes files lack or garble {error}") from None
    try:
        boost = float(switches["bootstrap"]["boost_fraction"])
        summing = float(ota["bias"]["input_cm_fraction"])
    except (KeyError, TypeError, ValueError) as error:
        raise NoiseError(f"track-phase bias: the sizes files lack or garble {error}") from None
    if not (0 < boost < 1.5 and 0 < summing < 1):
        raise NoiseError(f"boost {boost} or summing-node common mode {summing} of VDD is out of range")
    return Network(tuple(branches), boost, summing)


def branch_lines(branch, name, bottom, top, source, gate):
    """Input switch (NMOS with its held-off PMOS), cap_cmim and top-plate switch of one branch side."""
    return [f"XMN_{name} {bottom} {gate} {source} 0 sg13_lv_nmos w={branch.w_n:g}u l={branch.l_um:g}u ng={branch.fingers}",
            f"XMP_{name} {bottom} VDD {source} VDD sg13_lv_pmos w={branch.w_p:g}u l={branch.l_um:g}u ng={branch.fingers}",
            f"XC_{name} {top} {bottom} cap_cmim w={branch.side_um:g}u l={branch.side_um:g}u m={branch.units}",
            f"XMT_{name} {top} VDD CM 0 sg13_lv_nmos w={branch.top_w:g}u l={SWITCH_L:g}u ng={branch.top_fingers}"]


# NGSPICE
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def figures(text, names, source):
    """The named figures of a log, each printed exactly once as a finite number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise NoiseError(f"{source}: {match.group(1)} printed twice")
            try:
                value = float(match.group(2))
            except ValueError:
                raise NoiseError(f"{source}: {match.group(1)} is not a number: {match.group(2)!r}") from None
            if not math.isfinite(value):
                raise NoiseError(f"{source}: {match.group(1)} is {value}")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise NoiseError(f"{source}: no figure {', '.join(missing)}")
    return found


def run_deck(folder, text, osdi):
    """ngspice's log of one batch run of text in its own folder; a failed run raises."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise NoiseError("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {osdi}\n")
    deck = folder / "deck.sp"
    deck.write_text(text)
    try:
        result = subprocess.run([ngspice, "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise NoiseError(f"{deck}: ngspice did not finish within {TIMEOUT_S} s") from None
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    try:
        gmid.check_log(log, deck, result.returncode)
    except gmid.SimulationError as error:
        raise NoiseError(str(error)) from None
    return log


def corner_values(corner, net):
    kit, _ = kit_folder(corner.kit)
    return {"corner": corner.name, "kit": kit, "process": gmid.LIBRARIES[corner.process], "cap": corner.cap,
            "temp": f"{corner.temp:g}", "vdd": f"{corner.vdd:g}",
            "boost_fraction": f"{net.boost_fraction:g}", "summing_fraction": f"{net.summing_fraction:g}"}


# KT/C OF THE INPUT BRANCHES
def ktc_deck(corner, net):
    networks, analyses = [], []
    start, stop = BAND_HZ
    for branch in net.branches:
        networks += [f"* {branch.name}", *branch_lines(branch, branch.name, f"BOT_{branch.name}", f"TOP_{branch.name}", "IN", "G"), ""]
        # across the core of the capacitor: the model's 55 mOhm series resistor would add its own
        # white noise up to the end of the band
        analyses += [f"noise v(xc_{branch.name}.1, BOT_{branch.name}) VIN dec {POINTS_PER_DECADE} {start:g} {stop:g}",
                     f"let ktc_{branch.name}_uv = onoise_total * 1e6",
                     f'echo "ktc_{branch.name}_uv = $&ktc_{branch.name}_uv"']
    values = corner_values(corner, net)
    values.update(networks="\n".join(networks), analyses="\n".join(analyses))
    return generate.substitute(BENCHES / "ktc.sp.in", values)


def ktc_noise(corner, net, folder=None):
    """Noise across each branch capacitor, one side, in V rms, from .noise of the track phase."""
    folder = BUILD / f"ktc_{corner.name}" if folder is None else folder
    _, osdi = kit_folder(corner.kit)
    log = run_deck(folder, ktc_deck(corner, net), osdi)
    names = [f"ktc_{branch.name}_uv" for branch in net.branches]
    found = figures(log, names, folder / "ngspice.log")
    result = {}
    for branch in net.branches:
        value = found[f"ktc_{branch.name}_uv"] * 1e-6
        if not value > 0:
            raise NoiseError(f"{folder / 'ngspice.log'}: ktc_{branch.name}_uv is not positive")
        result[branch.name] = value
    return result


def hand_ktc(branch, corner):
    """sqrt(kT/C) in V with the capacitor at the corner's cap_carea."""
    capacitance = branch.capacitance(cmim_area(corner.kit, corner.cap))
    return math.sqrt(K_BOLTZMANN * (corner.temp + 273.15) / capacitance), capacitance


def within(value, reference, tolerance=TOLERANCE):
    """True when value lies within tolerance of reference; anything not a positive finite pair fails."""
    if not (math.isfinite(value) and math.isfinite(reference) and value > 0 and reference > 0):
        return False
    return abs(value / reference - 1) <= tolerance


# THE TABLE OF SOURCES
def source_names(table):
    names = [f"ktc.{name}" for name in table.get("ktc", {})]
    return names + (["comparator"] if "comparator" in table else [])


def read_table(path=OUTPUT):
    """Sources of sizes/noise.toml: corner name to (vdd, temperature), and per source and corner
    the sigma of each side and the differential sigma, in V. Anything missing or garbled raises."""
    data = load(path)
    try:
        if abs(float(data["source"]["hold_ns"]) * 1e-9 - CLOCK_S) > 1e-15:
            raise NoiseError(f"{path}: hold_ns is not one clock period")
        table_corners = {name: (float(entry["vdd"]), float(entry["temp"])) for name, entry in data["corner"].items()}
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise NoiseError(f"{path}: [source] or [corner] lacks or garbles {error}") from None
    if not table_corners:
        raise NoiseError(f"{path}: no corners")
    sources = {}
    for name in source_names(data):
        kind, _, branch = name.partition(".")
        entry = data[kind][branch] if branch else data[kind]
        sources[name] = {}
        for corner in table_corners:
            try:
                side = float(entry[corner]["sigma_side_uv"]) * 1e-6
                differential = float(entry[corner]["sigma_differential_uv"]) * 1e-6
            except (KeyError, TypeError, ValueError, AttributeError) as error:
                raise NoiseError(f"{path}: {name} at {corner} lacks or garbles {error}") from None
            if not (side > 0 and differential > 0 and math.isfinite(side) and math.isfinite(differential)):
                raise NoiseError(f"{path}: {name} at {corner} has a sigma that is not a positive number")
            sources[name][corner] = (side, differential)
    if not any(name.startswith("ktc.") for name in sources) or "comparator" not in sources:
        raise NoiseError(f"{path}: the kT/C sources or the comparator's are missing")
    return table_corners, sources


# BENCH SOURCE LINES
def source_lines(source, sides, *, seed, first_draw_s, corner=None, table=None, hold_s=CLOCK_S):
    """SPICE lines of one noise source of sizes/noise.toml for a bench.

    source is "ktc.BRANCH" or "comparator". sides holds (from, to) for the P and the N side; each side gets
    its own trrandom generator (type 2, gaussian) between the two nets, so that v(to) = v(from) + noise, and
    the two sides are independent. Each value is held hold_s from first_draw_s on; put the draws where the
    sampled nets do not track (phase 2), so that every track phase sees one settled value. With corner the sigma is a number. Without it, a behavioural
    source picks it by the deck's vdd parameter and its temperature, which together name a locked corner,
    so the deck runs at every corner of signoff.
    seed: a whole number writes .option seed; None leaves the seed to the header of the run (signoff's).
    Every draw of a deck comes from one generator, so the sequence repeats for one deck and one seed only.
    """
    table_corners, sources = read_table() if table is None else table
    if source not in sources:
        raise NoiseError(f"no noise source {source!r}; sizes/noise.toml has {', '.join(sources)}")
    if corner is not None and corner not in table_corners:
        raise NoiseError(f"no corner {corner!r}; sizes/noise.toml has {', '.join(table_corners)}")
    if seed is not None and not (isinstance(seed, int) and not isinstance(seed, bool) and seed > 0):
        raise NoiseError(f"seed must be a positive whole number or None, not {seed!r}")
    if len(sides) != 2 or any(len(side) != 2 or not all(isinstance(net, str) and net for net in side) for side in sides):
        raise NoiseError(f"sides must be two (from, to) pairs of net names, not {sides!r}")
    if not (0 <= first_draw_s and hold_s > 0):
        raise NoiseError(f"first draw {first_draw_s} s and hold {hold_s} s must be a time and a positive period")

    tag = source.replace(".", "_").upper()
    lines = [f"* {source}: seeded held gaussian noise, one generator a side"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    for label, (start, end) in zip("PN", sides):
        if corner is not None:
            sigma = sources[source][corner][0]
            lines.append(f"VNZ_{tag}_{label} {end} {start} dc 0 trrandom(2 {hold_s:.9g} {first_draw_s:.9g} {sigma:.6g} 0)")
            continue
        # a deck run at a corner the table does not hold divides by zero, so ngspice stops with an error
        choice = "1/0"
        for name, (vdd, temp) in reversed(table_corners.items()):
            sigma = sources[source][name][0]
            choice = f"((abs(vdd - ({vdd:g})) < 1e-6 && abs(temper - ({temp:g})) < 1e-3) ? {sigma:.6g} : {choice})"
        unit = f"nzu_{tag.lower()}_{label.lower()}"
        lines += [f"VNZ_{tag}_{label} {unit} 0 dc 0 trrandom(2 {hold_s:.9g} {first_draw_s:.9g} 1 0)",
                  f"BNZ_{tag}_{label} {end} {start} V = v({unit}) * {choice}"]
    return lines


# TRANSIENT CHECK
def held_deck(corner, net, table, samples, seed):
    """Every source in front of its own networks: both sides of every branch, and a node pair for the comparator."""
    sources, networks, probes, vectors = [], [], [], []
    for branch in net.branches:
        sides = []
        for label in ("p", "n"):
            tag = f"{branch.name}_{label}"
            sides.append(("IN", f"IN_{tag}"))
            networks += branch_lines(branch, tag, f"BOT_{tag}", f"TOP_{tag}", f"IN_{tag}", "G")
            probes.append(f"let s_{tag} = v(xc_{tag}.1) - v(bot_{tag})")
            vectors.append(f"s_{tag}")
        networks.append("")
        sources += source_lines(f"ktc.{branch.name}", sides, seed=seed if not sources else None,
                                first_draw_s=HELD_FIRST_DRAW_S, corner=corner.name, table=table)
    sources += source_lines("comparator", (("REF", "CMP_P"), ("REF", "CMP_N")), seed=None,
                            first_draw_s=HELD_FIRST_DRAW_S, corner=corner.name, table=table)
    probes += ["let s_comparator_p = v(cmp_p) - v(ref)", "let s_comparator_n = v(cmp_n) - v(ref)"]
    vectors += ["s_comparator_p", "s_comparator_n"]
    values = corner_values(corner, net)
    values.update(sources="\n".join(sources), networks="\n".join(networks), probes="\n".join(probes),
                  vectors=" ".join(vectors), clock=f"{CLOCK_S:.9g}", stop=f"{samples * CLOCK_S:.9g}")
    return generate.substitute(BENCHES / "held.sp.in", values), vectors


def held_samples(folder, vectors, samples):
    """One sample a clock of every probe, the instant before each draw, from the deck's record."""
    path = folder / "held.txt"
    if not path.is_file():
        raise NoiseError(f"{path}: ngspice wrote no record")
    try:
        times, columns = gmid.parse_wrdata(path.read_text(), vectors, samples + 1, str(path))
    except gmid.SimulationError as error:
        raise NoiseError(str(error)) from None
    expected = np.arange(samples + 1) * CLOCK_S
    if np.max(np.abs(times - expected)) > 1e-3 * CLOCK_S:
        raise NoiseError(f"{path}: the record is not one row a clock")
    return {name: values[1:] for name, values in columns.items()}


def held_figures(record, table, corner):
    """Sample sigma of each side and of the difference of the sides beside the table's sigma, in uV;
    the largest correlation between two generators, and between a generator's neighbouring samples."""
    _, sources = table
    result = {}
    columns = []
    for source in sources:
        tag = source.split(".")[-1]
        side_p, side_n = record[f"s_{tag}_p"], record[f"s_{tag}_n"]
        side, differential = sources[source][corner]
        for label, values, reference in (("p", side_p, side), ("n", side_n, side),
                                         ("differential", side_p - side_n, differential)):
            result[f"sigma_{tag}_{label}_uv"] = (float(np.std(values, ddof=1)) * 1e6, reference * 1e6)
        columns += [side_p, side_n]
    matrix = np.corrcoef(np.array(columns))
    lags = [np.corrcoef(values[:-1], values[1:])[0, 1] for values in columns]
    correlations = {"correlation_max": float(np.max(np.abs(matrix - np.eye(len(columns))))),
                    "lag_correlation_max": float(np.max(np.abs(lags)))}
    if not all(math.isfinite(value) for value in correlations.values()):
        raise NoiseError("a generator's samples do not vary")
    return result, correlations


def run_held(corner, samples=SAMPLES, seed=SEED, folder=None, table=None, net=None):
    table = read_table() if table is None else table
    net = network() if net is None else net
    folder = BUILD / f"held_{corner.name}_{seed}_{samples}" if folder is None else folder
    text, vectors = held_deck(corner, net, table, samples, seed)
    _, osdi = kit_folder(corner.kit)
    (folder / "held.txt").unlink(missing_ok=True)
    run_deck(folder, text, osdi)
    return held_figures(held_samples(folder, vectors, samples), table, corner.name)


# COMPARATOR
# The hand density takes gamma = 1 for the short input devices. The kit reads up to 11 % below it, and a
# factor of 2 in noise power (41 % in density) either way must still miss. The integrated noise must
# match the white density over the bandwidth, with a little flicker noise on top.
GAMMA = 1.0
HAND_WHITE = 0.2
HAND_INTEGRAL = 0.1
COMPARATOR_FIGURES = ("input_gm_us", "tail_ua", "latch_gm_us", "latch_c_ff", "bandwidth_hz", "white_nv", "noise_uv")


def comparator_values(comparator=None):
    """Deck values of the input stage and the latch from sizes/comparator.toml."""
    comparator = load(COMPARATOR) if comparator is None else comparator
    values = {}
    try:
        values["input_cm_fraction"] = f"{float(comparator['operating_point']['input_cm_fraction']):g}"
        values["load_ff"] = f"{float(comparator['operating_point']['load_ff']):g}"
        for part, kind in (("input", "nmos"), ("tail", "nmos"), ("latch_n", "nmos"), ("latch_p", "pmos")):
            entry = comparator[part]
            if entry["kind"] != kind:
                raise NoiseError(f"{COMPARATOR.name}: [{part}] is {entry['kind']}, the deck has {kind}")
            values[f"{part}_w"] = f"{float(entry['w']):g}"
            values[f"{part}_l"] = f"{float(entry['l']):g}"
            values[f"{part}_fingers"] = str(int(entry["fingers"]))
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise NoiseError(f"{COMPARATOR.name}: lacks or garbles {error}") from None
    return values


def comparator_noise(corner, comparator=None, folder=None):
    """Input-referred noise of the input stage, V rms differential, over the latch's noise bandwidth
    gm/(4 C), with the operating figures that set it."""
    folder = BUILD / f"comparator_{corner.name}" if folder is None else folder
    kit, osdi = kit_folder(corner.kit)
    values = {"corner": corner.name, "kit": kit, "process": gmid.LIBRARIES[corner.process],
              "temp": f"{corner.temp:g}", "vdd": f"{corner.vdd:g}", "points": str(POINTS_PER_DECADE),
              "start": f"{BAND_HZ[0]:g}", **comparator_values(comparator)}
    log = run_deck(folder, generate.substitute(BENCHES / "comparator.sp.in", values), osdi)
    found = figures(log, COMPARATOR_FIGURES, folder / "ngspice.log")
    for name, value in found.items():
        if not value > 0:
            raise NoiseError(f"{folder / 'ngspice.log'}: {name} is not positive")
    if not found["bandwidth_hz"] > 10 * BAND_HZ[0]:
        raise NoiseError(f"{folder / 'ngspice.log'}: bandwidth {found['bandwidth_hz']:g} Hz is below the band's start")
    return found


def comparator_hand_white(row, corner):
    """Thermal noise density of the input pair, V per root Hz: two devices of 4 kT gamma / gm each."""
    return math.sqrt(2 * 4 * K_BOLTZMANN * (corner.temp + 273.15) * GAMMA / (row["input_gm_us"] * 1e-6))


def comparator_rows(table_corners, comparator=None):
    """Comparator noise at every corner; a white density off its hand value by HAND_WHITE raises."""
    rows = {}
    for name, corner in table_corners.items():
        row = comparator_noise(corner, comparator)
        row["hand_white_nv"] = comparator_hand_white(row, corner) * 1e9
        if not within(row["white_nv"], row["hand_white_nv"], HAND_WHITE):
            raise NoiseError(f"comparator at {name}: white density {row['white_nv']:.3g} nV/rtHz is not within "
                             f"{HAND_WHITE:.0%} of the hand value {row['hand_white_nv']:.3g} nV/rtHz")
        white_over_band = row["white_nv"] * 1e-3 * math.sqrt(row["bandwidth_hz"] - BAND_HZ[0])
        if not within(row["noise_uv"], white_over_band, HAND_INTEGRAL):
            raise NoiseError(f"comparator at {name}: {row['noise_uv']:.4g} uV is not within {HAND_INTEGRAL:.0%} of "
                             f"the white density over the bandwidth, {white_over_band:.4g} uV")
        rows[name] = row
    return rows


def comparator_lines(rows):
    lines = ["[comparator]  # per corner: input pair gm, tail current, latch gm and C at its trip point, noise bandwidth",
             "# gm/(4 C), white density at its end beside the hand 4 kT gamma / gm of each input device,",
             "# integrated differential input noise, sigmas",
             'sizes = "sizes/comparator.toml"',
             f"band_start_hz = {BAND_HZ[0]:g}"]
    for name, row in rows.items():
        noise = row["noise_uv"]
        lines.append(f"{name} = {{input_gm_us = {row['input_gm_us']:.2f}, tail_ua = {row['tail_ua']:.2f}, "
                     f"latch_gm_us = {row['latch_gm_us']:.1f}, latch_c_ff = {row['latch_c_ff']:.2f}, "
                     f"bandwidth_hz = {row['bandwidth_hz']:.4g}, white_nv = {row['white_nv']:.3f}, "
                     f"hand_white_nv = {row['hand_white_nv']:.3f}, "
                     f"noise_uv = {noise:.2f}, sigma_side_uv = {noise / math.sqrt(2):.2f}, "
                     f"sigma_differential_uv = {noise:.2f}}}")
    lines.append("")
    return lines


# SIZES FILE
def ktc_rows(net, table_corners):
    """.noise and hand kT/C of every branch at every corner; a miss of the tolerance raises."""
    rows = {branch.name: {} for branch in net.branches}
    for corner in table_corners.values():
        measured = ktc_noise(corner, net)
        for branch in net.branches:
            hand, capacitance = hand_ktc(branch, corner)
            noise = measured[branch.name]
            if not within(noise ** 2, hand ** 2):
                raise NoiseError(f"{branch.name} at {corner.name}: .noise kT/C {noise ** 2:.4g} V2 is not within "
                                 f"{TOLERANCE:.0%} of the hand value {hand ** 2:.4g} V2")
            rows[branch.name][corner.name] = {"capacitance_ff": capacitance * 1e15, "noise": noise, "hand": hand}
    return rows


def render(table_corners, net, ktc, comparator):
    start, stop = BAND_HZ
    lines = [f"# Generated by {GENERATOR} ({COMMAND}); do not edit.",
             "# Seeded noise sources of the modulator benches: kT/C of every input branch and the comparator's input-referred noise.",
             "",
             "[source]",
             'kind = "trrandom"',
             "type = 2  # gaussian, mean 0, one generator a side",
             f"hold_ns = {CLOCK_S * 1e9:g}  # one clock period",
             f"tolerance = {TOLERANCE:g}  # each source against its second figure",
             f"ktc_band_hz = [{start:g}, {stop:g}]  # .noise of the track phase, across the capacitor's core",
             ""]
    for corner in table_corners.values():
        lines += [f"[corner.{corner.name}]", f"vdd = {corner.vdd:g}", f"temp = {corner.temp:g}", f'cap = "{corner.cap}"', ""]
    for branch in net.branches:
        lines += [f"[ktc.{branch.name}]  # per corner: C at its cap_carea, .noise and hand sqrt(kT/C) of one side, sigmas",
                  f'group = "{branch.group}"',
                  f"units = {branch.units}",
                  f"capacitance_ff = {branch.capacitance_ff:.2f}  # nominal"]
        for name, row in ktc[branch.name].items():
            noise, hand = row["noise"], row["hand"]
            lines.append(f"{name} = {{capacitance_ff = {row['capacitance_ff']:.2f}, noise_uv = {noise * 1e6:.2f}, "
                         f"hand_uv = {hand * 1e6:.2f}, power_ratio = {(noise / hand) ** 2:.4f}, "
                         f"sigma_side_uv = {noise * 1e6:.2f}, sigma_differential_uv = {noise * math.sqrt(2) * 1e6:.2f}}}")
        lines.append("")
    lines += comparator_lines(comparator)
    return "\n".join(lines)


# COMMAND LINE
def outputs():
    table_corners = corners()
    net = network()
    return {OUTPUT: render(table_corners, net, ktc_rows(net, table_corners), comparator_rows(table_corners))}


def held_report(figures, correlations, samples):
    """Figure lines and the names of the comparisons that miss."""
    lines, misses = [], []
    for name, (sample, reference) in figures.items():
        lines.append(f"{name} = {sample:.4f}")
        lines.append(f"{name.removesuffix('_uv')}_ratio = {sample / reference:.5f}")
        if not within(sample, reference):
            misses.append(name)
    bound = 5 / math.sqrt(samples)
    for name, value in correlations.items():
        lines.append(f"{name} = {value:.5f}")
        if not value < bound:
            misses.append(name)
    return lines, misses


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] != ["held"]:
        return generate.generator_main(argv, outputs, ROOT, COMMAND)
    parser = argparse.ArgumentParser(prog=f"{COMMAND} held",
                                     description="sample sigma of every source in a seeded transient run")
    parser.add_argument("--corner", default="slow_hot")
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--folder", type=Path)
    args = parser.parse_args(argv[1:])
    table_corners = corners()
    if args.corner not in table_corners:
        raise NoiseError(f"unknown corner {args.corner!r}, the limits file has {', '.join(table_corners)}")
    if args.samples < 2:
        raise NoiseError("at least two samples are needed for a sigma")
    figures, correlations = run_held(table_corners[args.corner], args.samples, args.seed, args.folder)
    lines, misses = held_report(figures, correlations, args.samples)
    print("\n".join(lines))
    if misses:
        print(f"noise: outside {TOLERANCE:.0%} or correlated: {', '.join(misses)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    generate.run(main, (NoiseError, gmid.SimulationError), "noise")
