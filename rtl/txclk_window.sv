`timescale 1ns / 1ps

module txclk_window (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       go,
  input  logic       abort,
  input  logic [3:0] settle,
  input  logic [7:0] length,
  input  logic [8:0] fb_count,
  input  logic       stop,
  input  logic       stop_toggle,
  input  logic       gap_toggle,
  output logic       busy,
  output logic       done,
  output logic       bad,
  output logic [8:0] count
);

  typedef enum logic [1:0] {W_IDLE, W_SETTLE, W_RUN} phase_t;

  phase_t     phase;
  logic [7:0] timer;
  logic [8:0] start;
  logic       stop_toggle_last;
  logic       gap_toggle_last;
  logic       spoilt;

  assign busy = phase != W_IDLE;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase             <= W_IDLE;
      timer             <= '0;
      start             <= '0;
      stop_toggle_last  <= 1'b0;
      gap_toggle_last   <= 1'b0;
      spoilt            <= 1'b0;
      done              <= 1'b0;
      bad               <= 1'b0;
      count             <= '0;
    end else begin
      done <= 1'b0;

      if (abort) begin
        phase <= W_IDLE;
      end else begin
        case (phase)
          W_IDLE:
            if (go) begin
              phase <= W_SETTLE;
              timer <= {4'd0, settle};
            end

          W_SETTLE:
            if (timer == 8'd0) begin
              phase             <= W_RUN;
              timer             <= length;
              start             <= fb_count;
              stop_toggle_last  <= stop_toggle;
              gap_toggle_last   <= gap_toggle;
              spoilt            <= stop;
            end else begin
              timer <= timer - 8'd1;
            end

          W_RUN: begin
            // every toggle is kept: two gaps in one window toggle back to the start value
            spoilt           <= spoilt | stop | (stop_toggle != stop_toggle_last)
                              | (gap_toggle != gap_toggle_last);
            stop_toggle_last <= stop_toggle;
            gap_toggle_last  <= gap_toggle;
            if (timer == 8'd1) begin
              phase <= W_IDLE;
              done  <= 1'b1;
              count <= fb_count - start;
              // a window in which the pump stopped or the reference skipped is discarded
              bad   <= spoilt | stop
                     | (stop_toggle != stop_toggle_last)
                     | (gap_toggle != gap_toggle_last);
            end else begin
              timer <= timer - 8'd1;
            end
          end

          default: phase <= W_IDLE;
        endcase
      end
    end

endmodule
