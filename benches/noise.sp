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
* When Newton's iterations, gmin stepping and source stepping all fail, ngspice settles the
* circuit in a transient instead. Its default 10 us is far shorter than the 2 ms in which the
* chain settles, and left, on 2.5 V, a supply current of the wrong sign; 50 ms in 1 us steps
* settles it. It changes nothing where the iterations converge, as at 3.0 V.
optran 1 1 1 1u 50m 0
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
