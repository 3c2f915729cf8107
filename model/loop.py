from dataclasses import dataclass, replace
from fractions import Fraction

import numpy as np

# NODES
# Every branch samples one source node in phase 1 and dumps its charge into the
# integrating capacitor of its destination stage in phase 2 (delaying integrator),
# or into the passive adder in front of the comparator.
PATHS = ("I", "Q")
SOURCES = ("u", "v", "x1", "x2")
STAGES = ("x1", "x2", "adder")
STATE_INDEX = {"x1_I": 0, "x1_Q": 1, "x2_I": 2, "x2_Q": 3}
INPUT_INDEX = {"u_I": 0, "u_Q": 1}
DAC_INDEX = {"v_I": 0, "v_Q": 1}


class LoopError(ValueError):
    pass


@dataclass(frozen=True)
class Branch:
    name: str  # coefficient and part, for example "bf2" for the F part of b2
    source: str  # "u_I", "v_Q", "x1_I", ...
    destination: str  # "x1_I", "x2_Q", "adder_I", ...
    sign: int  # -1 is a crossed differential pair
    units: int

    @property
    def label(self):
        return f"{self.name}_{self.destination.split('_')[1]}"


@dataclass(frozen=True)
class Loop:
    branches: tuple
    reference: dict  # units of the integrating capacitor of each stage, and of the adder's x2 branch

    def value(self, branch):
        stage = branch.destination.split("_")[0]
        return branch.sign * branch.units / self.reference[stage]

    def check(self):
        if not self.branches:
            raise LoopError("empty branch list")
        for stage in STAGES:
            if self.reference.get(stage, 0) <= 0:
                raise LoopError(f"stage {stage} has no reference capacitor")
        for branch in self.branches:
            node, _, path = branch.source.partition("_")
            stage, _, dest_path = branch.destination.partition("_")
            if node not in SOURCES or path not in PATHS:
                raise LoopError(f"{branch.label}: unknown source {branch.source}")
            if stage not in STAGES or dest_path not in PATHS:
                raise LoopError(f"{branch.label}: unknown destination {branch.destination}")
            if branch.sign not in (1, -1) or int(branch.units) != branch.units or branch.units <= 0:
                raise LoopError(f"{branch.label}: sign must be +-1 and units a positive integer")
            if stage == "adder" and node not in ("u", "x2"):
                raise LoopError(f"{branch.label}: the adder takes only u and x2")
        return self

    # STATE SPACE
    # s = [x1_I, x1_Q, x2_I, x2_Q], integrators retain their charge (s' = s + sum of branches)
    def matrices(self, values=None):
        self.check()
        values = values if values is not None else {}
        a = np.eye(4)
        b_u = np.zeros((4, 2))
        b_v = np.zeros((4, 2))
        c = np.zeros((2, 4))
        d_u = np.zeros((2, 2))
        for branch in self.branches:
            gain = values.get(branch.label, self.value(branch))
            node, _, path = branch.source.partition("_")
            stage, _, dest_path = branch.destination.partition("_")
            if stage == "adder":
                row = PATHS.index(dest_path)
                if node == "x2":
                    c[row, STATE_INDEX[branch.source]] += gain
                else:
                    d_u[row, INPUT_INDEX[branch.source]] += gain
                continue
            row = STATE_INDEX[branch.destination]
            if node == "u":
                b_u[row, INPUT_INDEX[branch.source]] += gain
            elif node == "v":
                b_v[row, DAC_INDEX[branch.source]] += gain
            else:
                a[row, STATE_INDEX[branch.source]] += gain
        return a, b_u, b_v, c, d_u

    def perturbed(self, errors):
        """Branch values with relative errors, keyed by branch label."""
        unknown = set(errors) - {branch.label for branch in self.branches}
        if unknown:
            raise LoopError(f"no such branch: {sorted(unknown)}")
        return {branch.label: self.value(branch) * (1 + errors.get(branch.label, 0))
                for branch in self.branches}

    def swapped(self, name):
        """The loop with the I-to-Q and Q-to-I source wires of one cross-coupled coefficient exchanged.

        Each branch capacitor keeps its destination and sign and samples the other path's node.
        """
        cross = [b for b in self.branches if b.name == name and b.source[-1] != b.destination[-1]]
        if not cross:
            raise LoopError(f"{name} has no cross-coupled branch")
        swapped = []
        for branch in self.branches:
            if branch in cross:
                branch = replace(branch, source=f"{branch.source[:-1]}{branch.destination[-1]}")
            swapped.append(branch)
        return replace(self, branches=tuple(swapped))


# SYNTHESIS
def coefficients(r, f, scale1=1, scale2=1):
    """Complex coefficients of the cascade of two delaying integrators with equal poles p = r(-1 + j).

    Keys are (stage, source, direct name, cross name); values are (real, imaginary) parts
    relative to the stage's integrating capacitor, retention already subtracted from the own
    branch. The loop gives NTF = (1 - p z^-1)^2 = 1 + k(1 - j)z^-1 - j(k^2/2)z^-2 with k = 2r
    and STF = j - F(1 + j)z^-1 + (F^2/2)z^-2, a double zero at 7fN/4 of radius sqrt(2)/F.
    Both are NTF1 and STF1 exactly for k = F = sqrt(2). scale1 and scale2 divide the states.
    """
    k = 2 * r
    return {
        # stage 1: x1' = p x1 + b1 u - a1 v, a1 = p^2/k = -jr, b1 = (F + k)^2/(2k)
        ("x1", "x1", "own1", "rot1"): (-r - 1, r),
        ("x1", "u", "bf1", None): (f / scale1, 0),
        ("x1", "u", "bk1", None): ((f * f + k * k) / (2 * k) / scale1, 0),
        ("x1", "v", None, "a1"): (0, r / scale1),
        # stage 2: x2' = p x2 + k x1 + b2 u - a2 v, a2 = 2p, b2 = -(F + k)(1 + j)
        ("x2", "x2", "own2", "rot2"): (-r - 1, r),
        ("x2", "x1", "c12", None): (k * scale1 / scale2, 0),
        ("x2", "u", "bf2", "bf2x"): (-f / scale2, -f / scale2),
        ("x2", "u", "bk2", "bk2x"): (-k / scale2, -k / scale2),
        ("x2", "v", "a2", "a2x"): (k / scale2, -k / scale2),
        # adder: y = scale2 x2 + j u
        ("adder", "x2", "y2", None): (scale2, 0),
        ("adder", "u", None, "b3"): (0, 1),
    }


def synthesize(r=Fraction(17, 24), f=Fraction(17, 12), scale1=Fraction(1), scale2=Fraction(1),
               ci1=24, ci2=24):
    """The branch list in unit counts; every count must come out an integer."""
    r, f, scale1, scale2 = Fraction(r), Fraction(f), Fraction(scale1), Fraction(scale2)
    reference = {"x1": ci1, "x2": ci2, "adder": Fraction(scale2).denominator}
    branches = []
    for (stage, source, direct, cross), (real, imag) in coefficients(r, f, scale1, scale2).items():
        units = reference[stage]
        branches += _complex_branches(direct, cross, source, stage, real * units, imag * units)
    return Loop(tuple(branches), reference).check()


def values(loop, r, f, scale1=1, scale2=1):
    """Branch values of the same topology for real (for example irrational) coefficients."""
    result = {}
    for (stage, source, direct, cross), (real, imag) in coefficients(r, f, scale1, scale2).items():
        wires = _complex_branches(direct, cross, source, stage, int(real != 0), int(imag != 0))
        for branch in wires:
            value = real if branch.name == direct else imag
            result[branch.label] = branch.sign * value
    missing = {b.label for b in loop.branches} ^ set(result)
    if missing:
        raise LoopError(f"topology differs in {sorted(missing)}")
    return result


def _complex_branches(direct, cross, source, stage, real, imag, exact=True):
    """Real I/Q branches of a complex coefficient real + j imag, in units."""
    branches = []
    parts = ((real, direct, (("I", "I", 1), ("Q", "Q", 1))),
             (imag, cross, (("Q", "I", -1), ("I", "Q", 1))))
    for value, name, wires in parts:
        if value == 0:
            continue
        if exact and Fraction(value).denominator != 1:
            raise LoopError(f"{name} into {stage}: {value} units is not an integer")
        for src, dst, sign in wires:
            total = sign * value
            branches.append(Branch(name, f"{source}_{src}", f"{stage}_{dst}",
                                   1 if total > 0 else -1, int(abs(total))))
    return branches


# SIMULATION
def simulate(loop, u, values=None, noise=None, clip=None, nonlinearity=None):
    """Time-domain run of the branch list with a one-bit quantizer per path.

    u is the complex input in full-scale units, noise an optional (n, 4) record added to the
    states each clock, clip an optional state limit, nonlinearity an optional function applied
    to the input samples of every input branch. Returns bits, adder and the (n, 4) states.
    """
    a, b_u, b_v, c, d_u = loop.matrices(values)
    u = np.asarray(u, dtype=complex)
    if u.ndim != 1 or u.size == 0 or not np.all(np.isfinite(u)):
        raise LoopError("input record must be a non-empty finite 1-D array")
    if noise is not None and np.shape(noise) != (u.size, 4):
        raise LoopError("noise record must be (n, 4)")
    inputs = np.stack([u.real, u.imag], axis=1)
    sampled = nonlinearity(inputs) if nonlinearity else inputs
    state = np.zeros(4)
    states = np.empty((u.size, 4))
    adder = np.empty((u.size, 2))
    bits = np.empty((u.size, 2))
    for n in range(u.size):
        states[n] = state
        adder[n] = c @ state + d_u @ sampled[n]
        bits[n] = np.where(adder[n] >= 0, 1.0, -1.0)
        state = a @ state + b_u @ sampled[n] + b_v @ bits[n]
        if noise is not None:
            state = state + noise[n]
        if clip is not None:
            state = np.clip(state, -clip, clip)
    return bits[:, 0] + 1j * bits[:, 1], adder[:, 0] + 1j * adder[:, 1], states


# TRANSFER FUNCTIONS
def responses(loop, f_hz, fs=32e6, values=None):
    """Direct and mirror gains of the linearised loop for a complex tone at each frequency.

    Returns (stf, stf_mirror, ntf, ntf_mirror). With matched I and Q paths the mirrors are zero.
    """
    a, b_u, b_v, c, d_u = loop.matrices(values)
    a_loop = a + b_v @ c
    b_loop = b_u + b_v @ d_u
    # I = cos, Q = sin: the phasor of (I, Q) at +f is (1, -j)/2
    tone = np.array([1.0, -1j])
    result = []
    for f in np.atleast_1d(f_hz):
        z = np.exp(2j * np.pi * f / fs)
        resolvent = np.linalg.inv(z * np.eye(4) - a_loop)
        row = []
        for out in ((c @ resolvent @ b_loop + d_u) @ tone, (c @ resolvent @ b_v + np.eye(2)) @ tone):
            row += [(out[0] + 1j * out[1]) / 2, np.conj(out[0] - 1j * out[1]) / 2]
        result.append(row)
    return tuple(np.array(column) for column in zip(*result))


def complex_matrices(loop, values=None):
    """The loop as a complex two-state system; fails where I and Q are not matched."""
    a, b_u, b_v, c, d_u = loop.matrices(values)

    def fold(block):
        direct, cross = block[0::2, 0::2], block[1::2, 0::2]
        if not (np.allclose(block[1::2, 1::2], direct, atol=1e-12)
                and np.allclose(block[0::2, 1::2], -cross, atol=1e-12)):
            raise LoopError("I and Q paths are not matched; use responses()")
        return direct + 1j * cross

    a_c = fold(a)
    b_u_c, b_v_c = fold(b_u), fold(b_v)
    c_c, d_c = fold(c), fold(d_u)
    return a_c, b_u_c, b_v_c, c_c, d_c


def transfer(loop, values=None):
    """NTF and STF as (num, den) polynomials in z^-1 for a matched loop."""
    a, b_u, b_v, c, d = complex_matrices(loop, values)
    a_loop = a + b_v @ c
    b_loop = b_u + b_v @ d
    order = a.shape[0]
    den = np.poly(a_loop)
    ntf_num = np.poly(a)

    # STF numerator from the response on the unit circle times the denominator
    points = 4 * (order + 1)
    z = np.exp(2j * np.pi * np.arange(points) / points)
    stf = np.array([(c @ np.linalg.solve(zi * np.eye(order) - a_loop, b_loop) + d)[0, 0] for zi in z])
    powers = np.vander(1 / z, order + 1, increasing=True)
    stf_num = np.fft.ifft(stf * (powers @ den))[: order + 1]
    return (ntf_num, den), (stf_num, den)


def input_responses(loop, f_hz, fs=32e6, values=None):
    """Direct gain of each input branch alone, keyed by label; they sum to the STF."""
    values = values if values is not None else {b.label: loop.value(b) for b in loop.branches}
    inputs = [b.label for b in loop.branches if b.source.startswith("u_")]
    result = {}
    for label in inputs:
        alone = {key: (value if key == label or key not in inputs else 0.0) for key, value in values.items()}
        result[label] = responses(loop, f_hz, fs, alone)[0]
    return result
