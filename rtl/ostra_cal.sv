// OSTRA calibration controller
`timescale 1ns/1ps

module ostra_cal (
  input  logic       clock,
  input  logic       rst_n,
  input  logic       pd,
  input  logic       cal_en,
  input  logic       load,
  input  logic [5:0] load_code,
  input  logic [5:0] dout,
  input  logic       flag,
  input  logic       flag_early,
  output logic [5:0] delay_code,
  output logic       dither
);

  // Windows of 64 conversions walk the code over the 30 steps from its reset
  // value of 46 to 16, the lowest code planned for a corner, in about 1,900
  // conversions, and over the whole range in about 4,000. After the third
  // turn of the step the code is taken as settled, and the window grows to
  // 512, which cuts the flag count's spread against one code step by a
  // factor of 2.8. In model bench runs of 16,000 conversions of a sine from
  // reset and from code 0, on the model with its generated parameters,
  // windows of 64 alone spread the settled code over five to eight codes,
  // within one code of its median for 77 to 93% of conversions, and the
  // long windows held it to three to five codes and 96 to 100%. A single
  // turn was not enough: at ss the flag rate changes little with the code
  // below about 20, and from code 0 a turn there delayed convergence to
  // 4,200 conversions. Reset and LOAD return to short windows.
  localparam int SHORT_WINDOW = 64;
  localparam int LONG_WINDOW = 512;
  localparam int COUNT_BITS = $clog2(LONG_WINDOW);
  localparam int BALANCE_BITS = $clog2(3 * LONG_WINDOW) + 2;
  localparam logic [15:0] SEED = 16'hACE1;

  // Reset code
  // The window at the reset code must stay wider than the sampling gain error
  // at full scale and narrower than 2 LSB less that error, at every crossing
  // of process, supply and temperature, or codes near full scale come out 2
  // LSB off until the loop has walked to its calibrated code. Code 46 is set
  // for the bias DAC with its supply leg and standard-threshold sink mirror.
  localparam logic [5:0] RESET_CODE = 6'd46;

  logic [3:0]  coarse;
  logic        last_flag;
  logic        early_flag;
  logic        valid;
  logic [5:0]  code;
  logic [5:0]  code_difference;
  logic [15:0] lfsr;
  logic [COUNT_BITS-1:0] conversions;
  logic signed [BALANCE_BITS-1:0] balance;
  logic [15:0] seen;
  logic stepped;
  logic last_step_up;
  logic [1:0] turns;
  logic settled;

  logic coarse_edge;
  logic [1:0] weight;
  logic signed [BALANCE_BITS-1:0] balance_next;
  logic [15:0] seen_next;
  logic [4:0] distinct;
  logic window_end;

  // Settle after three turns of the step
  assign settled = turns == 2'd3;

  // Register the conversion
  // The clock follows DONE by little more than the output register's delay,
  // so the inputs go straight into registers and are counted on the next
  // clock. CAL_EN and LOAD are registered with them, so a conversion counts
  // only if it was made while calibration ran.
  always_ff @(posedge clock or negedge rst_n) begin
    if (!rst_n) begin
      coarse <= '0;
      last_flag <= 1'b0;
      early_flag <= 1'b0;
      valid <= 1'b0;
    end else if (!pd) begin
      coarse <= dout[5:2];
      last_flag <= flag;
      early_flag <= flag_early;
      valid <= cal_en && !load;
    end
  end

  // Weigh the registered conversion
  // A counted conversion adds twice its flag weight less one, so the balance
  // is positive exactly when more than half of the counted conversions were
  // flagged.
  assign coarse_edge = (coarse == 4'b0000) || (coarse == 4'b1111);
  assign weight = last_flag ? (early_flag ? 2'd2 : 2'd1) : 2'd0;
  assign balance_next = coarse_edge ? balance
                                    : balance + $signed({{(BALANCE_BITS - 3){1'b0}}, weight, 1'b0}) - 1;
  assign seen_next = seen | (16'd1 << coarse);
  assign window_end = conversions == (settled ? COUNT_BITS'(LONG_WINDOW - 1) : COUNT_BITS'(SHORT_WINDOW - 1));

  // Count the values seen
  always_comb begin
    distinct = '0;
    for (int i = 0; i < 16; i++)
      distinct = distinct + 5'(seen_next[i]);
  end

  // Keep the code as its difference from the reset code
  // Its reset value then comes from reset flip-flops, whose clock to output
  // delay at the slow corner is 0.5 ns shorter than that of the kit's set
  // flip-flops, which keeps the delay code's output within its budget.
  assign code = code_difference ^ RESET_CODE;

  // Step the code
  always_ff @(posedge clock or negedge rst_n) begin
    if (!rst_n) begin
      code_difference <= 6'd0;
      stepped <= 1'b0;
      last_step_up <= 1'b0;
      turns <= 2'd0;
      conversions <= '0;
      balance <= '0;
      seen <= '0;
    end else if (load) begin
      code_difference <= load_code ^ RESET_CODE;
      stepped <= 1'b0;
      turns <= 2'd0;
      conversions <= '0;
      balance <= '0;
      seen <= '0;
    end else if (!pd) begin
      if (!valid) begin
        conversions <= '0;
        balance <= '0;
        seen <= '0;
      end else if (window_end) begin
        if (distinct >= 5'd8) begin
          if (balance_next > 0 && code != 6'd63) begin
            code_difference <= (code + 6'd1) ^ RESET_CODE;
            stepped <= 1'b1;
            last_step_up <= 1'b1;
            if (stepped && !last_step_up && !settled)
              turns <= turns + 2'd1;
          end else if (balance_next < 0 && code != 6'd0) begin
            code_difference <= (code - 6'd1) ^ RESET_CODE;
            stepped <= 1'b1;
            last_step_up <= 1'b0;
            if (stepped && last_step_up && !settled)
              turns <= turns + 2'd1;
          end
        end
        conversions <= '0;
        balance <= '0;
        seen <= '0;
      end else begin
        conversions <= conversions + 1'b1;
        balance <= balance_next;
        seen <= seen_next;
      end
    end
  end

  // Advance the dither sequence
  always_ff @(posedge clock or negedge rst_n) begin
    if (!rst_n)
      lfsr <= SEED;
    else if (!pd)
      lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
  end

  // Drive the outputs
  // The dither comes from bit 1, whose seed value is 0, so that it leaves a
  // reset flip-flop as the code does.
  assign delay_code = load ? load_code : code;
  assign dither = lfsr[1];

endmodule
