// Calibration controller logic bench
`timescale 1ns/1ps

module logic_bench;

  localparam real PERIOD_NS = 25.0;
  localparam real COMMON_MODE_V = 0.9;
  localparam int WINDOW = 64;
  localparam int LONG_WINDOW = 512;
  localparam logic [15:0] SEED = 16'hACE1;
  localparam logic [5:0] RESET_CODE = 6'd46;
  localparam real AMPLITUDE_V = 0.891;

  int failures = 0;
  int unknown_outputs = 0;
  string part = "controller";

  // Controller driven by the bench
  logic clock = 1'b0;
  logic rst_n;
  logic pd = 1'b0;
  logic cal_en = 1'b1;
  logic load = 1'b0;
  logic [5:0] load_code = 6'd0;
  logic [5:0] dout = 6'd0;
  logic flag = 1'b0;
  logic flag_early = 1'b0;
  logic [5:0] delay_code;
  logic dither;

  ostra_cal controller (
    .clock(clock), .rst_n(rst_n), .pd(pd), .cal_en(cal_en), .load(load),
    .load_code(load_code), .dout(dout), .flag(flag), .flag_early(flag_early),
    .delay_code(delay_code), .dither(dither)
  );

  // Model and controller wired as in the macro
  logic clk = 1'b1;
  logic macro_pd = 1'b0;
  logic macro_rst_n;
  logic dither_en = 1'b1;
  logic macro_clock;
  logic macro_dither;
  logic [5:0] macro_delay_code, macro_dout;
  logic done, macro_flag, macro_flag_early;
  real input_p = COMMON_MODE_V, input_n = COMMON_MODE_V;

  ostra_adc_model converter (
    .input_p(input_p), .input_n(input_n), .clk(clk), .pd(macro_pd), .rst_n(macro_rst_n),
    .dither_en(dither_en), .dither(macro_dither), .delay_code(macro_delay_code),
    .dout(macro_dout), .done(done), .flag(macro_flag), .flag_early(macro_flag_early)
  );

  assign #1 macro_clock = done;

  ostra_cal macro_controller (
    .clock(macro_clock), .rst_n(macro_rst_n), .pd(macro_pd), .cal_en(1'b1), .load(1'b0),
    .load_code(6'd0), .dout(macro_dout), .flag(macro_flag), .flag_early(macro_flag_early),
    .delay_code(macro_delay_code), .dither(macro_dither)
  );

  always #(PERIOD_NS / 2.0) clk = ~clk;

  // Report a check
  task automatic check(input string name, input bit passed, input string detail);
    if (passed) begin
      $display("check %-28s pass  %s", name, detail);
    end else begin
      failures++;
      $display("check %-28s FAIL  %s", name, detail);
    end
  endtask

  // Count unknown outputs
  task automatic sample_outputs(input string moment);
    int unknown;
    unknown = 0;
    if ($isunknown(delay_code)) unknown++;
    if ($isunknown(dither)) unknown++;
    if ($isunknown(macro_delay_code)) unknown++;
    if ($isunknown(macro_dither)) unknown++;
    if ($isunknown(macro_dout)) unknown++;
    if ($isunknown(done)) unknown++;
    if ($isunknown(macro_flag)) unknown++;
    if ($isunknown(macro_flag_early)) unknown++;
    unknown_outputs += unknown;
    $display("reset %-40s unknown outputs %0d (delay_code %b, dither %b, macro code %b, dout %b, done %b)",
             moment, unknown, delay_code, dither, macro_delay_code, macro_dout, done);
  endtask

  // Reference dither sequence
  logic [15:0] reference_lfsr = SEED;
  int dither_mismatches = 0;

  always @(negedge rst_n)
    reference_lfsr <= SEED;

  always @(posedge clock) begin
    if (rst_n && !pd)
      reference_lfsr <= {reference_lfsr[14:0],
                         reference_lfsr[15] ^ reference_lfsr[13] ^ reference_lfsr[12] ^ reference_lfsr[10]};
  end

  always @(negedge clock) begin
    if (rst_n && dither !== reference_lfsr[1])
      dither_mismatches++;
  end

  // Code before the last window
  logic [5:0] window_start;

  // Clock the controller once
  task automatic conversion(input logic [5:0] code, input logic last_flag, input logic early_flag);
    dout = code;
    flag = last_flag;
    flag_early = early_flag;
    #(PERIOD_NS / 2.0) clock = 1'b1;
    #(PERIOD_NS / 2.0) clock = 1'b0;
  endtask

  // Count the last conversion without adding one
  // The controller counts each conversion on the clock after it, so the bench
  // gives one more clock with CAL_EN low, whose own conversion is not counted.
  task automatic end_window();
    cal_en = 1'b0;
    conversion(6'd2, 1'b0, 1'b0);
    cal_en = 1'b1;
  endtask

  // Feed one window of conversions
  // The counted conversions come first, their coarse bits cycling through
  // values 1 to values. The rest carry coarse bits 0000 and 1111.
  task automatic feed_window(input int counted, input int single_flags, input int double_flags,
                             input int excluded_flags, input int values);
    logic [5:0] code;
    logic last_flag, early_flag;
    window_start = delay_code;
    for (int i = 0; i < WINDOW; i++) begin
      if (i < counted) begin
        code = {4'(1 + i % values), 2'(i)};
        last_flag = i < single_flags + double_flags;
        early_flag = i >= single_flags && i < single_flags + double_flags;
      end else begin
        code = (i % 2) ? 6'd2 : 6'd61;
        last_flag = (i - counted) < excluded_flags;
        early_flag = last_flag;
      end
      conversion(code, last_flag, early_flag);
    end
    end_window();
  endtask

  // Turn the step three times, ending at the starting code
  task automatic settle_loop();
    feed_window(64, 40, 0, 0, 14);
    feed_window(64, 20, 0, 0, 14);
    feed_window(64, 40, 0, 0, 14);
    feed_window(64, 20, 0, 0, 14);
  endtask

  // Load a code and release the load
  task automatic load_and_release(input logic [5:0] code);
    load = 1'b1;
    load_code = code;
    conversion(6'd32, 1'b0, 1'b0);
    load = 1'b0;
    load_code = ~code;
  endtask

  // Convert with a behavioural SAR whose window follows the code
  // The window is 1 LSB at code 32 and narrows by a factor of 1.27 a code.
  task automatic behavioural_conversion(input real input_lsb, input bit dither_on);
    real held, residue, window;
    logic [5:0] code;
    logic sign, last_flag, early_flag;
    int threshold;

    window = $exp(-0.24 * ($itor(delay_code) - 32.0));
    held = input_lsb + (dither_on ? (dither ? 0.25 : -0.25) : 0.0);
    code = 6'd0;
    early_flag = 1'b0;
    threshold = 0;
    for (int bit_index = 5; bit_index >= 2; bit_index--) begin
      residue = held - (threshold + (1 << bit_index));
      if (residue < window && residue > -window)
        early_flag = 1'b1;
      else if (residue >= 0.0)
        threshold += 1 << bit_index;
    end
    residue = held - (threshold + 2);
    sign = residue >= 0.0;
    last_flag = residue < window && residue > -window;
    code = 6'(threshold) + (sign ? 6'd2 : 6'd0) + {5'd0, sign ^ last_flag};
    conversion(code, last_flag, early_flag);
  endtask

  // Sample every output about reset
  task automatic reset_samples();
    #1 sample_outputs("1 ns into reset, before any clock");
    #25 sample_outputs("26 ns into reset, CLK running");
    #6 sample_outputs("2 ns after release, before the model's DONE");
    @(posedge macro_clock);
    #1 sample_outputs("after the first clock of the model's controller");
    repeat (3) @(posedge macro_clock);
    #1 sample_outputs("after its fourth clock");
    #(10 * PERIOD_NS) sample_outputs("ten CLK periods later");
  endtask

  // Checks of the controller alone
  task automatic controller_checks();
    logic [5:0] previous_code;
    logic dither_before;
    int dither_changes, steps;
    bit held;
    real level;

    // Clock once in reset, then release
    conversion(6'd32, 1'b1, 1'b1);
    check("reset_code", delay_code === RESET_CODE && dither === SEED[1],
          $sformatf("delay_code %0d dither %b", delay_code, dither));
    #5 rst_n = 1'b1;
    macro_rst_n = 1'b1;

    // Step up on a majority of flags
    load_and_release(6'd32);
    feed_window(64, 33, 0, 0, 14);
    check("step_up_majority", delay_code == 6'd33, $sformatf("33 of 64 flagged, code %0d to %0d", window_start, delay_code));

    // Step down on a minority of flags
    load_and_release(6'd32);
    feed_window(64, 31, 0, 0, 14);
    check("step_down_minority", delay_code == 6'd31, $sformatf("31 of 64 flagged, code %0d to %0d", window_start, delay_code));

    // Hold on exactly half
    load_and_release(6'd32);
    feed_window(64, 32, 0, 0, 14);
    check("hold_half", delay_code == 6'd32, $sformatf("32 of 64 flagged, code %0d to %0d", window_start, delay_code));

    // Keep short windows while the steps go one way
    previous_code = delay_code;
    feed_window(64, 40, 0, 0, 14);
    feed_window(64, 40, 0, 0, 14);
    check("short_windows_one_way", delay_code == 6'd34,
          $sformatf("two flagged windows, code %0d to %0d", previous_code, delay_code));

    // Keep short windows until the third turn of the step
    feed_window(64, 20, 0, 0, 14);
    feed_window(64, 40, 0, 0, 14);
    previous_code = delay_code;
    feed_window(64, 20, 0, 0, 14);
    check("short_windows_two_turns", previous_code == 6'd34 && delay_code == 6'd33,
          $sformatf("code 34 to 33 to 34 to 33 expected, code %0d after two turns, %0d after three", previous_code, delay_code));

    // Lengthen the window after it
    for (int i = 0; i < LONG_WINDOW - 1; i++)
      conversion({4'(1 + i % 14), 2'd1}, 1'b1, 1'b0);
    conversion(6'd5, 1'b1, 1'b0);
    previous_code = delay_code;
    end_window();
    check("long_window_after_turns", previous_code == 6'd33 && delay_code == 6'd34,
          $sformatf("code %0d at %0d flagged conversions, %0d at %0d", previous_code, LONG_WINDOW - 1, delay_code, LONG_WINDOW));

    // Saturate at 63
    load_and_release(6'd62);
    feed_window(64, 64, 0, 0, 14);
    previous_code = delay_code;
    feed_window(64, 64, 0, 0, 14);
    check("saturate_at_63", previous_code == 6'd63 && delay_code == 6'd63,
          $sformatf("code 62 to %0d to %0d", previous_code, delay_code));

    // Saturate at 0
    load_and_release(6'd1);
    feed_window(64, 0, 0, 0, 14);
    previous_code = delay_code;
    feed_window(64, 0, 0, 0, 14);
    check("saturate_at_0", previous_code == 6'd0 && delay_code == 6'd0,
          $sformatf("code 1 to %0d to %0d", previous_code, delay_code));

    // Leave out flagged coarse codes 0000 and 1111
    load_and_release(6'd32);
    feed_window(32, 16, 0, 32, 14);
    check("exclude_flagged_ends", delay_code == 6'd32,
          $sformatf("16 of 32 counted flagged, 32 flagged ends left out, code %0d to %0d", window_start, delay_code));

    // Leave out unflagged coarse codes 0000 and 1111
    feed_window(32, 17, 0, 0, 14);
    check("exclude_unflagged_ends", delay_code == 6'd33,
          $sformatf("17 of 32 counted flagged, 32 unflagged ends left out, code %0d to %0d", window_start, delay_code));

    // Hold with seven coarse values
    load_and_release(6'd32);
    feed_window(64, 64, 0, 0, 7);
    check("hold_seven_values", delay_code == 6'd32, $sformatf("all flagged over 7 values, code %0d to %0d", window_start, delay_code));

    // Step with eight coarse values
    feed_window(64, 64, 0, 0, 8);
    check("step_eight_values", delay_code == 6'd33, $sformatf("all flagged over 8 values, code %0d to %0d", window_start, delay_code));

    // Count FLAG with FLAG_EARLY twice
    load_and_release(6'd32);
    feed_window(64, 0, 22, 0, 14);
    check("double_count_up", delay_code == 6'd33,
          $sformatf("22 of 64 flagged with FLAG_EARLY, code %0d to %0d", window_start, delay_code));
    feed_window(64, 0, 16, 0, 14);
    check("double_count_half", delay_code == 6'd33,
          $sformatf("16 of 64 flagged with FLAG_EARLY, code %0d to %0d", window_start, delay_code));
    feed_window(64, 1, 16, 0, 14);
    check("double_count_above_half", delay_code == 6'd34,
          $sformatf("1 flagged and 16 with FLAG_EARLY of 64, code %0d to %0d", window_start, delay_code));

    // Count FLAG_EARLY alone as no flag
    window_start = delay_code;
    for (int i = 0; i < WINDOW; i++)
      conversion({4'(1 + i % 14), 2'd1}, 1'b0, i < 48);
    end_window();
    check("early_alone_not_counted", delay_code == 6'd33,
          $sformatf("48 of 64 with FLAG_EARLY alone, code %0d to %0d", window_start, delay_code));

    // Hold DC inputs
    // Sixteen levels over one 4 LSB period about mid-scale and four across
    // the range, each held for four windows with dither off and on.
    held = 1'b1;
    steps = 0;
    load_and_release(6'd32);
    for (int dither_on = 0; dither_on < 2; dither_on++) begin
      for (int level_index = 0; level_index < 20; level_index++) begin
        level = level_index < 16 ? 30.0 + 0.25 * level_index + 0.125 : 6.5 + 17.0 * (level_index - 16);
        previous_code = delay_code;
        repeat (4 * WINDOW) behavioural_conversion(level, dither_on);
        if (delay_code != previous_code) begin
          held = 1'b0;
          steps++;
          $display("      DC %5.3f LSB, dither %0d: code %0d to %0d", level, dither_on, previous_code, delay_code);
        end
      end
    end
    check("dc_holds_code", held, $sformatf("40 DC cases of 256 conversions, %0d moved the code", steps));

    // Hold the code while CAL_EN is low
    load_and_release(6'd32);
    cal_en = 1'b0;
    dither_before = dither;
    dither_changes = 0;
    for (int i = 0; i < 3 * WINDOW; i++) begin
      conversion({4'(1 + i % 14), 2'd1}, 1'b1, 1'b1);
      if (dither != dither_before) dither_changes++;
      dither_before = dither;
    end
    check("cal_en_low_holds", delay_code == 6'd32 && dither_changes > 0,
          $sformatf("3 windows all flagged, code 32 to %0d, %0d dither changes", delay_code, dither_changes));
    cal_en = 1'b1;
    feed_window(64, 64, 0, 0, 14);
    check("cal_en_high_steps", delay_code == 6'd33, $sformatf("all flagged after release, code %0d to %0d", window_start, delay_code));

    // Hold the code, the count and the dither sequence in power-down
    load_and_release(6'd32);
    for (int i = 0; i < 20; i++)
      conversion({4'(1 + i % 14), 2'd1}, 1'b1, 1'b0);
    pd = 1'b1;
    previous_code = delay_code;
    dither_before = dither;
    dither_changes = 0;
    for (int i = 0; i < 3 * WINDOW; i++) begin
      conversion({4'(1 + i % 14), 2'd1}, 1'b1, 1'b1);
      if (dither != dither_before || delay_code != previous_code) dither_changes++;
    end
    pd = 1'b0;
    check("pd_holds_code_and_dither", delay_code == 6'd32 && dither_changes == 0,
          $sformatf("192 clocks in power-down, code 32 to %0d, %0d changes", delay_code, dither_changes));
    for (int i = 20; i < WINDOW - 1; i++)
      conversion({4'(1 + i % 14), 2'd1}, 1'b1, 1'b0);
    conversion(6'd5, 1'b1, 1'b0);
    previous_code = delay_code;
    end_window();
    check("pd_holds_count", previous_code == 6'd32 && delay_code == 6'd33,
          $sformatf("window resumed after power-down, code %0d at 63 conversions, %0d at 64", previous_code, delay_code));

    // Follow LOAD_CODE at once and keep it after release
    load_and_release(6'd32);
    settle_loop();
    load = 1'b1;
    load_code = 6'd17;
    #1 check("load_follows_at_once", delay_code == 6'd17, $sformatf("code %0d for 17 before any clock", delay_code));
    load_code = 6'd45;
    #1 check("load_follows_changes", delay_code == 6'd45, $sformatf("code %0d for 45 before any clock", delay_code));
    feed_window(64, 64, 0, 0, 14);
    check("load_holds_window", delay_code == 6'd45, $sformatf("code %0d after a flagged window under LOAD", delay_code));
    load = 1'b0;
    load_code = 6'd3;
    #1 check("load_kept_after_release", delay_code == 6'd45, $sformatf("code %0d after release", delay_code));
    feed_window(64, 0, 0, 0, 14);
    check("load_then_short_window", delay_code == 6'd44,
          $sformatf("code %0d after an unflagged window of 64 that followed three turns and a load", delay_code));

    // Reset to the reset code at once, and clear the window and its length
    load_and_release(6'd20);
    settle_loop();
    for (int i = 0; i < 40; i++)
      conversion({4'(1 + i % 14), 2'd1}, 1'b0, 1'b0);
    #3 rst_n = 1'b0;
    #1 check("reset_at_once", delay_code == RESET_CODE && dither == SEED[1],
             $sformatf("code %0d and dither %b 1 ns after RST_N fell", delay_code, dither));
    #5 rst_n = 1'b1;
    #(PERIOD_NS - 9.0);
    for (int i = 0; i < WINDOW - 1; i++)
      conversion({4'(1 + i % 14), 2'd1}, 1'b0, 1'b0);
    conversion(6'd5, 1'b0, 1'b0);
    previous_code = delay_code;
    end_window();
    check("reset_clears_window", previous_code == RESET_CODE && delay_code == RESET_CODE - 6'd1,
          $sformatf("code %0d at 63 conversions, %0d at 64", previous_code, delay_code));

    // Dither sequence
    check("dither_sequence", dither_mismatches == 0,
          $sformatf("%0d clocks differ from the reference LFSR", dither_mismatches));
  endtask

  // Sampled inputs, waiting for their codes
  real sampled_v [$];
  bit converting = 1'b0;

  always @(negedge clk) begin
    if (converting && macro_rst_n && !macro_pd)
      sampled_v.push_back(input_p - input_n);
  end

  // Code and dither change only while DONE is high
  int tracking_violations = 0;

  always @(macro_delay_code or macro_dither) begin
    if (converting && macro_rst_n && done !== 1'b1) begin
      tracking_violations++;
      if (tracking_violations <= 5)
        $display("      code %0d dither %b changed at %0t ns with DONE low", macro_delay_code, macro_dither, $realtime);
    end
  end

  // Read one parameter of the model's file
  function automatic real parameter_value(input string file_name, input string wanted);
    integer fd, count;
    string line, name;
    real number;
    bit found;
    found = 1'b0;
    fd = $fopen(file_name, "r");
    if (fd == 0)
      $fatal(1, "bench: parameter file %s is missing", file_name);
    while (!$feof(fd)) begin
      line = "";
      count = $fgets(line, fd);
      count = $sscanf(line, "%s %f", name, number);
      if (count == 2 && name == wanted) begin
        parameter_value = number;
        found = 1'b1;
      end
    end
    $fclose(fd);
    if (!found)
      $fatal(1, "bench: %s is missing from %s", wanted, file_name);
  endfunction

  // Convergence of the model from reset
  task automatic convergence_checks(input string file_name, input int conversions, input int tone_cycles);
    real lsb_v, offset_lsb, v, error, largest_error;
    int code, ideal, bad, index, settled_at, lowest, highest, settled_code, count, near_settled;
    int histogram [0:63];
    int codes [$];

    lsb_v = parameter_value(file_name, "vref_v") / 32.0;
    offset_lsb = parameter_value(file_name, "comparator_offset_v") / lsb_v
                 / parameter_value(file_name, "sampling_gain");
    $display("model: %s, LSB %.4f V, offset %.3f LSB, %0d conversions of a %0d-cycle sine at -1 dBFS",
             file_name, lsb_v, offset_lsb, conversions, tone_cycles);

    // Convert a sine from reset
    // Dither is off, as in the transistor code error benches. Its quarter LSB
    // would move a code by one more than the window does and hide what the
    // window costs.
    dither_en = 1'b0;
    converting = 1'b1;
    rst_n = 1'b1;
    macro_rst_n = 1'b1;
    bad = 0;
    largest_error = 0.0;
    index = 0;
    while (index < conversions) begin
      v = AMPLITUDE_V * $sin(2.0 * 3.14159265358979 * tone_cycles * index / conversions);
      input_p = COMMON_MODE_V + v / 2.0;
      input_n = COMMON_MODE_V - v / 2.0;
      @(posedge done);
      #0.5;
      if (sampled_v.size() == 0)
        continue;
      v = sampled_v.pop_front();
      code = macro_dout;
      ideal = $floor(32.0 + v / lsb_v + offset_lsb);
      if (ideal < 0) ideal = 0;
      if (ideal > 63) ideal = 63;
      error = code - ideal;
      if (error < 0.0) error = -error;
      if (error > largest_error) largest_error = error;
      if (error > 1.0) begin
        bad++;
        if (bad <= 5)
          $display("      conversion %0d: %.4f V gave %0d for %0d at delay code %0d",
                   index, v, code, ideal, macro_delay_code);
      end
      codes.push_back(macro_delay_code);
      if (index % 500 == 0)
        $display("      conversion %5d: delay code %2d, dout %2d, ideal %2d", index, macro_delay_code, code, ideal);
      index++;
    end
    converting = 1'b0;

    // Find where the code settled
    // The settled code is the median of the second half of the run, and the
    // loop has converged at the first conversion within one code of it.
    for (int i = 0; i < 64; i++)
      histogram[i] = 0;
    for (int i = conversions / 2; i < conversions; i++)
      histogram[codes[i]]++;
    count = 0;
    settled_code = 0;
    while (count + histogram[settled_code] < (conversions - conversions / 2) / 2) begin
      count += histogram[settled_code];
      settled_code++;
    end
    settled_at = -1;
    lowest = 63;
    highest = 0;
    for (int i = 0; i < conversions; i++) begin
      if (settled_at < 0 && codes[i] <= settled_code + 1 && codes[i] >= settled_code - 1)
        settled_at = i;
      if (settled_at >= 0) begin
        if (codes[i] < lowest) lowest = codes[i];
        if (codes[i] > highest) highest = codes[i];
      end
    end

    check("convergence_codes", bad == 0,
          $sformatf("%0d of %0d codes off by more than 1 LSB, largest %.0f LSB", bad, conversions, largest_error));
    check("convergence_time", settled_at >= 0 && settled_at <= 5000 && settled_code < 63,
          $sformatf("settled code %0d, reached within one code at conversion %0d", settled_code, settled_at));
    if (settled_at >= 0) begin
      near_settled = 0;
      for (int i = settled_at; i < conversions; i++)
        if (codes[i] <= settled_code + 1 && codes[i] >= settled_code - 1)
          near_settled++;
      $display("model: codes %0d to %0d after convergence, %.1f%% of them within one code of %0d",
               lowest, highest, 100.0 * near_settled / (conversions - settled_at), settled_code);
    end
    check("changes_while_tracking", tracking_violations == 0,
          $sformatf("%0d code or dither changes with DONE low", tracking_violations));
  endtask

  initial begin
    string file_name;
    if (!$value$plusargs("parameters=%s", file_name))
      $fatal(1, "bench: no +parameters=FILE");
    void'($value$plusargs("part=%s", part));

    // Assert both resets, from unknown
    rst_n = 1'b0;
    macro_rst_n = 1'b0;

    if (part == "controller") begin
      $display("logic bench: controller checks, model at %s", file_name);
      fork
        reset_samples();
        controller_checks();
      join
    end else if (part == "convergence") begin
      $display("logic bench: convergence from RST_N, model at %s", file_name);
      fork
        reset_samples();
        begin
          #30 convergence_checks(file_name, 6000, 1459);
        end
      join
    end else begin
      $fatal(1, "bench: unknown +part=%s", part);
    end

    $display("unknown_outputs_after_reset = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
