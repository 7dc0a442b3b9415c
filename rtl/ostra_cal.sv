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

  // Windows of 64 conversions walk the code from its reset value of 63 to
  // 16, the lowest code that a corner settles at, in about 3,000
  // conversions, which leaves room within 5,000 for windows that do not
  // step. The first step against the one before shows that the code has
  // reached its settled value, and the window then grows to 256. The flag
  // count's spread against one code step falls by half, so the code
  // toggles between two neighbours instead of wandering over four or five,
  // as windows of 64 alone did on the model's first hand-written parameters.
  // Reset and LOAD return to short windows.
  localparam int SHORT_WINDOW = 64;
  localparam int LONG_WINDOW = 256;
  localparam int COUNT_BITS = $clog2(LONG_WINDOW);
  localparam int BALANCE_BITS = $clog2(3 * LONG_WINDOW) + 2;
  localparam logic [15:0] SEED = 16'hACE1;

  logic [5:0]  code;
  logic [15:0] lfsr;
  logic [COUNT_BITS-1:0] conversions;
  logic signed [BALANCE_BITS-1:0] balance;
  logic [15:0] seen;
  logic stepped;
  logic last_step_up;
  logic settled;

  logic coarse_edge;
  logic [1:0] weight;
  logic signed [BALANCE_BITS-1:0] balance_next;
  logic [15:0] seen_next;
  logic [4:0] distinct;
  logic window_end;

  // Weigh this conversion
  // A counted conversion adds twice its flag weight less one, so the balance
  // is positive exactly when more than half of the counted conversions were
  // flagged.
  assign coarse_edge = (dout[5:2] == 4'b0000) || (dout[5:2] == 4'b1111);
  assign weight = flag ? (flag_early ? 2'd2 : 2'd1) : 2'd0;
  assign balance_next = coarse_edge ? balance
                                    : balance + $signed({{(BALANCE_BITS - 3){1'b0}}, weight, 1'b0}) - 1;
  assign seen_next = seen | (16'd1 << dout[5:2]);
  assign window_end = conversions == (settled ? COUNT_BITS'(LONG_WINDOW - 1) : COUNT_BITS'(SHORT_WINDOW - 1));

  // Count the values seen
  always_comb begin
    distinct = '0;
    for (int i = 0; i < 16; i++)
      distinct = distinct + 5'(seen_next[i]);
  end

  // Step the code
  always_ff @(posedge clock or negedge rst_n) begin
    if (!rst_n) begin
      code <= 6'd63;
      stepped <= 1'b0;
      last_step_up <= 1'b0;
      settled <= 1'b0;
      conversions <= '0;
      balance <= '0;
      seen <= '0;
    end else if (load) begin
      code <= load_code;
      stepped <= 1'b0;
      settled <= 1'b0;
      conversions <= '0;
      balance <= '0;
      seen <= '0;
    end else if (!pd) begin
      if (!cal_en) begin
        conversions <= '0;
        balance <= '0;
        seen <= '0;
      end else if (window_end) begin
        if (distinct >= 5'd8) begin
          if (balance_next > 0 && code != 6'd63) begin
            code <= code + 6'd1;
            stepped <= 1'b1;
            last_step_up <= 1'b1;
            if (stepped && !last_step_up)
              settled <= 1'b1;
          end else if (balance_next < 0 && code != 6'd0) begin
            code <= code - 6'd1;
            stepped <= 1'b1;
            last_step_up <= 1'b0;
            if (stepped && last_step_up)
              settled <= 1'b1;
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

  assign delay_code = load ? load_code : code;
  assign dither = lfsr[0];

endmodule
