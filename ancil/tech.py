"""SG13G2 technology data: layers from the kit's KLayout files, rule values from the layout rules."""

import os
import re
from functools import lru_cache
from pathlib import Path

KIT = "ihp-sg13g2"
DBU = 0.001          # um per database unit
GRID = 0.005         # manufacturing grid, um

# RULES
# Values from the SG13G2 layout rules document (section named with each group).
# Only rules that ANCIL geometry is built against are listed.
RULES = {
    # 5.5 Activ
    "Act.a": 0.15,   # min Activ width
    "Act.b": 0.21,   # min Activ space
    # 5.8 GatPoly
    "Gat.a": 0.13,   # min GatPoly width
    "Gat.b": 0.18,   # min GatPoly space
    "Gat.c": 0.18,   # min GatPoly extension over Activ (end cap)
    # 5.10 pSD
    "pSD.a": 0.31,   # min pSD width
    "pSD.b": 0.31,   # min pSD space
    "pSD.c": 0.18,   # min pSD enclosure of P+Activ in NWell
    "pSD.i": 0.30,   # min pSD enclosure of PFET gate
    "pSD.c1": 0.03,  # min pSD enclosure of P+Activ in PWell
    "pSD.d": 0.18,   # min pSD space to unrelated N+Activ in PWell
    # 5.1 NWell
    "NW.a": 0.62,    # min NWell width
    "NW.c": 0.31,    # min NWell enclosure of P+Activ
    "NW.e": 0.24,    # min NWell enclosure of NWell tie
    "NW.f": 0.24,    # min NWell space to substrate tie
    # 5.3 nBuLay
    "NBL.a": 1.00,   # min nBuLay width
    "NBL.b": 1.50,   # min nBuLay space or notch (same net)
    "NBL.e": 1.00,   # min nBuLay space to unrelated N+Activ
    # 5.14 Cont
    "Cnt.a": 0.16,   # Cont width
    "Cnt.b": 0.18,   # min Cont space
    "Cnt.c": 0.07,   # min Activ enclosure of Cont
    "Cnt.d": 0.07,   # min GatPoly enclosure of Cont
    "Cnt.f": 0.11,   # min Cont on Activ space to GatPoly
    # 5.16 Metal1
    "M1.a": 0.16,    # min Metal1 width
    "M1.b": 0.18,    # min Metal1 space
    "M1.c1": 0.05,   # min Metal1 endcap enclosure of Cont
    "M1.d": 0.09,    # min Metal1 area, um2
    "M1.e": 0.22,    # Metal1 space, one line over 0.3 um wide
    # 5.17 Metal(n), n = 2..5
    "Mn.a": 0.20,    # min Metal(n) width
    "Mn.b": 0.21,    # min Metal(n) space
    "Mn.e": 0.24,    # Metal(n) space, one line over 0.39 um wide
    "Mn.f": 0.60,    # Metal(n) space, one line over 10 um wide and parallel run over 10 um
    # 5.19 Via1
    "V1.a": 0.19,    # Via1 width
    "V1.c1": 0.05,   # min Metal1 endcap enclosure of Via1
    # 5.20 Via(n), n = 2..4
    "Vn.a": 0.19,    # Via(n) width
    "Vn.b": 0.22,    # min Via(n) space
    "Vn.c1": 0.05,   # min Metal(n) endcap enclosure of Via(n)
    "Mn.c1": 0.05,   # min Metal(n) endcap enclosure of Via(n-1)
    # 5.21 TopVia1
    "TV1.a": 0.42,   # TopVia1 width
    "TV1.b": 0.42,   # min TopVia1 space
    "TV1.c": 0.10,   # min Metal5 enclosure of TopVia1
    "TV1.d": 0.42,   # min TopMetal1 enclosure of TopVia1
    # 5.22 TopMetal1
    "TM1.a": 1.64,   # min TopMetal1 width
    "TM1.b": 1.64,   # min TopMetal1 space
    # 6.11 MIM
    "MIM.a": 1.14,   # min MIM width
    "MIM.b": 0.60,   # min MIM space
    "MIM.c": 0.60,   # min Metal5 enclosure of MIM
    "MIM.d": 0.36,   # min MIM enclosure of TopVia1
    "MIM.e": 0.60,   # min TopMetal1 space to MIM
    "MIM.g": 5625.0, # max MIM area per device, um2
    # npn13G2 (npnG2)
    "npnG2.d": 1.21,    # min unrelated NWell, nBuLay and N+Activ space to TRANS
    # 7.2 latch-up
    "LU.b": 20.0,    # max space from N+Activ in PWell to a substrate tie
    "LU.d": 6.0,     # max extension of NWell tie Activ beyond Cont
    "LU.d1": 6.0,    # max extension of substrate tie Activ beyond Cont
}

# Guard ring width: one contact row with its Activ enclosure on both sides (Cnt.a + 2 Cnt.c).
RING_MIN_WIDTH = round(RULES["Cnt.a"] + 2 * RULES["Cnt.c"], 3)

# cap_cmim, from the kit's model (capacitors_mod.lib): area and perimeter terms
CMIM_AREA_F_PER_UM2 = 1.5e-15
CMIM_PERIM_F_PER_UM = 40e-18

# LEF names of the routing layers, bottom up
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")


class KitError(ValueError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root)


def kit_dir(kit=KIT):
    if kit != KIT:
        raise KitError(f"unknown kit '{kit}'; ANCIL knows {KIT}")
    path = pdk_root() / kit
    if not path.is_dir():
        raise KitError(f"kit '{kit}' not found under $PDK_ROOT ({path})")
    return path


def klayout_path(kit=KIT):
    return kit_dir(kit) / "libs.tech" / "klayout"


@lru_cache(maxsize=None)
def layers(kit=KIT):
    """Layer map NAME.purpose -> (layer, datatype), read from the kit's .lyp file."""
    lyp = klayout_path(kit) / "tech" / "sg13g2.lyp"
    text = lyp.read_text()
    table = {}
    for block in re.findall(r"<properties>(.*?)</properties>", text, re.S):
        name = re.search(r"<name>([^<]*)</name>", block)
        source = re.search(r"<source>(\d+)/(\d+)(@\d+)?</source>", block)
        if name and source:
            table[name.group(1)] = (int(source.group(1)), int(source.group(2)))
    if "Metal1.drawing" not in table:
        raise KitError(f"no layer table in {lyp}")
    return table


def layer(name, purpose="drawing", kit=KIT):
    key = f"{name}.{purpose}"
    try:
        return layers(kit)[key]
    except KeyError:
        raise KitError(f"layer {key} is not in the kit's layer table") from None


def label_layer(metal, kit=KIT):
    """Text layer on which a port label on this metal is read."""
    return layer(metal, "text", kit)


def snap(value):
    """Round a length in um to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 4)


def dbu(value):
    """A length in um as integer database units, on grid."""
    return int(round(snap(value) / DBU))


# KIT DEVICES
DEVICE_LIBRARY = "SG13_dev"


def device_library(kit=KIT):
    """The kit's SG13_dev PCell library; outside KLayout it is loaded from the kit's Python folder."""
    import importlib
    import sys

    import klayout.db as kdb

    library = kdb.Library.library_by_name(DEVICE_LIBRARY)
    if library is None:
        python = klayout_path(kit) / "python"
        for folder in (python, python / "pycell4klayout-api" / "source" / "python"):
            if str(folder) not in sys.path:
                sys.path.append(str(folder))
        try:
            importlib.import_module("sg13g2_pycell_lib")     # registers the library
        except ImportError as error:
            raise KitError(f"the kit's PCell library {DEVICE_LIBRARY} cannot be loaded: {error}") from None
        library = kdb.Library.library_by_name(DEVICE_LIBRARY)
    if library is None:
        raise KitError(f"the kit's PCell library {DEVICE_LIBRARY} is not registered")
    return library


def device_cell(layout, name, parameters, kit=KIT):
    """A kit PCell variant in layout, by PCell name and parameters."""
    library = device_library(kit)
    if library.layout().pcell_declaration(name) is None:
        raise KitError(f"the kit's {DEVICE_LIBRARY} library has no PCell {name}")
    return layout.create_cell(name, DEVICE_LIBRARY, parameters)
