`timescale 1ns / 1ps

module txclk_handshake #(
  parameter int WIDTH = 8
) (
  input  logic             src_clk,
  input  logic             src_rst_n,
  input  logic             src_load,
  input  logic [WIDTH-1:0] src_data,
  output logic             src_busy,
  input  logic             dst_clk,
  input  logic             dst_rst_n,
  output logic [WIDTH-1:0] dst_data
);

  // four-phase request and acknowledge; the data is held while the request is up
  logic [WIDTH-1:0] hold;
  logic             req;
  logic             ack;
  logic             req_dst;
  logic             ack_src;

  txclk_sync u_req_sync (.clk(dst_clk), .rst_n(dst_rst_n), .d(req), .q(req_dst));
  txclk_sync u_ack_sync (.clk(src_clk), .rst_n(src_rst_n), .d(ack), .q(ack_src));

  // source side
  always_ff @(posedge src_clk or negedge src_rst_n)
    if (!src_rst_n) begin
      hold <= '0;
      req  <= 1'b0;
    end else if (!req && !ack_src && src_load) begin
      hold <= src_data;
      req  <= 1'b1;
    end else if (req && ack_src) begin
      req <= 1'b0;
    end

  assign src_busy = req | ack_src;

  // destination side
  always_ff @(posedge dst_clk or negedge dst_rst_n)
    if (!dst_rst_n) begin
      ack      <= 1'b0;
      dst_data <= '0;
    end else begin
      if (req_dst && !ack) begin
        dst_data <= hold;
        ack      <= 1'b1;
      end else if (!req_dst) begin
        ack <= 1'b0;
      end
    end

endmodule
