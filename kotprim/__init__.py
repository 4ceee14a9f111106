from .cell import Cell
from .primitives.guardring import GuardRing
from .primitives.mirror import Mirror

PRIMITIVES = {"mirror": Mirror, "guardring": GuardRing}

__all__ = ["Cell", "GuardRing", "Mirror", "PRIMITIVES"]
