// =============================================================================
// enable_tb.sv  Enable release, abandon, glitches and clock stop
// =============================================================================

`timescale 1ns / 1ps

module enable_tb;

  `include "sirca_harness.svh"

  // ---------------------------------------------------------------------------
  // Stimulus helpers
  // ---------------------------------------------------------------------------
  // Checks that the next code comes from a fresh conversion. The short wait
  // lets the monitor record the wake first.
  task automatic expect_fresh_code(input string what);
    int      previous;
    realtime woke;
    #0.01;
    previous = valids;
    woke     = wake_time;
    wait_valids(1);
    check(valids == previous + 1 && last_valid_time - woke > 26 * PERIOD
          && last_valid_time - woke <= 27 * PERIOD, what);
  endtask

  int      valids_at_fall;
  int      cases;
  realtime slept;

  initial begin
    rst_n = 1'b0;
    en    = 1'b0;
    vin   = 200.5;
    #10.1 rst_n = 1'b1;
    cases = 0;

    // -------------------------------------------------------------------------
    // en falling in each cycle
    // -------------------------------------------------------------------------
    for (int first = 1; first >= 0; first--) begin
      for (int c = 0; c < (first ? 23 : 15); c++) begin
        for (int p = 0; p < 2; p++) begin
          vin = -300.5 + 37.0 * c;
          wake(phase_of(c + p));
          reach_cycle(first, c);
          #(phase_of(c + 3 * p + 1));
          en = 1'b0;
          valids_at_fall = valids;
          #0.001;
          check(bias_en === 1'b0, $sformatf("bias_en low at once, en falling in cycle %0d", c));

          #(40.0 + 3.0 * p);
          check(valids == valids_at_fall, "no code while asleep");
          wake(phase_of(c + p + 2));
          expect_fresh_code($sformatf("fresh code after en fell in cycle %0d", c));
          en = 1'b0;
          #(30.0);
          cases++;
        end
      end
    end

    // -------------------------------------------------------------------------
    // Low glitches of 1, 3 and 10 ns
    // -------------------------------------------------------------------------
    vin = -12.5;
    wake(2.5);
    wait_valids(2);
    for (int i = 0; i < 36; i++) begin
      if (i % 4 == 1) begin
        en = 1'b0;
        #(20.0);
        wake(phase_of(i + 1));
        reach_cycle(1'b1, (i * 5) % 23);
      end else begin
        reach_cycle(1'b0, (i * 4) % 15);
      end
      #(phase_of(i));
      en = 1'b0;
      case (i % 3)
        0:       #1.0;
        1:       #3.0;
        default: #10.0;
      endcase
      en = 1'b1;
      vin = 350.5 - 19.0 * i;
      expect_fresh_code($sformatf("fresh code after glitch %0d", i));
      wait_valids(2);
      cases++;
    end
    en = 1'b0;
    #50.0;

    // -------------------------------------------------------------------------
    // Clock stopped together with en
    // -------------------------------------------------------------------------
    for (int i = 0; i < 12; i++) begin
      vin = 100.5 - 41.0 * i;
      wake(phase_of(i + 2));
      reach_cycle(i % 4 == 0, (i * 5) % 15);
      if (i % 2 == 0) @(negedge clk);
      #(1.0 + 0.25 * i);
      clock_on = 1'b0;
      en       = 1'b0;

      // bias stays off through the sleep
      slept = 0.0;
      while (slept < 300.0) begin
        #10.0;
        slept += 10.0;
        check(bias_en === 1'b0 && sample === 1'b0 && cmp_clk === 1'b0,
              "asleep with the clock stopped");
      end

      // return in three orders
      first_strobe_delay = 0.0;
      case (i % 3)
        0: begin
          clock_on = 1'b1;
          en       = 1'b1;
        end
        1: begin
          en = 1'b1;
          #(60.0);
          clock_on = 1'b1;
        end
        default: begin
          clock_on = 1'b1;
          #(45.0 + phase_of(i));
          en = 1'b1;
        end
      endcase
      wait_valids(1);
      check(first_strobe_delay >= 104.0 && conversions > 0, "fresh conversion after the clock returns");
      wait_valids(1);
      en = 1'b0;
      #(20.0);
      cases++;
    end

    $display("enable_cases = %0d", cases);
    finish_test();
  end

endmodule
