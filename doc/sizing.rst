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

``alops size rxchain --spec spec/rx.toml --trials 150 --seed 3`` runs the hand step and then
an Optuna study of the whole chain. Trial 0 is the hand sizing (Optuna's ``enqueue_trial``),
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
at each end). A batch of trials (``--batch``, 8) is one ngspice run a corner, started and
read through spicelib in its own folder with one thread, at most ``--jobs`` at once. The run
loads cornerMOShv.lib and the resistor and capacitor corners once, and its ``.control``
section then takes each trial in turn: ``alterparam`` of every size, ``reset``, the operating
point with the supply current and gm, gds and ID of 27 devices, and for VOUT unloaded and with
0.1 pF the AC run of benches/ac.sp (gain at 134.2 kHz, both -3 dB edges relative to the peak)
and ``.noise`` at 134.2 kHz. The sources and load are read from benches/ac.sp itself. Trials are
told in trial order, so that the same seed and trial count give the same sizes whatever
``--jobs`` is (tests/test_optimise.py runs four trials with ``--jobs`` 1 and 3 and compares
every size and figure).

Each run starts from nodesets: the node voltages of the written chain at the hand sizes, solved
once a corner at the start of the study. Without them the ``.param`` chain at the hand sizes,
whose units are multiplied devices rather than repeated ones, went through gmin stepping to an
operating point that drew 16.4 uA at tt instead of 3.40 uA, and each operating point took about
2,300 iterations against 13 with them. With the nodesets, trial 0 gives the figures of the
written chain at every corner to the last digit printed (3.40169 uA, 64.8406 dB, 38.3777
nV/rtHz at tt), and the test holds the ``.param`` chain within 0.1 dB and 1 % of the written
one.

A trial that reaches its operating point only through ngspice's transient fallback, prints a
garbled number, lacks a figure or has sizes that the bias bank cannot be built from has no
figures. The study records its reason and goes on. An output whose trials are printed twice or
out of order is not read at all, and each of its trials gets that reason.

Search space
~~~~~~~~~~~~

Each range lies about a factor of two around the hand sizing, within the kit's ranges. Widths,
lengths and rppd lengths are counted in steps of the 5 nm grid (log-uniform), tails in units of
the bias bank.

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
     - 2 to 8 um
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
     - 3 to 9 units
     - 7
   * - integrator_w, integrator_tail
     - ota_int input W, bias.units.tb3
     - 0.5 to 2 um, 3 to 9 units
     - 0.975 um, 5
   * - load_w, load_tail
     - ota_load input W, bias.units.tb4
     - 0.75 to 3 um, 4 to 13 units
     - 1.55 um, 8
   * - mirror_nw, mirror_nl, mirror_pw, mirror_pl
     - the band-pass OTAs' mirrors
     - 0.3 to 1 um, 2 to 8 um
     - 0.5, 4 um
   * - bias_l
     - L of the bias bank's units
     - 1.5 to 4 um
     - 4 um

C1 and C2 stay 5 pF and 0.25 pF, and the loop and bias-line capacitors, the loop OTAs and the
start-up stay as the hand sizing has them. The currents of the tails, the core resistor of the
bias bank and the VCM level device follow from the searched sizes through src/alops/size/bias.py,
as in the hand step, and are written as ``.param`` too. The unit length is in the space because
without it no trial came under the area budget (attempts below).

Figures and constraints
~~~~~~~~~~~~~~~~~~~~~~~

The objective is the worst corner's supply current. Every other figure is a constraint, met when
``(value - bound) / bound`` is zero or below for an upper bound (and the other way for a lower
one), on the worse of the two loads at each corner:

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Figure
     - Bound
     - From
   * - supply current
     - at most 4.0 uA
     - the current row
   * - gain at 134.2 kHz
     - at least 63 dB
     - spec/rx.toml
   * - gain less 2.5 sigma and the compression
     - at least 60 dB plus the extraction loss (0.22, 0.30 and 0.17 dB)
     - the gain row, DR24, design/rxchain/area.toml
   * - lower -3 dB edge
     - at most 93 kHz at tt, 120 kHz elsewhere
     - spec/rx.toml, the band_lo row
   * - upper -3 dB edge
     - at least 246 kHz at tt, 150 kHz elsewhere
     - spec/rx.toml, the band_hi row
   * - input noise at 134.2 kHz
     - at most 40 nV/rtHz
     - spec/rx.toml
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
     - at most 55,000 um2
     - DR26

The limits are read from signoff/rxchain.limits.toml and the extraction loss, each stage's
schematic gain less its extracted gain with a gain counted as none, from area.toml. The loop's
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

The area estimate is the larger of the MIM footprint and the devices' footprint times the wiring
allowance (DR26). Every single plate (both loop capacitors, both bias-line capacitors, the
band-pass low-pass and the kick capacitor) takes its side plus the drawn cmim margin of 0.6 um
on each side, 3,467 um2 for 5 pF, and C1 and C2 take the density of the drawn cap_bandpass
CapArray, 2,061.9 um2/pF (the ``[array]`` section of area.toml). A transistor row of :math:`n`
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

Every run of this section was made on the chain with one common-mode reference for both
stages, before each stage had its own (design review DR27, doc/rxchain.rst); the study has not
been run again since, and the hand sizing's figures quoted here are that chain's (3.402 uA at
tt against 3.405 uA now).

The run of the command above on this tree (8 cores, load average 0.85 at its start) took
133 s for the 150 trials, and all 150 were simulated at every corner. Typed as it stands on a
clean clone, with the gm/ID sweep, the hand step, the study and the check of ten trials below,
it took 376 s on six cores of this machine and chose the same trials. No trial met every
constraint. The hand sizing misses the noise target at ss_hot and the area budget. The trial
that misses least, 127, misses the area budget by 8.7 % and the gain less 2.5 sigma at ff_cold
by 0.04 dB (build/size/report.md):

::

   figure                 corner   unit         hand (0) least off (127)
   current                tt       uA              3.402        3.598
   current                ss_hot   uA              3.737        3.935
   current                ff_cold  uA              2.924        3.112
   gain                   tt       dB              64.84        63.51
   gain                   ss_hot   dB              65.00        63.22
   gain                   ff_cold  dB              64.14        63.64
   gain less 2.5 sigma    ff_cold  dB              61.56        60.12
   gain sigma             ff_cold  dB              1.008        1.380
   band_lo                tt       kHz              65.7         51.1
   band_hi                tt       kHz             254.2        261.1
   band_hi                ss_hot   kHz             219.2        230.6
   noise                  ss_hot   nV/rtHz         43.93        36.31
   stage-2 offset         ff_cold  mV               5.97         5.99
   loop 2 reach           ff_cold  x                1.03         1.32
   area estimate                   um2             72830        59764

Before sizes are written, the chosen trial's written chain is run as the benches run it, from
no nodesets, at every corner, and the next candidate is taken when it reaches its operating
point only through the transient fallback (at most ten). All ten least-off trials of this study
reached it only through the fallback at two or three corners, trial 127 at all three: its
``signoff sim signoff/rxchain.toml supply --schematic --corner tt`` gave 1.28 and 5.91 uA for
the two loads, which is no DC figure (DR25), where the study's nodesets gave 3.598 uA. Each of
trial 127's 26 sizes moved alone from the hand sizing converges at tt, so it is their
combination. The command therefore writes no sizes, design/rxchain/sizes.toml stays the hand
sizing, and the miss is listed in signoff/pending (``alops:size:optuna``,
``alops:miss:optuna_no_feasible_trial`` and ``alops:miss:optuna_nodesets_hide_fallback``).

Attempts, each a study of 150 trials with seed 3 unless said:

#. Ranges up to a factor of 30 around the hand sizing, no unit length: no feasible trial, nine
   trials without figures (transient fallback), and the hand sizing the least off.
#. A factor of three, no unit length: no feasible trial. No trial with its gains near the
   target came under 65,693 um2, because the bias bank's rows of 11.815 by 4 um and 5.42 by
   4 um units took 11,764 um2 before the allowance.
#. A factor of three with the unit length: one feasible trial, at 6.68 uA at ss_hot, because
   the current's own 4.0 uA limit was not yet a constraint.
#. A factor of two with the unit length and the current limit: no feasible trial; the least off
   misses the area by 2.6 % and the gain less 2.5 sigma at ff_cold by 0.1 dB. Batches of 4
   instead of 8, and 64 candidates a TPE step instead of 24 (kept), found none either.
#. The kept space continued to 600 trials (524 s): no feasible trial; the least off, trial 585,
   misses the area by 1.5 % at 3.96 uA at ss_hot, at the current limit.

So the noise target, the area budget and the gain over mismatch are met together, if at all,
only near the 4.0 uA limit in this space, against the 3.0 uA that spec/rx.toml seeks.

Cross-checks
~~~~~~~~~~~~

* The ``.param`` chain at the hand sizes against the written chain, both in the study's deck:
  equal to the printed digits at every corner (test_param_chain_against_the_written_chain holds
  0.1 dB and 1 % at tt). Trial 0 against the rows of that chain's signoff run: 3.402,
  3.737 and 2.924 uA, 64.84 dB, 254.2 kHz, 43.93 nV/rtHz, the same figures.
* Trial 127 against ``signoff sim ... ac|noise --schematic --corner tt`` on its written
  netlist (a scratch tree with its sizes): gain 63.535 against 63.51 dB predicted, edges 51.17
  and 260.87 against 51.1 and 261.1 kHz, noise 31.655 against 31.66 nV/rtHz, within 0.03 dB and
  0.1 %. Its supply current has no DC figure there (above).
* The gain sigma against the 40 samples of ``signoff sim ... ac --schematic --corner ff_cold``
  at the hand sizing: 1.008 dB estimated against 1.165 dB unloaded and 1.223 dB with 0.1 pF, a
  ratio of 1.16 to 1.21. On trial 127 ten of the 40 samples found no operating point, so it
  gave no second point.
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
hand sizing, 23 asked of the study's sampler with seed 3) at the three corners two ways: one
batched ngspice a corner as the study runs them, and a fresh ngspice a trial and corner whose
deck sets the trial's sizes as ``.param`` lines and runs the same analyses from the same
nodesets, one run at a time and one thread a run. Its run on this tree (8 cores, load average
3.1 at its start from other work on the machine) gave:

.. list-table::
   :header-rows: 1

   * - Way
     - ngspice runs
     - Wall time (s)
     - Per trial, three corners (s)
   * - batched
     - 3
     - 23.08
     - 0.961
   * - fresh
     - 72
     - 27.81
     - 1.159

All 24 trials converged both ways with equal figures. The batch is 1.20 times faster, not the
5 times sought (``alops:miss:bench_size_ratio``). ngspice's own timings (``rusage everything``
in copies of the tt decks) show why: ``reset`` keeps nothing of the expanded circuit and repeats
the subcircuit and parameter expansion (0.15 s) and the parse (0.11 s), while a fresh process
reaches its control section in 0.25 s. The batch saves only the process start and the reading of
the model files, so even with analyses that took no time the ratio could not pass about 1.5.
The command prints the ratio against the 5 sought and exits 0 when every run finished and the
two ways agree; it exits 1 only for a failed run or a disagreement.
