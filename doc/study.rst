Noise study
===========

The thesis "Low-frequency RFID active devices for applications in the agribusiness industry",
section 4.1, argues from equations (4.5) and (4.8) that the double pair of Fig. 21 has at most
half the input-referred thermal noise power of the classic pair of Fig. 19 at the same current.
``alops study noise-ratio`` checks that claim on the HV devices of SG13G2. It is printed for
information and gates nothing.

Both circuits use the stage-1 input devices of the hand sizing (doc/sizing.rst): NMOS
30.18/4 um, and for the double pair PMOS 63.29/4 um. The classic pair has an NMOS input pair,
an ideal tail and a PMOS mirror of 2/10 um, which lies at an inversion coefficient of 6 to 96
over the study's currents at tt, from moderate into strong inversion as (4.5) asks. The double
pair has ideal tails and its rppd loads of 1.05 MOhm to an ideal reference, as in the stage.
ngspice runs ``.noise`` at 134.2 kHz on each, one run a circuit, corner and current, and the
study prints the input-referred densities, the ratio of their powers, and beside it the ratio
of (4.5) to (4.8) on the gm/ID tables of the same corner.

Results
-------

The table and the plot below are the output of ``alops study noise-ratio --plot
doc/study_noise.png``, run on this tree with the tables of ``make gmid``.

::

   corner     I uA  classic nV  double nV  power ratio  (4.5)/(4.8)
   tt         0.25        93.3       64.3         2.11         2.57
   tt         1.00        49.2       33.7         2.13         2.26
   tt         4.00        29.8       20.6         2.09         2.08
   ss_hot     0.25       112.9       78.5         2.07         2.59
   ss_hot     1.00        58.7       40.4         2.11         2.27
   ss_hot     4.00        35.0       24.3         2.07         2.06
   ff_cold    0.25        71.9       49.1         2.14         2.53
   ff_cold    1.00        39.1       26.7         2.15         2.28
   ff_cold    4.00        24.4       16.7         2.13         2.13

.. image:: study_noise.png

The double pair has 2.07 to 2.15 times less noise power than the classic pair at every corner
and current, so the thesis's claim holds on these devices. The equations predict 2.06 to 2.59.
The gap at low current is the double pair's load noise, which (4.8) leaves out. From the same
run's operating-point gm values at tt, the loads give 17 % of the double pair's noise power at
0.25 uA, 5.3 % at 1 uA and 1.8 % at 4 uA, and without it the simulated ratios are 2.53, 2.24 and
2.12 against the predicted 2.57, 2.26 and 2.08. That split was worked out for tt only.

The tests in tests/test_study.py hold the measurement, not the claim: the equations' ratio at
one point against a hand calculation, each circuit's simulated density at tt and 1 uA within
20 % of the thermal noise worked out from that run's gm values, a deck that fails to simulate,
and refused currents and corners. They run one corner and one current.
