Sirca logic through d_cosim, schedule smoke test
* =============================================================================
* cosim_smoke.sp  sirca_cosim schedule check in ngspice
* =============================================================================
* Run from the project root after `make cosim`: ngspice -b tests/logic/cosim_smoke.sp

.param vdd    = 1.2
.param period = 8.33n
.param edge   = 100p

* -----------------------------------------------------------------------------
* Stimulus
* -----------------------------------------------------------------------------
* The comparator answer is fixed at dp high and resolved, so every decision
* is 1, the decoder clamps to 1023 and clip is set.
vclk   clk_source   0 pulse(0 {vdd} 10n {edge} {edge} {period/2-edge} {period})
ven    en_source    0 pulse(0 {vdd} 21n {edge} {edge} 1u 2u)
vrst   rst_source   0 pulse(0 {vdd} 3n  {edge} {edge} 1u 2u)
vdp    dp_source    0 {vdd}
vdn    dn_source    0 0
vrdy   rdy_source   0 {vdd}

rclk   clk_source   clk   100
ren    en_source    en    100
rrst   rst_source   rst_n 100
rdp    dp_source    dp    1k
rdn    dn_source    dn    1k
rrdy   rdy_source   rdy   1k
cclk   clk          0     5f
cen    en           0     5f
crst   rst_n        0     5f
cdp    dp           0     5f
cdn    dn           0     5f
crdy   rdy          0     5f

* -----------------------------------------------------------------------------
* Logic
* -----------------------------------------------------------------------------
ain    [clk en rst_n dp dn rdy] [d_clk d_en d_rst_n d_dp d_dn d_rdy] to_logic

alogic [d_clk d_en d_rst_n d_dp d_dn d_rdy]
+      [d_sample d_cmp_clk d_bias_en
+       d_ctl_p0 d_ctl_p1 d_ctl_p2 d_ctl_p3 d_ctl_p4 d_ctl_p5
+       d_ctl_p6 d_ctl_p7 d_ctl_p8 d_ctl_p9 d_ctl_p10 d_ctl_p11
+       d_ctl_n0 d_ctl_n1 d_ctl_n2 d_ctl_n3 d_ctl_n4 d_ctl_n5
+       d_ctl_n6 d_ctl_n7 d_ctl_n8 d_ctl_n9 d_ctl_n10 d_ctl_n11
+       d_data0 d_data1 d_data2 d_data3 d_data4
+       d_data5 d_data6 d_data7 d_data8 d_data9
+       d_valid d_clip] sirca_logic

aout   [d_sample d_cmp_clk d_bias_en d_ctl_p11 d_ctl_n11 d_data0 d_data9 d_valid d_clip]
+      [sample cmp_clk bias_en ctl_p11 ctl_n11 data0 data9 valid clip] from_logic

cload1 sample  0 2f
cload2 cmp_clk 0 2f
cload3 valid   0 2f

.model to_logic    adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
.model from_logic  dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+                  t_rise=50p t_fall=50p
.model sirca_logic d_cosim simulation="ivlng" sim_args=["build/cosim/sirca_cosim.vvp"]
+                  delay=100p

* -----------------------------------------------------------------------------
* Checks
* -----------------------------------------------------------------------------
.control
set num_threads=1
save clk en sample cmp_clk bias_en ctl_p11 ctl_n11 data0 data9 valid clip
tran 10p 400n

let period = 8.33e-9
let slack  = 0.3e-9

* failed measurements keep these impossible values
let t_en = -1
let t_sample_rise1 = -1
let t_sample_fall1 = -1
let t_sample_rise2 = -1
let t_sample_fall2 = -1
let t_strobe1 = -1
let t_reset1 = -1
let t_strobe13 = -1
let t_strobe14 = -1
let t_valid_rise1 = -1
let t_valid_fall1 = -1
let t_valid_rise2 = -1
let t_ctl_p11 = -1
let t_ctl_p11_clear = -1
let ctl_n11_max = -1
let data0_code = -1
let data9_code = -1
let clip_code = -1
let bias_at_start = -1

meas tran t_en           when v(en)=0.6 rise=1
meas tran t_sample_rise1 when v(sample)=0.6 rise=1
meas tran t_sample_fall1 when v(sample)=0.6 fall=1
meas tran t_sample_rise2 when v(sample)=0.6 rise=2
meas tran t_sample_fall2 when v(sample)=0.6 fall=2
meas tran t_strobe1      when v(cmp_clk)=0.6 rise=1
meas tran t_reset1       when v(cmp_clk)=0.6 fall=1
meas tran t_strobe13     when v(cmp_clk)=0.6 rise=13
meas tran t_strobe14     when v(cmp_clk)=0.6 rise=14
meas tran t_valid_rise1  when v(valid)=0.6 rise=1
meas tran t_valid_fall1  when v(valid)=0.6 fall=1
meas tran t_valid_rise2  when v(valid)=0.6 rise=2
meas tran t_ctl_p11      when v(ctl_p11)=0.6 rise=1
meas tran t_ctl_p11_clear when v(ctl_p11)=0.6 fall=1
meas tran ctl_n11_max    max v(ctl_n11)
meas tran bias_at_start  find v(bias_en) at=22n

let t_code = t_valid_rise1 + period/2
meas tran data0_code find v(data0) at=$&t_code
meas tran data9_code find v(data9) at=$&t_code
meas tran clip_code  find v(clip)  at=$&t_code

let enable_to_sample = t_sample_rise1 - t_en
let first_tracking   = t_sample_fall1 - t_sample_rise1
let first_strobe     = t_strobe1 - t_sample_rise1
let enable_to_strobe = t_strobe1 - t_en
let strobe_width     = t_reset1 - t_strobe1
let first_conversion = t_sample_rise2 - t_sample_rise1
let tracking         = t_sample_fall2 - t_sample_rise2
let enable_to_code   = t_valid_rise1 - t_en
let code_delay       = t_valid_rise1 - t_sample_rise1
let valid_width      = t_valid_fall1 - t_valid_rise1
let code_interval    = t_valid_rise2 - t_valid_rise1
let group11_delay    = t_ctl_p11 - t_sample_rise1
let group11_clear    = t_ctl_p11_clear - t_sample_rise2

print enable_to_sample first_tracking first_strobe enable_to_strobe strobe_width
print first_conversion tracking enable_to_code code_delay valid_width code_interval
print group11_delay group11_clear ctl_n11_max data0_code data9_code clip_code

let passed = 0
let failed = 0
let checks = vector(15)
let checks[0]  = enable_to_sample gt 2*period and enable_to_sample le 3*period + slack
let checks[1]  = abs(first_tracking - 10*period) lt slack
let checks[2]  = abs(first_strobe - 10.5*period) lt slack
let checks[3]  = enable_to_strobe ge 104e-9
let checks[4]  = abs(strobe_width - period/2) lt slack
let checks[5]  = abs(first_conversion - 23*period) lt slack
let checks[6]  = t_strobe13 lt t_sample_rise2 and t_strobe14 gt t_sample_rise2
let checks[7]  = abs(tracking - 2*period) lt slack
let checks[8]  = enable_to_code le 27*period + slack and enable_to_code gt 26*period
let checks[9]  = abs(code_delay - 24*period) lt slack
let checks[10] = abs(valid_width - period) lt slack
let checks[11] = abs(code_interval - 15*period) lt slack
let checks[12] = abs(group11_delay - 11*period) lt slack and abs(group11_clear) lt slack
let checks[13] = ctl_n11_max lt 0.1 and bias_at_start gt 1.1
let checks[14] = data0_code gt 1.1 and data9_code gt 1.1 and clip_code gt 1.1

let i = 0
while i < 15
  if checks[i] > 0.5
    let passed = passed + 1
  else
    let failed = failed + 1
    echo check $&i failed
  end
  let i = i + 1
end
echo "$&passed passed, $&failed failed"
.endc

.end
