# a channel of five tracks at 1 um along the row and two between neighbours
[top]
tracks = ["a", "b", "c", "d", "e"]
between = ["f", "g"]
pitch_um = 1.0
