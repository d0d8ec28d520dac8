* gm-C band-pass of Fig. 30: the double-input OTA of Fig. 31 drives VOUT, which holds C2 and
* OTA2 as a resistor 1/G2 to VCM, and OTA1 integrates VOUT on C1 into the feedback pair.
* Tails from bias_bank: TB1 input pair, TB2 feedback pair, TB3 OTA1, TB4 OTA2.
.subckt bandpass VDD VSS INP INN VOUT VCM TB1 TB2 TB3 TB4
* double-input OTA: both pairs sum into one mirror, VOUT = B (gm1 (INP - INN) - gm2 (X - REF))
* with B the units of each PMOS output
xa1 a INN TB1 VSS sg13_hv_nmos w={bandpass.input.w}u l={bandpass.input.l}u ng=1 m=1
xa2 b INP TB1 VSS sg13_hv_nmos w={bandpass.input.w}u l={bandpass.input.l}u ng=1 m=1
xf1 a X TB2 VSS sg13_hv_nmos w={bandpass.feedback.w}u l={bandpass.feedback.l}u ng=1 m=1
xf2 b REF TB2 VSS sg13_hv_nmos w={bandpass.feedback.w}u l={bandpass.feedback.l}u ng=1 m=1
xm1 a a VDD VDD sg13_hv_pmos w={bandpass.mirror_p.w}u l={bandpass.mirror_p.l}u ng=1 m=1
xm2 b b VDD VDD sg13_hv_pmos w={bandpass.mirror_p.w}u l={bandpass.mirror_p.l}u ng=1 m=1
* repeat bandpass.mirror_p.ratio
xm3_{n} c a VDD VDD sg13_hv_pmos w={bandpass.mirror_p.w}u l={bandpass.mirror_p.l}u ng=1
* repeat bandpass.mirror_p.ratio
xm4_{n} VOUT b VDD VDD sg13_hv_pmos w={bandpass.mirror_p.w}u l={bandpass.mirror_p.l}u ng=1
xm5 c c VSS VSS sg13_hv_nmos w={bandpass.mirror_n.w}u l={bandpass.mirror_n.l}u ng=1 m=1
xm6 VOUT c VSS VSS sg13_hv_nmos w={bandpass.mirror_n.w}u l={bandpass.mirror_n.l}u ng=1 m=1
* OTA1 integrates VOUT on C1, OTA2 loads VOUT with 1/G2 to VCM
xint VDD VSS VOUT REF X TB3 ota_int
xload VDD VSS REF VOUT VOUT TB4 ota_load
* the reference gates see VCM through a low-pass, so that what their tails couple into them
* stays off VCM, which the stages' loads share
xrf VCM REF VSS rppd w={bandpass.filter.w}u l={bandpass.filter.l}u
xcf REF VSS cap_cmim w={bandpass.filter_c.w}u l={bandpass.filter_c.l}u
xc1 X VSS cap_cmim w={bandpass.c1.w}u l={bandpass.c1.l}u
xc2 VOUT VSS cap_cmim w={bandpass.c2.w}u l={bandpass.c2.l}u
.ends bandpass
