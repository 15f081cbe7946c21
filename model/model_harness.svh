// =============================================================================
// model_harness.svh  Logic around the core model, with its clock
// =============================================================================

// Included in the body of each model bench, which sets PERIOD, COMMON and
// REFERENCE and drives en, rst_n, vinp and vinn.
logic        clk   = 1'b0;
logic        en    = 1'b0;
logic        rst_n = 1'b0;
real         vinp  = COMMON;
real         vinn  = COMMON;
real         vref  = REFERENCE;
logic        sample;
logic        cmp_clk;
logic        bias_en;
logic [11:0] ctl_p;
logic [11:0] ctl_n;
logic        dp;
logic        dn;
logic        rdy;
logic [9:0]  data;
logic        valid;
logic        clip;

sirca_logic logic_top (
  .clk     (clk),
  .en      (en),
  .rst_n   (rst_n),
  .dp      (dp),
  .dn      (dn),
  .rdy     (rdy),
  .sample  (sample),
  .cmp_clk (cmp_clk),
  .bias_en (bias_en),
  .ctl_p   (ctl_p),
  .ctl_n   (ctl_n),
  .data    (data),
  .valid   (valid),
  .clip    (clip)
);

sirca_core_model core (
  .vinp    (vinp),
  .vinn    (vinn),
  .vref    (vref),
  .sample  (sample),
  .cmp_clk (cmp_clk),
  .bias_en (bias_en),
  .ctl_p   (ctl_p),
  .ctl_n   (ctl_n),
  .dp      (dp),
  .dn      (dn),
  .rdy     (rdy)
);

always #(PERIOD / 2) clk = ~clk;
