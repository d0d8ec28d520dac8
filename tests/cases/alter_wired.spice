* a stage of the .param chain as the study's wiring writes it: the loads cut into pieces, every
* MOS in the kit's extracted mode and the wiring as capacitors
.subckt rxchain VDD VSS VINP VINN VOUT
xs1 VDD VSS VINP VINN o1p o1n vcm1 tp1 tn1 tc1 to1 dpamp1
.ends rxchain
.subckt dpamp1 VDD VSS INP INN OUTP OUTN VCM TP TN TC TO
xn1 OUTN INP TN VSS sg13_hv_nmos w={stage1_nmos_w*1e-6} l={stage1_nmos_l*1e-6} ng=1 m=1 pre_layout=0
xo1 a OUTN TO VSS sg13_hv_nmos w=4.355u l=10u ng=1 m=1 pre_layout=0
xrp_1 OUTP xrp_n1 VSS rppd w=0.5u l={((stage1_load_l*1e-6)-2.1e-06)/2}
xrp_2 xrp_n1 VCM VSS rppd w=0.5u l={((stage1_load_l*1e-6)-2.1e-06)/2}
* wiring of the drawn stage (alops size wiring), in the study's deck only
cw_outp OUTP VSS {1.25e-15}
cw_xrp_1 xrp_n1 VSS {(stage1_load_l*1e-6)*4.5e-11}
.ends dpamp1
