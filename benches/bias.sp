bias bank (schematic only: probes devices): mirror outputs, supply current, reference, VCM1 and VCM2
vdd vdd 0 {vdd}

* outputs at the stage nodes they feed
* The correction pairs' sources sit near VCM plus a VSG of about 1 V, so TC is held at 2.4 V.
vtp1 tp1 0 2.0
vtp2 tp2 0 2.0
vtc1 tc1 0 2.4
vtc2 tc2 0 2.4
vtn1 tn1 0 1.0
vtn2 tn2 0 1.0
vto1 to1 0 1.0
vto2 to2 0 1.0
vtb1 tb1 0 1.0
vtb2 tb2 0 1.0
vtb3 tb3 0 1.0
vtb4 tb4 0 1.0
* each stage's correction tail as it comes back through the loads
icm1 0 vcm1 dc 0
icm2 0 vcm2 dc 0
xdut vdd 0 vcm1 vcm2 vbn tp1 tn1 tp2 tn2 tc1 tc2 to1 to2 tb1 tb2 tb3 tb4 bias_bank

.control
op
let iref = @n.xdut.xm1.nsg13_hv_nmos[ids]
let gm = @n.xdut.xm1.nsg13_hv_nmos[gm]
let iref_na = 1e9 * iref
let gm_us = 1e6 * gm
let r_mohm = 1e-6 * (v(vbn) - v(xdut.shared)) / iref
echo "iref_na = $&iref_na"
echo "gm_us = $&gm_us"
echo "r_mohm = $&r_mohm"

* output currents
let tp1_na = 1e9 * i(vtp1)
let tp2_na = 1e9 * i(vtp2)
let tc1_na = 1e9 * i(vtc1)
let tc2_na = 1e9 * i(vtc2)
let tn1_na = -1e9 * i(vtn1)
let tn2_na = -1e9 * i(vtn2)
let to1_na = -1e9 * i(vto1)
let to2_na = -1e9 * i(vto2)
let tb1_na = -1e9 * i(vtb1)
let tb2_na = -1e9 * i(vtb2)
let tb3_na = -1e9 * i(vtb3)
let tb4_na = -1e9 * i(vtb4)
echo "tb1_na = $&tb1_na"
echo "tb2_na = $&tb2_na"
echo "tb3_na = $&tb3_na"
echo "tb4_na = $&tb4_na"
echo "tp1_na = $&tp1_na"
echo "tn1_na = $&tn1_na"
echo "tp2_na = $&tp2_na"
echo "tn2_na = $&tn2_na"
echo "tc1_na = $&tc1_na"
echo "tc2_na = $&tc2_na"
echo "to1_na = $&to1_na"
echo "to2_na = $&to2_na"

* supply current, and the bank's own without the pmos outputs
let idd_ua = -1e6 * i(vdd)
let ibank_ua = idd_ua - 1e-3 * (tp1_na + tp2_na + tc1_na + tc2_na)
echo "idd_ua = $&idd_ua"
echo "ibank_ua = $&ibank_ua"

* each reference with its stage's correction tail returned, as in the chain, and its shift
* for 5 nA more and less
let tails1 = 1e-9 * tc1_na
let tails2 = 1e-9 * tc2_na
let more1 = tails1 + 5e-9
let more2 = tails2 + 5e-9
let less1 = tails1 - 5e-9
let less2 = tails2 - 5e-9
set tails1 = $&tails1
set tails2 = $&tails2
set more1 = $&more1
set more2 = $&more2
set less1 = $&less1
set less2 = $&less2
alter icm1 dc=$tails1
alter icm2 dc=$tails2
op
let vcm1_v = v(vcm1)
let vcm2_v = v(vcm2)
echo "vcm1_v = $&vcm1_v"
echo "vcm2_v = $&vcm2_v"
set vcm1_op = $&vcm1_v
set vcm2_op = $&vcm2_v
alter icm1 dc=$more1
alter icm2 dc=$more2
op
let vcm1_in_mv = 1e3 * (v(vcm1) - $vcm1_op)
let vcm2_in_mv = 1e3 * (v(vcm2) - $vcm2_op)
echo "vcm1_in_mv = $&vcm1_in_mv"
echo "vcm2_in_mv = $&vcm2_in_mv"
alter icm1 dc=$less1
alter icm2 dc=$less2
op
let vcm1_out_mv = 1e3 * (v(vcm1) - $vcm1_op)
let vcm2_out_mv = 1e3 * (v(vcm2) - $vcm2_op)
echo "vcm1_out_mv = $&vcm1_out_mv"
echo "vcm2_out_mv = $&vcm2_out_mv"
.endc
.end
