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
  input  logic       one_fall,
  output logic [8:0] fb_gray,
  output logic       lor,
  output logic       pump_stop,
  output logic       stop_toggle,
  output logic       gap_toggle
);

  // reference edge marker, gray coded for the fb domain
  // The marker counts refo delayed past the PFD's reset of dn: a marker that moved at refo
  // itself would, at a fall between a reference edge and dn's reset, show the edge beside a
  // dn high that the same edge is about to clear.
  logic       refo_late;
  logic [2:0] ref_bin;
  logic [2:0] ref_gray;

  txclk_delay u_ref_delay (.a(refo), .y(refo_late));

  always_ff @(posedge refo_late or negedge ref_rst_n)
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

  // samples on the falling edge of fb
  // dn and the gray marker are sampled by one flop a bit; the rule below uses them at fb's next
  // rising edge, so a sample taken while its input moves has half a period to resolve.
  logic       dn_s;
  logic [2:0] mark_s;
  logic       one_fall_s;
  logic       ref_ok_s;

  always_ff @(negedge fb or negedge fb_rst_n)
    if (!fb_rst_n) begin
      dn_s   <= 1'b0;
      mark_s <= '0;
    end else begin
      dn_s   <= dn;
      mark_s <= ref_gray;
    end

  txclk_sync #(.WIDTH(1), .FALLING(1'b1)) u_one_fall_sync (
    .clk(fb), .rst_n(fb_rst_n), .d(one_fall), .q(one_fall_s));
  txclk_sync #(.WIDTH(1), .FALLING(1'b1)) u_ref_ok_sync (
    .clk(fb), .rst_n(fb_rst_n), .d(ref_ok), .q(ref_ok_s));

  // the rule, on the rising edge of fb
  logic [2:0] mark_last;
  logic       edge_seen;
  logic       starved;
  logic       starved_last;
  logic [2:0] missed;
  logic       stop_hold;
  logic       stop_fall;

  assign edge_seen = mark_s != mark_last;
  assign starved   = dn_s && !edge_seen;

  always_ff @(posedge fb or negedge fb_rst_n)
    if (!fb_rst_n) begin
      mark_last    <= '0;
      starved_last <= 1'b0;
      missed       <= '0;
      lor          <= 1'b0;
      stop_hold    <= 1'b0;
      stop_toggle  <= 1'b0;
      gap_toggle   <= 1'b0;
    end else begin
      mark_last    <= mark_s;
      starved_last <= starved;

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

      // dn high with no reference edge since the previous fall: one fall in LOCKED and
      // HOLDOVER, two successive falls elsewhere
      if (!stop_hold && starved && (one_fall_s || starved_last)) begin
        stop_hold   <= 1'b1;
        stop_toggle <= ~stop_toggle;
      end else if (!stop_hold && !lor && !edge_seen && missed == 3'(LOR_EDGES - 1)) begin
        stop_hold   <= 1'b1;
        stop_toggle <= ~stop_toggle;
      end else if (stop_hold && !lor && edge_seen) begin
        stop_hold <= 1'b0;
      end
    end

  // stop at fb's rise, re-enable at the fall after it
  always_ff @(negedge fb or negedge fb_rst_n)
    if (!fb_rst_n)
      stop_fall <= 1'b0;
    else
      stop_fall <= stop_hold;

  // two flops on opposite edges, never moving together: the or does not glitch
  assign pump_stop = stop_hold | stop_fall;

endmodule
