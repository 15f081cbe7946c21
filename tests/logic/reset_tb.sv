// =============================================================================
// reset_tb.sv  Asynchronous reset of sirca_logic
// =============================================================================

`timescale 1ns / 1ps

module reset_tb;

  `include "sirca_harness.svh"

  task automatic check_asleep(input string where);
    check(sample === 1'b0 && cmp_clk === 1'b0 && bias_en === 1'b0 && valid === 1'b0
          && ctl_p === '0 && ctl_n === '0, {"sleep state ", where});
    check(data === '0 && clip === 1'b0, {"data cleared ", where});
    if ((^{sample, cmp_clk, bias_en, ctl_p, ctl_n, data, valid, clip}) === 1'bx)
      unknown_outputs++;
    check((^{sample, cmp_clk, bias_en, ctl_p, ctl_n, data, valid, clip}) !== 1'bx,
          {"outputs known ", where});
  endtask

  initial begin
    // reset from power-up, en high and the comparator unknown
    rst_n = 1'b0;
    en    = 1'b1;
    dp    = 1'bx;
    dn    = 1'bx;
    rdy   = 1'bx;
    vin   = 400.5;
    #0.01 check_asleep("at power-up");
    wait_cycles(4);
    check_asleep("through reset");
    dp  = 1'b0;
    dn  = 1'b0;
    rdy = 1'b0;
    #2.3 rst_n = 1'b1;
    wait_valids(3);
    check(last_code == 912, $sformatf("code %0d after reset, expected 912", last_code));

    // reset in the middle of conversions
    for (int c = 0; c < 15; c += 2) begin
      vin = -250.5 + 31.0 * c;
      @(posedge sample);
      repeat (c) @(posedge clk);
      #(0.7 + 0.5 * c);
      rst_n = 1'b0;
      #0.001 check_asleep($sformatf("at once, reset in cycle %0d", c));
      wait_cycles(3);
      check_asleep($sformatf("held, reset in cycle %0d", c));
      #(1.1 + 0.3 * c) rst_n = 1'b1;
      wait_valids(2);
    end

    // reset from power-up with en unknown, then asleep
    rst_n = 1'b0;
    en    = 1'bx;
    #0.01 check_asleep("with en unknown");
    wait_cycles(3);
    check_asleep("with en unknown, held");
    en = 1'b0;
    #1.9 rst_n = 1'b1;
    wait_cycles(3);
    check_asleep("released with en low");
    en = 1'b1;
    vin = -100.5;
    wait_valids(2);
    check(last_code == 411, $sformatf("code %0d after release with en low, expected 411", last_code));

    // reset with the clock stopped
    @(negedge clk);
    #1.0;
    clock_on = 1'b0;
    rst_n    = 1'b0;
    #0.001 check_asleep("with the clock stopped");
    #100.0;
    check_asleep("with the clock stopped, held");
    rst_n = 1'b1;
    #50.0;
    check(sample === 1'b0 && valid === 1'b0 && data === '0, "nothing moves before the clock returns");
    clock_on = 1'b1;
    vin = 0.5;
    wait_valids(2);
    check(last_code == 512, $sformatf("code %0d after the clock returns, expected 512", last_code));

    $display("unknown_outputs = %0d", unknown_outputs);
    finish_test();
  end

endmodule
