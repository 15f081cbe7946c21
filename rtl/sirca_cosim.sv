// =============================================================================
// sirca_cosim.sv  sirca_logic wrapped for ngspice d_cosim
// =============================================================================

`timescale 1ns / 1ps

// d_cosim numbers the pins of each port from its leftmost bit, so every port
// is declared ascending and pin n of the d_cosim vectors is bit n here. The
// output vector is split across two ports at pin 27 because the Icarus shim
// loops forever on a port wider than 32 bits.
module sirca_cosim (
  input  wire [0:5]   in,
  output wire [0:26]  out_control,
  output wire [27:38] out_code
);

  wire        sample;
  wire        cmp_clk;
  wire        bias_en;
  wire [11:0] ctl_p;
  wire [11:0] ctl_n;
  wire [9:0]  data;
  wire        valid;
  wire        clip;

  sirca_logic logic_top (
    .clk     (in[0]),
    .en      (in[1]),
    .rst_n   (in[2]),
    .dp      (in[3]),
    .dn      (in[4]),
    .rdy     (in[5]),
    .sample  (sample),
    .cmp_clk (cmp_clk),
    .bias_en (bias_en),
    .ctl_p   (ctl_p),
    .ctl_n   (ctl_n),
    .data    (data),
    .valid   (valid),
    .clip    (clip)
  );

  // ---------------------------------------------------------------------------
  // Pin map
  // ---------------------------------------------------------------------------
  assign out_control[0] = sample;
  assign out_control[1] = cmp_clk;
  assign out_control[2] = bias_en;

  for (genvar i = 0; i < 12; i++) begin : groups
    assign out_control[3 + i]  = ctl_p[i];
    assign out_control[15 + i] = ctl_n[i];
  end

  for (genvar i = 0; i < 10; i++) begin : code_bits
    assign out_code[27 + i] = data[i];
  end

  assign out_code[37] = valid;
  assign out_code[38] = clip;

endmodule
