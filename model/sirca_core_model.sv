// =============================================================================
// sirca_core_model.sv  Real-number model of the Sirca analog core
// =============================================================================

`timescale 1ns / 1ps

// The ports are those of sirca_core with the analog ones as real volts. The
// parameters come from the file named by +params=FILE and the noise seed from
// +seed=N; a missing, repeated, unknown or unparsed name stops the run.
module sirca_core_model (
  input  real         vinp,
  input  real         vinn,
  input  real         vref,
  input  logic        sample,
  input  logic        cmp_clk,
  input  logic        bias_en,
  input  logic [11:0] ctl_p,
  input  logic [11:0] ctl_n,
  output logic        dp,
  output logic        dn,
  output logic        rdy
);

  localparam int      GROUPS         = 12;
  localparam int      DECISIONS      = 13;
  localparam int      UNITS          = 584;        // switched units of one side
  localparam real     REFERENCE      = 1.0;        // V, at which the weights were taken
  localparam real     COMMON_MODE    = 0.5;        // V, at which the offset was taken
  localparam real     DROOP_INPUT    = 0.7718;     // V differential of the droop figure
  localparam realtime DROOP_TIME     = 70.0;       // ns of the droop figure
  localparam realtime CLEAR_DELAY    = 0.05;       // ns from cmp_clk low to outputs low
  localparam int      NOISE_SCALE    = 1000000;    // $dist_normal draws integers

  // ---------------------------------------------------------------------------
  // Parameters
  // ---------------------------------------------------------------------------
  localparam int NAMES = 34;

  real gain;
  real weight_p [GROUPS];
  real weight_n [GROUPS];
  real unsettled;
  real droop;
  real offset;
  real offset_drift;
  real noise;
  real resolve;                                    // ns
  real kick_gain;                                  // share of the plate difference
  real kick_imbalance;                             // V a unit more down on P than on N
  real kick_first;                                 // V with the first decision's sign

  integer seed;

  // gain, weight_p11 .. weight_p0, weight_n11 .. weight_n0, then the rest
  function automatic string parameter_name(input int index);
    if (index == 0)  return "gain";
    if (index <= 12) return $sformatf("weight_p%0d", 12 - index);
    if (index <= 24) return $sformatf("weight_n%0d", 24 - index);
    case (index)
      25:      return "unsettled";
      26:      return "droop";
      27:      return "offset";
      28:      return "offset_drift";
      29:      return "noise";
      30:      return "resolve";
      31:      return "kick_gain";
      32:      return "kick_imbalance";
      default: return "kick_first";
    endcase
  endfunction

  function automatic bit is_digit(input byte character);
    return character >= "0" && character <= "9";
  endfunction

  // A decimal number with optional sign, fraction and exponent, nothing else
  function automatic bit is_number(input string text);
    int position;
    int digits;
    position = 0;
    digits   = 0;
    if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
    while (position < text.len() && is_digit(text[position])) begin position++; digits++; end
    if (position < text.len() && text[position] == ".") begin
      position++;
      while (position < text.len() && is_digit(text[position])) begin position++; digits++; end
    end
    if (digits == 0) return 1'b0;
    if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
      position++;
      digits = 0;
      if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
      while (position < text.len() && is_digit(text[position])) begin position++; digits++; end
      if (digits == 0) return 1'b0;
    end
    return position == text.len();
  endfunction

  task automatic read_parameters();
    string path;
    string seed_text;
    string line;
    string name;
    string value;
    string extra;
    int    handle;
    int    fields;
    int    number;
    int    index;
    int    cut;
    real   values [NAMES];
    int    counts [NAMES];

    if (!$value$plusargs("seed=%s", seed_text) || seed_text.len() == 0)
      $fatal(1, "sirca_core_model: no +seed=N given");
    for (int i = 0; i < seed_text.len(); i++)
      if (!is_digit(seed_text[i])) $fatal(1, "sirca_core_model: seed '%s' is not a whole number", seed_text);
    seed = seed_text.atoi();

    if (!$value$plusargs("params=%s", path))
      $fatal(1, "sirca_core_model: no +params=FILE given");
    handle = $fopen(path, "r");
    if (handle == 0)
      $fatal(1, "sirca_core_model: cannot read parameter file %s", path);

    for (int i = 0; i < NAMES; i++) counts[i] = 0;
    number = 0;
    while ($fgets(line, handle)) begin
      number++;
      // # starts a comment
      cut = line.len();
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#" && cut == line.len()) cut = i;
      line   = line.substr(0, cut - 1);
      fields = $sscanf(line, "%s %s %s", name, value, extra);
      if (fields <= 0) continue;
      if (fields != 2)
        $fatal(1, "sirca_core_model: %s line %0d needs a name and a value", path, number);
      index = -1;
      for (int i = 0; i < NAMES; i++)
        if (name == parameter_name(i)) index = i;
      if (index < 0)
        $fatal(1, "sirca_core_model: %s line %0d has unknown name '%s'", path, number, name);
      if (!is_number(value))
        $fatal(1, "sirca_core_model: %s line %0d, %s value '%s' is not a number", path, number, name, value);
      counts[index]++;
      if (counts[index] > 1)
        $fatal(1, "sirca_core_model: %s line %0d repeats %s", path, number, name);
      values[index] = value.atoreal();
    end
    $fclose(handle);
    for (int i = 0; i < NAMES; i++)
      if (counts[i] == 0) $fatal(1, "sirca_core_model: %s lacks %s", path, parameter_name(i));

    // Unpack
    gain         = values[0];
    for (int k = 0; k < GROUPS; k++) begin
      weight_p[k] = values[12 - k];
      weight_n[k] = values[24 - k];
    end
    unsettled    = values[25];
    droop        = values[26];
    offset       = values[27];
    offset_drift = values[28];
    noise        = values[29];
    resolve      = values[30] * 1e9;
    kick_gain      = values[31];
    kick_imbalance = values[32];
    kick_first     = values[33];

    // Ranges
    if (gain <= 0.0) $fatal(1, "sirca_core_model: gain %g is not positive", gain);
    for (int k = 0; k < GROUPS; k++)
      if (weight_p[k] <= 0.0 || weight_n[k] <= 0.0)
        $fatal(1, "sirca_core_model: a weight of group %0d is not positive", k);
    if (unsettled < 0.0 || unsettled >= 1.0)
      $fatal(1, "sirca_core_model: unsettled %g is not a share from 0 to below 1", unsettled);
    if (noise < 0.0) $fatal(1, "sirca_core_model: noise %g is negative", noise);
    if (resolve <= 0.0) $fatal(1, "sirca_core_model: resolve %g s is not positive", values[30]);

    $display("sirca_core_model: parameters from %s, seed %0d", path, seed);
    $display("sirca_core_model: noise %.4g V rms at every decision, an estimate from .noise", noise);
  endtask

  initial begin
    read_parameters();
    tabulate_falls();
  end

  // ---------------------------------------------------------------------------
  // Sampler
  // ---------------------------------------------------------------------------
  // The plates track while sample is high and hold from its fall. The held
  // differential droops in proportion to the input and the time held.
  real     held_input   = 0.0;                     // input differential at the hold
  real     held_common  = COMMON_MODE;             // input common mode at the hold
  realtime hold_start   = 0.0;

  always @(negedge sample) begin
    held_input  = vinp - vinn;
    held_common = (vinp + vinn) / 2.0;
    hold_start  = $realtime;
  end

  // ---------------------------------------------------------------------------
  // DAC
  // ---------------------------------------------------------------------------
  // A group switched since the last strobe still lacks the unsettled share of
  // its step; it settles fully by the strobe after.
  logic [11:0] strobed_p = '0;
  logic [11:0] strobed_n = '0;

  // Volts that the switched groups of each side take off its top plate at
  // 1.0 V, tabulated for every control word once the parameters are read:
  // summing the groups at every strobe more than doubles the run time.
  real table_p [4096];
  real table_n [4096];
  real lsb;                                        // V, mean unit step at the comparator

  task tabulate_falls();
    for (int control = 0; control < 4096; control++) begin
      table_p[control] = 0.0;
      table_n[control] = 0.0;
      for (int k = 0; k < GROUPS; k++)
        if (control[k]) begin
          table_p[control] += weight_p[k];
          table_n[control] += weight_n[k];
        end
    end
    lsb = (table_p[4095] + table_n[4095]) / (2.0 * UNITS);
  endtask

  function real fall_p(input logic [11:0] control);
    fall_p = table_p[control] * vref / REFERENCE;
  endfunction

  function real fall_n(input logic [11:0] control);
    fall_n = table_n[control] * vref / REFERENCE;
  endfunction

  always @(negedge sample) begin
    strobed_p = ctl_p;
    strobed_n = ctl_n;
  end

  // ---------------------------------------------------------------------------
  // Decision error
  // ---------------------------------------------------------------------------
  // A decision's error is what its comparator input holds beyond the fully
  // settled residue, taken against the offset and droop of the last decision:
  // a constant offset only shifts the code, so only its drift counts.
  int  tier_errors   = 0;                          // decisions beyond their tier
  int  conversions   = 0;                          // conversions judged
  int  strobe_index  = 0;
  real error_part [1:DECISIONS];
  real tolerance  [1:DECISIONS];                   // LSB, below zero for none

  // Decisions 1 to 3, 3C to 6, 6C to 9, then 9C and 10 with none
  initial
    for (int k = 1; k <= DECISIONS; k++)
      tolerance[k] = k <= 3 ? 73.0 : k <= 7 ? 9.0 : k <= 11 ? 1.0 : -1.0;

  real first_sign = 0.0;                           // 1 for a first decision P, -1 for N
  always @(negedge sample) begin
    strobe_index = 0;
    first_sign   = 0.0;
  end

  task judge_conversion(input real final_part);
    real error;
    for (int k = 1; k <= DECISIONS; k++) begin
      error = (error_part[k] - final_part) / (lsb * vref / REFERENCE);
      if (tolerance[k] >= 0.0 && (error > tolerance[k] || -error > tolerance[k]))
        tier_errors++;
    end
    conversions++;
  endtask

  // ---------------------------------------------------------------------------
  // Comparator
  // ---------------------------------------------------------------------------
  always @(posedge cmp_clk) begin : comparator
    real differential;
    real common_input;
    real droop_now;
    real lag_p;
    real lag_n;
    real top_p;
    real top_n;
    real offset_now;
    real noise_now;
    real kick_shift;
    real kick_now;
    bit  answer;
    bit  biased;

    // Sampler
    if (sample) begin
      droop_now    = 0.0;
      differential = gain * (vinp - vinn);
      common_input = (vinp + vinn) / 2.0;
    end else begin
      droop_now    = droop * (held_input / DROOP_INPUT) * (($realtime - hold_start) / DROOP_TIME);
      differential = gain * held_input + droop_now;
      common_input = held_common;
    end

    // DAC
    lag_p = unsettled * fall_p(ctl_p & ~strobed_p);
    lag_n = unsettled * fall_n(ctl_n & ~strobed_n);
    top_p = common_input + differential / 2.0 - fall_p(ctl_p) + lag_p;
    top_n = common_input - differential / 2.0 - fall_n(ctl_n) + lag_n;

    // Kick of the strobe on the plates after the first decision. Its share
    // of the plate difference moves no decision and is no decision error.
    kick_shift = 0.0;
    kick_now   = 0.0;
    if (!sample && strobe_index > 0) begin
      kick_shift = kick_imbalance * (table_p[ctl_p] - table_n[ctl_n]) / lsb + kick_first * first_sign;
      kick_now   = kick_gain * (top_p - top_n) + kick_shift;
    end

    // Decision
    offset_now = offset + offset_drift * ((top_p + top_n) / 2.0 - COMMON_MODE);
    noise_now  = noise * real'($dist_normal(seed, 0, NOISE_SCALE)) / NOISE_SCALE;
    answer     = top_p - top_n + kick_now + offset_now + noise_now > 0.0;
    biased     = bias_en === 1'b1;

    // Error terms
    strobe_index++;
    if (!sample && strobe_index == 1) first_sign = answer ? 1.0 : -1.0;
    if (!sample && strobe_index <= DECISIONS) begin
      error_part[strobe_index] = lag_p - lag_n + kick_shift + offset_now + noise_now + droop_now;
      if (strobe_index == DECISIONS) judge_conversion(kick_shift + offset_now + droop_now);
    end
    strobed_p = ctl_p;
    strobed_n = ctl_n;

    // Latch
    #(resolve);
    if (cmp_clk && biased && bias_en) begin
      dp  = answer;
      dn  = !answer;
      rdy = 1'b1;
    end
  end

  always @(negedge cmp_clk) begin
    #(CLEAR_DELAY);
    dp  = 1'b0;
    dn  = 1'b0;
    rdy = 1'b0;
  end

  initial begin
    dp  = 1'b0;
    dn  = 1'b0;
    rdy = 1'b0;
  end

  final $display("sirca_core_model: tier_errors = %0d over %0d conversions", tier_errors, conversions);

endmodule
