# a pair whose ptap1 area needs seven significant digits: 162.14 um by 0.78 um is 126.4692 um2,
# which the kit's LVS deck refused when written as 126.469p

[tap_round]
primitive = "pair"
kind = "nmos"
w = 0.3
l = 9.735
fingers = 8
centroid = "ABBA"
dummies = 0
