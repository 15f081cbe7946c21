// =============================================================================
// core_tb.sv  Self-checking bench of sirca_logic around the core
// =============================================================================

`timescale 1ns / 1ps

// Built with SIRCA_CORE_MODEL defined, the real-number core model answers
// the strobes from vinp and vinn and reads +params and +seed. Without it the
// harness's comparator answers from vin, in LSB. Both take the same input,
// and every code is checked against the ideal code of that input on top of
// the harness's own schedule checks. The bench prints failures = N.
module core_tb;

  `include "sirca_harness.svh"

  localparam real     LSB_VOLTS   = 1.0 / 585.0;
  localparam real     COMMON      = 0.5;          // V
  localparam realtime TIME_LIMIT  = 2.0e6;        // ns of simulated time

  // ---------------------------------------------------------------------------
  // Core
  // ---------------------------------------------------------------------------
  real vinp = COMMON;
  real vinn = COMMON;
  real vref = 1.0;

`ifdef SIRCA_CORE_MODEL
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
`endif

  // Differential input in LSB about a 0.5 V common mode
  task automatic set_input(input real lsb);
    vin  = lsb;
    vinp = COMMON + lsb * LSB_VOLTS / 2.0;
    vinn = COMMON - lsb * LSB_VOLTS / 2.0;
  endtask

  // ---------------------------------------------------------------------------
  // Ideal transfer
  // ---------------------------------------------------------------------------
  task automatic check_code(input real lsb, input int code, input bit clipped, input string where);
    check(code == ideal_code(lsb) && clipped == ideal_clip(lsb),
          $sformatf("%s: input %0.2f LSB gives %0d clip %0d, expected %0d clip %0d", where,
                    lsb, code, clipped, ideal_code(lsb), ideal_clip(lsb)));
  endtask

  // Converts lsb in the next conversion and checks its code
  task automatic convert_and_check(input real lsb, input string where);
    int code;
    bit clipped;
    set_input(lsb);
    convert(lsb, code, clipped);
    check_code(lsb, code, clipped, where);
  endtask

  // ---------------------------------------------------------------------------
  // Stimulus helpers
  // ---------------------------------------------------------------------------
  // The next code, which must come from the input now applied
  task automatic expect_code(input real lsb, input string where);
    int previous;
    previous = valids;
    wait_valids(1);
    check(valids == previous + 1, {where, ": one code"});
    check_code(lsb, last_code, last_clip, where);
  endtask

  // Whole cycles from the rise of sample to its fall
  task automatic count_tracking(output int cycles);
    realtime rise;
    @(posedge sample);
    rise = $realtime;
    @(negedge sample);
    cycles = int'(($realtime - rise) / PERIOD);   // the cast rounds
  endtask

  // ---------------------------------------------------------------------------
  // Watchdog
  // ---------------------------------------------------------------------------
  initial begin
    #(TIME_LIMIT);
    $fatal(1, "core_tb: no end after %0.0f ns", TIME_LIMIT);
  end

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------
  int      cycles;
  int      code;
  bit      clipped;
  int      start_valids;
  realtime start_time;
  realtime previous_valid;
  int      valid_cycles;
  int      valids_at_fall;
  real     lsb;
  logic [38:0] frozen;

  initial begin
    rst_n = 1'b0;
    en    = 1'b0;
    set_input(-0.5);
    #20.3 rst_n = 1'b1;

    // -------------------------------------------------------------------------
    // First conversion: ten tracking cycles, then two
    // -------------------------------------------------------------------------
    set_input(333.5);
    wake(2.9);
    fork
      count_tracking(cycles);
      wait_valids(1);
    join
    check(cycles == 10, $sformatf("first conversion tracks %0d cycles, expected 10", cycles));
    check_code(333.5, last_code, last_clip, "first code after enable");
    count_tracking(cycles);
    check(cycles == 2, $sformatf("later conversion tracks %0d cycles, expected 2", cycles));

    // -------------------------------------------------------------------------
    // Codes across the range and beyond it
    // -------------------------------------------------------------------------
    for (int i = 0; i <= 52; i++)
      convert_and_check(-650.5 + 25.0 * i, "sweep");
    for (int i = 0; i < 17; i++) begin
      case (i)
        0:  lsb = -1000.5;
        1:  lsb = -600.0;
        2:  lsb = -512.5;
        3:  lsb = -512.1;
        4:  lsb = -511.5;
        5:  lsb = -511.9;
        6:  lsb = -0.5;
        7:  lsb = -0.2;
        8:  lsb = 0.2;
        9:  lsb = 0.5;
        10: lsb = 123.4;
        11: lsb = 511.5;
        12: lsb = 511.7;
        13: lsb = 512.3;
        14: lsb = 512.5;
        15: lsb = 600.0;
        default: lsb = 1000.5;
      endcase
      convert_and_check(lsb, "edges");
    end

    // -------------------------------------------------------------------------
    // Valid timing
    // -------------------------------------------------------------------------
    // One valid cycle for each code, every 15 cycles
    set_input(-77.5);
    wait_valids(1);
    start_valids   = valids;
    start_time     = last_valid_time;
    previous_valid = last_valid_time;
    valid_cycles   = 0;
    for (int i = 0; i < 15 * 12; i++) begin
      @(posedge clk);
      #(SETTLE);
      if (valid === 1'b1) begin
        valid_cycles++;
        check(data === 10'(ideal_code(-77.5)) && clip === 1'b0, "data valid with valid");
      end
    end
    check(valid_cycles == 12, $sformatf("%0d valid cycles in 180, expected 12", valid_cycles));
    check(valids - start_valids == 12
          && last_valid_time - start_time > 180 * PERIOD - 0.01
          && last_valid_time - start_time < 180 * PERIOD + 0.01, "a code every 15 cycles");

    // -------------------------------------------------------------------------
    // en falling in every cycle and returning
    // -------------------------------------------------------------------------
    en = 1'b0;
    #30.0;
    for (int first = 1; first >= 0; first--) begin
      for (int c = 0; c < (first ? 23 : 15); c++) begin
        set_input(-300.5 + 37.0 * c);
        wake(phase_of(c));
        reach_cycle(first, c);
        #(phase_of(c + 1));
        en = 1'b0;
        valids_at_fall = valids;
        #(40.0 + phase_of(c));
        check(valids == valids_at_fall, $sformatf("no code while asleep, en fell in cycle %0d", c));
        lsb = 280.5 - 23.0 * c;
        set_input(lsb);
        wake(phase_of(c + 2));
        expect_code(lsb, $sformatf("first code after en fell in cycle %0d of the %s conversion",
                                   c, first ? "first" : "second"));
        en = 1'b0;
        #30.0;
      end
    end

    // -------------------------------------------------------------------------
    // Stopped clock with en high
    // -------------------------------------------------------------------------
    // The conversion pauses and resumes; nothing moves while the clock stands.
    set_input(45.5);
    wake(1.1);
    wait_valids(1);
    for (int i = 0; i < 12; i++) begin
      lsb = -420.5 + 71.0 * i;
      set_input(lsb);
      @(posedge sample);
      @(negedge sample);
      repeat (i) @(posedge clk);
      if (i % 2 == 1) @(negedge clk);
      #(1.0 + 0.2 * i);
      clock_on = 1'b0;
      frozen   = {sample, cmp_clk, bias_en, ctl_p, ctl_n, data, valid, clip};
      #(200.0 + 10.0 * i);
      check(frozen === {sample, cmp_clk, bias_en, ctl_p, ctl_n, data, valid, clip},
            $sformatf("outputs stand with the clock stopped in cycle %0d", i + 2));
      clock_on = 1'b1;
      expect_code(lsb, $sformatf("code after the clock stood in cycle %0d", i + 2));
    end

    // -------------------------------------------------------------------------
    // Stopped clock through sleep
    // -------------------------------------------------------------------------
    for (int i = 0; i < 6; i++) begin
      reach_cycle(1'b0, (i * 5) % 15);
      #(1.3 + 0.4 * i);
      clock_on = 1'b0;
      en       = 1'b0;
      #(150.0);
      lsb = 150.5 - 97.0 * i;
      set_input(lsb);
      if (i % 2 == 0) begin
        en = 1'b1;
        #(50.0);
        clock_on = 1'b1;
      end else begin
        clock_on = 1'b1;
        #(50.0 + phase_of(i));
        en = 1'b1;
      end
      expect_code(lsb, $sformatf("code after sleep with the clock stopped, case %0d", i));
    end

    $display("failures = %0d", failed);
    finish_test();
  end

endmodule
