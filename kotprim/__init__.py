from .cell import Cell
from .primitives.diffpair import DiffPair
from .primitives.guardring import GuardRing
from .primitives.mirror import Mirror

PRIMITIVES = {"mirror": Mirror, "diffpair": DiffPair, "guardring": GuardRing}

__all__ = ["Cell", "DiffPair", "GuardRing", "Mirror", "PRIMITIVES"]
