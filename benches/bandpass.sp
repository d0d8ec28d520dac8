* band-pass alone behind stage 2 (schematic only: probes devices): gain at 134.2 kHz, peak,
* both -3 dB edges and current, unloaded (_u) and with 0.1 pF on VOUT (_l), two chains from one source
vdd vdd 0 {vdd}
vsrc src 0 dc 0 ac 1
* the unloaded chain: its own bias bank, stage 2 and the band-pass
xbu vdd 0 vcm1u vcm2u vbnu tp1u tn1u tp2u tn2u tc1u tc2u to1u to2u tb1u tb2u tb3u tb4u bias_bank
vpu tp1u 0 2.0
vnu tn1u 0 1.0
vcu tc1u 0 2.4
vou to1u 0 1.0
espu inpu vcm1u src 0 0.5
esnu innu vcm1u src 0 -0.5
xsu vdd 0 inpu innu o2pu o2nu vcm2u tp2u tn2u tc2u to2u dpamp2
vbpu vdd vddbpu 0
xbp vddbpu 0 o2pu o2nu voutu vcm2u tb1u tb2u tb3u tb4u bandpass
* the loaded chain, the same with 0.1 pF on VOUT
xbl vdd 0 vcm1l vcm2l vbnl tp1l tn1l tp2l tn2l tc1l tc2l to1l to2l tb1l tb2l tb3l tb4l bias_bank
vpl tp1l 0 2.0
vnl tn1l 0 1.0
vcl tc1l 0 2.4
vol to1l 0 1.0
espl inpl vcm1l src 0 0.5
esnl innl vcm1l src 0 -0.5
xsl vdd 0 inpl innl o2pl o2nl vcm2l tp2l tn2l tc2l to2l dpamp2
xbpl vdd 0 o2pl o2nl voutl vcm2l tb1l tb2l tb3l tb4l bandpass
cload voutl 0 0.1p
.control
op
let idd_ua = i(vbpu) * 1e6
echo "idd_ua = $&idd_ua"
let vout_dc_mv = (v(voutu) - v(vcm2u)) * 1e3
echo "vout_dc_mv = $&vout_dc_mv"
* each OTA's Gm is the gm of one device of its input pair
let gm_in_us = @n.xbp.xa2.nsg13_hv_nmos[gm] * 1e6
let gm_fb_us = @n.xbp.xf2.nsg13_hv_nmos[gm] * 1e6
let gm_int_us = @n.xbp.xint.xi2.nsg13_hv_nmos[gm] * 1e6
let gm_load_us = @n.xbp.xload.xi2.nsg13_hv_nmos[gm] * 1e6
echo "gm_in_us = $&gm_in_us"
echo "gm_fb_us = $&gm_fb_us"
echo "gm_int_us = $&gm_int_us"
echo "gm_load_us = $&gm_load_us"
ac dec 40 1k 10meg
let gu = vdb(voutu) - vdb(o2pu, o2nu)
let gl = vdb(voutl) - vdb(o2pl, o2nl)
meas ac gu_carrier find gu at=134.2k
meas ac gu_peak max gu
let limit = gu_peak - 3
meas ac fu_lo when gu=limit rise=1
meas ac fu_hi when gu=limit fall=last
meas ac gl_carrier find gl at=134.2k
meas ac gl_peak max gl
let limit = gl_peak - 3
meas ac fl_lo when gl=limit rise=1
meas ac fl_hi when gl=limit fall=last
let gain_db_u = gu_carrier
let peak_db_u = gu_peak
let f3db_lo_khz_u = fu_lo / 1e3
let f3db_hi_khz_u = fu_hi / 1e3
let f0_khz_u = sqrt(fu_lo * fu_hi) / 1e3
let gain_db_l = gl_carrier
let f3db_lo_khz_l = fl_lo / 1e3
let f3db_hi_khz_l = fl_hi / 1e3
let f0_khz_l = sqrt(fl_lo * fl_hi) / 1e3
echo "gain_db_u = $&gain_db_u"
echo "peak_db_u = $&peak_db_u"
echo "f3db_lo_khz_u = $&f3db_lo_khz_u"
echo "f3db_hi_khz_u = $&f3db_hi_khz_u"
echo "f0_khz_u = $&f0_khz_u"
echo "gain_db_l = $&gain_db_l"
echo "f3db_lo_khz_l = $&f3db_lo_khz_l"
echo "f3db_hi_khz_l = $&f3db_hi_khz_l"
echo "f0_khz_l = $&f0_khz_l"
.endc
.end
