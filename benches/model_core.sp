Sirca model core bench: gain, group weights and settling at the comparator input
* =============================================================================
* model_core.sp  Replayed conversions through the core and its comparator
* =============================================================================

* A template: scripts/blocks.tcl fills in the paths, then appends the
* schedule of the replayed conversions, the measurement and the end line.
* The core runs whole, the extracted array included, with its comparator
* clocked, so the gate capacitance of each phase is in every figure.
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include "$ROOT/cells/sirca_core.spice"
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

* The top plates float while they hold, so the operating point needs a
* shunt. 1 Tohm moves a plate by far less than 1 uV over a conversion.
* reltol 1e-3 halves the run, which the 50 comparator strobes dominate, and
* moved every plate reading by less than 0.07 LSB against 1e-4 at tt.
.option rshunt=1e12 reltol=1e-3

* -----------------------------------------------------------------------------
* Supplies, reference and bias enable
* -----------------------------------------------------------------------------

vdda    vdda 0 {vdd}
vddd    vddd 0 {vdd}
vrefs   vref_source 0 {vref}
rref    vref_source vref 50
xenable bias_en vddd vddd 0 sg13g2_buf_1

* -----------------------------------------------------------------------------
* Input, 50 ohm a side
* -----------------------------------------------------------------------------

rinp vinp_source vinp 50
rinn vinn_source vinn 50

* -----------------------------------------------------------------------------
* Logic outputs through kit inverters on vddd
* -----------------------------------------------------------------------------

* Each line is driven by the kit inverter that is the output stage of the
* logic's buffer, from the complement that scripts/blocks.tcl writes.

xsample sample  sample_source vddd 0 sg13g2_inv_2
rclock  clock_source clock_in 100
xclock  cmp_clk clock_in      vddd 0 sg13g2_buf_4

xbp11 ctl_p11 sp11 vddd 0 sg13g2_inv_2
xbp10 ctl_p10 sp10 vddd 0 sg13g2_inv_2
xbp9  ctl_p9  sp9  vddd 0 sg13g2_inv_2
xbp8  ctl_p8  sp8  vddd 0 sg13g2_inv_2
xbp7  ctl_p7  sp7  vddd 0 sg13g2_inv_2
xbp6  ctl_p6  sp6  vddd 0 sg13g2_inv_2
xbp5  ctl_p5  sp5  vddd 0 sg13g2_inv_2
xbp4  ctl_p4  sp4  vddd 0 sg13g2_inv_2
xbp3  ctl_p3  sp3  vddd 0 sg13g2_inv_2
xbp2  ctl_p2  sp2  vddd 0 sg13g2_inv_2
xbp1  ctl_p1  sp1  vddd 0 sg13g2_inv_2
xbp0  ctl_p0  sp0  vddd 0 sg13g2_inv_2
xbn11 ctl_n11 sn11 vddd 0 sg13g2_inv_2
xbn10 ctl_n10 sn10 vddd 0 sg13g2_inv_2
xbn9  ctl_n9  sn9  vddd 0 sg13g2_inv_2
xbn8  ctl_n8  sn8  vddd 0 sg13g2_inv_2
xbn7  ctl_n7  sn7  vddd 0 sg13g2_inv_2
xbn6  ctl_n6  sn6  vddd 0 sg13g2_inv_2
xbn5  ctl_n5  sn5  vddd 0 sg13g2_inv_2
xbn4  ctl_n4  sn4  vddd 0 sg13g2_inv_2
xbn3  ctl_n3  sn3  vddd 0 sg13g2_inv_2
xbn2  ctl_n2  sn2  vddd 0 sg13g2_inv_2
xbn1  ctl_n1  sn1  vddd 0 sg13g2_inv_2
xbn0  ctl_n0  sn0  vddd 0 sg13g2_inv_2

* -----------------------------------------------------------------------------
* Core and the logic's loads
* -----------------------------------------------------------------------------

xcore vinp vinn vref vdda 0 sample cmp_clk bias_en
+     ctl_p11 ctl_p10 ctl_p9 ctl_p8 ctl_p7 ctl_p6 ctl_p5 ctl_p4 ctl_p3 ctl_p2 ctl_p1 ctl_p0
+     ctl_n11 ctl_n10 ctl_n9 ctl_n8 ctl_n7 ctl_n6 ctl_n5 ctl_n4 ctl_n3 ctl_n2 ctl_n1 ctl_n0
+     dp dn rdy sirca_core

xload_dp  load_dp  dp  vddd 0 sg13g2_buf_1
xload_dn  load_dn  dn  vddd 0 sg13g2_buf_1
xload_rdy load_rdy rdy vddd 0 sg13g2_buf_1

.ic v(xcore.xcomparator.keep_p_b)={vdd} v(xcore.xcomparator.keep_n_b)=0
