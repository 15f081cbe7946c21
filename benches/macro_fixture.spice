* =============================================================================
* macro_fixture.spice  Sources and loads around the whole macro
* =============================================================================

.include "$ROOT/cells/sirca_core.spice"
.include "$ROOT/benches/sirca_macro.spice"
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

* Top plates float in sleep, held only by junctions, so the operating point
* needs a shunt. 1 Tohm leaks 1 pA, far below an LSB over a conversion.
.option rshunt=1e12

* -----------------------------------------------------------------------------
* Time-step control of every whole-macro deck
* -----------------------------------------------------------------------------

* Each deck runs tran $&time_step and takes its truncation tolerance from
* here, so none can drift. XSPICE forces trtol to 1 whenever a deck holds a
* digital device, so the tolerance is set through xtrtol. Halving both
* (xtrtol 16, 25 ps) moved no code of the eight inputs at tt, ss_cold or
* ff_hot, and neither did xtrtol 8 or 4 (scripts/converged.tcl, Design
* failures, 2.9).
.option xtrtol=32
.csparam time_step = 50p

* Every source starts at 0 V and ramps up over tpower, well before reset ends
* at 5 ns, so the operating point is the unpowered macro, the same for every
* input and corner. Newton did not reach the operating point of the macro
* asleep, whose top plates float on picoamperes (Design failures, 2.6).

* -----------------------------------------------------------------------------
* Defaults, which a deck overrides after the include
* -----------------------------------------------------------------------------

.param tpower = 2n
.param tper  = 8.3333n
.param tedge = 100p
.param ten   = 20n
.param toff  = 1
.param ton   = 2
.param toff2 = 3
.param ton2  = 4
.param toff3 = 5
.param ton3  = 6
.param tstop = 1
.param tgo   = 2
.param tin2  = {ten + 19 * tper}
.param tin3  = {tin2 + 15 * tper}
.param tin4  = {tin3 + 15 * tper}
.param tin5  = {tin4 + 15 * tper}
.param tin6  = {tin5 + 15 * tper}
.param tin7  = {tin6 + 15 * tper}
.param tin8  = {tin7 + 15 * tper}
.param vin1=0 vin2=0 vin3=0 vin4=0 vin5=0 vin6=0 vin7=0 vin8=0

* -----------------------------------------------------------------------------
* Supplies and reference
* -----------------------------------------------------------------------------

vdda   vdda  0 pwl(0 0 {tpower} {vdd})
vddd   vddd  0 pwl(0 0 {tpower} {vdd})
vrefs  vref_source 0 pwl(0 0 {tpower} {vref})
rref   vref_source vref 50

* -----------------------------------------------------------------------------
* Input, 50 ohm a side about 0.5 V
* -----------------------------------------------------------------------------

* Each input is applied half way through the conversion before its own, so
* the source is steady at every sample edge.
vinp_source vinp_source 0 pwl(0 0 {tpower} {0.5+0.5*vin1} {tin2} {0.5+0.5*vin1} {tin2+tedge} {0.5+0.5*vin2} {tin3} {0.5+0.5*vin2} {tin3+tedge} {0.5+0.5*vin3} {tin4} {0.5+0.5*vin3} {tin4+tedge} {0.5+0.5*vin4} {tin5} {0.5+0.5*vin4} {tin5+tedge} {0.5+0.5*vin5} {tin6} {0.5+0.5*vin5} {tin6+tedge} {0.5+0.5*vin6} {tin7} {0.5+0.5*vin6} {tin7+tedge} {0.5+0.5*vin7} {tin8} {0.5+0.5*vin7} {tin8+tedge} {0.5+0.5*vin8})
vinn_source vinn_source 0 pwl(0 0 {tpower} {0.5-0.5*vin1} {tin2} {0.5-0.5*vin1} {tin2+tedge} {0.5-0.5*vin2} {tin3} {0.5-0.5*vin2} {tin3+tedge} {0.5-0.5*vin3} {tin4} {0.5-0.5*vin3} {tin4+tedge} {0.5-0.5*vin4} {tin5} {0.5-0.5*vin4} {tin5+tedge} {0.5-0.5*vin5} {tin6} {0.5-0.5*vin5} {tin6+tedge} {0.5-0.5*vin6} {tin7} {0.5-0.5*vin6} {tin7+tedge} {0.5-0.5*vin7} {tin8} {0.5-0.5*vin7} {tin8+tedge} {0.5-0.5*vin8})
rinp vinp_source vinp 50
rinn vinn_source vinn 50

* -----------------------------------------------------------------------------
* Clock, enable and reset
* -----------------------------------------------------------------------------

* The clock is gated between tstop and tgo, as a microcontroller stops it, by
* its product with a gate signal, which cuts a pulse short as an AND gate
* would. en rises at ten, ton, ton2 and ton3 and falls at toff, toff2 and
* toff3. A deck runs one transient, since d_cosim does not come back after a
* reset.
vclock       clock_source  0 pulse(0 {vdd} 0 {tedge} {tedge} {tper/2-tedge} {tper})
vclock_on    clock_on      0 pwl(0 0 {tpower} {vdd} {tstop} {vdd} {tstop+tedge} 0 {tgo} 0 {tgo+tedge} {vdd})
bclock_gate  clock_gated   0 v = v(clock_source) * v(clock_on) / {vdd}
rclock       clock_gated   clk 50
ven_source   en_source     0 pwl(0 0 {ten} 0 {ten+tedge} {vdd} {toff} {vdd} {toff+tedge} 0
+                                 {ton} 0 {ton+tedge} {vdd} {toff2} {vdd} {toff2+tedge} 0
+                                 {ton2} 0 {ton2+tedge} {vdd} {toff3} {vdd} {toff3+tedge} 0
+                                 {ton3} 0 {ton3+tedge} {vdd})
ren          en_source     en 50
vrst_source  rst_source    0 pwl(0 0 5n 0 {5n+tedge} {vdd})
rrst         rst_source    rst_n 50

* -----------------------------------------------------------------------------
* Macro
* -----------------------------------------------------------------------------

xmacro vinp vinn vref vdda 0 vddd 0 clk en rst_n
+      data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid clip sirca_macro
