Sirca DAC weight bench: group weights of the array with its drivers
* =============================================================================
* dac_weights.sp  Weight of each capacitor group, both sides
* =============================================================================

.include "$ROOT/cells/sirca_drivers.spice"
.include "$ROOT/cells/sirca_refcap.spice"
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

* The top plates float, held only by their capacitance, so the operating
* point needs a shunt. 1 Tohm moves a plate by far less than 1 uV per slot.
.option rshunt=1e12

* -----------------------------------------------------------------------------
* Schedule
* -----------------------------------------------------------------------------

* Groups switch one at a time from vref to ground, 256 first, on both sides
* together. Each slot is ten times the reference network's time constant, so
* every step has settled at the end of its slot.
.param tlead = 5n
.param tslot = 10n
.param tedge = 100p

* -----------------------------------------------------------------------------
* Supplies and reference
* -----------------------------------------------------------------------------

vdda  vdda 0 {vdd}
vddd  vddd 0 {vdd}
vrefs vref_source 0 {vref}
rref  vref_source vref 50
xrefcap vref 0 sirca_refcap

* -----------------------------------------------------------------------------
* Control path
* -----------------------------------------------------------------------------

vsp11 sp11 0 pulse(0 {vdd} {tlead+0*tslot} {tedge} {tedge} 1u 2u)
vsp10 sp10 0 pulse(0 {vdd} {tlead+1*tslot} {tedge} {tedge} 1u 2u)
vsp9  sp9  0 pulse(0 {vdd} {tlead+2*tslot} {tedge} {tedge} 1u 2u)
vsp8  sp8  0 pulse(0 {vdd} {tlead+3*tslot} {tedge} {tedge} 1u 2u)
vsp7  sp7  0 pulse(0 {vdd} {tlead+4*tslot} {tedge} {tedge} 1u 2u)
vsp6  sp6  0 pulse(0 {vdd} {tlead+5*tslot} {tedge} {tedge} 1u 2u)
vsp5  sp5  0 pulse(0 {vdd} {tlead+6*tslot} {tedge} {tedge} 1u 2u)
vsp4  sp4  0 pulse(0 {vdd} {tlead+7*tslot} {tedge} {tedge} 1u 2u)
vsp3  sp3  0 pulse(0 {vdd} {tlead+8*tslot} {tedge} {tedge} 1u 2u)
vsp2  sp2  0 pulse(0 {vdd} {tlead+9*tslot} {tedge} {tedge} 1u 2u)
vsp1  sp1  0 pulse(0 {vdd} {tlead+10*tslot} {tedge} {tedge} 1u 2u)
vsp0  sp0  0 pulse(0 {vdd} {tlead+11*tslot} {tedge} {tedge} 1u 2u)

xbp11 ctl_p11 sp11 vddd 0 sg13g2_buf_2
xbn11 ctl_n11 sp11 vddd 0 sg13g2_buf_2
xbp10 ctl_p10 sp10 vddd 0 sg13g2_buf_2
xbn10 ctl_n10 sp10 vddd 0 sg13g2_buf_2
xbp9  ctl_p9  sp9  vddd 0 sg13g2_buf_2
xbn9  ctl_n9  sp9  vddd 0 sg13g2_buf_2
xbp8  ctl_p8  sp8  vddd 0 sg13g2_buf_2
xbn8  ctl_n8  sp8  vddd 0 sg13g2_buf_2
xbp7  ctl_p7  sp7  vddd 0 sg13g2_buf_2
xbn7  ctl_n7  sp7  vddd 0 sg13g2_buf_2
xbp6  ctl_p6  sp6  vddd 0 sg13g2_buf_2
xbn6  ctl_n6  sp6  vddd 0 sg13g2_buf_2
xbp5  ctl_p5  sp5  vddd 0 sg13g2_buf_2
xbn5  ctl_n5  sp5  vddd 0 sg13g2_buf_2
xbp4  ctl_p4  sp4  vddd 0 sg13g2_buf_2
xbn4  ctl_n4  sp4  vddd 0 sg13g2_buf_2
xbp3  ctl_p3  sp3  vddd 0 sg13g2_buf_2
xbn3  ctl_n3  sp3  vddd 0 sg13g2_buf_2
xbp2  ctl_p2  sp2  vddd 0 sg13g2_buf_2
xbn2  ctl_n2  sp2  vddd 0 sg13g2_buf_2
xbp1  ctl_p1  sp1  vddd 0 sg13g2_buf_2
xbn1  ctl_n1  sp1  vddd 0 sg13g2_buf_2
xbp0  ctl_p0  sp0  vddd 0 sg13g2_buf_2
xbn0  ctl_n0  sp0  vddd 0 sg13g2_buf_2

* -----------------------------------------------------------------------------
* Array
* -----------------------------------------------------------------------------

xdrivers ctl_p11 ctl_p10 ctl_p9 ctl_p8 ctl_p7 ctl_p6 ctl_p5 ctl_p4 ctl_p3 ctl_p2 ctl_p1 ctl_p0
+        ctl_n11 ctl_n10 ctl_n9 ctl_n8 ctl_n7 ctl_n6 ctl_n5 ctl_n4 ctl_n3 ctl_n2 ctl_n1 ctl_n0
+        botp11 botp10 botp9 botp8 botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0
+        botn11 botn10 botn9 botn8 botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0
+        vref 0 sirca_drivers
xcdac    topp topn
+        botp11 botp10 botp9 botp8 botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0
+        botn11 botn10 botn9 botn8 botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0
+        vref 0 sirca_cdac

* Plates start at 1.0 V and fall to about 0 V once every group has switched,
* the range they cover in a conversion.
.ic v(topp)=1.0 v(topn)=1.0

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------

* The top-plate voltage at the end of each slot goes to plates.txt, slot 0
* before the first switch, for the post script.
.control
set numdgt=12
save topp topn
tran 20p 125.5n
echo "# slot topp topn" > plates.txt
let k = 0
while k <= 12
  let tread = 4.9n + k * 10n
  meas tran vp find v(topp) at=$&tread
  meas tran vn find v(topn) at=$&tread
  echo "$&k $&vp $&vn" >> plates.txt
  let k = k + 1
end
.endc

.end
