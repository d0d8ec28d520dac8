# an nwell ring around a narrow PMOS pair, whose strap once ended 60 nm short of the tap metal
# below the port's strip and left a Metal1 notch under M1.b

[pair_narrow_pmos]
primitive = "pair"
kind = "pmos"
w = 0.325
l = 5.725
fingers = 4
centroid = "ABBA"
dummies = 3

[ring_narrow_pmos]
primitive = "ring"
type = "nwell"
around = "pair_narrow_pmos"
