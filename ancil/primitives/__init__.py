from ancil.primitives.cap_array import CapArray
from ancil.primitives.substrate_ring import Ringed, SubstrateRing
from ancil.primitives.switch_pair import SwitchPair

__all__ = ["CapArray", "Ringed", "SubstrateRing", "SwitchPair"]
