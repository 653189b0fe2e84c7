from .bias import Dac3Bias
from .core import Dac3Core, SWITCHES

__all__ = ["Dac3Bias", "Dac3Core", "SWITCHES"]
