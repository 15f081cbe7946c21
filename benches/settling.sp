Sirca settling bench: DAC, drivers, reference network and comparator load
* =============================================================================
* settling.sp  Unsettled DAC error at each strobe
* =============================================================================

.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

* -----------------------------------------------------------------------------
* Schedule
* -----------------------------------------------------------------------------

* Decision k is registered at t0 + k period and its group switches after the
* logic's clock-to-output, modelled by tcq. The next strobe falls half a
* period after the register edge. s1 to s12 give the side (1 for P) that
* decisions 1 to 12 switch.
.param tper = 8.3333n
.param t0   = 2n
.param tcq  = 0.35n
.param tedge = 100p
.param s1=1 s2=1 s3=1 s4=1 s5=1 s6=1 s7=1 s8=1 s9=1 s10=1 s11=1 s12=1

* -----------------------------------------------------------------------------
* Supplies and reference
* -----------------------------------------------------------------------------

vdda  vdda 0 {vdd}
vddd  vddd 0 {vdd}
vrefs vref_source 0 {vref}
rref  vref_source vref 50

* -----------------------------------------------------------------------------
* Control path
* -----------------------------------------------------------------------------

* Each control line is driven by the kit inverter that is the output stage of
* the logic's buffer, from the complement of its decision.
vsp11 sp11 0 pulse({vdd} {vdd*(1-s1)}   {t0+1*tper+tcq}  {tedge} {tedge} 1u 2u)
vsn11 sn11 0 pulse({vdd} {vdd*s1}       {t0+1*tper+tcq}  {tedge} {tedge} 1u 2u)
vsp10 sp10 0 pulse({vdd} {vdd*(1-s2)}   {t0+2*tper+tcq}  {tedge} {tedge} 1u 2u)
vsn10 sn10 0 pulse({vdd} {vdd*s2}       {t0+2*tper+tcq}  {tedge} {tedge} 1u 2u)
vsp9  sp9  0 pulse({vdd} {vdd*(1-s3)}   {t0+3*tper+tcq}  {tedge} {tedge} 1u 2u)
vsn9  sn9  0 pulse({vdd} {vdd*s3}       {t0+3*tper+tcq}  {tedge} {tedge} 1u 2u)
vsp8  sp8  0 pulse({vdd} {vdd*(1-s4)}   {t0+4*tper+tcq}  {tedge} {tedge} 1u 2u)
vsn8  sn8  0 pulse({vdd} {vdd*s4}       {t0+4*tper+tcq}  {tedge} {tedge} 1u 2u)
vsp7  sp7  0 pulse({vdd} {vdd*(1-s5)}   {t0+5*tper+tcq}  {tedge} {tedge} 1u 2u)
vsn7  sn7  0 pulse({vdd} {vdd*s5}       {t0+5*tper+tcq}  {tedge} {tedge} 1u 2u)
vsp6  sp6  0 pulse({vdd} {vdd*(1-s6)}   {t0+6*tper+tcq}  {tedge} {tedge} 1u 2u)
vsn6  sn6  0 pulse({vdd} {vdd*s6}       {t0+6*tper+tcq}  {tedge} {tedge} 1u 2u)
vsp5  sp5  0 pulse({vdd} {vdd*(1-s7)}   {t0+7*tper+tcq}  {tedge} {tedge} 1u 2u)
vsn5  sn5  0 pulse({vdd} {vdd*s7}       {t0+7*tper+tcq}  {tedge} {tedge} 1u 2u)
vsp4  sp4  0 pulse({vdd} {vdd*(1-s8)}   {t0+8*tper+tcq}  {tedge} {tedge} 1u 2u)
vsn4  sn4  0 pulse({vdd} {vdd*s8}       {t0+8*tper+tcq}  {tedge} {tedge} 1u 2u)
vsp3  sp3  0 pulse({vdd} {vdd*(1-s9)}   {t0+9*tper+tcq}  {tedge} {tedge} 1u 2u)
vsn3  sn3  0 pulse({vdd} {vdd*s9}       {t0+9*tper+tcq}  {tedge} {tedge} 1u 2u)
vsp2  sp2  0 pulse({vdd} {vdd*(1-s10)}  {t0+10*tper+tcq} {tedge} {tedge} 1u 2u)
vsn2  sn2  0 pulse({vdd} {vdd*s10}      {t0+10*tper+tcq} {tedge} {tedge} 1u 2u)
vsp1  sp1  0 pulse({vdd} {vdd*(1-s11)}  {t0+11*tper+tcq} {tedge} {tedge} 1u 2u)
vsn1  sn1  0 pulse({vdd} {vdd*s11}      {t0+11*tper+tcq} {tedge} {tedge} 1u 2u)
vsp0  sp0  0 pulse({vdd} {vdd*(1-s12)}  {t0+12*tper+tcq} {tedge} {tedge} 1u 2u)
vsn0  sn0  0 pulse({vdd} {vdd*s12}      {t0+12*tper+tcq} {tedge} {tedge} 1u 2u)

xbp11 ctl_p11 sp11 vddd 0 sg13g2_inv_2
xbn11 ctl_n11 sn11 vddd 0 sg13g2_inv_2
xbp10 ctl_p10 sp10 vddd 0 sg13g2_inv_2
xbn10 ctl_n10 sn10 vddd 0 sg13g2_inv_2
xbp9  ctl_p9  sp9  vddd 0 sg13g2_inv_2
xbn9  ctl_n9  sn9  vddd 0 sg13g2_inv_2
xbp8  ctl_p8  sp8  vddd 0 sg13g2_inv_2
xbn8  ctl_n8  sn8  vddd 0 sg13g2_inv_2
xbp7  ctl_p7  sp7  vddd 0 sg13g2_inv_2
xbn7  ctl_n7  sn7  vddd 0 sg13g2_inv_2
xbp6  ctl_p6  sp6  vddd 0 sg13g2_inv_2
xbn6  ctl_n6  sn6  vddd 0 sg13g2_inv_2
xbp5  ctl_p5  sp5  vddd 0 sg13g2_inv_2
xbn5  ctl_n5  sn5  vddd 0 sg13g2_inv_2
xbp4  ctl_p4  sp4  vddd 0 sg13g2_inv_2
xbn4  ctl_n4  sn4  vddd 0 sg13g2_inv_2
xbp3  ctl_p3  sp3  vddd 0 sg13g2_inv_2
xbn3  ctl_n3  sn3  vddd 0 sg13g2_inv_2
xbp2  ctl_p2  sp2  vddd 0 sg13g2_inv_2
xbn2  ctl_n2  sn2  vddd 0 sg13g2_inv_2
xbp1  ctl_p1  sp1  vddd 0 sg13g2_inv_2
xbn1  ctl_n1  sn1  vddd 0 sg13g2_inv_2
xbp0  ctl_p0  sp0  vddd 0 sg13g2_inv_2
xbn0  ctl_n0  sn0  vddd 0 sg13g2_inv_2

* -----------------------------------------------------------------------------
* Array
* -----------------------------------------------------------------------------

xdrivers ctl_p11 ctl_p10 ctl_p9 ctl_p8 ctl_p7 ctl_p6 ctl_p5 ctl_p4 ctl_p3 ctl_p2 ctl_p1 ctl_p0 ctl_n11 ctl_n10 ctl_n9 ctl_n8 ctl_n7 ctl_n6 ctl_n5 ctl_n4 ctl_n3 ctl_n2 ctl_n1 ctl_n0 botp11 botp10 botp9 botp8 botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0 botn11 botn10 botn9 botn8 botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0 vref 0 sirca_drivers
xcdac topp topn botp11 botp10 botp9 botp8 botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0 botn11 botn10 botn9 botn8 botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0 vref 0 sirca_cdac
xrefcap vref 0 sirca_refcap

* Comparator as input load, strobed at every falling clock edge from t0 + 1.5
* periods on, and its bias
vclock    clock_source 0 pulse(0 {vdd} {t0+1.5*tper} {tedge} {tedge} {tper/2-tedge} {tper})
rclock    clock_source clock_in 100
xclock    cmp_clk clock_in vddd 0 sg13g2_buf_4
xcomparator topp topn cmp_clk dp dn rdy vbp vdda 0 sirca_comparator
xenable   bias_en vddd vddd 0 sg13g2_buf_1
xbias     bias_en vbp vdda 0 sirca_bias
xload_dp  load_dp  dp  vddd 0 sg13g2_buf_1
xload_dn  load_dn  dn  vddd 0 sg13g2_buf_1
xload_rdy load_rdy rdy vddd 0 sg13g2_buf_1

* Top plates start as sampled and then float, as after the sampler opens.
.param icp=0.5 icn=0.5
.ic v(topp)={icp} v(topn)={icn}
* -----------------------------------------------------------------------------
* Runs
* -----------------------------------------------------------------------------

* Each sequence runs at the real period and at three times it. The slow run
* gives the settled value of every step, since its strobe waits 12 ns more.
* Steps 1 to 9 are the groups of 4 units and more. The differential top-plate
* voltage at each strobe goes to steps.txt for the post script.
.control
set numdgt=12
save topp topn
echo "# sequence speed step volts" > steps.txt
* sequence A, input +771.8 mV
alterparam tper=1*8.3333n
alterparam s1=1
alterparam s2=1
alterparam s3=1
alterparam s4=1
alterparam s5=0
alterparam s6=0
alterparam s7=0
alterparam s8=0
alterparam s9=1
alterparam s10=0
alterparam s11=0
alterparam s12=1
alterparam icp=0.8859
alterparam icn=0.1141
reset
tran 20p 90.3n
let vdiff = v(topp) - v(topn)
let k = 0
while k <= 9
  let tstrobe = 2n + (k + 0.5) * 1 * 8.3333n
  meas tran vstrobe find vdiff at=$&tstrobe
  echo "A fast $&k $&vstrobe" >> steps.txt
  let k = k + 1
end
alterparam tper=3*8.3333n
alterparam s1=1
alterparam s2=1
alterparam s3=1
alterparam s4=1
alterparam s5=0
alterparam s6=0
alterparam s7=0
alterparam s8=0
alterparam s9=1
alterparam s10=0
alterparam s11=0
alterparam s12=1
alterparam icp=0.8859
alterparam icn=0.1141
reset
tran 20p 267.0n
let vdiff = v(topp) - v(topn)
let k = 0
while k <= 9
  let tstrobe = 2n + (k + 0.5) * 3 * 8.3333n
  meas tran vstrobe find vdiff at=$&tstrobe
  echo "A slow $&k $&vstrobe" >> steps.txt
  let k = k + 1
end
* sequence B, input +110.3 mV
alterparam tper=1*8.3333n
alterparam s1=1
alterparam s2=0
alterparam s3=0
alterparam s4=1
alterparam s5=0
alterparam s6=0
alterparam s7=0
alterparam s8=0
alterparam s9=1
alterparam s10=0
alterparam s11=1
alterparam s12=0
alterparam icp=0.55515
alterparam icn=0.44485
reset
tran 20p 90.3n
let vdiff = v(topp) - v(topn)
let k = 0
while k <= 9
  let tstrobe = 2n + (k + 0.5) * 1 * 8.3333n
  meas tran vstrobe find vdiff at=$&tstrobe
  echo "B fast $&k $&vstrobe" >> steps.txt
  let k = k + 1
end
alterparam tper=3*8.3333n
alterparam s1=1
alterparam s2=0
alterparam s3=0
alterparam s4=1
alterparam s5=0
alterparam s6=0
alterparam s7=0
alterparam s8=0
alterparam s9=1
alterparam s10=0
alterparam s11=1
alterparam s12=0
alterparam icp=0.55515
alterparam icn=0.44485
reset
tran 20p 267.0n
let vdiff = v(topp) - v(topn)
let k = 0
while k <= 9
  let tstrobe = 2n + (k + 0.5) * 3 * 8.3333n
  meas tran vstrobe find vdiff at=$&tstrobe
  echo "B slow $&k $&vstrobe" >> steps.txt
  let k = k + 1
end
* sequence C, input -330.8 mV
alterparam tper=1*8.3333n
alterparam s1=0
alterparam s2=1
alterparam s3=0
alterparam s4=0
alterparam s5=1
alterparam s6=1
alterparam s7=1
alterparam s8=1
alterparam s9=0
alterparam s10=1
alterparam s11=1
alterparam s12=0
alterparam icp=0.3346
alterparam icn=0.6654
reset
tran 20p 90.3n
let vdiff = v(topp) - v(topn)
let k = 0
while k <= 9
  let tstrobe = 2n + (k + 0.5) * 1 * 8.3333n
  meas tran vstrobe find vdiff at=$&tstrobe
  echo "C fast $&k $&vstrobe" >> steps.txt
  let k = k + 1
end
alterparam tper=3*8.3333n
alterparam s1=0
alterparam s2=1
alterparam s3=0
alterparam s4=0
alterparam s5=1
alterparam s6=1
alterparam s7=1
alterparam s8=1
alterparam s9=0
alterparam s10=1
alterparam s11=1
alterparam s12=0
alterparam icp=0.3346
alterparam icn=0.6654
reset
tran 20p 267.0n
let vdiff = v(topp) - v(topn)
let k = 0
while k <= 9
  let tstrobe = 2n + (k + 0.5) * 3 * 8.3333n
  meas tran vstrobe find vdiff at=$&tstrobe
  echo "C slow $&k $&vstrobe" >> steps.txt
  let k = k + 1
end
.endc

.end
