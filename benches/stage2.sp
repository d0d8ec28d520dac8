* stage 2 at 134.2 kHz: gain, both -3 dB edges, input noise and current, loaded by the band-pass input pair
vdd vdd 0 {vdd}
xbias vdd 0 vcm1 vcm2 vbn tp1 tn1 tp2b tn2 tc1 tc2b to1 to2b tb tb tb tb bias_bank
vtb tb 0 1.0
vtp tp2b tp2 0
vtc tc2b tc2 0
vto to2 to2b 0
vdds vdd vdd2 0
* DC-coupled, as from stage 1's outputs about VCM1
vsrc src 0 dc 0 ac 1
esp inp vcm1 src 0 0.5
esn inn vcm1 src 0 -0.5
xdut vdd2 0 inp inn outp outn vcm2 tp2 tn2 tc2 to2 dpamp2
* the band-pass input pair with its tail, as stage 2 sees it
xload vdd 0 outp outn s bpload
iload s 0 dc 0.32u
.control
* ngspice's own fallback settles too briefly for the offset loops, so it takes the chain's 5 ms,
* integrated with Gear as there
option method=gear
optran 1 1 1 1u 5m 0
op
let idd = (i(vtp) + i(vtc) - i(vdds)) * 1e6
echo "idd_ua = $&idd"
let dc_mv = (v(outp) - v(outn)) * 1e3
echo "vout_dc_mv = $&dc_mv"
ac dec 40 10 100meg
let g = vdb(outp, outn)
meas ac gain find g at=134.2k
meas ac peak max g
let limit = peak - 3
meas ac flo when g=limit rise=1
meas ac fhi when g=limit fall=last
let gain_db = gain
let f3db_lo_khz = flo / 1e3
let f3db_hi_khz = fhi / 1e3
echo "gain_db = $&gain_db"
echo "f3db_lo_khz = $&f3db_lo_khz"
echo "f3db_hi_khz = $&f3db_hi_khz"
noise v(outp, outn) vsrc lin 1 134.2k 134.2k
setplot noise1
let vn_nv = inoise_spectrum * 1e9
echo "vn_nv = $&vn_nv"
.endc
.end
