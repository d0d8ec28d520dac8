from alops.prim.caparray import CapArray
from alops.prim.mirror import Mirror
from alops.prim.pair import Pair
from alops.prim.resarray import ResArray
from alops.prim.ring import Ring

__all__ = ["CapArray", "Mirror", "Pair", "ResArray", "Ring"]
