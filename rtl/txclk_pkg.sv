`timescale 1ns / 1ps

package txclk_pkg;

  // sequencer states, as read in STATUS.state
  typedef enum logic [2:0] {
    S_OFF         = 3'd0,
    S_BIAS_WAIT   = 3'd1,
    S_BAND_SEARCH = 3'd2,
    S_TRIM        = 3'd3,
    S_ACQUIRE     = 3'd4,
    S_LOCKED      = 3'd5,
    S_HOLDOVER    = 3'd6,
    S_ERROR       = 3'd7
  } state_t;

  // why the sequencer entered ERROR, as read in STATUS.cause
  typedef enum logic [1:0] {
    E_BAND      = 2'd0,   // no band holds the target with its reserve, or the slope fell
    E_COUNT     = 2'd1,   // 8 count windows discarded in a row in the search or the trim
    E_ACQUIRE   = 2'd2,   // no lock within ACQUIRE's 40 windows
    E_REFERENCE = 2'd3    // the reference stayed lost through HOLDOVER, or 8 holdovers
  } error_cause_t;

  // register offsets (byte addresses on paddr<4:0>)
  localparam logic [4:0] A_CTRL   = 5'h00;
  localparam logic [4:0] A_STATUS = 5'h04;
  localparam logic [4:0] A_BAND   = 5'h08;
  localparam logic [4:0] A_TRIM   = 5'h0C;
  localparam logic [4:0] A_COUNT  = 5'h10;
  localparam logic [4:0] A_ID     = 5'h14;

  localparam logic [15:0] ID_VALUE = 16'h7C01;

  // writable bits of each register
  localparam logic [15:0] CTRL_MASK   = 16'h007F;
  localparam logic [15:0] STATUS_W1C  = 16'h000A;
  localparam logic [15:0] BAND_MASK   = 16'h0F00;
  localparam logic [15:0] TRIM_MASK   = 16'h0F00;

  // the trim code from reset, and the manual trim's reset value
  localparam logic [3:0] TRIM_RESET = 4'd8;

  // preset selection
  typedef enum logic [1:0] {
    P_NONE = 2'd0,
    P_LO   = 2'd1,
    P_MID  = 2'd2,
    P_HI   = 2'd3
  } preset_t;

endpackage
