from .mos import UprightMos
from .tap import TapStrip

__all__ = ["UprightMos", "TapStrip"]
