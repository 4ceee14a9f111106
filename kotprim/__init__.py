from .cell import Cell
from .primitives.caparray import CapArray
from .primitives.diffpair import DiffPair
from .primitives.guardring import GuardRing
from .primitives.mirror import Mirror
from .primitives.resarray import ResArray
from .primitives.transistor import Transistor

PRIMITIVES = {"mirror": Mirror, "diffpair": DiffPair, "caparray": CapArray, "guardring": GuardRing,
              "resarray": ResArray, "transistor": Transistor}

__all__ = ["CapArray", "Cell", "DiffPair", "GuardRing", "Mirror", "PRIMITIVES", "ResArray", "Transistor"]
