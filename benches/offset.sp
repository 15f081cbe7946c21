Sirca offset bench: comparator input offset at 0.05 V common mode
* =============================================================================
* offset.sp  Input-referred offset of one mismatch sample
* =============================================================================

.include "$ROOT/cells/sirca_comparator.spice"
.include "$ROOT/cells/sirca_bias.spice"
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.include "$ROOT/benches/comparator_fixture.spice"

.param period  = 8.33333n
.param tedge   = 100p
.param tfirst  = 3.8n
.param common  = 0.05
.param range   = 25m
.param halving = 14

* Input moves 0.4 ns into each reset, 0.95 ns of window area
.param twindow = {tfirst + 1.5 * period + 0.4n}
.param cstate  = 1p
.param area    = 0.95n

* -----------------------------------------------------------------------------
* Supplies, enable and clock
* -----------------------------------------------------------------------------

vdda vdda 0 {vdd}
vddc vdda_comparator 0 {vdd}
vddd vddd 0 {vdd}
venable enable_source 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} {tfirst} {tedge} {tedge} {period/2-tedge} {period})

* -----------------------------------------------------------------------------
* Successive approximation of the input difference
* -----------------------------------------------------------------------------

* Strobe 1 warms the comparator and bias up at zero difference and is not
* judged. Strobes 2 to 15 are the search: each starts at the middle of the
* interval still open, and in the reset after strobe n the difference moves
* by range / 2^(n-1), down where dp holds a high decision and up otherwise.
* The NOR latch holds dp through reset, so the move follows the decision
* just taken. Fourteen halvings of +-25 mV leave an interval of 3 uV. The
* state is the charge of an ideal capacitor, fed only inside the windows.
* On seeds 1 to 5 at ss_cold and ff_hot the result agrees within 0.03 mV
* with fourteen bisecting transients that each start from the operating point.
vwindow window 0 pulse(0 1 {twindow} 50p 50p {area-50p} {period})
bhalving halving_step 0 v = {range} * pwr(2, -(floor((time - twindow + period / 2) / period) + 1))
+   * (time < twindow + (halving - 1.5) * period)
bsearch 0 search i = {cstate / area} * v(halving_step) * v(window)
+   * tanh(40 * ({vdd / 2} - v(dp)))
csearch search 0 {cstate}
rsearch search 0 1e15

bsourcep source_p 0 v = {common} + v(search) / 2
bsourcen source_n 0 v = {common} - v(search) / 2

xfixture clock_source enable_source source_p source_n dp dn rdy vbp
+ vdda vdda_comparator vddd comparator_fixture

.ic v(xfixture.xcomparator.keep_p_b)={vdd} v(xfixture.xcomparator.keep_n_b)=0 v(search)=0

* -----------------------------------------------------------------------------
* Records
* -----------------------------------------------------------------------------

* One row a search strobe for the post script: strobe, input difference at
* the strobe, decision just ahead of the register edge, and rdy there.
.csparam vhalf = {vdd/2}
.csparam strobes = {halving}
.csparam tstop = {tfirst + (halving + 1) * period}

.control
save v(xfixture.cmp_clk) v(dp) v(rdy) v(source_p) v(source_n)
* A 20 ps step limit gives the offsets of 10 ps within 0.05 mV a sample
* in 60% of the time (Design failures, 2.9).
tran 20p $&tstop 0 20p
let difference = v(source_p) - v(source_n)
echo "# strobe input decision ready" > offset.txt
let strobe = 1
while strobe le strobes
  let edge = strobe + 1
  meas tran t_strobe when v(xfixture.cmp_clk)=$&vhalf rise=$&edge
  meas tran t_reset when v(xfixture.cmp_clk)=$&vhalf fall=$&edge
  meas tran input find difference at=$&t_strobe
  let late = (time gt t_reset - 100e-12) * (time lt t_reset)
  let decision = mean(v(dp) * late) / mean(late) gt vhalf
  let ready = mean(v(rdy) * late) / mean(late) gt vhalf
  echo "$&strobe $&input $&decision $&ready" >> offset.txt
  let strobe = strobe + 1
end
.endc

.end
