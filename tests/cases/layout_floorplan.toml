[amp]
cells = ["amp"]
tracks = ["OUTP", "OUTN", "VDD", "VSS"]
plate = "xcr"

[[amp.part]]
name = "loads"
primitive = "resarray"
strings = ["xrp", "xrn"]
segment = 50

[[amp.part]]
name = "ota"
primitive = "pair"
kind = "nmos"
a = ["xo1"]
b = ["xo2"]

[[amp.part]]
name = "mirror"
primitive = "mirror"
kind = "pmos"
reference = "xm1"
outputs = ["xm3"]

[[amp.part]]
name = "input"
primitive = "pair"
kind = "stacked"
a = ["xn1", "xp1"]
b = ["xn2", "xp2"]

[[amp.part]]
name = "correction"
primitive = "row"
kind = "pmos"
a = ["xc1"]
b = ["xc2"]
