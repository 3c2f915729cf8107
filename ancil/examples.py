"""The example instances signed off in signoff/primitives.toml."""

from ancil.primitives import CapArray, Ringed, SwitchPair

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

EXAMPLES = [CAP_ARRAY, SWITCH_PAIR]
