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

  // A window of 64 conversions walks the code over the 47 steps between its
  // reset value of 63 and 16, the lowest code that a corner settles at, in
  // about 3,000 conversions, which leaves room for windows that do not step
  // within 5,000. A window of 128 would toggle less once settled but would
  // take 6,000 conversions.
  localparam int WINDOW = 64;
  localparam logic [15:0] SEED = 16'hACE1;

  logic [5:0]  code;
  logic [15:0] lfsr;
  logic [5:0]  conversions;
  logic signed [8:0] balance;
  logic [15:0] seen;

  logic coarse_edge;
  logic [1:0] weight;
  logic signed [8:0] balance_next;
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
                                    : balance + $signed({6'd0, weight, 1'b0}) - 9'sd1;
  assign seen_next = seen | (16'd1 << dout[5:2]);
  assign window_end = (conversions == 6'(WINDOW - 1));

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
      conversions <= '0;
      balance <= '0;
      seen <= '0;
    end else if (load) begin
      code <= load_code;
      conversions <= '0;
      balance <= '0;
      seen <= '0;
    end else if (pd) begin
      code <= code;
    end else if (!cal_en) begin
      conversions <= '0;
      balance <= '0;
      seen <= '0;
    end else if (window_end) begin
      if (distinct >= 5'd8) begin
        if (balance_next > 0 && code != 6'd63)
          code <= code + 6'd1;
        else if (balance_next < 0 && code != 6'd0)
          code <= code - 6'd1;
      end
      conversions <= '0;
      balance <= '0;
      seen <= '0;
    end else begin
      conversions <= conversions + 6'd1;
      balance <= balance_next;
      seen <= seen_next;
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
