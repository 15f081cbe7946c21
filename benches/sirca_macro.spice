* =============================================================================
* sirca_macro.spice  Macro bench top with logic through d_cosim
* =============================================================================

* The logic runs in Icarus through d_cosim. Every logic output that reaches
* a block is driven by a kit inverter on vddd, the output stage of the kit
* buffer of the same strength, from an inverting bridge, and the comparator
* outputs drive kit buffer inputs ahead of the bridge, so each analog block
* sees a real driver and a real load. The code outputs leave the bridge
* directly, since only the deck reads them. Logic power is excluded, since
* vddd is its own supply.
.subckt sirca_macro vinp vinn vref vdda vssa vddd vssd clk en rst_n
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid clip

xcore vinp vinn vref vdda vssa sample cmp_clk bias_en
+     ctl_p11 ctl_p10 ctl_p9 ctl_p8 ctl_p7 ctl_p6 ctl_p5 ctl_p4 ctl_p3 ctl_p2 ctl_p1 ctl_p0
+     ctl_n11 ctl_n10 ctl_n9 ctl_n8 ctl_n7 ctl_n6 ctl_n5 ctl_n4 ctl_n3 ctl_n2 ctl_n1 ctl_n0
+     dp dn rdy sirca_core

* -----------------------------------------------------------------------------
* Logic
* -----------------------------------------------------------------------------

.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sirca_cosim.vvp"] delay=10p
alogic [clk_d en_d rst_n_d dp_d dn_d rdy_d]
+      [sample_d cmp_clk_d bias_en_d ctl_p0_d ctl_p1_d ctl_p2_d ctl_p3_d ctl_p4_d ctl_p5_d ctl_p6_d ctl_p7_d ctl_p8_d ctl_p9_d ctl_p10_d ctl_p11_d ctl_n0_d ctl_n1_d ctl_n2_d ctl_n3_d ctl_n4_d ctl_n5_d ctl_n6_d ctl_n7_d ctl_n8_d ctl_n9_d ctl_n10_d ctl_n11_d data0_d data1_d data2_d data3_d data4_d data5_d data6_d data7_d data8_d data9_d valid_d clip_d] logic

* -----------------------------------------------------------------------------
* Inputs to the logic
* -----------------------------------------------------------------------------

* The clock bridge adds 0.3 ns for the clock tree and clock-to-output of the
* synthesised registers, which d_cosim does not have. The bridges read clk,
* en and rst_n at the pins, where an input buffer would only delay all three
* alike, and read the comparator's outputs through kit buffers, its load.
.model clock_in  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=300p fall_delay=300p
.model logic_in  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p  fall_delay=10p
xsense_dp dp_b    dp     vddd vssd sg13g2_buf_1
xsense_dn dn_b    dn     vddd vssd sg13g2_buf_1
xsense_rd rdy_b   rdy    vddd vssd sg13g2_buf_1
aclk   [clk] [clk_d] clock_in
ainput [en rst_n dp_b dn_b rdy_b] [en_d rst_n_d dp_d dn_d rdy_d] logic_in

* -----------------------------------------------------------------------------
* Outputs of the logic
* -----------------------------------------------------------------------------

* The driven lines leave the bridge inverted and the kit inverters set them
* right. The buffer's first stage is left to the bridge's 50 ps edge, since
* its two devices a line took a fifth of every whole-macro deck's time.
.model logic_out_inverted dac_bridge out_low={vdd} out_high=0 out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p
.model logic_out          dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p
aout_drive [sample_d cmp_clk_d bias_en_d ctl_p0_d ctl_p1_d ctl_p2_d ctl_p3_d ctl_p4_d ctl_p5_d ctl_p6_d ctl_p7_d ctl_p8_d ctl_p9_d ctl_p10_d ctl_p11_d
+     ctl_n0_d ctl_n1_d ctl_n2_d ctl_n3_d ctl_n4_d ctl_n5_d ctl_n6_d ctl_n7_d ctl_n8_d ctl_n9_d ctl_n10_d ctl_n11_d]
+    [sample_l cmp_clk_l bias_en_l ctl_p0_l ctl_p1_l ctl_p2_l ctl_p3_l ctl_p4_l ctl_p5_l ctl_p6_l ctl_p7_l ctl_p8_l ctl_p9_l ctl_p10_l ctl_p11_l
+     ctl_n0_l ctl_n1_l ctl_n2_l ctl_n3_l ctl_n4_l ctl_n5_l ctl_n6_l ctl_n7_l ctl_n8_l ctl_n9_l ctl_n10_l ctl_n11_l] logic_out_inverted
aout [data0_d data1_d data2_d data3_d data4_d data5_d data6_d data7_d data8_d data9_d valid_d clip_d]
+    [data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 valid clip] logic_out

* Kit output stages into the blocks
xdrv_sample  sample  sample_l  vddd vssd sg13g2_inv_4
xdrv_cmp_clk cmp_clk cmp_clk_l vddd vssd sg13g2_inv_4
xdrv_bias_en bias_en bias_en_l vddd vssd sg13g2_inv_1
xdrv_ctl_p11 ctl_p11 ctl_p11_l vddd vssd sg13g2_inv_2
xdrv_ctl_p10 ctl_p10 ctl_p10_l vddd vssd sg13g2_inv_2
xdrv_ctl_p9  ctl_p9  ctl_p9_l  vddd vssd sg13g2_inv_2
xdrv_ctl_p8  ctl_p8  ctl_p8_l  vddd vssd sg13g2_inv_2
xdrv_ctl_p7  ctl_p7  ctl_p7_l  vddd vssd sg13g2_inv_2
xdrv_ctl_p6  ctl_p6  ctl_p6_l  vddd vssd sg13g2_inv_2
xdrv_ctl_p5  ctl_p5  ctl_p5_l  vddd vssd sg13g2_inv_2
xdrv_ctl_p4  ctl_p4  ctl_p4_l  vddd vssd sg13g2_inv_2
xdrv_ctl_p3  ctl_p3  ctl_p3_l  vddd vssd sg13g2_inv_2
xdrv_ctl_p2  ctl_p2  ctl_p2_l  vddd vssd sg13g2_inv_2
xdrv_ctl_p1  ctl_p1  ctl_p1_l  vddd vssd sg13g2_inv_2
xdrv_ctl_p0  ctl_p0  ctl_p0_l  vddd vssd sg13g2_inv_2
xdrv_ctl_n11 ctl_n11 ctl_n11_l vddd vssd sg13g2_inv_2
xdrv_ctl_n10 ctl_n10 ctl_n10_l vddd vssd sg13g2_inv_2
xdrv_ctl_n9  ctl_n9  ctl_n9_l  vddd vssd sg13g2_inv_2
xdrv_ctl_n8  ctl_n8  ctl_n8_l  vddd vssd sg13g2_inv_2
xdrv_ctl_n7  ctl_n7  ctl_n7_l  vddd vssd sg13g2_inv_2
xdrv_ctl_n6  ctl_n6  ctl_n6_l  vddd vssd sg13g2_inv_2
xdrv_ctl_n5  ctl_n5  ctl_n5_l  vddd vssd sg13g2_inv_2
xdrv_ctl_n4  ctl_n4  ctl_n4_l  vddd vssd sg13g2_inv_2
xdrv_ctl_n3  ctl_n3  ctl_n3_l  vddd vssd sg13g2_inv_2
xdrv_ctl_n2  ctl_n2  ctl_n2_l  vddd vssd sg13g2_inv_2
xdrv_ctl_n1  ctl_n1  ctl_n1_l  vddd vssd sg13g2_inv_2
xdrv_ctl_n0  ctl_n0  ctl_n0_l  vddd vssd sg13g2_inv_2

.ends sirca_macro
