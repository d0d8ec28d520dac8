from alops.prim.pair import Pair

__all__ = ["Pair"]
