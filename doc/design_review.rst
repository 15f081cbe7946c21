..
   ============================================================================
   design_review.rst  Review of the plan and the runs that cover it
   ============================================================================

Design review
=============

1. Scope
--------

The architecture plan was reviewed before any circuit was designed, by
reviewers who had only the specification and the plan. A second reading of
the plan and the specification added cases S1 and S2. Each finding below was
worked as a concrete failing case, and each has a fix in the sources and a
bench, row or test that covers it. Figures name the run that made them and
say whether they come from the schematic, an extracted layout or the model.

2. Findings
-----------

The table lists each finding with its failing case, severity, fix and
coverage. Status gives the latest figure.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 20 17

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - At ss_cold 0.58 V of headroom leaves the PMOS pair near threshold, so
       a residue of 80 to 120 LSB at decisions 1 to 3 may not resolve in the
       half period, is taken as 0 and gives an error beyond the 73 LSB
       tolerance (+90 LSB converts to 584 instead of 602).
     - Serious
     - One tail PMOS switched between vdda and vbp, a long-channel pair with
       its n-well on the tail node, and a 3 ns budget for 50 mV at 0.50, 0.28
       and 0.17 V common mode.
     - Rows resolve_time, resolve_sign and resolve_lsb at every corner
       (resolve bench, through the real cmp_clk path). Row
       boundary_linearity at every corner (+90.5 LSB among its inputs).
     - Schematic, sign-off run of 24 December 2026: resolve_time 2.89 ns at
       ss_cold and resolve_sign 0 at every corner, boundary_linearity 0.404 LSB
       at worst. resolve_lsb misses at ss_cold with 2.37 ns after three
       attempts and is open.
   * - R2
     - The first decisions fell 38 to 96 ns after en while the bias may take
       100 ns, so every decision of the first conversion was taken as 0. A
       start-up bench from a discharged state passes with a dead start-up
       circuit.
     - Serious
     - The first conversion tracks for 10 cycles, so decision 1 falls after
       104 ns. The startup bench starts from the sleep state and from a
       discharged state and measures the bias current itself.
     - Row startup at every corner. Rows wake_time and wake_error at every
       corner, en at two clock phases and the outermost inputs. Logic test
       schedule (first decision at least 104 ns after en).
     - Schematic, same run: startup 29.6 ns from the worse state, wake_time
       222.3 ns at worst, wake_error 0 LSB at tt and ss_cold and 1 LSB at
       ff_hot. Logic test schedule passes, first decision 106 ns after en.
   * - R3
     - At ff_hot the plate near ground faces 0.88 V across its off switch for
       about 70 ns, which uncancelled moves the held differential by 0.5 to
       3 LSB. A model with weights, noise and settling alone misses it.
     - Serious
     - An always-off dummy switch from each top plate to the opposite input.
       The model takes its weights and gain from a run of sampler, DAC and
       comparator together, and a hold-droop term.
     - Row hold_droop at ff_hot (hold bench at plus and minus 771.8 mV).
       Rows sndr and agreement at every corner, from the model bench's run of
       sirca_core whole with the extracted array and its comparator clocked,
       and its hold run.
     - Schematic, same run: hold_droop 0.236 LSB at ff_hot. The bench keeps the
       lower plate at its input, which is harsher than a conversion. Model,
       same run: sndr 59.15 dB at worst, agreement 1 LSB at tt and ss_cold and
       2 LSB at ff_hot, open (Design failures, 6.2). Agreement is met at
       every corner since the kick terms (K2).
   * - R4
     - bias_en followed en directly, so en falling in c11 killed the tail
       while the sequencer ran on and could assert valid. A short glitch
       restarted the bias under a running conversion.
     - Moderate
     - en low clears the synchroniser and the sequencer at once, and only its
       release is synchronised. bias_en follows en. A conversion cut short
       never asserts valid.
     - Logic test enable (en falling in each of c0 to c14, low glitches of
       1, 3 and 10 ns at several phases).
     - Logic test enable passes, 124 enable cases.
   * - R5
     - Decisions 6C to 9 tolerate 1 LSB, but 5% settling, 0.1 LSB of offset
       drift and 3 sigma of 0.25 LSB rms noise sum to 1.25 LSB.
     - Moderate
     - Settling budgeted at 2.5% of the step and comparator noise at
       0.34 mV rms at every corner.
     - Row settling at every corner. Row comparator_noise at every corner
       (an estimate from .noise). The model bench's count of decisions beyond
       their tier, with noise at every decision.
     - Schematic, same run: settling 1.20 % at worst, comparator_noise 321 uV
       at ff_hot as an estimate from .noise. Model, same run: no decision
       beyond its tier at any corner.
   * - R6
     - Planted faults rerun their rows at every corner after the main
       checks, and a fault aimed at a whole-macro bench pushes CI past
       30 minutes.
     - Moderate
     - Circuit faults aim at short benches (startup, settling, model). CI
       times each phase.
     - The phase times that .ci/run prints.
     - Met. In the CI runs of 24 December 2026 the planted faults took
       501 s on eight cores and 610 s on two, most of it the settling runs
       of driver_undersized, which slow down with the fault to 427 s at tt
       and ss_cold. CI took 28 and 76 minutes (datasheet, section 10.2).
   * - S1
     - The eight DC inputs leave residues of 61 to 67 LSB or of 191 LSB and
       more at decisions 1 to 3, so a comparator that resolves 193.5 LSB but
       not 100.5 LSB at 0.5 V goes unseen, although +100.5 LSB would then
       convert to 584 instead of 612.
     - Serious
     - Inputs of plus and minus 80.5, 90.5, 336.5 and 464.5 LSB, whose early
       residues sit at 80 to 130 LSB, and comparator rows at every corner
       with both signs.
     - Row boundary_linearity at every corner. Rows resolve_time and
       resolve_sign at every corner.
     - Schematic, same run: boundary_linearity 0.404 LSB, resolve_time and
       resolve_sign met at every corner.
   * - S2
     - A microcontroller drops en and stops clk together in c6. The
       synchroniser never sees en fall, so the bias stays on through the
       whole sleep (about 12 uA against 2 uA), and on return the old
       conversion resumes on leaked plates and gives a wrong first code.
     - Moderate
     - en low clears the synchroniser and sequencer asynchronously, so
       bias_en follows en with or without a clock, and every wakeup starts a
       fresh conversion with ten tracking cycles.
     - Logic test enable (clock stopped with en). Sleep bench and wakeup
       bench each have a case with the clock stopped together with en.
     - Logic test enable passes the stopped clock. Schematic, same run: sleep
       0.179 uA at ff_hot over both cases, and the stopped case wakes within 1
       LSB of its settled code at every corner (1 LSB at ff_hot).

3. Corner and layout review
---------------------------

The first cut was read netlist by netlist, its waveforms were looked at, and
its corners, mismatch and run time were checked against the specification.
The drawn array and the project's own rule script added cases C3 to C6, and
the model and the logic flow added C7 and C8.
The table lists each case with its failing case, fix and coverage in the same
form as section 2.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 20 17

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - C1
     - The offset row judges its 30 mismatch samples at tt, where the sigma
       was 4.43 mV, while the same bench gave 5.30 mV at ff_hot, where the
       input pair is in triode as the latch PMOS part and their mismatch
       reaches the input with a gain of only 1.7.
     - Serious
     - Input pair 24 um, latch PMOS 2.5 um by 0.15 um (Design failures,
       3.6). A successive-approximation offset bench in one transient, four
       times cheaper, agrees with the bisecting bench within 0.03 mV on the
       same seeds.
     - Project row offset_corners, 30 samples at ss_cold and ff_hot, beside
       the locked row offset at tt.
     - Met. 3.18 mV at ss_cold and 4.00 mV at ff_hot, 3.29 mV at tt (sign-off
       run of 24 December 2026, schematic).
   * - C2
     - The whole-macro decks took 10 to 11 minutes a corner at reltol 1e-4
       against the 3 minutes budgeted, and the fixture's reltol 1e-3, which
       halved that, moved the end codes by one LSB at ss_cold and ff_hot.
     - Moderate
     - reltol 1e-4 with xtrtol 70, no kit buffers on the code outputs, and a
       mid-rail guess for the floating plates at the operating point
       (Design failures, 2.3 and 2.4).
     - The conversion and boundary codes of each corner against a run at
       reltol 1e-4 with the truncation tolerance that XSPICE sets.
     - Partly met. With the extracted array the eight codes equal the
       reference run at tt and ss_cold, and one code of eight at ff_hot
       differs by 1 LSB, 712 against 713 at +330.8 mV (conversion deck of
       the sign-off run of 24 December 2026 run again without xtrtol).
   * - C3
     - Figures within 10% of their limits: hold_droop 0.236 LSB at ff_hot,
       wake_error at exactly 1 LSB at ff_hot, resolve_time 2.89 ns at
       ss_cold and tracking 0.099 LSB at ss, 85 C, 1.08 V.
     - Moderate
     - Each cause is written in the datasheet, section 7. The wakeup bench
       now prints the first code's input error in LSB beside the code
       difference.
     - Rows hold_droop, wake_error, resolve_time and track_error, figure
       wakeup.first_input_error_lsb, and the crossings table.
     - Met, causes in the datasheet. hold_droop 0.236 LSB, wake_error
       0 LSB with a first input error of 0.447 LSB at ff_hot, resolve_time
       2.87 ns at ss_cold (sign-off run of 24 December 2026), tracking
       0.0986 LSB at ss_hot_low (crossings of the same day).
   * - C4
     - The first drawn array coupled neighbouring bottom-plate groups by up
       to 52 fF, which raised the unsettled share to 3.57% at ss_cold.
     - Moderate
     - Metal4 tracks spread over the slots under each row and Metal3 buses
       0.7 um apart (Design failures, 5.3).
     - Row settling on the extracted array at every corner, and the crossing
       ss_hot_low.
     - Met. 3.02% at ss_cold (sign-off run of 24 December 2026, extracted
       array), 3.45% at ss_hot_low (crossings of the same day).
   * - C5
     - The weight of each group was never measured, so a slip that joins
       groups, or wiring that couples one group to a top plate, shows up
       only as a few LSB in the whole-macro rows.
     - Moderate
     - A DAC weight bench of the extracted array with its drivers and
       reference network, with mismatch.
     - Project rows weights and weights_mismatch in signoff/sirca_cdac.toml,
       the whole-macro row linearity_mismatch, and the planted faults
       cdac_bottom_short and driver_undersized.
     - Met. weights 0.0234 and weights_mismatch 0.0583 of the tier
       tolerance (array sign-off run of 24 December 2026, extracted array),
       linearity_mismatch 0.607 LSB, both faults caught.
   * - C6
     - The kit's DRC deck lets two wide lines that face each other shield
       each other, so two Metal5 plates 0.22 um apart pass where the kit's
       rule asks 0.24 um, and its LU.b passes an N+ strip of which one end
       lies 30 um from a tie.
     - Moderate
     - The project's rule script measures the space beside every wide line
       without shielding and the distance of every point of an N+ area.
     - Project rows rules_substrate_tie and rules_wide_space, and the tests
       of the rule script.
     - Met. 0.26 um of wide-line margin, no N+ area in the array (sign-off run
       of 24 December 2026, drawn array), rule tests 36 of 36 passed.
   * - C7
     - The model's first block run read the plates after each strobe, when
       the input pair's evaluation kick of a large residue is on them, and
       gave group 11 a weight 1.9 LSB heavy and an SNDR of 48.1 dB at ff_hot.
       The eight DC inputs on transistors showed no such step.
     - Serious
     - Plates read 150 ps before each strobe (Design failures, 6.1). The
       agreement bench converts the eight inputs on transistors and in the
       model with parameters of its own block runs.
     - Rows sndr at every corner, agreement at every corner, the stretch
       rows sndr_stretch and dnl_stretch, and the planted fault
       drivers_crossed, which crosses the controls of groups 8 and 7.
     - sndr met, 59.15 dB at worst. agreement 1 LSB at tt and ss_cold and
       2 LSB at ff_hot, open, where the transistor comparator decides
       against inputs of up to 1.3 mV near ground (Design failures, 6.2).
       Model on block runs with the extracted array, sign-off run of 24
       December 2026. Met at every corner since K2.
   * - C8
     - The routed control logic missed setup by 0.027 ns at the slow
       corner, where the comparator's answer, due 3 ns after the strobe,
       passed six gates to the DAC control registers.
     - Moderate
     - A registered one-hot group and last step, so that only the decision
       arrives late at the registers (Design failures, 4.3).
     - Rows flow_setup, flow_hold and flow_route, the logic bench and the
       logic tests, and the planted fault decode_clip_full_scale on the
       logic bench.
     - Met. 0.168 ns of setup slack at the slow corner, 0.080 ns of hold
       slack at the fast corner, no violations (routed logic, sign-off run
       of 24 December 2026).

4. Review of the second landing
-------------------------------

The second landing was read netlist by netlist, and the whole macro was run
at inputs that no bench uses, with the plates saved around every strobe
(review runs of 24 December 2026, extracted array). Eight such inputs at
each corner converted within 0.45 LSB of their fitted line. The review of
the plan's layout and decision-instant sections added L1, L2 and L5. The
table lists each case in the same form as section 2.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 20 17

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - K1
     - At +330.7 mV the plate difference moved by 0.3 to 1.4 mV within 1 ns
       of each of the last six strobes, with the opposite sign at -330.7 mV.
       A move that follows the first decision would step the transfer by
       twice as much at mid-scale.
     - Serious
     - The move was measured before it was acted on (Design failures,
       7.1). It follows the units down on P less those down on N, since
       the drivers held plates at vref more loosely than plates at ground,
       and not the first decision. The driver PMOS are now four times the
       NMOS width.
     - Project row kick at every corner, the first-decision term of the
       model bench's kick block run, which replays plus and minus 0.6 LSB
       and 193.5 LSB. The bench also prints the imbalance term.
     - Met. kick 0.013, 0.009 and 0.023 LSB at tt, ss_cold and
       ff_hot, imbalance term -0.80, -0.32 and +0.54 uV a unit (model bench
       with the extracted array and comparator, CI run of 25 December 2026).
       Before the driver change the imbalance term was -4.3 uV a unit at tt.
   * - K2
     - The model's comparator acted on the plates 150 ps before the strobe
       and had no term for their move after it, so agreement missed by
       1 LSB at ff_hot. The agreement deck's codes moved by 1 LSB with its
       time-step control.
     - Serious
     - The model takes the plate share, imbalance and first-decision terms
       of the kick block run and applies them at every decision after the
       first. The agreement deck runs at XSPICE's own truncation tolerance.
     - Row agreement at every corner. Model test kick (a quarter LSB with
       the first decision's sign gives DNL of -0.25 LSB at codes 511 and
       512, and 2 LSB per 512 units moves codes at 292.5 LSB by 1.14 LSB).
     - Met. 1 LSB at every corner (model against the extracted array
       and comparator, CI run of 25 December 2026).
   * - K3
     - The drawn array had no substrate contact, so its extraction held a
       node untied_substrate with 302 fF to its nets.
     - Moderate
     - A ring of substrate contacts on vssa around the array (Design
       failures, 5.4). The sign-off's netlist had tied that node to ground
       through 1 mohm, so the benches never saw it float.
     - The substrate check of CI, which fails on any extraction of a drawn
       block with a substrate node that is not a port, and its tests.
     - Met. No floating substrate node in the extraction of the array
       or the comparator (substrate check of the CI run of 25 December 2026).
   * - K4
     - A whole-macro deck with all eight inputs at +330.8 mV, or with inputs
       within 2.5 LSB of zero, stopped at tt without an operating point, and
       no deck at any corner reached its operating point without gmin
       stepping.
     - Serious
     - Every source of the fixture starts at 0 V and ramps up over 2 ns, so
       the operating point is the unpowered macro (Design failures, 2.6).
     - Project row operating_point at every corner, on 23 inputs from
       -0.875 to +0.875 V, and its tests. The row starts every source at
       0 V and stops at 3 ns, so it is a power-up regression of the
       fixture. It does not reach the operating point of the macro asleep
       with floating plates, which the fixture no longer needs.
     - Met. No input without a direct operating point at any corner
       (extracted array and comparator, CI run of 25 December 2026), against 23 of 23 before.
   * - K5
     - The eight inputs convert at 1.032 to 1.039 codes per LSB of input,
       so the usable input is about plus and minus 0.845 V rather than
       0.875 V, and the datasheet did not say so.
     - Moderate
     - The conversion and boundary benches print the gain error and the
       inputs at which the fitted line leaves codes 0 and 1023. The
       datasheet gives both at each corner and names the top-plate
       parasitic as their cause.
     - Figures gain_error_pct, input_low_v and input_high_v of the
       conversion bench at every corner, and their measurement tests.
     - Written in the datasheet, section 6.1. Gain error 4.34, 3.94 and
       4.93 % at tt, ss_cold and ff_hot, input range plus and minus 0.838,
       0.842 and 0.834 V (CI run of 25 December 2026, extracted array and comparator).
   * - L1
     - resolve_time had 0.13 ns of margin at ss_cold while the integrating
       and latch nodes carry about 100 fF each, so a few fF of layout
       parasitic use the margin.
     - Serious
     - Sensitivities measured on the schematic at ss_cold (0.006 ns/fF on
       the tail, 0.022 on an integrating node, 0.024 on a latch node) set a
       budget of 37, 5.5 and 5 fF. The halves are drawn mirrored so that
       each P capacitance matches its N twin within 0.31 fF. The drawn cell
       exceeds the budget on the integrating and latch nodes, and the speed
       came from the circuit: faster gates after the sense inverters, a
       faster tail-gate switch, a 32 um pair (Design failures, 3.7). More
       tail current did not help.
     - Row resolve_time of the comparator's own sign-off on its
       extraction at every corner.
     - Met at the corners. resolve_time 1.709, 2.934 and 1.251 ns
       in the comparator's sign-off and 2.936 ns at ss_cold in the macro's
       (CI run of 25 December 2026, extracted comparator). The crossing ss_bcs gives
       3.006 ns and stands in signoff/pending.
   * - L2
     - With the comparator's layout key the offset rows simulate the
       extraction, whose renamed devices draw new samples, so the 4.0 mV at
       ff_hot could read above 5 mV from the redraw alone.
     - Serious
     - Latch PMOS of 5 um by 0.2 um, which lower the latch's share of the
       offset at ss_cold and ff_hot on the extraction. The schematic
       figures from before the drawing stay beside the new ones in the
       README and the datasheet.
     - Rows offset and offset_corners on the extracted comparator.
     - Met. offset 3.88 mV at tt, offset_corners 4.22 mV at ss_cold
       and 4.32 mV at ff_hot on the extracted comparator (CI run of 25 December 2026),
       against 3.29, 3.18 and 4.00 mV on the schematic before the drawing.
   * - L5
     - The kick was budgeted as offset drift in the last tier, while a move
       that follows the first decision steps the transfer by 2m at
       mid-scale.
     - Serious
     - 2m within 0.3 LSB at every corner, so m within 0.15 LSB, measured in
       the core block run by replays either side of the first decision's
       threshold. The model carries what remains (K2).
     - Project row kick at every corner.
     - Met. kick 0.013, 0.009 and 0.023 LSB at tt, ss_cold and
       ff_hot, imbalance term -0.80, -0.32 and +0.54 uV a unit (model bench
       with the extracted array and comparator, CI run of 25 December 2026).
       Before the driver change the imbalance term was -4.3 uV a unit at tt.

5. Review of the third landing
------------------------------

The third landing was read netlist by netlist and script by script, the
comparator's layout was drawn as a picture from its GDS, and the whole macro
was converted at inputs that no bench uses (review runs of 25 December
2026). The table lists each case in the same form as section 2.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 20 17

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - V1
     - The kit's extraction rules carry no n-well to substrate capacitance,
       so the comparator lost its 32 fF tail-well estimate when it was
       drawn. With 32 fF on the tail, resolve_time read 3.114 ns at ss_cold
       against 2.934 ns without.
     - Serious
     - Each drawn well's capacitance from its area and perimeter and the
       kit's n-well to substrate junction dsub_2kv_mod, added to the
       extraction by the bench wells. The tail is 0.4 um long instead of
       0.5 um, which charges the tail and its wells sooner (Design
       failures, 3.8). A 'tool:' row in signoff/pending while the bench
       stands in.
     - Rows resolve_wells and resolve_wells_sign of the comparator's own
       sign-off at every corner, the well script's tests, and a run at the
       crossing ss_bcs.
     - Met. resolve_wells 1.569, 2.736 and 1.139 ns at tt, ss_cold and
       ff_hot (comparator's sign-off of the CI run held to two cores of 25
       December 2026 at c23c6a2, extracted comparator with its wells), and
       2.796 ns at ss_bcs (signoff sim of the same day), with the 0.4 um
       tail. That tail had stopped the whole-macro deck at ss_cold on a time
       reversal in the Icarus shim, and runs every deck through on the
       decks' present control (Design failures, 2.8 and 2.9). The 'tool:'
       row comparator:wells stands while the bench stands in. The shorter
       tail raises the noise estimate at the crossing ff_wcs past 340 uV,
       which stands in signoff/pending (Design failures, 3.11).
   * - V2
     - No skew corner where a ratio of P to N sets a figure. The kick block
       run stopped on a time step too small at node vref at fs, 85 C,
       1.32 V.
     - Serious
     - The replays of the block runs limit their step to 100 ps, where at
       200 ps the steps grew while a latch regenerated until Newton failed
       (Design failures, 6.5).
     - Four skew crossings in make crossings, each with the kick block run,
       the resolve bench and one conversion of the eight inputs, recorded
       in Crossings.
     - Run. Every row is met at the four skew crossings but resolve_lsb at
       sf_cold and fs_cold (2.115 and 2.141 ns), which is open. Imbalance
       term -1.77 to +0.98 uV a unit, kick at most 0.0202 LSB, SNDR 59.59 to
       60.79 dB (make crossings of 25 December 2026 on the cell as it
       stands, with the 0.4 um tail and the decks' present control).
   * - V3
     - The agreement deck ran at XSPICE's own time-step control and the
       conversion deck at xtrtol 70, and one code moved by 1 LSB between
       them, so nothing showed which change had closed agreement.
     - Serious
     - One control in the fixture that every whole-macro deck includes,
       which a test holds every deck to. It was trtol 1 and a 50 ps step
       limit, and is now xtrtol 32 and 50 ps, which pays for the time
       (Design failures, 2.7 and 2.9). The agreement bench was run with the
       model's kick terms zeroed as well.
     - The test step-decks of the benches' tests, make converged outside
       CI, and the rows transfer, linearity and agreement at every corner.
     - Met. The eight codes at tt, ss_cold and ff_hot are the same at
       trtol 1, at xtrtol 32 and with xtrtol 32 halved to xtrtol 16 and
       25 ps (signoff sim of the conversion bench, 25 December 2026,
       extracted array and comparator). Agreement is 1, 0 and 1 LSB at tt,
       ss_cold and ff_hot (CI run held to two cores at c23c6a2), and was
       1 LSB at every corner with the kick terms on and off, so the deck and
       the drivers, not the kick terms, closed it. The new control takes a
       quarter to a third of the time of trtol 1 a deck.
   * - V4
     - The latch sizes were chosen on seeds that are among the sign-off's
       30, whose sigma carries about 13% of sampling spread.
     - Serious
     - 200 samples at each corner outside CI on a seed that no design step
       used, with the sigma's 95% interval, and a Pelgrom budget of the
       offset by device group.
     - Recorded runs in the datasheet, section 7.5. A sigma above 5 mV is
       a row of signoff/pending under a project key.
     - Met. 3.54, 3.69 and 4.01 mV at tt, ss_cold and ff_hot on 200 fresh
       samples, upper 95% bounds 3.92, 4.09 and 4.45 mV (extracted
       comparator, runs of 25 December 2026). Budget 4.27 and 4.76 mV at tt
       and ff_hot, the latch PMOS the largest term.
   * - V5
     - The latch PMOS, the largest offset term, stood as two plain
       four-finger blocks 2.5 um apart, and the crossovers at the axis put
       one net on Metal4 and its twin on Metal2.
     - Moderate
     - The latch PMOS were drawn as two blocks of two fingers each, PN PN
       between dummy fingers, with same-layer crossovers and shielded
       tracks (Design failures, 3.9). On the sign-off's seeds, which the
       redraw draws anew, the offset missed 5 mV at every corner, so the
       cell keeps its plain blocks until the latch's size gives the offset
       margin.
     - Rows offset and offset_corners on the extracted comparator, and its
       LVS and planted fault.
     - Open. The redraw is recorded and listed in signoff/pending. The cell
       keeps the plain blocks, whose sign-off offset is 3.76, 3.93 and
       4.18 mV (30 seeds, CI run held to two cores of 25 December 2026 at
       c23c6a2, extracted comparator).
   * - V6
     - The project's rule script and substrate check stand in for two rules
       that the kit's DRC deck passes wrongly and for a floating substrate
       that signoff's extraction ties to ground through 1 mohm, with no
       'tool:' row for any of them, and the missed stretch row sndr_stretch
       was not listed.
     - Serious
     - A 'tool:' row in signoff/pending for the wide-line spacing, LU.b,
       the floating substrate and the wells, and a project row for
       sndr_stretch with its best figure. The rule script now fails when no
       cell holds N+ area or a wide line, and the measurement tests fail
       make test when a case fails.
     - signoff/pending, which CI prints, the rule tests (40 cases) and the
       measurement tests.
     - Listed. Four 'tool:' rows stand in signoff/pending, which CI prints.
       sndr_stretch now reads 59.46 dB at ff_hot and is met, so its row
       left the list. Rule tests 40 of 40 and well tests 19 of 19 passed
       (CI run held to two cores of 25 December 2026 at c23c6a2).
   * - V7
     - With two block configurations, .ci/run gave the macro's sign-off one
       worker on a two-core machine, so its 119 thread-minutes of rows
       would run past the 120 minutes at which a run is cut off.
     - Serious
     - Where the macro would keep fewer than half the cores, it keeps every
       core and the block configurations follow it one after another. The
       decks' control, the bench's buffers, the offset step and the
       mid-scale bench bring the macro's rows from 344 to 131
       thread-minutes (Design failures, 2.9).
     - The phase times of a CI run held to two cores, in the datasheet,
       section 10.2.
     - Run. Held to two cores at c23c6a2, .ci/run took 90 minutes, the
       macro's sign-off 80 of them. The array's configuration stopped on
       files that a run stopped by hand had left in the same path, and
       takes 599 s on one core (CI run on eight cores at edb003e), so a
       clean run on two cores takes about 97 minutes against the 100 aimed
       at.
   * - V8
     - Code 511 was only 0.375 to 0.5 LSB wide at every corner, since the
       256-unit group stepped about 0.22 unit steps less than the 128, 64
       and 64-unit groups together. The weights row judges each group
       against its tier's tolerance of 73 LSB and could not see it.
     - Serious
     - The three outer rows of the array each side widen their Metal5
       plates into the gaps under their own TopMetal1 strip, which gives back
       the fringe capacitance that the dummy ring's strip took (Design
       failures, 5.5). The model takes each group's weight from replays
       near the transition it sets (6.4).
     - Row weights_units of the array's own sign-off at every corner
       (each group against its multiple of the mean unit step, within 0.05
       unit step), and row midscale_dnl of the macro at every corner (the
       edges into codes 511, 512 and 513 by bisection to 1/16 LSB on
       transistors, within 0.3 LSB).
     - Met. weights_units 0.0348, 0.0378 and 0.0357 unit steps at tt,
       ss_cold and ff_hot (array's sign-off of the CI run on eight cores of
       25 December 2026 at edb003e, extracted array), 0.143, 0.124 and
       0.160 before. midscale_dnl 0.0233, 0.0911 and 0.1484 LSB at tt,
       ss_cold and ff_hot (macro's sign-off of the CI run held to two cores
       at c23c6a2, extracted array and comparator, 0.4 um tail), 0.478 at
       tt and 0.607 at ff_hot before the change.

6. Review of the core plan
--------------------------

The plan's section on drawing the core whole was reviewed with the
specification and the whole plan (25 December 2026). Its findings are folded
into the plan and stand open until the core is drawn. The table lists each
case in the same form as section 2.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 20 17

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - A1
     - Once the core's flat extraction is simulated, a patch to the
       drivers' schematic alone changes nothing simulated, so settling and
       sndr keep passing under the driver faults.
     - Serious
     - The driver faults patch the drivers' layout script and schematic
       together, and each still fails its row with the core extracted.
     - The faults driver_undersized and drivers_crossed of the macro's
       configuration, once the drivers and the core are drawn.
     - Open. The drivers are a schematic, so both faults still reach the
       simulation and are caught.
   * - A2
     - No extraction carries the wells, and the sampler's boost wells of
       about 10 fF each cost about 5 mV of boost at the top input, where
       about 1 mV uses up tracking at ss, 85 C, 1.08 V.
     - Serious
     - Wells budgeted from their drawn geometry, and the rows they load also
       run with that capacitance added.
     - The comparator's wells bench (V1) now, and track_error with the
       sampler's wells once the sampler is drawn.
     - Open for the sampler, which is still a schematic.
   * - A3
     - The track bench loads the sampler with a lumped 2.41 pF while the
       drawn side is 2.45 pF plus its wiring, which takes 0.0986 LSB to
       about 0.12 LSB at ss, 85 C, 1.08 V.
     - Serious
     - The track bench loads the sampler with the drawn plates, and the
       top-plate wiring is budgeted at 20 fF a side.
     - Row track_error once the core is drawn.
     - Open.
   * - A4
     - dp and dn move in opposite directions, so mirror-matched coupling
       (dp to topp equal to dn to topn) steps the plate difference by
       0.13 LSB at 0.2 fF and is not redeemed after decision 9C.
     - Serious
     - Each moving line's coupling to topp within 0.05 fF of its coupling
       to topn.
     - A wiring row of the core's configuration, read from its extraction.
     - Open.
   * - A5
     - Printed wiring budgets gate nothing, and a capacitance-only
       extraction holds no bus or vref resistance.
     - Moderate
     - The capacitance budgets become rows of the core's configuration,
       and the layout script computes the resistances from drawn widths and
       lengths for the datasheet.
     - The core's configuration and the datasheet's resistance table.
     - Open.
