* wiring_stage: a hand-written extracted stage for alops size wiring, its strings renumbered
.subckt dpamp VDD VSS INP INN OUTP OUTN VCM TP TN TC TO
X0 OUTP net_a VSS rppd l=10u w=0.5u b=0
X1 net_b net_a VSS rppd l=10u w=0.5u b=0
X2 net_b VCM VSS rppd l=10u w=0.5u b=0
X3 OUTN net_c VSS rppd l=10u w=0.5u b=0
X4 net_c net_d VSS rppd l=10u w=0.5u b=0
X5 VCM net_d VSS rppd l=10u w=0.5u b=0
X6 VSS VSS VSS rppd l=10u w=0.5u b=0
X7 OUTP INN TN VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=1u pre_layout=0
X8 TN INP OUTN VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=1u pre_layout=0
Cw0 OUTP VSS 10f
Cw1 OUTP VDD 2f
Cw2 OUTP OUTN 5f
Cw3 OUTN VSS 7f
Cw4 OUTP INN 1f
Cw5 OUTN INP 1.5f
Cw6 INP INN 3f
Cw7 INP VSS 4f
Cw8 INN VCM 6f
Cw9 OUTP INP 0.5f
Cw10 net_a VSS 1f
Cw11 net_a net_c 2f
Cw12 net_a net_b 0.4f
Cw13 net_b net_body 0.2f
Cw14 net_d VDD 0.3f
Cw15 net_c OUTP 0.25f
Rfloat0 net_body 0 1e15
.ends dpamp
