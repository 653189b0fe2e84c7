from .core import Dac3Core, SWITCHES

__all__ = ["Dac3Core", "SWITCHES"]
