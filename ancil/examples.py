"""The example instances signed off in signoff/primitives.toml."""

from ancil.primitives import (Buried, CapArray, CurrentMirror, DiffPair, Dff, Inverter, Nand2, Nor2, NpnPair, Resistor,
                              Ringed, SwitchPair)

# F branch (CF) against its reference (CR) in 17:12 units, with a third capacitor
CAP_ARRAY = Ringed(
    name="cap_array",
    content=CapArray(
        name="cap_array_core",
        capacitors=(("CF", 17), ("CR", 12), ("C3", 6)),
        unit_w=6.0,
        unit_l=6.0,
        columns=5,
    ),
)

SWITCH_PAIR = Ringed(
    name="switch_pair",
    content=SwitchPair(name="switch_pair_core", w_n=2.0, w_p=4.0, l=0.13, fingers=2, dummies=1),
)

# PMOS input pair of an integrator OTA
DIFF_PAIR = Ringed(
    name="diff_pair",
    content=DiffPair(name="diff_pair_core", kind="pmos", w=16.0, l=0.5, fingers=8, common="source"),
)

# NMOS 1:2:2 mirror with the reference diode-connected
CURRENT_MIRROR = Ringed(
    name="current_mirror",
    content=CurrentMirror(name="current_mirror_core", kind="nmos", w=2.0, l=1.0, fingers=1, ratio=(1, 2, 2),
                          diode=True),
)

# the delta-VBE pair of the brown-out monitor, 1:8 in a 3 x 3 common centroid
NPN_PAIR = Ringed(
    name="npn_pair",
    content=Buried(name="npn_pair_buried", content=NpnPair(name="npn_pair_core", n=8)),
)

# a bias mirror kept apart from substrate noise by a buried ring
BURIED_RING = Ringed(
    name="buried_ring",
    content=Buried(
        name="buried_ring_guard",
        content=CurrentMirror(name="buried_ring_core", kind="nmos", w=2.0, l=1.0, fingers=1, ratio=(1, 2, 2),
                              diode=True),
    ),
)

# four rppd segments of the bias reference's size in series, a dummy at each end
RESISTOR = Ringed(
    name="resistor",
    content=Resistor(name="resistor_core", w=1.0, l=7.4, segments=4, dummies=1),
)

# logic gates, the inverter in two fingers
INVERTER = Ringed(name="inverter", content=Inverter(name="inverter_core", w_n=1.0, w_p=2.0, fingers=2))

NAND2 = Ringed(name="nand2", content=Nand2(name="nand2_core", w_n=1.0, w_p=1.0))

NOR2 = Ringed(name="nor2", content=Nor2(name="nor2_core", w_n=0.5, w_p=2.0))

DFF = Ringed(name="dff", content=Dff(name="dff_core", w_n=0.5, w_p=1.0))

EXAMPLES = [CAP_ARRAY, SWITCH_PAIR, DIFF_PAIR, CURRENT_MIRROR, NPN_PAIR, BURIED_RING, RESISTOR, INVERTER, NAND2, NOR2, DFF]
