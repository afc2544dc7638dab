Design review
=============

The plan of whippet-rx was reviewed by reading only, against the specification and its locked limits, before any
circuit was drawn. Each finding below was fixed in the plan and is covered by a bench or a recorded run. A second
reading of the plan found three more cases, listed after the first table. The figures come from the drawn core
extracted, with the LNA and bias on schematic, in the whole ``signoff run signoff/whippet_rx.toml`` of the
clean-clone CI run named in the README, unless a recorded run is named. The LNA rows are schematic runs.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, figure at tt
   * - R1
     - With the switch gates one PMOS diode below vdd, the RF drain of the mixer sits near 0 V at ss_cold, the RF
       pair runs in triode and the conversion gain collapses.
     - blocks conversion_gain
     - PMOS common-source LO buffers with diode-connected NMOS loads, so the switch-gate DC is an NMOS Vgs that
       tracks the switch threshold. A tailless RF pair at L of 0.26 um.
     - ``chain`` with ``probes=1`` on the schematic prints ``rf_drain_min_v``, in the recorded ``make chain-probes`` run, ``doc/records/chain_probes.txt``, made again after the LO path was redrawn:
       0.227 V at tt and 0.178 V at ss_cold.
   * - R2
     - The CMFB loop has two high-impedance poles and 45 to 70 dB of loop gain, so it crosses over near 1 to 3 GHz
       with 5 to 10 degrees of margin.
     - blocks cmfb_stability
     - Long-channel NMOS input pair and cap_cmim compensation in each mixer.
     - ``cmfb_step`` at every corner. Overshoot at most 0.61 % (ss_hot) on the extracted core.
   * - R3
     - The symmetric divider loop solves to its balanced state, and round-off needs 7 to 29 ns to leave it, longer
       than the divider run and the chain's settling.
     - risks divide_by_two, i_leads_q, function
     - The divider and chain benches start from a forced latch state. While ``en`` is low one latch is preset by a
       small switch with a matched dummy. The start-up bench keeps power-up, the four latch states and two
       near-balanced states.
     - ``startup`` states 0 to 7. All eight states settle at every corner on the extracted core, the slowest
       in 30.8 ns (ss_hot, power-up).
   * - R4
     - A common-mode current step settles to 1/(1 + T0) of its open-loop size, so overshoot against that final
       change reads hundreds of percent whatever the margin.
     - blocks cmfb_stability
     - ``cmfb_step`` steps the common-mode reference by 10 mV through a series source at rx_core's port and
       measures against the output common mode's own final change.
     - ``cmfb_step``. Overshoot 0.61 % at ss_hot against its own final change, on the extracted core.
   * - R5
     - A class-A buffer driven by the divider draws 1.5 to 2.7 times its idle current on average, so the supply
       budget built on idle current is low by up to 3 mA.
     - risks supply_current
     - The buffers are budgeted at their driven average, and the chain bench prints their current on its own.
     - ``chain`` with ``probes=1`` prints ``buffer_current_ma``, 2.09 mA for the four buffers at tt on the schematic
       (``doc/records/chain_probes.txt``). The supply current is 11.58 mA at tt on the extracted core.
   * - R6
     - I against Q is the difference of two mixers, and the gm error of a short RF device does not fall with width
       at fixed current.
     - risks iq_gain_imbalance
     - RF devices at L of 0.26 um, each built from four separate instances. 8 mismatch draws, each at five corners.
     - ``chain`` with 8 samples at each corner. Phase error -1.26 to 0.96 degrees and gain imbalance -0.19 to
       0.12 dB over the 8 draws at tt, and the recorded 32-draw run ``make chain-mismatch``.
   * - R7
     - A 50 ohm port on lna_out shunts the tank, so one two-port run cannot give S11 and noise figure with the
       mixers as load.
     - risks s11, noise_figure
     - ``lna_ac`` takes S11 and noise with port 2 removed, and K from a two-port run with port 2 AC-coupled.
     - ``lna_ac``. S11 -23.7 dB, noise figure 2.26 dB and K 44.8 at tt.
   * - R8
     - The LNA gain ends at lna_out and the mixer gain starts at the RF gate, so the coupling divider is in
       neither block figure and the model misses by up to 1.8 dB.
     - risks model_agreement
     - The model takes the mixer gain from lna_out, coupling capacitor included, in a transient of the whole
       receiver with the RF fed as a current into lna_out, so the mixers see the LNA's own output impedance.
     - ``model`` at every corner. The model's conversion gain is within 0.016 dB of the transistors' at tt and
       0.038 dB at worst (ss_cold).
   * - R9
     - The CPU budget implied 6 minutes for a 120 ns start-up run and about 330 CPU minutes for CI.
     - minor
     - Forced-state start-up runs last 25 ns and only power-up runs 110 ns.
     - CPU times in the README. The schematic CI run took 53 to 57 CPU minutes. With the core drawn and
       extracted it took 483 CPU minutes and 82 minutes on 8 cores (commit 1aacd16). After the steps, fingers
       and run lengths were cut (N3), the whole clean-clone CI run of commit 63f680e took 183.3 CPU minutes and
       26 minutes 34 s on 8 cores (150.5 CPU minutes and 22 minutes 35 s for commit 8f64ac3), and one chain run on the extracted core 2.5 to 2.8 minutes. Power-up and
       re-enable runs now stop 60 ns after ``en``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - ``cm_error_mv`` and ``gain_error_db`` have a maximum and no minimum. A CMFB stuck 440 mV below its
       reference, or a model 4 dB under the transistors, would read as a negative figure and pass.
     - risks cmfb_startup, model_agreement
     - ``cm_error_mv`` is the larger magnitude of the I and Q mixers' output common-mode errors. The model's
       ``gain_error_db`` is the magnitude of the model's conversion gain minus the transistors'.
     - ``tests/test_measurements.py`` feeds errors of either sign with the worse mixer in either position, and
       ``tests/test_model_params.py`` a model 4 dB under and 4 dB over the transistors.
   * - S2
     - Benches force latch nodes and measure LO phases inside rx_core. Once the core is extracted those names can
       vanish, ngspice only warns about an ``.ic`` on a missing node, and every start-up state would run from the
       same unforced point.
     - risks divider_startup, divide_by_two
     - The four latch outputs (``div_ip``, ``div_in``, ``div_qp``, ``div_qn``) and the four LO phases are pins of
       rx_core, and the benches force and probe those pins. Each post fails unless the first time point shows
       the requested latch state.
     - ``chain``, ``divider`` and ``startup`` posts, and the state tests in ``tests/test_measurements.py``.
   * - S3
     - ngspice simulates the 50 ohm source at the circuit temperature, so a noise figure taken as total over
       source noise reads 4.5 dB at 85 C where the true figure is 5.1 dB.
     - risks noise_figure
     - The bench source resistor is noiseless, and the noise figure is 1 plus the added input noise over
       4kT0R with T0 = 290 K.
     - A shunt 50 ohm run by ngspice at 85 C in ``tests/test_measurements.py`` must read 3.53 dB, and
       ``lna_ac`` at ss_hot.

Review of the first schematic
-----------------------------

The first whole schematic was run at the crossings of the specification's ranges, at half the LO drive and
through a re-enable while powered. The findings below were repaired before and while the core was drawn.
Figures marked extracted come from the drawn core with the LNA and bias on schematic, in the clean-clone CI run
named in the README unless a recorded run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - At ff, 1.32 V and 85 C the latches decay to the balanced state, because the PMOS load gates sit at vss
       and the loads' triode resistance falls with the supply until the hold loop gain is below one.
     - blocks every divider and chain row
     - A replica load bias: a 0.8/0.26 um PMOS replica load at twice the tail mirror current and an NMOS
       follower set the load gates from about 0.32 V at ff to within 50 mV of vss at ss. The loads are
       14/0.26 um in four fingers, wide enough for speed at ss_hot and large enough in area that their
       threshold mismatch at the low overdrive of ff keeps the I/Q phase within its limit.
     - The locked corner ``ff_hot`` on every row. On the extracted core at ff_hot the divider
       gives 2.0000 from 4.8 to 4.96 GHz, the chain 21.97 dB, and the worst of 8 draws -1.39 degrees of I/Q
       phase error.
   * - T2
     - At half the LO drive the divider failed at ss_hot, ss_cold and ff_cold.
     - risks divide_by_two after extraction
     - The same load bias. With the 7/0.13 um loads of the first fix the half-drive row was met at every
       corner, but those loads missed the I/Q phase limit at ff_cold, and the 14/0.26 um loads taken for it
       miss half drive at ss_hot and 4.8 GHz. The binding row was put first, and the half-drive row stands
       in ``signoff/pending`` with its best figure.
     - The project row ``divide_half_drive`` (0.1 V on each side at 4.8 and 4.96 GHz, every corner), and the
       recorded ``make sensitivity`` run in ``doc/records/sensitivity.txt`` (extracted core): at 4.8 GHz the least drive
       is 0.05 to 0.07 V on each side at tt, ss_hot, ss_cold and ff_cold, and 0.1 V at ff_hot. After the LO path was redrawn the extracted core met
       the row at every corner, until the sense tails that T4's finding needed at ff_cold went to 22/0.4 um.
       Now the row is met at every corner but ff_hot at 4.96 GHz (ratio 2.787), and it stands in
       ``signoff/pending``. ``make sensitivity`` now runs on the extracted core and needs 0.1 V at ff_hot and
       4.8 GHz.
   * - T3
     - A re-enable after a 10 ns disable settled in 53 ns at tt and 82 ns at ss_hot, because the tail line, the
       preset detector and the bias network's kick delay did not reset on a short disable.
     - risks divider_startup
     - Switches clear the tail line, set the preset and clear the kick delay while ``en`` is low.
     - The locked start-up state 7, whose post fails unless ``en`` really falls and rises. On the extracted core the worst settling
       over states 0 to 7 is 21.8, 30.8, 30.0, 23.0 and 19.8 ns at tt, ss_hot, ss_cold, ff_cold and ff_hot,
       and state 7 alone 6.7 ns at tt and 16.0 ns at ss_hot.
   * - T4
     - The I/Q phase error had a sigma near 1.15 degrees over 8 draws at tt and a worst draw of 2.54 degrees
       at ss_cold, leaving little room for the layout.
     - risks iq_phase_error after extraction
     - The dominant contributor was the LO buffers: each buffer's own bias diode and the length mismatch of its
       single 30 um amplifier. The four buffers now share one bias line, and each amplifier is twelve separate
       2.5 um devices. The section "I/Q phase spread" of ``doc/design_notes.md`` says how this was found.
     - The 8-draw rows at every corner, and the recorded 32-draw run ``make chain-mismatch`` in
       ``doc/records/chain_mismatch_tt.txt``, sigma 0.875 degrees over 32 draws at tt on the redrawn
       extracted core, worst draw -2.73 degrees. Worst of 8 draws on the merged extracted core: -1.26, -1.11,
       1.35, -1.74 and -1.72 degrees at tt, ss_hot, ss_cold, ff_cold and ff_hot. The sense tails of 22/0.4 um came
       from a later spread at ff_cold (``doc/design_notes.md``, section Swing of the drawn divider).
   * - T5
     - The load region of the divider's PMOS loads had been read at tt only.
     - minor
     - Read again at all five corners with the replica bias.
     - ``doc/records/divider_load_region.txt`` (schematic): at every corner both loads are in triode while
       the latch senses, and the load on the low output is saturated while it holds.

Crossings of the drawn core
---------------------------

The extracted core was run at 14 crossings of the specification's ranges with the recorded
``make crossings`` runs in ``doc/records/crossings.txt``, after the LO path was redrawn.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At ss, 1.08 V and 85 C with bcs passives the chain gave 15.09 dB. The wiring on the drawn divider's
       latch outputs halves its swing at ss_hot, 0.26 V against 0.46 V on the schematic, and the LO at the
       switches falls with it.
     - blocks conversion_gain at an allowed operating point
     - The LNA's damping resistor from 127 to 274 ohm. Raising the divider's current helped but slowed the
       start-up at ff_hot past 100 ns, and raising the buffers' current lowered the gain. The divider's swing
       loss was mended later by the redraw of the LO path (N2). ``doc/design_notes.md``, section Gain at ss_hot on the drawn core, holds the
       attempts.
     - Mended again by the redraw (N2): the divider's swing at ss_hot is 0.415 V, the damping resistor is back
       to about 150 ohm, and that crossing gave 19.81 dB, the lowest crossing (ss, 1.08 V, -20 C, bcs) 19.44 dB.
       With the low-gain path's switches in the LNA they give 19.03 and 18.78 dB in high gain.
       The chain gives 21.95 dB at ss_hot in the CI run, and the input compression point from the model is
       -22.4 dBm at worst, both with the low-gain path in the LNA.
   * - C2
     - At ss, 1.08 V with bcs passives, at 85 C and at -20 C, power-up took 92.1 and 87.4 ns and a re-enable
       76.2 and 71.9 ns on the extracted core, where the CI corners take at most 30.2 ns. In the 85 C power-up
       the divider gives I leading Q from about 30 ns, divides by four from about 60 to 88 ns while the bias
       settles, and then divides by two again.
     - risks divider_startup at an allowed operating point
     - Mended. The bias network's timed kick left its NMOS gate line 0.16 V low at bcs passives, so the
       divider ran on too little tail current and its load replica weakened the loads. An amplifier in
       ``circuits/bias.sp`` now drives that line for about 25 to 33 ns after ``en`` until the reference carries
       ``iref``, at every corner.
     - ``doc/records/crossings.txt`` (``make crossings``): power-up 29.8 and 28.4 ns from the start of the
       run (``en`` at 15 ns) and a re-enable 14.2 and 13.3 ns at the two crossings, and every start-up of the 14
       crossings within 23 ns of ``en``. ``doc/design_notes.md``, section Swing of the drawn divider, holds the
       trace.

Review of the next-stage plan
-----------------------------

The plan for the next stage (the LO path redraw, the CI budget and a low-gain mode) was read against the
specification and the circuits by hand calculation, and each finding was checked against the project's records.
The redraw of the LO path settled N2, and its acceptance runs cover N4, whose half-drive row is still listed. The
CI time was cut in the same stage. N1, N3 and N5 belong to the low-gain mode, whose rows cover them, and the
low-gain figures come from the clean-clone CI runs of commits 2304525 and 96b1a63, which gave the same figures. Figures come from the clean-clone CI run named in the README,
unless a recorded run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - No first candidate for the low-gain mode meets both S11 and compression. With M1 off and an attenuator at
       ``rf_in``, S11 is about -5 dB at best, and with M1 on, by steering or degeneration, M1's gate-source swing
       at a -10 dB match is about 2.5 times the pin voltage and compresses near -15 dBm.
     - blocks the low-gain rows
     - M1 off and M2's gate at vss, as the plan proposed, but with no resistor: a switch takes Cex out of the
       match, and two capacitors and a switch from M1's gate to ``lna_out`` load the gate with the tank's
       95 ohm, which Lg transforms to 50 ohm. S11 and gain were computed together at tt, ss_hot and ff_cold in
       both modes before the sizes were fixed. A resistive path of about 450 ohm, the plan's attenuator, gave
       -8 to -12 dB of S11 and a conversion gain near 0 dB (``doc/design_notes.md``, section Low-gain mode).
     - ``low_gain_s11`` at every corner: -11.7 dB at worst (ss_hot), and -12.7 dB at worst over the 14
       crossings (``doc/records/crossings_low_gain.txt``). ``low_gain_p1db`` from the model at every corner:
       -7.44 dBm at worst (ss_hot) against -10 dBm. ``low_gain_compression`` from the ``compression`` bench,
       the transistor chain at tt on the extracted core: 0.43 dB of gain drop from -50 to -10 dBm available,
       where the model gives 0.38 dB. Schematic runs at tt, ss_hot and ff_cold gave 0.24 to 0.53 dB
       (``doc/records/low_gain_compression.txt``). IIP3 in low gain is +2.4 dBm at tt
       (``doc/records/linearity.txt``).
   * - N2
     - Moving the buffers alone cannot bring the latch swing to 0.38 V. The latch outputs' own 26 to 30 fF of
       wiring and the buffer input behind the 0.29 pF coupling capacitor held the extracted swing at ss_hot and
       4.96 GHz to 0.238 V.
     - blocked the swing at ss_hot
     - The load budget was set first on the schematic, 28.5 fF on each latch output for 0.38 V at ss_hot and
       4.96 GHz. The coupling capacitor went from 14 to 8 um, which took the buffer's share of the output load
       from about 63 to 44 fF, and the buffers were drawn against the divider in the middle of the core, so that
       each buffer gate carries 14.0 to 16.4 fF and each ``lo_*`` net 29.0 to 29.5 fF of wiring. The LNA's damping went from 274 to
       about 150 ohm only after the extracted swing and the slow crossing were measured.
     - The project row ``divider_swing`` at every corner: at least 0.417 V, at ss_hot. The budget sweep
       ``doc/records/swing_budget.txt`` (``make swing-budget``), and the slow crossing at 19.81 dB in
       ``doc/records/crossings.txt``.
   * - N3
     - The CI budget did not count the plan's own additions, about 70 CPU minutes for the low-gain mode, while CI
       already took 483 CPU minutes.
     - risked the CI budget
     - The trapezoidal rule at 8 to 12 ps checked against the 4 ps runs, fewer extracted devices, each bench ending
       half a step off its grid, runs no longer than their settling, faults aimed at short benches, the model
       bench's runs side by side, and the two configurations of ``make test`` side by side.
     - The README's CPU table: the whole ``.ci/run`` on a clean clone took 183.3 CPU minutes and 26 minutes 34 s
       on 8 cores before the low-gain mode, and 191.2 CPU minutes and 26 minutes 57 s with its rows (commit
       7ad8c3d), the latch-state start-up runs cut from 15 to 10 ns to make room. With the low-gain model runs
       and the compression bench it took 246.4 CPU minutes and 34 minutes (commit d6a7b5d), over both limits, and
       on the merged extraction 76.2 CPU minutes and 10 minutes 52 s (commit 96b1a63).
   * - N4
     - The half-drive miss is not a swing problem. The latches' speed against a weak clock, not their swing,
       decides it, and the schematic crossings missed it too.
     - risks ``divide_half_drive`` and the 3.6 GHz stretch point
     - The row stays in ``signoff/pending`` until it is met. Its lever is the clock on the load lines at ss, and
       the redraw's acceptance runs hold half drive at ss_hot and 4.8 GHz and the 3.6 GHz point at ss_hot.
     - ``doc/records/redraw_acceptance.txt``: half drive at ss_hot and 4.8 GHz divides on the schematic and the
       extracted core, and 3.6 GHz at ss_hot divides at full drive on both. At half drive the 3.6 GHz point fails on the
       schematic (ratio 1.191) and divides on the extracted core. ``divide_half_drive`` and ``division_range``
       are met at every corner from the bench's forced latch state in the clean-clone CI run named in the README.
       Started from its balanced state, the divider fails at half drive at ff_hot and 4.96 GHz, and at full drive
       at ss_cold and 3.6 GHz.
   * - N5
     - A fixed gain step below the high gain inherits the high gain's spread of about 7 dB over corners and
       crossings, and falls below 0 dB at the slow crossing.
     - risks the low-gain gain row
     - The low gain is specified by its window, 0 to 8 dB, centred over the corners and crossings. The
       low-gain path does not pass through M1, so its gain does not follow the high gain's spread.
     - ``low_gain_conversion_gain`` at every corner: 4.25 to 5.63 dB. Over the 14 crossings with ``gain_low``
       high it spans 1.67 dB (ss, 1.08 V, 85 C, bcs passives) to 7.18 dB (ff, 1.32 V, 85 C, wcs passives),
       inside the window at both ends (``make crossings-low-gain``, ``doc/records/crossings_low_gain.txt``).

Review of the LO robustness and hard macro plan
-----------------------------------------------

The plan for the I/Q spread, a faster extraction for simulation and the hard macro was read against the
specification, the locked limits, the circuits, the kit's mismatch models and signoff's rules, and each finding
was checked against the kit's model files and the project's records. The extraction for simulation covers M1
and M2, and the 32-draw rows of M4 are built, with the phase row still missed. M3 belongs to the hard macro, which
comes next.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - A finger merge across instances would undo the length averaging built into the schematic. The kit draws
       the length error per instance at 2 nm whatever the area, so merging each buffer's twelve 2.5 um
       amplifiers into one 30 um device gives one length draw in place of twelve.
     - risks the I/Q rows and the CI budget
     - ``whippet_rx.extraction`` merges only the fingers of one schematic instance. Parallel instances with the
       same nets and length come back as separate devices, so the twelve amplifiers stay twelve devices and
       each mixer side's four RF devices stay four. Each instance is one finger repeated by ``m``, because a
       device written with ``ng`` has less gate capacitance than its fingers apart and moved the gain at tt
       by 0.54 dB (``doc/design_notes.md``, section Extraction for simulation).
     - The merge's tests (``tests/test_extraction.py``), with parallel instances kept apart. The acceptance
       record ``doc/records/extraction_acceptance.txt``: every nominal figure of the chain at tt and ss_hot,
       the divider at ss_hot and 4.96 GHz and start-up states 0 and 5 to 7 at ff_hot equal to Magic's netlist,
       and the phase sigma over 32 draws 0.821 against 0.816 degrees at tt and 1.098 against 0.970 degrees at
       ff_cold.
   * - M2
     - A layout fault would simulate a stale merged netlist, because the fault's build redrew only the drawing.
     - blocks CI
     - ``make extraction`` draws the core, runs ``signoff extract`` and merges, and the merge refuses an
       extraction older than the drawing. ``make test``, ``make chain`` and the build of every layout fault that
       simulates call it. ``short_load_capacitor`` builds the drawing alone, because ``signoff extract`` refuses
       a drawing that does not match its schematic, and its LVS check simulates nothing.
     - The faults ``load_clock_phase`` and ``q_buffer_phase`` in CI, and the merge's test of an extraction older
       than its drawing.
   * - M3
     - One flat top cell in place of the leaves would break the benches that wire the blocks apart, and a C-only
       extraction is not the stricter reading of S11, noise figure and K.
     - blocks ``cmfb_stability`` and ``model_agreement`` if done so
     - Belongs to the hard macro, which comes next and is not drawn yet. The plan keeps ``lna``, ``bias`` and
       ``rx_core`` as leaves and gives the top cell a configuration of its own.
     - Not built yet. ``signoff/pending`` lists the macro's cells, rows and fault.
   * - M4
     - A 3-sigma row on 8 draws cannot enforce a 3-sigma limit, since the sample sigma of 8 draws lies between
       0.61 and 1.36 times the true one (90 %).
     - risks the I/Q rows
     - Project rows ``iq_phase_3sigma`` and ``iq_gain_3sigma`` over 32 draws at ff_cold, the locked rows' 8 draws
       and 24 more, and ``make chain-mismatch`` over 32 draws at every corner.
     - The clean-clone CI run named in the README: ``iq_gain_3sigma`` met (mean ± 3 sigma -0.41 to 0.35 dB),
       ``iq_phase_3sigma`` missed (-3.26 to 3.99 degrees) and pending, and ``doc/records/chain_mismatch.txt``.
       The spread's sources are in ``doc/records/phase_sensitivity.txt`` and ``doc/records/phase_attribution.txt``.
       The drawing's systematic part went from -0.437 to -0.174 degree at ff_cold with the divider block
       drawn to its own symmetry.
   * - M5
     - The CI budget started from the faster of two runs and left out what the hard macro adds.
     - risks the 200 CPU minute and 30 minute limits
     - The merged extraction came first. The README's CPU table holds each run with its commit.
     - The README's CPU table: the low-gain model and compression runs took the whole ``.ci/run`` to 246.4 CPU
       minutes and 34 minutes on the per-finger netlist (commit d6a7b5d), over both limits, and the merged
       extraction brought the same circuits and rows to 76.2 CPU minutes and 10 minutes 52 s (commit 96b1a63).
       With the 32-draw rows and the bias network's start-up drive the run took 111.2 and 105.4 CPU minutes and
       16 and 15 minutes (commits 43c1ef5 and 5d82248), which left about 90 CPU minutes for the hard macro. The
       runs of 8303bfc and 4123698 took 189.3 and 202.7 CPU minutes and 26 minutes 44 s and 28 minutes 46 s
       with the same simulations, so at their speed none is left and the second went over the CPU limit.

Latch-up ties of the drawn core
-------------------------------

A run of the kit's rule LU.b on each part of the drawing of commit 17ccb93 found N+ Activ over 20 um from a
substrate tie, where signoff's DRC had passed it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The far ends of the 24 um CMFB input fingers lay 23.8 um from a tie at four places. The kit's deck, which
       signoff's DRC runs, passes an N+ Activ shape that a grown tie touches anywhere.
     - breaks the kit's latch-up rule
     - The two ties beside each CMFB amplifier drawn 24 um tall, and ``layout/latchup.py``, which reads the
       rule for each part.
     - ``make latchup`` in ``make test``: the farthest N+ Activ lies 16.56 um from a tie. The planted
       ``tests/faults/short_cmfb_tie.patch`` in ``tests/test_latchup.py`` gives the four places back.
