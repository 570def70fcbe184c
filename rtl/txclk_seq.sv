`timescale 1ns / 1ps

module txclk_seq
  import txclk_pkg::*;
#(
  parameter int BIAS_CYCLES = 100,
  parameter int SETTLE_CYCLES = 8,
  parameter int SEARCH_CYCLES = 48,
  parameter int TRIM_CYCLES = 160,
  parameter int LOCK_CYCLES = 32,
  parameter int LOCK_WINDOWS = 4,
  parameter int ACQUIRE_WINDOWS = 40,
  parameter int REPEAT_LIMIT = 8,
  parameter int HOLD_LIMIT = 255,
  parameter int HOLDOVER_LIMIT = 8,
  parameter int HANDOVER_LIMIT = 64,
  parameter int REF_BACK_EDGES = 8,
  parameter int SLOPE_WEIGHT = 10,
  parameter int GAIN_TARGET = 283,
  parameter int TRIM_BASE = 4
) (
  input  logic       clk,
  input  logic       rst_n,

  // settings from the register block
  input  logic       cfg_enable,
  input  logic       cfg_bypass,
  input  logic [1:0] cfg_ratio,
  input  logic       cfg_manual_band,
  input  logic       cfg_manual_trim,
  input  logic [3:0] cfg_band,
  input  logic [3:0] cfg_trim,
  input  logic       cfg_start_toggle,

  // observations, already synchronised to this domain
  input  logic [8:0] fb_count,
  input  logic       lor,
  input  logic       pump_stop,
  input  logic       stop_toggle,
  input  logic       gap_toggle,
  input  logic       sel_pll,

  output state_t     state,
  output logic [3:0] band,
  output logic [3:0] trim,
  output logic [1:0] ratio,
  output preset_t    preset,
  output logic       pfd_en,
  output logic       dlim,
  output logic       bypass,
  output logic       vco_keep,
  output logic       ring_stopped,
  output logic       fast_settle,
  output logic       trim_done,
  output logic       lock,
  output logic       lol_toggle,
  output logic       error_toggle,
  output error_cause_t error_cause,
  output logic       ref_ok,
  output logic [8:0] count
);

  localparam int TARGET = TRIM_CYCLES;
  localparam int LO_LIMIT = 7 * TARGET * 95 / 100;
  localparam int HI_LIMIT = (7 * TARGET * 105 + 99) / 100;

  // trim sub-steps
  typedef enum logic [1:0] {T_NEAR, T_FAR, T_BOTH_LO, T_BOTH_HI} trim_step_t;

  trim_step_t  trim_step;
  logic [1:0]  search_bit;
  logic        near_lo;
  logic        stepped;
  logic [8:0]  count_lo;
  logic [8:0]  count_hi;
  logic [7:0]  timer;
  logic [5:0]  windows;
  logic [3:0]  repeats;
  logic [2:0]  exact;
  logic [3:0]  holdovers;
  logic        loop_side;
  logic        halting;
  preset_t     preset_next;
  logic        pfd_en_next;
  logic        bypass_next;
  logic        start_seen;
  logic        fresh;
  logic        judge;

  // count window
  logic        win_go;
  logic        win_abort;
  logic [3:0]  win_settle;
  logic [7:0]  win_length;
  logic        win_busy;
  logic        win_done;
  logic        win_bad;
  logic [8:0]  win_count;

  txclk_window u_window (
    .clk(clk), .rst_n(rst_n), .go(win_go), .abort(win_abort),
    .settle(win_settle), .length(win_length), .fb_count(fb_count),
    .stop(pump_stop), .stop_toggle(stop_toggle), .gap_toggle(gap_toggle),
    .busy(win_busy), .done(win_done), .bad(win_bad), .count(win_count));

  // trim rule
  logic        lo_reserve;
  logic        hi_reserve;
  logic        slope_ok;
  logic [3:0]  trim_rule;

  txclk_trim #(.TARGET(TARGET), .SLOPE_WEIGHT(SLOPE_WEIGHT), .GAIN_TARGET(GAIN_TARGET),
               .TRIM_BASE(TRIM_BASE)) u_trim (
    .count_lo(count_lo), .count_hi(count_hi),
    .lo_reserve(lo_reserve), .hi_reserve(hi_reserve), .slope_ok(slope_ok), .trim(trim_rule));

  // The search ends in the slowest band found fast at mid, so the target lies between its lo
  // preset and mid and lo is counted first; when no trial was fast, band 0 gets a window of
  // its own and hi is counted first if it is slow too. The near end's reserve is judged from
  // its count c and the band's own search count m at mid, with the span taken as twice the
  // distance to mid: 7 c - 2 (10 m / 3 - c) <= 1064 at lo, 7 c + 2 (c - 10 m / 3) >= 1176 at hi.
  logic [8:0] mid_count;
  logic       band0_trial;
  logic       near_reserve;

  // a manual band has no search count, so its pair alone is judged
  assign near_reserve = cfg_manual_band ? 1'b1
                      : near_lo
                      ? 16'd27 * 16'(win_count) <= 16'd20 * 16'(mid_count) + 16'(3 * LO_LIMIT)
                      : 16'd27 * 16'(win_count) >= 16'd20 * 16'(mid_count) + 16'(3 * HI_LIMIT);

  // reference back after a loss: REF_BACK_EDGES clean edges before lor is released
  logic [3:0] ref_edges;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ref_edges <= '0;
      ref_ok    <= 1'b0;
    end else if (!lor) begin
      ref_edges <= '0;
      ref_ok    <= 1'b0;
    end else if (ref_edges == 4'(REF_BACK_EDGES - 1)) begin
      ref_ok <= 1'b1;
    end else begin
      ref_edges <= ref_edges + 4'd1;
    end

  // outputs by state, registered so that the analog controls never glitch
  always_comb begin
    preset_next = P_NONE;
    pfd_en_next = 1'b0;
    case (state)
      S_OFF, S_BIAS_WAIT: preset_next = P_MID;
      S_BAND_SEARCH:      preset_next = P_MID;
      S_TRIM:
        case (trim_step)
          T_NEAR:    if (near_lo) preset_next = P_LO; else preset_next = P_HI;
          T_FAR:     if (near_lo) preset_next = P_HI; else preset_next = P_LO;
          T_BOTH_LO: preset_next = P_LO;
          default:   preset_next = P_HI;
        endcase
      S_ACQUIRE, S_LOCKED: pfd_en_next = 1'b1;
      default: ;
    endcase

    if (halting || state == S_ERROR)
      bypass_next = 1'b1;
    else if (loop_side)
      bypass_next = 1'b0;
    else if (state == S_LOCKED)
      bypass_next = cfg_bypass;
    else
      bypass_next = 1'b1;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      preset      <= P_MID;
      pfd_en      <= 1'b0;
      dlim        <= 1'b0;
      bypass      <= 1'b1;
      vco_keep    <= 1'b0;
      fast_settle <= 1'b1;
    end else begin
      preset      <= preset_next;
      pfd_en      <= pfd_en_next && !halting;
      dlim        <= state == S_LOCKED || state == S_HOLDOVER;
      bypass      <= bypass_next;
      vco_keep    <= state != S_OFF && !ring_stopped;
      fast_settle <= state == S_OFF || state == S_BIAS_WAIT;
    end

  // window requests
  always_comb begin
    win_go     = 1'b0;
    win_abort  = 1'b0;
    win_settle = 4'(SETTLE_CYCLES);
    win_length = 8'(LOCK_CYCLES);
    case (state)
      S_BAND_SEARCH: begin
        win_go     = !win_busy && !win_done && !fresh;
        win_length = 8'(SEARCH_CYCLES);
      end
      S_TRIM: begin
        win_go     = !win_busy && !win_done && !fresh && !judge;
        win_length = 8'(TRIM_CYCLES);
      end
      S_ACQUIRE, S_LOCKED: begin
        win_go     = !win_busy && !win_done && !fresh;
        win_settle = 4'd0;
      end
      default: win_abort = 1'b1;
    endcase
    if (fresh)
      win_abort = 1'b1;
  end

  // the sequencer
  logic start_request;
  assign start_request = cfg_start_toggle != start_seen;

  task automatic begin_search();
    state      <= S_BAND_SEARCH;
    band        <= 4'b1000;
    search_bit  <= 2'd3;
    near_lo     <= 1'b0;
    band0_trial <= 1'b0;
    trim_done  <= 1'b0;
    loop_side  <= 1'b0;
    lock       <= 1'b0;
    repeats    <= '0;
    fresh      <= 1'b1;
  endtask

  task automatic begin_acquire();
    state     <= S_ACQUIRE;
    trim_done <= 1'b1;
    windows   <= '0;
    exact     <= '0;
    repeats   <= '0;
    fresh     <= 1'b1;
  endtask

  task automatic fail(input error_cause_t cause);
    state        <= S_ERROR;
    error_cause  <= cause;
    lock         <= 1'b0;
    trim_done    <= 1'b0;
    loop_side    <= 1'b0;
    timer        <= '0;
    fresh        <= 1'b1;
    error_toggle <= ~error_toggle;
  endtask

  task automatic begin_trim();
    state     <= S_TRIM;
    trim_step <= T_NEAR;
    stepped   <= 1'b0;
    repeats   <= '0;
    fresh     <= 1'b1;
  endtask

  // one band step away from the end that lacks the reserve; code +1 slows the ring
  task automatic step_band(input logic slower);
    if (stepped || cfg_manual_band || (slower && band == 4'hF) || (!slower && band == 4'h0)) begin
      fail(E_BAND);
    end else begin
      band      <= slower ? band + 4'd1 : band - 4'd1;
      stepped   <= 1'b1;
      trim_step <= T_BOTH_LO;
      fresh     <= 1'b1;
    end
  endtask

  task automatic finish_trim();
    if (!slope_ok || (!lo_reserve && !hi_reserve))
      fail(E_BAND);
    else if (!lo_reserve)
      step_band(1'b1);
    else if (!hi_reserve)
      step_band(1'b0);
    else begin
      trim <= cfg_manual_trim ? cfg_trim : trim_rule;
      begin_acquire();
    end
  endtask

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state        <= S_OFF;
      band         <= 4'b1000;
      trim         <= TRIM_RESET;
      ratio        <= 2'b00;
      trim_step    <= T_NEAR;
      search_bit   <= 2'd3;
      near_lo      <= 1'b0;
      mid_count    <= '0;
      band0_trial  <= 1'b0;
      stepped      <= 1'b0;
      count_lo     <= '0;
      count_hi     <= '0;
      timer        <= '0;
      windows      <= '0;
      repeats      <= '0;
      exact        <= '0;
      holdovers    <= '0;
      loop_side    <= 1'b0;
      halting      <= 1'b0;
      ring_stopped <= 1'b0;
      start_seen   <= 1'b0;
      fresh        <= 1'b0;
      judge        <= 1'b0;
      trim_done    <= 1'b0;
      lock         <= 1'b0;
      lol_toggle   <= 1'b0;
      error_toggle <= 1'b0;
      error_cause  <= E_BAND;
      count        <= '0;
    end else begin
      start_seen <= cfg_start_toggle;
      fresh      <= 1'b0;
      judge      <= 1'b0;

      if (win_done)
        count <= win_count;

      if (!cfg_enable && state != S_OFF) begin
        // hand the output to the reference before the ring stops
        lock <= 1'b0;
        if (!halting) begin
          halting <= 1'b1;
          timer   <= '0;
        end else if (!sel_pll || timer == 8'(HANDOVER_LIMIT)) begin
          state        <= S_OFF;
          halting      <= 1'b0;
          ring_stopped <= 1'b0;
          trim_done    <= 1'b0;
          loop_side    <= 1'b0;
          ratio        <= cfg_ratio;
        end else begin
          timer <= timer + 8'd1;
        end

      end else if (cfg_ratio != ratio && state != S_OFF && state != S_BIAS_WAIT
                   && state != S_ERROR) begin
        // a ratio write restarts the search with the output in bypass
        ratio <= cfg_ratio;
        begin_search();

      end else if (start_request && state != S_OFF && state != S_BIAS_WAIT) begin
        ratio <= cfg_ratio;
        if (state == S_ERROR) begin
          state        <= S_BIAS_WAIT;
          ring_stopped <= 1'b0;
          timer        <= '0;
          holdovers    <= '0;
        end else begin
          begin_search();
        end

      end else if (lor && (state == S_BAND_SEARCH || state == S_TRIM
                           || state == S_ACQUIRE || state == S_LOCKED)) begin
        // codes frozen; with trim complete the loop side keeps the output
        if (holdovers == 4'(HOLDOVER_LIMIT - 1)) begin
          fail(E_REFERENCE);
        end else begin
          state     <= S_HOLDOVER;
          lock      <= 1'b0;
          loop_side <= trim_done;
          timer     <= '0;
          fresh     <= 1'b1;
          holdovers <= holdovers + 4'd1;
        end

      end else begin
        case (state)
          S_OFF:
            if (cfg_enable) begin
              holdovers    <= '0;
              state        <= S_BIAS_WAIT;
              ratio        <= cfg_ratio;
              timer        <= '0;
              ring_stopped <= 1'b0;
            end

          S_BIAS_WAIT:
            if (timer == 8'(BIAS_CYCLES - 1)) begin
              ratio <= cfg_ratio;
              if (cfg_manual_band && cfg_manual_trim) begin
                band <= cfg_band;
                trim <= cfg_trim;
                begin_acquire();
              end else if (cfg_manual_band) begin
                band <= cfg_band;
                begin_trim();
                near_lo <= 1'b1;
              end else begin
                begin_search();
              end
            end else begin
              timer <= timer + 8'd1;
            end

          S_BAND_SEARCH:
            if (win_done && win_bad) begin
              repeats <= repeats + 4'd1;
              if (repeats == 4'(REPEAT_LIMIT - 1))
                fail(E_COUNT);
            end else if (win_done) begin
              // still fast with this bit set: keep it, the code must be at least this slow
              if (win_count <= 9'(SEARCH_CYCLES))
                band[search_bit] <= 1'b0;
              else begin
                near_lo   <= 1'b1;
                mid_count <= win_count;
              end
              if (band0_trial) begin
                mid_count <= win_count;
                begin_trim();
              end else if (search_bit == 2'd0 && !near_lo && win_count <= 9'(SEARCH_CYCLES)) begin
                band0_trial <= 1'b1;
              end else if (search_bit == 2'd0) begin
                begin_trim();
              end else begin
                band[search_bit - 2'd1] <= 1'b1;
                search_bit <= search_bit - 2'd1;
              end
            end

          S_TRIM:
            if (win_done && win_bad) begin
              repeats <= repeats + 4'd1;
              if (repeats == 4'(REPEAT_LIMIT - 1))
                fail(E_COUNT);
            end else if (win_done) begin
              case (trim_step)
                T_NEAR: begin
                  if (near_lo) count_lo <= win_count;
                  else         count_hi <= win_count;
                  if (near_reserve)
                    trim_step <= T_FAR;
                  else
                    step_band(near_lo);
                end
                T_FAR: begin
                  if (near_lo) count_hi <= win_count;
                  else         count_lo <= win_count;
                  judge <= 1'b1;
                end
                T_BOTH_LO: begin
                  count_lo  <= win_count;
                  trim_step <= T_BOTH_HI;
                end
                T_BOTH_HI: begin
                  count_hi <= win_count;
                  judge    <= 1'b1;
                end
              endcase
            end else if (judge) begin
              // the pair is judged one cycle after the last count is stored
              finish_trim();
            end

          S_ACQUIRE:
            if (win_done) begin
              windows <= windows + 6'd1;
              if (!win_bad && win_count == 9'(LOCK_CYCLES)) begin
                exact <= exact + 3'd1;
                if (exact == 3'(LOCK_WINDOWS - 1)) begin
                  state     <= S_LOCKED;
                  lock      <= 1'b1;
                  loop_side <= 1'b0;
                  repeats   <= '0;
                  holdovers <= '0;
                end
              end else if (!win_bad) begin
                exact <= '0;
              end
              if (windows == 6'(ACQUIRE_WINDOWS - 1)
                  && !(!win_bad && win_count == 9'(LOCK_CYCLES) && exact == 3'(LOCK_WINDOWS - 1)))
                fail(E_ACQUIRE);
            end

          S_LOCKED:
            if (win_done && win_bad) begin
              // a pump that keeps stopping with the reference present is a fast ring
              repeats <= repeats + 4'd1;
              if (repeats == 4'(REPEAT_LIMIT - 1)) begin
                lol_toggle <= ~lol_toggle;
                begin_search();
              end
            end else if (win_done) begin
              repeats <= '0;
              if (win_count > 9'(LOCK_CYCLES + 1) || win_count < 9'(LOCK_CYCLES - 1)) begin
                lol_toggle <= ~lol_toggle;
                begin_search();
              end
            end

          S_HOLDOVER:
            if (!lor) begin
              if (trim_done)
                begin_acquire();
              else
                begin_search();
            end else if (timer == 8'(HOLD_LIMIT)) begin
              fail(E_REFERENCE);
            end else begin
              timer <= timer + 8'd1;
            end

          S_ERROR:
            if (!sel_pll || timer == 8'(HANDOVER_LIMIT))
              ring_stopped <= 1'b1;
            else
              timer <= timer + 8'd1;

          default: state <= S_OFF;
        endcase
      end
    end

endmodule
