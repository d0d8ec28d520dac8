"""The README's Python calls as a user types them, drawing into the folder given as the argument."""
import sys
from pathlib import Path

from alops import CapArray, Mirror, Pair, Ring

out = Path(sys.argv[1])
pair = Pair(kind="stacked", w=10, l=4, fingers=4, centroid="ABBA", dummies=1, out=out)
Mirror(ratio="1:4", l=8, out=out)
CapArray(c="5p", unit="0.25p", centroid=True, out=out)
ring = Ring(type="psub", around=pair, out=out)
print(ring.gds().name, pair.spice().name)
