`timescale 1ns / 1ps

module txclk_delay #(
  parameter real DELAY = 1.0
) (
  input  logic a,
  output logic y
);

`ifdef SYNTHESIS
  // four kit delay cells: about 1 ns at the fast Liberty corner, 2.2 ns at the slow one
  logic [2:0] chain;

  sg13g2_dlygate4sd3_1 u_dly0 (.A(a), .X(chain[0]));
  sg13g2_dlygate4sd3_1 u_dly1 (.A(chain[0]), .X(chain[1]));
  sg13g2_dlygate4sd3_1 u_dly2 (.A(chain[1]), .X(chain[2]));
  sg13g2_dlygate4sd3_1 u_dly3 (.A(chain[2]), .X(y));
`else
  // the fast corner's delay, the short side of the hazard it guards
  assign #(DELAY) y = a;
`endif

endmodule
