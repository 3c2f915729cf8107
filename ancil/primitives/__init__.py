from ancil.primitives.cap_array import CapArray
from ancil.primitives.current_mirror import CurrentMirror
from ancil.primitives.diff_pair import DiffPair
from ancil.primitives.substrate_ring import Ringed, SubstrateRing
from ancil.primitives.switch_pair import SwitchPair

__all__ = ["CapArray", "CurrentMirror", "DiffPair", "Ringed", "SubstrateRing", "SwitchPair"]
