`timescale 1ns / 1ps

module txclk_refmon #(
  parameter int LOR_EDGES = 4
) (
  input  logic       fb,
  input  logic       fb_rst_n,
  input  logic       refo,
  input  logic       ref_rst_n,
  input  logic       dn,
  input  logic       ref_ok,
  output logic [8:0] fb_gray,
  output logic       lor,
  output logic       pump_stop,
  output logic       stop_toggle,
  output logic       gap_toggle
);

  // reference edge counter, gray coded for the fb domain
  logic [2:0] ref_bin;
  logic [2:0] ref_gray;

  always_ff @(posedge refo or negedge ref_rst_n)
    if (!ref_rst_n) begin
      ref_bin  <= '0;
      ref_gray <= '0;
    end else begin
      ref_bin  <= ref_bin + 3'd1;
      ref_gray <= (ref_bin + 3'd1) ^ ((ref_bin + 3'd1) >> 1);
    end

  // feedback edge counter, gray coded for the reference domain
  logic [8:0] fb_bin;

  always_ff @(posedge fb or negedge fb_rst_n)
    if (!fb_rst_n) begin
      fb_bin  <= '0;
      fb_gray <= '0;
    end else begin
      fb_bin  <= fb_bin + 9'd1;
      fb_gray <= (fb_bin + 9'd1) ^ ((fb_bin + 9'd1) >> 1);
    end

  // observations on the falling edge of fb
  logic [2:0] ref_gray_s;
  logic       dn_s;
  logic       ref_ok_s;

  txclk_sync #(.WIDTH(3), .FALLING(1'b1)) u_ref_edges (
    .clk(fb), .rst_n(fb_rst_n), .d(ref_gray), .q(ref_gray_s));
  txclk_sync #(.WIDTH(1), .FALLING(1'b1)) u_dn (
    .clk(fb), .rst_n(fb_rst_n), .d(dn), .q(dn_s));
  txclk_sync #(.WIDTH(1), .FALLING(1'b1)) u_ref_ok (
    .clk(fb), .rst_n(fb_rst_n), .d(ref_ok), .q(ref_ok_s));

  logic [2:0] ref_now;
  logic [2:0] ref_last;
  logic       edge_seen;

  assign ref_now = {ref_gray_s[2], ^ref_gray_s[2:1], ^ref_gray_s};

  assign edge_seen = ref_now != ref_last;

  // pump stop, gaps and loss of reference
  logic [2:0] missed;
  logic       dn_last;

  always_ff @(negedge fb or negedge fb_rst_n)
    if (!fb_rst_n) begin
      ref_last    <= '0;
      dn_last     <= 1'b0;
      missed      <= '0;
      lor         <= 1'b0;
      pump_stop   <= 1'b0;
      stop_toggle <= 1'b0;
      gap_toggle  <= 1'b0;
    end else begin
      ref_last <= ref_now;
      dn_last  <= dn_s;

      if (edge_seen)
        missed <= '0;
      else if (missed != 3'd7)
        missed <= missed + 3'd1;

      if (!edge_seen && missed == 3'd1)
        gap_toggle <= ~gap_toggle;

      if (lor) begin
        if (ref_ok_s) begin
          lor    <= 1'b0;
          missed <= '0;
        end
      end else if (!edge_seen && missed == 3'(LOR_EDGES - 1)) begin
        lor <= 1'b1;
      end

      // dn high at two successive falling edges with no reference edge between
      if (!pump_stop && dn_s && dn_last && !edge_seen) begin
        pump_stop   <= 1'b1;
        stop_toggle <= ~stop_toggle;
      end else if (!pump_stop && !lor && !edge_seen && missed == 3'(LOR_EDGES - 1)) begin
        pump_stop   <= 1'b1;
        stop_toggle <= ~stop_toggle;
      end else if (pump_stop && !lor && edge_seen) begin
        pump_stop <= 1'b0;
      end
    end

endmodule
