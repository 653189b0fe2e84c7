from .unit_array import UnitArray
from .common_centroid import CommonCentroid, mirrored_order
from .guard_ring import GuardRing

__all__ = ["UnitArray", "CommonCentroid", "mirrored_order", "GuardRing"]
