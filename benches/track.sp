Sirca track bench: full-scale input steps on the bootstrapped sampler
* =============================================================================
* track.sp  Differential tracking error after full-scale steps
* =============================================================================

.include "$ROOT/cells/sirca_sampler.spice"
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.include "$ROOT/benches/sampler_fixture.spice"

* -----------------------------------------------------------------------------
* Input steps
* -----------------------------------------------------------------------------

* The plates start at the extremes opposite the input, so the first track
* steps topp up and topn down. The input swaps during the hold, and the
* second track steps both back.
.param tstart  = 5n
.param vlow    = 0.0625
.param vhigh   = 0.9375
.param treturn = 60n

vsourcep source_p 0 pwl(0 {vhigh} {treturn} {vhigh} {treturn+1n} {vlow})
vsourcen source_n 0 pwl(0 {vlow}  {treturn} {vlow}  {treturn+1n} {vhigh})

.ic v(topp)={vlow} v(topn)={vhigh}

* -----------------------------------------------------------------------------
* DAC load
* -----------------------------------------------------------------------------

xdacp topp 0 cap_cmim w=40u l=40u
xdacn topn 0 cap_cmim w=40u l=40u

* -----------------------------------------------------------------------------
* Measurement
* -----------------------------------------------------------------------------

* Errors are taken against the ideal sources, so the 50 ohm is part of the
* path that must settle. The end error is read as sample starts to fall,
* at 90% of vdd, since the falling edge kicks the inputs through the phase
* logic.
.csparam vhalf   = {vdd/2}
.csparam vlate   = {0.9*vdd}
.csparam vsupply = {vdd}
.csparam tperiod = {period}
.csparam tfirst  = {tstart}

.control
save v(topp) v(topn) v(source_p) v(source_n) v(sample) i(vdda)
tran 10p 148n 0 10p

* Plates and sources 5 ns into each track and at its end, for the post script
echo "# edge moment top_p top_n source_p source_n" > track.txt
foreach edge 1 2
  meas tran t_rise when v(sample)=$&vhalf rise=$edge
  meas tran t_fall when v(sample)=$&vlate fall=$edge
  let t_check = t_rise + 5n
  meas tran top_p find v(topp) at=$&t_check
  meas tran top_n find v(topn) at=$&t_check
  meas tran source_dp find v(source_p) at=$&t_check
  meas tran source_dn find v(source_n) at=$&t_check
  echo "$edge check $&top_p $&top_n $&source_dp $&source_dn" >> track.txt
  meas tran top_p find v(topp) at=$&t_fall
  meas tran top_n find v(topn) at=$&t_fall
  meas tran source_dp find v(source_p) at=$&t_fall
  meas tran source_dn find v(source_n) at=$&t_fall
  echo "$edge end $&top_p $&top_n $&source_dp $&source_dn" >> track.txt
end

* One 8 MS/s period of vdda current, from just before the first track
let t_from = tfirst - 1n
let t_to = t_from + tperiod
meas tran supply_current avg i(vdda) from=$&t_from to=$&t_to
let power = -supply_current * vsupply * 1e6

echo "vdda_power_uw = $&power"
.endc

.end
