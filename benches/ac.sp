* rxchain gain at 134.2 kHz and both -3 dB edges relative to the peak, VOUT unloaded and with 0.1 pF
vdd vdd 0 {vdd}
* the antenna side: 200 pF coupling capacitors and a differential source about 0 V
vsrc src 0 dc 0 ac 1
esp sp 0 src 0 0.5
esn sn 0 src 0 -0.5
cip sp vinp 200p
cin sn vinn 200p
xdut vdd 0 vinp vinn vout rxchain
cload vout 0 0.1p
.control
* When Newton's iterations, gmin and source stepping all fail, ngspice settles the circuit in a
* 5 ms transient of 1 us steps. That gave the gain, edges and noise of a 50 ms settle, where 2 us
* or 10 us steps failed, and Gear integration leaves no capacitor current in the supply current
* after it (doc/rxchain.rst). Nothing changes where the iterations converge.
option method=gear
optran 1 1 1 1u 5m 0
* 25 points a decade read the peak within 0.015 dB and both edges within 0.25 %, wherever the
* band falls on the grid
foreach load 0 0.1p
  alter cload $load
  ac dec 25 1k 10meg
  let g = vdb(vout)
  meas ac gain find g at=134.2k
  meas ac peak max g
  let limit = peak - 3
  meas ac flo when g=limit rise=1
  meas ac fhi when g=limit fall=last
  let gain_db = gain
  let peak_db = peak
  let f3db_lo_khz = flo / 1e3
  let f3db_hi_khz = fhi / 1e3
  echo "load = $load"
  echo "gain_db = $&gain_db"
  echo "peak_db = $&peak_db"
  echo "f3db_lo_khz = $&f3db_lo_khz"
  echo "f3db_hi_khz = $&f3db_hi_khz"
end
.endc
.end
