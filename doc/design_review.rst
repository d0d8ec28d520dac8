Design review findings
======================

The table follows the Design review of the plan (DR1 to DR11, found by reading alops architecture,
with the severities of that review), a second review of the plan (DR12 to DR14, also found by
reading) and the Later findings of the Design review of the plan (DR15 to DR21). Of those, DR15
and DR16 were found by simulation probes on the kit's models with ideal tail currents in the probe
deck, and DR17 to DR21 by a second review of the block, by reading and short runs. The figures
quoted for DR15 to DR21 are the review's own, and none of those runs was repeated here. Nothing
was simulated for DR12 to DR14, because the parts they concern are not built yet. A finding whose
part is not built yet has its rule written here, the issue that builds it, and a row in
signoff/pending. Rows and faults are those of the lock, signoff/rxchain.limits.toml.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - high
     - On a fresh checkout ``make signoff`` finds no compiled Verilog-A model, LEF or symbol, so the
       va rows and the LEF and rebuilt checks fail on missing files.
     - ``make signoff`` depends on ``make views``, which writes the LEF and symbol from the fresh
       GDS and compiles the committed model, and the fit is the separate target ``make va-fit``.
     - Not built yet. The va_gain and va_band rows and the LEF and rebuilt checks will cover it.
   * - DR2
     - high
     - With a fixed reference current every weak-inversion gm falls as 1/T, so at ss_hot the gain
       lands near 58 to 59.7 dB and the band-pass centre falls to about 0.76 of its tt value.
     - An on-chip constant-gm reference makes stage gains ratios of resistors or transconductances,
       the budget asks for 63 dB at every corner, and the tt band is about 80 to 220 kHz.
     - Not built yet. The gain, band_lo and band_hi rows at all three corners will cover it.
   * - DR3
     - high
     - Signoff patches a copy of the project, but an alops installed in the venv still runs the
       original code, so a planted fault is never seen.
     - The Makefile runs ``PYTHONPATH=$(CURDIR)/src .venv/bin/python -m alops``, and the KLayout
       scripts are found relative to the module file and import alops.kit from the same tree.
     - Built, and the venv holds only click, klayout and pytest. In signoff's faults check the
       spacing_cut and shorted_net patches, applied to a copy of the project and rebuilt with
       ``make build`` in that copy, are caught by drc and lvs, so the copy ran its own patched
       generator.
   * - DR4
     - high
     - A psub ring around an NMOS pair adds a substrate port while the pair keeps its own, Magic
       extracts both as one net, and LVS fails on the ring example.
     - A psub ring takes over the enclosed cell's substrate port and an nwell ring its well port,
       and a pair draws no substrate port it does not tap.
     - The Pair draws only the port it taps (B on the tap of nmos and pmos, VSS and VDD on the
       taps of stacked). The Ring keeps the enclosed ports, joins its metal to the port it takes
       over and writes that port as the substrate (psub) or as one more tap of the well (nwell).
       Signoff's lvs of the examples ring_stacked and ring_pmos, ``make kitlvs`` on both, and
       test_psub_ring_takes_over_the_substrate_port and
       test_nwell_ring_is_one_more_tap_of_the_well in tests/test_ring.py.
   * - DR5
     - medium
     - ngspice gives a sourcing supply's current as negative, so a lone maximum passes on the sign,
       and ``i()`` of a current source does not exist, which voids the run.
     - With the bias on chip the figure is ``idd_ua = -1e6*i(vdd)`` alone, and a unit test runs
       the supply deck on a 3 MOhm load and expects 1.0.
     - Not built yet. The current row and that unit test will cover it.
   * - DR6
     - high
     - Three 50 ms bursts at three corners on the extracted block need about 2.4 M time points,
       which at 2.2 ms of CPU a point is 90 CPU-minutes or more, beyond the CI limit.
     - Each burst is one deck from the operating point with a step of at most T/40 and ``minutes``
       set, the burst rows run at tt only, and ``make bursts-corners`` runs the extremes outside CI.
     - Not built yet. The burst1m_134, burst1m_124 and burst40u rows at tt will cover it.
   * - DR7
     - high
     - Make echoes ``--centroid ABBA`` and signoff refuses a fault whose clean run prints its word,
       so the AABB fault could never count. A stale GDS would pass, and the ring gap had no fault.
     - ``make check-prims`` rebuilds every example from src with silent recipes and names an item
       only on failure, a test keeps the clean output free of those words, and a ring-gap patch
       comes with the Ring generator.
     - The faults pair_abba_to_aabb and ring_gap (signoff's faults check, which runs
       ``make check-prims`` on each patched copy and expects ``centroid`` and ``ring open``), the
       test test_check_prims_output_names_no_item in tests/test_selfcheck.py, which runs
       ``make check-prims`` and holds its output to one pass line a cell with no item word, and
       test_patched_ring_generator_opens_the_ring in tests/test_ring.py.
   * - DR8
     - medium
     - A patch on sizes.toml stops applying after the next ``alops size``, and a 1:5 mirror has no
       common-centroid row, so the rebuild errors and no catch is counted.
     - The stage-1 tail is a row of 8k units, and the patch changes one line of the block writer
       to connect one unit in eight, with the rest as shorted dummies.
     - Not built yet. Faults stage1_bias_eighth_gain and stage1_bias_eighth_noise will cover it.
   * - DR9
     - high
     - A sampled row without named corners runs mismatch at tt only, though the offset limit binds
       at all three corners.
     - The lock adds offset_extremes, the same limit on 40 samples at ss_hot and ff_cold.
     - Not built yet. The offset and offset_extremes rows will cover it.
   * - DR10
     - high
     - The thesis's 112 nA loop OTAs need about 90 pF for f_u under 5 kHz at ff_cold, over 60,000
       um2 of MIM, and a 3 pF capacitor puts f_u near 50 to 85 kHz, so band_lo fails.
     - Each loop OTA has its own 5 nA tail (Gm about 65 nS) with CR about 5 pF, and hand.py prints
       f_u at every corner.
     - Partly built. hand.py sizes each loop OTA at a 5 nA tail on 5 pF and prints f_u at every
       corner, 0.77 kHz (stage 1) and 0.99 kHz (stage 2) at ff_cold in the hand table of
       doc/sizing.rst (``make sizes``). The loop benches of ``make stages`` give 0.56 to 0.78 kHz
       (doc/rxchain.rst). The band_lo row at ff_cold and the area row will cover
       the built block.
   * - DR11
     - high
     - A legal 30 mV residual offset cuts the band-pass input gm by 1.7 to 2.7 dB, and the gain and
       band rows run without mismatch, so CI would stay green on dies that fail.
     - The plan sets offset budgets of 8 mV after stage 1 and 10 mV after stage 2, a band-pass
       feedback tail of at least half its input tail, and 60 dB on each of 40 mismatch samples.
     - Partly built. The band-pass feedback pair carries its input pair's tail (350 nA each at
       tt), and the offset benches of ``make stages`` give 6.6 mV and 5.8 mV at the stage-1 and
       stage-2 outputs (mean plus 3 sigma, doc/rxchain.rst). The gain_mc row will cover the block.
   * - DR12
     - high
     - If start-up fails at ss_hot the bias stays at zero and the startup bench times the dead
       output as ready at once. Every other bench starts from the live operating point.
     - The startup bench takes the final level from the live operating point, times the last entry
       into its 10 mV band, and fails unless the bias current at the end matches that point.
     - Not built yet. Listed in signoff/pending as ``alops:miss:dr12_startup_dead_bias``.
   * - DR13
     - high
     - No bench loads VOUT, where C2 (0.25 pF) sits. A 0.1 pF next stage moves the upper edge at
       the slow corner to about 138 kHz, under 150 kHz, while the unloaded block passes.
     - VOUT has a stated maximum load of 0.1 pF (the next stage and its wiring), the ac, noise and
       burst benches run unloaded and at that load, and C2 is enlarged or VOUT buffered until every
       row holds in both.
     - Not built yet. Listed in signoff/pending as ``alops:miss:dr13_vout_load``.
   * - DR14
     - medium
     - ``make crossings`` runs only the supply bench, whose maximum is met more easily by a chain
       that has lost headroom or its bias. Gain or band can also fail with the current unchanged.
     - ``make crossings`` runs the supply, ac, noise and corrected startup benches at every crossing
       and judges each figure against its row's limit.
     - Not built yet. Listed in signoff/pending as ``alops:miss:dr14_crossings_benches``.
   * - DR15
     - high
     - Stage 2 sized like stage 1 (W/L 60/4) loads stage 1's rppd outputs with its gate and Miller
       capacitance, and the two stages' upper edge falls to 132 to 144 kHz over the corners, under
       the 150 kHz of the band_hi row before the band-pass is added.
     - Stage 2 and the band-pass input pairs are sized for capacitance (5/1 devices of two fingers
       put the edge at 569 to 680 kHz), because in weak inversion gm is set by the current. Their
       matching is left to the offset loops.
     - Partly built. Stage 2 has 5/1 input devices, and the stage1 bench of ``make stages``
       (doc/rxchain.rst), loaded by stage 2, puts stage 1's upper edge at 584 to 723 kHz over the
       three corners. Issue 13 (the gm-C band-pass) sizes its input pair. The band_hi row at all
       three corners will cover the block.
   * - DR16
     - medium
     - A constant-gm reference makes every current proportional to absolute temperature, about 19 %
       more at 85 C than at 27 C, and a chain of 3.4 uA at tt lands near 4.5 uA at 85 C with bcs
       resistors, a crossing that the specification's ranges allow.
     - The current budget is held at the hot corner with bcs resistors, and the bias bench prints
       the total at every corner and crossing.
     - Partly built. The bias bench of ``make stages`` prints every tail and the bank's own
       current at the three corners (doc/rxchain.rst), and ``benches/crossing.py`` at 85 C with
       bcs resistors, where the bank draws 205 nA against its 200 nA budget. The current row and
       ``make crossings`` (``alops:crossings:rxchain`` in signoff/pending) will cover the block.
   * - DR17
     - high
     - Stage 2 is DC-coupled, so its offset loop must cancel stage 1's residual as well as its own
       offset, about 4.0 mV sigma in all, but a correction tail of about 40 nA covers only 2.7 mV,
       and the stage-2 output offset reaches 71 mV at 3 sigma against the 30 mV row.
     - Each correction tail carries at least 1.3 (gm_n + gm_p) times 3 sigma of the offset it
       cancels, about 0.2 uA for stage 2, with a long and narrow pair (W/L about 0.03) so that the
       loop's unity-gain frequency stays low.
     - Partly built. The stage-2 correction tail is 0.25 uA, and the loop2 bench of ``make
       stages`` holds the stage-2 output at 0.4 mV for 12 mV of input offset at every corner,
       where 0.2 uA ran out of correction current at ff_cold. The offset benches give 8.0 mV
       (mean plus 3 sigma over 40 samples) at the stage-2 output. The offset and
       offset_extremes rows will cover the block.
   * - DR18
     - high
     - The 0.1 pF VOUT load adds 40 % to C2, and a tt band of 80 to 220 kHz then has its upper edge
       near 141 kHz at ss_hot, under 150 kHz.
     - Hand sizing and Optuna judge every corner with and without the load, and the tt band is
       centred higher, about 93 to 246 kHz with f0 near 154 kHz.
     - Partly built. spec/rx.toml asks 93 to 246 kHz at tt, and the band-pass bench of ``make
       stages`` runs the band-pass unloaded and with 0.1 pF at every corner: its upper edge is at
       least 236 kHz (ss_hot, loaded) and its lower edge at most 77.5 kHz (doc/rxchain.rst).
       Issue 14 (the rxchain schematic through every bench) loads every bench of the block, and
       ``alops:miss:dr13_vout_load`` stays in signoff/pending until then.
   * - DR19
     - high
     - The gain_mc row ran at tt only, but 2 n UT falls from 67 mV at 27 C to 52 mV at -40 C, and
       27 mV of residual offset at the band-pass input costs 3.8 dB at ff_cold, 59.2 dB.
     - The lock adds gain_mc_extremes (40 mismatch samples at ss_hot and ff_cold), the band-pass
       feedback tail is about equal to its input tail, and the offset budgets are set against
       52 mV.
     - The gain_mc_extremes row is in the lock and is held open by ``rxchain:spec:gain*`` in
       signoff/pending. The band-pass is built with its feedback tail equal to its input tail;
       the block's benches (issue 14) are not built yet, and the gain_mc and gain_mc_extremes
       rows will cover it.
   * - DR20
     - medium
     - A weak-inversion beta multiplier with no start-up device still starts in simulation from
       leakage and the supply ramp, within 1.3 ms at every corner, so the start-up bench passes
       with a missing or dead start-up circuit.
     - The bias bench adds two operating points at every corner. With the core held at zero
       current by a bench source on a labelled bias net the start-up leg must inject at least 20 %
       of the reference current, and with the core running it must carry under 1 %.
     - The bias_startup bench of ``make stages`` prints both operating points at every corner:
       the start-up leg injects 955 % to 3252 % of the reference current with the core held and
       carries 0.006 % to 0.12 % once it runs. tests/test_bias.py applies
       tests/faults/bias_no_startup.patch to a copy and sees the held figure fail.
   * - DR21
     - medium
     - At a step of a fortieth of the carrier period each 50 ms burst deck is 268,000 points, 20 to
       30 CPU-minutes on the extracted block, so the three decks take 40 to 60 minutes of the CI
       hour on 2 cores.
     - The step is a twentieth of the period (the sampled peak is then at most 1.2 % low), the
       burst decks start first, and the CI budget is set from the cost per point measured on the
       first extracted block.
     - Not built yet. Issue 14 builds the burst decks and gives their CPU time. Listed in
       signoff/pending as ``alops:bench:burst1m`` with the stretch rows.
