`timescale 1ns / 1ps

module txclk_ctrl
  import txclk_pkg::*;
#(
  parameter int SLOPE_WEIGHT = 10,
  parameter int GAIN_TARGET = 283,
  parameter int TRIM_BASE = 4
) (
  // loop
  input  logic        refo,
  input  logic        fb,
  input  logic        dn,
  input  logic        sel_pll,

  // register bus
  input  logic        pclk,
  input  logic        presetn,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [4:0]  paddr,
  input  logic [15:0] pwdata,
  output logic [15:0] prdata,
  output logic        pready,
  output logic        pslverr,

  // analog controls
  output logic [3:0]  band,
  output logic [3:0]  trim,
  output logic        r0,
  output logic        r1,
  output logic        plo,
  output logic        pmid,
  output logic        phi,
  output logic        pfd_en,
  output logic        dlim,
  output logic        bias_en,
  output logic        vco_en,
  output logic        fs,
  output logic        bypass,
  output logic        pll_dead,
  output logic        ref_dead,
  output logic        rstb,

  // flags
  output logic        lock,
  output logic        lol,
  output logic        lor,
  output logic        band_err
);

  // resets, released on each domain's own clock
  logic pclk_rst_n;
  logic ref_rst_n;
  logic fb_rst_n;

  txclk_reset_sync u_pclk_reset (.clk(pclk), .arst_n(presetn), .rst_n(pclk_rst_n));
  txclk_reset_sync u_ref_reset (.clk(refo), .arst_n(presetn), .rst_n(ref_rst_n));
  txclk_reset_sync u_fb_reset (.clk(fb), .arst_n(presetn & vco_en), .rst_n(fb_rst_n));

  assign rstb = pclk_rst_n;

  // register block (pclk)
  logic       enable_p;
  logic       bypass_p;
  logic [1:0] ratio_p;
  logic       manual_band_p;
  logic       manual_trim_p;
  logic [3:0] band_code_p;
  logic [3:0] trim_code_p;
  logic       start_toggle_p;
  logic       settings_changed;
  logic       lock_p;
  logic       lor_p;
  logic       lol_event_p;
  logic       error_event_p;
  logic [2:0] state_p;
  logic [1:0] cause_p;
  logic [3:0] band_p;
  logic [3:0] trim_p;
  logic [8:0] count_p;

  txclk_regs u_regs (
    .pclk(pclk), .rst_n(pclk_rst_n),
    .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
    .prdata(prdata), .pready(pready), .pslverr(pslverr),
    .enable(enable_p), .bypass(bypass_p), .ratio(ratio_p),
    .manual_band(manual_band_p), .manual_trim(manual_trim_p),
    .band_code(band_code_p), .trim_code(trim_code_p),
    .start_toggle(start_toggle_p), .settings_changed(settings_changed),
    .lock(lock_p), .lor(lor_p), .lol_event(lol_event_p), .error_event(error_event_p),
    .state(state_p), .cause(cause_p), .band(band_p), .trim(trim_p), .count(count_p),
    .lol(lol), .band_err(band_err));

  // settings: pclk to reference
  localparam int SETTINGS = 15;

  logic                settings_pending;
  logic                settings_busy;
  logic [SETTINGS-1:0] settings_r;

  always_ff @(posedge pclk or negedge pclk_rst_n)
    if (!pclk_rst_n)
      settings_pending <= 1'b1;
    else if (settings_changed)
      settings_pending <= 1'b1;
    else if (!settings_busy)
      settings_pending <= 1'b0;

  txclk_handshake #(.WIDTH(SETTINGS)) u_settings (
    .src_clk(pclk), .src_rst_n(pclk_rst_n),
    .src_load(settings_pending && !settings_changed),
    .src_data({start_toggle_p, manual_trim_p, manual_band_p, trim_code_p, band_code_p,
               ratio_p, bypass_p, enable_p}),
    .src_busy(settings_busy),
    .dst_clk(refo), .dst_rst_n(ref_rst_n), .dst_data(settings_r));

  // feedback detector (fb)
  logic [8:0] fb_gray;
  logic       pump_stop;
  logic       stop_toggle;
  logic       gap_toggle;
  logic       ref_ok;
  logic       dlim_r;

  txclk_refmon u_refmon (
    .fb(fb), .fb_rst_n(fb_rst_n), .refo(refo), .ref_rst_n(ref_rst_n), .dn(dn),
    .ref_ok(ref_ok), .one_fall(dlim_r), .fb_gray(fb_gray), .lor(lor), .pump_stop(pump_stop),
    .stop_toggle(stop_toggle), .gap_toggle(gap_toggle));

  // fb observations in the reference domain, on refo's falling edge
  logic [8:0] fb_gray_r;
  logic [8:0] fb_count_r;
  logic       lor_r;
  logic       pump_stop_r;
  logic       stop_toggle_r;
  logic       gap_toggle_r;
  logic       sel_pll_r;

  txclk_sync #(.WIDTH(9), .FALLING(1'b1)) u_fb_count_sync (
    .clk(refo), .rst_n(ref_rst_n), .d(fb_gray), .q(fb_gray_r));
  txclk_sync #(.WIDTH(4), .FALLING(1'b1)) u_detector_sync (
    .clk(refo), .rst_n(ref_rst_n), .d({lor, pump_stop, stop_toggle, gap_toggle}),
    .q({lor_r, pump_stop_r, stop_toggle_r, gap_toggle_r}));
  txclk_sync u_sel_pll_sync (.clk(refo), .rst_n(ref_rst_n), .d(sel_pll), .q(sel_pll_r));

  for (genvar i = 0; i < 9; i++) begin : g_gray
    assign fb_count_r[i] = ^(fb_gray_r >> i);
  end

  // sequencer (reference)
  state_t     state_r;
  logic [1:0] ratio_r;
  preset_t    preset_r;
  logic       pfd_en_r;
  logic       bypass_r;
  logic       vco_keep_r;
  logic       ring_stopped_r;
  logic       fast_settle_r;
  logic       trim_done_r;
  logic       lock_r;
  logic       lol_toggle_r;
  logic       error_toggle_r;
  error_cause_t cause_r;
  logic [8:0] count_r;

  txclk_seq #(.SLOPE_WEIGHT(SLOPE_WEIGHT), .GAIN_TARGET(GAIN_TARGET), .TRIM_BASE(TRIM_BASE))
  u_seq (
    .clk(refo), .rst_n(ref_rst_n),
    .cfg_enable(settings_r[0]), .cfg_bypass(settings_r[1]), .cfg_ratio(settings_r[3:2]),
    .cfg_band(settings_r[7:4]), .cfg_trim(settings_r[11:8]),
    .cfg_manual_band(settings_r[12]), .cfg_manual_trim(settings_r[13]),
    .cfg_start_toggle(settings_r[14]),
    .fb_count(fb_count_r), .lor(lor_r), .pump_stop(pump_stop_r),
    .stop_toggle(stop_toggle_r), .gap_toggle(gap_toggle_r), .sel_pll(sel_pll_r),
    .state(state_r), .band(band), .trim(trim), .ratio(ratio_r), .preset(preset_r),
    .pfd_en(pfd_en_r), .dlim(dlim_r), .bypass(bypass_r), .vco_keep(vco_keep_r),
    .ring_stopped(ring_stopped_r), .fast_settle(fast_settle_r), .trim_done(trim_done_r),
    .lock(lock_r), .lol_toggle(lol_toggle_r), .error_toggle(error_toggle_r), .error_cause(cause_r),
    .ref_ok(ref_ok), .count(count_r));

  // status: reference to pclk
  localparam int STATUS = 22;

  logic              status_busy;
  logic [STATUS-1:0] status_p;

  txclk_handshake #(.WIDTH(STATUS)) u_status (
    .src_clk(refo), .src_rst_n(ref_rst_n), .src_load(!status_busy),
    .src_data({state_r, cause_r, band, trim, count_r}), .src_busy(status_busy),
    .dst_clk(pclk), .dst_rst_n(pclk_rst_n), .dst_data(status_p));

  assign {state_p, cause_p, band_p, trim_p, count_p} = status_p;

  // flags into pclk; lock and lor stay live while the reference is lost
  logic lock_ps;
  logic lor_ps;
  logic lol_toggle_ps;
  logic error_toggle_ps;
  logic lol_toggle_last;
  logic error_toggle_last;

  txclk_sync #(.WIDTH(4)) u_flag_sync (
    .clk(pclk), .rst_n(pclk_rst_n), .d({lock_r, lor, lol_toggle_r, error_toggle_r}),
    .q({lock_ps, lor_ps, lol_toggle_ps, error_toggle_ps}));

  always_ff @(posedge pclk or negedge pclk_rst_n)
    if (!pclk_rst_n) begin
      lol_toggle_last   <= 1'b0;
      error_toggle_last <= 1'b0;
    end else begin
      lol_toggle_last   <= lol_toggle_ps;
      error_toggle_last <= error_toggle_ps;
    end

  assign lock_p        = lock_ps & ~lor_ps;
  assign lor_p         = lor_ps;
  assign lol_event_p   = lol_toggle_ps ^ lol_toggle_last;
  assign error_event_p = error_toggle_ps ^ error_toggle_last;

  // analog controls
  assign bias_en  = enable_p | vco_keep_r;
  assign vco_en   = (enable_p & ~ring_stopped_r) | vco_keep_r;
  assign fs       = bias_en & fast_settle_r;
  assign {r1, r0} = ratio_r;
  assign plo      = preset_r == P_LO;
  assign pmid     = preset_r == P_MID;
  assign phi      = preset_r == P_HI;

  // the pump stops at once on a missing reference
  assign pfd_en = pfd_en_r & ~pump_stop;

  // LOCKED and HOLDOVER: the pfd cuts the pump's dn (a flop of the sequencer, refo to the
  // pfd, a level that moves only with the state); the refmon stops the pump at one starved
  // fb fall on the same level
  assign dlim = dlim_r;

  // with trim complete a lost reference hands the output to the loop side at once
  assign bypass   = bypass_r & ~(lor & trim_done_r);
  assign pll_dead = ~vco_en;
  assign ref_dead = lor;
  assign lock     = lock_r & ~lor;

endmodule
