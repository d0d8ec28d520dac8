* cells dpamp1=stage1 dpamp2=stage2
* double-pair stage with its offset loop (thesis Figs. 23 to 25); tails from bias_bank:
* TP and TC are sourced, TN and TO sunk
.subckt {cell} VDD VSS INP INN OUTP OUTN VCM TP TN TC TO
* input pairs, opposite-stacked on one current
xn1 OUTN INP TN VSS sg13_hv_nmos w={this.nmos.w}u l={this.nmos.l}u ng=1 m=1
xn2 OUTP INN TN VSS sg13_hv_nmos w={this.nmos.w}u l={this.nmos.l}u ng=1 m=1
xp1 OUTN INP TP VDD sg13_hv_pmos w={this.pmos.w}u l={this.pmos.l}u ng=1 m=1
xp2 OUTP INN TP VDD sg13_hv_pmos w={this.pmos.w}u l={this.pmos.l}u ng=1 m=1
* loads to the common-mode reference
xrp OUTP VCM VSS rppd w={this.load.w}u l={this.load.l}u
xrn OUTN VCM VSS rppd w={this.load.w}u l={this.load.l}u
* input bias resistors, stage 1 only
* repeat this.ri.count
xrip INP VCM VSS rppd w={this.ri.w}u l={this.ri.l}u
* repeat this.ri.count
xrin INN VCM VSS rppd w={this.ri.w}u l={this.ri.l}u
* offset loop: symmetric OTA, non-inverting from OUTP, integrating on CR
xo1 a OUTN TO VSS sg13_hv_nmos w={this.loop.ota.w}u l={this.loop.ota.l}u ng=1 m=1
xo2 b OUTP TO VSS sg13_hv_nmos w={this.loop.ota.w}u l={this.loop.ota.l}u ng=1 m=1
xm1 a a VDD VDD sg13_hv_pmos w={this.loop.mirror_p.w}u l={this.loop.mirror_p.l}u ng=1 m=1
xm2 b b VDD VDD sg13_hv_pmos w={this.loop.mirror_p.w}u l={this.loop.mirror_p.l}u ng=1 m=1
xm3 c a VDD VDD sg13_hv_pmos w={this.loop.mirror_p.w}u l={this.loop.mirror_p.l}u ng=1 m=1
xm4 OTA b VDD VDD sg13_hv_pmos w={this.loop.mirror_p.w}u l={this.loop.mirror_p.l}u ng=1 m=1
xm5 c c VSS VSS sg13_hv_nmos w={this.loop.mirror_n.w}u l={this.loop.mirror_n.l}u ng=1 m=1
xm6 OTA c VSS VSS sg13_hv_nmos w={this.loop.mirror_n.w}u l={this.loop.mirror_n.l}u ng=1 m=1
xcr OTA VSS cap_cmim w={this.loop.capacitor.w}u l={this.loop.capacitor.l}u
* correction pair: OTA high takes current from OUTP and gives it to OUTN
xc1 OUTP OTA TC VDD sg13_hv_pmos w={this.loop.correction.w}u l={this.loop.correction.l}u ng=1 m=1
xc2 OUTN VCM TC VDD sg13_hv_pmos w={this.loop.correction.w}u l={this.loop.correction.l}u ng=1 m=1
.ends {cell}
