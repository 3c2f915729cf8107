"""Write the OTA schematics from cells/ota/ota.spice.in and sizes/ota.toml.

    python3 cells/ota/schematic.py build/spice
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from ancil import generate  # noqa: E402

TEMPLATE = Path(__file__).with_name("ota.spice.in")
SIZES = ROOT / "sizes" / "ota.toml"
MODULATOR = ROOT / "sizes" / "modulator2.toml"
GENERATOR = "cells/ota/schematic.py"

# CMFB capacitor unit: the x2 unit
CMFB_CAP_STAGE = "x2"


class SchematicError(ValueError):
    pass


def load(path):
    return generate.read_toml(path, SchematicError)


def parameters(name, sizes, modulator):
    try:
        ota = sizes["ota"][name]
        devices = ota["device"]
        unit_side = modulator["stage"][CMFB_CAP_STAGE]["unit_side_um"]
        unit_ff = modulator["stage"][CMFB_CAP_STAGE]["unit_ff"]
        p_unit, n_unit = devices["pmos_unit"], devices["nmos_unit"]

        def scaled(device, units):
            return round(device["w"] * units, 3), device["ng"] * units

        w_tail, ng_tail = scaled(p_unit, ota["tail_units"])
        w_src, ng_src = scaled(p_unit, ota["source_units"])
        w_sink, ng_sink = scaled(n_unit, ota["sink_units"] - ota["trim_units"])
        w_trim, ng_trim = scaled(n_unit, ota["trim_units"])
        values = {
            "name": name,
            "w_in": devices["input"]["w"], "l_in": devices["input"]["l"], "ng_in": devices["input"]["ng"],
            "w_punit": p_unit["w"], "l_punit": p_unit["l"], "ng_punit": p_unit["ng"],
            "w_nunit": n_unit["w"], "l_nunit": n_unit["l"], "ng_nunit": n_unit["ng"],
            "w_tail": w_tail, "ng_tail": ng_tail, "w_src": w_src, "ng_src": ng_src,
            "w_sink": w_sink, "ng_sink": ng_sink, "w_trim": w_trim, "ng_trim": ng_trim,
            "w_ncas": devices["ncascode"]["w"], "l_ncas": devices["ncascode"]["l"], "ng_ncas": devices["ncascode"]["ng"],
            "w_pcas": devices["pcascode"]["w"], "l_pcas": devices["pcascode"]["l"], "ng_pcas": devices["pcascode"]["ng"],
            "w_bnc": devices["nbias_diode"]["w"], "w_bpc": devices["pbias_diode"]["w"],
            "l_bias": devices["nbias_diode"]["l"],
            "cap_side": unit_side,
            "cc_units": round(ota["cmfb_sense_ff"] / unit_ff),
            "cs_units": round(ota["cmfb_switched_ff"] / unit_ff),
            "w_sw_n": ota["cmfb_switch"]["w_n"], "w_sw_p": ota["cmfb_switch"]["w_p"],
            "ng_sw": ota["cmfb_switch"]["fingers"],
            "w_logic_n": ota["logic"]["w_n"], "w_logic_p": ota["logic"]["w_p"],
        }
    except KeyError as error:
        raise SchematicError(f"{name}: sizes lack {error}") from error
    if devices["pbias_diode"]["l"] != devices["nbias_diode"]["l"]:
        raise SchematicError(f"{name}: the two bias diodes must share one length")
    return values


def render(name, sizes=None, modulator=None):
    sizes = load(SIZES) if sizes is None else sizes
    modulator = load(MODULATOR) if modulator is None else modulator
    text = generate.substitute(TEMPLATE, parameters(name, sizes, modulator))
    return generate.spice(GENERATOR, "cells/ota/ota.spice.in and sizes/ota.toml", text)


def views():
    sizes = load(SIZES)
    if not sizes.get("ota"):
        raise SchematicError(f"{SIZES}: no [ota.*] tables")
    return {f"{name}.spice": render(name, sizes) for name in sizes["ota"]}


def main(argv):
    return generate.write_views(argv, f"python3 {GENERATOR}", views)


if __name__ == "__main__":
    generate.run(main, SchematicError, "schematic")
