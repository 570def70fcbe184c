`timescale 1ns / 1ps

module txclk_trim #(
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
  // Each candidate is its own product and the nearest is picked by a tree of pairs, the lower
  // code winning a tie: a chain of 16 sums and compares missed refo's period at the slow
  // corner in the OpenROAD flow. The bits are those of the chained form (modulo 2^24).
  logic signed [23:0] error [16];
  logic        [23:0] distance [16];
  logic        [23:0] best_distance [31];
  logic        [3:0]  best_code [31];

  always_comb begin
    for (int code = 0; code < 16; code++) begin
      error[code]    = 24'(TRIM_BASE + code) * 24'(slope_eff) - 24'(32 * GAIN_TARGET);
      distance[code] = error[code] < 0 ? 24'(-error[code]) : 24'(error[code]);
      best_distance[15 + code] = distance[code];
      best_code[15 + code]     = 4'(code);
    end
    for (int node = 14; node >= 0; node--) begin
      if (best_distance[2 * node + 2] < best_distance[2 * node + 1]) begin
        best_distance[node] = best_distance[2 * node + 2];
        best_code[node]     = best_code[2 * node + 2];
      end else begin
        best_distance[node] = best_distance[2 * node + 1];
        best_code[node]     = best_code[2 * node + 1];
      end
    end
    trim = best_code[0];
  end

endmodule
