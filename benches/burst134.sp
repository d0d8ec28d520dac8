* rxchain burst: 1 mV (peak, differential) at 134.2 kHz for 50 ms from the operating point, VOUT
* loaded with 0.1 pF; the peak of VOUT about its operating point
vdd vdd 0 {vdd}
* the antenna side: 200 pF coupling capacitors and the burst about 0 V
vsrc src 0 dc 0 sin(0 1m 134.2k 0 0)
esp sp 0 src 0 0.5
esn sn 0 src 0 -0.5
cip sp vinp 200p
cin sn vinn 200p
xdut vdd 0 vinp vinn vout rxchain
cload vout 0 0.1p
.save v(vout)
.control
* When Newton's iterations, gmin and source stepping all fail, ngspice settles the circuit in a
* 5 ms transient of 1 us steps. That gave the gain, edges and noise of a 50 ms settle, where 2 us
* or 10 us steps failed, and Gear integration leaves no capacitor current in the supply current
* after it (doc/rxchain.rst). Nothing changes where the iterations converge.
option method=gear
optran 1 1 1 1u 5m 0
op
let vout_op = v(vout)
set vout_op = $&vout_op
* no uic: the run starts from that operating point. The largest step is a twentieth of the
* carrier period, so a sampled peak is at most 1 - cos(pi/20), 1.2 %, low.
let period = 1 / 134.2k
let step = period / 20
set step = $&step
* the burst itself with the trapezoidal rule, as before the fallback took Gear
option method=trap
tran $step 50m 0 $step
let vpk_mv = 1e3 * vecmax(abs(v(vout) - $vout_op))
* the peak of the last 10 ms, once the start of the burst has died away
let late = (time ge 40m) * abs(v(vout) - $vout_op)
let vpk_late_mv = 1e3 * vecmax(late)
let points = length(time)
echo "vpk_mv = $&vpk_mv"
echo "vpk_late_mv = $&vpk_late_mv"
echo "points = $&points"
.endc
.end
