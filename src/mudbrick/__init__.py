from .kit import Kit, KitError
from .placement import Cell, Device, Instance, Ring, Template, Transform

__all__ = ["Kit", "KitError", "Cell", "Device", "Instance", "Ring", "Template", "Transform"]
