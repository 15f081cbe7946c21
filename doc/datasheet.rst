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

4. Blocks
---------

Each analog block is one SPICE subcircuit in the folder cells.

================  ==============================================================
Cell              Content
================  ==============================================================
sirca_sampler     Two bootstrapped NMOS switches of 9 um with 2 pF boost MIM
                  capacitors, and an always-off dummy switch from each top plate
                  to the opposite input
sirca_cdac        2 x 585 MIM units of 1.6 um square in groups 256 128 64 64 32
                  16 8 8 4 2 1 1 and a dummy on vref
sirca_drivers     24 inverters supplied from vref, NMOS 0.3 um to 4 um by group
sirca_comparator  PMOS-input StrongARM with a switched tail and a NOR latch
sirca_bias        Power-gated beta multiplier on rppd with a start-up circuit
sirca_refcap      20 pF of MIM on vref
================  ==============================================================

5. Characteristics
------------------

The table gives the worst figure over the corners tt, ss_cold and ff_hot of
the sign-off run of 24 December 2026 (``signoff run signoff/sirca.toml``). Every
figure comes from schematic netlists with estimated wire loads. No layout is
drawn yet, so no figure comes from an extracted layout, and the rows that the
specification sets on the extracted DAC are met on the schematic only. The
model rows wait for the real-number model.

=================================  =============================================  ========  =========  =======  ===============
Row                                Figure                                         Limit     Worst      Corner   Status
=================================  =============================================  ========  =========  =======  ===============
transfer_tt                        Code error of eight DC inputs, typical         48 LSB    15 LSB     tt       met
transfer                           Code error of eight DC inputs                  48 LSB    16 LSB     ff_hot   met
linearity_tt                       Distance from fitted line, typical             2 LSB     0.428 LSB  tt       met
linearity                          Distance from fitted line                      3 LSB     0.428 LSB  tt       met
settling                           Unsettled DAC error at the strobe              5 %       1.20 %     ss_cold  met
offset                             Comparator offset sigma at 0.05 V, 30 samples  5 mV      4.43 mV    tt       met
power                              Analog supply and reference at 8 MS/s          250 uW    88.0 uW    tt       met
wake_time                          Enable to first code                           250 ns    222.3 ns   ss_cold  met
wake_error                         First code against settled code                1 LSB     1 LSB      ff_hot   met
sleep                              Power-down current                             2 uA      0.179 uA   ff_hot   met
startup                            Bias settling from sleep and from discharged   100 ns    29.6 ns    ss_cold  met
sndr                               Model SNDR, -1 dBFS at 3.9 MHz                 56 dB     ..         ..       not built, open
agreement                          Model against transistors                      1 LSB     ..         ..       not built, open
logic_bench                        Self-checking bench around the model           0         ..         ..       not built, open
logic_reset                        Unknown outputs after reset                    0         ..         ..       not built, open
flow_setup, flow_hold, flow_route  Routed control logic                           0         ..         ..       not built, open
resolve_time                       Comparator resolves 50 and 125 mV              3 ns      2.89 ns    ss_cold  met
resolve_sign                       Wrong comparator decisions                     0         0          all      met
resolve_lsb                        Comparator resolves 1 LSB near ground          2 ns      2.37 ns    ss_cold  missed, open
track_error                        Sampler tracking error 5 ns after a full step  0.1 LSB   0.049 LSB  ss_cold  met
hold_droop                         Held differential change over 70 ns            0.25 LSB  0.236 LSB  ff_hot   met
boundary_linearity                 Inputs near the tier bounds, from fitted line  3 LSB     0.404 LSB  tt       met
comparator_noise                   Comparator noise estimate from .noise          340 uV    321 uV     ff_hot   met
=================================  =============================================  ========  =========  =======  ===============

The rows from resolve_time on are the project's own, from its design review.
The offset row runs its mismatch samples at tt alone, and section 6 gives the
other corners. Only a sign-off whose last line is SIGNOFF PASS is signed off. This run ends in
SIGNOFF OPEN, with every failure on the list in signoff/pending.

6. Open items
-------------

The items below are open and stand in signoff/pending with their reasons.

- 1 LSB near ground resolves in 2.37 ns at ss_cold against the 2 ns of the
  timing budget, after three recorded attempts. It still resolves well
  inside the 4.17 ns half period.
- The offset row judges its 30 mismatch samples at tt, where the sigma is
  4.43 mV. The same bench gives 4.31 mV at ss_cold and 5.29 mV at ff_hot
  (``signoff sim`` on 24 December 2026, schematic), so ff_hot exceeds 5 mV.
- The real-number model, its SNDR and agreement benches, the logic bench
  around the model with its reset test, and the flow of the control logic are
  not built yet.
- The DAC array is not drawn yet, so the area is not given and no figure
  comes from an extracted layout.
- The corner crossings outside CI have not been run for every block yet. The
  sampler's tracking and hold benches were run at ss 85 C 1.08 V, ff -40 C,
  ff 85 C 1.08 V and with the opposite passive corners, and met their rows
  there (0.099 LSB of tracking error at ss 85 C 1.08 V is the closest, from
  the schematic in runs of 23 December 2026).
