* rxchain residual offset: the differential stage-2 output at the operating point, VOUT unloaded
* and with 0.1 pF (signoff draws the mismatch, one sample a run)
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
foreach load 0 0.1p
  alter cload $load
  op
  let vos1_mv = 1e3 * (v(xdut.o1p) - v(xdut.o1n))
  let vos2_mv = 1e3 * (v(xdut.o2p) - v(xdut.o2n))
  echo "load = $load"
  echo "vos1_mv = $&vos1_mv"
  echo "vos2_mv = $&vos2_mv"
end
.endc
.end
