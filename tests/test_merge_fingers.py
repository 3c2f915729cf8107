import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import merge_fingers as merge  # noqa: E402

CASE = ROOT / "tests" / "cases" / "merge" / "fingers.spice"


def devices(text):
    """{name: (nodes, model, params)} of every X card of a merged netlist."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        tokens = line.split()
        positional = [t for t in tokens[1:] if "=" not in t]
        params = dict(t.split("=", 1) for t in tokens[1:] if "=" in t)
        found[tokens[0]] = (positional[:-1], positional[-1], params)
    return found


def size(params, key):
    return merge.value(params[key], key)


@pytest.fixture(scope="module")
def merged():
    text, summary = merge.merge(CASE.read_text(), str(CASE))
    return devices(text), summary, text


# FINGERS
def test_fingers_merge_into_m_with_totals_kept(merged):
    found, _, _ = merged
    nodes, model, params = found["X0"]
    assert nodes == ["A", "G", "B", "VSS"] and model == "sg13_lv_nmos"
    # X0, X2 and X14 (m=2) as drawn, X1 turned round: its as is X0's ad
    assert size(params, "m") == 5
    assert size(params, "w") == pytest.approx(1e-6)
    assert size(params, "ad") * 5 == pytest.approx((0.50 + 0.30 + 0.40 + 2 * 0.34) * 1e-12)
    assert size(params, "as") * 5 == pytest.approx((0.25 + 0.20 + 0.35 + 2 * 0.34) * 1e-12)
    assert size(params, "pd") * 5 == pytest.approx((3.0 + 1.6 + 2.8 + 2 * 2.68) * 1e-6)
    assert size(params, "ps") * 5 == pytest.approx((1.5 + 1.2 + 2.2 + 2 * 2.68) * 1e-6)
    for gone in ("X1", "X2", "X14"):
        assert gone not in found


@pytest.mark.parametrize("name", ["X3", "X4", "X5", "X6"])
def test_devices_that_differ_stay_apart(merged, name):
    # X3 in l, X4 in its source net, X5 in the model, X6 in the width per finger
    found, _, _ = merged
    assert name in found and "m" in found[name][2] and size(found[name][2], "m") == 1


def test_kit_sized_fingers_keep_their_orientation(merged):
    # as=0 makes the kit compute every diffusion size, so turning such a finger round would change it
    found, _, _ = merged
    assert size(found["X10"][2], "m") == 2
    assert size(found["X10"][2], "as") == 0
    assert size(found["X11"][2], "m") == 1
    assert size(found["X12"][2], "m") == 1


def test_counts_and_capacitance(merged):
    found, summary, text = merged
    assert (summary.mos_in, summary.mos_out, summary.dropped, summary.kept) == (13, 8, 1, 2)
    assert summary.capacitance_f == pytest.approx(3.75e-15)
    assert "X7" not in found
    assert [name for name, device in found.items() if device[1] == "cap_cmim"] == ["X8", "X9"]
    assert re.findall(r"^Cw\d .*$", text, re.M) == ["Cw0 A B 1.5f", "Cw1 G VSS 2.25e-15"]


def test_shorted_dummies_kept_on_request():
    text, summary = merge.merge(CASE.read_text(), str(CASE), drop_dummies=False)
    assert summary.dropped == 0 and summary.mos_out == 9
    assert "X7" in devices(text)


def test_width_totals_per_device_are_kept(merged):
    original = merge.merge(CASE.read_text(), str(CASE), drop_dummies=False)[0]
    found, _, _ = merged
    total_in = sum(size(p, "w") * size(p, "m") for _, model, p in devices(original).values() if "mos" in model)
    total_out = sum(size(p, "w") * size(p, "m") for _, model, p in found.values() if "mos" in model)
    assert total_out == pytest.approx(total_in - 0.5e-6)     # less the dropped dummy


# BAD INPUT
HEAD = "* bad, extracted by Magic\n.subckt bad A B G VSS\n"
GOOD = "X0 A G B VSS sg13_lv_nmos w=1u l=0.13u\n"


@pytest.mark.parametrize("text, says", [
    ("", "empty netlist"),
    ("* only a comment\n", "empty netlist"),
    (HEAD + GOOD + "L1 A B 1n\n.ends\n", "unknown card 'L1'"),
    (HEAD + "X0 A G B sg13_lv_nmos w=1u l=0.13u\n.ends\n", "has 3 nodes, not 4"),
    (HEAD + "X0 A G B VSS sg13_lv_nmos w=1u\n.ends\n", "has no l"),
    (HEAD + "X0 A G B VSS sg13_lv_nmos w=1x3u l=0.13u\n.ends\n", "cannot read the value"),
    (HEAD + GOOD + "X1 A B nokit_cap l=1u w=1u\n.ends\n", "unknown device model 'nokit_cap'"),
    (HEAD + GOOD + "X1 A cap_cmim l=1u w=1u\n.ends\n", "has 1 nodes, not 2"),
    (HEAD + GOOD + "C1 A B\n.ends\n", "needs two nodes and a value"),
    (HEAD + GOOD + "C1 A B one\n.ends\n", "cannot read the value"),
    (HEAD + GOOD, ".subckt with no .ends"),
    (GOOD, "outside a subcircuit"),
    ("+ w=1u\n" + HEAD, "continuation line"),
    (HEAD + ".ends\n", "no devices"),
])
def test_bad_netlists_fail(text, says):
    with pytest.raises(merge.MergeError, match=re.escape(says)):
        merge.merge(text, "bad.spice")


def test_missing_file_fails(tmp_path, capsys):
    assert merge.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert "no such netlist" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


def test_project_netlist_is_not_taken_for_magic_one(tmp_path):
    source = tmp_path / "fingers.spice"
    source.write_text(CASE.read_text().replace("extracted by Magic", "extracted by the project"))
    with pytest.raises(merge.MergeError, match="not Magic's netlist"):
        merge.merge_file(source, tmp_path / "out.spice", title=merge.MAGIC_TITLE.format(cell="fingers"))


def test_cli_writes_the_merged_netlist(tmp_path, capsys):
    target = tmp_path / "out.spice"
    assert merge.main([str(CASE), str(target)]) == 0
    assert "13 MOS instances into 8 (1 shorted dummies dropped)" in capsys.readouterr().out
    assert target.read_text().startswith("* merged by scripts/merge_fingers.py")


# BUILT CELLS
def per_device(text):
    """Total width of every (model, gate, bulk, drain and source) group, and the capacitance total."""
    widths, capacitance = {}, 0.0
    for line in text.splitlines():
        tokens = line.split()
        if line.startswith("C"):
            capacitance += merge.value(tokens[3], "C")
        if not line.startswith("X") or "mos" not in line:
            continue
        positional = [t for t in tokens[1:] if "=" not in t]
        (d, g, s, b), model = positional[:4], positional[4]
        params = dict(t.split("=", 1) for t in tokens[1:] if "=" in t)
        if len({d, g, s, b}) == 1:
            continue
        key = (model, g, b, *sorted((d, s)))
        widths[key] = widths.get(key, 0.0) + size(params, "w") * merge.value(params.get("m", "1"), "m")
    return widths, capacitance


@pytest.mark.parametrize("cell", ["ota1", "ota2"])
def test_built_ota_keeps_every_width_and_capacitor(cell):
    magic = ROOT / "build" / "extracted" / f"{cell}.spice"
    merged = ROOT / "build" / "merged" / f"{cell}.spice"
    if not magic.is_file() or not merged.is_file():
        pytest.fail(f"run make extracted first: no {magic} or {merged}")
    assert magic.read_text().startswith(f"* {cell}, extracted by Magic")
    widths_in, capacitance_in = per_device(magic.read_text())
    widths_out, capacitance_out = per_device(merged.read_text())
    assert widths_out.keys() == widths_in.keys()
    for key, width in widths_in.items():
        assert widths_out[key] == pytest.approx(width, rel=1e-9), key
    assert capacitance_out == pytest.approx(capacitance_in, rel=1e-9)
    assert merged.read_text().count("cap_cmim") == magic.read_text().count("cap_cmim")


@pytest.mark.parametrize("first, second, merged_count", [
    ("w=1u l=0.13u", "w=1.005u l=0.13u", 0),      # one 5 nm grid step of width
    ("w=1.005u l=0.13u", "w=1u l=0.13u", 0),
    ("w=1u l=0.13u", "w=1u l=0.135u", 0),         # one grid step of length
    ("w=1u l=0.135u", "w=1u l=0.13u", 0),
    ("w=1u l=0.13u", "w=1.0u l=130n", 2),          # equal sizes written differently
])
def test_one_grid_step_keeps_devices_apart(first, second, merged_count):
    text = HEAD + f"X0 A G B VSS sg13_lv_nmos {first}\nX1 A G B VSS sg13_lv_nmos {second}\n.ends\n"
    found = devices(merge.merge(text, "step.spice")[0])
    counts = sorted(size(params, "m") for _, _, params in found.values())
    assert counts == ([merged_count] if merged_count else [1, 1])
