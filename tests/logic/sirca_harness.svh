// =============================================================================
// sirca_harness.svh  Clock, comparator model and monitor for logic tests
// =============================================================================

// Included in the body of each sirca_logic testbench. The monitor checks
// every cycle against the conversion schedule on its own. With
// SIRCA_CORE_MODEL defined the bench drives dp, dn and rdy from the
// real-number core model, and the comparator model below is left out.

localparam realtime PERIOD         = 8.33;
localparam realtime HALF           = PERIOD / 2;
localparam realtime SETTLE         = 0.5;
localparam int      DECISION_COUNT = 13;

// -----------------------------------------------------------------------------
// Device under test
// -----------------------------------------------------------------------------
logic        clk = 1'b0;
logic        en;
logic        rst_n;
`ifdef SIRCA_CORE_MODEL
logic        dp;
logic        dn;
logic        rdy;
`else
logic        dp  = 1'b0;
logic        dn  = 1'b0;
logic        rdy = 1'b0;
`endif
logic        sample;
logic        cmp_clk;
logic        bias_en;
logic [11:0] ctl_p;
logic [11:0] ctl_n;
logic [9:0]  data;
logic        valid;
logic        clip;

sirca_logic dut (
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

// -----------------------------------------------------------------------------
// Results
// -----------------------------------------------------------------------------
int passed = 0;
int failed = 0;

task automatic check(input bit ok, input string what);
  if (ok) begin
    passed++;
  end else begin
    failed++;
    if (failed <= 30) $display("%10.3f ns  FAIL  %s", $realtime, what);
  end
endtask

task automatic finish_test();
  check(passed > 0, "some checks ran");
  if (failed > 0) $fatal(1, "%0d checks failed", failed);
  $finish;
endtask

final $display("%0d passed, %0d failed", passed, failed);

// -----------------------------------------------------------------------------
// Clock
// -----------------------------------------------------------------------------
// clk follows a free-running reference while clock_on is set and holds its
// level otherwise, so a restart keeps both the edge grid and the polarity.
bit clock_on  = 1'b1;
bit reference = 1'b0;

always #(HALF) reference = ~reference;

always @(reference) if (clock_on) clk = reference;

function automatic bit on_grid(input realtime t, input realtime offset);
  real cycles;
  cycles = (t - offset) / PERIOD;
  return (cycles - $floor(cycles + 0.5)) < 1e-6 && ($floor(cycles + 0.5) - cycles) < 1e-6;
endfunction

// -----------------------------------------------------------------------------
// Comparator model
// -----------------------------------------------------------------------------
// vin is the differential input in LSB, held at the fall of sample. The latch
// answers resolve ns after the strobe and resets 50 ps after cmp_clk falls, as
// a real latch would, so the register edge still sees the answer. A decision
// marked in hang never resolves and shows dp and dn both high with rdy low,
// which a design that trusts dp alone would take as 1.
real         vin          = 0.0;

`ifndef SIRCA_CORE_MODEL
real         held         = 0.0;
realtime     resolve      = 1.0;
logic [13:1] hang         = '0;
logic [13:1] wrong        = '0;
int          strobe_index = 0;

function automatic int group_units(input int group);
  case (group)
    11:      return 256;
    10:      return 128;
    9, 8:    return 64;
    7:       return 32;
    6:       return 16;
    5, 4:    return 8;
    3:       return 4;
    2:       return 2;
    default: return 1;
  endcase
endfunction

function automatic real dac_lsb();
  real sum;
  sum = 0.0;
  for (int group = 0; group < 12; group++)
    sum += (real'(ctl_p[group]) - real'(ctl_n[group])) * group_units(group);
  return sum;
endfunction

always @(negedge sample) begin
  held = vin;
  strobe_index = 0;
end

always @(posedge cmp_clk) begin : comparator
  int k;
  bit answer;
  strobe_index++;
  k = strobe_index;
  answer = held - dac_lsb() > 0.0;
  if (k <= DECISION_COUNT && wrong[k]) answer = !answer;
  #(resolve);
  if (cmp_clk) begin
    if (k <= DECISION_COUNT && hang[k]) begin
      dp  = 1'b1;
      dn  = 1'b1;
      rdy = 1'b0;
    end else begin
      dp  = answer;
      dn  = !answer;
      rdy = 1'b1;
    end
  end
end

always @(negedge cmp_clk) begin
  #0.05;
  dp  = 1'b0;
  dn  = 1'b0;
  rdy = 1'b0;
end
`endif

// -----------------------------------------------------------------------------
// Reference decoder
// -----------------------------------------------------------------------------
function automatic int decision_weight(input int k);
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

// decisions[12] holds decision 1
function automatic int reference_sum(input logic [12:0] decisions);
  int sum;
  sum = -73;
  for (int k = 1; k <= DECISION_COUNT; k++)
    if (decisions[13 - k]) sum += decision_weight(k);
  return sum;
endfunction

// Ideal code and clip of an input in LSB
function automatic int ideal_code(input real lsb);
  int code;
  code = 512 + int'($floor(lsb));
  if (code < 0)    code = 0;
  if (code > 1023) code = 1023;
  return code;
endfunction

function automatic bit ideal_clip(input real lsb);
  return 512 + $floor(lsb) < 0 || 512 + $floor(lsb) > 1023;
endfunction

// -----------------------------------------------------------------------------
// Monitor state
// -----------------------------------------------------------------------------
bit          sleeping           = 1'b1;
bit          reset_seen         = 1'b0;
bit          clock_steady       = 1'b0;
realtime     wake_time          = 0.0;
int          wake_edges         = 0;
int          generation         = 0;

int          edge_index         = 0;
int          phase              = -1;
int          tracking           = 0;
bit          first_conversion   = 1'b0;
bit          disturbed          = 1'b0;
int          strobes            = 0;
logic [12:0] decisions          = '0;
logic [11:0] expect_p           = '0;
logic [11:0] expect_n           = '0;

int          code_due           = -1;
int          code_expect        = 0;
bit          clip_expect        = 1'b0;
bit          code_clean         = 1'b0;
logic [9:0]  data_held          = '0;
logic        clip_held          = 1'b0;
bit          first_code_pending = 1'b0;

int          conversions        = 0;
int          valids             = 0;
int          last_code          = -1;
bit          last_clip          = 1'b0;
realtime     last_valid_time    = 0.0;
realtime     first_strobe_delay = 0.0;
realtime     first_code_delay   = 0.0;

function automatic bit asleep();
  return !(en === 1'b1 && rst_n === 1'b1);
endfunction

task automatic start_conversion(input int cycles);
  phase            = 0;
  tracking         = cycles;
  first_conversion = cycles > 2;
  disturbed        = 1'b0;
  strobes          = 0;
  decisions        = '0;
  expect_p         = '0;
  expect_n         = '0;
  conversions++;
endtask

// The reduction is x if any bit is x or z. Icarus gets $isunknown wrong on a
// concatenation, so it is not used.
int unknown_outputs = 0;

task automatic check_known();
  bit known;
  if (reset_seen) begin
    known = (^{sample, cmp_clk, bias_en, ctl_p, ctl_n, data, valid, clip}) !== 1'bx;
    if (!known) unknown_outputs++;
    check(known, "no output unknown after reset");
  end
endtask

task automatic check_sleep(input string where);
  check(sample === 1'b0,  {"sample low ", where});
  check(cmp_clk === 1'b0, {"cmp_clk low ", where});
  check(bias_en === 1'b0, {"bias_en low ", where});
  check(ctl_p === '0 && ctl_n === '0, {"every ctl low ", where});
  check(valid === 1'b0,   {"valid low ", where});
  if (rst_n === 1'b0)
    check(data === '0 && clip === 1'b0, {"data cleared in reset ", where});
  else if (reset_seen)
    check(data === data_held && clip === clip_held, {"data holds ", where});
  check_known();
endtask

// -----------------------------------------------------------------------------
// Sleep and wake
// -----------------------------------------------------------------------------
always @(en or rst_n) begin
  if (rst_n === 1'b0) begin
    reset_seen = 1'b1;
    data_held  = '0;
    clip_held  = 1'b0;
  end
  if (asleep()) begin
    if (!sleeping) begin
      sleeping           = 1'b1;
      phase              = -1;
      code_due           = -1;
      first_code_pending = 1'b0;
      expect_p           = '0;
      expect_n           = '0;
      generation++;
    end
    #0.001;
    if (asleep()) check_sleep("at once on sleep");
  end else if (sleeping) begin
    sleeping           = 1'b0;
    wake_time          = $realtime;
    wake_edges         = 0;
    clock_steady       = clock_on;
    first_code_pending = 1'b1;
    generation++;
  end
end

always @(negedge clock_on) clock_steady = 1'b0;

always @(bias_en) begin
  #0.001;
  check(bias_en === !asleep(), "bias_en follows en and rst_n");
end

// -----------------------------------------------------------------------------
// Edges and strobes
// -----------------------------------------------------------------------------
always @(sample or ctl_p or ctl_n or valid)
  if (!asleep()) check(clk === 1'b1 && on_grid($realtime, HALF), "outputs change on rising edges only");

always @(posedge cmp_clk) begin
  strobes++;
  check(clk === 1'b0 && on_grid($realtime, 0.0), "strobe on a falling edge");
  check(bias_en === 1'b1, "bias on at every strobe");
  if (bias_en !== 1'b1) disturbed = 1'b1;
  if (first_conversion && strobes == 1) begin
    first_strobe_delay = $realtime - wake_time;
    check(first_strobe_delay >= 104.0, "first decision 104 ns or more after enable");
  end
end

always @(negedge bias_en) disturbed = 1'b1;

// -----------------------------------------------------------------------------
// Rising edge
// -----------------------------------------------------------------------------
// The decision is taken before the edge updates anything; the outputs are
// checked SETTLE ns later.
always @(posedge clk) begin : rising
  int      entry_generation;
  bit      decision;
  int      k;
  realtime now;

  edge_index++;
  entry_generation = generation;
  decision = rdy & dp;
  now = $realtime;

  if (!sleeping) begin
    if (phase < 0) begin
      wake_edges++;
      if (wake_edges == 3) begin
        start_conversion(10);
        if (clock_steady)
          check(now - wake_time > 2 * PERIOD && now - wake_time <= 3 * PERIOD,
                "first sample 2 to 3 cycles after enable");
      end
    end else begin
      phase++;
      k = phase - tracking;
      if (k >= 1 && k <= DECISION_COUNT) begin
        decisions[13 - k] = decision;
        if (k <= 12) begin
          if (decision) expect_p[12 - k] = 1'b1;
          else          expect_n[12 - k] = 1'b1;
        end
      end
      if (k == DECISION_COUNT) begin
        code_due    = edge_index + 1;
        code_expect = reference_sum(decisions);
        clip_expect = code_expect < 0 || code_expect > 1023;
        if (code_expect < 0)    code_expect = 0;
        if (code_expect > 1023) code_expect = 1023;
        code_clean  = !disturbed && strobes == DECISION_COUNT;
        start_conversion(2);
      end
    end
  end

  // a move of en or rst_n within the settle time is left to the sleep check
  #(SETTLE);
  if (entry_generation == generation && sleeping) begin
    check_sleep("at a rising edge");
  end else if (entry_generation == generation) begin
    check(sample === (phase >= 0 && phase < tracking), "sample on schedule");
    check(cmp_clk === 1'b0, "cmp_clk low while clk is high");
    check(bias_en === 1'b1, "bias_en high while enabled");
    check(ctl_p === expect_p && ctl_n === expect_n, "ctl follows the decisions");
    check(valid === (edge_index == code_due), "valid on schedule");
    if (valid === 1'b1) begin
      check(data === code_expect[9:0] && clip === clip_expect, "data is the decoded decisions");
      check(code_clean, "valid only after an undisturbed conversion");
      valids++;
      last_code       = int'(data);
      last_clip       = clip;
      last_valid_time = now;
      data_held       = data;
      clip_held       = clip;
      if (first_code_pending) begin
        first_code_pending = 1'b0;
        first_code_delay   = now - wake_time;
        if (clock_steady)
          check(first_code_delay > 26 * PERIOD && first_code_delay <= 27 * PERIOD
                && first_code_delay <= 225.0, "first code 26 to 27 cycles, 225 ns, after enable");
      end
    end else begin
      check(data === data_held && clip === clip_held, "data holds between strobes");
    end
    check_known();
  end
end

// -----------------------------------------------------------------------------
// Falling edge
// -----------------------------------------------------------------------------
always @(negedge clk) begin : falling
  int entry_generation;
  entry_generation = generation;
  #(SETTLE);
  if (entry_generation == generation && !sleeping) begin
    check(cmp_clk === (phase >= tracking && phase < tracking + DECISION_COUNT),
          "cmp_clk strobes in cycles c2 to c14");
    check_known();
  end
end

// -----------------------------------------------------------------------------
// Test helpers
// -----------------------------------------------------------------------------
// Converts v (LSB) in a conversion that starts after the call, with a limit
// of 80 cycles.
task automatic convert(input real v, output int code, output bit clipped);
  int count;
  int cycles;
  vin = v;
  @(posedge sample);
  @(negedge sample);
  count  = valids;
  cycles = 0;
  while (valids == count && cycles < 80) begin
    @(posedge clk);
    cycles++;
  end
  #(SETTLE + 0.1);
  check(valids > count, "a code arrives");
  code    = last_code;
  clipped = last_clip;
endtask

// Waits for n valid strobes, with a limit of 40 cycles each.
task automatic wait_valids(input int n);
  int target;
  int cycles;
  target = valids + n;
  cycles = 0;
  while (valids < target && cycles < 40 * n) begin
    @(posedge clk);
    cycles++;
  end
  #(SETTLE + 0.1);
  check(valids >= target, "codes keep coming");
endtask

task automatic wait_cycles(input int n);
  repeat (n) @(posedge clk);
endtask

// -----------------------------------------------------------------------------
// Stimulus helpers
// -----------------------------------------------------------------------------
// Phases are offsets after a rising edge, never 0, so that no input moves
// on a clock edge.
function automatic realtime phase_of(input int i);
  case (i % 6)
    0:       return 0.2;
    1:       return 1.7;
    2:       return 3.3;
    3:       return 4.9;
    4:       return 6.4;
    default: return 7.9;
  endcase
endfunction

task automatic wake(input realtime phase);
  @(posedge clk);
  #(phase);
  en = 1'b1;
endtask

// Waits for cycle c of a conversion: the first one after enable when
// first is set (c0 to c22, ten tracking cycles), the next one otherwise.
task automatic reach_cycle(input bit first, input int c);
  @(posedge sample);
  if (!first) @(posedge sample);
  repeat (c) @(posedge clk);
endtask
