"""The example instances signed off in signoff/primitives.toml."""

from ancil.primitives import SubstrateRing

RING = SubstrateRing(name="substrate_ring", inner_w=10.0, inner_h=6.0)

EXAMPLES = [RING]
