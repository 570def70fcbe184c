`timescale 1ns / 1ps

module txclk_regs
  import txclk_pkg::*;
(
  input  logic        pclk,
  input  logic        rst_n,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [4:0]  paddr,
  input  logic [15:0] pwdata,
  output logic [15:0] prdata,
  output logic        pready,
  output logic        pslverr,

  // settings
  output logic        enable,
  output logic        bypass,
  output logic [1:0]  ratio,
  output logic        manual_band,
  output logic        manual_trim,
  output logic [3:0]  band_code,
  output logic [3:0]  trim_code,
  output logic        start_toggle,
  output logic        settings_changed,

  // status, already synchronised to pclk
  input  logic        lock,
  input  logic        lor,
  input  logic        lol_event,
  input  logic        error_event,
  input  logic [2:0]  state,
  input  logic [1:0]  cause,
  input  logic [3:0]  band,
  input  logic [3:0]  trim,
  input  logic [8:0]  count,
  output logic        lol,
  output logic        band_err
);

  logic       access;
  logic       write;
  logic       error;
  logic [1:0] ratio_written;

  assign ratio_written = pwdata[4:3];

  assign access = psel & penable;
  assign write  = access & pwrite;
  assign pready = 1'b1;

  // a write may set only the register's writable bits
  always_comb begin
    error = 1'b0;
    case (paddr)
      A_CTRL:   error = pwrite && ((pwdata & ~CTRL_MASK) != '0 || ratio_written == 2'b11);
      A_STATUS: error = pwrite && (pwdata & ~STATUS_W1C) != '0;
      A_BAND:   error = pwrite && (pwdata & ~BAND_MASK) != '0;
      A_TRIM:   error = pwrite && (pwdata & ~TRIM_MASK) != '0;
      A_COUNT:  error = pwrite;
      A_ID:     error = pwrite;
      default:  error = 1'b1;
    endcase
  end

  assign pslverr = access & error;

  // writes
  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n) begin
      enable           <= 1'b0;
      bypass           <= 1'b1;
      ratio            <= 2'b00;
      manual_band      <= 1'b0;
      manual_trim      <= 1'b0;
      band_code        <= 4'd8;
      trim_code        <= TRIM_RESET;
      start_toggle     <= 1'b0;
      settings_changed <= 1'b1;
      lol              <= 1'b0;
      band_err         <= 1'b0;
    end else begin
      settings_changed <= 1'b0;

      if (write && !error) begin
        case (paddr)
          A_CTRL: begin
            enable           <= pwdata[0];
            bypass           <= pwdata[2];
            ratio            <= pwdata[4:3];
            manual_band      <= pwdata[5];
            manual_trim      <= pwdata[6];
            start_toggle     <= start_toggle ^ pwdata[1];
            settings_changed <= 1'b1;
          end
          A_BAND: begin
            band_code        <= pwdata[11:8];
            settings_changed <= 1'b1;
          end
          A_TRIM: begin
            trim_code        <= pwdata[11:8];
            settings_changed <= 1'b1;
          end
          default: ;
        endcase
      end

      // sticky flags: an event in the same cycle as the clear wins
      if (write && !error && paddr == A_STATUS && pwdata[1])
        lol <= 1'b0;
      if (write && !error && paddr == A_STATUS && pwdata[3])
        band_err <= 1'b0;
      if (lol_event)
        lol <= 1'b1;
      if (error_event)
        band_err <= 1'b1;
    end

  // reads
  always_comb begin
    prdata = '0;
    if (access && !pwrite && !error)
      case (paddr)
        A_CTRL:   prdata = {9'd0, manual_trim, manual_band, ratio, bypass, 1'b0, enable};
        A_STATUS: prdata = {7'd0, cause, state, band_err, lor, lol, lock};
        A_BAND:   prdata = {4'd0, band_code, 4'd0, band};
        A_TRIM:   prdata = {4'd0, trim_code, 4'd0, trim};
        A_COUNT:  prdata = {7'd0, count};
        A_ID:     prdata = ID_VALUE;
        default:  prdata = '0;
      endcase
  end

endmodule
