.subckt bias_bank VDD VSS VCM VBN TP1 TN1 TP2 TN2 TC1 TC2 TO1 TO2 TB1 TB2 TB3 TB4

* core
* The rppd sits between the two gates, not under the k units, so that every source stays at VSS
* and the pair's dVGS of n UT ln K falls across it.
xm1 shared VBN VSS VSS sg13_hv_nmos w={bias.nmos.w}u l={bias.nmos.l}u ng=1
* repeat bias.k
xm2_{n} vbp shared VSS VSS sg13_hv_nmos w={bias.nmos.w}u l={bias.nmos.l}u ng=1
xr1 VBN shared VSS rppd w={bias.resistor.w}u l={bias.resistor.l}u b={bias.resistor.b}
xm3 vbp vbp VDD VDD sg13_hv_pmos w={bias.pmos.w}u l={bias.pmos.l}u ng=1
xm4 VBN vbp VDD VDD sg13_hv_pmos w={bias.pmos.w}u l={bias.pmos.l}u ng=1

* start-up
* The chain holds start high while the core is off. Once the shared gate rises, xsense pulls
* start to VSS and xstart is left with VGS below zero. The chain is written out because a
* repeated line cannot name its neighbour's node, and bias.py checks its current at this depth.
xchain1 VDD chain1 chain1 VDD sg13_hv_pmos w={bias.startup.chain_w}u l={bias.startup.chain_l}u ng=1
xchain2 chain1 chain2 chain2 chain1 sg13_hv_pmos w={bias.startup.chain_w}u l={bias.startup.chain_l}u ng=1
xchain3 chain2 chain3 chain3 chain2 sg13_hv_pmos w={bias.startup.chain_w}u l={bias.startup.chain_l}u ng=1
xchain4 chain3 chain4 chain4 chain3 sg13_hv_pmos w={bias.startup.chain_w}u l={bias.startup.chain_l}u ng=1
xchain5 chain4 chain5 chain5 chain4 sg13_hv_pmos w={bias.startup.chain_w}u l={bias.startup.chain_l}u ng=1
xchain6 chain5 chain6 chain6 chain5 sg13_hv_pmos w={bias.startup.chain_w}u l={bias.startup.chain_l}u ng=1
xchain7 chain6 start start chain6 sg13_hv_pmos w={bias.startup.chain_w}u l={bias.startup.chain_l}u ng=1
xsense start shared VSS VSS sg13_hv_nmos w={bias.nmos_fine.w}u l={bias.nmos_fine.l}u ng=1
xstart vbp start VBN VSS sg13_hv_nmos w={bias.startup.start_w}u l={bias.startup.start_l}u ng=1

* stage tails
* repeat bias.units.tp1
xtp1_{n} TP1 vbp VDD VDD sg13_hv_pmos w={bias.pmos.w}u l={bias.pmos.l}u ng=1
* repeat bias.units.tn1
xtn1_{n} TN1 VBN VSS VSS sg13_hv_nmos w={bias.nmos.w}u l={bias.nmos.l}u ng=1
* repeat bias.units.tp2
xtp2_{n} TP2 vbp VDD VDD sg13_hv_pmos w={bias.pmos.w}u l={bias.pmos.l}u ng=1
* repeat bias.units.tn2
xtn2_{n} TN2 VBN VSS VSS sg13_hv_nmos w={bias.nmos.w}u l={bias.nmos.l}u ng=1

* offset-loop tails
* repeat bias.units.tc1
xtc1_{n} TC1 vbp VDD VDD sg13_hv_pmos w={bias.pmos.w}u l={bias.pmos.l}u ng=1
* repeat bias.units.tc2
xtc2_{n} TC2 vbp VDD VDD sg13_hv_pmos w={bias.pmos.w}u l={bias.pmos.l}u ng=1
* repeat bias.units.to1
xto1_{n} TO1 shared VSS VSS sg13_hv_nmos w={bias.nmos_fine.w}u l={bias.nmos_fine.l}u ng=1
* repeat bias.units.to2
xto2_{n} TO2 shared VSS VSS sg13_hv_nmos w={bias.nmos_fine.w}u l={bias.nmos_fine.l}u ng=1

* band-pass tails: its two pairs on the core's units, its OTAs on the fine ones
* repeat bias.units.tb1
xtb1_{n} TB1 VBN VSS VSS sg13_hv_nmos w={bias.nmos.w}u l={bias.nmos.l}u ng=1
* repeat bias.units.tb2
xtb2_{n} TB2 VBN VSS VSS sg13_hv_nmos w={bias.nmos.w}u l={bias.nmos.l}u ng=1
* repeat bias.units.tb3
xtb3_{n} TB3 shared VSS VSS sg13_hv_nmos w={bias.nmos_fine.w}u l={bias.nmos_fine.l}u ng=1
* repeat bias.units.tb4
xtb4_{n} TB4 shared VSS VSS sg13_hv_nmos w={bias.nmos_fine.w}u l={bias.nmos_fine.l}u ng=1

* common-mode reference
* repeat bias.units.vcm
xvcm_{n} VCM vbp VDD VDD sg13_hv_pmos w={bias.pmos.w}u l={bias.pmos.l}u ng=1
* repeat bias.units.follower
xfollow_{n} VSS level VCM VCM sg13_hv_pmos w={bias.pmos.w}u l={bias.pmos.l}u ng=1
xfeed level vbp VDD VDD sg13_hv_pmos w={bias.pmos_fine.w}u l={bias.pmos_fine.l}u ng=1
xlevel VSS VSS level level sg13_hv_pmos w={bias.vcm.level_w}u l={bias.vcm.level_l}u ng=1
.ends bias_bank
