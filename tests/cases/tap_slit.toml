# a stacked pair whose 235.57 um taps put their metal 5 nm short of the end rail strips, a slit
# that failed M1.b before the generator bridged it

[tap_slit]
primitive = "pair"
kind = "stacked"
w = 0.605
l = 8.415
fingers = 20
centroid = "ABAB"
dummies = 3
