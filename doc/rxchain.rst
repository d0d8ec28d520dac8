rxchain
=======

rxchain is the 134.2 kHz receiver of the ear tag: two double-pair stages with their offset
loops, a gm-C band-pass and the bias bank that feeds them, on a 3.0 V supply (the thesis "Low-
frequency RFID active devices for applications in the agribusiness industry", chapter 4). Its
subcircuits are written by ``alops build rxchain`` from the topology files in
design/rxchain/topology and the sizes of design/rxchain/sizes.toml (``make sizes``, see
doc/sizing.rst), so that every size is given once. This page covers the parts built so far:
the two stages with their offset loops, the band-pass and the bias bank. The whole block is not
built yet.

Double-pair stage
-----------------

Each stage (``dpamp1``, ``dpamp2``) is the circuit of Figs. 23 and 24 of the thesis. An NMOS
pair and a PMOS pair share the same input and one current: the bias bank sources the PMOS
tail into TP and sinks the NMOS tail from TN, so the pairs' signal currents add at the
outputs. Each output has an rppd load to the common-mode reference VCM. Stage 1 sets its input
DC with rppd resistors Ri from INP and INN to VCM, and stage 2 is DC-coupled to the outputs of
stage 1.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - VDD, VSS
     - supply and ground
   * - INP, INN
     - inputs
   * - OUTP, OUTN
     - outputs, about VCM
   * - VCM
     - common-mode reference from the bias bank
   * - TP, TC
     - tail currents sourced by the bias bank: input PMOS pair, correction pair
   * - TN, TO
     - tail currents sunk by the bias bank: input NMOS pair, loop OTA

The offset loop (Figs. 24 and 25) is a symmetric OTA with an NMOS input pair on OUTP and OUTN,
PMOS mirrors and an NMOS mirror, whose output integrates on a 5 pF cap_cmim. That voltage drives
one side of a long and narrow PMOS correction pair (W/L 0.03), whose other side is at VCM, so
that a positive output offset takes current from OUTP and gives it to OUTN. The loop OTA runs on
5 nA and its devices are sized for an input offset sigma of 2.1 mV, under the 2.6 mV allowed:
1.5 mV from the input pair, 1.0 mV from the NMOS mirror and 0.75 mV from each PMOS mirror, from
the threshold mismatch of the kit's HV mismatch file.

.. list-table:: Devices at the sizes of design/rxchain/sizes.toml
   :header-rows: 1

   * - Device
     - Stage 1
     - Stage 2
   * - input NMOS pair (W/L, um)
     - 30.18/4
     - 5/1
   * - input PMOS pair
     - 63.285/4
     - 5/1
   * - rppd loads (MOhm)
     - 1.048
     - 0.830
   * - Ri (kOhm)
     - 50
     - none
   * - loop OTA input pair
     - 4.356/10
     - 4.356/10
   * - loop OTA mirrors, NMOS and PMOS
     - 9.8/10, 7.2/10
     - 9.8/10, 7.2/10
   * - correction pair
     - 0.3/10
     - 0.3/10
   * - integrating capacitor
     - 5 pF (57.68 um square)
     - 5 pF
   * - correction tail (nA, from the bias bank)
     - 98
     - 245

Bias bank
---------

``bias_bank`` is a constant-gm reference in weak inversion: a beta multiplier with a K = 8
NMOS pair and an rppd of 1.56 MOhm in the gate path of the eight units, so that the pair's
:math:`n U_T \ln K` falls across it and :math:`I_{ref} = n U_T \ln K / R` (49 nA at tt),
with a PMOS mirror. A chain of seven PMOS diodes holds the gate of the start-up device high
while the core is off, and once the core runs a sense device on the core's gate pulls it low,
so that the start-up leg carries only the chain's current. Every tail of the stages and
loops is a whole number of the core's unit devices: the stage-1 tail is 16 units, two rows of
eight (design review DR8). VCM comes from a PMOS follower on a diode and a level shifter fed
from the reference.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - VDD, VSS
     - supply and ground
   * - VCM
     - common-mode reference of the stages, about 1.3 V alone and 1.4 V with the stages
   * - VBN
     - the core's NMOS gate, a port so that a bench can hold the core at zero current
   * - TP1, TP2, TC1, TC2
     - PMOS outputs: the stage tails and the correction tails
   * - TN1, TN2, TO1, TO2
     - NMOS outputs: the stage tails and the loop OTAs' tails

Figures
-------

Every figure below was printed by ``make stages`` (``signoff sim signoff/rxchain.toml BENCH
--schematic --corner C`` for each bench and corner, with 40 fixed-seed mismatch samples for
the offset benches), run on the tree of the commit that adds the band-pass to this page. It took 65 s on this
machine. The stage benches feed every tail and VCM from the bias
bank, drive stage 1 through 200 pF coupling capacitors, and load stage 1 with stage 2 and
stage 2 with the band-pass input pair of sizes.toml (``bpload``). The loop benches apply 3
sigma of the offset each loop cancels (1.5 mV for stage 1, 12 mV for stage 2) and take the
loop's corner from the direct-driven response, and the offset benches apply none and read the
residual over mismatch. The band-pass bench drives two chains of bias bank, stage 2 and
band-pass from one source, one of them with 0.1 pF on VOUT (design review DR13), and takes the
band-pass's response against the stage-2 output in front of it; its pred_ figures are equation
(4.25) on the Gm that each OTA's input device shows at the operating point, at tt only because
C1 and C2 are the typical values. Currents are in nA, frequencies in kHz, noise in nV/rtHz and offsets
in mV at the stage output.

::

   | bench | figure | tt | ss_hot | ff_cold |
   |---|---|---|---|---|
   | bias | iref_na | 49.22 | 54.06 | 42.3 |
   | bias | gm_us | 1.313 | 1.184 | 1.465 |
   | bias | tp1_na | 784.6 | 861.9 | 674.3 |
   | bias | tn1_na | 801.2 | 878.1 | 691.8 |
   | bias | tp2_na | 588.5 | 646.4 | 505.7 |
   | bias | tn2_na | 600.9 | 658.6 | 518.8 |
   | bias | tc1_na | 97.9 | 107.5 | 84.13 |
   | bias | tc2_na | 244.8 | 268.9 | 210.3 |
   | bias | to1_na | 4.807 | 5.314 | 4.083 |
   | bias | to2_na | 4.807 | 5.314 | 4.083 |
   | bias | tb1_na | 350.5 | 384.2 | 302.6 |
   | bias | tb2_na | 350.5 | 384.2 | 302.6 |
   | bias | tb3_na | 24.04 | 26.57 | 20.41 |
   | bias | tb4_na | 38.46 | 42.52 | 32.66 |
   | bias | ibank_ua | 0.1526 | 0.1677 | 0.1312 |
   | bias | vcm_v | 1.282 | 1.24 | 1.319 |
   | bias_startup | held_pct | 2699 | 955.1 | 3245 |
   | bias_startup | running_pct | 0.03413 | 0.1204 | 0.005958 |
   | bias_startup | t_ready_us | 32.82 | 38.11 | 35.94 |
   | bias_startup | iref_end_pct | 3.28e-05 | -2.147e-05 | -5.072e-05 |
   | bias_startup | startup_ok | 1 | 1 | 1 |
   | stage1 | gain_db | 25.42 | 25.54 | 25.22 |
   | stage1 | f3db_lo_khz | 14.53 | 13.1 | 16.25 |
   | stage1 | f3db_hi_khz | 648.1 | 583.8 | 722.5 |
   | stage1 | vn_nv | 38.31 | 43.85 | 32.28 |
   | stage1 | idd_ua | 0.8717 | 0.9575 | 0.7492 |
   | stage1 | vout_dc_mv | 0.2811 | 0.3003 | 0.2723 |
   | stage2 | gain_db | 20.39 | 20.52 | 20.2 |
   | stage2 | f3db_lo_khz | 0.8696 | 0.7285 | 1.048 |
   | stage2 | f3db_hi_khz | 894.2 | 828 | 949.6 |
   | stage2 | vn_nv | 61.94 | 69.59 | 53.47 |
   | stage2 | idd_ua | 0.8223 | 0.9031 | 0.7069 |
   | stage2 | vout_dc_mv | 0.2747 | 0.2922 | 0.2675 |
   | bandpass | gain_db_u | 18.98 | 18.94 | 18.88 |
   | bandpass | f0_khz_u | 163.8 | 137.7 | 195.3 |
   | bandpass | f3db_lo_khz_u | 66.75 | 57.62 | 77.45 |
   | bandpass | f3db_hi_khz_u | 402.2 | 329.2 | 492.7 |
   | bandpass | gain_db_l | 19.08 | 18.77 | 19.23 |
   | bandpass | f0_khz_l | 136.3 | 116.3 | 160.2 |
   | bandpass | f3db_lo_khz_l | 66.24 | 57.27 | 76.4 |
   | bandpass | f3db_hi_khz_l | 280.6 | 236.1 | 335.9 |
   | bandpass | idd_ua | 1.516 | 1.665 | 1.304 |
   | bandpass | gm_in_us | 4.38 | 4.026 | 4.75 |
   | bandpass | gm_fb_us | 4.435 | 4.054 | 4.844 |
   | bandpass | gm_int_us | 0.3145 | 0.2883 | 0.3427 |
   | bandpass | gm_load_us | 0.4798 | 0.4436 | 0.5145 |
   | bandpass | pred_gain_db_u | 19.21 | nan | nan |
   | bandpass | pred_f0_khz_u | 168.1 | nan | nan |
   | bandpass | pred_f3db_lo_khz_u | 74.41 | nan | nan |
   | bandpass | pred_f3db_hi_khz_u | 379.9 | nan | nan |
   | loop1 | residual_mv | 0.2891 | 0.3048 | 0.2845 |
   | loop1 | fu_khz | 0.664 | 0.564 | 0.7795 |
   | loop2 | residual_mv | 0.3774 | 0.3982 | 0.3749 |
   | loop2 | fu_khz | 0.6818 | 0.6221 | 0.6135 |
   | offset1 | residual_mv_least | -3.049 | -3.039 | -3.047 |
   | offset1 | residual_mv_greatest | 5.314 | 5.301 | 5.335 |
   | offset1 | residual_mv_3sigma | 5.82 | 5.76 | 5.85 |
   | offset1 | residual_mv_mean | 0.7758 | 0.7872 | 0.7745 |
   | offset2 | residual_mv_least | -4.119 | -4.081 | -4.147 |
   | offset2 | residual_mv_greatest | 3.388 | 3.372 | 3.417 |
   | offset2 | residual_mv_3sigma | 5.55 | 5.49 | 5.61 |
   | offset2 | residual_mv_mean | 0.2103 | 0.2302 | 0.2008 |

Against the budgets
-------------------

Each stage meets its gain of the Budgets table at every corner, 25.22 dB at least for stage 1
and 20.20 dB for stage 2 (both at ff_cold). The residual offsets over mismatch, as the mean
plus 3 sigma, are 6.6 mV at the stage-1 output (budget 8 mV) and 5.8 mV at the stage-2 output
(budget 10 mV), at the worst corner. Each loop's corner lies between 0.56 and 0.78 kHz, under
the 5 kHz allowed. The stage-1 upper edge with stage 2 as its load is 584 to 723 kHz, so the
small stage-2 devices keep it far above the band (design review DR15). The bias bank draws
153 nA at tt and 168 nA at ss_hot, and every current rises with temperature as a
constant-gm reference makes it (design review DR16): the stage-1 tail is 785 nA at tt and
862 nA at ss_hot. Its own figures at 85 C with bcs resistors, which signoff sim cannot set,
come from ``benches/crossing.py``. The start-up leg injects 955 % to 3252 % of the reference
current with the core held at zero, and 0.006 % to 0.12 % once it runs (design review DR20).

Cross-checks at tt
------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Hand (hand.py)
     - Simulated (make stages)
   * - stage 1 gain (dB)
     - 25.30
     - 25.42
   * - stage 1 input noise (nV/rtHz)
     - 39.2
     - 38.3
   * - stage 2 gain (dB)
     - 20.30
     - 20.39
   * - stage 2 input noise (nV/rtHz)
     - 47.4
     - 61.9
   * - stage-1 tail (nA)
     - 784
     - 785
   * - reference current (nA), :math:`n U_T \ln K / R`
     - 47.3
     - 49.2

The stage-2 noise lies 31 % above the hand figure, outside the 25 % sought. The noise
contributions of one tt run (``noise ... 1`` in a copy of the stage-2 bench) name the cause:
after the input devices, the largest sources are the bias bank's reference resistor and the
devices that feed VCM (its feed and level devices and the reference mirror). Their noise reaches VCM, and VCM drives one gate of the stage-2 correction pair,
whose other gate is the filtered OTA output, so it comes out as a differential current. Stage
1's correction pair carries 98 nA instead of 245 nA and its noise stays within 3 % of the hand
figure. Referred to the chain's input through stage 1's gain, the stage-2 noise adds about
3.4 nV/rtHz. A filter on that gate, or a quieter reference for it, would close the gap; it
is not built.

Band-pass
---------

``bandpass`` is the gm-C filter of Fig. 30 of the thesis. The double-input OTA of Fig. 31 has
an NMOS input pair on the stage-2 outputs and an NMOS feedback pair, whose currents add in one
pair of PMOS diodes, and its single-ended output is VOUT. VOUT holds C2 = 0.25 pF and OTA2,
connected as a resistor 1/G2 to the reference, and OTA1 integrates VOUT on C1 = 5 pF into the
feedback pair, so that :math:`H_0 = g_{m1}/G_2`, :math:`\omega_0^2 = g_{m2} G_1/(C_1 C_2)` and
:math:`\omega_0/Q = G_2/C_2` (doc/sizing.rst). OTA1 and OTA2 are the symmetric OTA of Fig. 25
(``ota_int``, ``ota_load``). The four tails come from the bias bank (TB1 to TB4). The feedback
pair carries the input pair's tail (design reviews DR11 and DR19). The input pair is 12.32/4 um,
sized for little gate capacitance on stage 2's loads (design review DR15).

The reference gates of OTA1, OTA2 and the feedback pair see VCM through a low-pass of 1 MOhm of
rppd and 5 pF of MIM, about 32 kHz. Without it, the signal that those pairs' tails couple into
their reference gates moved VCM, which the stages' loads share, by 22 dB over the input at
134.2 kHz behind stage 2 in a tt run. VCM then carried stage 2's outputs in common mode, the
band-pass read 23.3 dB at 134.2 kHz against its 18 dB design, and its band narrowed to 105 to
192 kHz. A trial with 20 pF on VCM in the bench brought the gain back to 18.2 dB, which named
the cause. The OTAs' mirrors are 0.5/4 um: at 1/10 um their poles lay close to the band and
the band-pass driven directly gave 4.4 dB more than (4.25), which 0.5/2 um mirrors brought to
within 1 dB. Behind stage 2 and with the low-pass, 0.5/2 um put the gain and the lower edge,
and 0.5/8 um the upper edge, more than 10 % from (4.25), and 0.5/4 um is the one tried that
holds three of the four figures within it.

Against its budget and the band
--------------------------------

The band-pass gives 18.8 to 19.2 dB at 134.2 kHz at every corner, loaded or not (budget 18 dB).
Its band contains 120 to 150 kHz with more than 10 kHz to spare at each edge at every corner:
the lower edge is at most 77.5 kHz (ff_cold) and the upper edge at least 236 kHz (ss_hot with
0.1 pF). It draws 1.30 to 1.67 uA over the corners, over its 1.0 uA budget, as the hand
sizing gave it (1.4 uA at tt): each pair's tail is copied once more by its mirror, so the
supply carries twice the tails. The optimiser is what would close that, for example with a
smaller C2, which lowers G2 and gm1 in proportion.

At tt, against (4.25) on the simulated Gm, the gain at 134.2 kHz is 0.23 dB under :math:`H_0`, f0 is 2.6 % low and
the upper edge 5.9 % high, within the 10 % sought. The lower edge, 66.7 kHz against 74.4 kHz,
lies 10.3 % low, just past it. The band is that much wider than the equations give: the
simulated edges put :math:`Q` at 0.49 against 0.55, as about 0.05 uS more conductance at VOUT
than G2 = 0.48 uS would give. The output conductances of the devices at VOUT are the likely
source; they were not read in this run. The difference is written down here rather than tuned
away. tests/test_block.py holds the check on a recorded
tt run (tests/cases/bandpass_tt.txt), where a swapped C1 and C2, or a doubled G1 or G2, gives
misses on two figures or more.
