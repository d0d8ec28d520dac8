* a .param chain as optimise.param_text writes it, cut down to the loads and one device a stage
.subckt rxchain VDD VSS VINP VINN VOUT
xs1 VDD VSS VINP VINN o1p o1n vcm1 tp1 tn1 tc1 to1 dpamp1
xs2 VDD VSS o1p o1n o2p o2n vcm2 tp2 tn2 tc2 to2 dpamp2
.ends rxchain
.subckt dpamp1 VDD VSS INP INN OUTP OUTN VCM TP TN TC TO
* input pairs, opposite-stacked on one current
xn1 OUTN INP TN VSS sg13_hv_nmos w={stage1_nmos_w*1e-6} l={stage1_nmos_l*1e-6} ng=1 m=1
* loads to the common-mode reference
xrp OUTP VCM VSS rppd w=0.5u l={stage1_load_l*1e-6}
xrn OUTN VCM VSS rppd w=0.5u l={stage1_load_l*1e-6}
xrip INP VCM VSS rppd w=0.5u l=98.185u
.ends dpamp1
.subckt dpamp2 VDD VSS INP INN OUTP OUTN VCM TP TN TC TO
xp1 OUTN INP TP VDD sg13_hv_pmos w={stage2_pmos_w*1e-6} l={stage2_pmos_l*1e-6} ng=1 m=1
xrp OUTP VCM VSS rppd w=0.5u l=1634.57u
xrn VCM OUTN VSS rppd w=0.5u l=1634.57u
.ends dpamp2
.subckt bandpass VDD VSS INP INN VOUT VCM TB1 TB2 TB3 TB4
xa1 x INP tail VSS sg13_hv_nmos w={bandpass_input_w*1e-6} l={bandpass_input_l*1e-6} ng=1 m=1
xrf VCM REF VSS rppd w=0.5u l=1968.95u
.ends bandpass
