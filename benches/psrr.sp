* rxchain supply rejection at 134.2 kHz: differential gain over the VDD-to-VOUT gain, VOUT
* unloaded and with 0.1 pF; each ac run is a plot of its own, so the first result is kept as a variable
vdd vdd 0 dc {vdd} ac 0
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
  alter @vsrc[acmag] = 1
  alter @vdd[acmag] = 0
  ac lin 1 134.2k 134.2k
  let ad_db = 20 * log10(vm(vout))
  set ad_db = $&ad_db
  alter @vsrc[acmag] = 0
  alter @vdd[acmag] = 1
  ac lin 1 134.2k 134.2k
  let supply_db = 20 * log10(vm(vout))
  let psrr_db = $ad_db - supply_db
  echo "load = $load"
  echo "ad_db = $ad_db"
  echo "supply_db = $&supply_db"
  echo "psrr_db = $&psrr_db"
end
.endc
.end
