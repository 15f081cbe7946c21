Sirca offset bench: comparator input offset at 0.05 V common mode
* =============================================================================
* offset.sp  Input-referred offset of one mismatch sample
* =============================================================================

.include "$ROOT/cells/sirca_comparator.spice"
.include "$ROOT/cells/sirca_bias.spice"
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.include "$ROOT/benches/comparator_fixture.spice"

.param period = 8.33333n
.param tedge  = 100p
.param tfirst = 3.8n
.param common = 0.05
.param vdiff  = 0

* -----------------------------------------------------------------------------
* Supplies, enable, clock and inputs
* -----------------------------------------------------------------------------

vdda vdda 0 {vdd}
vddc vdda_comparator 0 {vdd}
vddd vddd 0 {vdd}
venable enable_source 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} {tfirst} {tedge} {tedge} {period/2-tedge} {period})
vsourcep source_p 0 {common+vdiff/2}
vsourcen source_n 0 {common-vdiff/2}

xfixture clock_source enable_source source_p source_n dp dn rdy vbp
+ vdda vdda_comparator vddd comparator_fixture

.ic v(xfixture.xcomparator.keep_p_b)={vdd} v(xfixture.xcomparator.keep_n_b)=0

* -----------------------------------------------------------------------------
* Bisection on the input difference
* -----------------------------------------------------------------------------

* Each trial starts from the operating point and strobes twice, and the
* second decision counts. The sample's mismatch holds across alterparam and
* reset. Fourteen halvings of +-25 mV leave a step of 3 uV.
.csparam vhalf = {vdd/2}

.control
save v(xfixture.cmp_clk) v(dp) v(rdy)
let low = -25e-3
let high = 25e-3
let step = 0
while step lt 14
  let middle = (low + high) / 2
  alterparam vdiff = $&middle
  reset
  tran 10p 18n 0 10p
  meas tran t_reset when v(xfixture.cmp_clk)=$&vhalf fall=2
  let late = (time gt t_reset - 100e-12) * (time lt t_reset)
  let decision = mean(v(dp) * late) / mean(late) gt vhalf
  let ready = mean(v(rdy) * late) / mean(late) gt vhalf
  * An unresolved strobe counts as a low decision, as the logic takes it
  if decision and ready
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end

let offset_mv = (low + high) / 2 * 1e3
echo "offset_mv = $&offset_mv"
.endc

.end
