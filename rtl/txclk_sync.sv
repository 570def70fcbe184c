`timescale 1ns / 1ps

module txclk_sync #(
  parameter int WIDTH = 1,
  parameter bit FALLING = 1'b0
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] d,
  output logic [WIDTH-1:0] q
);

  logic [WIDTH-1:0] meta;
  logic             clk_edge;

  // falling-edge observers sample half a period from the aligned rising edges
  assign clk_edge = FALLING ? ~clk : clk;

  always_ff @(posedge clk_edge or negedge rst_n)
    if (!rst_n) begin
      meta <= '0;
      q    <= '0;
    end else begin
      meta <= d;
      q    <= meta;
    end

endmodule
