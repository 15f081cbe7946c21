Sirca noise bench: comparator input-referred noise estimate
* =============================================================================
* noise.sp  Input-referred noise of the comparator, estimated from .noise
* =============================================================================

.include "$ROOT/cells/sirca_comparator.spice"
.include "$ROOT/cells/sirca_bias.spice"
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.include "$ROOT/benches/comparator_fixture.spice"

.param period = 8.33333n
.param tedge  = 100p
.param tfirst = 3.8n
.param common = 0.01
.param clock_dc = 0
.param hold   = 0.2

* -----------------------------------------------------------------------------
* Supplies, enable, clock and inputs
* -----------------------------------------------------------------------------

vdda vdda 0 {vdd}
vddc vdda_comparator 0 {vdd}
vddd vddd 0 {vdd}
venable enable_source 0 {vdd}
vclock clock_source 0 dc {clock_dc} pulse(0 {vdd} {tfirst} {tedge} {tedge} {period/2-tedge} {period})
vsourcep source_p 0 dc {common} ac 1
vsourcen source_n 0 dc {common}

* The plate's own kT/C belongs to the sampling budget, so the gates are driven
* straight from the sources here.
xfixture clock_source enable_source source_p source_n dp dn rdy vbp
+ vdda vdda_comparator vddd comparator_fixture rsource=1m

.ic v(xfixture.xcomparator.keep_p_b)={vdd} v(xfixture.xcomparator.keep_n_b)=0

* -----------------------------------------------------------------------------
* Integration phase frozen for .noise
* -----------------------------------------------------------------------------

* With the clock held high, noiseless 1 kohm loads to a 0.2 V source keep both
* integrating nodes near mid-swing while the pair carries the tail current,
* which is the operating point of the integration phase.
vhold hold_source 0 {hold}
rholdp xfixture.xcomparator.integrate_p hold_source 1k noisy=0
rholdn xfixture.xcomparator.integrate_n hold_source 1k noisy=0

* -----------------------------------------------------------------------------
* Measurement
* -----------------------------------------------------------------------------

* This is an estimate. The integration time comes from the third clocked
* strobe with the holds open, from the integrating nodes leaving ground to
* the latch nodes reaching 0.2 V, where the cross-coupled NMOS pair takes
* over. The input-referred density is integrated from 1 MHz to 1 / (2 x time),
* the noise bandwidth of that integration. Slower drift counts as offset. The
* post script takes the worse of 0.01 V and 0.1 V common mode.
.csparam vsupply = {vdd}
.csparam vhalf   = {vdd/2}

.control
echo "# common bandwidth noise" > noise.txt
foreach level 0.01 0.1
  alterparam common = $level
  alterparam clock_dc = 0
  alterparam hold = 0
  reset
  alter rholdp r = 1e12
  alter rholdn r = 1e12
  save v(xfixture.cmp_clk) v(xfixture.xcomparator.integrate_p) v(xfixture.xcomparator.integrate_n)
  save v(xfixture.xcomparator.latch_p) v(xfixture.xcomparator.latch_n)
  tran 5p 25n 0 5p
  let integrate_mean = (v(xfixture.xcomparator.integrate_p) + v(xfixture.xcomparator.integrate_n)) / 2
  let latch_mean = (v(xfixture.xcomparator.latch_p) + v(xfixture.xcomparator.latch_n)) / 2
  meas tran t_strobe when v(xfixture.cmp_clk)=$&vhalf rise=3
  meas tran t_start when integrate_mean=0.02 rise=1 td=$&t_strobe
  meas tran t_end when latch_mean=0.2 rise=1 td=$&t_strobe
  let f_noise = 1 / (2 * (t_end - t_start))
  set f_noise = "$&f_noise"

  alterparam clock_dc = $&vsupply
  alterparam hold = 0.2
  reset
  noise v(xfixture.xcomparator.integrate_n, xfixture.xcomparator.integrate_p) vsourcep dec 40 1e6 $f_noise
  let noise_level = inoise_total * 1e6
  echo "$level $f_noise $&noise_level" >> noise.txt
end
.endc

.end
