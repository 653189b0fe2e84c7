from .bias import Dac3Bias
from .core import Dac3Core, SWITCHES
from .latches import Dac3Latches

__all__ = ["Dac3Bias", "Dac3Core", "Dac3Latches", "SWITCHES"]
