// =============================================================================
// sirca_ctrl.sv  Conversion sequencer and DAC control
// =============================================================================

`timescale 1ns / 1ps

module sirca_ctrl (
  input  logic        clk,
  input  logic        en,
  input  logic        rst_n,
  input  logic        dp,
  input  logic        rdy,
  output logic        sample,
  output logic        cmp_clk,
  output logic        bias_en,
  output logic [11:0] ctl_p,
  output logic [11:0] ctl_n,
  output logic [12:0] raw,
  output logic        complete
);

  // ---------------------------------------------------------------------------
  // Step numbering
  // ---------------------------------------------------------------------------
  // Steps 0 to 9 track and steps 10 to 22 decide. The first conversion after
  // enable starts at step 0 and tracks for ten cycles while the bias starts;
  // every later one starts at step 8 (cycle c0), so step = c + 8.
  localparam logic [4:0] FIRST_STEP   = 5'd0;
  localparam logic [4:0] CYCLE_ZERO   = 5'd8;
  localparam logic [4:0] FIRST_STROBE = 5'd10;
  localparam logic [4:0] LAST_STEP    = 5'd22;

  logic        awake;
  logic [1:0]  sync;
  logic        enabled;
  logic        busy;
  logic        window;
  logic [4:0]  step;
  logic [4:0]  next_step;
  logic        decision;
  logic        last;
  logic [11:0] armed;

  // ---------------------------------------------------------------------------
  // Enable synchroniser
  // ---------------------------------------------------------------------------
  // en low clears everything at once; only its release waits two edges.
  assign awake = en & rst_n;

  always_ff @(posedge clk or negedge awake)
    if (!awake) sync <= 2'b00;
    else        sync <= {sync[0], 1'b1};

  assign enabled = sync[1];

  // ---------------------------------------------------------------------------
  // Sequencer
  // ---------------------------------------------------------------------------
  // armed holds the one-hot group of the step now ending (step 10 arms bit 11,
  // step 21 bit 0), and last marks step 22. Both are registered here, so the
  // DAC controls below need no decode of step after the strobe.
  assign next_step = (step == LAST_STEP) ? CYCLE_ZERO : step + 5'd1;

  always_ff @(posedge clk or negedge awake)
    if (!awake) begin
      busy     <= 1'b0;
      step     <= FIRST_STEP;
      sample   <= 1'b0;
      window   <= 1'b0;
      armed    <= 12'b0;
      last     <= 1'b0;
      complete <= 1'b0;
    end else if (!busy) begin
      if (enabled) begin
        busy   <= 1'b1;
        step   <= FIRST_STEP;
        sample <= 1'b1;
      end
    end else begin
      step     <= next_step;
      sample   <= next_step < FIRST_STROBE;
      window   <= next_step >= FIRST_STROBE;
      armed    <= {next_step == FIRST_STROBE, armed[11:1]};
      last     <= next_step == LAST_STEP;
      complete <= step == LAST_STEP;
    end

  // ---------------------------------------------------------------------------
  // Decision of the step now ending
  // ---------------------------------------------------------------------------
  // An unresolved latch (rdy low) is taken as 0. The comparator answers 3 ns
  // after the strobe, so every other term comes straight from a register and
  // the decision reaches each register through one and-or stage. armed is
  // empty at the last step, so the clear needs no priority over it, and
  // armed, last and window are low while idle.
  assign decision = rdy & dp;

  always_ff @(posedge clk or negedge awake)
    if (!awake) begin
      ctl_p <= 12'b0;
      ctl_n <= 12'b0;
      raw   <= 13'b0;
    end else begin
      // c0 returns every bottom plate to vref
      ctl_p <= (ctl_p & ~{12{last}}) | (armed & {12{decision}});
      ctl_n <= (ctl_n & ~{12{last}}) | (armed & {12{~decision}});

      if (window)
        raw <= {raw[11:0], decision};
    end

  // ---------------------------------------------------------------------------
  // Comparator clock and bias
  // ---------------------------------------------------------------------------
  // window changes on the rising edge, while clk is already high, so the
  // gated low phase cannot glitch.
  assign cmp_clk = ~clk & window;
  assign bias_en = awake | busy;

endmodule
