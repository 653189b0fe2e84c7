from .matched import Mirror, Pair
from .unit_array import UnitArray
from .common_centroid import CommonCentroid, mirrored_order
from .guard_ring import GuardRing

__all__ = ["Mirror", "Pair", "UnitArray", "CommonCentroid", "mirrored_order", "GuardRing"]
