rxchain
=======

rxchain is the 134.2 kHz receiver of the ear tag: two double-pair stages with their offset
loops, a gm-C band-pass and the bias bank that feeds them, on a 3.0 V supply (the thesis "Low-
frequency RFID active devices for applications in the agribusiness industry", chapter 4). Its
subcircuits are written by ``alops build rxchain`` from the topology files in
design/rxchain/topology and the sizes of design/rxchain/sizes.toml (today the hand sizing of
``make sizes``, because the Optuna study found no feasible trial, see doc/sizing.rst), so that every size is given once. This page covers the two stages with their offset loops, the band-pass, the bias bank and
the block ``rxchain`` that joins them. The block's layout is not drawn yet.

Double-pair stage
-----------------

Each stage (``dpamp1``, ``dpamp2``) is the circuit of Figs. 23 and 24 of the thesis. An NMOS
pair and a PMOS pair share the same input and one current: the bias bank sources the PMOS
tail into TP and sinks the NMOS tail from TN, so the pairs' signal currents add at the
outputs. Each output has an rppd load to the stage's common-mode reference, VCM1 for stage 1
and VCM2 for stage 2 (port VCM of the stage). Stage 1 sets its input DC with rppd resistors Ri
from INP and INN to VCM1, and stage 2 is DC-coupled to the outputs of stage 1.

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
     - the stage's own common-mode reference from the bias bank (VCM1 or VCM2)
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
while the core is off, a 10 x 10 um MIM capacitor from VDD lifts that gate with a supply step,
and once the core runs a sense device on VBN pulls it low, so that the start-up leg carries only
the chain's current. The capacitor and the sense on VBN came with the whole chain: with the
chain's picoamperes alone, the chain's start-up bench found the core still off 6 ms after the
supply step at tt, and with the capacitor but the sense on the core's other gate, the start-up
device lifted VBN to 1.3 V, M1 then held that other gate near VSS, the sense never released the
start-up device and the chain stayed in that state for the whole 30 ms run. Both were seen in
runs of ``benches/startup.sp`` on the chain at tt. The capacitor's plus plate, where the kit's
model puts its 55 mOhm series resistor, is on VDD: with it on the start-up gate, which carries
only picoamperes, ngspice found no operating point for the bias bench at ff_cold. Each bias
line, VBN and the PMOS gate line, has 5 pF of MIM to its rail (the same square as a loop
capacitor). Without them the band-pass's tails coupled its output into VBN: on a 1 mV burst at
124.2 kHz VBN moved 30 mV peak to peak, every tail followed, and the stage outputs swung 250 mV
peak to peak in common mode; with them VBN moved 2.7 mV (tt runs of the burst124 deck). Every tail of the stages and
loops is a whole number of the core's unit devices: the stage-1 tail is 16 units, two rows of
eight (design review DR8). Each stage has a common-mode reference of its own, VCM1 and VCM2,
each a PMOS follower on one shared level diode fed from the reference (section Common-mode
references).

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - VDD, VSS
     - supply and ground
   * - VCM1, VCM2
     - common-mode references of stage 1 and stage 2, 1.37 and 1.36 V at tt with each stage's
       correction tail returned
   * - VBN
     - the core's NMOS gate, a port so that a bench can hold the core at zero current
   * - TP1, TP2, TC1, TC2
     - PMOS outputs: the stage tails and the correction tails
   * - TN1, TN2, TO1, TO2
     - NMOS outputs: the stage tails and the loop OTAs' tails

Common-mode references
~~~~~~~~~~~~~~~~~~~~~~

Each stage's loads return to a reference of its own. VCM1 (stage 1's loads and Ri) and VCM2
(stage 2's loads, and the band-pass reference through its low-pass) are PMOS followers whose
gates share one level diode, a long 0.3 um PMOS fed 5 nA from the reference. Each follower sinks
its stage's correction tail, which comes back through the loads, besides its own feed. Stage 1's
follower is fed one whole unit (49 nA at tt), because what stage 1's loads return is the
difference of two 0.8 uA tails and its correction tail, about 80 nA with a sigma of 25 nA over
mismatch. Stage 2's returns its 0.25 uA correction tail, so one fine unit of 5 nA keeps its
follower on, and two follower units put VCM2 within 10 mV of VCM1. bias.py sets the level
device for 1.40 V on stage 1's follower by the gm/ID tables, and the bias bench reads 1.37 V and
1.36 V at tt with each stage's correction tail returned.

With one reference for both stages the chain written as drawn found no operating point at ss_hot
and ff_cold, and on 2.5 V the chain needed the transient fallback at every corner (design review
DR27). The loop from the shared reference through Ri, stage 1's output common mode, stage 2's
input and NMOS tail and stage 2's loads back into the reference has positive gain on part of
ngspice's gmin and source-stepping path. Three ways of splitting it were tried, each with the
supply bench at the three corners on 3.0 V and 2.5 V and on the chain written as drawn (``signoff
sim signoff/rxchain.toml supply --schematic``, and ``alops build rxchain --as-drawn`` into a
scratch copy), and each converged by gmin stepping in every case.

.. list-table:: Supply current on 3.0 V (uA), tt / ss_hot / ff_cold
   :header-rows: 1

   * - Trial
     - Current
     - Stage 1's follower over 40 samples at tt
   * - one reference for both stages (the earlier chain)
     - 3.4017 / 3.7366 / 2.9241
     -
   * - a second follower on a whole unit for stage 2
     - 3.4505 / 3.7904 / 2.9660
     - 77 to 181 nA, sigma 24.6 nA
   * - both followers fed one fine unit of 5 nA
     - 3.3626 / 3.6938 / 2.8904
     - 35 to 138 nA, sigma 24.5 nA
   * - stage 1 fed a whole unit, stage 2 a fine unit (built)
     - 3.4054 / 3.7408 / 2.9272
     - 77 to 180 nA, sigma 24.6 nA

The follower currents are from a copy of the offset bench that also printed each follower's
drain current, 40 fixed-seed samples at tt. With both followers on a fine unit, stage 1's
follower would carry about 86 nA on average, 3.5 sigma from turning off, and a follower that
turns off leaves its stage without a reference, so that saving of 43 nA was not taken. In the
built chain stage 1's follower carries 133 nA on average, 5.4 sigma from turning off, and each of
stage 2's two follower units 102 to 141 nA over the same samples. The built references cost
3.7 nA at tt over the single one. In the signoff run of the rows table (section Rows at each
corner) the worst PSRR fell from 72.9 to 68.9 dB (ff_cold), against the 40 dB stretch row, and
the start-up after the supply step takes 0.35, 2.22 and 0.36 ms at tt, ss_hot and ff_cold,
against 1.90, 1.94 and 1.90 ms with one reference; neither change was traced further. Every supply, ac and noise bench on 3.0 V and on
2.5 V and the supply bench on the chain written as drawn converge without the fallback at the
three corners, which test_chain_operating_point_needs_no_fallback and
test_chain_as_drawn_needs_no_fallback in tests/test_benches.py hold for the supply bench, and so
do the stage and loop benches on the extracted stages (section Stage layout).
test_each_stage_has_a_reference_of_its_own in tests/test_block.py fails if the stages' VCM ports
share a net or a follower.

A probe of the chain with one reference saw it, started from the opposite common-mode state at
ff_cold, sit with VBN near 0.35 V for about 3 ms, where the start-up's sense device already holds
the start node low. The start-up bench now holds VBN at 0.35 V by a bench switch, releases it
20 us into the run with the supply on, and times VOUT's last entry into its band from the
release, with the same end-state checks as the supply step (0.1 pF on VOUT, one run a corner).
It prints t_ready_ms as a third value of the startup row: 0.135, 0.113 and 0.489 ms at tt,
ss_hot and ff_cold on the schematic, against 20 ms. tests/test_startup.py holds the case on
stand-ins. With the start-up device removed (tests/faults/bias_no_startup.patch) this case still
recovers, because 0.35 V on VBN already carries the core out of its zero state, and the
supply-step cases catch that patch.

Figures
-------

Every figure below was printed by ``make stages`` (``signoff sim signoff/rxchain.toml BENCH
--schematic --corner C`` for each bench and corner, with 40 fixed-seed mismatch samples for
the offset benches), run on the tree of the commit that gives each stage its own common-mode
reference (make stages took 6 min 20 s with its extracted half on this machine, beside other
ngspice runs). The tables that ``make stages`` writes are committed in doc/stages, each naming
its command and commit on its first line, and CI does not rerun them. The stage benches feed every tail and both references from the bias bank, drive
stage 2's inputs about VCM1, drive stage 1 through 200 pF coupling capacitors, and load stage 1 with stage 2 and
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
   | bias | ibank_ua | 0.158 | 0.1735 | 0.1358 |
   | bias | vcm1_v | 1.368 | 1.343 | 1.385 |
   | bias | vcm2_v | 1.357 | 1.33 | 1.377 |
   | bias_startup | held_pct | 2699 | 955.1 | 3228 |
   | bias_startup | running_pct | 0.03414 | 0.1205 | 0.005958 |
   | bias_startup | t_ready_us | 35.62 | 43.95 | 30.45 |
   | bias_startup | iref_end_pct | -1.186e-05 | -5.203e-06 | -1.206e-05 |
   | bias_startup | startup_ok | 1 | 1 | 1 |
   | stage1 | gain_db | 25.41 | 25.54 | 25.21 |
   | stage1 | f3db_lo_khz | 14.54 | 13.1 | 16.25 |
   | stage1 | f3db_hi_khz | 647.6 | 583.2 | 722.1 |
   | stage1 | vn_nv | 38.28 | 43.84 | 32.24 |
   | stage1 | idd_ua | 0.8719 | 0.9577 | 0.7494 |
   | stage1 | vout_dc_mv | 0.2679 | 0.2838 | 0.2623 |
   | stage2 | gain_db | 20.38 | 20.51 | 20.19 |
   | stage2 | f3db_lo_khz | 0.868 | 0.7272 | 1.046 |
   | stage2 | f3db_hi_khz | 892 | 825.4 | 948 |
   | stage2 | vn_nv | 57.62 | 66.47 | 48.19 |
   | stage2 | idd_ua | 0.8225 | 0.9034 | 0.707 |
   | stage2 | vout_dc_mv | 0.2653 | 0.2804 | 0.2605 |
   | bandpass | gain_db_u | 18.81 | 18.95 | 18.4 |
   | bandpass | f0_khz_u | 164 | 136.7 | 198.1 |
   | bandpass | f3db_lo_khz_u | 66.98 | 55.99 | 80.65 |
   | bandpass | f3db_hi_khz_u | 401.5 | 334 | 486.6 |
   | bandpass | gain_db_l | 19 | 18.85 | 18.82 |
   | bandpass | f0_khz_l | 137.1 | 116 | 162.6 |
   | bandpass | f3db_lo_khz_l | 63.04 | 53.02 | 75.32 |
   | bandpass | f3db_hi_khz_l | 298 | 253.8 | 350.9 |
   | bandpass | idd_ua | 1.515 | 1.664 | 1.303 |
   | bandpass | gm_in_us | 4.371 | 4.016 | 4.743 |
   | bandpass | gm_fb_us | 4.422 | 4.039 | 4.832 |
   | bandpass | gm_int_us | 0.3137 | 0.2874 | 0.342 |
   | bandpass | gm_load_us | 0.4792 | 0.4429 | 0.5141 |
   | bandpass | pred_gain_db_u | 19.2 | nan | nan |
   | bandpass | pred_f0_khz_u | 167.7 | nan | nan |
   | bandpass | pred_f3db_lo_khz_u | 74.12 | nan | nan |
   | bandpass | pred_f3db_hi_khz_u | 379.2 | nan | nan |
   | loop1 | residual_mv | 0.2953 | 0.3124 | 0.2893 |
   | loop1 | fu_khz | 0.6651 | 0.565 | 0.7808 |
   | loop2 | residual_mv | 0.3675 | 0.3855 | 0.3673 |
   | loop2 | fu_khz | 0.6819 | 0.6237 | 0.6153 |
   | offset1 | residual_mv_least | -3.196 | -3.143 | -3.24 |
   | offset1 | residual_mv_greatest | 4.275 | 4.265 | 4.296 |
   | offset1 | residual_mv_3sigma | 5.88 | 5.85 | 5.91 |
   | offset1 | residual_mv_mean | 0.2915 | 0.3114 | 0.2816 |
   | offset2 | residual_mv_least | -3.015 | -2.976 | -3.043 |
   | offset2 | residual_mv_greatest | 4.821 | 4.873 | 4.776 |
   | offset2 | residual_mv_3sigma | 5.61 | 5.58 | 5.64 |
   | offset2 | residual_mv_mean | 0.8241 | 0.8292 | 0.8294 |

Against the budgets
-------------------

Each stage meets its gain of the Budgets table at every corner, 25.21 dB at least for stage 1
and 20.19 dB for stage 2 (both at ff_cold). The residual offsets over mismatch, as the mean
plus 3 sigma, are 6.2 mV at the stage-1 output (budget 8 mV) and 6.5 mV at the stage-2 output
(budget 10 mV), at the worst corner (ff_cold for both). Each loop's corner lies between 0.565 and 0.781 kHz, under
the 5 kHz allowed. The stage-1 upper edge with stage 2 as its load is 583 to 722 kHz, so the
small stage-2 devices keep it far above the band (design review DR15). The bias bank draws
158 nA at tt and 174 nA at ss_hot, and every current rises with temperature as a
constant-gm reference makes it (design review DR16): the stage-1 tail is 785 nA at tt and
862 nA at ss_hot. Its own figures at 85 C with bcs resistors, which signoff sim cannot set,
come from ``benches/crossing.py``. The start-up leg injects 955 % to 3228 % of the reference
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
     - 25.41
   * - stage 1 input noise (nV/rtHz)
     - 39.2
     - 38.3
   * - stage 2 gain (dB)
     - 20.30
     - 20.38
   * - stage 2 input noise (nV/rtHz)
     - 47.4
     - 57.6
   * - stage-1 tail (nA)
     - 784
     - 785
   * - reference current (nA), :math:`n U_T \ln K / R`
     - 47.3
     - 49.2

The stage-2 noise lies 22 % above the hand figure, within the 25 % sought. With one reference
for both stages it lay 17 % above (55.5 nV/rtHz), and before the bias lines were decoupled
(section Bias bank) 31 % above, at 62.2 nV/rtHz. The noise
contributions of one tt run of that earlier bank (``noise ... 1`` in a copy of the stage-2
bench) named the cause: after the input devices, the largest sources were the bias bank's
reference resistor and the devices that feed VCM (its feed and level devices and the reference
mirror). Their noise reaches VCM, and VCM drives one gate of the stage-2 correction pair, whose
other gate is the filtered OTA output, so it comes out as a differential current. The 5 pF on
VBN and on the PMOS gate line filter the reference's noise before it reaches the tails and VCM.
The contributions were not listed again for the decoupled bank, nor for the rise with the
second reference, whose VCM2 drives that gate now.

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

The reference gates of OTA1, OTA2 and the feedback pair see VCM2 through a low-pass of 1 MOhm of
rppd and 5 pF of MIM, about 32 kHz. Without it, and with one reference for both stages, the
signal that those pairs' tails couple into their reference gates moved VCM by 22 dB over the input at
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

The band-pass gives 18.4 to 19.0 dB at 134.2 kHz at every corner, loaded or not (budget 18 dB).
Its band contains 120 to 150 kHz with more than 10 kHz to spare at each edge at every corner:
the lower edge is at most 80.7 kHz (ff_cold) and the upper edge at least 254 kHz (ss_hot with
0.1 pF). It draws 1.30 to 1.66 uA over the corners, over its 1.0 uA budget, as the hand
sizing gave it (1.4 uA at tt): each pair's tail is copied once more by its mirror, so the
supply carries twice the tails. The optimiser is what would close that, for example with a
smaller C2, which lowers G2 and gm1 in proportion.

At tt, against (4.25) on the simulated Gm, the gain at 134.2 kHz is 0.42 dB under :math:`H_0`,
f0 is 1.9 % low, the upper edge 5.7 % high and the lower edge, 67.7 kHz against 74.4 kHz, 9.0 %
low, all within the 10 % sought (tests/cases/bandpass_tt_decoupled.txt, a tt run of
``signoff sim signoff/rxchain.toml bandpass --schematic --corner tt`` with the bias lines
decoupled). Before that, the lower edge lay 10.3 % low, just past it (tests/cases/bandpass_tt.txt).
The band is wider than the equations give: the simulated edges put :math:`Q` under its design
value, as more conductance at VOUT than G2 = 0.48 uS would give. The output conductances of the
devices at VOUT are the likely source; they were not read. tests/test_block.py holds the check
on both recorded tt runs, where a swapped C1 and C2, or a doubled G1 or G2, gives misses on two
figures or more.

The block
---------

``rxchain`` joins the bias bank, stage 1, stage 2 (DC-coupled to stage 1) and the band-pass on
one supply (design/rxchain/topology/rxchain.sp). design/rxchain/rxchain.spice, written by
``alops build rxchain``, holds every subcircuit that it instantiates, and nothing ideal: kit
transistors, rppd resistors and MIM capacitors only. The stage-1 tails are rows of 16 units
with a shorted dummy at each end (design review DR8).

.. list-table::
   :header-rows: 1

   * - Pin
     - Function
   * - VDD, VSS
     - 3.0 V supply and ground; nothing else is fed
   * - VINP, VINN
     - inputs, the chip side of the antenna's 200 pF coupling capacitors, which the benches hold;
       Ri (50 kOhm of rppd) to VCM1 sets their DC
   * - VOUT
     - band-pass output, single-ended about VCM2, with a stated maximum load of 0.1 pF (the next
       stage and its wiring, design review DR13)

The benches (benches/supply.sp, ac.sp, noise.sp, offset.sp, psrr.sp, startup.sp and the three
bursts) feed VDD from ``{vdd}``, drive the inputs from a differential source about 0 V through
200 pF each, and print ``name = number``. Each but the bursts runs VOUT unloaded and then with
0.1 pF, by ``alter`` of one capacitor, so that one mismatch sample is one die under both loads,
and prints every figure under each ``load = ...`` line. The supply current is
``-1e6*i(vdd)`` (design review DR5). The start-up bench steps VDD from 0 to 3.0 V in 10 us and
runs 30 ms; it times the last entry of VOUT into the 10 mV band about the live operating point,
and gives the whole run as t_ready_ms unless, at the end, the supply current lies within 1 % of
that point's and VBN within 1 mV of it (design review DR12). It reads only bench sources and the
labelled net VBN, so that it can run on the flat, renumbered netlist of an extracted block
(design review DR22). The bias, bias_startup and bandpass benches still probe devices, and their
title lines say that they run on the schematic only. It runs with Gear integration, reltol 1e-4 and trtol 1:
with the defaults, and with any one of these alone, the step at VINP collapsed to 1e-17 s at one
corner or another while VCM1 charges the input capacitors. The held case of section
Common-mode references runs on the same options. The bursts run 50 ms from the
operating point with a largest step of a twentieth of the carrier period (design review DR21),
with 0.1 pF on VOUT, and print the peak of VOUT about its operating point over the run and over
its last 10 ms.

Every bench but the start-up bench holds an ``optran`` line. Where Newton's iterations, gmin
stepping and source stepping all fail, ngspice settles the circuit in a transient, by default
for 10 us, far shorter than the 2 ms in which the chain settles. That default left a supply
current of -17 uA on the stage-1 bias fault and gain figures of -35 to -147 dB on 2.5 V, none of
them an operating point, so the benches settle for 5 ms in 1 us steps (next section), with Gear
integration. Since each stage has its own reference, the iterations converge by gmin stepping on
3.0 V and on 2.5 V at the three corners, on the schematic and written as drawn, and on the
stage-1 bias fault too (tests/faults/stage1_bias_eighth.patch in a scratch copy: 48.5 dB and
118.8 nV/rtHz at tt), so the line changes nothing there. test_chain_operating_point_needs_no_fallback
and test_chain_as_drawn_needs_no_fallback in tests/test_benches.py fail if the supply bench needs
the fallback on either supply.

Operating-point fallback
~~~~~~~~~~~~~~~~~~~~~~~~

The fallback settles the chain for 5 ms in 1 us steps (``optran 1 1 1 1u 5m 0``), a tenth of
the 50 ms that the benches held before and over twice the 2 ms in which the chain settles. Each
case below ran once with each settle, both loads in one run, by ``signoff sim
signoff/rxchain.toml BENCH --schematic --corner C --samples 0 --at vdd=V`` in a copy of commit
00b3a02 with the uncommitted bench change: the ac bench on 2.5 V at the three corners, and the
ac and noise benches at 3.0 V on the stage-1 bias fault (tests/faults/stage1_bias_eighth.patch,
applied to the copy, which ``alops build rxchain`` then rebuilt). On the fault at ss_hot the
iterations converge and neither settle runs, so that corner is left out. The 5 ms settle gives
every figure within 0.0053 dB and 0.047 % of the 50 ms settle, against the 0.1 dB and 1 % sought.
These cases were run on the chain with one reference for both stages, where they needed the
fallback; with a reference for each stage they converge without it.

.. list-table:: Figures with each settle, unloaded / with 0.1 pF
   :header-rows: 1

   * - Case
     - Figure
     - 50 ms in 1 us steps
     - 5 ms in 1 us steps
     - Largest difference
   * - 2.5 V, tt
     - gain at 134.2 kHz (dB)
     - 64.481 / 64.651
     - 64.480 / 64.653
     - +0.0012 dB
   * - 2.5 V, tt
     - lower edge (kHz)
     - 65.99 / 64.05
     - 65.98 / 64.04
     - -0.014 %
   * - 2.5 V, tt
     - upper edge (kHz)
     - 315.83 / 254.50
     - 315.81 / 254.49
     - -0.006 %
   * - 2.5 V, ss_hot
     - gain at 134.2 kHz (dB)
     - 64.763 / 64.632
     - 64.764 / 64.632
     - +0.0006 dB
   * - 2.5 V, ss_hot
     - lower edge (kHz)
     - 55.90 / 54.25
     - 55.88 / 54.24
     - -0.038 %
   * - 2.5 V, ss_hot
     - upper edge (kHz)
     - 269.08 / 219.81
     - 269.03 / 219.76
     - -0.025 %
   * - 2.5 V, ff_cold
     - gain at 134.2 kHz (dB)
     - 63.798 / 64.222
     - 63.798 / 64.222
     - -0.0007 dB
   * - 2.5 V, ff_cold
     - lower edge (kHz)
     - 78.12 / 75.80
     - 78.11 / 75.81
     - +0.015 %
   * - 2.5 V, ff_cold
     - upper edge (kHz)
     - 371.95 / 295.20
     - 371.95 / 295.22
     - +0.009 %
   * - fault, tt
     - gain at 134.2 kHz (dB)
     - 48.455 / 48.632
     - 48.460 / 48.632
     - +0.0053 dB
   * - fault, tt
     - lower edge (kHz)
     - 66.05 / 64.10
     - 66.05 / 64.11
     - +0.003 %
   * - fault, tt
     - upper edge (kHz)
     - 316.88 / 255.47
     - 316.88 / 255.48
     - +0.005 %
   * - fault, tt
     - input noise (nV/rtHz)
     - 118.40 / 118.41
     - 118.35 / 118.41
     - -0.047 %
   * - fault, ff_cold
     - gain at 134.2 kHz (dB)
     - 47.929 / 48.363
     - 47.928 / 48.363
     - -0.0012 dB
   * - fault, ff_cold
     - lower edge (kHz)
     - 78.76 / 76.40
     - 78.76 / 76.40
     - -0.002 %
   * - fault, ff_cold
     - upper edge (kHz)
     - 373.58 / 296.84
     - 373.63 / 296.84
     - +0.016 %
   * - fault, ff_cold
     - input noise (nV/rtHz)
     - 98.34 / 98.34
     - 98.34 / 98.34
     - 0.000 %

The ac bench at tt on 2.5 V took 177.5 s of CPU time with the 50 ms settle and 28.9 s with the
5 ms settle (user and system time of ``/usr/bin/time -v`` around signoff sim). The other cases
took 175 to 205 s with the 50 ms settle and 30 to 36 s with the 5 ms settle; the fault's ac run
at tt with the 50 ms settle shared its timing with a 2.5 V run and is not counted.

The step is kept at 1 us because the fallback's transient failed (``Error: Transient op failed,
timestep too small``) with coarser steps over 5 ms: with 10 us steps on the fault at ff_cold,
over 10 ms too, and with 2 us steps in the loaded run on 2.5 V at tt and at ff_cold. Steps of
5 us over 5 ms met every case above at 12 to 17 s a run on 2.5 V.

The fallback stays as a guard and integrates with Gear (``option method=gear`` before the
``optran`` line), because after a trapezoidal settle the supply current holds capacitor currents.
On the chain with one reference the supply bench at tt on 2.5 V gave 9.680 and -2.907 uA
(unloaded, 0.1 pF) after the trapezoidal 5 ms settle, 3.471 and 3.163 uA after a 50 ms one, and
3.304 uA for both loads with Gear. On the chain as built, a copy of the supply deck with
``optran 0 0 0 1u 5m 0``, which switches the iterations and both kinds of stepping off and so
forces the settle, gives 3.40544 uA at tt with Gear, the same as Newton's iterations to five
digits, and on 2.5 V 3.33347 against 3.33375 uA; without Gear it gives 3.37205 and 3.52043 uA.
test_forced_fallback_keeps_the_supply_current in tests/test_benches.py holds the Gear figure
within 0.5 % of Newton's and the trapezoidal one outside it. The burst decks return to the
trapezoidal rule for the burst itself.

Rows at each corner
~~~~~~~~~~~~~~~~~~~

The table is written by ``alops rows`` from spec/values.csv of the signoff run named in its
first line; each cell is the worst value at that corner (over both loads, and over the 40
mismatch samples where the row has them) and, in brackets, its margin to the limit in the row's
unit, negative when outside. offset and gain_mc run their samples at tt and offset_extremes and
gain_mc_extremes at ss_hot and ff_cold, as the lock names them, so each is "not run" at the
others; the rows of the layout and of the Verilog-A model (area, va_gain, va_band) have no
value yet, and lowbatt_gain is at 2.5 V.

.. include:: rxchain_rows.rst

Every binding row passes on the schematic at the three corners; the smallest margins are the
current at ss_hot and gain_mc_extremes at ff_cold. The stretch row burst40u misses: the 40 uV
burst peaks at 89.0 mV against 100 mV. The current row misses at 85 C with the rppd at typical
or bcs (next section), and the offset and gain_mc rows miss at ss, -40 C, 2.5 V over mismatch.

Current at the crossings
~~~~~~~~~~~~~~~~~~~~~~~~

A constant-gm reference scales every tail as T/R, so the current is highest hot with the rppd at
its low corner, a crossing that the specification's ranges allow but signoff's three corners do
not set (design review DR30). ``benches/crossing.py`` runs a bench with the kit's MOS, resistor
and capacitor sections and the temperature in place of signoff's header, in batch ngspice, and
prints each figure under its load, with ``fallback=1`` where an operating point came from the
transient fallback. Each row below is one run of

::

   PYTHONPATH=src .venv/bin/python benches/crossing.py benches/supply.sp \
       --cell design/rxchain/rxchain.spice --process P --res R --temp T --vdd V

on the tree of the commit that gives each stage its own reference; each converged without the
fallback, and both loads gave the same current.

.. list-table::
   :header-rows: 1

   * - MOS, resistors and capacitors, temperature, supply
     - Supply current (uA)
   * - ss, bcs, 85 C, 3.0 V
     - 4.594
   * - ff, bcs, 85 C, 3.0 V
     - 4.548
   * - ff, bcs, 85 C, 2.5 V
     - 4.516
   * - ss, wcs, 85 C, 3.0 V (signoff's ss_hot)
     - 3.741
   * - ss, wcs, -40 C, 3.0 V
     - 2.404
   * - ff, wcs, 85 C, 2.5 V
     - 3.683

The first three miss the current row's 4.0 uA and are listed in signoff/pending as
``alops:miss:current_crossing_ss_bcs_85c``, ``_ff_bcs_85c`` and ``_ff_bcs_85c_2v5``; the sizing
has to win that current back. The current also exceeds 4.0 uA at 85 C with typical passives,
and at ss, 85 C, bcs on 2.5 V. The ss_hot row gives 3.7408 uA, as ``signoff sim`` does at
ss_hot. tests/test_crossings.py runs the first three and that check, and fails when a crossing
that misses is not listed or one that is listed meets the limit.

Cross-checks
~~~~~~~~~~~~

``make chain`` (``alops chain``) runs the supply, ac and noise benches at tt and the offset
bench on 40 mismatch samples, and compares them with the stage table of ``make stages`` and a
Pelgrom estimate. The run on the tree of the commit that gives each stage its own reference gave:

.. list-table::
   :header-rows: 1

   * - Check
     - Chain
     - Reference
     - Tolerance
   * - gain at 134.2 kHz unloaded (dB), against stage 1 + stage 2 + band-pass unloaded
     - 64.87
     - 64.60
     - 1.5 dB
   * - gain with 0.1 pF (dB), against the same with the band-pass loaded
     - 64.99
     - 64.79
     - 1.5 dB
   * - input noise at 134.2 kHz (nV/rtHz), against stage 1's input noise
     - 38.42
     - 38.28
     - 20 %
   * - supply current (uA), against stage 1 + stage 2 + band-pass + the bank's own current
     - 3.405
     - 3.367
     - 5 %
   * - sigma of the stage-2 output offset over 40 samples (mV), against Pelgrom
     - 2.262
     - 2.092
     - factor 1.5

The Pelgrom estimate is that of the stage-2 loop OTA, whose input offset the loop leaves at the
stage-2 output: its input pair (4.355 x 10 um), its two PMOS mirrors (7.2 x 10 um) and its NMOS
mirror (9.8 x 10 um), each a pair with :math:`\sqrt{2} A_{VT}/\sqrt{WL}`, with the kit's
:math:`A_{VT}` of 7 mV um (sg13_hv_nmos) and 4.5 mV um (sg13_hv_pmos) as alops.kit reads them.
That is 1.50, 0.75, 0.75 and 1.00 mV, 2.09 mV in root sum of squares; every branch carries the
same current in weak inversion, so each mirror's gm is taken equal to the pair's. Current-factor
mismatch is left out.

Before the bias lines were decoupled, the chain read 66.16 dB against the same stage sum of
64.79 dB, 1.37 dB over it: the band-pass's tails coupled its output into VBN, which moved every
tail at the carrier and fed back. With 5 pF on VBN and on the PMOS gate line the chain's gain
came down to within 0.25 dB of the stage sum, PSRR rose from 63 to 73 dB, and the 1 mV bursts,
whose step had collapsed at VINP as the stage outputs swung 250 mV peak to peak in common mode,
ran through.

Bursts
~~~~~~

At tt the 1 mV bursts drive VOUT near both rails, 1469 mV peak at 134.2 kHz and 1484 mV at
124.2 kHz (1307 and 1322 mV over the last 10 ms), and the 40 uV burst gives 89.0 mV (87.5 mV
over the last 10 ms), under the stretch row's 100 mV, in the signoff run of the rows table. Against the ac
bench's 64.99 dB it should give 70.9 mV. On the chain with one reference, where the 40 uV burst
gave 89.6 mV against 71.1 mV from 65.01 dB, a 6 ms run of the
same deck with 4 uV gave 7.06 mV, 64.93 dB, so the small-signal gain holds, and with 40 uV the
amplitude over 4 to 6 ms was 85.8 mV, 66.63 dB. The gain rises with the signal: OTA2, which is
G2 between REF and VOUT, sees the whole output swing at its input, 86 mV against its linear range
of about 2 n UT, so G2 falls and :math:`H_0 = g_{m1}/G_2` rises. Those two short runs were made by
hand from the burst deck and are not a bench.

Each burst deck ran once on its own in ngspice (one thread) under ``/usr/bin/time`` on this
machine, with other runs beside it:

.. list-table::
   :header-rows: 1

   * - Deck
     - Time points
     - CPU time (s)
     - CPU per point (ms)
   * - burst134
     - 142,640
     - 437.6
     - 3.07
   * - burst124
     - 136,161
     - 426.0
     - 3.13
   * - burst40u
     - 134,208
     - 273.1
     - 2.03

A 50 ms burst at a twentieth of the period needs at least 134,200 points at 134.2 kHz; the
1 mV decks take about 6 % more where VOUT clips. Design review DR21 expected 10 CPU-minutes a
burst on a 147-instance proxy; this schematic of 191 kit devices (174 transistors) takes 4.6 to
7.3.

Stage layout
------------

``alops build rxchain`` draws ``dpamp1`` and ``dpamp2`` into build/rxchain from the same
topology file and sizes as their schematic, with the placement and tracks of
design/rxchain/floorplan.toml. The parts are primitives, stacked from the bottom: the load
ResArray (two interleaved strings of 42 segments of 48.9 um for stage 1 and 34 segments of
47.8 um for stage 2, one dummy segment at each end), the input-resistor ResArray of stage 1
(two segments a string) mirrored beside it, the loop OTA's NMOS pair, its NMOS mirror, the
stacked input pair, the two PMOS mirrors and the correction pair. A device wider than 10 um
is drawn in fingers (stage 1: eight NMOS fingers of 3.775 um and eight PMOS fingers of
7.91 um, L 4 um), and each 1:1 mirror as two units of half its width. The correction pair
is one finger a device (0.3/10 um) in a plain row, because the loop cancels its mismatch.
Every net joins a Metal3 track of the channel right of the parts through Metal2, an nwell
ring encloses the PMOS parts and passes through the 5 um gap of the stacked pair, a psub
ring encloses the stage, and the 5 pF loop capacitor is one cmim plate of 57.68 um over the
parts, its TopMetal1 plate on OTA and its Metal5 plate on VSS, as dpamp.sp writes it. Routing
uses Metal1 to Metal4; Metal5 and TopMetal1 carry only the capacitor and its two taps.

.. figure:: dpamp1.png

   dpamp1 as drawn (``alops picture build/rxchain/dpamp1.gds``).

.. figure:: dpamp2.png

   dpamp2 as drawn.

Both stages pass signoff's DRC, LVS and extraction (``signoff run signoff/rxchain.toml --only
drc,lvs,pex`` on this tree). Signoff gives 18,341 um2 for dpamp1 (110.7 by 165.7 um) and
14,683 um2 for dpamp2. The parts themselves cover about half of that; the channel and the
spacing between parts take the rest, and the L of 10 um of the loop devices makes their
rows about 66 um long. design/rxchain/area.toml (``make area``) holds the area fits for the
optimiser and the gain lost to extraction.

The committed schematic writes each device as its topology file does. Written as drawn
(``alops build rxchain --as-drawn``), with every finger and rppd segment its own device, the
chain with one reference for both stages found no operating point by Newton's iterations at
ss_hot and ff_cold. With a reference for each stage it converges by gmin stepping at the three
corners on 3.0 V and 2.5 V, and its supply current is that of the schematic to five digits
(3.40544 uA at tt); the ac bench gives 65.00 dB at tt against the schematic's 64.87 dB, from the
contact heads of the rppd segments. Signoff's LVS merges the fingers and series segments, and
the stages match their schematic.

The stage and loop benches run on the extracted stages beside the schematic's bias bank
(``make stages``, which writes doc/stages/extracted.md and compare.md). On the tree of
the commit that gives each stage its own reference:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, schematic / extracted
     - ss_hot
     - ff_cold
   * - stage 1 gain (dB)
     - 25.41 / 25.19
     - 25.54 / 25.27
     - 25.21 / 25.05
   * - stage 1 lower edge (kHz)
     - 14.54 / 14.19
     - 13.10 / 12.80
     - 16.25 / 15.84
   * - stage 1 upper edge (kHz)
     - 647.6 / 460.2
     - 583.2 / 414.9
     - 722.1 / 513.2
   * - stage 1 noise (nV/rtHz)
     - 38.28 / 38.30
     - 43.84 / 43.88
     - 32.24 / 32.24
   * - stage 2 gain (dB)
     - 20.38 / 20.39
     - 20.51 / 20.47
     - 20.19 / 20.28
   * - stage 2 lower edge (kHz)
     - 0.868 / 0.862
     - 0.727 / 0.722
     - 1.046 / 1.038
   * - stage 2 upper edge (kHz)
     - 892.0 / 644.1
     - 825.4 / 592.8
     - 948.0 / 692.7
   * - stage 2 noise (nV/rtHz)
     - 57.62 / 57.54
     - 66.47 / 66.61
     - 48.19 / 47.85
   * - loop 1 f_u (kHz)
     - 0.665 / 0.660
     - 0.565 / 0.561
     - 0.781 / 0.774
   * - loop 2 f_u (kHz)
     - 0.682 / 0.671
     - 0.624 / 0.617
     - 0.615 / 0.584
   * - offset 1, 3 sigma (mV)
     - 5.88 / 6.78
     - 5.85 / 6.72
     - 5.91 / 6.87
   * - offset 2, 3 sigma (mV)
     - 5.61 / 3.42
     - 5.58 / 3.39
     - 5.64 / 3.48

The offsets are 40 fixed-seed samples on the schematic and 10 on the extracted stages, so
their 3 sigma are not comparable to better than about a factor of 1.5. Gain, lower edge,
noise and loop f_u lie within 0.5 dB and 10 % of the schematic's at every corner. With one
reference for both stages, the stage-1 bench on the extracted stages at ss_hot reached its
operating point only through the 5 ms transient fallback (4.13 uA read after it); with a
reference for each stage, every stage and loop bench on the extracted stages converges by gmin
stepping at the three corners (``signoff sim`` of stage1, stage2, loop1 and loop2 without
--schematic into a scratch folder, whose logs hold no fallback), and stage 1 draws 0.958 uA at
ss_hot there, as on the schematic. The upper
edges lie 27 to 29 % lower (``alops:miss:extracted_stage_bandwidth``). The cause is
the wiring on the stages' ports, whose totals ``alops netcap`` on signoff's extraction gives
below, with 35 fF from OUTP to OUTN in dpamp1, and the drain areas of the fingered devices
against the schematic's estimate. The inner nodes of the load strings carry only 26 to 27 fF a
string in dpamp1 and about 20 fF in dpamp2. An earlier reading of this extraction put about
1.0 pF on them; that is the capacitance of the rppd bodies, which the extraction writes as
floating nets tied off by signoff's 1e15 Ohm resistors and which reach the strings through
about 0.02 fF each (doc/sizing.rst, section Wiring of the drawn stages, where the study's deck
with this wiring comes within 3.1 % of the extracted edges). The edges stay well above the
band-pass, but they shave band_hi and the gain at 150 kHz once the whole block is extracted.

.. list-table::
   :header-rows: 1

   * - Net (fF)
     - dpamp1 total
     - to VSS
     - to VDD
     - dpamp2 total
   * - OUTP
     - 89.4
     - 27.5
     - 9.4
     - 63.6
   * - OUTN
     - 104.3
     - 22.3
     - 9.8
     - 71.7
   * - OTA
     - 51.0
     - 21.4
     - 12.1
     - 44.8
   * - TP
     - 20.8
     - 1.6
     - 4.8
     - 7.5
   * - TN
     - 16.9
     - 4.6
     - 0.0
     - 9.8
   * - TC
     - 8.2
     - 0.5
     - 2.2
     - 6.4
   * - TO
     - 10.8
     - 3.7
     - 0.0
     - 8.8

OUTP and OUTN couple to each other by 34.8 fF in dpamp1 and 23.4 fF in dpamp2. The 51 fF on
OTA add 1 % to the 5 pF loop capacitor.

CPU time of the benches
~~~~~~~~~~~~~~~~~~~~~~~

The figures below are the CPU time (user and system) of one ngspice process for each bench run,
measured on 2026-12-24 on this machine's ngspice-45, single-threaded (``set num_threads=1`` in
signoff's start-up file) and with the Sparse 1.3 solver that the decks use. Each bench ran as

``signoff sim signoff/rxchain.toml BENCH --schematic --corner CORNER --samples 0 -j 1 --out RUN``

pinned to one of four cores, with four runs side by side. The extracted stages ran the same
command without ``--schematic``. The mismatch samples ran with ``--samples 2``, because signoff
sim takes 0 samples or at least 2, and a figure for a sample is the mean of the two. Every
ngspice that signoff started ran under ``/usr/bin/time`` through a wrapper placed first on PATH,
so the figures leave out signoff's own time. That adds 0.6 to 0.9 s a command on the schematic
and 1.3 to 3.3 s on the extracted stages, which signoff extracts again for each command. The
kit's libraries and OSDI models alone take 0.25 s to load. The same deck run twice differed by
up to 47 % in a run of a few seconds (the ac bench at ff_cold on 2.5 V gave 4.71 and 6.92 s).
The raw figures of that run were not kept in the tree.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in signoff
     - CPU s a run on the schematic (tt / ss_hot / ff_cold)
     - CPU s a run on the extracted stage (tt / ss_hot / ff_cold)
     - CPU-minutes in signoff
   * - supply
     - 3
     - 3.85 / 5.62 / 8.00
     -
     - 0.29
   * - ac
     - 3
     - 3.56 / 4.75 / 5.50
     -
     - 0.23
   * - ac on 2.5 V (lowbatt_gain)
     - 3
     - 3.12 / 2.95 / 5.81
     -
     - 0.20
   * - ac, mismatch sample (gain_mc, gain_mc_extremes)
     - 120
     - 4.05 / 4.97 / 4.83
     -
     - 9.24
   * - noise
     - 3
     - 3.42 / 4.37 / 4.52
     -
     - 0.21
   * - offset, mismatch sample
     - 120
     - 4.93 / 5.37 / 5.29
     -
     - 10.39
   * - psrr
     - 3
     - 7.61 / 8.86 / 10.89
     -
     - 0.46
   * - startup
     - 3
     - 14.41 / 12.99 / 13.77
     -
     - 0.69
   * - burst134
     - 1
     - 569.1 (tt)
     -
     - 9.49
   * - burst124
     - 1
     - 546.9 (tt)
     -
     - 9.12
   * - burst40u
     - 1
     - 323.5 (tt)
     -
     - 5.39
   * - ac and noise of the faults stage1_bias_eighth_gain and _noise
     - 6
     - as ac and noise
     -
     - 0.44
   * - stage1
     - 0
     - 5.40 / 5.49 / 3.76
     - 28.70 / 30.34 / 190.32
     - 0
   * - stage2
     - 0
     - 0.99 / 1.52 / 1.56
     - 4.58 / 3.03 / 10.07
     - 0
   * - loop1
     - 0
     - 1.06 / 0.92 / 1.30
     - 2.86 / 2.44 / 10.02
     - 0
   * - loop2
     - 0
     - 0.92 / 1.05 / 1.11
     - 2.55 / 2.33 / 4.64
     - 0
   * - offset1, mismatch sample
     - 0
     - 0.63 / 0.68 / 0.75
     - 1.91 / 1.52 / 2.41
     - 0
   * - offset2, mismatch sample
     - 0
     - 0.77 / 0.71 / 0.84
     - 1.89 / 1.64 / 2.63
     - 0
   * - bias
     - 0
     - 0.87 / 0.48 / 1.03
     -
     - 0
   * - bias_startup
     - 0
     - 3.96 / 4.83 / 4.15
     -
     - 0
   * - bandpass
     - 0
     - 7.08 / 5.19 / 5.46
     -
     - 0

Signoff makes 267 bench runs on the schematic, 46.1 CPU-minutes of ngspice. The fault entries run
on the patched schematic and are counted here at the clean ac and noise figures. The bursts take
24.0 of those minutes, and the 240 mismatch samples of the ac and offset benches take 19.6 more.
The stage benches have no row, so signoff leaves them out and only ``make stages`` runs them.

The stage benches give these ratios of the extracted to the schematic CPU time. The last row is
a scratch deck and not a bench. It is the stage1 run deck of each corner with the source
changed to a 1 mV sine at 134.2 kHz and the analyses replaced by the operating point and a 2 ms
transient in steps of a twentieth of the period, as in the burst decks, run with ``ngspice -b``
under ``/usr/bin/time`` on the schematic and on the extracted cells of the same run.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - ff_cold
     - Three corners
   * - stage1
     - 5.31
     - 5.53
     - 50.62
     - 17.02
   * - stage2
     - 4.63
     - 1.99
     - 6.46
     - 4.34
   * - loop1
     - 2.70
     - 2.65
     - 7.71
     - 4.67
   * - loop2
     - 2.77
     - 2.22
     - 4.18
     - 3.09
   * - offset1, mismatch sample
     - 3.06
     - 2.24
     - 3.21
     - 2.85
   * - offset2, mismatch sample
     - 2.45
     - 2.31
     - 3.14
     - 2.66
   * - stage1 circuit, 2 ms transient (scratch)
     - 10.87
     - 7.46
     - 37.59
     -

The extracted dpamp1 and dpamp2 raise the stage1 circuit from 1151 to 2775 equations and the
fill-in of the Sparse solver from 567 to 34,228 entries, so the factorisation takes 131 s of the
176 s that the transient spends on the extracted stages at tt (``rusage all`` of the scratch
deck). At ff_cold the extracted stage1 reports a singular matrix at an inner node of a load
string (xdut.net_44_53_54_31), and each of its three operating points then takes about 64 s of
gmin stepping. The same scratch transient with ``option klu`` took 27.4 s on the extracted
stages and 15.5 s on the schematic, a ratio of 1.8, with the same peak (19.1643 mV). The stage1
deck with ``option klu`` gave the same current, gain and edges in 2.4 s at tt and 3.8 s at
ff_cold, but ngspice-45 refuses the noise analysis under KLU (``Noise simulation is not (yet)
supported with 'option KLU'``).

Projection for the extracted block
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The block has no layout yet, so the chain benches could not run on its extraction. The
projection below assumes that signoff makes the same 267 bench runs on the extracted block, and
that each costs its schematic CPU time multiplied by one ratio. The low ratio, 2.75, is that of
the offset1 and offset2 samples over the three corners (one extracted stage, operating point
only). The high ratio, 17.0, is that of stage1 over the three corners, the only bench that holds
both extracted stages as the chain does, with the gmin stepping at ff_cold. The block's DRC, LVS
and extraction are estimated at 50 s (as much again as today's 24, 13 and 13 s for 23 cells) for
the low case and 150 s for the high case, where the fault entries repeat them on the block. The
time to draw the block is not included. The rest of ``.ci/run`` (make test, check-prims, kitlvs,
sizes, rxchain, the fault builds, signoff's other checks and its own time) is the 87.7
CPU-minutes of the clean-clone run on two cores less the benches measured here, and it was not
measured on its own. ``make stages`` and ``make chain`` are summed from the figures above with
signoff's own time, 40 samples a corner of offset1 and offset2 on the schematic and 10 on the
extracted stages, and 40 offset samples at tt. All figures are CPU-minutes.

.. list-table::
   :header-rows: 1

   * - Part of .ci/run
     - Schematic, today
     - Extracted, ratio 2.75
     - Extracted, ratio 17.0
   * - spec benches in signoff (261 runs)
     - 45.7
     - 125.6
     - 776.7
   * - the three bursts, included in the line above
     - 24.0
     - 66.0
     - 407.9
   * - fault re-runs of ac and noise (6 runs)
     - 0.4
     - 1.2
     - 7.4
   * - the block's DRC, LVS and extraction (estimate)
     - 0
     - 0.8
     - 2.5
   * - rest of .ci/run
     - 26.4
     - 26.4
     - 26.4
   * - make stages
     - 11.6
     - 11.6
     - 11.6
   * - make chain
     - 3.6
     - 3.6
     - 3.6
   * - .ci/run as today
     - 87.7
     - 169.3
     - 828.2
   * - .ci/run without make stages and make chain
     - 72.5
     - 154.1
     - 813.0
   * - budget of two cores for an hour
     - 120
     - 120
     - 120

Neither case fits the budget. The three bursts dominate, and after them the offset and ac
mismatch samples, which together take 95 % of the spec benches on the schematic. At the
ratio 10.87 of the scratch transient at tt, the totals are 547 and 532 CPU-minutes. Without
make stages and make chain, the spec benches fit the budget only if the extraction raises their
cost at most 2.0 times, or 4.2 times if the bursts are left out.

What CI runs
^^^^^^^^^^^^

``make stages`` and ``make chain`` no longer run in .ci/run. Their tables are committed in
doc/stages, and ``make area`` and ``alops chain`` read them there. Each GDS that alops writes has
a stamp CELL.gds.key beside it (README, section Stage layout), so the ``make build`` of a fault
entry redraws only the cells whose generator code, parameters or input cells its patch changes:
the stage-1 bias cut redraws nothing and rewrites the netlists, and the two patches of the row
drawing redraw the pairs, mirrors, rings and stages but not the capacitor and resistor arrays.
The same stamps spare the second and third full build of a run (``make kitlvs`` and ``make
signoff`` each build first).

The ac bench sweeps 25 points a decade from 1 kHz to 10 MHz instead of 40. At tt, ss_hot and
ff_cold, on 3.0 V and 2.5 V and at both loads, the gain and peak moved by at most 0.008 dB and
each edge by at most 0.15 % (``signoff sim signoff/rxchain.toml ac --schematic --corner
tt,ss_hot,ff_cold --samples 0``, run on the tree before and after the change), and
tests/test_ac_points.py holds the figures at tt within 0.02 dB and 0.5 % of a copy of the deck
with the old sweep. The edges lie between 52 and 74 kHz and between 215 and 369 kHz, so the
range stays as it was. The saving is small: of about 3.0 s a run at tt, the two operating
points take about 2.5 s and the sweep took 0.092 s before and 0.070 s after.

Two cuts are left for the block's layout. The extracted stage1 bench at ff_cold spends most of
its time in gmin stepping after a singular matrix, and ``option klu`` ran the scratch transient
of the extracted stages 1.8 times slower than the schematic instead of 10.9, though ngspice-45
refuses the noise analysis under KLU. Until the projection meets the budget,
``alops:miss:ci_budget_extracted`` stays in signoff/pending.

A clean clone of commit 6190959 with an empty HOME, pinned to two cores, ran .ci/run in 2350 s
and 63.7 CPU-minutes (make test 526 s, make check-prims 53 s, make kitlvs 72 s, make sizes 4 s,
make rxchain 1 s and make signoff 1694 s, of which the fault entries took 161 s). A clean clone
of commit 45664c5, run the same way with make stages and make chain, took 3337 s and 87.7
CPU-minutes.
