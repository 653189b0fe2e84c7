from .kit import Kit, KitError
from .placement import Cell, Device, Guard, Instance, Ring, Template, Transform

__all__ = ["Kit", "KitError", "Cell", "Device", "Guard", "Instance", "Ring", "Template", "Transform"]
