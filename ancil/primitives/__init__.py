from ancil.primitives.substrate_ring import Ringed, SubstrateRing

__all__ = ["Ringed", "SubstrateRing"]
