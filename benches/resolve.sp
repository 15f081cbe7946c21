Sirca resolve bench: comparator decision time against common mode
* =============================================================================
* resolve.sp  Strobe-to-ready time of the comparator over common mode
* =============================================================================

.include "$ROOT/cells/sirca_comparator.spice"
.include "$ROOT/cells/sirca_bias.spice"
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.include "$ROOT/benches/comparator_fixture.spice"

.param period = 8.33333n
.param tedge  = 100p
.param tfirst = 3.8n

* -----------------------------------------------------------------------------
* Supplies, enable and clock
* -----------------------------------------------------------------------------

vdda vdda 0 {vdd}
vddc vdda_comparator 0 {vdd}
vddd vddd 0 {vdd}
venable enable_source 0 {vdd}

* Every cycle strobes, so the tail gate loads vbp more often than the 13 of 15
* cycles of a conversion.
vclock clock_source 0 pulse(0 {vdd} {tfirst} {tedge} {tedge} {period/2-tedge} {period})

* -----------------------------------------------------------------------------
* Inputs
* -----------------------------------------------------------------------------

* Sixteen strobes a pass, two passes. Each input changes 0.2 ns into a
* cycle, during reset. Common modes 0.50, 0.28 and 0.17 V carry +50, -50,
* +125 and -125 mV, then 0.10 and 0.01 V carry +1.71 and -1.71 mV.
vsourcep source_p 0 pwl(
+    0.000n 0.009145    0.200n 0.525000
+    8.333n 0.525000    8.533n 0.475000
+   16.667n 0.475000   16.867n 0.562500
+   25.000n 0.562500   25.200n 0.437500
+   33.333n 0.437500   33.533n 0.305000
+   41.667n 0.305000   41.867n 0.255000
+   50.000n 0.255000   50.200n 0.342500
+   58.333n 0.342500   58.533n 0.217500
+   66.667n 0.217500   66.867n 0.195000
+   75.000n 0.195000   75.200n 0.145000
+   83.333n 0.145000   83.533n 0.232500
+   91.667n 0.232500   91.867n 0.107500
+  100.000n 0.107500  100.200n 0.100855
+  108.333n 0.100855  108.533n 0.099145
+  116.667n 0.099145  116.867n 0.010855
+  125.000n 0.010855  125.200n 0.009145
+  133.333n 0.009145) r=0
vsourcen source_n 0 pwl(
+    0.000n 0.010855    0.200n 0.475000
+    8.333n 0.475000    8.533n 0.525000
+   16.667n 0.525000   16.867n 0.437500
+   25.000n 0.437500   25.200n 0.562500
+   33.333n 0.562500   33.533n 0.255000
+   41.667n 0.255000   41.867n 0.305000
+   50.000n 0.305000   50.200n 0.217500
+   58.333n 0.217500   58.533n 0.342500
+   66.667n 0.342500   66.867n 0.145000
+   75.000n 0.145000   75.200n 0.195000
+   83.333n 0.195000   83.533n 0.107500
+   91.667n 0.107500   91.867n 0.232500
+  100.000n 0.232500  100.200n 0.099145
+  108.333n 0.099145  108.533n 0.100855
+  116.667n 0.100855  116.867n 0.009145
+  125.000n 0.009145  125.200n 0.010855
+  133.333n 0.010855) r=0

xfixture clock_source enable_source source_p source_n dp dn rdy vbp
+ vdda vdda_comparator vddd comparator_fixture

.ic v(xfixture.xcomparator.keep_p_b)={vdd} v(xfixture.xcomparator.keep_n_b)=0

* -----------------------------------------------------------------------------
* Measurement
* -----------------------------------------------------------------------------

.csparam vhalf = {vdd/2}

.control
save v(xfixture.cmp_clk) v(rdy) v(dp) v(dn)
tran 5p 270n 0 5p

* One row a strobe for the post script. A ready time of 1 s means rdy never
* rose inside the strobe.
compose expected values 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0
compose lsb_case values 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1
echo "# kind expected strobe reset ready stale decision dp_ready dn_ready" > strobes.txt
let strobe = 0
while strobe lt 32
  let edge = strobe + 1
  let index = strobe - 16 * floor(strobe / 16)
  meas tran t_strobe when v(xfixture.cmp_clk)=$&vhalf rise=$&edge
  meas tran t_reset when v(xfixture.cmp_clk)=$&vhalf fall=$&edge

  * First sample with rdy high inside the strobe
  let inside = (time gt t_strobe) * (time lt t_reset)
  let ready = inside * (v(rdy) gt vhalf)
  let t_ready = vecmin(time + (1 - ready))

  * Both outputs at that first sample, which must already agree with the end
  let first = ready * (time eq t_ready)
  let dp_ready = vecmax(first * (v(dp) gt vhalf))
  let dn_ready = vecmax(first * (v(dn) gt vhalf))

  * rdy already high at the strobe would fake a zero time
  let before = (time gt t_strobe - 100e-12) * (time lt t_strobe)
  let stale = vecmax(before * (v(rdy) gt vhalf))

  * Decision just ahead of the register edge
  let late = (time gt t_reset - 100e-12) * (time lt t_reset)
  let decision = mean(v(dp) * late) / mean(late) gt vhalf

  let want = expected[index]
  if lsb_case[index] gt 0
    echo "lsb $&want $&t_strobe $&t_reset $&t_ready $&stale $&decision $&dp_ready $&dn_ready" >> strobes.txt
  else
    echo "large $&want $&t_strobe $&t_reset $&t_ready $&stale $&decision $&dp_ready $&dn_ready" >> strobes.txt
  end
  let strobe = strobe + 1
end
.endc

.end
