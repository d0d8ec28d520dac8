Hand sizing
===========

The first sizes of rxchain come from the thesis "Low-frequency RFID active devices for
applications in the agribusiness industry", chapter 4, evaluated on gm/ID tables swept from
the kit's HV models. The text of that thesis lost most equation symbols in extraction, so
each equation used here was derived again from the surrounding text and figures, and is
written out below with its symbols. `alops size rxchain --spec spec/rx.toml --hand` evaluates
them and writes design/rxchain/sizes.toml.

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
it is sized for noise at tt. These misses are for the optimiser, which closes the targets at
every corner. The stage gains of spec/rx.toml are 0.3 dB above the Budgets table's 25 and 20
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
