* The receive chain of thesis chapter 4 on one supply: stage 1, stage 2 (DC-coupled), the gm-C
* band-pass and the bias bank that feeds every tail and each stage's common-mode reference. VINP
* and VINN are the chip side of the antenna's coupling capacitors; VOUT is single-ended about VCM2.
.subckt rxchain VDD VSS VINP VINN VOUT
xbias VDD VSS vcm1 vcm2 vbn tp1 tn1 tp2 tn2 tc1 tc2 to1 to2 tb1 tb2 tb3 tb4 bias_bank
xs1 VDD VSS VINP VINN o1p o1n vcm1 tp1 tn1 tc1 to1 dpamp1
xs2 VDD VSS o1p o1n o2p o2n vcm2 tp2 tn2 tc2 to2 dpamp2
xbp VDD VSS o2p o2n VOUT vcm2 tb1 tb2 tb3 tb4 bandpass
.ends rxchain
