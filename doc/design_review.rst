Design review findings
======================

The table follows the Design review of the plan (DR1 to DR11, found by reading alops architecture,
with the severities of that review), a second review of the plan (DR12 to DR14, also found by
reading) and the Later findings of the Design review of the plan (DR15 to DR26). Of those, DR15
and DR16 were found by simulation probes on the kit's models with ideal tail currents in the probe
deck, DR17 to DR21 by a second review of the block, by reading and short runs, and DR22 to DR26
by a review of the plan for the Optuna sizing and the block's layout, by reading the plan, the
schematic, the benches and a clean run's logs, with short calculations. DR27 and DR28 come from
the same review and a probe of the chain's operating point, and DR29 to DR33 from a fresh
review of the plan as DR27 and DR28 changed it, by reading and short calculations. DR34 to
DR38 come from a fresh review of the band-pass mirror ratio and the sizing study as the repair of
the study built them, by reading, short calculations, the study's journal and mismatch logs, and
nine ngspice probes of the band-pass alone with ideal tails. DR39 comes from a report of runs at
the crossings, which were not repeated here. The figures
quoted for DR15 to DR21 are the review's own, and none of those runs was repeated here. DR12 and
DR13 are covered by the block's benches on the schematic; nothing was simulated for DR14,
because ``make crossings`` is not built yet. A finding whose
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
     - The bias bank is a constant-gm reference. On the schematic of the block the gain is 64.3 to
       65.1 dB over the three corners and both loads (65.1 dB at ss_hot against 64.9 dB at tt),
       and the gain, band_lo and band_hi rows pass at all three; their layout items stay open.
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
     - benches/supply.sp prints ``idd_ua = -1e6 * i(vdd)`` under each load, and
       test_supply_bench_on_three_megohm in tests/test_benches.py runs it through ``signoff sim``
       on a 3 MOhm stand-in for the block and reads 1.0 twice. The current row passes on the
       schematic at the three corners (3.741 uA at worst, ss_hot); the layout item stays open.
   * - DR6
     - high
     - Three 50 ms bursts at three corners on the extracted block need about 2.4 M time points,
       which at 2.2 ms of CPU a point is 90 CPU-minutes or more, beyond the CI limit.
     - Each burst is one deck from the operating point with a step of at most T/40 and ``minutes``
       set, the burst rows run at tt only, and ``make bursts-corners`` runs the extremes outside CI.
     - One deck a burst (benches/burst134.sp, burst124.sp, burst40u.sp) from the operating point,
       ``minutes = 40`` each, listed first in signoff/rxchain.toml; the lock runs the burst rows
       at tt only. The step is T/20 after DR21. ``make bursts-corners`` is not built yet.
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
     - The bias bank writes the stage-1 tails as ``* row`` lines of 16 units with a shorted
       dummy at each end, and tests/faults/stage1_bias_eighth.patch adds one line to the block
       writer's row code so that one unit in eight stays connected. In signoff's faults check the
       patched copy, rebuilt with ``make build``, fails the gain and noise rows on the schematic
       (faults stage1_bias_eighth_gain and stage1_bias_eighth_noise); a tt run of that copy read
       50.3 dB and 119 nV/rtHz. test_stage1_bias_patch_cuts_seven_units_in_eight in
       tests/test_block.py checks that the patch changes only those units' connections.
   * - DR9
     - high
     - A sampled row without named corners runs mismatch at tt only, though the offset limit binds
       at all three corners.
     - The lock adds offset_extremes, the same limit on 40 samples at ss_hot and ff_cold.
     - The offset bench prints vos2_mv under each load; offset (tt) and offset_extremes (ss_hot,
       ff_cold) pass on the schematic over 40 samples each, 7.1 mV at worst (mean plus or minus 3
       sigma) against 30 mV.
   * - DR10
     - high
     - The thesis's 112 nA loop OTAs need about 90 pF for f_u under 5 kHz at ff_cold, over 60,000
       um2 of MIM, and a 3 pF capacitor puts f_u near 50 to 85 kHz, so band_lo fails.
     - Each loop OTA has its own 5 nA tail (Gm about 65 nS) with CR about 5 pF, and hand.py prints
       f_u at every corner.
     - Partly built. hand.py sizes each loop OTA at a 5 nA tail on 5 pF and prints f_u at every
       corner, 0.77 kHz (stage 1) and 0.99 kHz (stage 2) at ff_cold in the hand table of
       doc/sizing.rst (``make sizes``). The loop benches of ``make stages`` give 0.565 to 0.781 kHz
       (doc/rxchain.rst). The band_lo row passes on the schematic of the block (74.0 kHz at
       most, ff_cold); the area row waits for the layout.
   * - DR11
     - high
     - A legal 30 mV residual offset cuts the band-pass input gm by 1.7 to 2.7 dB, and the gain and
       band rows run without mismatch, so CI would stay green on dies that fail.
     - The plan sets offset budgets of 8 mV after stage 1 and 10 mV after stage 2, a band-pass
       feedback tail of at least half its input tail, and 60 dB on each of 40 mismatch samples.
     - Partly built. The band-pass feedback pair carries its input pair's tail (350 nA each at
       tt), and the offset benches of ``make stages`` give 6.2 mV and 6.5 mV at the stage-1 and
       stage-2 outputs (mean plus 3 sigma, doc/rxchain.rst). On the block, gain_mc and gain_mc_extremes pass on the
       schematic: 63.0 dB at worst at tt and 62.1 dB at ff_cold over 40 samples each.
   * - DR12
     - high
     - If start-up fails at ss_hot the bias stays at zero and the startup bench times the dead
       output as ready at once. Every other bench starts from the live operating point.
     - The startup bench takes the final level from the live operating point, times the last entry
       into its 10 mV band, and fails unless the bias current at the end matches that point.
     - benches/startup.sp runs 30 ms from a 10 us supply step, takes the band from the live
       operating point, and gives the whole run as t_ready_ms unless the reference current ends
       within 1 % of that point's. tests/test_benches.py runs it on stand-ins: VOUT on a 2 ms RC
       gives 2 ms ln(150) = 10.0 ms, and a reference whose gate never charges gives 30 ms. The
       startup row passes on the schematic, 2.22 ms at worst (ss_hot). The bench found that the
       chain's own start-up was slow (6 ms at tt on the chain's picoamperes) and could latch with
       the start-up device on; the bias bank gained a supply-step kick and a sense on VBN
       (doc/rxchain.rst, section Bias bank).
   * - DR13
     - high
     - No bench loads VOUT, where C2 (0.25 pF) sits. A 0.1 pF next stage moves the upper edge at
       the slow corner to about 138 kHz, under 150 kHz, while the unloaded block passes.
     - VOUT has a stated maximum load of 0.1 pF (the next stage and its wiring), the ac, noise and
       burst benches run unloaded and at that load, and C2 is enlarged or VOUT buffered until every
       row holds in both.
     - Every bench but the bursts runs unloaded and with 0.1 pF on VOUT, by ``alter`` of one
       capacitor, and prints each figure under both; the bursts run loaded. C2 was not changed:
       band_hi is 215 kHz at worst (ss_hot, loaded) on the schematic.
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
       three corners passes on the schematic of the block, 215 kHz at worst.
   * - DR16
     - medium
     - A constant-gm reference makes every current proportional to absolute temperature, about 19 %
       more at 85 C than at 27 C, and a chain of 3.4 uA at tt lands near 4.5 uA at 85 C with bcs
       resistors, a crossing that the specification's ranges allow.
     - The current budget is held at the hot corner with bcs resistors, and the bias bench prints
       the total at every corner and crossing.
     - Partly built. The bias bench of ``make stages`` prints every tail and the bank's own
       current at the three corners (doc/rxchain.rst), and ``benches/crossing.py`` at 85 C with
       bcs resistors (tt MOS), where the bank draws 212 nA against its 200 nA budget. The current row
       passes on the schematic of the block, 3.74 uA at ss_hot, and misses at the crossings of
       DR30; ``make crossings``
       (``alops:crossings:rxchain`` in signoff/pending) is not built yet.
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
       where 0.2 uA ran out of correction current at ff_cold. On the block, the offset and
       offset_extremes rows pass on the schematic, 7.1 mV at worst over 40 samples.
   * - DR18
     - high
     - The 0.1 pF VOUT load adds 40 % to C2, and a tt band of 80 to 220 kHz then has its upper edge
       near 141 kHz at ss_hot, under 150 kHz.
     - Hand sizing and Optuna judge every corner with and without the load, and the tt band is
       centred higher, about 93 to 246 kHz with f0 near 154 kHz.
     - Partly built. spec/rx.toml asks 93 to 246 kHz at tt, and the band-pass bench of ``make
       stages`` runs the band-pass unloaded and with 0.1 pF at every corner: its upper edge is at
       least 255 kHz (ss_hot, loaded) and its lower edge at most 81.9 kHz (doc/rxchain.rst).
       Every bench of the block runs both loads, and band_lo and band_hi pass on the schematic:
       74.0 kHz at most and 215 kHz at least.
   * - DR19
     - high
     - The gain_mc row ran at tt only, but 2 n UT falls from 67 mV at 27 C to 52 mV at -40 C, and
       27 mV of residual offset at the band-pass input costs 3.8 dB at ff_cold, 59.2 dB.
     - The lock adds gain_mc_extremes (40 mismatch samples at ss_hot and ff_cold), the band-pass
       feedback tail is about equal to its input tail, and the offset budgets are set against
       52 mV.
     - The band-pass is built with its feedback tail equal to its input tail. gain_mc and
       gain_mc_extremes pass on the schematic of the block: 63.0 dB at worst at tt, 63.3 dB at
       ss_hot and 62.1 dB at ff_cold, each over 40 samples; their layout items stay open.
   * - DR20
     - medium
     - A weak-inversion beta multiplier with no start-up device still starts in simulation from
       leakage and the supply ramp, within 1.3 ms at every corner, so the start-up bench passes
       with a missing or dead start-up circuit.
     - The bias bench adds two operating points at every corner. With the core held at zero
       current by a bench source on a labelled bias net the start-up leg must inject at least 20 %
       of the reference current, and with the core running it must carry under 1 %.
     - The bias_startup bench of ``make stages`` prints both operating points at every corner:
       the start-up leg injects 955 % to 3249 % of the reference current with the core held and
       carries 0.006 % to 0.11 % once it runs. tests/test_bias.py applies
       tests/faults/bias_no_startup.patch to a copy and sees the held figure fail. On this
       design the chain does not start from leakage either: with the same patch the chain's
       start-up bench ends its 30 ms run with the supply current 99.99 % under its operating point
       at every corner (signoff sim of the startup bench on a patched copy of 00b3a02), and
       test_chain_without_its_start_up_device_is_caught in tests/test_benches.py holds that at
       ss_hot.
   * - DR21
     - medium
     - At a step of a fortieth of the carrier period each 50 ms burst deck is 268,000 points, 20 to
       30 CPU-minutes on the extracted block, so the three decks take 40 to 60 minutes of the CI
       hour on 2 cores.
     - The step is a twentieth of the period (the sampled peak is then at most 1.2 % low), the
       burst decks start first, and the CI budget is set from the cost per point measured on the
       first extracted block.
     - The burst decks step at most T/20, start from the operating point and are listed first.
       On the schematic (191 kit devices) they took 437.6, 426.0 and 273.1 CPU-seconds, 3.07,
       3.13 and 2.03 ms a point (doc/rxchain.rst, section Bursts). The extracted block's cost is
       not measured yet.
   * - DR22
     - high
     - The start-up bench reads the reference current as a device probe
       (``@n.xdut.xbias.xm1.nsg13_hv_nmos[ids]``), which does not exist in the flat, renumbered
       extracted netlist, so every start-up run on the extracted block is void. bias.sp,
       bias_startup.sp and bandpass.sp probe devices too.
     - A bench that runs on an extracted cell reads only bench sources and labelled nets. The
       start-up bench judges the end state by the supply current and by ``v(xdut.vbn)``, and device
       probes stay in figures run with --schematic only.
     - Built. benches/startup.sp reads ``i(vdd)``, ``v(vout)`` and ``v(xdut.vbn)`` only, and
       requires at the end of its run the supply current within 1 % of the operating point's and
       VBN within 1 mV of it. On the schematic the startup row passes at the three corners, 0.35 to
       2.22 ms over the supply step and the held VBN of DR27. tests/test_benches.py holds the bench on stand-ins whose VBN or supply current is
       dead, and on the chain with tests/faults/bias_no_startup.patch applied to a copy. The
       bias, bias_startup and bandpass benches name themselves schematic-only in their title
       line. VBN is not labelled in a layout yet, because the top cell is not drawn (issue 23).
       The stage benches that run on the extracted stages read bench sources and the stages'
       labelled nets only (the loop benches read ``v(xdut.ota)``, and OTA is labelled in each
       stage's top cell).
   * - DR23
     - high
     - A rule that puts every cap_cmim's bottom plate on a rail would flip the kick capacitor and
       the two bias-line capacitors, whose top plate is on the rail on purpose, and the start-up
       bench then finds no operating point at ff_cold.
     - Every cap_cmim keeps the terminal order of its topology file, in the schematic and the
       layout alike, and a capacitor whose Metal5 plate is a bias line lies over the bias bank's
       own rows.
     - Built for the schematic and the stages' layout. test_capacitors_keep_their_terminal_order
       in tests/test_block.py and the cmim tests of tests/test_layout.py hold the terminals of
       every cap_cmim of design/rxchain against its topology file, with each capacitor flipped in
       turn as the failing case. In dpamp1 and dpamp2 the loop capacitor's TopMetal1 plate is
       joined to OTA and its Metal5 plate to VSS, as in dpamp.sp; the check passes on signoff's
       extraction of both stages, and tests/fixtures/dpamp1_extracted_caps.spice holds that line
       of dpamp1 with a flipped copy as the failing case. The bias bank is not drawn yet
       (issue 22).
   * - DR24
     - high
     - The optimiser judges a trial by its nominal gain, so a best trial on 63 dB gives about
       60.5 dB at ff_cold over 40 mismatch samples, where the worst sample lies 1.7 to 2.5 dB under
       nominal.
     - Each trial carries a Pelgrom estimate of the gain's sigma, and nominal gain less 2.5 sigma
       must reach 60 dB plus the extraction loss of the drawn stages. The best trial's ac bench
       runs 40 samples at ff_cold before its sizes are committed.
     - Built in the study (doc/sizing.rst, section Optuna study): each trial carries the Pelgrom
       sigma of src/alops/size/estimate.py and the compression of the band-pass input, and the
       constraint adds the extraction loss of design/rxchain/area.toml; tests/test_optimise.py
       holds a figure just past and just inside that margin. At the hand sizing the estimate is
       1.008 dB at ff_cold against 1.165 dB over 40 samples of the ac bench. The command runs the
       chosen trial's ac bench over 40 fixed-seed mismatch samples at ff_cold before it writes
       its sizes. The 600-trial study finds no feasible trial, and its ten least-off trials were
       run that way: eight reached the operating point of some samples only through the
       fallback (``alops:miss:optuna_mismatch_fallback``), and trial 569 spread by 3.04 dB
       against its estimate of 1.665 dB, its least sample at 58.51 dB
       (``alops:miss:optuna_gain_sigma_estimate``). No optimised sizes were committed; the
       gain_mc and gain_mc_extremes rows hold the committed hand sizes over 40 samples.
   * - DR25
     - high
     - Every bench but the start-up settles a failed operating point in 50 ms of 1 us steps, paid
       on each 2.5 V run and under the stage-1 bias fault at two loads and three corners, about
       45 CPU-minutes on the schematic.
     - The fallback is sized to the chain's settle of about 2 ms, checked once against the 50 ms
       settle on the fault and on 2.5 V, and a fallback at 3.0 V on the nominal block is a miss.
     - Built. Every bench's fallback settles 5 ms in 1 us steps. On 2.5 V at the three corners
       and on the stage-1 bias fault, the gain, edges and noise lie within 0.0053 dB and 0.047 %
       of the 50 ms settle, and the 2.5 V ac run at tt took 28.9 s of CPU against 177.5 s
       (doc/rxchain.rst, section Operating-point fallback). Steps of 2 us and 10 us failed.
       Since each stage has its own reference (DR27) no bench needs the fallback on 3.0 V or
       2.5 V. The fallback integrates with Gear, so that the supply current after it is a DC
       figure: test_forced_fallback_keeps_the_supply_current in tests/test_benches.py forces it
       on a copy of the supply deck at tt and holds the current within 0.5 % of Newton's
       (3.40544 uA both ways), where the trapezoidal rule gives 3.372 and 3.520 uA.
   * - DR26
     - medium
     - The optimiser's area estimate counts the MIM beside the devices from arrays with dummies,
       about 85,000 to 95,000 um2 before wiring, so no trial near today's sizes is feasible.
     - The estimate is the larger of the MIM footprint (single plates with their enclosure, C1 and
       C2 at the array's density) and the footprint of devices, resistors and rings fitted on the
       drawn stages, times the wiring allowance.
     - The fits are built on the drawn stages: ``alops area-fit`` (``make area``) writes
       design/rxchain/area.toml with the area per finger of the stacked pair, per um of rppd of a
       ResArray, per pF of a single plate with its enclosure and per um of ring perimeter, each
       checked against a second drawing in tests/test_views.py, and the gain lost from the
       schematic to the extracted stage at each corner, and the density of the drawn
       cap_bandpass CapArray. src/alops/size/estimate.py builds the estimate from them, and
       tests/test_estimate.py holds it within 20 % of the drawn dpamp1 and dpamp2 (+7.5 % and
       -8.8 %). Since DR31 the estimate is summed over the sub-blocks: 82,210 um2 at the hand
       sizing, and no trial of the 600-trial study came under the 64,000 um2 margin with its
       other figures met (``alops:miss:optuna_no_feasible_trial``).
   * - DR27
     - high
     - Both stages' loads and stage 1's Ri return to one follower, and the loop from it through Ri,
       stage 1's output common mode, stage 2's input and NMOS tail and stage 2's loads back into
       it has positive gain on part of ngspice's gmin and source-stepping path. The chain written
       as drawn finds no operating point at ss_hot and ff_cold, 2.5 V and the extracted stage 1
       at ss_hot need the transient fallback, and a trapezoidal fallback leaves no DC supply
       current.
     - Each stage's loads return to a reference of its own in the bias bank, every bench's
       operating point converges without the fallback at 3.0 V and 2.5 V on the schematic, as
       drawn and extracted, and the fallback stays as a guard that integrates with Gear.
     - Built. VCM1 (stage 1, fed one whole unit) and VCM2 (stage 2 and the band-pass reference,
       fed one fine unit besides the correction tail it carries) are followers on one level diode
       (doc/rxchain.rst, section Common-mode references, with the three splits tried). The supply,
       ac and noise benches converge by gmin stepping on 3.0 V and 2.5 V at the three corners on
       the schematic and written as drawn, and so do the stage and loop benches on the extracted
       stages and the stage-1 bias fault. tests/test_benches.py holds the supply bench on both
       supplies and as drawn (test_chain_operating_point_needs_no_fallback,
       test_chain_as_drawn_needs_no_fallback) and the Gear settle
       (test_forced_fallback_keeps_the_supply_current), and test_each_stage_has_a_reference_of_its_own
       in tests/test_block.py the netlist. The start-up bench holds VBN at 0.35 V and releases it:
       0.49 ms at worst (ff_cold), tests/test_startup.py. The chain draws 3.405 uA at tt, 3.7 nA
       more than with one reference.
   * - DR28
     - high
     - The Optuna study's targets have no feasible point, so the study sizes nothing and the
       committed sizes stay the hand step's.
     - Two objectives (current and area) under the specification's limits with the project's
       margins, an ``alter`` batch, and the written trial the feasible one of least current with
       an area estimate of at most 64,000 um2.
     - Built, not met. spec/rx.toml holds the margins (noise 48 nV/rtHz, area 64,000 um2, gain
       63 dB, both edges 10 kHz inside the band at every corner) and the crossings. The study has
       two objectives, the worst current over the corners and crossings and the area estimate,
       under Optuna's multi-objective TPE with every margin a constraint (tests/test_optimise.py
       holds each margin just past and inside, the Pareto front and the worst current in both
       orders). The 600-trial study with seed 3 finds no feasible trial: 217 trials meet every
       margin but the area, the least of them 66,864 um2 at 3.969 uA (trial 596), and the front
       fell by about 1,400 um2 a hundred trials. Its report and plot are in doc/sizing.rst,
       section Result. Listed as ``alops:miss:optuna_no_feasible_trial``.
   * - DR29
     - high
     - The schematic's CI run already costs 85 CPU-minutes of the 120 that two cores give in an
       hour, and the extracted block costs two or three times as much a time point.
     - Each bench's CPU time is measured on the schematic and the extracted stages and projected
       before the top cell is extracted, the characterisation leaves .ci/run, faults rebuild only
       what they touch, and the ac bench takes as few points as its edges need.
     - Partly built. doc/rxchain.rst, section CPU time of the benches, gives each bench's CPU
       time on the schematic and on the extracted stages and projects the extracted block's
       .ci/run at 154 to 813 CPU-minutes without the characterisation, so the budget is not met
       yet (``alops:miss:ci_budget_extracted``). ``make stages`` and ``make chain`` left .ci/run
       and write committed tables in doc/stages. Every GDS carries a stamp of what drew it, so a
       fault's ``make build`` redraws only the cells its patch touches (tests/test_drawing_key.py).
       The ac bench sweeps 25 points a decade, within 0.008 dB and 0.15 % of the 40 at every
       corner (tests/test_ac_points.py), which saves little because the operating points take
       80 % of a run. .ci/run prints each step's wall time and its own CPU time at the end.
   * - DR30
     - high
     - A constant-gm bias scales every tail as T/R, so the chain at ss, 85 C with bcs resistors and
       capacitors draws about 4.6 uA against the 4.0 uA limit, and about 4.5 uA at ff, 85 C on
       2.5 V; the study judges only the three locked corners.
     - The study judges the current at those two crossings too, which asks about 3.27 uA at
       ss_hot; a crossing that no sizing meets is listed with its best figure.
     - Built, not met. tests/test_crossings.py runs the supply bench at the crossings with
       benches/crossing.py: 4.594 uA at ss, 85 C, bcs, 4.548 uA at ff, 85 C, bcs on 3.0 V and
       4.516 uA on 2.5 V (doc/rxchain.rst, section Current at the crossings), each listed as an
       ``alops:miss:current_crossing_*`` row. The study judges the supply current at the three
       crossings of spec/rx.toml on every trial and finds sizes within 4.0 uA there (trial 596:
       3.969, 3.965 and 3.883 uA), but none that also meets the area margin and converges over
       mismatch, so the committed sizes keep the misses. The band-pass OTAs' mirror ratio and the
       core's unit current joined the search space for it.
   * - DR31
     - medium
     - The area estimate lets every plate lie over any device, though C1, C2 and the band-pass
       low-pass may lie only over the band-pass, whose VOUT swings rail to rail.
     - The estimate is summed over the sub-blocks, each the larger of its devices times the
       allowance and the plates allowed over it, plus a packing term from floorplan.toml.
     - Built. src/alops/size/estimate.py sums the sub-blocks, each the larger of its devices
       times the allowance and the plates allowed over it (the loop capacitors over their stages,
       the bias-line capacitors over the bias bank, C1, C2 and the low-pass plate over the
       band-pass, the kick capacitor beside the bias bank), and adds the top cell's packing from
       the ``[top]`` section of design/rxchain/floorplan.toml. The hand sizing comes to 76,603
       um2 of sub-blocks and 5,607 um2 of packing. tests/test_estimate.py holds the sum and the
       packing against hand calculations and still holds the estimate of dpamp1 and dpamp2
       against their drawn boxes.
   * - DR32
     - medium
     - Taking the extracted stages' 27 to 29 % edge loss off the chain's edge rules out good sizes,
       where the extracted poles move the chain's edge by about 6 %.
     - The study's deck carries the drawn stages' wiring capacitance, scaled with the load length,
       and one trial is checked against the extracted stages.
     - Built. ``alops size wiring`` fits design/rxchain/wiring.toml to signoff's extraction of
       dpamp1 and dpamp2, and the study's deck carries it: the ports' wiring, the load strings'
       capacitance per um of load length on four rppd pieces, and the stages' devices at
       ``pre_layout=0``. On the drawn hand sizing (trial 0) the deck's upper edges lie within
       3.1 % of the extracted stages' at the three corners (doc/sizing.rst, section Wiring of the
       drawn stages; tests/test_wiring.py). The strings carry 26 to 27 fF of wiring, not the
       1.0 pF first read, which was the rppd bodies. The loss itself stays listed as
       ``alops:miss:extracted_stage_bandwidth``.
   * - DR33
     - medium
     - Nodesets let the study's batched runs through operating points that the benches reach only
       through the fallback, and an ``alter`` batch saves the parse but not a cold start.
     - Each trial starts from the previous trial's solution or cold, ``alter`` carries every
       derived instance parameter, held by a test against the same sizes written afresh, and
       the benchmark prints the analysis time a trial.
     - Built. src/alops/size/alter.py applies each trial by ``alter`` and ``altermod`` with every
       derived parameter of the kit's subcircuits, written as the exact doubles of a fresh
       netlist, and no nodesets are written; ngspice 45 starts every analysis from zero, so each
       trial starts cold. tests/test_alter.py holds two altered trials against the same sizes
       written afresh (equal to the last digit). ``make bench-size`` prints the analysis time a
       trial: 1.15 times a fresh process, because the cold operating points take 12.2 of the
       12.7 s a trial (``alops:miss:bench_size_ratio``). The ``.param`` chain still let trials 577
       and 440 through where the written chain needed the fallback
       (``alops:miss:optuna_param_chain_hides_fallback``).
   * - DR34
     - high
     - The gain's sigma estimate leaves out the bias core's own devices, whose threshold error
       moves every tail on VBN and so both stages and H0 together, and the unit length of the
       study shrank them about twelvefold (11.815/4 to 2.73/1.455 um in trial 569). Trial 569's
       40 samples at ff_cold spread by 3.04 dB against the 1.665 dB estimated; the core term alone
       is about 1.14 dB there against 0.33 dB at the hand sizing, and its supply current spreads
       by 9.4 %, so a quarter to a third of its dies would pass 4.0 uA at ss, 85 C, bcs (the
       review's calculation).
     - The core devices get sizes of their own, held at no less than the hand sizing's area, so
       that the unit length shrinks only the tail units, and the core's terms join the gain's
       sigma with their coefficients summed before squaring.
     - Not built. Listed as ``alops:miss:optuna_gain_sigma_estimate``, which the next study
       repairs; a test_estimate case against trial 569's samples and the hand sizing's would
       cover it.
   * - DR35
     - high
     - The band-pass mirrors cannot be drawn: the mirror part splits each device into an even
       number of equal fingers, so the hand sizing's 0.5 um becomes two 0.25 um fingers and the
       least-off trials' 0.33 and 0.305 um become 0.165 and 0.155 um, all under the 0.3 um of the
       PMOS PCell, while the study admits 0.30 to 1 um; with a ratio above one the repeated
       output units are split as well.
     - The mirror widths start at 0.60 um for a ratio of 1 or 3, or the mirror part draws 1:B
       rows unsplit for a ratio of 2 or 4, and the estimate uses the writer's own finger rule so
       that a trial the writer cannot draw gets no figures.
     - Not built. Listed as ``alops:miss:bandpass_mirror_undrawable``; the band-pass layout
       (issue 22) cannot be drawn from today's sizes until it is.
   * - DR36
     - medium
     - A mirror ratio B above one lowers each OTA's diode-node pole by about B(1 + B)/2, near
       0.6 MHz for ota_load at B = 4, so H0 and Q stop being ratios: at equal Gm the band-pass
       alone peaks at 21.0 to 22.6 dB with Q 0.61 to 0.74 at B = 4 against 18.6 to 18.7 dB and
       0.511 to 0.515 at B = 1 (probes at three corners, unloaded).
     - A constraint holds each OTA's diode-node pole, gm of the diode over its gate and drain
       capacitance at the operating point, at least 20 times f0 at every corner.
     - Not built. Listed as ``alops:miss:optuna_mirror_ratio_pole``; the committed sizes keep
       B = 1, where nothing changes.
   * - DR37
     - low
     - The study samples the band-pass tails apart from the mirror ratio, so B multiplies f0 and
       a trial with B above one starts off the band (band_lo 244.5 kHz at tt for trial 1 at
       B = 2); the 24 trials with B of 2 to 4 all missed other margins, so the study says nothing
       yet about the ratio.
     - Each OTA's Gm is sampled in units and its tail derived as Gm over B.
     - Not built. Listed as ``alops:miss:optuna_ratio_couples_band``.
   * - DR38
     - low
     - The packing term takes the row height that makes the top cell least (277 um for trial 596),
       where the drawn stages are 166 and 158 um tall, and three tracks between neighbours, where
       the gap between the bias bank and dpamp1 carries five nets; with the drawn height and the
       gaps' own nets the packing is about 1,030 um2 more (6,121 against 5,091 um2).
     - The stages' heights come from their drawn boxes and each gap lists its own nets.
     - Not built. Listed as ``alops:miss:estimate_packing_shapes``.
   * - DR39
     - high
     - At ss, -40 C, 2.5 V, stage 2's correction tail leaves saturation, so the offset loop runs
       out of range over mismatch and the offset and gain_mc rows fail.
     - None chosen yet.
     - Not built. Listed as ``alops:crossings:rxchain``.
