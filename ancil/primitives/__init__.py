from ancil.primitives.buried_ring import Buried, BuriedRing
from ancil.primitives.cap_array import CapArray
from ancil.primitives.current_mirror import CurrentMirror
from ancil.primitives.diff_pair import DiffPair
from ancil.primitives.logic import Dff, Inverter, Nand2, Nor2
from ancil.primitives.npn_pair import NpnPair
from ancil.primitives.resistor import Resistor
from ancil.primitives.substrate_ring import Ringed, SubstrateRing
from ancil.primitives.switch_pair import SwitchPair

__all__ = ["Buried", "BuriedRing", "CapArray", "CurrentMirror", "DiffPair", "Dff", "Inverter", "Nand2", "Nor2", "NpnPair",
           "Resistor", "Ringed", "SubstrateRing", "SwitchPair"]
