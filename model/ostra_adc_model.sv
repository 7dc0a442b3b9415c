// OSTRA real-number model
`timescale 1ns/1ps

module ostra_adc_model (
  input  real        input_p,     // volts
  input  real        input_n,
  input  logic       clk,         // samples on the falling edge
  input  logic       pd,
  input  logic       rst_n,
  input  logic       dither_en,
  input  logic       dither,
  input  logic [5:0] delay_code,
  output logic [5:0] dout,
  output logic       done,
  output logic       flag,
  output logic       flag_early
);

  // Parameter names, in the order of the parameter file
  localparam int COUNT = 23;
  string NAMES [0:COUNT-1] = '{
    "vref_v",              // reference, 32 LSB of differential input
    "sampling_gain",       // held differential value over the input
    "dither_step_lsb",     // residue between the two dither states
    "comparator_offset_v", // input-referred, added to every residue
    "v_swing_v",           // decision time t = tau_reg ln(v_swing / |r|) + t_fixed
    "tau_reg_ps",
    "t_fixed_ps",
    "vbn_code0_v",         // VBN = vbn_code0 + sum of the code bits' steps
    "vbn_bit0_v",
    "vbn_bit1_v",
    "vbn_bit2_v",
    "vbn_bit3_v",
    "vbn_bit4_v",
    "vbn_bit5_v",
    "delay_vbn_ref_v",     // delay = a0 + a1 (VBN - ref) + a2 (VBN - ref)^2
    "delay_a0_ps",
    "delay_a1_ps_per_v",
    "delay_a2_ps_per_v2",
    "latch_offset_ps",     // RDY still wins when it lags CLKD by this much
    "flag_polarity",       // +1 flags a late RDY, -1 an early one
    "window_noise_ps",     // rms timing noise of the race, per conversion
    "logic_cycle_ps",      // each comparison lasts until the race ends, plus this
    "output_ps"            // last race to DONE
  };
  localparam int VREF = 0, GAIN = 1, DITHER_STEP = 2, OFFSET = 3, SWING = 4, TAU = 5,
                 FIXED = 6, VBN0 = 7, VBN_BIT = 8, VBN_REF = 14, A0 = 15, A1 = 16, A2 = 17,
                 LATCH = 18, POLARITY = 19, NOISE = 20, LOGIC = 21, OUTPUT = 22;

  real value [0:COUNT-1];
  bit  seen  [0:COUNT-1];

  // Figures of the last conversion, read by the bench
  real window_lsb;
  real held_lsb;
  logic [5:0] code_used;
  logic dither_used;

  integer noise_seed;

  // Read the parameter file
  initial begin
    string file_name, line, name;
    integer fd, count, index;
    real number;
    bit known;

    if (!$value$plusargs("parameters=%s", file_name))
      $fatal(1, "model: no +parameters=FILE");
    fd = $fopen(file_name, "r");
    if (fd == 0)
      $fatal(1, "model: parameter file %s is missing", file_name);
    for (index = 0; index < COUNT; index++)
      seen[index] = 0;

    while (!$feof(fd)) begin
      line = "";
      count = $fgets(line, fd);
      name = "";
      count = $sscanf(line, "%s %f", name, number);
      if (count < 1 || name.substr(0, 0) == "#")
        continue;
      if (count < 2)
        $fatal(1, "model: %s has no value in %s", name, file_name);
      known = 0;
      for (index = 0; index < COUNT; index++) begin
        if (NAMES[index] == name) begin
          value[index] = number;
          seen[index] = 1;
          known = 1;
        end
      end
      if (!known)
        $fatal(1, "model: unknown parameter %s in %s", name, file_name);
    end
    $fclose(fd);

    for (index = 0; index < COUNT; index++)
      if (!seen[index])
        $fatal(1, "model: parameter %s is missing from %s", NAMES[index], file_name);
    $display("model: parameters from %s", file_name);
  end

  // Delay of the delayed clock at a code
  function automatic real delay_ps(input logic [5:0] code);
    real vbn, offset;
    vbn = value[VBN0];
    for (int bit_index = 0; bit_index < 6; bit_index++)
      if (code[bit_index])
        vbn += value[VBN_BIT + bit_index];
    offset = vbn - value[VBN_REF];
    return value[A0] + value[A1] * offset + value[A2] * offset * offset;
  endfunction

  // Comparator decision time at a residue in volts
  function automatic real decision_ps(input real residue_v);
    real magnitude;
    magnitude = residue_v < 0.0 ? -residue_v : residue_v;
    if (magnitude < 1e-12)
      magnitude = 1e-12;
    return value[TAU] * $ln(value[SWING] / magnitude) + value[FIXED];
  endfunction

  // Sample and convert
  initial begin
    dout = 6'd0;
    done = 1'b1;
    flag = 1'b0;
    flag_early = 1'b0;
    window_lsb = 0.0;
    noise_seed = 20260101;
  end

  always @(negedge rst_n) begin
    done <= 1'b1;
    dout <= 6'd0;
    flag <= 1'b0;
    flag_early <= 1'b0;
  end

  always @(negedge clk) begin
    real lsb_v, residue_v, threshold_lsb, edge_ps, time_ps, noise_ps, step_lsb;
    logic [5:0] code;
    logic sign, flagged, early, late_sign, comparator_first;

    if (rst_n && !pd) begin
      done = 1'b0;
      lsb_v = value[VREF] / 32.0;
      code_used = delay_code;
      dither_used = dither_en & dither;

      // Sample with the gain and the dither
      held_lsb = value[GAIN] * (input_p - input_n) / lsb_v;
      if (dither_en)
        held_lsb += (dither ? 0.5 : -0.5) * value[DITHER_STEP];

      // Draw this conversion's timing noise of the race. Its size is an
      // estimate from .noise of the comparator at a balanced operating point,
      // with the delay line's part scaled from it, not a transient noise
      // simulation.
      noise_ps = value[NOISE] * $dist_normal(noise_seed, 0, 1000000) / 1.0e6;

      // Race edge, the delayed clock plus the latch's own offset
      edge_ps = delay_ps(delay_code) + value[LATCH] + noise_ps;
      window_lsb = value[SWING] * $exp(-(edge_ps - value[FIXED]) / value[TAU]) / lsb_v;

      // Comparisons 1 to 4 against 0, then 16, 8 and 4 LSB about the last
      threshold_lsb = 0.0;
      step_lsb = 16.0;
      time_ps = 0.0;
      early = 1'b0;
      late_sign = 1'b0;
      for (int comparison = 1; comparison <= 5; comparison++) begin
        residue_v = (held_lsb - threshold_lsb) * lsb_v + value[OFFSET];
        sign = residue_v > 0.0;
        comparator_first = decision_ps(residue_v) < edge_ps;
        flagged = value[POLARITY] > 0.0 ? !comparator_first : comparator_first;
        time_ps += (comparator_first ? decision_ps(residue_v) : edge_ps) + value[LOGIC];

        if (comparison < 5) begin
          // A flag takes the default "below" and keeps the late sign
          if (flagged) begin
            early = 1'b1;
            late_sign = late_sign | sign;
            code[6 - comparison] = 1'b0;
          end else begin
            code[6 - comparison] = sign;
          end
          threshold_lsb += code[6 - comparison] ? step_lsb : -step_lsb;
          step_lsb = step_lsb / 2.0;
        end else begin
          // Last sign s and bit 0 = s XOR f
          code[1] = sign;
          code[0] = sign ^ flagged;
          #((time_ps + value[OUTPUT]) / 1000.0);
          if (late_sign && code != 6'd63)
            code = code + 6'd1;
          dout = code;
          flag = flagged;
          flag_early = early;
          done = 1'b1;
        end
      end
    end
  end

endmodule
