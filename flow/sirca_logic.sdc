# =============================================================================
# sirca_logic.sdc  Timing constraints of the conversion logic
# =============================================================================

# -----------------------------------------------------------------------------
# Clocks
# -----------------------------------------------------------------------------
set clk_period 8.33

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# The comparator strobe is clk inverted and gated by window. The generated
# clock is combinational so that its latency is not traced through the
# register that drives window.
create_generated_clock -name cmp_clk -source [get_ports clk] -combinational \
    -invert [get_ports cmp_clk]

# -----------------------------------------------------------------------------
# Derates and electrical limits
# -----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
set_max_fanout 8 [current_design]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# -----------------------------------------------------------------------------
# Comparator answers
# -----------------------------------------------------------------------------
# dp, dn and rdy settle at most 3 ns after the strobe (resolve_time row) and
# fall 50 ps after cmp_clk falls, which is the hold hazard at the next rise.
set comparator [get_ports {dp dn rdy}]
set_input_delay -clock cmp_clk -max 3.00 $comparator
set_input_delay -clock cmp_clk -clock_fall -min 0.05 -add_delay $comparator

# -----------------------------------------------------------------------------
# Enable and reset
# -----------------------------------------------------------------------------
# en and rst_n are asynchronous. They keep a bound of half a period to the
# registers and to bias_en, and no hold check.
set asynchronous [get_ports {en rst_n}]
set_input_delay -clock clk 0.0 $asynchronous
# bound on the asynchronous inputs
set_max_delay -ignore_clock_latency -from $asynchronous [expr {$clk_period / 2}]
# asynchronous inputs have no hold relation
set_false_path -hold -from $asynchronous

# -----------------------------------------------------------------------------
# Outputs
# -----------------------------------------------------------------------------
# The DAC control and sample reach the analog cells within 1.5 ns of the
# rising edge, so the array keeps most of the high phase to settle. The code
# leaves 80% of the period to the receiver.
set analog [get_ports {sample ctl_p[*] ctl_n[*]}]
set_output_delay -clock clk -max [expr {$clk_period - 1.5}] $analog
set_output_delay -clock clk -min 0.0 $analog

set code [get_ports {data[*] valid clip}]
set_output_delay -clock clk -max [expr {$clk_period * 0.8}] $code
set_output_delay -clock clk -min 0.0 $code

# The bias takes tens of ns to start, so bias_en only has to arrive within
# the cycle from busy and within the asynchronous bound from en.
set_output_delay -clock clk -max 0.0 [get_ports bias_en]
set_output_delay -clock clk -min 0.0 [get_ports bias_en]
