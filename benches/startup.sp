* rxchain start-up: VDD steps from 0 to {vdd} in 10 us; the time of the last entry of VOUT into
* the 10 mV band about the live operating point, VOUT unloaded and with 0.1 pF
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
* the antenna side: 200 pF coupling capacitors and a differential source about 0 V
vsrc src 0 dc 0 ac 1
esp sp 0 src 0 0.5
esn sn 0 src 0 -0.5
cip sp vinp 200p
cin sn vinn 200p
xdut vdd 0 vinp vinn vout rxchain
cload vout 0 0.1p
* Gear integration, a tighter reltol and trtol: with the defaults, and with any one of these
* alone, the step at VINP collapsed to 1e-17 s at one corner or another in the first 0.2 ms, while
* VCM charges the input capacitors (tried at the three corners with steps of 2 to 20 us)
.option method=gear reltol=1e-4 trtol=1
.save v(vout) @n.xdut.xbias.xm1.nsg13_hv_nmos[ids]
.control
* the live operating point, with the supply at its DC value
op
let vout_op = v(vout)
let iref_op = @n.xdut.xbias.xm1.nsg13_hv_nmos[ids]
set vout_op = $&vout_op
set iref_op = $&iref_op
* a run of 30 ms, half as long again as the 20 ms limit. When the reference current at its end is
* more than 1 % from the operating point's, the chain never reached that point within the run and
* t_ready_ms is the whole run.
foreach load 0 0.1p
  alter cload $load
  tran 2u 30m 0 20u
  let outside = time * (abs(v(vout) - $vout_op) gt 0.01)
  let t_band_ms = 1e3 * vecmax(outside)
  let current = @n.xdut.xbias.xm1.nsg13_hv_nmos[ids]
  let iref_end_pct = 100 * (current[length(current) - 1] - $iref_op) / $iref_op
  let bias_ok = abs(iref_end_pct) lt 1
  let t_ready_ms = bias_ok * t_band_ms + (1 - bias_ok) * 1e3 * time[length(time) - 1]
  echo "load = $load"
  echo "t_band_ms = $&t_band_ms"
  echo "iref_end_pct = $&iref_end_pct"
  echo "bias_ok = $&bias_ok"
  echo "t_ready_ms = $&t_ready_ms"
end
.endc
.end
