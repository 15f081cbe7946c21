// =============================================================================
// sirca_decode.sv  Redundant decisions to binary code
// =============================================================================

`timescale 1ns / 1ps

// WEIGHTS packs one 16-bit weight per decision, the first decision leftmost,
// to match raw (the first decision in its top bit). It is a flat vector
// because Icarus does not take packed array parameters.
module sirca_decode #(
  parameter int                        RAW_BITS  = 13,
  parameter int                        CODE_BITS = 10,
  parameter logic [RAW_BITS*16-1:0]    WEIGHTS   = {16'd512, 16'd256, 16'd128, 16'd128,
                                                    16'd64,  16'd32,  16'd16,  16'd16,
                                                    16'd8,   16'd4,   16'd2,   16'd2,
                                                    16'd1},
  parameter int                        OFFSET    = -73
) (
  input  logic [RAW_BITS-1:0]  raw,
  output logic [CODE_BITS-1:0] code,
  output logic                 clip
);

  localparam int CODE_MAX = (1 << CODE_BITS) - 1;

  int sum;

  // ---------------------------------------------------------------------------
  // Weighted sum
  // ---------------------------------------------------------------------------
  always_comb begin
    sum = OFFSET;
    for (int i = 0; i < RAW_BITS; i++)
      if (raw[i]) sum += int'(WEIGHTS[i*16 +: 16]);
  end

  // ---------------------------------------------------------------------------
  // Clamp
  // ---------------------------------------------------------------------------
  always_comb begin
    clip = 1'b1;
    if (sum < 0)
      code = '0;
    else if (sum > CODE_MAX)
      code = '1;
    else begin
      code = CODE_BITS'(sum);
      clip = 1'b0;
    end
  end

endmodule
