// =============================================================================
// model_codes_tb.sv  Logic and core model converting listed DC inputs
// =============================================================================

`timescale 1ns / 1ps

// The agreement bench's model side. Reads one differential input in volts a
// line from +inputs=FILE, converts each once about a 0.5 V common mode, and
// writes input and code a line to +codes=FILE. The core model reads its own
// +params and +seed.
module model_codes_tb;

  localparam realtime PERIOD      = 8.3333;      // ns, 120 MHz
  localparam real     COMMON      = 0.5;         // V
  localparam real     REFERENCE   = 1.0;         // V
  localparam int      MOST_INPUTS = 64;
  localparam int      CYCLE_LIMIT = 15 * MOST_INPUTS + 100;

  // ---------------------------------------------------------------------------
  // Logic and core
  // ---------------------------------------------------------------------------
  `include "model_harness.svh"

  // ---------------------------------------------------------------------------
  // Inputs
  // ---------------------------------------------------------------------------
  real inputs [MOST_INPUTS];
  int  count   = 0;
  int  started = 0;

  task automatic read_inputs();
    string path;
    string line;
    string rest;
    real   volts;
    int    handle;
    if (!$value$plusargs("inputs=%s", path))
      $fatal(1, "model_codes_tb: no +inputs=FILE given");
    handle = $fopen(path, "r");
    if (handle == 0)
      $fatal(1, "model_codes_tb: cannot read %s", path);
    while ($fgets(line, handle)) begin
      if (line.len() == 0 || line[0] == "#" || line == "\n") continue;
      // A second item, such as a unit after the number, makes the line no input
      if ($sscanf(line, "%f%s", volts, rest) != 1)
        $fatal(1, "model_codes_tb: %s has a line that is no input: %s", path, line);
      if (count == MOST_INPUTS)
        $fatal(1, "model_codes_tb: %s holds more than %0d inputs", path, MOST_INPUTS);
      inputs[count] = volts;
      count++;
    end
    $fclose(handle);
    if (count == 0)
      $fatal(1, "model_codes_tb: %s holds no input", path);
  endtask

  // The input moves only while sample is high, as a sampled input would.
  always @(posedge sample) begin
    if (started < count) begin
      vinp = COMMON + inputs[started] / 2.0;
      vinn = COMMON - inputs[started] / 2.0;
    end
    started++;
  end

  // ---------------------------------------------------------------------------
  // Codes
  // ---------------------------------------------------------------------------
  string codes_path;
  int    codes_file;
  int    codes = 0;

  // valid and data change on the rising edge; they are read on the falling.
  always @(negedge clk)
    if (valid === 1'b1 && codes < count) begin
      if (^data === 1'bx) $fatal(1, "model_codes_tb: code %0d is unknown", codes);
      $fdisplay(codes_file, "%.9f %0d", inputs[codes], data);
      codes++;
    end

  // ---------------------------------------------------------------------------
  // Run
  // ---------------------------------------------------------------------------
  initial begin
    read_inputs();
    if (!$value$plusargs("codes=%s", codes_path))
      $fatal(1, "model_codes_tb: no +codes=FILE given");
    codes_file = $fopen(codes_path, "w");
    if (codes_file == 0)
      $fatal(1, "model_codes_tb: cannot write %s", codes_path);
    $fdisplay(codes_file, "# Written by model_codes_tb: input differential (V) and code");

    #(3 * PERIOD) rst_n = 1'b1;
    #(2 * PERIOD) en    = 1'b1;

    // Limit by cycles
    for (int cycle = 0; cycle < CYCLE_LIMIT && codes < count; cycle++)
      @(posedge clk);
    $fclose(codes_file);
    if (codes < count)
      $fatal(1, "model_codes_tb: %0d of %0d codes in %0d cycles", codes, count, CYCLE_LIMIT);
    $display("model_codes_tb: codes = %0d", codes);
    $display("model_codes_tb: tier_errors = %0d", core.tier_errors);
    $finish;
  end

endmodule
