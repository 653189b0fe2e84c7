from .bias import Dac3Bias
from .core import Dac3Core, SWITCHES
from .latches import Dac3Latches
from .top import Dac3

__all__ = ["Dac3", "Dac3Bias", "Dac3Core", "Dac3Latches", "SWITCHES"]
