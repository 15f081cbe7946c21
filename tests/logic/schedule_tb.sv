// =============================================================================
// schedule_tb.sv  Conversion schedule and codes of sirca_logic
// =============================================================================

`timescale 1ns / 1ps

module schedule_tb;

  `include "sirca_harness.svh"

  // ---------------------------------------------------------------------------
  // Known inputs
  // ---------------------------------------------------------------------------
  // Inputs in LSB with their ideal codes, 512 + floor(input), and clip.
  localparam int CASES = 16;

  function automatic real case_input(input int i);
    case (i)
      0:  return 0.5;
      1:  return -0.5;
      2:  return 0.2;
      3:  return -0.2;
      4:  return 90.3;
      5:  return -90.7;
      6:  return 123.4;
      7:  return 451.5;
      8:  return -451.5;
      9:  return 511.7;
      10: return -511.5;
      11: return 512.3;
      12: return -512.5;
      13: return 600.0;
      14: return -600.0;
      default: return 64.5;
    endcase
  endfunction

  int      code;
  bit      clipped;
  int      start_valids;
  realtime start_time;

  initial begin
    rst_n = 1'b0;
    en    = 1'b0;
    vin   = 0.5;
    #20.3 rst_n = 1'b1;
    #31.7 en    = 1'b1;

    // first conversion after enable
    wait_valids(1);
    $display("first_decision_ns = %0.3f", first_strobe_delay);
    $display("first_code_ns = %0.3f", first_code_delay);
    check(conversions >= 2, "conversions run back to back");

    // known inputs
    for (int i = 0; i < CASES; i++) begin
      convert(case_input(i), code, clipped);
      check(code == ideal_code(case_input(i)) && clipped == ideal_clip(case_input(i)),
            $sformatf("input %0.1f LSB gives %0d clip %0d, expected %0d clip %0d",
                      case_input(i), code, clipped, ideal_code(case_input(i)),
                      ideal_clip(case_input(i))));
    end

    // one code every 15 cycles
    start_valids = valids;
    start_time   = last_valid_time;
    wait_valids(10);
    check(valids - start_valids == 10 && last_valid_time - start_time > 150 * PERIOD - 0.01
          && last_valid_time - start_time < 150 * PERIOD + 0.01, "ten codes in 150 cycles");
    $display("code_interval_cycles = %0.3f", (last_valid_time - start_time) / PERIOD / 10);

    // unresolved decisions are taken as 0
    hang[1] = 1'b1;
    convert(30.5, code, clipped);
    check(code == 542, $sformatf("decision 1 unresolved at +30.5 LSB gives %0d, expected 542", code));
    hang = '0;
    hang[13] = 1'b1;
    convert(0.5, code, clipped);
    check(code == 511, $sformatf("decision 13 unresolved at +0.5 LSB gives %0d, expected 511", code));
    hang = '1;
    convert(300.5, code, clipped);
    check(code == 0 && clipped, $sformatf("every decision unresolved gives %0d, expected 0", code));
    hang = '0;

    // errors within each tier's tolerance are absorbed
    wrong[1] = 1'b1;
    convert(30.5, code, clipped);
    check(code == 542, $sformatf("decision 1 wrong at +30.5 LSB gives %0d, expected 542", code));
    wrong = '0;
    wrong[2] = 1'b1;
    convert(236.5, code, clipped);
    check(code == 748, $sformatf("decision 2 wrong at +236.5 LSB gives %0d, expected 748", code));
    wrong = '0;
    wrong[4] = 1'b1;
    convert(-453.75, code, clipped);
    check(code == 58, $sformatf("decision 4 wrong at -453.75 LSB gives %0d, expected 58", code));
    wrong = '0;
    wrong[7] = 1'b1;
    convert(-496.75, code, clipped);
    check(code == 15, $sformatf("decision 7 wrong at -496.75 LSB gives %0d, expected 15", code));
    wrong = '0;

    // slow and fast latch
    resolve = 4.0;
    convert(-77.3, code, clipped);
    check(code == 434, $sformatf("4 ns latch at -77.3 LSB gives %0d, expected 434", code));
    resolve = 0.1;
    convert(77.3, code, clipped);
    check(code == 589, $sformatf("0.1 ns latch at +77.3 LSB gives %0d, expected 589", code));

    finish_test();
  end

endmodule
