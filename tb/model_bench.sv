// OSTRA model bench
`timescale 1ns/1ps

module model_bench;

  localparam real PERIOD_NS = 25.0;
  localparam real COMMON_MODE_V = 0.9;
  localparam int MAX_INPUTS = 1 << 20;

  logic clk = 1'b1;
  logic pd = 1'b0;
  logic rst_n = 1'b0;
  logic cal_en = 1'b1;
  logic dither_en = 1'b1;
  logic load = 1'b0;
  logic [5:0] load_code = 6'd0;
  logic cal_clock;
  logic dither;
  logic [5:0] delay_code, dout;
  logic done, flag, flag_early;
  real input_p = COMMON_MODE_V, input_n = COMMON_MODE_V;

  ostra_adc_model model (
    .input_p(input_p), .input_n(input_n), .clk(clk), .pd(pd), .rst_n(rst_n),
    .dither_en(dither_en), .dither(dither), .delay_code(delay_code),
    .dout(dout), .done(done), .flag(flag), .flag_early(flag_early)
  );

  // The controller reads DOUT and FLAG 1 ns after DONE rises
  assign #1 cal_clock = done;

  ostra_cal controller (
    .clock(cal_clock), .rst_n(rst_n), .pd(pd), .cal_en(cal_en), .load(load),
    .load_code(load_code), .dout(dout), .flag(flag), .flag_early(flag_early),
    .delay_code(delay_code), .dither(dither)
  );

  // 40 MHz clock, 50% duty cycle
  always #(PERIOD_NS / 2.0) clk = ~clk;

  real inputs [0:MAX_INPUTS-1];
  integer conversions = 1024;
  integer start_code = -1;
  integer index = 0;
  integer output_file = 0;

  initial begin
    string input_name, output_name;
    integer input_file, count, value, tone_cycles;
    real tone_dbfs, number;

    // Read the plusargs
    void'($value$plusargs("conversions=%d", conversions));
    if (conversions < 1 || conversions > MAX_INPUTS)
      $fatal(1, "bench: +conversions=%0d is out of range", conversions);
    if ($value$plusargs("cal_en=%d", value))
      cal_en = value != 0;
    if ($value$plusargs("dither_en=%d", value))
      dither_en = value != 0;
    if ($value$plusargs("load_code=%d", value)) begin
      load = 1'b1;
      load_code = value;
    end
    if ($value$plusargs("start_code=%d", value)) begin
      start_code = value;
      load = 1'b1;
      load_code = value;
    end

    // Build the inputs
    if ($value$plusargs("input=%s", input_name)) begin
      input_file = $fopen(input_name, "r");
      if (input_file == 0)
        $fatal(1, "bench: input file %s is missing", input_name);
      count = 0;
      while (count < conversions && $fscanf(input_file, "%f", number) == 1) begin
        inputs[count] = number;
        count++;
      end
      $fclose(input_file);
      if (count < conversions)
        $fatal(1, "bench: %s holds %0d inputs for %0d conversions", input_name, count, conversions);
    end else if ($value$plusargs("tone_dbfs=%f", tone_dbfs)) begin
      if (!$value$plusargs("tone_cycles=%d", tone_cycles))
        $fatal(1, "bench: +tone_dbfs needs +tone_cycles");
      for (count = 0; count < conversions; count++)
        inputs[count] = $pow(10.0, tone_dbfs / 20.0)
                        * $sin(2.0 * 3.14159265358979 * tone_cycles * count / conversions);
    end else begin
      $fatal(1, "bench: give +input=FILE or +tone_dbfs and +tone_cycles");
    end

    if ($value$plusargs("output=%s", output_name)) begin
      output_file = $fopen(output_name, "w");
      if (output_file == 0)
        $fatal(1, "bench: cannot write %s", output_name);
    end

    // Apply the first input and release the reset
    input_p = COMMON_MODE_V + inputs[0] / 2.0;
    input_n = COMMON_MODE_V - inputs[0] / 2.0;
    #(PERIOD_NS * 2.25) rst_n = 1'b1;
  end

  // Record each conversion and apply the next input while tracking
  always @(posedge done) begin
    if (rst_n && index < conversions && $time > 0) begin
      if (output_file != 0)
        $fdisplay(output_file, "%0d %.6f %0d %0d %0d %0d %0d %.4f", index, inputs[index], dout,
                  flag, flag_early, model.code_used, model.dither_used, model.window_lsb);
      index++;
      if (start_code >= 0 && index == 4)
        load = 1'b0;
      if (index % 1024 == 0)
        $display("bench: %0d conversions, delay code %0d", index, delay_code);
      if (index == conversions) begin
        if (output_file != 0)
          $fclose(output_file);
        $display("bench: %0d conversions done", conversions);
        $finish;
      end
      input_p = COMMON_MODE_V + inputs[index] / 2.0;
      input_n = COMMON_MODE_V - inputs[index] / 2.0;
    end
  end

endmodule
