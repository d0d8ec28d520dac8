* rxchain start-up: VDD steps from 0 to {vdd} in 10 us; the time of the last entry of VOUT into
* the 10 mV band about the live operating point, VOUT unloaded and with 0.1 pF, and the same time
* from the release of VBN held at 0.35 V with the supply on
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
* the antenna side: 200 pF coupling capacitors and a differential source about 0 V
vsrc src 0 dc 0 ac 1
esp sp 0 src 0 0.5
esn sn 0 src 0 -0.5
cip sp vinp 200p
cin sn vinn 200p
xdut vdd 0 vinp vinn vout rxchain
cload vout 0 0.1p
* the hold of VBN at 0.35 V, open until the held case closes it. Open, the switch has 1e15 Ohm
* (not the 1e12 Ohm of ngspice's default) so that it does not load VBN.
vheld held 0 dc 0.35
shold xdut.vbn held release 0 hold
vrelease release 0 dc 0
.model hold sw vt=0.5 ron=1 roff=1e15
* Gear integration, a tighter reltol and trtol: with the defaults, and with any one of these
* alone, the step at VINP collapsed to 1e-17 s at one corner or another in the first 0.2 ms, while
* VCM charges the input capacitors (tried at the three corners with steps of 2 to 20 us)
.option method=gear reltol=1e-4 trtol=1
* bench sources and labelled nets only, so that the deck runs on the extracted block too
.save v(vout) i(vdd) v(xdut.vbn)
.control
* the live operating point, with the supply at its DC value
op
let vout_op = v(vout)
let idd_op = -1e6 * i(vdd)
let vbn_op = v(xdut.vbn)
set vout_op = $&vout_op
set idd_op = $&idd_op
set vbn_op = $&vbn_op
echo "idd_op_ua = $idd_op"
echo "vbn_op_v = $vbn_op"
* a run of 30 ms, half as long again as the 20 ms limit. When the supply current at its end is
* more than 1 % from the operating point's, or VBN more than 1 mV from it (about 3 % of the
* reference current in weak inversion), the chain never reached that point within the run and
* t_ready_ms is the whole run.
foreach load 0 0.1p
  alter cload $load
  tran 2u 30m 0 20u
  let outside = time * (abs(v(vout) - $vout_op) gt 0.01)
  let t_band_ms = 1e3 * vecmax(outside)
  let last = length(time) - 1
  let idd = -1e6 * i(vdd)
  let idd_end_pct = 100 * (idd[last] - $idd_op) / $idd_op
  let vbn = v(xdut.vbn)
  let vbn_end_mv = 1e3 * (vbn[last] - $vbn_op)
  let bias_ok = (abs(idd_end_pct) lt 1) and (abs(vbn_end_mv) lt 1)
  let t_ready_ms = bias_ok * t_band_ms + (1 - bias_ok) * 1e3 * time[last]
  echo "load = $load"
  echo "t_band_ms = $&t_band_ms"
  echo "idd_end_pct = $&idd_end_pct"
  echo "vbn_end_mv = $&vbn_end_mv"
  echo "bias_ok = $&bias_ok"
  echo "t_ready_ms = $&t_ready_ms"
end
* the held start, with 0.1 pF alone (both loads gave times within 3 %): the supply at its DC
* value and VBN held at 0.35 V until the switch opens at 20 us, for a run of 30 ms from there.
* The transient takes its initial point from the pwl values at t = 0, so with the switch closed,
* though op above saw it open. Steps of up to 100 us gave the times of 20 us within 1 % at the
* three corners, for a third of the CPU time at tt.
let supply = @vdd[dc]
alter @vdd[pwl] = [ 0 $&supply 1 $&supply ]
alter @vrelease[pwl] = [ 0 1 19.5u 1 20.5u 0 ]
alter cload 0.1p
tran 2u 30.02m 0 100u
let release = 20u
let vbn = v(xdut.vbn)
let vbn_held_v = vbn[0]
let outside = (time - release) * (abs(v(vout) - $vout_op) gt 0.01)
let t_band_ms = 1e3 * vecmax(outside)
let last = length(time) - 1
let idd = -1e6 * i(vdd)
let idd_end_pct = 100 * (idd[last] - $idd_op) / $idd_op
let vbn_end_mv = 1e3 * (vbn[last] - $vbn_op)
let bias_ok = (abs(idd_end_pct) lt 1) and (abs(vbn_end_mv) lt 1)
let t_ready_ms = bias_ok * t_band_ms + (1 - bias_ok) * 1e3 * (time[last] - release)
echo "hold = vbn"
echo "vbn_held_v = $&vbn_held_v"
echo "t_band_ms = $&t_band_ms"
echo "idd_end_pct = $&idd_end_pct"
echo "vbn_end_mv = $&vbn_end_mv"
echo "bias_ok = $&bias_ok"
echo "t_ready_ms = $&t_ready_ms"
.endc
.end
