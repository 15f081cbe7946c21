// =============================================================================
// decode_tb.sv  Exhaustive test of sirca_decode, 10-bit and 4-bit
// =============================================================================

`timescale 1ns / 1ps

module decode_tb;

  int passed = 0;
  int failed = 0;

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      if (failed <= 30) $display("FAIL  %s", what);
    end
  endtask

  final $display("%0d passed, %0d failed", passed, failed);

  // ---------------------------------------------------------------------------
  // Devices under test
  // ---------------------------------------------------------------------------
  logic [12:0] raw;
  logic [9:0]  code;
  logic        clip;

  logic [4:0]  small_raw;
  logic [3:0]  small_code;
  logic        small_clip;

  sirca_decode wide (
    .raw  (raw),
    .code (code),
    .clip (clip)
  );

  sirca_decode #(
    .RAW_BITS  (5),
    .CODE_BITS (4),
    .WEIGHTS   ({16'd8, 16'd4, 16'd2, 16'd2, 16'd1}),
    .OFFSET    (-1)
  ) narrow (
    .raw  (small_raw),
    .code (small_code),
    .clip (small_clip)
  );

  // ---------------------------------------------------------------------------
  // Reference
  // ---------------------------------------------------------------------------
  // Weights in decision order; decision 1 is the top bit of raw.
  function automatic int full_weight(input int k);
    case (k)
      1:       return 512;
      2:       return 256;
      3, 4:    return 128;
      5:       return 64;
      6:       return 32;
      7, 8:    return 16;
      9:       return 8;
      10:      return 4;
      11, 12:  return 2;
      default: return 1;
    endcase
  endfunction

  function automatic int small_weight(input int k);
    case (k)
      1:       return 8;
      2:       return 4;
      3, 4:    return 2;
      default: return 1;
    endcase
  endfunction

  int sum;
  int expect_code;
  bit expect_clip;
  int low_clips;
  int high_clips;
  int at_zero;
  int at_full;

  initial begin
    // 10-bit, every input
    low_clips  = 0;
    high_clips = 0;
    at_zero    = 0;
    at_full    = 0;
    for (int value = 0; value < 8192; value++) begin
      raw = value[12:0];
      sum = -73;
      for (int k = 1; k <= 13; k++)
        if (raw[13 - k]) sum += full_weight(k);
      expect_clip = sum < 0 || sum > 1023;
      expect_code = sum < 0 ? 0 : sum > 1023 ? 1023 : sum;
      if (sum < 0)     low_clips++;
      if (sum > 1023)  high_clips++;
      if (sum == 0)    at_zero++;
      if (sum == 1023) at_full++;
      #1;
      check(code === expect_code[9:0] && clip === expect_clip,
            $sformatf("raw %013b gives %0d clip %0d, expected %0d clip %0d",
                      raw, code, clip, expect_code, expect_clip));
    end

    // clamp corners
    check(low_clips > 0 && high_clips > 0 && at_zero > 0 && at_full > 0,
          "both clamps and both unclamped ends are reached");
    raw = 13'b0;
    #1 check(code === 10'd0 && clip === 1'b1, "all zeros clamp to 0");
    raw = '1;
    #1 check(code === 10'd1023 && clip === 1'b1, "all ones clamp to 1023");
    raw = 13'b0000100010000;
    #1 check(code === 10'd0 && clip === 1'b1, "sum of -1 clamps to 0");
    raw = 13'b0000100010001;
    #1 check(code === 10'd0 && clip === 1'b0, "sum of 0 is not clipped");
    raw = 13'b1000000000000;
    #1 check(code === 10'd439 && clip === 1'b0, "decision 1 alone gives 439");
    raw = 13'b1000100010001;
    #1 check(code === 10'd512 && clip === 1'b0, "decisions 1, 5, 9 and 13 give 512");
    raw = 13'b1111011101110;
    #1 check(code === 10'd1023 && clip === 1'b0, "sum of 1023 is not clipped");
    raw = 13'b1111011101111;
    #1 check(code === 10'd1023 && clip === 1'b1, "sum of 1024 clamps to 1023");

    // 4-bit, the named case
    small_raw = 5'b00111;
    #1 check(small_code === 4'd4 && small_clip === 1'b0, "4-bit 0 0 1 1 1 decodes to 4");
    small_raw = 5'b01001;
    #1 check(small_code === 4'd4 && small_clip === 1'b0, "4-bit 0 1 0 0 1 decodes to 4");

    // 4-bit, every input
    for (int value = 0; value < 32; value++) begin
      small_raw = value[4:0];
      sum = -1;
      for (int k = 1; k <= 5; k++)
        if (small_raw[5 - k]) sum += small_weight(k);
      expect_clip = sum < 0 || sum > 15;
      expect_code = sum < 0 ? 0 : sum > 15 ? 15 : sum;
      #1;
      check(small_code === expect_code[3:0] && small_clip === expect_clip,
            $sformatf("4-bit raw %05b gives %0d, expected %0d", small_raw, small_code, expect_code));
    end

    if (failed > 0) $fatal(1, "%0d checks failed", failed);
    $finish;
  end

endmodule
