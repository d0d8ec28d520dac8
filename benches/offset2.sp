* stage 2 residual output offset under mismatch, no offset applied
vdd vdd 0 {vdd}
xbias vdd 0 vcm1 vcm2 vbn tp1 tn1 tp2 tn2 tc1 tc2 to1 to2 tb tb tb tb bias_bank
vtb tb 0 1.0
esp inp vcm1 0 0 0
esn inn vcm1 0 0 0
xdut vdd 0 inp inn outp outn vcm2 tp2 tn2 tc2 to2 dpamp2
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
.endc
.end
