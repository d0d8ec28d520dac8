bias bank (schematic only: probes devices): mirror outputs, supply current, reference and VCM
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
icm 0 vcm dc 0
xdut vdd 0 vcm vbn tp1 tn1 tp2 tn2 tc1 tc2 to1 to2 tb1 tb2 tb3 tb4 bias_bank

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

* VCM, and its shift for 5 nA either way
let vcm_v = v(vcm)
echo "vcm_v = $&vcm_v"
set vcm_op = $&vcm_v
let tails = 1e-9 * (tc1_na + tc2_na)
set tails = $&tails
alter icm dc=5n
op
let vcm_in_mv = 1e3 * (v(vcm) - $vcm_op)
echo "vcm_in_mv = $&vcm_in_mv"
alter icm dc=-5n
op
let vcm_out_mv = 1e3 * (v(vcm) - $vcm_op)
echo "vcm_out_mv = $&vcm_out_mv"

* VCM with both loops' correction tails returned through the stage loads
alter icm dc=$tails
op
let vcm_tails_mv = 1e3 * (v(vcm) - $vcm_op)
echo "vcm_tails_mv = $&vcm_tails_mv"
.endc
.end
