* views_netcap: a hand-written extracted stage for alops netcap
.subckt stage VDD VSS INP OUTP OUTN TN
X0 OUTP INP TN VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=1u
Cw0 OUTP VSS 10f
Cw1 OUTP VDD 2.5e-15
Cw2 OUTP OUTN 4fF
Cw3 OUTN OUTP 1.5f
Cw4 OUTP net_1 3f
Cw5 OUTP OUTP 7f
Cw6 ota VSS 0.02p
Cw7 OTA c 1f
Cw8 b OTA 1f
Cw9 vss OUTN 6f
Rfloat0 net_1 0 1e15
.ends stage
