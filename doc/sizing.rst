Hand sizing
===========

The first sizes of rxchain come from the thesis "Low-frequency RFID active devices for
applications in the agribusiness industry", chapter 4, evaluated on gm/ID tables swept from
the kit's HV models. The text of that thesis lost most equation symbols in extraction, so
each equation used here was derived again from the surrounding text and figures, and is
written out below with its symbols. `alops size rxchain --spec spec/rx.toml --hand` evaluates
them and writes design/rxchain/sizes_hand.toml, which is trial 0 of the Optuna study below.

Symbols
-------

.. list-table::
   :header-rows: 1
   :widths: 15 60 25

   * - Symbol
     - Meaning
     - Unit
   * - :math:`g_m, g_{ds}`
     - transconductance and output conductance of one transistor
     - S
   * - :math:`I_D`
     - drain current of one transistor
     - A
   * - :math:`n, U_T`
     - slope factor and thermal voltage :math:`kT/q`, from the weak-inversion slope of the sweep
     - 1, V
   * - :math:`\gamma`
     - channel thermal-noise factor, 1/2 in weak and 2/3 in strong inversion
     - 1
   * - :math:`IC`
     - inversion coefficient, :math:`I_D` over the specific current of the device
     - 1
   * - :math:`R`
     - rppd load from each stage output to its output reference
     - ohm
   * - :math:`G_1, G_2`
     - transconductances of the integrator OTA1 and the load OTA2 of the band-pass
     - S
   * - :math:`g_{m1}, g_{m2}`
     - transconductances of the input and the feedback pair of the double-input OTA
     - S

Noise of one transistor
-----------------------

Equation (4.2) of the thesis gives the thermal noise current of a channel. In the form used
here it is

.. math:: S_I = 4 k T \gamma n g_m

which is :math:`2 q I_D` in weak inversion, where :math:`g_m = I_D / (n U_T)` and
:math:`\gamma = 1/2`. Between the two regions :math:`\gamma` is taken as
:math:`(1/2 + 2 IC/3) / (1 + IC)`. Flicker noise is left out, as in the thesis, because the
signal lies above 100 kHz.

The classic pair, equation (4.5)
--------------------------------

In the pair of Fig. 19 the input transistors M1A and M1B carry :math:`I_{BIAS}/2` each and
the mirror M2A, M2B copies the current of M1A. All four channels add noise to the output
current, and the input pair alone turns the input voltage into that current, so

.. math::

   S_{vin} = \frac{2 S_{I1} + 2 S_{I2}}{g_{m1}^2}
           = \frac{8 k T \gamma n}{g_{m1}} \left(1 + \frac{g_{m2}}{g_{m1}}\right)
           = \frac{16 k T \gamma n}{(g_m/I_D)_1 I_{BIAS}}
             \left(1 + \frac{(g_m/I_D)_2}{(g_m/I_D)_1}\right)

with the same :math:`\gamma n` for both devices. Noise is lowest with the input pair in weak
inversion (a high :math:`g_m/I_D`) and the mirror in strong inversion (a low one), which is
what the thesis concludes from (4.5).

The double pair, equations (4.6) to (4.8)
-----------------------------------------

In the double pair of Fig. 21 the NMOS pair M1A, M1B and the PMOS pair M2A, M2B are stacked
and carry the same :math:`I_{BIAS}/2` in each branch. Both pairs take the same input, so
their currents add at the output, equation (4.6):

.. math:: I_o = I_a - I_b = (g_{mn} + g_{mp}) (V_{in+} - V_{in-})

Four uncorrelated channels add noise, equation (4.7):

.. math::

   S_{vin} = \frac{2 S_{In} + 2 S_{Ip}}{(g_{mn} + g_{mp})^2}
           = \frac{8 k T \gamma (n_n g_{mn} + n_p g_{mp})}{(g_{mn} + g_{mp})^2}

With :math:`g_{m} = (g_m/I_D) I_{BIAS}/2` for each device this is equation (4.8):

.. math::

   S_{vin} = \frac{16 k T \gamma \left(n_n (g_m/I_D)_n + n_p (g_m/I_D)_p\right)}
                  {\left((g_m/I_D)_n + (g_m/I_D)_p\right)^2 I_{BIAS}}

and, for equal pairs, :math:`8 k T \gamma n / ((g_m/I_D) I_{BIAS})`. The ratio of (4.5) to
(4.8) at equal current and equal input devices is :math:`2 (1 + (g_m/I_D)_2 / (g_m/I_D)_1)`,
at least 2, which is the thesis's claim. The stage-1 current is taken from (4.8) for 90 % of
the noise power of the target, and each load adds
:math:`2 \cdot 4 k T / (R (g_{mn} + g_{mp})^2)` to the input-referred density.

Stage gain, equations (4.9) to (4.12)
-------------------------------------

Each output node has its load :math:`R` to the output reference, so the differential output
of Fig. 23 is :math:`(g_{mn} + g_{mp}) R` times the differential input, with the output
conductances of the devices in parallel with :math:`R`. The coupling capacitor
:math:`C_i` and the bias resistor :math:`R_i` at each gate make a high-pass pole, and the
resistor's own capacitance :math:`C_P` (Fig. 22) with the next stage's gate capacitance
:math:`C_L` makes the upper pole:

.. math::

   G(s) = (g_{mn} + g_{mp}) \left(R \parallel r_{on} \parallel r_{op}\right)
          \frac{s R_i C_i}{1 + s R_i C_i}
          \frac{1}{1 + s R (C_P/2 + C_L)}

The hand sizing sets :math:`R` for the mid-band gain of each stage's budget, solving
:math:`A = (g_{mn} + g_{mp}) / (1/R + g_{dsn} + g_{dsp})`, and refuses a gain that the
devices' own :math:`g_m/g_{ds}` cannot give.

Band-pass, equations (4.24) and (4.25)
--------------------------------------

In Fig. 30 the double-input OTA drives the output node, which holds :math:`C_2` and OTA2
connected as a resistor :math:`1/G_2`. OTA1 integrates the output on :math:`C_1`, and the
feedback pair of the double-input OTA takes that voltage. At the output node

.. math::

   V_o (s C_2 + G_2) = g_{m1} V_i - g_{m2} \frac{G_1 V_o}{s C_1}

so that

.. math::

   H(s) = \frac{V_o}{V_i} = \frac{g_{m1} s C_1}{s^2 C_1 C_2 + s C_1 G_2 + g_{m2} G_1}
        = H_0 \frac{s \omega_0 / Q}{s^2 + s \omega_0 / Q + \omega_0^2}

with

.. math::

   H_0 = \frac{g_{m1}}{G_2}, \qquad
   \omega_0^2 = \frac{g_{m2} G_1}{C_1 C_2}, \qquad
   \frac{\omega_0}{Q} = \frac{G_2}{C_2}

The gain is :math:`H_0` at :math:`\omega_0`. The hand sizing takes :math:`G_2` from the band
budget's :math:`f_0` and :math:`Q`, :math:`g_{m1}` from its gain, :math:`g_{m2} = g_{m1}`
because the feedback pair's tail is held about equal to the input pair's (design reviews
DR11 and DR19), and :math:`G_1` from :math:`\omega_0`. A constant-gm bias holds every
:math:`g_m` as a ratio of rppd resistors, so :math:`H_0` stays, while :math:`\omega_0` moves
with the rppd and MIM corners as :math:`1/(RC)`.

Offset loop
-----------

The loop of Fig. 24 measures the output offset with the OTA of Fig. 25, integrates it on
:math:`C_R` and drives the correction pair M4A, M4B, whose current meets the load
:math:`R`. Its unity-gain frequency is

.. math:: f_u = \frac{G_{m,ota} \, g_{m4} R}{2 \pi C_R}

and it must stay under 5 kHz at every corner, so the band is untouched (design review DR10).

Hand table
----------

The table below is the output of ``make sizes`` (``alops size rxchain --spec spec/rx.toml
--hand`` on the tables of ``make gmid``), run on this tree. The sizes are chosen at tt. At the
other corners the same sizes carry the currents that a constant-gm bias gives them, each
:math:`g_m` scaled by :math:`R_{sh}(tt)/R_{sh}(corner)` of rppd, and every figure is taken
again on that corner's tables and rppd and MIM values. The noise is that of each stage alone,
and the band-pass edges are those of its own second-order response, without the stages'
poles. The band of the whole chain is left to the benches of the block.

::

   sizes at tt
     stage1 nmos  W    30.18 um  L  4.00 um  I  0.392 uA  gm/ID  24.0  IC  0.230
     stage1 pmos  W    63.29 um  L  4.00 um  I  0.392 uA  gm/ID  21.3  IC  0.237
     stage1 load   1.048 MOhm  rppd    4032 squares,  2015.8 um long at 0.5 um
     stage2 nmos  W     5.00 um  L  1.00 um  I  0.300 uA  gm/ID  24.9  IC  0.266
     stage2 pmos  W     5.00 um  L  1.00 um  I  0.300 uA  gm/ID  18.5  IC  0.574
     stage2 load   0.830 MOhm  rppd    3193 squares,  1596.5 um long at 0.5 um
     bandpass input       W    12.32 um  L  4.00 um  I  0.160 uA  gm  3.843 uS
     bandpass feedback    W    12.32 um  L  4.00 um  I  0.160 uA  gm  3.843 uS
     bandpass integrator  W     0.98 um  L  4.00 um  I  0.013 uA  gm  0.305 uS
     bandpass load        W     1.55 um  L  4.00 um  I  0.020 uA  gm  0.484 uS
     stage1 loop ota         W    4.356 um  L 10.00 um  I    2.50 nA
     stage1 loop correction  W    0.300 um  L 10.00 um  I   50.00 nA
     stage2 loop ota         W    4.356 um  L 10.00 um  I    2.50 nA
     stage2 loop correction  W    0.300 um  L 10.00 um  I  125.00 nA
     bandpass C1 5 pF  C2 0.25 pF

::

   corner   stage         gain dB  noise nV sigma mV    I uA  f0 kHz     Q      -3dB kHz  fu kHz cancels mV
   tt       stage1          25.30      39.2     0.51   0.784                                               
   tt       stage1_loop                                0.110                               0.627        4.4
   tt       stage2          20.30      47.4     2.81   0.600                                               
   tt       stage2_loop                                0.260                               0.803       15.4
   tt       bandpass        18.00                      1.412   154.0  0.50    63.8-371.8                   
   tt       total           63.60                      3.366                                               
   ss_hot   stage1          25.30      45.6     0.51   0.860                                               
   ss_hot   stage1_loop                                0.120                               0.518        5.2
   ss_hot   stage2          20.30      55.1     2.81   0.661                                               
   ss_hot   stage2_loop                                0.282                               0.664       18.4
   ss_hot   bandpass        18.00                      1.548   127.3  0.50    52.7-307.3                   
   ss_hot   total           63.60                      3.671                                               
   ff_cold  stage1          25.30      32.5     0.51   0.687                                               
   ff_cold  stage1_loop                                0.098                               0.774        3.5
   ff_cold  stage2          20.30      39.3     2.81   0.520                                               
   ff_cold  stage2_loop                                0.232                               0.991       12.4
   ff_cold  bandpass        18.00                      1.238   190.1  0.50    78.8-459.0                   
   ff_cold  total           63.60                      2.974                                               

   worst gain_db        63.595 dB at ff_cold, meets the target 63
   worst current_ua      3.671 uA at ss_hot, misses the target 3
   worst noise_nv       45.603 nV/rtHz at stage 1 at ss_hot, misses the target 40
   worst loop_fu_khz     0.774 kHz, stage-1 loop at ff_cold, meets the target 5
   worst loop_fu_khz     0.991 kHz, stage-2 loop at ff_cold, meets the target 5

At this first step the current is 3.4 uA at tt and 3.7 uA at ss_hot, over the 3.0 uA
sought but under the 4.0 uA limit, because the band-pass takes 1.4 uA of its 1.0 uA budget at
:math:`Q = 0.5`. Stage 1 reaches 45.6 nV/rtHz at ss_hot against the 40 nV/rtHz sought, because
it is sized for noise at tt. These misses were left to the optimiser, which finds no trial that
meets every target together (section Optuna study). The stage gains of spec/rx.toml are 0.3 dB above the Budgets table's 25 and 20
dB, and the stage-2 correction tail is 0.25 uA against its 0.2 uA, because at those values
the simulated stages fell 0.04 to 0.08 dB short at ff_cold and the stage-2 loop ran out of
correction current at ff_cold for 12 mV of input offset (``make stages``, doc/rxchain.rst).

Cross-checks
------------

Peak :math:`g_m/I_D` against the slope factor. At tt, the NMOS at L = 10 um peaks within
0.1 % of :math:`1/(n U_T)`, with :math:`n` = 1.375 and :math:`U_T` = 25.87 mV taken from the
steepest subthreshold slope of the same sweep (test_gmid.py, which holds it within 5 %).

One stage simulated against the hand figures. Each double pair at its hand sizes, with ideal
tails and rppd loads to an ideal output reference, was run in ngspice at tt
(``alops.size.stagecheck``, which test_stage_simulated_against_hand in tests/test_hand.py runs
and holds within 1.5 dB and 25 %):

.. list-table::
   :header-rows: 1

   * - Stage
     - Hand gain (dB)
     - Simulated gain (dB)
     - Hand noise (nV/rtHz)
     - Simulated noise (nV/rtHz)
   * - stage 1
     - 25.30
     - 25.62
     - 39.2
     - 37.3
   * - stage 2
     - 20.30
     - 20.55
     - 47.4
     - 49.1

The simulated gains lie 0.25 to 0.32 dB above the hand gains and the noise within 5 %. The cause of
the gain difference was not isolated by a further run. Two known differences are candidates:
the tables were swept at :math:`V_{SB} = 0`, while the stage's NMOS sources sit about 1 V
above their bulk, and the hand figures leave out the rppd capacitance. The noise uses the
interpolated :math:`\gamma` of the section above, which the simulation does not share.

Optuna study
------------

``alops size rxchain --spec spec/rx.toml --trials 600 --seed 3`` (``make optimise``) runs the
hand step and then an Optuna study of the whole chain. Trial 0 is the hand sizing (Optuna's ``enqueue_trial``),
and every later trial is asked of a TPE sampler seeded from ``--seed`` and the number of trials
already finished, so that a study resumed at a batch boundary asks what an unbroken one would
have asked. The study is kept in the journal file build/size/study.log (Optuna's
``JournalFileBackend``), and the same command with the same seed resumes it.

How a trial runs
~~~~~~~~~~~~~~~~

The block writer writes the chain once with every size of the search as a ``.param``
(build/size/rxchain_param.spice): a searched W or L becomes ``w={stage1_nmos_w*1e-6}``,
because ngspice drops a unit letter written after a brace, and a tail of whole units becomes
one unit with ``m={bias_units_tb1}`` on the kit device (a stage-1 row keeps its shorted dummy
at each end). The drawn stages' wiring is added to dpamp1 and dpamp2 in that netlist (section
Wiring of the drawn stages below). A batch of trials (``--batch``, 8) runs as ngspice runs
started and read through spicelib, each in its own folder with one thread, at most ``--jobs``
at once: each corner's trials are split into as many runs as keep the jobs busy, and each
crossing gets one run of the supply current alone. A run loads cornerMOShv.lib and the resistor
and capacitor corners once, and its ``.control`` section then takes each trial in turn: the
trial's sizes by ``alter`` and ``altermod`` on the device instances (src/alops/size/alter.py),
the operating point with the supply current and gm, gds and ID of 27 devices, and for VOUT
unloaded and with 0.1 pF the AC run of benches/ac.sp (gain at 134.2 kHz, both -3 dB edges
relative to the peak) and ``.noise`` at 134.2 kHz. The sources and load are read from
benches/ac.sp itself. Trials are told in trial order, so that the same seed and trial count give
the same sizes whatever ``--jobs`` is (tests/test_optimise.py runs four trials with ``--jobs`` 1
and 6, which splits each corner's batch into two runs, and compares every size and figure).

``alter`` sets each instance's w, l, ng and mult and every parameter that the kit's subcircuits
derive from them: the diffusion areas and perimeters of each MOS, the five parameters of its own
model card that follow its size (``altermod``), the rppd's effective length, width, head areas
and perimeters, and the cap_cmim's sides. The values are written as the exact doubles that a
netlist written afresh would give ngspice, because a value one unit in the last place apart
takes Newton's iterations along another path. tests/test_alter.py holds two trials (W, L, unit
counts and rppd lengths moved) against the same sizes written afresh at tt: they agree to the
last digit, within the 0.01 dB and 0.1 % sought.

Every operating point starts cold: ngspice 45 sets the circuit up again for each analysis and
starts from a zeroed solution (a second ``op`` took the same 1,354 iterations as the first), so
no trial starts from the previous one, and nodesets, which the first study took from the hand
sizing, are no longer written (DR33). A trial that reaches its operating point only through
ngspice's transient fallback, prints a garbled number, lacks a figure or has sizes that the bias
bank cannot be built from has no figures. The study records its reason and goes on. An output
whose trials are printed twice or out of order is not read at all, and each of its trials gets
that reason.

Wiring of the drawn stages
~~~~~~~~~~~~~~~~~~~~~~~~~~

The extracted stages lose 27 to 29 % of the schematic's upper -3 dB edge. Taking that loss off
the chain's edge would rule out good sizes (DR32), so the study's deck carries the wiring
instead. ``alops size wiring`` reads signoff's extraction of dpamp1 and dpamp2
(build/extracted, from ``signoff extract signoff/rxchain.toml dpamp1 dpamp2``) with the netcap
reader and writes design/rxchain/wiring.toml: the capacitance of OUTP, OUTN, INP and INN to
ground and between them for each stage, and the load strings' capacitance per um of load length,
5.86 aF/um to ground and 6.84 aF/um to the other string, fitted through zero on both stages
(worst residual 3.4 % and 1.0 %). The inner nodes of a string are found by following the rppd
segments from OUTP or OUTN to VCM. The ports' share is held fixed, because their wires run from
the row's end to the channel, whose place the widest part sets, not the loads. In the deck each
load is cut into four rppd pieces in series, each shortened by its share of the extra contact
heads so that the string keeps its resistance at typ (within 77 ppm at the other corners), with
the string's capacitance at the three inner nodes, and the stages' transistors are simulated
with ``pre_layout=0``, as the extraction writes them: the kit's default ``pre_layout=1`` adds its
own estimate of the layout's capacitance, which with the wiring counted 10.6 % low on stage 1's
edge. These capacitors are ideal elements of the study's deck only, never of a signed-off block.

The strings' own wiring is small: 26 to 27 fF a string in dpamp1 and about 20 fF in dpamp2. The
"about 1.0 pF" on the inner nodes quoted before (doc/rxchain.rst) is the capacitance of the
rppd bodies, which the extraction writes as 92 floating nets tied off by signoff's 1e15 Ohm
resistors (623 fF in dpamp1, 459 fF in dpamp2) and which reach the strings through about
0.02 fF each. What takes the edge is the wiring on the four ports (89 to 117 fF on dpamp1's,
with 35 fF from OUTP to OUTN) and the layout's drain areas.

``alops size wiring --check`` runs the stage benches' sources around the hand sizing's stages
(trial 0, which is drawn) in the study's deck with and without the wiring, against signoff's
runs of the stage1 and stage2 benches on the schematic and on the extracted stages (3 min 45 s
on two cores, build/wiring/check.md):

.. list-table::
   :header-rows: 1

   * - Stage, corner
     - Upper edge, schematic (kHz)
     - Study's deck without wiring
     - With wiring
     - Extracted
     - Wired against extracted
   * - 1, tt
     - 647.6
     - 647.6
     - 447.3
     - 460.2
     - -2.8 %
   * - 1, ss_hot
     - 583.2
     - 583.2
     - 402.0
     - 414.9
     - -3.1 %
   * - 1, ff_cold
     - 722.1
     - 722.1
     - 500.5
     - 513.2
     - -2.5 %
   * - 2, tt
     - 892.0
     - 892.0
     - 657.3
     - 644.1
     - +2.1 %
   * - 2, ss_hot
     - 825.4
     - 825.4
     - 604.0
     - 592.8
     - +1.9 %
   * - 2, ff_cold
     - 948.0
     - 948.0
     - 708.1
     - 692.7
     - +2.2 %

The gains agree within 0.15 dB (stage 1 within 0.02 dB) and the lower edges within 0.8 %. The
remaining -3 % on stage 1 is the drain area of the schematic's single-finger devices, about
twice the fingered layout's (458.1 kHz with the extracted drain areas). On the whole chain with
0.1 pF the wiring moves the upper edge from 214.8 to 199.5 kHz at ss_hot and costs 0.2 to
0.3 dB of gain. The ports' fixed share holds while the loads row is not the widest part of a
stage, up to about 2,550 um of load on stage 1 and 2,200 um on stage 2 at the hand sizing's
devices; the study searches up to 4,000 and 3,300 um, where the model does not follow the
channel, and the wiring of TP, TN, TC, TO, OTA and the loop OTA's inner nodes (51 fF on OTA,
1 % of the 5 pF loop capacitor) is left out.

Search space
~~~~~~~~~~~~

Each range lies about a factor of two around the hand sizing, within the kit's ranges, and
wider where the current or the area lies. Widths, lengths and rppd lengths are counted in steps
of the 5 nm grid (log-uniform), tails in units of the bias bank, and the core's unit current in
thousandths of the hand sizing's.

.. list-table::
   :header-rows: 1
   :widths: 22 40 20 18

   * - Dimension
     - Sizes it sets
     - Range
     - Hand sizing
   * - stage1_wn, stage1_wp
     - stage1.nmos.w, stage1.pmos.w
     - 15 to 60, 30 to 130 um
     - 30.18, 63.285 um
   * - stage1_l
     - stage1 nmos and pmos L
     - 1 to 8 um
     - 4 um
   * - stage1_load
     - stage1.load.l (rppd, 0.5 um wide)
     - 1,000 to 4,000 um
     - 2,064 um
   * - stage1_tail
     - bias.units.tp1 and tn1, rows of 8 (DR8)
     - 16 or 24 units
     - 16
   * - stage2_wn, stage2_wp, stage2_l
     - stage2 devices
     - 2.5 to 10, 2.5 to 10, 0.5 to 2 um
     - 5, 5, 1 um
   * - stage2_load
     - stage2.load.l
     - 800 to 3,300 um
     - 1,635 um
   * - stage2_tail
     - bias.units.tp2 and tn2
     - 6 to 16 units
     - 12
   * - stage1_correction, stage2_correction
     - bias.units.tc1, tc2
     - 1 to 4, 3 to 8 units
     - 2, 5
   * - stage1_loop_tail, stage2_loop_tail
     - bias.units.to1, to2 (5 nA units)
     - 1 to 2 units
     - 1, 1
   * - bandpass_w, bandpass_l
     - input and feedback pairs, and L of both OTAs' inputs
     - 6 to 25, 2 to 8 um
     - 12.325, 4 um
   * - bandpass_tail
     - bias.units.tb1 and tb2, equal (DR11, DR19)
     - 1 to 9 units
     - 7
   * - integrator_w, integrator_tail
     - ota_int input W, bias.units.tb3
     - 0.5 to 2 um, 1 to 9 units
     - 0.975 um, 5
   * - load_w, load_tail
     - ota_load input W, bias.units.tb4
     - 0.75 to 3 um, 1 to 13 units
     - 1.55 um, 8
   * - mirror_nw, mirror_nl, mirror_pw, mirror_pl
     - the band-pass OTAs' mirrors
     - 0.3 to 1 um, 2 to 8 um
     - 0.5, 4 um
   * - mirror_ratio
     - bandpass.mirror_p.ratio, the units of each PMOS output of the three band-pass OTAs
     - 1 to 4
     - 1
   * - bias_l
     - L of the bias bank's units
     - 1 to 4 um
     - 4 um
   * - unit_current
     - bias.iref_na, the core's unit current
     - 0.6 to 1.2 times the hand sizing's
     - 49.0 nA

C1 and C2 stay 5 pF and 0.25 pF, and the loop and bias-line capacitors, the loop OTAs and the
start-up stay as the hand sizing has them. The currents of the tails, the core resistor of the
bias bank and the VCM level device follow from the searched sizes through src/alops/size/bias.py,
as in the hand step, and are written as ``.param`` too. The unit length is in the space because
without it no trial came under the area budget of the first study (attempts below).

Three dimensions reach where the current lies. The band-pass draws 1.52 to 1.67 uA of the chain's
3.4 to 3.7 uA against a budget of 1.0 uA, and each of its three OTAs is a symmetric OTA whose
1:1 PMOS mirrors carry half its tail into each output branch, so the OTA draws twice its tail.
With B units in each PMOS output (``* repeat bandpass.mirror_p.ratio`` in the topology files) the
OTA's Gm is B times its pair's gm and it draws (1 + B) times its tail, so in weak inversion the
same Gm costs (1 + B)/(2B) of the 1:1 OTA's current, 0.75 at B = 2 and 0.625 at B = 4. A fresh
review found that the ratio also lowers each OTA's diode-node pole and is sampled apart from the
tails (DR36, DR37), so the study has not settled its worth. The
band-pass tails may therefore fall to one unit. The core's unit current scales every tail but
the 5 nA fine ones at once, so the study can trade stage 1's noise, which falls as the square
root of its tail, against the current of all the others. Stage 2's current buys little noise
after stage 1's 25 dB, so its tail is free to fall within its range as before.

Figures and constraints
~~~~~~~~~~~~~~~~~~~~~~~

The study has two objectives, the worst supply current over the three corners and the
crossings, and the area estimate, both sought least (Optuna's multi-objective TPE, whose
constraints are those set with ``Trial.set_constraint``). Every figure is a constraint as well,
met when ``(value - bound) / bound`` is zero or below for an upper bound (and the other way for
a lower one), on the worse of the two loads at each corner. The margins are written once, in
the ``[target]`` section of spec/rx.toml, and the limits come from signoff/rxchain.limits.toml;
a margin that lies outside its row's limit stops the study with one line:

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Figure
     - Bound
     - From
   * - supply current, three corners and three crossings
     - at most 4.0 uA
     - the current row, DR30
   * - gain at 134.2 kHz
     - at least 63 dB
     - spec/rx.toml
   * - gain less 2.5 sigma and the compression
     - at least 60 dB plus the extraction loss (0.22, 0.30 and 0.17 dB)
     - the gain row, DR24, design/rxchain/area.toml
   * - lower -3 dB edge
     - at most 110 kHz, every corner
     - spec/rx.toml, 10 kHz inside the band_lo row
   * - upper -3 dB edge
     - at least 160 kHz, every corner
     - spec/rx.toml, 10 kHz inside the band_hi row
   * - input noise at 134.2 kHz
     - at most 48 nV/rtHz
     - spec/rx.toml, 80 % of the noise row
   * - offset-loop f_u, each loop
     - at most 5 kHz
     - spec/rx.toml
   * - stage-1 and stage-2 residual offset, 3 sigma
     - at most 8 and 10 mV
     - spec/rx.toml, DR11
   * - correction tail over the tail needed, each loop
     - at least 1
     - DR17
   * - area estimate
     - at most 64,000 um2
     - spec/rx.toml, 80 % of the area row

The limits are read from signoff/rxchain.limits.toml and the extraction loss, each stage's
schematic gain less its extracted gain with a gain counted as none, from area.toml. The study's
deck already carries the drawn stages' wiring (below), which takes about the same loss off the
gain, so the loss from area.toml counts twice for the stages. It is kept as the margin of the
band-pass and the bias bank, which are not drawn yet. The crossings are the ``[[crossing]]``
entries of spec/rx.toml (ss at 85 C with the resistors and capacitors at bcs on 3.0 V, ff at
85 C with bcs on 3.0 and 2.5 V), where the constant-gm bias draws most (DR30); only the supply
current is run there, one operating point a trial. The loop's
f_u is :math:`G_{m,ota} g_{m4} (R \parallel r_{on} \parallel r_{op}) / (2 \pi C_R)` at the
corner's rppd and MIM, with gm and gds of the operating point.

Estimates
~~~~~~~~~

src/alops/size/estimate.py gives the figures that the runs do not. Offsets and the spread of
the gain follow Pelgrom's law with the kit's threshold coefficients (``alops.kit.vt_mismatch``),
:math:`\sigma_{\Delta VT} = \sqrt{2} A_{VT} / \sqrt{W L}` for a matched pair.

Each stage's input offset weights its NMOS and PMOS pairs by their gm,
:math:`\sigma_{in} = \sqrt{(g_{mn} \sigma_{\Delta VT,n})^2 + (g_{mp} \sigma_{\Delta VT,p})^2} / (g_{mn} + g_{mp})`.
The loop OTA of Fig. 25 adds its two PMOS mirrors and its NMOS mirror, each referred to the
input by its gm over the input pair's. The loop holds the OTA's input at the OTA's own offset,
so a stage's output offset at 3 sigma is :math:`3 \sigma_{ota}`. A correction tail must carry
:math:`1.3 (g_{mn} + g_{mp})` times 3 sigma of what it cancels (DR17): stage 1 its own input
offset, stage 2 its own and stage 1's residual, added as a root sum of squares.

The gain is :math:`A_1 A_2 H_0` with :math:`H_0 = g_{m1}/G_2`, so the relative sigmas of its
factors add as a root sum of squares. A group of :math:`u` tail units moves its current by
:math:`(g_m/I_D) A_{VT} / \sqrt{W L u}`, and each stage's gain carries its two tails weighted
by gm. The double-input OTA passes :math:`(k_{p2} + k_n k_{p1}) g_{m1} v / 2` to its output,
so its mirrors add :math:`\sqrt{2 \sigma_{kp}^2 + \sigma_{kn}^2} / 2` with each ratio's sigma
:math:`(g_m/I_D) \sigma_{\Delta VT}`. :math:`g_{m1}` carries that and the TB1 units,
:math:`G_2` the same of ota_load and the TB4 units. The stage-2 residual also holds the
band-pass input pair off balance, which costs :math:`40 \log_{10} \cosh(V_{os} (g_m/I_D)/2)`
dB; it is taken at 2.5 sigma of that residual and subtracted beside the 2.5 sigma of the
gain (DR24).

The area estimate is summed over the four sub-blocks (DR31). Each takes the larger of its
devices' footprint times the wiring allowance and the MIM allowed over it: each loop capacitor
over its stage, both bias-line capacitors over the bias bank, and C1, C2 and the band-pass
low-pass plate over the band-pass alone, because VOUT swings rail to rail and must not couple
into the bias bank or the 1 MOhm stage nodes. The kick capacitor lies over nothing (DR23) and
is added beside the bias bank. Every single plate takes its side plus the drawn cmim margin of
0.6 um on each side, 3,467 um2 for 5 pF, and C1 and C2 take the density of the drawn
cap_bandpass CapArray, 2,061.9 um2/pF (the ``[array]`` section of area.toml). The top cell adds
its packing as a term of its own: the sub-blocks stand in one row, each drawn to the row's
height H and in its own psub ring, with a channel of c = 11 um along the row for the bias
bank's lines to dpamp2 and the band-pass and both supplies, and one of g = 3 um between two
neighbours for the outputs and VCM of the cell before (the ``[top]`` section of
design/rxchain/floorplan.toml, one net a track at 1 um). For n sub-blocks of total area S the
cell is :math:`(S/H + (n-1) g)(H + c)`, least at :math:`H = \sqrt{S c / ((n-1) g)}`, where the
packing is :math:`2 \sqrt{(n-1) g c S} + (n-1) g c`. For the hand sizing the sub-blocks sum to
76,603 um2 (dpamp1 19,724, dpamp2 13,389, the bias bank 29,197 with the kick, the band-pass
14,292 from its plates) and the packing adds 5,607, 82,210 um2 in all, where the former estimate
gave 72,830 um2.

With the band-pass mirrors at a ratio B, each PMOS mirror row holds 1 + B devices, and the
mirror's ratio error of B output units against one reference unit has the sigma
:math:`\sigma_{unit} \sqrt{1 + 1/B}`, the 1:1 pair's times :math:`\sqrt{(1 + 1/B)/2}`. A transistor row of :math:`n`
gates, dummies included, of width :math:`w` takes :math:`(n p(L) + e)(w + h)`, with the gate
pitch :math:`p(L) = L + 0.38` um of the pair generator and :math:`e` = 5.70 um and
:math:`h` = 7.30 um fitted to the drawn parts of dpamp1 and dpamp2 (within 10.7 % of each).
Resistors take the ResArray fit, rings their band around the enclosed area. The bias bank and
the band-pass are not drawn yet, so their rows are those the fit gives for the rows they are
expected to have. The allowance, 1.81, is the drawn area of dpamp1 and dpamp2 over the same
footprint of their parts, so the check against those two stages below tests the row and ring
models and not the allowance.

Result
~~~~~~

The run of ``make optimise`` on this tree (8 cores, ``--jobs 8``) took 36 min 40 s for the 600
trials, 599 of them simulated at every corner and crossing and one turned down for the
transient fallback at ff_cold. No trial meets every margin. 217 trials meet every margin but
the area estimate, and their Pareto front of current against area (build/size/report.md) is:

.. list-table::
   :header-rows: 1

   * - Trial
     - Worst current (uA), at ss, 85 C, bcs
     - Area estimate (um2)
   * - 231
     - 3.641
     - 73,849
   * - 388
     - 3.720
     - 69,976
   * - 458
     - 3.777
     - 69,712
   * - 470
     - 3.791
     - 69,347
   * - 579
     - 3.810
     - 68,027
   * - 497
     - 3.843
     - 68,009
   * - 569
     - 3.863
     - 67,747
   * - 582
     - 3.943
     - 67,395
   * - 584
     - 3.965
     - 67,046
   * - 596
     - 3.969
     - 66,864

.. figure:: sizing_pareto.png

   Worst supply current against the area estimate of every simulated trial of the 600-trial
   study, drawn by ``alops size rxchain --spec spec/rx.toml --trials 600 --seed 3 --tables
   build/gmid --plot doc/sizing_pareto.png`` (``make optimise``): grey misses a margin besides
   the area, orange misses the area alone, with its front dashed; the hand sizing is the black
   square, and the dotted and dashed lines are the 64,000 um2 and 4.0 uA margins.

The least area with every other margin met fell from 72,026 um2 at 200 trials to 70,095,
69,369, 68,009 and 66,864 um2 at 300, 400, 500 and 600, about 1,400 um2 a hundred trials, and
lies on the current limit: every point of the front draws its most at ss, 85 C with bcs, the
crossing, and the front trades current for area as the stage loads must (a stage's gain is
gm R, and R costs rppd length). The area of trial 596 is 17,990 um2 for dpamp1, 15,027 for
dpamp2, 15,611 for the bias bank and 14,292 for the band-pass, which its plates set, with 5,091
of packing. TPE kept the band-pass mirror ratio at one after its first trials: 24 trials tried a
ratio of 2 to 4, none of them meeting every margin but the area, so the ratio's worth is not
settled by this study.

Trial 596, the least off, against the hand sizing (trial 0), worse load at each corner, as
build/size/report.md of that run gives them:

::

   figure                 corner         unit         hand (0) least off (596)
   current                tt             uA              3.405        2.966
   current                ss_hot         uA              3.741        3.233
   current                ff_cold        uA              2.927        2.581
   current                ss_bcs_85c     uA              4.594        3.969
   current                ff_bcs_85c     uA              4.548        3.965
   current                ff_bcs_85c_2v5 uA              4.516        3.883
   gain                   tt             dB              64.62        64.30
   gain                   ss_hot         dB              64.62        63.53
   gain                   ff_cold        dB              64.05        64.54
   gain less 2.5 sigma    tt             dB              62.62        61.20
   gain less 2.5 sigma    ss_hot         dB              62.98        61.03
   gain less 2.5 sigma    ff_cold        dB              61.48        60.40
   gain sigma             tt             dB              0.786        1.223
   gain sigma             ss_hot         dB              0.649        0.991
   gain sigma             ff_cold        dB              1.008        1.630
   band_lo                tt             kHz              61.9         71.9
   band_lo                ss_hot         kHz              52.7         59.8
   band_lo                ff_cold        kHz              72.8         87.9
   band_hi                tt             kHz             230.7        202.2
   band_hi                ss_hot         kHz             199.5        176.4
   band_hi                ff_cold        kHz             267.9        231.0
   noise                  tt             nV/rtHz         38.45        33.34
   noise                  ss_hot         nV/rtHz         44.02        38.40
   noise                  ff_cold        nV/rtHz         32.40        27.75
   loop 1 f_u             tt             kHz             0.674        0.776
   loop 1 f_u             ss_hot         kHz             0.560        0.652
   loop 1 f_u             ff_cold        kHz             0.816        0.921
   loop 2 f_u             tt             kHz             0.835        0.893
   loop 2 f_u             ss_hot         kHz             0.694        0.750
   loop 2 f_u             ff_cold        kHz             1.012        1.060
   stage-1 offset         tt             mV               5.93         5.92
   stage-1 offset         ss_hot         mV               5.88         5.87
   stage-1 offset         ff_cold        mV               5.97         5.97
   stage-2 offset         tt             mV               5.92         5.92
   stage-2 offset         ss_hot         mV               5.87         5.87
   stage-2 offset         ff_cold        mV               5.97         5.97
   loop 1 reach           tt             x                2.60         2.67
   loop 1 reach           ss_hot         x                3.11         3.21
   loop 1 reach           ff_cold        x                2.06         2.08
   loop 2 reach           tt             x                1.33         2.19
   loop 2 reach           ss_hot         x                1.60         2.65
   loop 2 reach           ff_cold        x                1.04         1.67
   area estimate                         um2             82210        66864

The hand sizing's figures here carry the stages' wiring, so its gain and upper edge lie 0.2 to
0.3 dB and about 7 % under those of the plain schematic. Trial 596 draws 3.969 uA at worst
against 4.594 uA for the hand sizing, 13.6 % less, mostly from a unit current of 39.4 nA against
49.0 nA with units of 1.375 um against 4 um.

Before sizes are written, the candidates (here the least off, as no trial is feasible) are run
as the benches run them. Of the ten tried, trials 577 and 440 reached their operating point at
ff_cold and tt only through the transient fallback on the written chain, whose units are
repeated instances, where the study's ``.param`` chain converged
(``alops:miss:optuna_param_chain_hides_fallback``). Seven passed the corners and crossings but
reached the operating point of 1 to 15 of their 40 mismatch samples at ff_cold only through the
fallback; trial 596 on 11 of them (``alops:miss:optuna_mismatch_fallback``). Every one of them
sits at the least stage-2 tail of the space, 6 units, and on trial 596 a stage-2 tail of 10
units made samples 2, 3, 9 and 15 converge, where a unit length of 4 um, a band-pass NMOS mirror
length of 4 um or the hand sizing's unit current made two, one and three of the four converge
(a probe on copies of the written chain, one change at a time). Trial 569
converged on all 40 but spread by 3.04 dB against the 1.665 dB its estimate gives, and its least
sample gained 58.51 dB against the 60.16 dB sought (``alops:miss:optuna_gain_sigma_estimate``).
So no trial is written: design/rxchain/sizes.toml stays the hand sizing, and the command exits 1
with the least-off trial that passed none of these in build/size.

Attempts, each with seed 3:

#. 150 trials with the band-pass mirror ratio and the unit current in the space, cold starts by
   ``alterparam`` and ``reset``, no wiring: no feasible trial; the least area with every other
   margin met was 79,503 um2 (trial 81, 3.869 uA).
#. 300 trials with the stages' wiring and the unit and stage-1 lengths from 1 um: no feasible
   trial; 71,253 um2 at best (trial 240, 3.918 uA).
#. 600 trials by ``alter``, the run above: no feasible trial; 66,864 um2 at best (trial 596,
   3.969 uA). Its first 272 trials are those of the second attempt, sizes and figures equal to
   the last digit, as the alter batch gives the figures of alterparam and reset; at trial 272
   the second attempt lost a batch to ngspice runs stopped from outside (exit -15), and the two
   studies part there.

The first study, before the crossings, the wiring and the summed estimate, is kept in the
history of this file: 150 and 600 trials against a 55,000 um2 budget of the former estimate and
40 nV/rtHz, with no feasible trial.

Cross-checks
~~~~~~~~~~~~

* The ``.param`` chain at the hand sizes against the written chain, both in the study's deck
  without the wiring and from cold starts: test_param_chain_against_the_written_chain holds
  0.1 dB and 1 % at tt. The alter batch against the same sizes written afresh: equal to the last
  digit (tests/test_alter.py), and the 600-trial study repeated the first 272 trials of the
  300-trial one, which ran by alterparam and reset.
* The supply current of trial 0 at the crossings against the supply bench at the same crossings
  (benches/crossing.py, doc/rxchain.rst, section Current at the crossings): 4.594, 4.548 and
  4.516 uA both ways.
* The study's deck with the wiring against the extracted stages: within 3.1 % of the upper
  edges and 0.15 dB of the gains at three corners (section Wiring of the drawn stages).
* The gain sigma against 40 samples of the ac bench at ff_cold: 1.008 dB estimated against
  1.165 dB unloaded and 1.223 dB with 0.1 pF at the hand sizing, a ratio of 1.16 to 1.21; on
  trial 569, 1.665 dB against 3.04 dB, a ratio of 1.83.
* The area estimate of dpamp1 and dpamp2 alone against their drawn bounding boxes: 19,724
  against 18,341 um2 (+7.5 %) and 13,389 against 14,683 um2 (-8.8 %), which
  tests/test_estimate.py holds within 20 %.
* The loop f_u against the loop1 bench of ``make stages`` at the hand sizing: 0.676, 0.562
  and 0.819 kHz against 0.664, 0.564 and 0.780 kHz. The loop2 bench applies 12 mV of input
  offset, which moves the correction pair off balance, and gives 0.682 kHz at tt against the
  study's 0.838 kHz at balance, so it is no check of the same point.

Batched runs
~~~~~~~~~~~~

``make bench-size`` (``alops size bench``, not run in CI) runs the same 24 trials (trial 0 the
hand sizing, the others asked of the study's sampler with seed 3) at the three corners and the
three crossings two ways: one ngspice a case that applies each trial by ``alter`` as the study
does, and a fresh ngspice a trial and case whose deck sets the trial's sizes as ``.param`` lines
and runs the same analyses, one run at a time and one thread a run. Both start every operating
point cold. Its run on this tree (pinned to two cores, other work on the machine) gave:

.. list-table::
   :header-rows: 1

   * - Way
     - Wall time (s)
     - Per trial, six cases (s)
     - Analysis (s)
     - Analysis per trial (s)
   * - alter batch
     - 304.61
     - 12.692
     - 293.26
     - 12.219
   * - fresh
     - 352.40
     - 14.683
     - 313.04
     - 13.044

All 24 trials converged both ways at all six cases with equal figures (largest relative
difference 0). The batch is 1.15 times faster, not the 5 times sought
(``alops:miss:bench_size_ratio``, second attempt). The analyses take 96 % of a batched trial:
3.5, 3.0 and 3.9 s at tt, ss_hot and ff_cold and 0.5 to 0.7 s at each crossing, because each of
a corner's five operating points (op, and ac and noise at each load) starts cold through gmin
stepping, which ngspice does for every analysis whatever the deck. Leaving out ``reset`` saves
the 0.5 s a trial of the expansion and parse, so even with no time outside the analyses the
ratio could not pass about 1.2. The first attempt (``alterparam`` and ``reset``, from the hand
sizing's nodesets) gave 1.20 on 24 trials at three corners, 23.08 against 27.81 s; its
nodesets cut each operating point to about 13 iterations, but let trials through that the
benches reach only through the fallback (DR33). The command prints the ratio against the 5
sought and the analysis time a trial, exits 0 when every run finished and the two ways agree,
and exits 1 for a failed run, a disagreement or a run that printed no analysis time. With
more than one run at once the analysis time is summed over the runs, so it is not split from
the wall time.
