// =============================================================================
// sirca_logic.sv  Conversion logic top
// =============================================================================

`timescale 1ns / 1ps

// dn is not used: rdy tells a resolved latch from one still reset, and dp
// alone then gives the decision.
module sirca_logic (
  input  logic        clk,
  input  logic        en,
  input  logic        rst_n,
  input  logic        dp,
  input  logic        dn,
  input  logic        rdy,
  output logic        sample,
  output logic        cmp_clk,
  output logic        bias_en,
  output logic [11:0] ctl_p,
  output logic [11:0] ctl_n,
  output logic [9:0]  data,
  output logic        valid,
  output logic        clip
);

  logic        awake;
  logic [12:0] raw;
  logic        complete;
  logic [9:0]  code;
  logic        code_clip;

  assign awake = en & rst_n;

  // ---------------------------------------------------------------------------
  // Sequencer and decoder
  // ---------------------------------------------------------------------------
  sirca_ctrl ctrl (
    .clk      (clk),
    .en       (en),
    .rst_n    (rst_n),
    .dp       (dp),
    .rdy      (rdy),
    .sample   (sample),
    .cmp_clk  (cmp_clk),
    .bias_en  (bias_en),
    .ctl_p    (ctl_p),
    .ctl_n    (ctl_n),
    .raw      (raw),
    .complete (complete)
  );

  sirca_decode decode (
    .raw  (raw),
    .code (code),
    .clip (code_clip)
  );

  // ---------------------------------------------------------------------------
  // Output register
  // ---------------------------------------------------------------------------
  // data and clip hold through sleep; only rst_n clears them.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      data <= 10'b0;
      clip <= 1'b0;
    end else if (complete) begin
      data <= code;
      clip <= code_clip;
    end

  always_ff @(posedge clk or negedge awake)
    if (!awake) valid <= 1'b0;
    else        valid <= complete;

endmodule
