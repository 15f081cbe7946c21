// =============================================================================
// model_tb.sv  Logic and core model converting a tone and a ramp
// =============================================================================

`timescale 1ns / 1ps

// Converts a coherent -1 dBFS tone, then a slow ramp for code density, and
// writes each record as input and code a line to tone.txt and ramp.txt in the
// folder given by +out=FOLDER. The m-th code belongs to the m-th conversion,
// as en stays high and no conversion is abandoned.
module model_tb;

  localparam realtime PERIOD        = 8.33;      // ns, 120 MHz
  localparam real     LSB           = 1.0 / 585.0;
  localparam real     COMMON        = 0.5;       // V
  localparam real     REFERENCE     = 1.0;       // V
  localparam real     PI            = 3.14159265358979323846;

  // Tone, -1 dBFS of 1.75 V differential full scale
  localparam int      TONE_CODES    = 4096;
  localparam int      TONE_CYCLES   = 1997;      // prime, 3.90 MHz at 8.0 MS/s
  localparam real     AMPLITUDE     = 0.7799;    // V differential
  localparam real     PHASE         = 0.1;       // rad

  // Ramp, RAMP_HITS conversions per LSB, RAMP_MARGIN LSB past each end
  localparam int      RAMP_HITS     = 16;
  localparam int      RAMP_MARGIN   = 24;
  localparam int      RAMP_CODES    = RAMP_HITS * (1024 + 2 * RAMP_MARGIN);

  localparam int      CODES         = TONE_CODES + RAMP_CODES;
  localparam int      CYCLE_LIMIT   = 15 * CODES + 100;

  // ---------------------------------------------------------------------------
  // Logic and core
  // ---------------------------------------------------------------------------
  `include "model_harness.svh"

  // ---------------------------------------------------------------------------
  // Input
  // ---------------------------------------------------------------------------
  // Differential input of conversion n. The tone starts off zero phase, which
  // would put samples on the code edge at 0 V. Ramp points sit half a step
  // off the code edges, so an ideal code gets exactly RAMP_HITS of them.
  function automatic real source(input int n);
    int step;
    if (n < TONE_CODES)
      return AMPLITUDE * $sin(2.0 * PI * TONE_CYCLES * n / TONE_CODES + PHASE);
    step = n - TONE_CODES;
    return (-(512 + RAMP_MARGIN) + (step + 0.5) / RAMP_HITS) * LSB;
  endfunction

  real inputs [CODES];
  int  started = 0;

  // The input moves only while sample is high, as a sampled input would.
  always @(posedge sample) begin
    if (started < CODES) begin
      inputs[started] = source(started);
      vinp = COMMON + inputs[started] / 2.0;
      vinn = COMMON - inputs[started] / 2.0;
    end
    started++;
  end

  // ---------------------------------------------------------------------------
  // Records
  // ---------------------------------------------------------------------------
  string folder;
  int    tone_file;
  int    ramp_file;
  int    codes = 0;

  // valid and data change on the rising edge; they are read on the falling.
  always @(negedge clk)
    if (valid === 1'b1 && codes < CODES) begin
      if (^data === 1'bx) $fatal(1, "model_tb: code %0d is unknown", codes);
      if (codes < TONE_CODES) $fdisplay(tone_file, "%.9f %0d", inputs[codes], data);
      else                    $fdisplay(ramp_file, "%.9f %0d", inputs[codes], data);
      codes++;
    end

  // ---------------------------------------------------------------------------
  // Run
  // ---------------------------------------------------------------------------
  initial begin
    if (!$value$plusargs("out=%s", folder))
      $fatal(1, "model_tb: no +out=FOLDER given");
    tone_file = $fopen({folder, "/tone.txt"}, "w");
    ramp_file = $fopen({folder, "/ramp.txt"}, "w");
    if (tone_file == 0 || ramp_file == 0)
      $fatal(1, "model_tb: cannot write to %s", folder);
    $fdisplay(tone_file, "# Written by model_tb: input differential (V) and code");
    $fdisplay(tone_file, "# tone of %0d cycles in %0d codes", TONE_CYCLES, TONE_CODES);
    $fdisplay(ramp_file, "# Written by model_tb: input differential (V) and code");
    $fdisplay(ramp_file, "# ramp of %0d conversions an LSB", RAMP_HITS);

    #(3 * PERIOD) rst_n = 1'b1;
    #(2 * PERIOD) en    = 1'b1;

    // Limit by cycles
    for (int cycle = 0; cycle < CYCLE_LIMIT && codes < CODES; cycle++)
      @(posedge clk);
    $fclose(tone_file);
    $fclose(ramp_file);
    if (codes < CODES)
      $fatal(1, "model_tb: %0d of %0d codes in %0d cycles", codes, CODES, CYCLE_LIMIT);
    if (started > CODES + 2)
      $fatal(1, "model_tb: %0d conversions started for %0d codes", started, CODES);

    $display("model_tb: tone_codes = %0d", TONE_CODES);
    $display("model_tb: tone_cycles = %0d", TONE_CYCLES);
    $display("model_tb: ramp_codes = %0d", RAMP_CODES);
    $display("model_tb: tier_errors = %0d", core.tier_errors);
    $display("model_tb: conversions = %0d", core.conversions);
    $finish;
  end

endmodule
