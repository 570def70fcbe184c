`timescale 1ns / 1ps

module txclk_trim_chain #(
  parameter int TARGET = 160,
  parameter int SLOPE_WEIGHT = 10,
  parameter int GAIN_TARGET = 283,
  parameter int TRIM_BASE = 4
) (
  input  logic [8:0] count_lo,
  input  logic [8:0] count_hi,
  output logic       lo_reserve,
  output logic       hi_reserve,
  output logic       slope_ok,
  output logic [3:0] trim
);

  // counts extrapolated to the window ends: c(0.35 V) = c_lo - s/7, c(0.80 V) = c_hi + s/7
  logic signed [11:0] lo;
  logic signed [11:0] hi;
  logic signed [11:0] slope;

  assign lo    = $signed({3'b000, count_lo});
  assign hi    = $signed({3'b000, count_hi});
  assign slope = hi - lo;

  // the target 5% inside both ends: 7 c_lo - s <= 0.95 x 7 x 160, 7 c_hi + s >= 1.05 x 7 x 160
  localparam int LO_LIMIT = (7 * TARGET * 95) / 100;
  localparam int HI_LIMIT = (7 * TARGET * 105 + 99) / 100;

  assign slope_ok   = slope > 0;
  assign lo_reserve = 7 * lo - slope <= 12'(LO_LIMIT);
  assign hi_reserve = 7 * hi + slope >= 12'(HI_LIMIT);

  // s_eff = s (1 + A (0.5 - x)), x = (TARGET - c_lo) / s, A = SLOPE_WEIGHT / 16, scaled by 32
  logic signed [19:0] slope_eff;
  assign slope_eff = 20'sd32 * slope
                   + 20'(SLOPE_WEIGHT) * (20'(slope) - 20'(2 * TARGET) + 20'sd2 * 20'(lo));

  // the code whose (TRIM_BASE + trim) x s_eff lies nearest the gain target; ties take the
  // lower code
  logic signed [23:0] error [16];
  logic        [23:0] distance [16];
  logic        [23:0] best_distance;

  always_comb begin
    error[0] = 24'(TRIM_BASE) * 24'(slope_eff) - 24'(32 * GAIN_TARGET);
    for (int code = 1; code < 16; code++)
      error[code] = error[code - 1] + 24'(slope_eff);

    trim          = 4'd0;
    best_distance = '1;
    for (int code = 0; code < 16; code++) begin
      distance[code] = error[code] < 0 ? 24'(-error[code]) : 24'(error[code]);
      if (distance[code] < best_distance) begin
        best_distance = distance[code];
        trim          = 4'(code);
      end
    end
  end

endmodule
