..
   ============================================================================
   datasheet.rst  Sirca 10-bit 8 MS/s SAR ADC macro
   ============================================================================

Sirca datasheet
===============

1. Description
--------------

Sirca is a 10-bit, 8 MS/s fully differential SAR ADC hard macro on IHP SG13G2
for a 1.2 V supply. Bootstrapped switches sample the input on the top plates of
two arrays of 585 MIM units each. Monotonic switching pulls one capacitor group
on the higher side from the reference to ground after each decision, so the
comparator common mode falls from 0.5 V to within millivolts of ground. Three
redundant groups repeat the weights of bits 3, 6 and 9. A conversion therefore
takes 13 decisions and tolerates an unsettled DAC step within each tier's bound,
which is the binary-scaled error compensation of Chun-Cheng Liu's method
(see "Binary-scaled error compensation method for SAR ADCs", section 3).

A PMOS-input StrongARM comparator with a current-limited tail decides, so that
it keeps working near ground. A beta-multiplier bias on rppd feeds its tail and
is power-gated with the enable. A 120 MHz clock paces the conversion with two
tracking cycles and thirteen decision cycles, 125 ns in all.

2. Ports
--------

The macro has the following ports.

=============  =========  =========  ==================================================
Port           Direction  Domain     Description
=============  =========  =========  ==================================================
vinp, vinn     in         analog     Input, 0.5 V common mode, 1.75 V differential full scale
vref           in         reference  1.0 V reference, fed off the macro through 50 ohm
vdda, vssa     supply     analog     1.08 V to 1.32 V
vddd, vssd     supply     logic      Same level as vdda, kept apart from it
clk            in         logic      120 MHz conversion clock
en             in         logic      Asynchronous enable, low puts the macro to sleep
rst_n          in         logic      Asynchronous reset, active low
data[9:0]      out        logic      Offset binary code, 512 just above zero input
valid          out        logic      One-cycle strobe with each new code
clip           out        logic      The raw code was clamped to 0 or 1023
=============  =========  =========  ==================================================

3. Operation
------------

3.1 Conversion
   A conversion occupies cycles c0 to c14. At the rising edge of c0 every
   bottom plate returns to vref and sample rises. sample falls at the rising
   edge of c2. Decision k is strobed at the falling edge in cycle c(k+1) and
   registered at the next rising edge, where an unresolved decision is taken
   as 0. Decision 13 is registered at the next c0, and the code appears on
   data with valid one cycle later. Conversions run back to back while en is
   high.

   The diagram shows one conversion. Each cycle is 8.33 ns, high for its
   first half, and decision k is strobed while cmp_clk is high in cycle
   c(k+1). ctl changes at the rising edge after each strobe.

   ::

      cycle     c0    c1    c2    c3    c4     ... c14   c0    c1    c2
      clk       ---___---___---___---___---___ ... ---___---___---___---___
      sample    ------------__________________ ... ______------------______
      cmp_clk   _______________---___---___--- ... ___---__________________
      decision                 1     2     3   ...    13
      ctl       ==================X=====X===== ... X=====X=================
      data      ============================== ... ============X===========
      valid     ______________________________ ... ____________------______

   ctl returns every group to vref at the next c0, where sample rises
   again, and data changes with valid in the cycle after it.

3.2 Decoding
   The 13 raw decisions carry the weights 512, 256, 128, 128, 64, 32, 16, 16,
   8, 4, 2, 2 and 1. The code is their sum less 73, clamped to 0 and 1023,
   with clip set when a clamp acted.

3.3 Enable and sleep
   en low clears the synchroniser and the sequencer at once, turns the bias
   off and holds vbp at vdda. Sample and every control are low, so every
   bottom plate sits at vref and the boost capacitors stay charged. Only the
   release of en is synchronised. The first conversion after en tracks for
   ten cycles, so that the bias has 100 ns to start before decision 1, and its
   code appears 26 to 27 cycles after en. A conversion cut short by en never
   asserts valid. A stopped clock does not keep the bias on.

   The diagram shows a wakeup. bias_en follows en at once, and sample rises
   once the release of en has passed the two synchroniser stages.

   ::

      clk       ---___---___---___---___ ... ---___---___ ... ---___---___
      en        ___-------------------------------------------------------
      bias_en   ___-------------------------------------------------------
      sample    _______________------------ ... ---______ ... ____________
                   |  2 to 3   |  ten cycles   | 13 decisions |
      valid     ___________________________________________ ... ___---___
                   |         26 to 27 cycles after en                 |

4. Blocks
---------

Each analog block is one SPICE subcircuit in the folder cells. The table
gives the sizes that set each block's figures.

================  ==============================================================
Cell              Content
================  ==============================================================
sirca_sampler     Two bootstrapped NMOS switches of 9 um with 2 pF boost MIM
                  capacitors, and an always-off dummy switch from each top plate
                  to the opposite input
sirca_cdac        2 x 585 MIM units of 1.6 um square in groups 256 128 64 64 32
                  16 8 8 4 2 1 1, drawn common-centroid with a ring of dummies
sirca_drivers     24 inverters supplied from vref, NMOS 0.3 um to 4 um by group
sirca_comparator  PMOS-input StrongARM with a switched tail of 20 um by 0.4 um,
                  an input pair of 32 um by 0.3 um, latch PMOS of 5 um by 0.2 um,
                  latch NMOS of 1.5 um by 0.4 um and a NOR latch
sirca_bias        Power-gated beta multiplier on rppd with a start-up circuit
sirca_refcap      20 pF of MIM on vref
================  ==============================================================

4.1 Real-number model
   model/sirca_core_model.sv models the analog core with the ports of
   sirca_core, so that the real logic runs around it. It reads a parameter
   file with the core's gain, the 12 group weights of each side, the
   unsettled share of each step, the hold droop, the comparator's offset,
   its drift with common mode, its noise, its resolve time and three terms
   of the strobe's kick on the plates. Noise is drawn at every decision from
   a fixed seed. From the second decision on, the comparator acts on the
   plate difference as it stands over its integration window: the
   difference before the strobe, plus a share of it, plus a term in
   proportion to the units down on P less those down on N, plus a term with
   the sign of the first decision. The model counts the decisions whose
   error exceeds their tier's tolerance. scripts/model_run.tcl converts a
   coherent -1 dBFS tone of 1997 cycles in 4096 codes and a ramp of 16
   conversions a code, and prints SNDR and DNL.

   The table gives the model's figures for parameter files of tests/cases,
   from ``tclsh scripts/model_run.tcl FILE 1 FOLDER`` on 24 December 2026,
   and on 25 December 2026 for the kick (model, seed 1). DNL is the worst
   magnitude, and its sign comes from make test-model, whose weight and kick
   tests check it.

   ==================================  ==========  ==========  ===========
   Parameters                          SNDR        DNL         Expected
   ==================================  ==========  ==========  ===========
   Ideal                               60.91 dB    0 LSB       60.96 dB
   Group 11 half an LSB wide           60.38 dB    +0.499 LSB  +0.5 LSB
   Group 11 half an LSB narrow         60.40 dB    -0.500 LSB  -0.5 LSB
   Noise 0.2 LSB rms, the budget       59.17 dB    0.375 LSB   59.26 dB
   Noise 1 LSB rms                     52.14 dB    0.625 LSB
   Kick 0.25 LSB with first decision   60.47 dB    -0.250 LSB  -0.25 LSB
   ==================================  ==========  ==========  ===========

   The ideal SNDR follows from a 10-bit quantiser at -1 dBFS, 61.96 dB less
   1 dB. DNL from 16 conversions a code carries the sampling spread of the
   noise.

4.2 Model parameters from block runs
   The model bench, ``tclsh scripts/model_bench.tcl`` as the command of
   the bench model, runs the blocks at the corner of the sign-off and then
   the model on their figures. scripts/blocks.tcl writes each block deck on
   the kit models and cells of the run, the extracted array included, and
   writes the parameter file into the run's own folder. The table lists the
   block runs and what each gives the model.

   ==============  ===============================================  ==========================
   Run             Circuit and stimulus                             Parameters
   ==============  ===============================================  ==========================
   core            sirca_core whole, with its comparator clocked,   gain, 24 group weights,
                   replaying conversions of +551.3 and -551.3 mV,   unsettled share, resolve
                   and pairs 12.5 LSB either side of the            time
                   transition each group sets, on the ideal
                   decisions. Each step is strobed half a cycle
                   after it, as the logic does, and once more a
                   cycle later, and the plates are read 150 ps
                   before each strobe.
   kick            sirca_core whole, replaying conversions of       kick_gain,
                   +0.6, -0.6, +193.5 and -193.5 LSB. At each of    kick_imbalance,
                   the last six strobes the plates are read 150 ps  kick_first
                   before it and averaged over the comparator's
                   integration window, from the integrating nodes
                   leaving ground to the latch nodes reaching
                   0.2 V. The move is fitted to the three terms by
                   least squares.
   hold            The hold bench, the outermost input held 70 ns   droop
   noise           The noise bench, .noise of the comparator        noise
                   scaled to its evaluation window
   offset          The offset search at 0.5 V and at 0.05 V         offset and its drift
                   common mode                                      with common mode
   ==============  ===============================================  ==========================

   Every group switches on the P side in one replayed conversion and on the
   N side in the other, since the two inputs of a pair are opposite. The
   gain comes from the first decision at plus and minus 551.3 mV, each
   weight from the settled plates before and after its step in the pair
   near its own transition, where the plates stand when that weight sets a
   code (Design failures, 6.4), and the unsettled share from the early
   strobe against the late one, the worst of the first nine steps. The kick's
   first-decision term, in LSB, is the project's row kick. The agreement
   bench, ``tclsh scripts/agreement_bench.tcl``, makes the same block runs,
   converts the eight DC inputs of the conversion bench on the whole
   transistor macro on the fixture's time-step control, and converts the
   same inputs with the logic around the model. Neither bench reads another's results or keeps a file between
   runs.

4.3 Model figures
   The table gives the block figures and the model's figures at each corner
   from the sign-off run of the CI run of 25 December 2026 (model on block
   runs with the extracted array and comparator, seed 1). Noise is an
   estimate from .noise at every decision.

   ==========================  ==========  ==========  ==========
   Figure                      tt          ss_cold     ff_hot
   ==========================  ==========  ==========  ==========
   Gain                        0.99912     0.99910     0.99910
   Unit step                   1637.4 uV   1643.3 uV   1630.1 uV
   Unsettled share             0.660 %     1.115 %     0.693 %
   Hold droop                  0.003 LSB   0 LSB       0.236 LSB
   Offset                      -0.104 mV   -0.055 mV   -0.165 mV
   Offset drift                0.54 mV/V   0.49 mV/V   0.65 mV/V
   Noise                       206.6 uV    156.2 uV    297.6 uV
   Resolve time                1.557 ns    2.213 ns    1.225 ns
   Kick, plate share           -4.11 %     -4.19 %     -4.00 %
   Kick, imbalance             -0.80 uV    -0.32 uV    +0.54 uV
   Kick, first decision        0.022 mV    0.015 mV    0.039 mV
   SNDR, -1 dBFS at 3.90 MHz   59.36 dB    59.99 dB    58.45 dB
   Worst DNL                   0.413 LSB   0.351 LSB   0.476 LSB
   Decisions beyond tier       0           0           0
   Agreement, largest          1 LSB       1 LSB       1 LSB
   ==========================  ==========  ==========  ==========

   The unit step is the mean weight of one unit over both sides, 4% below
   the 1.709 mV of vref / 585, as the capacitance of the top plates to
   ground divides every step (5.3). The imbalance term is given a unit down
   on P less on N. The offset search resolves 12 uV. The extracted
   comparator's layout leaves it a systematic offset of 0.05 to 0.17 mV.
   The resolve time is the median over the replayed strobes. Every binding
   row of the model meets its limit at every corner, and so does the stretch
   row dnl_stretch (0.6 LSB). The stretch row sndr_stretch (59 dB) misses at
   ff_hot with 58.45 dB, where the comparator noise estimate is largest.
   Agreement holds within 1 LSB at every corner (Design failures, 6.2).

   The plots show the model's spectrum and its DNL and INL at tt from the
   same run, drawn by scripts/plots/model_records.py from the records that
   the model bench wrote.

   .. image:: plots/spectrum.png

   .. image:: plots/linearity.png

4.4 Control logic
   sirca_ctrl sequences the conversion and drives the DAC, and sirca_decode
   adds the 13 decisions with their weights. Besides the logic tests of
   make test, two command benches judge the logic. The bench logic runs
   tests/logic/core_tb.sv in Icarus, the real logic around the core model
   with ideal parameters, and checks every code against the model's input
   across the range and past both ends, clip and the clamp to 0 and 1023,
   the timing of valid, the ten tracking cycles of the first conversion, en
   falling in every cycle of a conversion and returning, and a stopped
   clock. The same bench runs tests/logic/reset_tb.sv, which fails on any
   unknown output after reset. The bench flow runs scripts/flow.tcl, which
   takes the logic through the kit's stock OpenROAD flow with a 120 MHz
   clock on two threads, times the routed layout at the slow corner (1.08 V,
   125 C) and the fast corner (1.32 V, -40 C) with a 5% derate, and counts
   the routing, antenna and layout rule violations.

   The table gives their figures from the sign-off run of the CI run of 25
   December 2026 (RTL, and the routed logic for the flow's rows). The logic bench made
   60,125 checks and the reset test 7,753.

   ================================  ==========  ==========
   Figure                            Value       Limit
   ================================  ==========  ==========
   Failed checks, logic bench        0           0
   Unknown outputs after reset       0           0
   Setup slack, slow corner          0.168 ns    0 ns min
   Setup slack, fast corner          0.651 ns    0 ns min
   Hold slack, slow corner           0.199 ns    0 ns min
   Hold slack, fast corner           0.080 ns    0 ns min
   Violations after routing          0           0
   Standard cells                    394
   Standard cell area                6,924 um2
   Flow run time, two threads        194 s
   ================================  ==========  ==========

   The comparator's answer, due 3 ns after the strobe, reaches the DAC
   control registers through an and2, a buffer, an a22oi and an inverter,
   since every other term of their next state comes from a register (Design
   failures, 4.3). The flow reports the kit's density rules for a whole chip
   after fill, 15 of them, and leaves them to the chip's fill.

5. Layout
---------

5.1 Drawn array
   layout/sirca_cdac.tcl draws sirca_cdac in Magic from the kit's cap_cmim
   generator, and make layout writes the GDS to build/layout. Each side is 39
   rows of 15 units of 1.6 um at a 3.3 um pitch inside a ring of dummy units.
   Each group's units lie symmetric about the array centre. The N side is the
   P side mirrored. Bottom plates reach their groups on Metal4 tracks spread
   under each row and Metal3 buses 0.7 um apart. The top plates run on
   TopMetal1. A ring of ptap contacts on Metal1 surrounds both sides with
   their buses and ports, and via stacks above and below each side tie it
   to the dummy ring's Metal5, which is vssa, so the extraction has no
   floating substrate node. The array's own sign-off (``signoff run
   signoff/sirca_cdac.toml``, CI run of 25 December 2026) passes DRC and LVS
   and gives an area of 19,771 um2.

   Each unit takes fringe capacitance from the TopMetal1 strips of the rows
   beside it. The outermost rows face the dummy ring's strip on vssa
   instead, and all 30 of their units belong to the 256-unit group, which
   stood 0.23 unit steps light against the 128, 64 and 64-unit groups
   together and stepped the transfer at mid-scale. The three outer rows of
   each side widen their Metal5 plates into the gaps under their own strip,
   by 0.13, 0.13 and 0.07 um, which leaves the wide-line space at the
   0.24 um of M5.e (Design failures, 5.5). The table gives each group's
   worst distance from its multiple of the mean unit step, the row
   weights_units, from the array's own sign-off of the CI run of 25
   December 2026 at edd334b (extracted array with the schematic drivers), beside the
   array before the change (``signoff sim``, 25 December 2026).

   ========  =========  ===========  ===========
   Corner    Before     Now          Limit
   ========  =========  ===========  ===========
   tt        0.143      0.0348       0.05
   ss_cold   0.124      0.0378       0.05
   ff_hot    0.160      0.0357       0.05
   ========  =========  ===========  ===========

   The picture shows the drawn array, made by scripts/plots/array_picture.py
   from the GDS that make layout writes.

   .. image:: plots/array.png

5.2 Drawn comparator
   layout/sirca_comparator.tcl draws sirca_comparator in Magic from the
   kit's MOS and cap_cmim generators and wires it by hand. The P and N
   halves are drawn by one procedure and mirrored about the input pair's
   axis, and each net of one half shares its tracks with its twin in
   mirror image, crossing at the axis on Metal4 and Metal2. The input pair
   is drawn in blocks of two 4 um fingers that share their drain, in the
   common-centroid order ABBA BAAB with a dummy finger at each end in the
   pair's n-well. The latch PMOS are one four-finger block each, mirrored
   about the latch nodes, and the integrating capacitors and reset
   switches are mirrored. A ring of substrate contacts on vssa and n-well
   contacts on the tail node tie the cell, so its extraction has no
   floating substrate node. The comparator's own sign-off (``signoff run
   signoff/sirca_comparator.toml``, 25 December 2026) passes DRC and LVS and
   gives an area of 4,975.5 um2.

   Before the comparator was drawn, capacitance was added to each node of
   the schematic in turn and the resolve bench run at ss_cold. The table
   gives the sensitivity, the budget set from it, and the wiring that the
   extraction of the cell as it stands carries (capacitance only, 25
   December 2026).

   ================  ==========  ===========  ==========  ===========
   Node              Estimate    Sensitivity  Budget      Extracted
   ================  ==========  ===========  ==========  ===========
   tail              32 fF       0.006 ns/fF  37 fF       22.6 fF
   integrate_p, _n   3 fF        0.022 ns/fF  5.5 fF      14.9, 14.8 fF
   latch_p, _n       2 fF        0.024 ns/fF  5 fF        9.9, 9.8 fF
   ================  ==========  ===========  ==========  ===========

   The integrating and latch nodes carry three times their budget, most of
   it the drains of the pair and latch facing their sources. The resolve
   time was won back in the circuit instead (Design failures, 3.7). The
   gates after the sense inverters, which offset never sees, are sized for
   speed, the balance switch shares its charge onto the tail gate sooner,
   the pair is 32 um and the latch PMOS 5 um by 0.2 um. More tail current
   did not help, since at ss_cold and 0.5 V common mode the pair and not the
   tail limits the current. Each capacitance of a P net matches its N twin
   within 0.31 fF, where 5 fF more on one side turned every 1 LSB strobe at
   ss_cold before the halves were mirrored.

   The kit's extraction carries no n-well to substrate capacitance. The
   bench wells of the comparator's configuration reads each n-well of the
   drawn cell from its GDS (scripts/wells.py), takes its capacitance from
   its area and perimeter and the kit's n-well to substrate junction
   dsub_2kv_mod at zero reverse voltage, adds it to the extraction and runs
   the resolve deck. The two wells on the tail carry 17.9, 22.6 and 26.9 fF
   at -40, 27 and 85 C, and the three on vdda 26.1 to 39.2 fF. A 0.4 um tail
   charges the tail and its wells sooner at the strobe than 0.5 um (Design
   failures, 3.8). The table gives the
   resolve time of 50 mV with and without the wells from the comparator's
   own sign-off of the CI run held to two cores of 25 December 2026 at
   c23c6a2, the same as at edd334b, and at the crossing ss_bcs from
   ``signoff sim`` of the comparator's configuration at that corner (25
   December 2026, extracted comparator).

   ========  ===========  ===========  ==========
   Corner    No wells     Wells        Limit
   ========  ===========  ===========  ==========
   tt        1.494 ns      1.569 ns      3 ns
   ss_cold   2.659 ns      2.736 ns      3 ns
   ff_hot    1.071 ns      1.139 ns      3 ns
   ss_bcs    2.714 ns     2.796 ns     3 ns
   ========  ===========  ===========  ==========

5.3 Extracted parasitics
   The table compares each top plate's parasitic capacitance in the
   extraction of the sign-off run of 24 December 2026 (capacitance only)
   with the estimate that the schematic carried before the array was drawn.

   =================================  ===========  ==========
   Top plate to                       Estimate     Extracted
   =================================  ===========  ==========
   Ground (vssa)                      50 fF        44.6 fF
   Bottom plates beyond the units     none         182 fF
   vref                               none         0.3 fF
   =================================  ===========  ==========

   Capacitance to ground divides every DAC step alike, so it lowers the
   DAC's full-scale step to 0.981 of vref at tt in the weight bench and
   raises the code's gain by the same share. The tier tolerances are
   fractions of the steps, so they scale with them and keep their size in
   LSB. Coupling to the bottom plates switches with its group and adds to
   that group's weight. The weight bench measures both, and the worst group
   differs from its nominal weight by at most 0.0234 of its tier's tolerance
   (row weights, extracted array). sirca_core adds 10 fF a side for the
   route from the array to the sampler and comparator, an estimate until the
   core is drawn.

   Of the 44.6 fF to vssa, 12.6 fF is the top plate's share of the
   substrate, which the ring ties to vssa. The array drawn before the ring
   gave 32.0 fF to vssa and the same 12.6 fF to a substrate node of its own
   (Design failures, 5.4).

5.4 Area
   The table gives the area of each block. The array's and the comparator's
   figures come from their own sign-offs of 25 December 2026, and the
   logic's from the standard cells of the stock flow in the sign-off run of
   the same day. The other analog blocks are not drawn, so make area
   estimates them from their devices, each MOS finger with 0.5 um of
   diffusion a side and twice that for routing, each MIM with its 0.6 um
   enclosure and spacing. The same estimate gives 9,173 um2 for the array
   against 19,771 um2 drawn and 561 um2 for the comparator's first cut
   against 4,975.5 um2 drawn, so the estimates are low by a factor of 2 for
   MIM and far more for small MOS with their matching and wiring.

   ================  ==========  =============================
   Block             Area        Source
   ================  ==========  =============================
   sirca_cdac        19,771 um2  drawn, array sign-off
   sirca_comparator  4,976 um2   drawn, comparator sign-off
   sirca_refcap      14,496 um2  estimate from devices
   sirca_sampler     3,149 um2   estimate from devices
   sirca_bias        582 um2     estimate from devices
   sirca_drivers     348 um2     estimate from devices
   sirca_logic       6,924 um2   routed, stock flow (4.4)
   Total             50,246 um2
   ================  ==========  =============================

   The total is the sum of the table. It leaves out the space between the
   blocks and the route of the top plates, which wait for the macro's own
   layout.

5.5 Rules measured by the project
   scripts/layout_rules.py measures two of the kit's rules with the
   klayout module, as the command bench rules. It takes each drawn cell's
   GDS with its top cell, prints the worse figure of each rule over all of
   them and names the cell that set it. The bench gives it the drawn array
   and the drawn comparator. The array has no N+ area outside an n-well, so
   the LU.b figure comes from the comparator, whose farthest N+ point lies
   6.45 um from a substrate tie. The smallest space beside a wide line is
   the kit's own, a margin of 0 um, in the array, where the widened plates
   of the outer rows stand (5.1).

6. Characteristics
------------------

Every bench that includes the DAC array or the comparator simulates their
extraction, capacitance only, with every other block as a schematic. The
rows weights and weights_mismatch come from the array's own sign-off,
``signoff run signoff/sirca_cdac.toml``, the comparator's own resolve_time
row is in section 5.2, and the others come from ``signoff run
signoff/sirca.toml``, in the CI run held to two cores of 25 December 2026
at c23c6a2, and the array's rows in the CI run on eight cores of that day at
edb003e (10.2, 10.3). make results writes the table from the last runs.

.. include:: characteristics.rst

The row offset runs 30 mismatch samples at tt, offset_corners 30 at each of
ss_cold and ff_hot, and linearity_mismatch three at tt. The model's rows come
from the model on block runs with the extracted array (4.3), the logic's rows
from RTL and the flow's from the routed logic (4.4). The rows from
resolve_time on are the project's own. Only a sign-off whose last line is
SIGNOFF PASS is signed off. This run ends in SIGNOFF OPEN, with every failure
on the list in signoff/pending.

The plot shows the codes of the eight DC inputs at each corner from the same
run, drawn by scripts/plots/transfer.py from the conversion bench's records.

.. image:: plots/transfer.png

6.1 Gain and input range
   The conversion bench fits a line to the eight codes and gives its slope
   against one code an LSB of input, and the inputs at which it leaves codes
   0 and 1023. The table gives both at each corner from the same run
   (extracted array and comparator).

   ========  ==========  =================  =================
   Corner    Gain error  Input at code 0    Input at code 1023
   ========  ==========  =================  =================
   tt        +4.34 %     -0.838 V           +0.839 V
   ss_cold   +3.94 %     -0.841 V           +0.843 V
   ff_hot    +4.93 %     -0.833 V           +0.835 V
   ========  ==========  =================  =================

   The sampled input stands on the top plates in full, while each DAC step
   is divided by the array and the parasitic capacitance of the top plates
   to ground: the array's own 44.6 fF, the route, the sampler's switches and
   the comparator's 32 um input pair. The code therefore rises about 4 %
   faster than the input, and the usable input is about plus and minus
   0.84 V rather than the 0.875 V of 512 LSB. The bcs corner of ff_hot has
   the smallest MIM capacitance and so the largest gain error. The gain is
   untrimmed, and the transfer rows judge the distance from the ideal code
   with it.

7. Thin margins
---------------

7.1 Hold droop
   hold_droop is 0.236 LSB against 0.25 LSB at ff_hot. With the outermost
   input one plate holds 12 mV, and its switch leaks with a gate-source
   voltage of -12 mV. The dummy switch on that plate sees -0.1 V, so it
   leaks less and cancels only part of the main switch's leakage. The hold
   bench keeps the plate at 12 mV for the whole 70 ns, while in a
   conversion the plates fall toward ground only over the decisions, so the
   bench is harsher than a conversion. A narrower switch would leak less
   but track slower, and track_error sets the switch width (7.4).

7.2 Wakeup error
   wake_error compares the first code after enable with a settled code of
   the same input, and the first code's error is printed beside it in LSB,
   taken from the comparator input at the last decisions. The first
   conversion's input error was 0.221, 0.084 and 0.550 LSB at tt, ss_cold
   and ff_hot in the sign-off run of the CI run of 25 December 2026
   (extracted array and comparator). At ff_hot the first code at -771.8 mV
   is 37 against a settled 38, 1 LSB, which the row allows. The code differs
   only when the input lies near a code transition, and the gain error of
   6.1 moves the outermost input near one. The first conversion starts from
   the sleep state, so its plates leak from another level than those of a
   settled conversion, and half an LSB of input error is what that
   difference left there.

7.3 Resolve time
   resolve_time is 2.656 ns against 3 ns at ss_cold on the extracted
   comparator, 2.736 ns with its n-wells added (5.2), and 2.716 ns at the
   crossing ss_bcs, 2.796 ns with the wells (CI run held to two cores of 25
   December 2026 at c23c6a2, and make crossings of that day). The tail of
   0.4 um rather than 0.5 um charges the tail node and its wells sooner at
   the strobe, and won 0.28 ns at ss_cold (Design failures, 3.8). It had
   stopped the conversion deck at ss_cold on a time reversal in the Icarus
   shim, which the decks' present control runs through (Design failures,
   2.8). The 3 ns still leaves 1.2 ns of the 4.17 ns half period for the
   register's setup. The noise estimate at ff_hot is 330.5 uV against
   340 uV, since the pair integrates for less time, and it misses at the
   crossing ff_wcs (9).

7.4 Tracking
   track_error reached 0.0986 LSB against 0.1 LSB at the crossing ss_hot_low.
   At ss, 85 C and 1.08 V the bootstrapped switch has the least overdrive and
   the highest mobility loss, so its on-resistance is highest there. The
   switch width trades tracking against the droop of 7.1.

7.5 Offset on fresh seeds
   The latch sizes were chosen on seeds that are among the sign-off's 30. The
   table gives the offset sigma of 200 samples of seed 20261225, which no
   design step used, with its 95% interval from the chi-square law, beside
   the sign-off's 30 seeds (``make fresh-seeds SEED=20261225``, run as
   ``signoff sim signoff/sirca.toml offset --samples 200 --seed 20261225``
   at each corner outside CI, 25 December 2026, extracted comparator with
   the 0.4 um tail).

   ========  =========  =====================  ==================
   Corner    200 seeds  95% interval           Sign-off's 30 seeds
   ========  =========  =====================  ==================
   tt        3.54 mV    3.22 to 3.92 mV        3.72 mV
   ss_cold   3.69 mV    3.36 to 4.09 mV        3.91 mV
   ff_hot    4.01 mV    3.66 to 4.45 mV        4.14 mV
   ========  =========  =====================  ==================

   These runs stepped at 10 ps, the offset deck's earlier limit, and on the
   present 20 ps the sign-off's 30 seeds read 3.76, 3.93 and 4.18 mV (CI
   run held to two cores at c23c6a2). Each upper bound is below 5 mV. A Pelgrom budget from each device
   group's measured sensitivity and the kit's mismatch data gives 4.27 mV at
   tt and 4.76 mV at ff_hot, of which the latch PMOS take 71% and 59% of the
   variance and the latch NMOS 18% and 31% (Design failures, 3.10). The
   budget adds the groups as independent and lies above the sampled sigma.

8. Mismatch
-----------

The table gives the mismatch figures with fixed seeds from the sign-off runs
of the CI run held to two cores of 25 December 2026 at c23c6a2, the array's
from the CI run on eight cores at edb003e, beside the schematic figures of the
sign-off run of 24 December 2026 from before the comparator was drawn. The
extraction renames the devices, so the same seeds draw new samples, and a
sigma of 30 samples carries about 13% of sampling spread.

==================================  ========  ============  ==============  ============================
Figure                              Corner    Value         Before drawing  Source
==================================  ========  ============  ==============  ============================
Offset sigma, 30 samples            tt        3.76 mV       3.29 mV         extracted comparator
Offset sigma, 30 samples            ss_cold   3.93 mV       3.18 mV         extracted comparator
Offset sigma, 30 samples            ff_hot    4.18 mV       4.00 mV         extracted comparator
Worst weight error, 30 samples      all       0.055         0.0584          extracted array
Fitted-line distance, 3 samples     tt        0.607 LSB     0.607 LSB       extracted array and comparator
==================================  ========  ============  ==============  ============================

The offset bench finds each sample's offset by one successive-approximation
transient, four times faster than the bisecting bench it replaced, with which
it agrees within 0.03 mV on the same seeds. The weight error is given as a
share of its tier's tolerance.

9. Corner crossings
-------------------

Both sets ran on 25 December 2026 on the cell as it stands, with the
comparator's 0.4 um tail, the widened outer rows of the array and the decks'
present time-step control (Design failures, 2.9). The comparator resolves
50 mV in 2.716 ns at ss_bcs, where the 0.5 um tail took 3.006 ns, and in
2.796 ns there with its n-wells added (``signoff sim`` of the comparator's
configuration at that corner, 25 December 2026, extracted comparator). The
noise estimate misses 340 uV at ff_wcs with 345.1 uV, which the 0.5 um tail
met with 313.6 uV, and the miss stands in signoff/pending (Design failures,
3.11). At fs_hot the kick's imbalance term is -1.77 uV a unit, twice what
the drivers' ratio was chosen for. It acts as a gain error, which the
transfer rows and the model's SNDR carry.

.. include:: crossings.rst

10. Run times
-------------

10.1 Decks
   Every whole-macro deck takes its time-step control from the fixture,
   xtrtol 32 and a 50 ps step limit, and a test of the benches holds each
   deck to it. XSPICE forces trtol to 1 in a deck with digital devices, so
   the tolerance is set through xtrtol. At reltol 1e-4 this control is
   still twice as tight as ngspice's default at its default reltol, and
   halving both moved no code of the eight inputs at tt, ss_cold or ff_hot
   (Design failures, 2.9). The bench drives the blocks from the logic's
   bridge through the kit inverters that are the output stages of its
   buffers, and reads clk, en and rst_n at the pins. The table gives one
   thread of each whole-macro bench at ss_cold in the sign-off of the CI
   run held to two cores at c23c6a2, beside the sign-off of the CI run at
   edd334b on trtol 1, which ran with eight threads busy. The agreement
   bench holds the block runs of the model bench and a conversion deck.

   ================  ========  ============  ============
   Bench             Corner    trtol 1       xtrtol 32
   ================  ========  ============  ============
   conversion        ss_cold   615 s         166 s
   boundary          ss_cold   592 s         165 s
   wakeup            ss_cold   546 s         147 s
   midscale          ss_cold   1777 s        271 s
   model             ss_cold   374 s         304 s
   agreement         ss_cold   966 s         401 s
   ================  ========  ============  ============

   The mid-scale bench now bisects from the ideal brackets and takes four
   runs of 14 conversions a corner against five of 20, and the offset deck
   steps at 20 ps. The run folders of the macro's rows span 131 thread-minutes
   against 344 at edd334b, of which the offset search takes 22, the agreement
   bench 22, the model bench 16, the conversion decks with their mismatch
   samples 16 and the mid-scale bench 14. The planted faults add 14 minutes
   on two cores.

10.2 Continuous integration
   .ci/run ran in a fresh clone on 25 December 2026 with an empty HOME and a
   copy of shared beside it, at c23c6a2, held to two cores with taskset. The
   macro's configuration took every core and the block configurations
   followed it. The macro ended in SIGNOFF OPEN with resolve_lsb open as
   listed and its three planted faults caught, and the comparator in
   SIGNOFF PASS. The array's configuration stopped on SIGNOFF ERROR, since
   an earlier run of .ci/run, stopped by hand in a clone of the same path,
   had left files in its run folder, and the substrate check that reads its
   extraction failed with it, so the run ended in 394 passed, 2 failed. The
   table gives its phase times beside those of the CI run at edd334b on eight
   cores.

   ========================  ==================  ============
   Phase                     c23c6a2, 2 cores    edd334b, 8
   ========================  ==================  ============
   install                   6 s                 2 s
   build                     5 s                 2 s
   tests                     154 s               131 s
   signoff sirca             4812 s              4869 s
   signoff sirca_cdac        1 s, stopped        617 s
   signoff sirca_comparator  411 s               615 s
   Total                     5389 s              5004 s
   ========================  ==================  ============

   The run held to two cores took 90 minutes. The array's configuration ran
   through in 599 s on one core in the run of 10.3, so on two cores the
   run would take about 97 minutes, against the 100 minutes aimed at
   and the 120 at which a run is cut off.

10.3 On eight cores
   .ci/run ran again in a fresh clone at edb003e, which differs from c23c6a2
   in documents and in project rows of signoff/pending alone, on eight cores
   with an empty HOME. It took 35 minutes against the 30 aimed at and ended
   in 396 passed, 0 failed, with SIGNOFF OPEN for sirca, every failure on the
   list in signoff/pending, and SIGNOFF PASS for sirca_cdac and
   sirca_comparator, whose sign-offs ran beside the macro's on one core each
   in 599 s and 563 s. The macro's sign-off took 1961 s on six workers, of
   which its three planted faults, all caught, took 543 s. Every figure of
   the macro's and the comparator's sign-offs equals that of the run held
   to two cores.

11. Open items
--------------

The items below are open. The first three stand in signoff/pending with
their reasons, and the four checks that stand in for the kit and for signoff
are listed there with reasons that start with 'tool:'. The others are
findings that no row judges.

- 1 LSB near ground resolves in 2.511 ns at ss_cold on the extracted
  comparator against the 2 ns of the timing budget, after the attempts
  recorded in Design failures, sections 3.5 to 3.8, and in 2.631 ns at the
  crossing ss_bcs. It still resolves inside the 4.17 ns half period.
- The noise estimate misses 340 uV at the crossing ff_wcs with 345.1 uV,
  since the 0.4 um tail integrates for less time at fast corners (Design
  failures, 3.11).
- The latch PMOS interdigitated with end dummies and same-layer crossovers
  are drawn but not in the cell. On the sign-off's seeds, which a redraw
  draws anew, their offset missed 5 mV at every corner, and the Pelgrom
  budget of 4.76 mV at ff_hot leaves the offset's margin to be won by the
  latch's size first (7.5, and Design failures, 3.9 and 3.10).
- The kit's DRC deck passes the wide-line spacing and LU.b wrongly,
  signoff's extraction ties a floating substrate to ground, and the kit's
  extraction carries no n-well capacitance. The rule script (5.5), the
  substrate check of CI and the comparator's wells bench (5.2) stand in.
- The integrating and latch nodes of the drawn comparator carry about three
  times the wiring capacitance that their budget allows (5.2). The rows
  pass on speed won elsewhere in the circuit.
- At the skew crossing fs_hot the kick's imbalance term is -1.77 uV a unit,
  twice what the drivers' ratio was chosen for. It acts as a gain error,
  which the transfer rows and the model's SNDR carry (9).
- The sampler, drivers, bias and reference capacitor are not drawn, and
  their areas in 5.4 are estimates.
