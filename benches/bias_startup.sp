bias bank start-up (schematic only: probes devices): supply step, and the start-up leg with the core held off and running
vdd vdd 0 {vdd}

* outputs held as in the bias bench
vtp1 tp1 0 2.0
vtp2 tp2 0 2.0
vtc1 tc1 0 2.4
vtc2 tc2 0 2.4
vtn1 tn1 0 1.0
vtn2 tn2 0 1.0
vto1 to1 0 1.0
vto2 to2 0 1.0
vtb tb 0 1.0
xdut vdd 0 vcm1 vcm2 vbn tp1 tn1 tp2 tn2 tc1 tc2 to1 to2 tb tb tb tb bias_bank

* a third bank on a supply that steps from 0 in 10 us. Its own source keeps the steady supply of
* the other two out of the step: when the operating point needs ngspice's transient fallback, the
* sources take their values at time 0, and a stepped supply shared with xdut would be at 0 V.
vstep vstep 0 dc {vdd} pwl(0 0 10u {vdd})
xstep vstep 0 vcm1s vcm2s vbns tp1 tn1 tp2 tn2 tc1 tc2 to1 to2 tb tb tb tb bias_bank

* a second bank on the full supply, its core held in the zero-current state
vheld held 0 {vdd}
vhold vbnh 0 0
xheld held 0 vcm1h vcm2h vbnh tp1 tn1 tp2 tn2 tc1 tc2 to1 to2 tb tb tb tb bias_bank

.save v(vbn) v(vcm1) v(vcm2) v(vbns) v(vcm1s) v(vcm2s) i(vhold) @n.xdut.xm1.nsg13_hv_nmos[ids] @n.xstep.xm1.nsg13_hv_nmos[ids]

.control
op
let iref = @n.xdut.xm1.nsg13_hv_nmos[ids]
let iref_na = 1e9 * iref
let vbn = v(vbn)
let vcm1 = v(vcm1)
let vcm2 = v(vcm2)
echo "iref_na = $&iref_na"
set iref_op = $&iref
set vbn_op = $&vbn
set vcm1_op = $&vcm1
set vcm2_op = $&vcm2

* the leg's share of I_ref, held and running. The start-up device's current is taken from
* the currents about VBN (hold source, M4, M1), so that a bank without it still prints 0.
let kick = i(vhold) - @n.xheld.xm4.nsg13_hv_pmos[ids] + @n.xheld.xm1.nsg13_hv_nmos[ids]
let held_pct = 100 * kick / iref
let leg = @n.xdut.xchain1.nsg13_hv_pmos[ids] + iref - @n.xdut.xm4.nsg13_hv_pmos[ids]
let running_pct = 100 * leg / iref
let kick_ok = held_pct ge 20
let quiet_ok = running_pct lt 1
echo "held_pct = $&held_pct"
echo "running_pct = $&running_pct"
echo "kick_ok = $&kick_ok"
echo "quiet_ok = $&quiet_ok"
set kick_ok = $&kick_ok
set quiet_ok = $&quiet_ok

* supply step: the last time outside a 10 mV band about the live operating point
tran 0.2u 1m 0 2u
let late = time * (abs(v(vbns) - $vbn_op) gt 0.01)
let t_vbn_us = 1e6 * vecmax(late)
let late = time * ((abs(v(vcm1s) - $vcm1_op) gt 0.01) or (abs(v(vcm2s) - $vcm2_op) gt 0.01))
let t_vcm_us = 1e6 * vecmax(late)
let t_ready_us = max(t_vbn_us, t_vcm_us)
let current = @n.xstep.xm1.nsg13_hv_nmos[ids]
let iref_end_pct = 100 * (current[length(current) - 1] - $iref_op) / $iref_op
* settled: in the band within the first half of the run, and I_ref at its end within 1 %
let settled_ok = (t_ready_us lt 500) and (abs(iref_end_pct) lt 1)
let startup_ok = $kick_ok and $quiet_ok and settled_ok
echo "t_vbn_us = $&t_vbn_us"
echo "t_vcm_us = $&t_vcm_us"
echo "t_ready_us = $&t_ready_us"
echo "iref_end_pct = $&iref_end_pct"
echo "settled_ok = $&settled_ok"
echo "startup_ok = $&startup_ok"
.endc
.end
