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

6.3 Inputs with a unit read as numbers
   The model side of the agreement bench read each input with a bare %f, so
   a line such as 0.330769V converted as 0.330769 and the unit passed
   unseen. Its test with a garbled inputs file caught it. A line must now
   hold one number alone, and the test passes.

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
