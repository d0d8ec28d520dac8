from alops.prim.mirror import Mirror
from alops.prim.pair import Pair

__all__ = ["Mirror", "Pair"]
