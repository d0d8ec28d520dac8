.subckt bias_bank VDD VSS VCM1 VCM2 VBN TP1 TN1 TP2 TN2 TC1 TC2 TO1 TO2 TB1 TB2 TB3 TB4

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
* The chain holds start high while the core is off, and xkick lifts it with a supply step, which
* the chain's few picoamperes would take milliseconds to do. Once VBN rises, xsense pulls start
* to VSS and xstart is left with VGS below zero. xsense watches VBN, not the shared gate: with
* start held high, xstart can lift VBN far enough that M1 pins the shared gate near VSS, and a
* sense on that gate would then never release it. The chain is written out because a repeated
* line cannot name its neighbour's node, and bias.py checks its current at this depth.
xchain1 VDD chain1 chain1 VDD sg13_hv_pmos w={bias.startup.chain_w}u l={bias.startup.chain_l}u ng=1
xchain2 chain1 chain2 chain2 chain1 sg13_hv_pmos w={bias.startup.chain_w}u l={bias.startup.chain_l}u ng=1
xchain3 chain2 chain3 chain3 chain2 sg13_hv_pmos w={bias.startup.chain_w}u l={bias.startup.chain_l}u ng=1
xchain4 chain3 chain4 chain4 chain3 sg13_hv_pmos w={bias.startup.chain_w}u l={bias.startup.chain_l}u ng=1
xchain5 chain4 chain5 chain5 chain4 sg13_hv_pmos w={bias.startup.chain_w}u l={bias.startup.chain_l}u ng=1
xchain6 chain5 chain6 chain6 chain5 sg13_hv_pmos w={bias.startup.chain_w}u l={bias.startup.chain_l}u ng=1
xchain7 chain6 start start chain6 sg13_hv_pmos w={bias.startup.chain_w}u l={bias.startup.chain_l}u ng=1
xsense start VBN VSS VSS sg13_hv_nmos w={bias.nmos_fine.w}u l={bias.nmos_fine.l}u ng=1
xstart vbp start VBN VSS sg13_hv_nmos w={bias.startup.start_w}u l={bias.startup.start_l}u ng=1
* xkick's plus plate, where the kit model puts its 55 mOhm series resistor, is on VDD: on start,
* which carries only picoamperes, that resistor's node left ngspice's operating point unsolved
* at ff_cold
xkick VDD start cap_cmim w={bias.startup.kick_w}u l={bias.startup.kick_l}u

* bias lines: each held to its rail at the carrier, so that the band-pass, whose output swings
* rail to rail on a 1 mV burst, does not modulate every tail through them (30 mV peak to peak on
* VBN without, 2.7 mV with, in a 124.2 kHz burst at tt). The plus plate, with the kit model's
* series resistor, is on the rail.
xdecn VSS VBN cap_cmim w={bias.decouple.w}u l={bias.decouple.l}u
xdecp VDD vbp cap_cmim w={bias.decouple.w}u l={bias.decouple.l}u

* stage tails; stage 1's are rows with a shorted dummy at each end
* row bias.units.tp1 dummies 1
xtp1_{n} TP1 vbp VDD VDD sg13_hv_pmos w={bias.pmos.w}u l={bias.pmos.l}u ng=1
* row bias.units.tn1 dummies 1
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

* common-mode references, one a stage
* A reference shared by both stages closed a DC loop through stage 2's tail and loads that folded
* ngspice's gmin and source stepping (design review DR27). Each follower sinks its own stage's
* correction tail, which comes back through the loads. Stage 1's is fed a whole unit besides,
* because what its loads return is the difference of two 0.8 uA tails, about 80 nA with a sigma
* of 25 nA over mismatch; stage 2's returns its 0.25 uA correction tail and needs only a fine unit
* to stay on.
* repeat bias.units.vcm1
xvcm1_{n} VCM1 vbp VDD VDD sg13_hv_pmos w={bias.pmos.w}u l={bias.pmos.l}u ng=1
* repeat bias.units.follower1
xfollow1_{n} VSS level VCM1 VCM1 sg13_hv_pmos w={bias.pmos.w}u l={bias.pmos.l}u ng=1
* repeat bias.units.vcm2
xvcm2_{n} VCM2 vbp VDD VDD sg13_hv_pmos w={bias.pmos_fine.w}u l={bias.pmos_fine.l}u ng=1
* repeat bias.units.follower2
xfollow2_{n} VSS level VCM2 VCM2 sg13_hv_pmos w={bias.pmos.w}u l={bias.pmos.l}u ng=1
xfeed level vbp VDD VDD sg13_hv_pmos w={bias.pmos_fine.w}u l={bias.pmos_fine.l}u ng=1
xlevel VSS VSS level level sg13_hv_pmos w={bias.vcm.level_w}u l={bias.vcm.level_l}u ng=1
.ends bias_bank
