import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "cap_ratio.sp"
STAND_IN = ROOT / "tests" / "cases" / "cap_ratio" / "stand_in.spice"
UNIT = 55e-15


def run_bench(tmp_path, cf, cr, cross=1e-18, vdd=1.2):
    """The bench deck on ideal capacitors, with {vdd} set as signoff sets it."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = DECK.read_text().replace("{vdd}", repr(vdd))
    head, _, rest = deck.partition("\n")
    params = f".param cf={cf!r} cr={cr!r} cross={cross!r}\n.include {STAND_IN}\n"
    path = tmp_path / "bench.sp"
    path.write_text(head + "\n" + params + rest)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    found = re.findall(r"^ratio_error_pct = (\S+)$", result.stdout, re.M)
    assert len(found) == 1, result.stdout + result.stderr
    return float(found[0])


def test_exact_ratio_reads_zero(tmp_path):
    assert run_bench(tmp_path, 17 * UNIT, 12 * UNIT) == pytest.approx(0.0, abs=0.003)


def test_cf_just_past_the_limit_reads_high(tmp_path):
    assert run_bench(tmp_path, 17 * UNIT * 1.0011, 12 * UNIT) == pytest.approx(0.11, abs=0.003)


def test_cr_just_past_the_limit_reads_low(tmp_path):
    # the other order: the reference high gives a negative error of about the same size
    assert run_bench(tmp_path, 17 * UNIT, 12 * UNIT * 1.0011) == pytest.approx(-0.1099, abs=0.003)


def test_coupling_to_another_capacitor_is_not_counted(tmp_path):
    # CF's top plate to CR's bottom plate: moves neither measured charge
    assert run_bench(tmp_path, 17 * UNIT, 12 * UNIT, cross=20e-15) == pytest.approx(0.0, abs=0.003)


def test_figure_does_not_depend_on_the_step(tmp_path):
    low = run_bench(tmp_path, 17 * UNIT * 1.002, 12 * UNIT, vdd=1.08)
    high = run_bench(tmp_path, 17 * UNIT * 1.002, 12 * UNIT, vdd=1.32)
    assert low == pytest.approx(0.2, abs=0.003)
    assert high == pytest.approx(low, abs=0.002)
