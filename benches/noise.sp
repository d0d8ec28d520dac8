* rxchain input-referred noise density at 134.2 kHz, VOUT unloaded and with 0.1 pF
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
* each noise analysis leaves its spectrum as the current plot
alter cload 0
noise v(vout) vsrc lin 1 134.2k 134.2k
let vn_in_nv = inoise_spectrum * 1e9
echo "load = 0"
echo "vn_in_nv = $&vn_in_nv"
alter cload 0.1p
noise v(vout) vsrc lin 1 134.2k 134.2k
let vn_in_nv = inoise_spectrum * 1e9
echo "load = 0.1p"
echo "vn_in_nv = $&vn_in_nv"
.endc
.end
