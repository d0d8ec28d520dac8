# two capacitors without a centroid on 8.11 um units, whose PLUS and PLUS2 strips once ran into
# each other over the units and shorted the two ports

[cap_two_flat]
primitive = "caparray"
c = "300f"
unit = "100f"
c2 = "400f"
