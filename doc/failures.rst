..
   ============================================================================
   failures.rst  Design failures met, with cause and fix
   ============================================================================

Design failures
===============

Each failure below was met in simulation while the first cut of the macro was
built. The note gives what was seen, its cause and the fix that stands in the
sources.

1. Sampler
----------

1.1 Boost capacitor drained after each track
   For about 40 ns after track end the boost capacitor discharged, taking
   45 to 60 uW at ss_cold. The base node was pulled down before the switch
   gate fell, so the transfer PMOS fought the gate pull-down. Base is now
   pulled down two gates later, the pull-down is a 6 um stack, and a 0.3 um
   NMOS lifts the transfer gate in hold. Sampler power is now 2 to 4 uW.

1.2 Slow turn-on
   The tracking error was 0.22 LSB at ss_cold, because the transfer PMOS was
   enabled two gates after sample. Its gate is now pulled low directly from
   sample, and the boost capacitor grew from 1 pF to 2 pF.

1.3 Gate pull-down overstressed in track
   The upper device of the gate pull-down saw 1.52 V between gate and its
   middle node for the whole track phase. A 0.5 um PMOS now holds the middle
   node at vdda in track, so the device sees only the input.

1.4 Base undershoot at turn-on
   The base node undershot to -0.25 V. The base pull-down grew from 1 um to
   4 um, and the undershoot is now about -0.12 V.

2. Whole macro
--------------

2.1 No operating point in sleep
   The whole-macro decks stopped with "Transient op failed" and NaN on vref.
   In sleep the top plates float, held only by reverse junctions and MOS
   gates, so the DC matrix is singular. The fixture sets rshunt to 1 Tohm,
   whose 1 pA is far below one LSB over a conversion.

2.2 Control scripts read as netlists
   The shared code readers, called with ngspice's source command, failed with
   "not enough parameters in line". ngspice reads a sourced file as a circuit
   unless its first line is ``*ng_script``, which each reader now has.

2.3 Codes moved with reltol 1e-3
   The fixture ran the whole-macro decks at reltol 1e-3, which gave the
   eight conversion codes of reltol 1e-4 at tt. At ss_cold and ff_hot the
   same deck gave codes one LSB off at both ends of the range (45 and 978
   against 46 and 977 at ss_cold, 44 and 979 against 43 and 980 at ff_hot),
   which is a gain error of the simulation, not of the circuit. The looser
   Newton tolerance lets charge errors build up on the floating top plates
   over the thirteen decisions. The decks now run at reltol 1e-4.

2.4 Whole-macro decks too slow
   A conversion deck took 10 to 11 minutes of one thread at reltol 1e-4,
   against the 3 minutes a corner that the plan budgets. Device evaluation
   took 85% of the time, in steps of about 30 ps. ngspice drops the
   truncation tolerance from 7 to 1 whenever a deck holds XSPICE devices, so
   the time steps were seven times tighter than its default. The decks now
   set xtrtol to 70, which at reltol 1e-4 gives the default time-step
   control and keeps the tighter Newton tolerance. The twelve kit buffers on
   the code outputs, which only the deck reads, are gone. The table compares
   the conversion and boundary decks before and after, each run on one
   thread beside other work on the machine (runs of 24 December 2026,
   schematic array).

   =======  ===========  ===========  ===========  ===========  ==========
   Corner   Conversion   Conversion   Boundary     Boundary     Codes
            before       after        before       after
   =======  ===========  ===========  ===========  ===========  ==========
   tt       646 s        278 s        632 s        284 s        the same
   ss_cold  675 s        221 s        789 s        213 s        the same
   ff_hot   605 s        199 s        702 s        199 s        the same
   =======  ===========  ===========  ===========  ===========  ==========

   A step limit of 100 ps instead of 50 ps saved another 15%, but moved one
   boundary code at tt and at ss_cold and stopped the wakeup deck at ff_hot
   with a time step too small, so the decks keep 50 ps. With reltol 1e-3 and
   500 ps one conversion code moved at tt.

2.5 One code moved at ff_hot with the extracted array
   The conversion decks of the sign-off run of 24 December 2026, run again
   at XSPICE's own truncation tolerance with the extracted array, gave the
   same eight codes at tt and ss_cold. At ff_hot the code at +330.8 mV was
   713 against 712 with xtrtol 70. A move of one LSB between two time-step
   controls means that the last residue there is small, so the two runs end
   on either side of a transition. The decks keep xtrtol 70, since the
   tighter control takes about 1.5 times as long (644, 521 and 546 s against
   393, 374 and 347 s) and the move is smaller than the linearity margin.
   The agreement bench, which judges the model by single codes, runs its
   transistor deck at XSPICE's own tolerance since 25 December 2026, which
   takes 400 to 425 s a corner (`signoff sim`, one thread).

2.6 No operating point for some inputs at tt
   A whole-macro deck with all eight inputs at +330.8 mV stopped at tt with
   "Transient op failed, timestep too small", and so did decks whose inputs
   all lay within 2.5 LSB of zero. The project's row operating_point runs
   the fixture once for each of 23 inputs from -0.875 to +0.875 V, from its
   operating point to 3 ns, and counts the inputs whose operating point
   ngspice did not reach directly. The table gives its outcomes on the
   fixture as it stood and with the fix (`signoff sim signoff/sirca.toml
   operating_point`, 25 December 2026, extracted array). The time is that of
   one thread a corner, with two runs on the machine at once.

   =======  ======  =============  =======  ======  ======  ======  ======
   Corner   Before                                  After
   -------  --------------------------------------  ----------------------
   \        Direct  Gmin stepping  Stopped  Time    Direct  Failed  Time
   =======  ======  =============  =======  ======  ======  ======  ======
   tt       0       16             7        104 s   23      0       29 s
   ss_cold  0       23             0        30 s    23      0       27 s
   ff_hot   0       23             0        30 s    23      0       28 s
   =======  ======  =============  =======  ======  ======  ======  ======

   The seven inputs stopped at tt were +437.5 mV, plus and minus 330.8 mV,
   and +0.85, -2.56, +2.0 and +3.0 mV. On each, gmin stepping, source
   stepping and the transient fallback failed in turn and left NaN on every
   node. No run of the old fixture reached its operating point directly.

   The fixture started in sleep, where the top plates float. Their only DC
   paths are the subthreshold currents of the off switch and its dummy and
   the junction and gate leakage, tens to hundreds of picoamperes. A source
   on the positive plate at tt and +330.8 mV drew 274 pA at 0 V, 32 pA at
   50 mV and -33 pA at 100 mV, and between -80 and -410 pA from 150 to
   700 mV, not monotonic at the tolerances of the run. Each plate's conductance is
   therefore 1 to 5 nS at its leakage balance (68 mV at tt, 0.3 mV at
   ss_cold, 0.11 to 0.19 V at ff_hot) and less above it, where the nodeset of
   0.5 V started Newton. The plates were the nodes that stopped it. Held at
   0.5 V by .ic, gmin stepping reached the point for all 32 inputs of a sweep
   at tt that had stopped 7. The comparator's output keepers sat at their
   metastable point in every solution at tt, dp and dn both at 0.643 V, and
   Newton from ngspice's all-zero start failed even with both held. Fixture
   nodesets on sample, cmp_clk, bias_en and rdy, which the logic in reset
   defines, made it converge directly at tt and ff_hot but not at ss_cold.
   The table lists these attempts, each on the same 32 inputs, 17 across the
   range and 15 near zero or at plus and minus 330.8 mV (scratch copies of
   the conversion deck of signoff sim with the kit's corner libraries, first
   nanosecond, extracted array, 25 December 2026).

   ===  ==============================================  =======  =======  =======
   No.  Change to the fixture                           tt       ss_cold  ff_hot
   ===  ==============================================  =======  =======  =======
   0    As it stood                                     7 / 25   0 / 32   0 / 32
   1    Plates held at 0.5 V by .ic                     0 / 32   0 / 32   0 / 32
   2    As 1, keepers held at dp low and dn high        0 / 32   0 / 32   0 / 32
   3    As 2, nodesets on sample, cmp_clk, bias_en,     0 / 0    0 / 32   0 / 0
        rdy
   4    Sources from 0 V, ramped over 2 ns              0 / 0    0 / 0    0 / 0
   ===  ==============================================  =======  =======  =======

   Each entry gives the inputs stopped, then those that needed gmin
   stepping.

   Every source of the fixture now starts at 0 V, and the supplies, the
   reference, both inputs and the clock enable ramp to their values over
   tpower, 2 ns, before reset ends at 5 ns. The operating point is the
   unpowered macro, every node at 0 V whatever the input or corner, and the
   transient then powers the macro up as a chip is powered. No element was
   added between blocks. The nodeset of 0.5 V on the plates is gone, and
   rshunt stays for the nodes that only capacitors hold. At 3 ns the plates
   sit at 0.73 to 0.82 V, coupled up with the bottom plates as vref rises,
   and both keepers hold 0 V. The first conversion tracks its input for ten
   cycles and its first strobe sets the keepers, so neither start reaches a
   code.

   The table compares the whole-macro decks before and after the fix
   (`signoff sim`, 25 December 2026, extracted array). No code and no judged
   figure moved. The first wakeup after the start of a deck, whose residue
   at the last decision came closer to the settled one, and the sleep
   current of the first idle window, by 0.3 nA, did. Run times stayed within
   6% of each other.

   ==========  ========  ==================================  ==================================
   Deck        Corner    Before                              After
   ==========  ========  ==================================  ==================================
   conversion  tt        44 178 311 445 578 712 845 979      the same
   conversion  ss_cold   45 179 312 445 578 711 844 978      the same
   conversion  ff_hot    42 176 310 444 579 712 847 981      the same
   boundary    tt        605 418 595 428 860 163 992 31      the same
   power       tt        95.613 uW                           95.613 uW
   sleep       ff_hot    0.1794 uA, idle 0.169 uA            0.1794 uA, idle 0.1687 uA
   wakeup      tt        222.14 ns, 0 LSB, input 0.208 LSB   222.14 ns, 0 LSB, input 0.177 LSB
   wakeup      ss_cold   222.26 ns, 0 LSB, input 0.195 LSB   222.26 ns, 0 LSB, input 0.121 LSB
   wakeup      ff_hot    222.11 ns, 0 LSB, input 0.447 LSB   222.11 ns, 0 LSB, input 0.447 LSB
   ==========  ========  ==================================  ==================================

2.7 Two time-step controls for one set of codes
   The conversion, boundary, power, wakeup, sleep and operating point decks
   ran at xtrtol 70, and the agreement bench took that line out of its copy
   of the conversion deck, so the published codes and the agreement came
   from two controls, and one code moved between them at ff_hot (2.5).
   Every whole-macro deck now takes one control from the fixture, trtol 1,
   the tolerance that XSPICE itself sets, and a step limit of 50 ps, and
   the agreement bench runs the conversion deck as it stands.
   blocks::step_control fails a deck that sets a control of its own, the
   agreement bench checks its deck with it before the run, and the tests
   of blocks.tcl check every deck that includes the fixture.

   The control is converged. scripts/converged.tcl (make converged) runs
   the conversion bench as it stands and again on a copy of the project
   whose fixture halves both, trtol 0.5 and 25 ps. The table gives the
   eight codes both ways and the time of one thread of each run (runs of
   25 December 2026, extracted array and comparator, other work on the
   machine). The codes as they stand come from the agreement bench's run of
   the same deck (6.2).

   =======  =================================  =================  ======  =======
   Corner   Codes as they stand                Halved             Time    Halved
   =======  =================================  =================  ======  =======
   tt       40 175 309 444 579 713 847 982     the same           409 s   522 s
   ss_cold  42 176 310 444 578 712 846 980     the same           421 s   519 s
   ff_hot   37 173 308 443 579 714 849 985     the same           394 s   521 s
   =======  =================================  =================  ======  =======

   The control costs time, since trtol 1 sets the step by the truncation
   error where xtrtol 70 left most steps at the 50 ps limit. The table
   gives the time of one thread and the time points of each deck timed at
   ss_cold before and after (`signoff sim`, 25 December 2026, extracted
   array and comparator, other work on the machine). The conversion deck
   was not run before the change on this machine.

   ==========  ======  =======  =============  =============
   Deck        Before  After    Points before  Points after
   ==========  ======  =======  =============  =============
   power       125 s   342 s    22230          51781
   sleep       109 s   202 s    27731          39994
   conversion          421 s                   63669
   ==========  ======  =======  =============  =============

   The boundary, wakeup and operating point decks were not timed. At 1.9
   to 2.7 times the time, the fourteen whole-macro runs of the sign-off
   (conversion and its three mismatch samples, boundary and wakeup at three
   corners, power at tt and sleep at ff_hot) would add about 40 to 60
   thread-minutes to the 119 of the rows, 7 to 10 minutes on the macro's
   six workers. No saving that pays for it was found yet. The halved check
   itself takes about 15 thread-minutes a corner and stays outside CI.

   In the sign-off of the CI run of 25 December 2026 at edd334b the cost
   came out larger. The mid-scale bench of 5.5, which ran 7 minutes a corner
   at xtrtol 70, took 27 to 30 minutes a corner on this control with eight
   threads busy, and the macro's rows spanned 344 thread-minutes against
   119 before (datasheet, section 10.1). The control stands, since it is
   the one shown converged, and the time is open.

2.8 Time reversal in the Icarus shim at ss_cold
   The CI run of 25 December 2026 at edd334b stopped the conversion deck at
   ss_cold, and the agreement bench's copy of it, with "time reversal
   (5.08897e-07->5.088853612e-07) in Icarus Shim VPI". ngspice rejected a
   time point after d_cosim had advanced the logic, and the shim cannot go
   back. The same deck ran through at every corner before the comparator's
   tail was shortened. On the conversion deck at ss_cold (``signoff sim``,
   25 December 2026), the 0.4 um tail stopped the same way with the array
   before or after its outer rows were widened within four minutes, while
   the 0.5 um tail, and a step limit of 40 ps or 25 ps with the 0.4 um
   tail, ran for six minutes and more without it. A step limit of 40 ps
   then stopped the same way at 633.9 ns. The comparator's tail is back at
   0.5 um and the fixture's step at 50 ps, the combination that ran through
   at every corner before, so resolve_wells missed at ss_cold again (3.8).

   On the control of 2.9 (xtrtol 32, 50 ps, the bench's input buffers
   gone) the 0.4 um tail ran every whole-macro deck at ss_cold through
   without a time reversal (``signoff sim`` of the conversion, agreement,
   boundary, wakeup and mid-scale benches, 25 December 2026, extracted array
   and comparator). The conversion gave the codes of the 0.5 um tail, the
   agreement 1 LSB, boundary_linearity 0.376 LSB, midscale_dnl 0.0911 LSB
   and wake_error 1 LSB, and the wells bench read 2.7357 ns at ss_cold. The
   cell takes the 0.4 um tail again. The shim's weakness stands, and a deck
   that stops on it fails its rows, which is never a pass.

2.9 Sign-off past the cut-off on two cores
   The run folders of the CI run at edd334b span 344 thread-minutes for the
   macro's rows, which two cores would take about three hours over, past the
   120 minutes at which a run is cut off. At trtol 1 and reltol 1e-4 the
   truncation control is seventy times tighter than ngspice's default, and
   a profile of the conversion deck at tt (perf, 25 December 2026) put 70%
   of the time in the PSP model's evaluation. Of the 323 transistors of a
   whole-macro deck, 132 were kit buffers of the bench around the core, 108
   of them the 27 that drive the blocks from the logic's bridge.

   Four changes to the whole-macro decks pay for most of it. The fixture sets
   xtrtol 32, which at reltol 1e-4 is still twice as tight as ngspice's
   default control at its default reltol. Each driven line runs from an
   inverting bridge through the kit inverter that is the output stage of its
   buffer, so the blocks see the same output stage and 54 transistors go.
   The bridges read clk, en and rst_n at the pins without the three input
   buffers, and the fixture gates the clock by a product instead of a kit AND
   gate, which removes 18 more. The comparator's outputs keep their kit
   buffers as their load. The table gives the eight codes of the conversion
   deck before, after, and with the control halved (xtrtol 16 and 25 ps), and
   the seconds of one thread of each run (`signoff sim`, 25 December 2026,
   extracted array and comparator, with other runs side by side, four before
   at tt and up to eleven after).

   =======  =================================  ========  ========  ======  =====  ======
   Corner   Codes before                       After     Halved    Before  After  Halved
   =======  =================================  ========  ========  ======  =====  ======
   tt       40 175 310 444 578 713 847 982     the same  the same  602 s   136 s  229 s
   ss_cold  42 176 310 444 578 712 846 980     the same  the same  516 s   131 s  225 s
   ff_hot   37 173 309 444 579 714 849 985     the same  the same  480 s   135 s  223 s
   =======  =================================  ========  ========  ======  =====  ======

   No code moved, so the control is converged in the sense of 2.7. On the
   way, xtrtol 16 and 8 with 50 ps and xtrtol 8 and 4 with 25 ps gave the
   same codes at all three corners. Over the first 350 ns at tt the Newton
   iterations fell from 70952 at trtol 1 to 38474 at xtrtol 16, and the
   inverters cut the time of an iteration by about a fifth.

   The benches around them take their share. The settling deck and the model's
   core and kick replays drive their control lines through the same kit
   inverters from the complement of each line. The settling row at tt read
   2.6283 % against 2.6616 % in 189 s against 288 s, and the agreement bench
   with the new block runs read 1, 0 and 1 LSB at tt, ss_cold and ff_hot as
   before. The offset deck's step limit went from 10 to 20 ps. On eight
   samples at ff_hot the sigma read 2.112 mV against 2.089 mV, no sample
   moved by more than 0.043 mV, the nominal offset at tt stayed 0.3433 mV,
   and a run took 13 s against 22 s. The mid-scale bench bisects from the
   ideal brackets one code wide instead of first converting six bracket
   ends, and converts an end only where no middle has judged it, so a corner
   takes four runs of 14 conversions against five of 20. It read the same
   DNL as before, 0.0233, 0.0388 and 0.1484 LSB at tt, ss_cold and ff_hot.
   Its first cut matched the bracket ends, which move to the inputs the runs
   sampled, against the middles as given, which differ in the seventh digit,
   so every end read as unjudged and each corner ran a fifth run. The bench
   now keeps the sampled inputs, and no corner needs the fifth run.

   .ci/run held to two cores at c23c6a2 then took 90 minutes, 80 of them in
   the macro's sign-off, whose rows span 131 thread-minutes against 344
   (datasheet, section 10).

3. Comparator
-------------

3.1 Each decision favoured the opposite of the one before
   With a constant input, the first comparator cut alternated its
   decisions for inputs up to 2 mV at 0.28 V common mode and up to 10 mV at
   0.015 V, and the whole macro missed linearity_tt with 3.8 to 5.5 LSB. The
   integrating and latch nodes returned to the same state after every reset,
   so the memory came from the NOR latch and the ready gate, which loaded the
   latch nodes directly with an input capacitance that depends on their held
   state. Each latch node now drives one small inverter and nothing else, and
   the conversion bench gives 0.46 LSB at typical.

3.2 Decision reversed at low common mode
   A version with the latch nodes buffered but the first tail (14.4 um at
   minimum length) and wider latch devices decided correctly at 0.5 V common
   mode and with the opposite sign at 0.28 V and below. A tail at
   L = 0.5 um with narrower latch devices decides correctly from 0.5 V down
   to 0.015 V with 2 mV inputs, and the present cell keeps both.

3.3 Offset three times the limit
   The cut with a 10 um tail and a 12 um pair gave an offset sigma of
   16.8 mV at 0.05 V common mode against 5 mV. The integrating nodes carried
   little more than the latch gates, so they reached the latch threshold a
   few hundred picoseconds into the strobe. The pair had gained little by
   then, and the mismatch of the small latch devices, referred to the input,
   set the offset. Each integrating node now has a PMOS capacitor to vdda,
   about 60 fF while inverted, the pair is 20 um wide and the tail 20 um, so
   the pair integrates longer. The offset sigma is 4.43 mV at tt in the
   sign-off run of 24 December 2026 (schematic).

3.4 Ready ahead of the decision
   With rdy taken as NAND of the two sense nodes, rdy rose about 170 ps
   before a falling dp at ss_cold. The NOR latch moved the losing output two
   gates after the winning one, and the ready path was shorter. A register
   edge inside that window would read the previous decision as resolved. Each
   half of the NOR latch now clears from the opposite sense node instead of
   from the other half, so both outputs move together, and rdy is
   set_p.dp + set_n.dn. The resolve bench now counts a strobe as wrong when
   dp and dn do not both show the final decision at the first sample with rdy
   high. The fix costs about 0.25 ns of strobe-to-ready time at ss_cold.

3.5 One LSB decides late at ss_cold
   The plan gives later decisions 2 ns from strobe to register for 1 LSB
   below 0.12 V common mode at ss_cold, and the project's row resolve_lsb
   holds the comparator to it. Three attempts are recorded, all from the
   resolve bench at ss_cold on the schematic.

   The table lists each attempt with its figure.

   =======  ======================================================  ========
   Attempt  Change                                                  1 LSB
   =======  ======================================================  ========
   1        First cut, 10 um tail, 12 um pair                        2.52 ns
   2        Integrating capacitors, 20 um pair and tail              2.16 ns
   3        Latch NMOS 0.5 um, larger sense inverters                2.12 ns
   =======  ======================================================  ========

   The figures of attempts 2 and 3 took rdy from the sense nodes, which rose
   ahead of a falling dp (3.4). With rdy correct, attempt 3 gives 2.37 ns in
   the sign-off run of 24 December 2026. Thick-oxide integrating capacitors,
   which shrink once the nodes pass 0.4 V at ss_cold, gave 1.97 ns with the
   early rdy but raised the ss_cold offset sigma to 5.41 mV, since a shorter
   integration leaves more of the latch mismatch at the input. Speed for
   1 LSB at ss_cold trades against offset with these means, and the row
   stays open. The strobe still resolves well inside the 4.17 ns half
   period. The offset fix of 3.6 lengthened the latch PMOS and raised the
   figure to 2.56 ns (signoff sim of 24 December 2026, schematic).

3.6 Offset above 5 mV at ff_hot
   The specification's offset sigma of 5 mV at 0.05 V common mode holds at
   every corner, while the locked row judges tt alone. The offset bench gave
   4.43 mV at tt and 4.31 mV at ss_cold with its bisecting deck, and
   5.30 mV at ff_hot with the present deck (30 samples, schematic, sign-off
   run and signoff sim of 24 December 2026). The present deck searches in
   one transient and takes a quarter of the time. On seeds 1 to 5 at
   ss_cold and ff_hot it agrees with the bisecting deck within 0.03 mV,
   0.006 mV typically (signoff sim, schematic). The project's row
   offset_corners now judges ss_cold and ff_hot.

   At ff_hot the integrating nodes reach the tail node about 0.3 ns into the
   strobe, and the pair works in triode for the 0.8 ns in which the latch
   nodes climb to their plateau and part. The input then moves the latch
   currents little, and the mismatch of the 2 um by 0.13 um latch PMOS,
   which carry those currents, reaches the input with a gain of about 1.7.
   Each device of one half was shifted by one sigma of threshold, length
   (2 nm) and width (4 nm) on nominal ff_hot models, one offset bench run a
   shift (schematic). The table lists the terms above 0.3 mV.

   ===================  =========  =========  ========
   Device               Parameter  Sigma      Offset
   ===================  =========  =========  ========
   Latch PMOS           threshold  4.3 mV     2.50 mV
   Latch PMOS           length     2 nm       1.65 mV
   Input PMOS           length     2 nm       0.95 mV
   Input PMOS           threshold  0.9 mV     0.90 mV
   Latch NMOS           threshold  8.7 mV     0.39 mV
   Sense inverter PMOS  length     2 nm       0.36 mV
   ===================  =========  =========  ========

   The root sum of squares over both halves, with the smaller terms, is
   4.72 mV. The length terms do not shrink with area, and a larger latch
   PMOS turns on sooner, which lowers its gain from the input. The attempts
   below were judged by the same sum at ff_hot, with the latch PMOS and
   input terms run again and the smaller terms kept, and by the resolve
   bench at ss_cold (schematic, 24 December 2026).

   ===  ================================================  ========  ========  ========
   No.  Change                                            Estimate  50 mV     1 LSB
   ===  ================================================  ========  ========  ========
   0    Cell as it stood                                  4.72 mV   2.89 ns   2.37 ns
   1    Latch PMOS 4 um by 0.13 um                        4.59 mV   3.02 ns   2.63 ns
   2    Latch PMOS 3 um by 0.15 um                        4.30 mV   2.97 ns   2.51 ns
   3    Latch PMOS 2.5 um by 0.14 um                      4.42 mV   2.92 ns   2.44 ns
   4    Input pair 32 um                                  4.71 mV   2.73 ns   2.65 ns
   5    Input pair 40 um                                  4.73 mV   2.72 ns   2.83 ns
   6    Integrating capacitors twice as wide              3.92 mV   3.93 ns   2.82 ns
   7    Latch NMOS 1 um wide                              4.77 mV   2.92 ns   2.36 ns
   8    Latch PMOS well on vdda                           5.82 mV   2.87 ns   2.39 ns
   9    Input pair 32 um, latch PMOS 3 um by 0.15 um      4.34 mV   2.81 ns   2.81 ns
   10   As 9, integrating capacitors 3 um wide            4.08 mV   2.98 ns   2.89 ns
   11   Input pair 24 um, latch PMOS 2.5 um by 0.15 um    4.34 mV   2.87 ns   2.56 ns
   ===  ================================================  ========  ========  ========

   Attempt 9, with the tail well load raised to 38 fF, gave 3.49, 3.96 and
   4.07 mV at tt, ss_cold and ff_hot (30 samples, schematic, signoff sim of
   24 December 2026), but 2.84 ns for 1 LSB at ss_cold, 2.01 ns at tt, and
   2.00 % in the settling bench at ss_cold against 1.20 %, since its pair
   loads the plates more. Attempt 11 stands in the cell, with the tail well
   load at 32 fF. The table gives its figures from signoff sim of
   24 December 2026 on the schematic, beside those of the same benches with
   the cell as it stood.

   ==================  ========  ===========  ===========
   Figure              Corner    Before       Attempt 11
   ==================  ========  ===========  ===========
   Offset sigma        tt        4.43 mV      3.29 mV
   Offset sigma        ss_cold   4.31 mV      3.18 mV
   Offset sigma        ff_hot    5.30 mV      4.00 mV
   50 mV resolved      ss_cold   2.89 ns      2.87 ns
   1 LSB resolved      ss_cold   2.37 ns      2.56 ns
   1 LSB resolved      tt        1.69 ns      1.84 ns
   Wrong decisions     all       0            0
   Noise               ff_hot    321 uV       301 uV
   Bias settling       ss_cold   29.6 ns      29.6 ns
   Unsettled DAC step  ss_cold   1.20 %       1.46 %
   ==================  ========  ===========  ===========

   The longer latch PMOS cost 0.19 ns for 1 LSB at ss_cold, which the row
   resolve_lsb (3.5) still misses.

3.7 Resolve time of the drawn comparator
   Before the comparator was drawn, its resolve time at ss_cold was
   2.874 ns against the 3 ns of resolve_time. The resolve deck of `signoff
   sim signoff/sirca.toml resolve --corner ss_cold` was run again with one
   capacitor to vssa added to one node, or to both nodes of a pair (24
   December 2026, schematic with its estimated wire loads). The table gives
   the worst 50 and 125 mV strobe and the strobes decided against the input.

   ================  ========  ========  ===========  ===============
   Node              +5 fF     +10 fF    ns per fF    Wrong decisions
   ================  ========  ========  ===========  ===============
   None              2.874 ns  2.874 ns  none         0
   tail              2.904 ns  2.934 ns  0.006        0
   integrate_p       2.879 ns  2.879 ns  0.001        4
   integrate_n       2.984 ns  3.089 ns  0.022        4
   latch_p           2.994 ns  3.104 ns  0.024        4
   latch_n           2.814 ns  2.794 ns  none         4
   Both integrating  2.984 ns  3.094 ns  0.022 each   0
   Both latch        2.924 ns  3.004 ns  0.013 each   0
   ================  ========  ========  ===========  ===============

   A load on one side acts as an offset, and 5 fF of difference already
   turned all four 1 LSB strobes. More tail current did not win margin. A
   tail of 24 um gave 2.834 ns and one of 28 um 2.839 ns (same deck and
   date), so the tail stays at 20 um.

   The 0.126 ns left were shared into a capacitance budget for the wiring
   of each node on the extraction, at the worse measured sensitivity. The
   table lists it beside the extraction of the drawn cell (`signoff extract
   signoff/sirca_comparator.toml`, 24 December 2026, wiring capacitance
   only, all couplings summed).

   =============  =========  ========  =========
   Node           Estimate   Budget    Extracted
   =============  =========  ========  =========
   tail           32 fF      37 fF     34.7 fF
   integrate_p    3 fF       5.5 fF    18.2 fF
   integrate_n    3 fF       5.5 fF    18.4 fF
   latch_p        2 fF       5 fF      9.2 fF
   latch_n        2 fF       5 fF      9.4 fF
   =============  =========  ========  =========

   The budget also holds each pair of nodes within 0.5 fF of each other,
   a tenth of the difference that turned the 1 LSB strobes. The drawn cell
   missed resolve_time in each attempt below (`signoff sim
   signoff/sirca_comparator.toml resolve --corner ss_cold`, 24 December
   2026, extracted layout).

   ===  ==================================================  ========  ===========  ========  ========  ======
   No.  Layout                                              tail      integrate    latch     ss_cold   Wrong
   ===  ==================================================  ========  ===========  ========  ========  ======
   1    Sense inverters in the logic rows, contacts on      45.7 fF   21.5, 22.6   17.6,     3.809 ns  4
        Metal1 and Metal2 along each finger                                        18.9
   2    Sense inverters beside the latch, contacts on       33.3 fF   17.1, 20.9   9.2, 9.4  3.523 ns  4
        Metal1 only, pair fingers 0.4 um apart
   3    As 2, tail track between the integrating tracks,    34.7 fF   18.2, 18.4   9.2, 9.4  3.498 ns  4
        their stubs equally long
   ===  ==================================================  ========  ===========  ========  ========  ======

   Each finger of the input pair faces its source on Metal1 along its whole
   width, and its drain stub runs beside the source stubs to the tracks, so
   the integrating nodes carry 10.4 fF to the tail alone. In attempt 3 the
   four 1 LSB strobes all decide low although the nodes of each pair agree
   within 0.2 fF. The cross couplings still differ: integrate_p to latch_n
   1.28 fF against 0.88 fF for integrate_n to latch_p, and inn to tail
   4.14 fF against 2.27 fF for inp. The sign-off of attempt 3 (`signoff run
   signoff/sirca_comparator.toml -j 2`, 24 December 2026) passes drc, lvs
   and its planted fault, and gives 1.973, 3.498 and 1.414 ns at tt,
   ss_cold and ff_hot, so resolve_time stays open at ss_cold.

   The layout was then drawn again with each half the mirror image of the
   other. The pair stands in blocks of two 3 um fingers that share their
   drain column, ABBA BAAB between a dummy finger at each end, so both
   devices keep one centroid. Its source columns join the well tap on
   Metal1, and its drains rise to the integrating tracks above the pair,
   outside the n-well, which the latch PMOS sources reach from above. Each
   latch PMOS is one block of two fingers around its latch node, the two
   blocks mirrored. A p net and its n twin share their tracks mirror-wise
   and cross over at the axis, one on Metal4 and one on Metal2. Every
   coupling and ground capacitance of a p net then matches its n twin
   within 0.31 fF.

   The table continues the attempts (`signoff sim
   signoff/sirca_comparator.toml resolve --corner ss_cold`, 25 December
   2026, extracted layout), with the wiring capacitance of each node from
   `signoff extract signoff/sirca_comparator.toml`.

   ===  ==================================================  ========  ===========  ==========  ========  ======
   No.  Layout                                              tail      integrate    latch       ss_cold   Wrong
   ===  ==================================================  ========  ===========  ==========  ========  ======
   4    Mirrored halves, shared drains, integrating         19.7 fF   13.3, 13.2   7.6, 7.6    3.305 ns  0
        tracks off the well, capacitors 2 um long
   5    As 4, integrating capacitors 1.5 um long            19.7 fF   13.0, 12.9   7.6, 7.6    3.069 ns  0
   6    As 4, integrating capacitors 1.2 um long            19.8 fF   12.9, 12.7   7.6, 7.6    2.924 ns  0
   ===  ==================================================  ========  ===========  ==========  ========  ======

   Symmetry alone set every decision right. Of the 13.3 fF left on each
   integrating node, the four drain columns face their source columns for
   about 1.9 fF, which a lone block of two fingers extracts as well, and
   the nodes still exceed their budget of 5.5 fF. Wider track pitch or
   another track order above the pair moved them by less than 0.1 fF.
   Attempts 5 and 6 therefore shortened the MOS capacitors to give back
   what the wiring adds, and were judged by the offset bench at ff_hot
   with the extracted comparator as well (`signoff sim signoff/sirca.toml
   offset --corner ff_hot --samples 30`, 25 December 2026, with the
   comparator's layout key added). The table lists the attempts with both
   rows.

   ===  ==========================  ===============  =====================
   No.  Integrating capacitors      Resolve ss_cold  Offset sigma ff_hot
   ===  ==========================  ===============  =====================
   4    2.5 um by 2 um              3.305 ns         5.05 mV
   5    2.5 um by 1.5 um            3.069 ns         not run
   6    2.5 um by 1.2 um            2.924 ns         6.80 mV
   ===  ==========================  ===============  =====================

   The extracted comparator thus trades resolve_time at ss_cold against
   offset_corners at ff_hot, and no length meets both. Attempt 6 resolves
   1 LSB in 2.97 ns at ss_cold, attempt 4 in 3.12 ns. The extraction draws
   new mismatch samples, so the 5.05 mV of attempt 4 against 4.00 mV on
   the schematic carries about 13 % of sampling spread. Attempts 4 and 6
   share their device names and thus their samples, so the 1.75 mV that
   attempt 6 adds is its own. Each integrating node of attempt 6 carries
   about 49 fF while the capacitor is inverted, against about 63 fF on the
   schematic, so the pair integrates for less time before the latch takes
   over and the latch PMOS mismatch weighs more at the input (3.6).

   Attempt 4 then stood in the cell, and the comparator kept no layout key
   in signoff/sirca.toml. Its sign-off (`signoff run
   signoff/sirca_comparator.toml -j 2`, 25 December 2026, extracted
   layout) passes drc, lvs, pex and its planted fault, with 4362.5 um2 of
   area against 5340.7 um2 before. It gives 1.869, 3.305 and 1.339 ns at
   tt, ss_cold and ff_hot with no wrong decision, so resolve_time stays
   open at ss_cold. The remaining margin lies in the integrating wiring,
   about 7.8 fF a node above its budget, or in a circuit change that
   speeds regeneration at ss_cold without shortening integration at
   ff_hot.

   The resolve deck of attempt 4 at ss_cold was run again with its internal
   nodes saved (extracted layout). The table gives, for the strobe of
   +50 mV at 0.5 V common mode, the time of each stage after cmp_clk
   crosses vdd/2.

   ===========================================  ========
   Stage                                        Time
   ===========================================  ========
   Integrating nodes leave ground               0.39 ns
   Mean of the latch nodes reaches 0.2 V        1.90 ns
   Latch nodes 0.3 V apart                      2.16 ns
   Latch nodes 0.8 V apart                      2.37 ns
   Sense nodes apart by vdd/2                   2.46 ns
   set_p + set_n crosses vdd/2                  2.64 ns
   ready_b falls                                3.18 ns
   rdy rises                                    3.30 ns
   ===========================================  ========

   The gates after the sense inverters took 0.66 ns, and offset never sees
   them. Before the pair conducts, the tail gate falls from vdda through
   the 2 um balance switch, and the tail node climbs from the 0.34 V at
   which it rests in reset. The integration that follows is limited by the
   pair at ss_cold, since the tail node sits within 60 mV of vdda there.
   Attempt 7 doubled the keep gates, the dp and dn inverters, the ready
   gate and the rdy inverter, made the set inverters 1.5 times as wide,
   and widened the balance switch to 6 um. Attempt 8 added a 32 um pair, a
   latch PMOS of 5 um in four fingers, and skewed the gates after the sense
   inverters towards the edges that signal a decision (sizes and reasons
   in the cell). A faster clock_b inverter and wider tail gate switches
   were slower, as was a 10 um balance switch.

   Each candidate was judged first on the extraction of attempt 7 with its
   widths scaled by hand, which keeps the order of the devices and thus
   their mismatch draws. The offset bench at ff_hot then compares
   candidates sample by sample on fixed seeds. The table lists them beside
   the stage timing deck at ss_cold (ngspice runs of 25 December 2026).

   ============================================  ==========  ============  =======
   Candidate on the extraction of attempt 7      rdy         Offset sigma  Seeds
   ============================================  ==========  ============  =======
   As drawn                                      3.062 ns    5.02 mV       1-16
   Pair 32 um                                    2.978 ns    5.15 mV       1-16
   Pair 32 um, latch PMOS 5 um                   3.051 ns    4.37 mV       1-16
   Pair 32 um, tail 16 um                        3.111 ns    4.90 mV       1-16
   Pair 32 um, integrating capacitors 1.25x      3.180 ns    4.70 mV       1-16
   As drawn                                      3.062 ns    5.36 mV       1-30
   Pair 32 um, latch PMOS 5 um                   3.051 ns    4.52 mV       1-30
   As last, gates after the sense inverters      2.843 ns    not run       none
   skewed
   As last, latch PMOS 7.5 um                    2.950 ns    4.61 mV       1-16
   ============================================  ==========  ============  =======

   The offset of the 7.5 um latch is from a run without the skew. With the
   latch PMOS as the largest mismatch term at ff_hot, a 5 um latch lowers
   the sigma by a sixth, while a narrower tail or larger integrating
   capacitors buy less for more time. The pair at 32 um wins back 0.08 ns.
   The attempts below continue the table of 3.7, each from
   `signoff sim signoff/sirca_comparator.toml resolve --corner ss_cold` and
   `signoff sim signoff/sirca.toml offset --corner ff_hot --samples 30 -j 2`
   with the comparator's layout key (25 December 2026, extracted layout).
   Every extraction draws new samples.

   ===  ====================================  ========  ===========  ==========  ========  =========  ======
   No.  Change                                tail      integrate    latch       ss_cold   ff_hot     Wrong
   ===  ====================================  ========  ===========  ==========  ========  =========  ======
   7    Gates after the sense inverters       19.7 fF   13.3, 13.2   8.6, 8.6    3.064 ns  5.36 mV    0
        wider, balance switch 6 um
   8    As 7, pair 32 um, latch PMOS 5 um,    22.6 fF   14.9, 14.8   9.8, 9.8    2.894 ns  3.87 mV    0
        ready path skewed
   9    As 8, latch PMOS 0.17 um long,        22.6 fF   14.9, 14.8   9.9, 9.8    2.904 ns  3.70 mV    0
        latch NMOS 1.5 um
   ===  ====================================  ========  ===========  ==========  ========  =========  ======

   Attempt 8 passed its own sign-off (`signoff run
   signoff/sirca_comparator.toml -j 2`, 25 December 2026, extracted
   layout) with 1.659, 2.894 and 1.206 ns at tt, ss_cold and ff_hot and no
   wrong decision. Its latch row leaves 2.5 um at the axis, since at 2.4 um
   a latch source column came 0.19 um from a pair drain via on the same
   track (M2.b, V2.b). With the layout key in signoff/sirca.toml it gave
   3.95 mV of offset sigma at tt and 3.87 mV at ff_hot, 307 uV of noise at
   ff_hot, 3.85 % of unsettled DAC step and 29.6 ns of bias settling at
   ss_cold (signoff sim, 25 December 2026, 30 samples for the offsets).
   At ss_cold 5 of the 30 offset searches failed. In each, one strobe with
   the input within about 1 uV of the offset had not raised rdy 0.1 ns
   before the register edge, so it counted as low while dp, which steers
   the search, had gone high. One LSB took 3.209 ns at ss_cold against
   3.124 ns in attempt 4, since the wider latch parts later from a small
   difference. The other 25 samples gave a sigma of 5.32 mV, the first
   offset of the extracted comparator at ss_cold, and the latch PMOS set
   most of it there as well. Runs with one group of devices mismatched on
   seeds 1 to 10 at ss_cold gave 3.39 mV for the latch PMOS, 1.26 mV for the
   devices outside the pair and latch, 0.66 mV for the pair and 0.63 mV for
   the latch NMOS.

   Attempt 9 answers both on the extraction of attempt 8 scaled by hand
   (ngspice runs of 25 December 2026). Latch NMOS of 1.5 um resolve 1 LSB
   at ss_cold in 2.830 ns against 3.205 ns, with every search of 30 seeds
   closed. A longer latch PMOS trades ss_cold against ff_hot. The table
   gives the offset sigma on seeds 1 to 16 and the 50 mV strobe at ss_cold,
   all with 1.5 um latch NMOS.

   ==================  ==============  ==============  ==========
   Latch PMOS          Sigma ss_cold   Sigma ff_hot    50 mV
   ==================  ==============  ==============  ==========
   5 um by 0.15 um     4.75 mV         2.90 mV         2.882 ns
   5 um by 0.17 um     4.15 mV         3.16 mV         2.900 ns
   5 um by 0.2 um      3.76 mV         3.63 mV         2.931 ns
   7.5 um by 0.15 um   6.71 mV         not run         not run
   ==================  ==============  ==============  ==========

   Attempt 9 stands in the cell. Every coupling of a p net matches its n
   twin within 0.31 fF, and the cell takes 4975.5 um2 against 4362.5 um2 in
   attempt 4. Its sign-off (`signoff run
   signoff/sirca_comparator.toml -j 2`, 25 December 2026, extracted
   layout) passes drc, lvs, pex and its planted fault, and gives 1.679, 2.904 and 1.226 ns at tt, ss_cold and
   ff_hot with no wrong decision. At ss_cold the losing output falls 0.1 ns
   before rdy rises. The table gives the benches of signoff/sirca.toml run
   with the comparator's layout key (signoff sim of 25 December 2026,
   extracted comparator, 30 samples for the offsets).

   ==================  ========  ===========  ========
   Figure              Corner    Attempt 9    Limit
   ==================  ========  ===========  ========
   Offset sigma        tt        3.81 mV      5 mV
   Offset sigma        ss_cold   5.07 mV      5 mV
   Offset sigma        ff_hot    3.70 mV      5 mV
   Noise               ff_hot    298 uV       340 uV
   50 mV resolved      ss_cold   2.901 ns     3 ns
   Wrong decisions     ss_cold   0            0
   1 LSB resolved      ss_cold   2.836 ns     2 ns
   Unsettled DAC step  ss_cold   3.86 %       5 %
   Bias settling       ss_cold   29.6 ns      100 ns
   ==================  ========  ===========  ========

   The offset at ss_cold missed by 0.07 mV. The latch PMOS set most of the
   offset at both extreme corners, and a longer latch PMOS moves offset
   from ss_cold to ff_hot at a small cost in speed at ss_cold.

   Attempt 10 lengthened the latch PMOS to 0.2 um, which the seeds above
   put at about 4.6 mV at ss_cold and 4.3 mV at ff_hot. The table gives its
   figures on the extraction (offsets from ``signoff sim
   signoff/sirca.toml offset --samples 30`` with the comparator's layout
   key, resolve from ``signoff run signoff/sirca_comparator.toml``, 25
   December 2026).

   ==================  ========  ===========  ===========  ========
   Figure              Corner    Attempt 9    Attempt 10   Limit
   ==================  ========  ===========  ===========  ========
   Offset sigma        tt        3.81 mV      3.88 mV      5 mV
   Offset sigma        ss_cold   5.07 mV      4.22 mV      5 mV
   Offset sigma        ff_hot    3.70 mV      4.32 mV      5 mV
   50 mV resolved      tt        1.679 ns     1.709 ns     3 ns
   50 mV resolved      ss_cold   2.904 ns     2.934 ns     3 ns
   50 mV resolved      ff_hot    1.226 ns     1.251 ns     3 ns
   ==================  ========  ===========  ===========  ========

   Attempt 10 stands in the cell, and signoff/sirca.toml simulates the
   drawn comparator in every bench that includes it. The 50 mV strobe
   leaves 0.07 ns at ss_cold. The integrating and latch wiring, 14.9 and
   9.9 fF a node against budgets of 5.5 and 5 fF, is where more speed would
   come from.

   The crossings rerun on the extraction (make crossings, 25 December 2026)
   give 3.006 ns for 50 mV at ss_bcs, ss at -40 C and 1.08 V with bcs
   passives, 6 ps over the row's 3 ns, where the schematic gave 2.894 ns.
   The wider latch PMOS and the drawn wiring cost the same 0.07 ns there as
   at ss_cold. The case stands in signoff/pending, and the same wiring is
   the lever for it.

3.8 Resolve time with the n-wells added
   The kit's extraction carries no n-well to substrate capacitance, so the
   extracted comparator ran without the load of its two tail wells. The only
   plain n-well to p-substrate junction that the kit models is dsub_2kv_mod
   of its ESD diodes (sg13g2_esd.lib). Its area and perimeter, 224.96 um2
   and 81.12 um, are those of the NWell drawn in the kit's cell
   diodevdd_2kv, and its anode is the substrate. Its fit has an area term
   only, 99.77 aF/um2 with a potential of 0.4547 V and a grading of 0.5, so
   each well takes the larger of that reading and the same cell's
   capacitance per length of well edge, 0.2767 fF/um. The wells are taken
   at zero reverse voltage, their largest capacitance, since the tail node
   rests near 0.3 V in reset, climbs towards vdda in a strobe and never
   falls below vssa. The kit's isolation box junction ddnwpsub, a well over
   the buried n-layer, and the p+ in n-well diode dpantenna are other
   junctions and were not used. scripts/wells.py reads each well from the
   GDS and names it after the bulk net of its transistors in the
   extraction, and the bench wells of signoff/sirca_comparator.toml adds
   them to the extraction as capacitors to vssa and runs the resolve deck.
   Its temperature law agrees with ngspice on the kit's model to seven
   digits at -40, 27 and 85 C.

   The table gives each well of the drawn comparator as it now stands, at
   the temperature of each corner (scripts/wells.py on the GDS of `make
   layout`, 25 December 2026). The edge reading is the larger for every
   well.

   ====  =====  ===========  ==========  ========  ========  ========
   Well  Net    Area         Perimeter   -40 C     27 C      85 C
   ====  =====  ===========  ==========  ========  ========  ========
   1     vdda   122.54 um2   48.66 um    10.63 fF  13.46 fF  16.00 fF
   2     tail   129.99 um2   54.72 um    11.96 fF  15.14 fF  17.99 fF
   3     tail    34.17 um2   27.02 um     5.90 fF   7.48 fF   8.88 fF
   4     vdda    16.00 um2   16.08 um     3.51 fF   4.45 fF   5.29 fF
   5     vdda   143.47 um2   54.54 um    11.92 fF  15.09 fF  17.93 fF
   ====  =====  ===========  ==========  ========  ========  ========

   The tail carries 17.86, 22.62 and 26.87 fF at -40, 27 and 85 C, against
   the 32 fF that the schematic carried before the drawing. The redrawn
   latch of 3.9, which is not in the cell, had a latch well of 50.95 um2 and
   36.98 um, and 20.0 fF on the tail at -40 C. The comparator resolved
   50 mV in 3.031 ns at ss_cold with its wells against 2.934 ns without
   (`signoff sim signoff/sirca_comparator.toml wells` and `resolve`, 25
   December 2026, extracted layout), and in 3.111 ns at ss_bcs against
   3.006 ns (the bench's deck and netlist through its block runner at
   ss_bcs, and make crossings). The attempts below were judged on that
   extraction with its wells, its devices scaled by hand (ngspice runs of
   25 December 2026, ss_cold). The bias current is that of the deck's vdda
   supply, which feeds only the bias.

   ===  ===============================  ========  ===============  ======
   No.  Change                           50 mV     Bias current     Wrong
   ===  ===============================  ========  ===============  ======
   0    As drawn, with the wells         3.031 ns  8.13 uA          0
   1    Tail 24 um                       2.941 ns  not read         0
   2    Balance capacitor 11 by 11 um    2.911 ns  8.76 uA          0
   3    Balance capacitor 12 by 12 um    2.811 ns  9.42 uA          0
   4    Tail 0.4 um long                 2.736 ns  not read         0
   ===  ===============================  ========  ===============  ======

   A larger balance capacitor pulls the tail gate below vbp at each strobe
   and lowers vbp by 15 to 29 mV on average, so it moves the bias itself. A
   shorter tail gains the most and stands in the cell, with the latch as it
   was drawn before 3.9. The table gives the sign-off of the drawn
   comparator as it now stands (`signoff run signoff/sirca_comparator.toml`,
   25 December 2026, extracted layout, SIGNOFF PASS with its planted fault
   caught), ss_bcs from `signoff sim` of the comparator's configuration with
   that corner added, and in the fifth column the redrawn latch of 3.9 with
   the same tail, which is not in the cell.

   ========  ================  ===============  ===============  ===========  ======
   Corner    Before, no wells  Now, no wells    Now, wells       3.9, wells   Wrong
   ========  ================  ===============  ===============  ===========  ======
   tt        1.709 ns          1.494 ns         1.569 ns         1.598 ns     0
   ss_cold   2.934 ns          2.659 ns         2.736 ns         2.784 ns     0
   ff_hot    1.251 ns          1.071 ns         1.139 ns         1.159 ns     0
   ss_bcs    3.006 ns          2.714 ns         2.796 ns         2.844 ns     0
   ========  ================  ===============  ===============  ===========  ======

   resolve_lsb reads 2.511 ns at ss_cold and 2.629 ns at ss_bcs without the
   wells, against 2.881 and 3.031 ns before, and stays open. The noise estimate at ff_hot rose to 330.5 uV
   against 298 uV before, 9.5 uV below its 340 uV, since the pair now
   integrates for less time. The offset with 30 samples of the sign-off's
   seeds is 3.72, 3.91 and 4.14 mV at tt, ss_cold and ff_hot, against 3.88,
   4.22 and 4.32 mV with the 0.5 um tail (``signoff sim signoff/sirca.toml
   resolve noise offset`` at each corner, 25 December 2026, extracted
   comparator). The extraction keeps its devices in the same order, so the
   seeds draw the same samples, and the change is the tail's. With the
   redrawn latch and the same tail, power at tt was 116.1 uW against
   117.2 uW and settling at ss_cold 3.46 % against 3.47 %. Kick and bias
   settling were not rerun.

3.9 Latch PMOS interdigitated, not in the cell
   The latch PMOS stood as two blocks of four fingers 2.5 um apart, and each
   crossover at the axis put one net on Metal4 and its twin on Metal2. Each
   latch PMOS is now two blocks of two fingers that share their drain, with
   a dummy finger at each end of the row. Each net of a crossing pair leaves
   its track on Metal4 on its own side of the axis and reaches its other
   track on Metal2, so its twin is its mirror image on the same layers. A
   free track keeps the input tracks off the integrating tracks.

   A mirror image that swaps p and n and a common centroid exclude each
   other for four blocks. PNNP, common-centroid, left the p and n nets on
   different tracks for their mirrored stubs. PN PN is its own swapped
   mirror image, with centroids one block, 2.1 um, apart. A pair at a track
   pitch has its crossover runs on its own two tracks, so each net of the
   pair came nearer one neighbour. Free tracks beside those pairs, and
   vssa tracks beside the latch pair under the reset row's clocks, keep
   moving nets off them. The table gives each step with the wiring of the
   integrating and latch nodes (`signoff extract
   signoff/sirca_comparator.toml`, 25 December 2026, all couplings summed),
   the offset of the nominal comparator at 0.01 V common mode and tt (the
   offset deck on the extraction through its block runner), and the resolve
   deck with the wells at ss_bcs.

   ===  ==================================  ============  ============  ==========  ========  ======
   No.  Latch and crossovers                integrate     latch         Offset      ss_bcs    Wrong
                                            p, n          p, n          0.01 V
   ===  ==================================  ============  ============  ==========  ========  ======
   0    Two blocks of four, Metal4/Metal2   14.82, 14.71  9.85, 9.83    +0.44 mV    3.111 ns  0
   1    PNNP, same-layer crossovers         16.28, 16.48  11.13, 11.26  not run     3.166 ns  4
   2    PN PN                               16.23, 16.29  11.18, 11.21  not run     3.166 ns  4
   3    As 2, free tracks beside the pairs  16.23, 16.26  11.10, 11.08  not run     not run   none
   4    As 3, tail 0.4 um long              16.23, 16.26  11.10, 11.08  -1.85 mV    2.846 ns  2
   5    As 4, vssa tracks at the latch      16.23, 16.26  11.64, 11.53  -0.36 mV    see 3.8   0
        crossover under the reset row
   ===  ==================================  ============  ============  ==========  ========  ======

   The wrong strobes were the 1 LSB strobes at 0.01 V common mode, all
   decided high, and attempt 4 missed resolve_wells_sign with 2 at tt and
   ss_cold in its own sign-off. On the extraction of attempt 4, the offset
   deck gave 0.00 mV with every twin capacitance averaged with its mirror
   image, +0.18 mV with those of the latch nodes alone, and -1.87 and
   -1.95 mV with those of the integrating or input nodes alone. The latch
   nodes' couplings to the clocks differed by 0.03 fF, so the offset at low
   common mode follows hundredths of a femtofarad on the latch nodes.
   Attempt 5 was the best redraw. Its nominal offset at 0.01 V is -0.52,
   -0.55 and -0.41 mV at ss_cold, ss_bcs and ff_hot, against +0.40 mV at
   ss_bcs before the redraw.

   Every coupling of a p net matches its twin's within 0.47 fF, against
   0.31 fF before. The largest differences lie after the latch, sense_p and
   sense_n to ready_b (0.24 and 0.71 fF) and set_p and set_n to ready_b,
   where the sense and set nodes move only once the latch has decided. The
   integrating nodes differ by 0.36 fF to vssa, as by 0.30 fF before. The
   redrawn cell took 5242.9 um2 against 4975.5 um2.

   The redraw renamed the extraction's devices, so the sign-off's seeds drew
   new samples, and on them the offset sigma missed 5 mV at every corner
   (3.10). Its Pelgrom budget is no better than the plain blocks' would be,
   since the device sizes are the same, and its nominal offset is about as
   large. The cell therefore keeps the plain latch blocks with the shorter
   tail of 3.8, and the redraw stands open in signoff/pending. The offset's
   margin is to be won by the latch's size, not its placement.

3.10 Offset of the redrawn latch and its budget
   The extraction of the redrawn comparator renames its devices, so the
   sign-off's 30 seeds draw new samples. The table gives the offset sigma
   before and after the redraw of 3.9 (`signoff sim signoff/sirca.toml
   offset --samples 30`, extracted comparator, 25 December 2026), with the
   95 % interval of each sigma from its 30 samples.

   ========  ===========  =======================  ========
   Corner    Before       After                    Limit
   ========  ===========  =======================  ========
   tt        3.88 mV      5.28 mV, 4.20 to 7.10    5 mV
   ss_cold   4.22 mV      5.35 mV, 4.26 to 7.19    5 mV
   ff_hot    4.32 mV      6.08 mV, 4.84 to 8.18    5 mV
   ========  ===========  =======================  ========

   On seeds 1 to 12 at ff_hot, run on the same extraction with its devices
   in the same order, the tail at 0.5 um gave 5.54 mV against 5.84 mV at
   0.4 um, so the shorter tail costs about 5 % of the sigma. The nominal
   offset at 0.05 V is -0.25 mV at ff_hot and -0.23 mV at ss_cold.

   Each group's share was measured by shifting its p-side devices on the
   extraction, one offset run a shift at 0.05 V common mode (the offset
   deck through its block runner on nominal models, 25 December 2026): the
   threshold by 2 mV through a source in series with each gate, the length
   of every finger by 2 nm, and the current factor by 0.33 % through m.
   Each sensitivity times the kit's mismatch of that parameter, 2.2 mV um
   and 0.33 % um over the root of the side's gate area for PMOS, 3.9 mV um
   and 0.5 % um for NMOS, and 2 nm over the root of the finger count, gives
   that side's term, and both sides are added in quadrature. Width
   mismatch (4 nm) was left out. The table gives each group's part of the
   sigma and its share of the variance.

   ================  ========  ======  ========  ======
   Group             tt        Share   ff_hot    Share
   ================  ========  ======  ========  ======
   Input pair        1.10 mV   7 %     1.19 mV   6 %
   Latch PMOS        3.59 mV   71 %    3.65 mV   59 %
   Latch NMOS        1.83 mV   18 %    2.65 mV   31 %
   The rest          0.87 mV   4 %     0.94 mV   4 %
   Quadrature sum    4.27 mV           4.76 mV
   ================  ========  ======  ========  ======

   The rest is the integrating capacitors, the sense inverters and the
   reset switches of the integrating and latch nodes. The tail is common
   to both halves, and the gates after the sense inverters act once the
   latch has decided. The latch PMOS threshold reaches the input with a
   gain of 1.14 at tt and 1.13 at ff_hot, and the latch NMOS threshold with
   0.26 and 0.37, whose small area (1.5 by 0.4 um) makes it the second
   term. Each budget lies at the low end of the interval of its 30 samples.
   Latch NMOS of 3 um, scaled by hand on the extraction, gave 5.38 mV
   against 5.84 mV on seeds 1 to 12 at ff_hot, and 2.819 ns against
   2.784 ns for 50 mV at ss_cold with the wells (ngspice runs of 25 December
   2026), before their larger drains are drawn. They are not in the cell.
   The budget was measured on the redrawn extraction, whose devices have
   the sizes of the cell as it stands, so it serves for both. On 200
   samples of seed 20261225, which no design step used, the cell as it
   stands gives 3.54, 3.69 and 4.01 mV at tt, ss_cold and ff_hot (``signoff
   sim signoff/sirca.toml offset --samples 200 --seed 20261225`` at each
   corner, 25 December 2026, extracted comparator), each below its budget.

3.11 Noise at the crossing ff_wcs with the 0.4 um tail
   With the comparator's tail at 0.4 um (2.8), make crossings of 25
   December 2026 read the noise estimate at ff, 85 C, 1.32 V and wcs
   passives as 345.12 uV against 340 uV, where the 0.5 um tail read
   313.63 uV, and 274.67 uV at ff_hot_low. The shorter tail gives more
   current at the fast corners, so the pair integrates for less time and
   its noise bandwidth grows, while the wcs passives load the tail and the
   integrating nodes more than bcs do. The sign-off's corner ff_hot keeps
   its margin. No attempt on it was made yet. A tail that limits its
   current at the fast corners only, or a small capacitor on the
   integrating nodes that costs little at ss_cold, are the next steps. The
   miss stands in signoff/pending under its crossing key.

3.12 Offset of the schematic without its wiring
   The specification's offset row names the schematic. Once the comparator
   was drawn, the rows offset and offset_corners ran on its extraction,
   which the design review had taken as the harsher case, and its schematic
   carried no wire loads. Run on its schematic, the offset bench read 4.950,
   5.151 and 6.004 mV at tt, ss_cold and ff_hot on samples 1 to 330, and
   6.00 mV at ff_hot on the sign-off's samples 1 to 30, where the extraction
   read 3.800, 3.909 and 4.319 mV and 4.18 mV (``make offset-seeds``, with
   ``OFFSET_BENCH=offset_extracted`` for the extraction, 26 December 2026).

   The latch PMOS set most of the offset (3.10). The capacitance of the
   integrating and latch nodes sets how long the pair integrates before the
   latch parts, and with it the gain ahead of the latch's mismatch. The
   drawn cell carries 14.8 fF of wiring on each integrating node and 9.8 fF
   on each latch node, which the bare schematic lacked.

   Three steps led to the fix. The extraction's couplings, written into
   the schematic as cparasitic elements, were refused by the LVS of the
   comparator's sign-off, which takes them as elements that can't be drawn.
   With them the resolve bench took 3.04 ns for 50 mV at ss_cold, against
   2.66 ns on the extraction, since the kit's MOS model, at its default
   pre_layout=1, widens the overlap capacitance to stand for the wiring
   that the loads then carried a second time. At ss_cold a strobe within
   microvolts of the trip point was still unresolved at the register edge
   in 28 of the 330 searches, and two of them read as crossed decisions.
   Those loads with pre_layout=0 took 2.58 ns. The offset bench now puts
   the schematic in place of the extraction with every capacitor of the
   extraction as its wire load and pre_layout=0 on each MOS, as the
   extraction's devices have it, while the cell file keeps its devices
   alone for LVS. The table gives the resolve deck at ss_cold on each
   netlist (``signoff sim signoff/sirca.toml resolve --corner ss_cold``
   with and without ``--schematic``, and that run's deck on the edited
   netlists in ngspice, 26 December 2026).

   ====================================================  ========  ========
   Netlist                                               50 mV     1 LSB
   ====================================================  ========  ========
   Schematic without wiring                              2.249 ns  2.199 ns
   Schematic, cparasitic loads, pre_layout=1             3.041 ns  2.985 ns
   Schematic, cparasitic loads, pre_layout=0             2.580 ns  2.415 ns
   Schematic, the extraction's capacitors, pre_layout=0  2.511 ns  2.336 ns
   Extraction                                            2.656 ns  2.511 ns
   Extraction without its capacitors                     1.953 ns  1.824 ns
   ====================================================  ========  ========

   The schematic with the drawn wiring still resolves 0.15 ns sooner than
   the extraction. The kit's model gives a multi-finger device less fringe
   capacitance than its fingers apart, which the extraction lists one by
   one. A latch PMOS of four fingers showed 6.28 fF of gate capacitance as
   one device and 7.04 fF as four (ngspice at ss_cold, 26 December 2026).
   The table gives the offset sigma on samples 1 to 330 (``make
   offset-seeds`` of 26 December 2026).

   ========  ===================  =====================  ==========
   Corner    Schematic, no wires  Schematic with wiring  Extraction
   ========  ===================  =====================  ==========
   tt        4.950 mV             3.567 mV               3.800 mV
   ss_cold   5.151 mV             3.273 mV               3.909 mV
   ff_hot    6.004 mV             4.424 mV               4.319 mV
   ========  ===================  =====================  ==========

   No strobe of the 990 searches on the schematic with the drawn wiring was
   unresolved. The extraction renames the devices, so its samples are
   other draws than the schematic's.

4. Logic
--------

4.1 Wide d_cosim port hangs
   ngspice stopped responding on a 39-bit output port. The Icarus shim of
   d_cosim loops on any port wider than 32 bits, so the wrapper splits the
   outputs into a 27-bit and a 12-bit port. The SPICE side still sees one
   output vector.

4.2 Lenient comparator model in the logic bench
   A design that ignored rdy passed the first bench, since an unresolved
   decision left dp low anyway. The bench model now shows dp and dn both high
   with rdy low for an unresolved decision.

4.3 Comparator answer late at the DAC control registers
   The routed control logic missed setup by 0.027 ns at the slow corner
   (`tclsh scripts/flow.tcl`, 24 December 2026), with 0.097 ns of hold slack
   and no violations. The comparator answer, due 3 ns after the cmp_clk
   strobe, passed an input buffer, a nand3, a nor2, a fanout buffer, an
   a21oi and a nor2 on its way to a ctl_p register, 0.88 ns in all. In the
   RTL the decision met the group, shifted from the step count, and the
   clear at the last step in one cone, which synthesis builds without regard
   to the answer's late arrival.

   A one-hot register armed now holds the group of the step ending, and a
   register last marks the last step. Every term of the DAC controls' next
   state but the decision comes straight from a register. The clear masks the
   held bits, since armed is empty at the last step. Ports, reset and the
   schedule are unchanged, and the logic tests and both logic rows at tt
   pass. No flow setting was changed.

   The table lists each attempt with the flow's figures, setup at the slow
   corner, hold at the fast corner and the flow's own run time
   (`tclsh scripts/flow.tcl`, 24 December 2026).

   ===  ============================================  =========  ========  =====  ========  =====
   No.  Change                                        Setup      Hold      Cells  Area      Time
   ===  ============================================  =========  ========  =====  ========  =====
   0    Group shifted from the step count             -0.027 ns  0.097 ns  408    6755 um2  195 s
   1    Registered armed and last, clear by priority  0.134 ns   0.094 ns  394    7007 um2  183 s
   2    As 1, clear as a mask on the held bits        0.168 ns   0.080 ns  394    6924 um2  142 s
   ===  ============================================  =========  ========  =====  ========  =====

   Attempt 1 took the decode off the path and left an and2 for rdy and dp, a
   fanout buffer, an a21oi and a nor2, 0.72 ns. Attempt 2 leaves the and2, a
   buffer, an a22oi and an inverter, 0.69 ns, and its comparator paths keep
   0.19 ns at raw[0] and 0.20 ns at ctl_p at the slow corner. Its worst setup
   path is now a ctl_n output against the 1.5 ns output budget, at 0.17 ns.
   Its worst hold path runs from rdy to a ctl_n register at the fast corner,
   below the flow's 0.1 ns hold margin, which the flow's repair reported it
   could not reach.

   The strobe itself leaves the clk port through two clock tree buffers,
   which the clock tree builder gives the cmp_clk gate as a sink of its own,
   then the gate and an output buffer. That is 0.49 ns at the slow corner
   and 0.20 ns at the fast one, against 0.60 to 0.67 ns and 0.25 to 0.29 ns
   at the register clock pins. A timing probe on attempt 2 with both buffers
   taken out (placement parasitics) raised the comparator setup slack from
   0.18 ns to 0.40 ns at the slow corner. Its hold slack fell from 0.08 ns to
   -0.02 ns at the fast corner and from 0.19 ns to -0.04 ns at the slow one,
   since the strobe's latency moves the end of the answer (50 ps after the
   strobe falls) as much as its start. The buffers stay, because the worst
   setup path no longer starts at the comparator and a hold fix on the same
   pins would take back most of the gain.

5. DAC array
------------

5.1 Via4 without an endcap at the end of a track
   The first drawn array failed the kit's rule V4.c1 at 116 places in its
   first sign-off run (`signoff run signoff/sirca_cdac.toml`, 24 December
   2026, drawn layout). Each Metal4 track ended flush with the Via4 of its
   last unit, 0.005 um beyond the cut, where the rule asks 0.05 um at a line
   end. Each track now runs 0.05 um past its last Via4, and the drc check of
   the array's sign-off passes.

5.2 Array drawn over its previous run
   A change of the track slots gave an array whose bottom-plate groups were
   shorted together. Magic's load read the sirca_cdac.mag of the run before
   and the script drew the new array over the old one, so tracks of both
   versions crossed each other's Via3. The script now deletes the cells of
   the last run before it loads, and make layout clears them too.

5.3 Bottom-plate groups coupled through their wires
   With the first extracted array the settling bench gave 2.62% at tt and
   3.57% at ss_cold, against 1.23% at tt on the schematic
   (`signoff sim signoff/sirca.toml settling`, 24 December 2026). The same
   ff_hot run with the coupling between bottom-plate groups removed from the
   extracted netlist fell from 2.13% to 1.18%, and with their capacitance to
   ground removed only to 2.02%. Neighbouring Metal4 tracks 0.22 um apart
   and Metal3 buses 0.3 um apart coupled neighbouring groups by up to 52 fF.
   Tracks now spread over the seven slots under a row and buses stand 0.7 um
   apart, which halves that coupling and gives 1.83% at ff_hot and 2.74% at
   ss_cold (extracted array, same command) for 7.5% more area.

5.4 Substrate of the array left floating
   The first drawn array had no substrate contact, and its extraction held
   a node untied_substrate with 302 fF to the array's nets, 12.6 fF to each
   top plate and 47.6 fF to each 256-unit bottom plate. The extracted
   netlist ties that node to ground through 1 mohm, and the benches hold
   vssa at ground, so the benches saw it as vssa. A ring of ptap contacts
   on Metal1 now surrounds the array, tied to vssa on Metal5, and the
   extraction puts that capacitance on vssa. The weight rows moved by
   0.0001 of the tier tolerance (``signoff run signoff/sirca_cdac.toml``,
   24 December 2026, extracted array). scripts/substrate_check.tcl fails
   an extracted netlist that holds a floating substrate node.

5.5 The 256-unit group light against the three after it
   A transistor scan around mid-scale showed code 511 only 0.375 to 0.5 LSB
   wide, every code below mid-scale shifted against those above it. Near
   zero input the first step pulls down one side's 256-unit group and the
   next three steps the other side's 128, 64 and 64-unit groups, so the
   codes either side of mid-scale part by twice the difference between the
   two. The weight bench on the extracted array alone shows it, so the loss
   is in the drawn array and not on the plates' other loads. The row
   weights_units now judges each group against its ideal multiple of the
   mean unit step, within 0.05 of a unit step.

   The extracted netlist gave the 256-unit group's bottom plate 0.2881 fF a
   unit of wiring capacitance to its top plate, against 0.2913 to 0.2942 fF
   for the 128, 64 and 64-unit groups, which accounts for the bench's weights
   within 0.004 of a unit step. A scratch extraction of the P side with each
   unit's bottom plate a net of its own, and no tracks, gave 0.275 fF a unit
   inside the array and 0.250 fF in the outermost rows, 0 and 38. Each unit
   takes fringe capacitance from the TopMetal1 strips of the rows beside it,
   and an outermost unit faces the dummy ring's strip, which is on vssa.
   The 30 units of those rows, all in the 256-unit group, lost 0.91 fF. The
   Metal4 tracks add 0.011 to 0.014 fF a unit, more where a row holds
   several groups. No TopMetal1 can be added there, since the strips already
   stand at the 1.64 um of TM1.b, so the mend widens the Metal5 plates of the
   outer rows into the gaps under their own strip.

   The table gives each attempt's errors in unit steps from the weight bench
   at tt (``signoff sim signoff/sirca_cdac.toml weights``, 25 December 2026,
   extracted array).

   ===  ==============================================  ======  ======  ======  ======  ==========
   No.  Change to the outer rows                        256     128     64 C3   64 C3C  256 less
                                                                                        the three
   ===  ==============================================  ======  ======  ======  ======  ==========
   0    As drawn                                        -0.143  +0.018  +0.019  +0.052  -0.233
   1    Metal5 across each gap, 1.2 um high             -0.124  +0.011  +0.015  +0.049  -0.199
   2    Plates 0.13 um into each gap, rows 0 and 38     -0.089  -0.003  +0.009  +0.042  -0.136
   3    As 2, and rows 1 and 37                         -0.037  -0.023  -0.002  +0.032  -0.044
   4    As 3, and rows 2 and 36 by 0.07 um              -0.008  -0.035  -0.007  +0.026  +0.007
   ===  ==============================================  ======  ======  ======  ======  ==========

   Attempt 1 gained little, because the bridge took away the plate edges
   under the strip, whose fringe capacitance was nearly what the bridge's
   overlap adds. Attempts 2 to 4 keep the edges and move them 0.13 um into
   the gap, as far as the 0.24 um of M5.e between wide plates allows.
   Attempt 3 met the row at tt with 0.037 but left 0.044 at ff_hot. Attempt 4
   stands in layout/sirca_cdac.tcl. Its worst group is now the 128-unit
   group, 0.035 to 0.038 of a unit step light, and the 256-unit group
   matches the three after it within 0.021. The table gives the row's figure at each corner before
   and after (``signoff run signoff/sirca_cdac.toml -j 1`` after, which ends
   in SIGNOFF PASS with drc and lvs, 25 December 2026, extracted array).

   ========  =============  =============  ==================  ==================
   Corner    weights_units  weights_units  256 less the three  256 less the three
             before         after          before              after
   ========  =============  =============  ==================  ==================
   tt        0.143          0.035          -0.233              +0.007
   ss_cold   0.124          0.038          -0.199              +0.021
   ff_hot    0.160          0.036          -0.261              +0.002
   ========  =============  =============  ==================  ==================

   The mismatch row weights_mismatch went from 0.0584 to 0.0550 of the
   tier tolerance at tt with its 30 samples.

   The project row midscale_dnl judges what a user sees, the widths of codes
   511 and 512 on the whole macro. Its command bench converts six inputs one
   ideal LSB apart at the centres of codes 509 to 514 and plus and minus
   0.55 V in one run of benches/midscale.sp, takes for each of the edges into
   511, 512 and 513 the two neighbouring inputs whose codes hold it, and
   halves the three brackets four times, one run a halving with the three
   middles converted one after another. The first cut of the bench took the
   four centres of codes 510 to 513 as the bracket ends. On the array as
   drawn it stopped at tt, since the centre of code 511 converted to 510 and
   the bracket of the edge into 511 held no edge. Every code below mid-scale
   stood one code low there, so the bench now starts from six ends, which
   hold an edge up to 1.5 LSB from its ideal place, and two edges may share
   a bracket at first.

   The widths are divided by the converter's own LSB, the span of plus and
   minus 0.55 V over its codes. The gain error of about 4.3 % would read as
   -0.04 LSB of DNL on every code against the ideal 1.0 V / 585, which hides
   a code too wide and makes one too narrow look worse. The table gives the
   bench's figures before and after the mend (``signoff sim
   signoff/sirca.toml midscale``, 25 December 2026, extracted array and
   comparator).

   ========  =======  ==========  ==========  =========  ============
   Array     Corner   Code 511    Code 512    Own LSB    midscale_dnl
                      width       width
   ========  =======  ==========  ==========  =========  ============
   As drawn  tt       0.522 LSB   0.913 LSB   1638.3 uV  0.478 LSB
   As drawn  ff_hot   0.393 LSB   0.917 LSB   1631.0 uV  0.607 LSB
   Mended    tt       0.977 LSB   0.977 LSB   1640.7 uV  0.023 LSB
   Mended    ss_cold  0.974 LSB   1.039 LSB   1645.6 uV  0.039 LSB
   Mended    ff_hot   0.852 LSB   0.983 LSB   1631.0 uV  0.148 LSB
   ========  =======  ==========  ==========  =========  ============

   Each edge stands within 1/32 LSB of the middle of its last bracket, so a
   width is good to 1/16 LSB. The bench takes five runs of the fixture, 7.0
   minutes of one thread at ss_cold and 7.1 at tt. At ff_hot code 511 still
   lacks 0.15 LSB, whose cause is not found. The mended array alone gives
   the 256-unit group there within 0.002 unit step of the three after it.
   The model's core block run, with the plates' other loads, gives it 0.06
   to 0.07 unit step heavy on each side (6.4), and the kick row's
   first-decision term is 0.024 LSB. How these add at the edges was not
   worked out.

6. Model
--------

6.1 Group 11 read heavy at ff_hot
   The first model bench read the plates 150 ps after each strobe. At ff_hot
   it gave group 11 a weight of 257.9 units against 256 and an SNDR of
   48.1 dB with 1.29 LSB of DNL, while the whole transistor macro converted
   the eight inputs in steps of 133 to 135 codes (`signoff sim
   signoff/sirca.toml model --corner ff_hot`, 24 December 2026, model from
   blocks with the extracted array). After the strobe the input pair turns
   on, and with the first decision's residue of 0.55 V one device carries
   all the tail current, so its gate takes a kick that the other does not.
   That kick entered the first reading, which sets both the gain and group
   11. The plates are now read 150 ps before the strobe, as the comparator
   holds them. The same run then gives 59.15 dB and 0.433 LSB at ff_hot, and
   60.06 dB and 0.297 LSB at tt.

6.2 Model codes one or two LSB from the transistors
   With the plates read before each strobe the agreement bench gives 1 LSB
   at tt and ss_cold and 2 LSB at ff_hot, where +330.8 mV converts to 712 on
   transistors and to 714 in the model (`signoff sim signoff/sirca.toml
   agreement`, 24 December 2026, extracted array and model). The table
   lists the attempts with the largest code difference at each corner.

   ===  ==============================================  ======  =======  ======
   No.  Model parameters                                tt      ss_cold  ff_hot
   ===  ==============================================  ======  =======  ======
   1    Plates read 150 ps after each strobe            1 LSB   1 LSB    3 LSB
   2    Plates read 150 ps before each strobe           1 LSB   1 LSB    2 LSB
   3    As 2, second offset point at 0.015 V            1 LSB   1 LSB    2 LSB
   ===  ==============================================  ======  =======  ======

   Attempt 3 took the offset's second common mode down to 0.015 V, among
   the 0.013 to 0.034 V at which the last decisions of a conversion fall.
   The offset search gave under 12 uV there too, so the model did not
   change.

   The plates of the transistor conversions at tt and ff_hot, read 150 ps
   before every strobe (the conversion deck with the plates saved, run by
   hand), give the same gain as the block runs within 0.01%. The block
   figures predict the residue along the transistor's own decisions within
   0.9 LSB from the fourth decision on, and the error depends on the input,
   up to 0.86 LSB at -771.8 mV at ff_hot. The weights hold for the path of
   +-551.3 mV on which they were taken, and a replay of +-771.8 mV at tt
   gave group 11 0.6 LSB lighter with the other groups within 0.05 LSB. The
   codes part most where the transistor comparator decides against its
   input. At tt it did so six times in eight conversions, always for the
   opposite of its previous decision and for inputs up to 1.28 mV, at 0.013
   to 0.019 V common mode. At ff_hot one of three such decisions repeated
   the previous one at +0.82 mV. The model's comparator has no memory of its
   last decision. A memory term of 1.0 to 1.3 mV in a hand emulation of
   the model gives 1 LSB at tt and ss_cold and still 2 LSB at ff_hot. That
   memory term is withdrawn.

   A fixture of the comparator alone, its plates at 0.015 V common mode
   driven through 100 ohm or floating on 2.4 pF, decided correctly at
   plus and minus 0.1 mV after a 20 mV decision of either sign at all three
   corners (review runs of 24 December 2026, schematic). The comparator has
   no memory at that level, and a decision memory is not the cause. The
   decisions against the input came from the plates moving during the
   comparator's integration window in proportion to the sides' imbalance
   (7.1), which a reading before the strobe cannot see.

   Attempt 4 widened the driver PMOS (7.1), gave the model the three kick
   terms of its own kick block run, and ran the agreement bench's
   transistor deck at XSPICE's own truncation tolerance instead of xtrtol
   70 (2.5). The agreement bench then gave 1 LSB at every corner
   (`signoff sim signoff/sirca.toml agreement`, 25 December 2026, extracted
   array with its substrate tied, schematic comparator).

   ===  ==============================================  ======  =======  ======
   No.  Model parameters                                tt      ss_cold  ff_hot
   ===  ==============================================  ======  =======  ======
   4    Kick terms, driver PMOS four times the NMOS     1 LSB   1 LSB    1 LSB
   ===  ==============================================  ======  =======  ======

   With the drawn comparator extracted as well, the sign-off run of the CI
   run of 25 December 2026 gives 1 LSB at every corner again.

   Attempt 4 changed the kick terms, the drivers and the deck together. To
   show which closed it, the agreement bench ran as it stands on the
   whole-macro decks' one converged control (2.7), and its model side ran
   again with the three kick terms zeroed in a copy of the run's parameter
   file (`signoff sim signoff/sirca.toml agreement` at each corner, then
   the bench's own model build on the inputs the transistor run sampled,
   outside the sign-off, 25 December 2026, extracted array and comparator).

   ===  ==============================================  ======  =======  ======
   No.  Model parameters                                tt      ss_cold  ff_hot
   ===  ==============================================  ======  =======  ======
   5    As 4, converged deck                            1 LSB   1 LSB    1 LSB
   6    As 5, kick terms zeroed                         1 LSB   1 LSB    1 LSB
   ===  ==============================================  ======  =======  ======

   The table gives the codes of both runs, transistors first.

   ==========  ===========  =======  ========  ===========  =======  ========  ===========  =======  ========
   Input       tt                              ss_cold                         ff_hot
   ----------  ------------------------------  ------------------------------  ------------------------------
   \           Transistors  Kick on  Kick off  Transistors  Kick on  Kick off  Transistors  Kick on  Kick off
   ==========  ===========  =======  ========  ===========  =======  ========  ===========  =======  ========
   -771.8 mV   40           41       40        42           42       42        37           37       38
   -551.3 mV   175          175      175       176          176      176       173          173      173
   -330.8 mV   309          309      309       310          310      310       308          308      308
   -110.3 mV   444          444      444       444          444      444       443          444      444
   +110.3 mV   579          579      579       578          579      579       579          579      579
   +330.8 mV   713          714      714       712          713      713       714          715      715
   +551.3 mV   847          848      848       846          847      847       849          850      849
   +771.8 mV   982          982      982       980          981      981       985          985      985
   ==========  ===========  =======  ========  ===========  =======  ========  ===========  =======  ========

   The kick terms move three model codes by 1 LSB, one at tt and two at
   ff_hot, one each way, and no difference. The fitted terms were a plate
   share of -4.16, -4.33 and -4.03 %, an imbalance term of -0.78, -0.19 and
   +0.60 uV a unit and a first term of 0.019, 0.015 and 0.038 mV at tt,
   ss_cold and ff_hot. Agreement was closed by the deck and the drivers,
   which changed together in attempt 4, and not by the kick terms. The
   model keeps the terms, which its kick block run measures at every
   corner.

6.3 Inputs with a unit read as numbers
   The model side of the agreement bench read each input with a bare %f, so
   a line such as 0.330769V converted as 0.330769 and the unit passed
   unseen. Its test with a garbled inputs file caught it. A line must now
   hold one number alone, and the test passes.

6.4 Weights taken from plates far from where they act
   The core block run took every group's weight from replays of plus and
   minus 0.55 V. There the first step pulls the P plate down from 0.775 V
   and the N plate from 0.225 V, while near mid-scale both start at 0.5 V.
   The plates' capacitance depends on their voltage, so the weights depend
   on the input. With the mended array the large replays gave the P
   256-unit group 0.532 mV lighter than the 128, 64 and 64-unit groups
   together and the N group 0.066 mV heavier, a step at mid-scale that the
   transistors do not show. The core run now also replays pairs 12.5 LSB
   either side of the transition each group sets. The 256-unit group and
   the groups after the fourth step take plus and minus 12.5 LSB, and the
   128 and the two 64-unit groups take 12.5 LSB either side of 256, 128 and
   64 LSB. The gain and the settling rows still come from plus and minus
   0.55 V. The table gives the model bench's figures at tt before and after
   (``signoff sim signoff/sirca.toml model --corner tt``, 25 December 2026,
   model on block runs with the mended array and the drawn comparator,
   both extracted).

   ========================  ================  =========
   Figure                    Replays of        Replays near
                             0.55 V            each transition
   ========================  ================  ================
   P 256 less the three      -0.532 mV         +0.073 mV
   N 256 less the three      +0.066 mV         +0.074 mV
   sndr                      60.38 dB          60.43 dB
   Model DNL                 0.303 LSB         0.368 LSB
   kick                      0.0129 LSB        0.0129 LSB
   Unsettled DAC error       0.660 %           0.671 %
   Strobes unresolved        0                 1
   Run time, one thread      155 s             275 s
   ========================  ================  ================

   With the replays near each transition the two sides agree within
   0.04 mV, and each 256-unit group stands 0.045 unit step heavy against the
   three after it, within the 0.05 that the row weights_units gives the
   array alone. The unresolved strobe is a fast strobe of the replay at
   115.5 LSB on a plate difference of 0.51 mV, and the median resolve time
   moved by 9 ps. The ten replays take two minutes more a corner in the
   model and agreement benches. The same bench after the change gives
   60.75 dB at ss_cold and 59.78 dB at ff_hot, with kick at 0.009 and
   0.024 LSB (``signoff sim`` at each corner, 25 December 2026), against
   58.45 dB at ff_hot in the sign-off run of the CI run of 25 December 2026
   on the array as drawn.
=======
6.5 Kick replay stopped at fs, 85 C, 1.32 V
   The model bench at fs, 85 C, 1.32 V with typical passives stopped in its
   kick replay with "Timestep too small" at 624.95 ns, naming node vref.
   The same corner with bcs or wcs passives ran through (`signoff sim` of
   the model bench on a configuration with these corners, 25 December 2026,
   extracted array and comparator). At that instant the comparator was
   regenerating the settled strobe of the ninth step at +330.8 mV, its
   plates at 0.03 to 0.05 V common mode and its latch nodes at 0.45 and
   0.35 V. No node was out of range, and vref had moved by 2 mV over the
   last ten steps, so vref only named the node whose convergence test
   failed last. The replays run at reltol 1e-3 with a step limit of 200 ps,
   and the steps had grown from 40 to 160 ps while the latch regenerated,
   until Newton failed at every step down to 2.5e-22 s. The table gives the
   attempts on a copy of the failed deck, each from 600 to 640 ns or to the
   stop.

   ===  ==================================  ================  =======
   No.  Replay                              Outcome           Time
   ===  ==================================  ================  =======
   0    reltol 1e-3, 200 ps                 stopped, 625 ns   46 s
   1    reltol 1e-4, 200 ps                 ran to 640 ns     92 s
   2    reltol 1e-3, 100 ps                 ran to 640 ns     50 s
   3    reltol 1e-3, 100 ps, whole replay   ran to the stop   68 s
   ===  ==================================  ================  =======

   Both replays of the block runs, the core's and the kick's, now limit the
   step to 100 ps. The whole kick replay took 68 s at the failing corner,
   against 63 s at 200 ps with bcs passives there, where reltol 1e-4 doubles
   the time. In the agreement runs at tt, ss_cold and ff_hot the kick
   replay took 64 to 71 s and the core replay 33 to 37 s. The kick terms of
   the whole replay at the failing corner are a plate share of -3.95 %, an
   imbalance term of -1.60 uV a unit and a first term of 0.0152 mV
   (0.0089 LSB). The skew crossings (scripts/crossings.tcl, set skew) run
   the model bench with this replay. At the crossing fs_hot, with bcs
   passives, the imbalance term is -1.67 uV a unit, 0.32 mV at the 193.5
   units of a conversion at +330.8 mV, twice the 0.15 mV for which the
   drivers' ratio was chosen (7.1). It acts as a gain error, which the
   transfer row and the model's SNDR carry there (doc/crossings.rst).

7. Drivers
----------

7.1 Plates moved with the sides' imbalance at the strobe
   The whole macro at +330.8 mV showed the plate difference moving by 0.3
   to 1.4 mV after each of the last six strobes, with the opposite sign at
   -330.8 mV. Replays of the core block run, with the plates averaged over
   the comparator's integration window (the kick block run of the model
   bench, run by hand on 24 December 2026 at each corner, extracted array,
   schematic drivers and comparator), fitted the move of the late strobes
   to three terms. A share of the plate difference itself is harmless,
   since it moves no decision. A term that follows the first decision
   alone would step the transfer at mid-scale. A term in proportion to the
   units down on P less those down on N acts as a gain error.

   At the strobe the input pair's gate charge kicks both top plates by 5 mV
   within 200 ps. The kick reaches the bottom plates, which the drivers
   hold through their on-resistance, a plate at vref through a PMOS twice
   the NMOS width and a plate at ground through the NMOS. The PMOS held its
   plates more loosely, so the side with more plates at vref moved about
   7 % more. Replays with the reference ideal at the core moved the figure
   little, and replays with every driver ten times wider took most of it
   away. Conversions either side of mid-scale hold nearly the same units
   down on each side, and there the move was below 0.02 mV, so the
   comparator has no memory of the first decision at that level.

   The table gives the fitted terms for each driver size. The imbalance
   term is given at 193.5 units, the imbalance of a conversion at
   +330.8 mV.

   ===  ===================  ========  ============  ==============  ============
   No.  Driver PMOS          Corner    Plate share   Imbalance term  First term
   ===  ===================  ========  ============  ==============  ============
   0    Twice the NMOS       tt        -4.26 %       -0.826 mV       -0.016 mV
   0    Twice the NMOS       ss_cold   -4.22 %       -0.603 mV       -0.009 mV
   0    Twice the NMOS       ff_hot    -4.23 %       -0.778 mV       -0.009 mV
   1    NMOS twice as wide   tt        -3.94 %       -1.291 mV       0.016 mV
   2    Four times the NMOS  tt        -3.63 %       -0.145 mV       0.015 mV
   2    Four times the NMOS  ss_cold   -3.72 %       -0.075 mV       0.012 mV
   2    Four times the NMOS  ff_hot    -3.62 %       -0.014 mV       0.031 mV
   3    Five times the NMOS  tt        -3.49 %       -0.007 mV       0.023 mV
   3    Five times the NMOS  ss_cold   -3.62 %       0.033 mV        0.017 mV
   3    Five times the NMOS  ff_hot    -3.49 %       0.141 mV        0.040 mV
   ===  ===================  ========  ============  ==============  ============

   Attempt 2 stands in the cell, since it keeps the imbalance term below
   0.15 mV at every corner where attempt 3 overshoots at ff_hot. The model
   now carries all three terms from its own kick block run, and the project
   row kick holds the first term to 0.15 LSB.
