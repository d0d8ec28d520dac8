* stage 1 offset loop: residual output offset for a DC input offset, and the loop's corner frequency
vdd vdd 0 {vdd}
xbias vdd 0 vcm1 vcm2 vbn tp1 tn1 tp2 tn2 tc1 tc2 to1 to2 tb tb tb tb bias_bank
vtb tb 0 1.0
* the input offset: 3 sigma of stage 1's own input offset: delvto_mm of the kit's HV mismatch file (7 mV NMOS, 4.5 mV PMOS) over the root of each input device's area, about 0.5 mV sigma
.param vos_mv = 1.5
vsrc src 0 dc {vos_mv * 1e-3} ac 1
esp inp vcm1 src 0 0.5
esn inn vcm1 src 0 -0.5
xdut vdd 0 inp inn outp outn vcm1 tp1 tn1 tc1 to1 dpamp1
.control
* ngspice's own fallback settles too briefly for the offset loops, so it takes the chain's 5 ms,
* integrated with Gear as there
option method=gear
optran 1 1 1 1u 5m 0
op
let residual_mv = (v(outp) - v(outn)) * 1e3
echo "residual_mv = $&residual_mv"
let vota = v(xdut.ota)
echo "vota_v = $&vota"
ac dec 40 1 10meg
let g = vdb(outp, outn)
meas ac peak max g
let limit = peak - 3
meas ac flo when g=limit rise=1
let fu_khz = flo / 1e3
echo "fu_khz = $&fu_khz"
.endc
.end
