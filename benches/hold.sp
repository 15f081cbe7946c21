Sirca hold bench: droop of the held differential during a conversion
* =============================================================================
* hold.sp  Held differential droop at the outermost inputs
* =============================================================================

.include "$ROOT/cells/sirca_sampler.spice"
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.include "$ROOT/benches/sampler_fixture.spice"

* -----------------------------------------------------------------------------
* Input, plus then minus 771.8 mV
* -----------------------------------------------------------------------------

* The input moves after the first hold window, with the switches open, and
* the second track starts from the first conversion's plates.
.param tstart = 5n
.param vcm    = 0.5
.param vside  = 0.3859
.param tswap  = {tstart + 100n}

vsourcep source_p 0 pwl(0 {vcm+vside} {tswap} {vcm+vside} {tswap+1n} {vcm-vside})
vsourcen source_n 0 pwl(0 {vcm-vside} {tswap} {vcm-vside} {tswap+1n} {vcm+vside})

.ic v(topp)={vcm+vside} v(topn)={vcm-vside}

* -----------------------------------------------------------------------------
* DAC load, split
* -----------------------------------------------------------------------------

* Each side is the 40 um plate of the track bench cut in two. The stepped
* part takes 88% of the top-plate capacitance, so a 1.0 V fall of its bottom
* plate brings the higher plate from 0.886 V to 12 to 14 mV, the turn-off
* pedestal included.
xfixedp topp 0       cap_cmim w=14.05u l=14.05u
xsteppp topp bottomp cap_cmim w=37.45u l=37.45u
xfixedn topn 0       cap_cmim w=14.05u l=14.05u
xsteppn topn bottomn cap_cmim w=37.45u l=37.45u

* Bottom plates: each falls from vref after its sample and returns with the
* next track, as the drivers do.
.param tdac   = 1n
.param tfall1 = {tstart + ttrack + tdac}
.param trise1 = {tstart + period}
.param tfall2 = {tstart + period + ttrack + tdac}
vbottomp bottomp_source 0 pwl(0 {vref} {tfall1} {vref} {tfall1+tedge} 0 {trise1} 0 {trise1+tedge} {vref})
vbottomn bottomn_source 0 pwl(0 {vref} {tfall2} {vref} {tfall2+tedge} 0)
rbottomp bottomp_source bottomp 20
rbottomn bottomn_source bottomn 20

* -----------------------------------------------------------------------------
* Measurement
* -----------------------------------------------------------------------------

* The droop window opens 10 ns after the step and lasts 70 ns. Sleep current
* is averaged once the boost capacitors have recharged, 100 ns after the last
* track.
.csparam topen1 = {tfall1 + 10n}
.csparam topen2 = {tfall2 + 10n}
.csparam tsleep = {tfall2 + 100n}

.control
save v(topp) v(topn) i(vdda)
tran 10p 300n 0 50p

* Plates at each hold's opening and 70 ns later, for the post script
echo "# case open_p open_n close_p close_n" > held.txt
let tclose1 = topen1 + 70n
meas tran held_p_open  find v(topp) at=$&topen1
meas tran held_n_open  find v(topn) at=$&topen1
meas tran held_p_close find v(topp) at=$&tclose1
meas tran held_n_close find v(topn) at=$&tclose1
echo "plus $&held_p_open $&held_n_open $&held_p_close $&held_n_close" >> held.txt
let tclose2 = topen2 + 70n
meas tran held_p_open  find v(topp) at=$&topen2
meas tran held_n_open  find v(topn) at=$&topen2
meas tran held_p_close find v(topp) at=$&tclose2
meas tran held_n_close find v(topn) at=$&tclose2
echo "minus $&held_p_open $&held_n_open $&held_p_close $&held_n_close" >> held.txt

let tsleep_end = tsleep + 50n
meas tran sleep_current avg i(vdda) from=$&tsleep to=$&tsleep_end
let sleep = -sleep_current * 1e6

echo "vdda_sleep_ua = $&sleep"
.endc

.end
