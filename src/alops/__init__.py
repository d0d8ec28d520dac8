from alops.prim.caparray import CapArray
from alops.prim.mirror import Mirror
from alops.prim.pair import Pair
from alops.prim.ring import Ring

__all__ = ["CapArray", "Mirror", "Pair", "Ring"]
