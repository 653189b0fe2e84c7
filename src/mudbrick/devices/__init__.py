from .mos import UprightMos
from .resistor import PolyResistor
from .tap import TapStrip

__all__ = ["UprightMos", "PolyResistor", "TapStrip"]
