`timescale 1ns / 1ps

// every pair of counts through txclk_trim and the chained reference; prints the mismatches
module trim_equiv_tb;
  parameter int SLOPE_WEIGHT = 10;
  parameter int GAIN_TARGET = 283;

  logic [8:0] count_lo;
  logic [8:0] count_hi;
  logic       lo_res_a, hi_res_a, slope_ok_a, lo_res_b, hi_res_b, slope_ok_b;
  logic [3:0] trim_a, trim_b;
  int         mismatches;

  txclk_trim #(.SLOPE_WEIGHT(SLOPE_WEIGHT), .GAIN_TARGET(GAIN_TARGET)) dut (
    .count_lo(count_lo), .count_hi(count_hi), .lo_reserve(lo_res_a), .hi_reserve(hi_res_a),
    .slope_ok(slope_ok_a), .trim(trim_a));
  txclk_trim_chain #(.SLOPE_WEIGHT(SLOPE_WEIGHT), .GAIN_TARGET(GAIN_TARGET)) ref_model (
    .count_lo(count_lo), .count_hi(count_hi), .lo_reserve(lo_res_b), .hi_reserve(hi_res_b),
    .slope_ok(slope_ok_b), .trim(trim_b));

  initial begin
    mismatches = 0;
    for (int lo = 0; lo < 512; lo++)
      for (int hi = 0; hi < 512; hi++) begin
        count_lo = 9'(lo);
        count_hi = 9'(hi);
        #1;
        if ({trim_a, lo_res_a, hi_res_a, slope_ok_a} !== {trim_b, lo_res_b, hi_res_b, slope_ok_b}) begin
          if (mismatches < 10)
            $display("mismatch lo=%0d hi=%0d trim %0d against %0d", lo, hi, trim_a, trim_b);
          mismatches++;
        end
      end
    $display("pairs = %0d", 512 * 512);
    $display("mismatches = %0d", mismatches);
    $finish;
  end
endmodule
