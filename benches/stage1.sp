* stage 1 at 134.2 kHz: gain, both -3 dB edges, input noise and current, loaded by stage 2
vdd vdd 0 {vdd}
xbias vdd 0 vcm1 vcm2 vbn tp1b tn1b tp2 tn2 tc1b tc2 to1b to2 tb tb tb tb bias_bank
vtb tb 0 1.0
* the stage's tails through zero sources, so that its current can be read
vtp tp1b tp1 0
vtc tc1b tc1 0
vto to1 to1b 0
vdds vdd vdd1 0
* the antenna side: 200 pF coupling capacitors and a differential source about 0 V
vsrc src 0 dc 0 ac 1
esp sp 0 src 0 0.5
esn sn 0 src 0 -0.5
cip sp inp 200p
cin sn inn 200p
xdut vdd1 0 inp inn outp outn vcm1 tp1 tn1b tc1 to1 dpamp1
xload vdd 0 outp outn o2p o2n vcm2 tp2 tn2 tc2 to2 dpamp2
.control
* ngspice's own fallback settles too briefly for the offset loops, so it takes the chain's 5 ms,
* integrated with Gear as there
option method=gear
optran 1 1 1 1u 5m 0
op
let idd = (i(vtp) + i(vtc) - i(vdds)) * 1e6
echo "idd_ua = $&idd"
let vout = v(outp) - v(outn)
let dc_mv = vout * 1e3
echo "vout_dc_mv = $&dc_mv"
ac dec 40 100 100meg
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
