`timescale 1ps/1fs
// belfry_logic: the loop's whole logic, one top (architecture sections 2 and 4).
//
//   ckref (always running): regs, seq, band_search, the hop handshake's request
//   ckdiv (once the DCO runs), rising edge: phase_align, detector, pi_filter, gear, lock_det,
//          mash11, lms_dtc, the hop's receiver; p changes here
//   ckdiv falling edge: early captured, d loaded (DR-04)
//   ckref falling edge: the detector's reference count (DR-07)
// Crossings: bits through two flops (loop_run as the loop's reset and the mode one way; locked,
// lol, lol_sat, cal_fail, tracking the other); the reference count in Gray code (detector); the
// hop request as a toggle handshake carrying frac; the loop's register words (gain sets, MU,
// OVR, DTC_GAIN, LOL_RUN) one at a time by a second toggle handshake, each taken whole into its
// ckdiv copy; bandcnt's k read while held, its MSB through two flops (band_search). The band
// search's fine preset changes only while the loop's ckdiv registers are held in reset.
// The ckdiv domain has two resets: the global one (lms_dtc's g, the hop's receiver and the
// register copies survive a hop) and the loop's (global and seq's loop_run), released by ckdiv;
// while the loop's reset is held, N = 24 (p = 8), f is the preset (the band search's, or the
// override) and d = 0.
module belfry_logic #(
  parameter int DTC_OFFSET = 65536,     // periods of I, s2.16 (dtc_code)
  parameter int BOUND      = 1024,      // lock_det: |sum s| over 4096 cycles (the model's)
  parameter int KF         = 122,       // band_search: fine codes per count, u4.4
  parameter int H_KHZ      = 6150,      // band_search: half a band step, kHz
  parameter int S_KHZ      = 12300,     // band_search: a band step, kHz (the DCO's at tt)
  parameter int T_BIAS     = 200,
  parameter int T_DCO      = 100,
  parameter int T_SHIFT    = 400,
  parameter int ACQ_MAX    = 10000,
  // regs' reset values (a co-simulated deck sets its channel, overrides and gains here)
  parameter logic [4:0]  CHAN_RESET   = 5'd18,
  parameter logic [15:0] KP_ACQ_RESET = 16'd9830,
  parameter logic [15:0] KI_ACQ_RESET = 16'd617,
  parameter logic [15:0] KP_TRK_RESET = 16'd1229,
  parameter logic [15:0] KI_TRK_RESET = 16'd10,
  parameter logic [15:0] KP_FIX_RESET = 16'd7373,
  parameter logic [15:0] KI_FIX_RESET = 16'd174,
  parameter logic [15:0] MU_RESET     = 16'd256,
  parameter logic [15:0] DTC_RESET    = 16'd21858,
  parameter logic [15:0] OVR_RESET    = 16'd0,
  parameter logic [7:0]  LOL_RESET    = 8'd200
) (
  input  logic        ckref,
  input  logic        ckdiv,
  input  logic        early,            // the sampler's latch
  input  logic        rst_n,
  // register port (ckref)
  input  logic        wr,
  input  logic [3:0]  addr,
  input  logic [15:0] wdata,
  output logic [15:0] rdata,
  // analog
  input  logic [7:0]  k,                // bandcnt
  output logic [5:0]  c,
  output logic [5:0]  f,
  output logic [3:0]  p,
  output logic [9:0]  d,
  output logic        cnt_en,
  output logic        bias_en,
  output logic        dco_en,
  output logic        lock
);
  // ---------------------------------------------------------------- ckref domain
  logic [4:0]  chan;
  logic        fixed_mode, ovr_band, ovr_fine, open_loop;
  logic [5:0]  band_ovr, fine_ovr;
  logic [3:0]  st_state;
  logic        tracking_s1, tracking_s;
  logic [19:0] fine_search;
  logic        cfg_req, cfg_ack, cack_s1, cack_s;
  logic [3:0]  cfg_index;
  logic [15:0] cfg_data;
  logic        cal_fail, cal_s1, cal_s;

  regs #(
    .CHAN_RESET(CHAN_RESET), .KP_ACQ_RESET(KP_ACQ_RESET), .KI_ACQ_RESET(KI_ACQ_RESET),
    .KP_TRK_RESET(KP_TRK_RESET), .KI_TRK_RESET(KI_TRK_RESET), .KP_FIX_RESET(KP_FIX_RESET),
    .KI_FIX_RESET(KI_FIX_RESET), .MU_RESET(MU_RESET), .DTC_RESET(DTC_RESET), .OVR_RESET(OVR_RESET),
    .LOL_RESET(LOL_RESET)
  ) u_regs (
    .clk(ckref), .rst_n(rst_n), .wr(wr), .addr(addr), .wdata(wdata), .rdata(rdata),
    .chan(chan), .fixed_mode(fixed_mode),
    .kp_acq(), .ki_acq(), .kp_trk(), .ki_trk(), .kp_fix(), .ki_fix(), .mu(),
    .ovr_band(ovr_band), .ovr_fine(ovr_fine), .ovr_dtc(), .open_loop(open_loop),
    .band_ovr(band_ovr), .fine_ovr(fine_ovr), .dtc_gain(), .lol_run(),
    .cfg_req(cfg_req), .cfg_index(cfg_index), .cfg_data(cfg_data), .cfg_ack_s(cack_s),
    .st_state(st_state), .st_locked(lock), .st_tracking(tracking_s), .st_band(c),
    .st_fine(ovr_fine ? fine_ovr : (ovr_band ? 6'd32 : fine_search[19:14])),
    .st_cal_fail(cal_s)
  );

  logic locked, lol, lol_sat, tracking;        // ckdiv domain
  logic locked_s1, locked_s, lol_s1, lol_s, sat_s1, sat_s;
  logic hop_ack, ack_s1, ack_s;
  always_ff @(posedge ckref or negedge rst_n) begin
    if (!rst_n) begin
      {locked_s1, locked_s, lol_s1, lol_s, sat_s1, sat_s} <= '0;
      {ack_s1, ack_s, tracking_s1, tracking_s}             <= '0;
      {cack_s1, cack_s, cal_s1, cal_s}                     <= '0;
    end else begin
      {locked_s1, locked_s} <= {locked, locked_s1};
      {lol_s1, lol_s}       <= {lol, lol_s1};
      {sat_s1, sat_s}       <= {lol_sat, sat_s1};
      {ack_s1, ack_s}       <= {hop_ack, ack_s1};
      {tracking_s1, tracking_s} <= {tracking, tracking_s1};
      {cack_s1, cack_s}     <= {cfg_ack, cack_s1};
      {cal_s1, cal_s}       <= {cal_fail, cal_s1};
    end
  end

  logic        loop_run, search_start, search_done, hop_req;
  logic [15:0] frac_hop;
  logic [5:0]  c_search;
  seq #(.T_BIAS(T_BIAS), .T_DCO(T_DCO), .T_SHIFT(T_SHIFT), .ACQ_MAX(ACQ_MAX)) u_seq (
    .clk(ckref), .rst_n(rst_n), .chan(chan), .ovr_band(ovr_band), .open_loop(open_loop),
    .search_done(search_done), .locked_s(locked_s), .lol_s(lol_s), .lol_sat_s(sat_s),
    .cal_fail_s(cal_s), .hop_ack_s(ack_s), .bias_en(bias_en), .dco_en(dco_en), .loop_run(loop_run),
    .search_start(search_start), .hop_req(hop_req), .frac_hop(frac_hop), .lock(lock),
    .state_o(st_state)
  );

  band_search #(.H_KHZ(H_KHZ), .S_KHZ(S_KHZ), .KF(KF)) u_search (
    .clk(ckref), .rst_n(rst_n), .start(search_start), .frac(frac_hop), .k(k),
    .c(c_search), .cnt_en(cnt_en), .fine_preset(fine_search), .done(search_done)
  );

  assign c = ovr_band ? band_ovr : c_search;

  // ---------------------------------------------------------------- ckdiv domain
  logic rst_div_n, rst_loop_n, rst_loop_ref_n;
  reset_sync #(.NEG(1'b0)) u_rst_div  (.clk(ckdiv), .rst_n_in(rst_n), .rst_n(rst_div_n));
  reset_sync #(.NEG(1'b0)) u_rst_loop (.clk(ckdiv), .rst_n_in(rst_n & loop_run),
                                       .rst_n(rst_loop_n));
  reset_sync #(.NEG(1'b1)) u_rst_ref  (.clk(ckref), .rst_n_in(rst_n & loop_run),
                                       .rst_n(rst_loop_ref_n));

  // the register words, each taken whole when its request toggles (cfg_index and cfg_data have
  // been held since the toggle)
  logic        cq_s1, cq_s2, cq_s3;
  logic [15:0] kp_acq, ki_acq, kp_trk, ki_trk, kp_fix, ki_fix, mu, ovr_div, dtc_gain;
  logic [7:0]  lol_run;
  always_ff @(posedge ckdiv or negedge rst_div_n) begin
    if (!rst_div_n) begin
      {cq_s1, cq_s2, cq_s3} <= '0;
      cfg_ack   <= 1'b0;
      kp_acq    <= KP_ACQ_RESET;
      ki_acq    <= KI_ACQ_RESET;
      kp_trk    <= KP_TRK_RESET;
      ki_trk    <= KI_TRK_RESET;
      kp_fix    <= KP_FIX_RESET;
      ki_fix    <= KI_FIX_RESET;
      mu        <= MU_RESET;
      ovr_div   <= OVR_RESET;
      dtc_gain  <= DTC_RESET;
      lol_run   <= LOL_RESET;
    end else begin
      {cq_s1, cq_s2, cq_s3} <= {cfg_req, cq_s1, cq_s2};
      if (cq_s2 != cq_s3) begin
        cfg_ack <= cq_s2;
        case (cfg_index)
          4'd0:    kp_acq    <= cfg_data;
          4'd1:    ki_acq    <= cfg_data;
          4'd2:    kp_trk    <= cfg_data;
          4'd3:    ki_trk    <= cfg_data;
          4'd4:    kp_fix    <= cfg_data;
          4'd5:    ki_fix    <= cfg_data;
          4'd6:    mu        <= cfg_data;
          4'd7:    ovr_div   <= cfg_data;
          4'd8:    dtc_gain  <= cfg_data;
          default: lol_run   <= cfg_data[7:0];
        endcase
      end
    end
  end

  // the overrides as the loop reads them: open loop, DTC gain, the fine word's preset
  logic        ol_div, ovd_div;
  logic [19:0] preset;
  assign ol_div  = ovr_div[3];
  assign ovd_div = ovr_div[2];
  assign preset  = ovr_div[1] ? {ovr_div[15:10], 14'd0} : (ovr_div[0] ? 20'd524288 : fine_search);

  // the hop's receiver: frac and the DTC gain's preset
  logic        rq_s1, rq_s2, rq_s3, have_f, pend, lms_busy, lms_hop, lms_first;
  logic [15:0] frac_div, frac_prev;
  always_ff @(posedge ckdiv or negedge rst_div_n) begin
    if (!rst_div_n) begin
      {rq_s1, rq_s2, rq_s3} <= '0;
      have_f    <= 1'b0;
      pend      <= 1'b0;
      lms_hop   <= 1'b0;
      lms_first <= 1'b0;
      hop_ack   <= 1'b0;
      frac_div  <= 16'd26214;
      frac_prev <= 16'd26214;
    end else begin
      {rq_s1, rq_s2, rq_s3} <= {hop_req, rq_s1, rq_s2};
      lms_hop   <= 1'b0;
      lms_first <= 1'b0;
      if (rq_s2 != rq_s3) begin            // a request: frac_hop has been held since it toggled
        frac_prev <= frac_div;
        frac_div  <= frac_hop;
        have_f    <= 1'b1;
        lms_hop   <= have_f;
        lms_first <= ~have_f;
        pend      <= 1'b1;
      end else if (pend && !lms_hop && !lms_busy) begin
        pend    <= 1'b0;
        hop_ack <= rq_s3;
      end
    end
  end

  // early from the sampler's latch, taken on ckdiv's falling edge
  logic early_q;
  always_ff @(negedge ckdiv or negedge rst_loop_n) begin
    if (!rst_loop_n) early_q <= 1'b0;
    else             early_q <= early;
  end

  logic signed [1:0] s;
  logic signed [1:0] lms_dir;           // lms_dtc: the update it asks for on this cycle

  // the DTC's gain and the residue's start as phase_align reads them (quasi-static: frac_div
  // and g change only while the loop is held, or, g, by the LMS once the trim is frozen):
  //   g_codes : codes in one period of I (g's integer part);
  //   w_codes : the trim's window, what the DTC's 1023 codes leave above the MASH's two periods
  //             (2 g, rounded up), at most one period;
  //   pre     : how far ckdiv leads ref_d (trim 0) when the search starts, against the phase they
  //             had as the loop left reset, in 2^-16 periods of I: three cycles of N = 24 that the
  //             MASH's residue does not count (two in reset_sync, one opened with y at its reset
  //             value) where the channel asks 24 + frac, and the DTC code's offset, from code 0 in
  //             reset; undone by pre_periods steps of +1 and a trim of pre_periods - pre / 2^16
  //             periods (belfry_cosim's PRE, PRE_P and PRE_T, from registers here)
  logic [17:0] g;
  logic [9:0]  g_codes, w_codes, pre_trim;
  logic [2:0]  pre_periods;
  logic signed [11:0] w_top;
  logic [19:0] pre;
  logic [2:0]  pre_p;
  logic [15:0] pre_rem;
  logic [29:0] pre_prod;
  assign w_top    = 12'sd1023 - $signed({2'b00, 10'((({1'b0, g} << 1) + 19'd255) >> 8)});
  assign pre      = 20'(DTC_OFFSET) + 20'(frac_div) + 20'(frac_div) + 20'(frac_div);
  assign pre_p    = 3'((pre + 20'd65535) >> 16);
  assign pre_rem  = 16'(({1'b0, pre_p} << 16) - pre);
  assign pre_prod = 30'(pre_rem) * 30'(g[17:4]);
  always_ff @(posedge ckdiv or negedge rst_div_n) begin
    if (!rst_div_n) begin
      g_codes     <= '0;
      w_codes     <= '0;
      pre_periods <= '0;
      pre_trim    <= '0;
    end else begin
      g_codes     <= g[17:8];
      if (w_top < 0)                               w_codes <= '0;
      else if (w_top < $signed({2'b00, g[17:8]}))  w_codes <= w_top[9:0];
      else                                         w_codes <= g[17:8];
      pre_periods <= pre_p;
      pre_trim    <= 10'(pre_prod >> 20);
    end
  end

  logic signed [2:0]  step;
  logic               acq, integrate, start, settled, slew;
  logic [2:0]         ki_shift;
  logic [9:0]         trim_lo, trim_hi;
  logic signed [2:0]  y, y_ahead;
  logic signed [16:0] e, e_ahead;
  phase_align u_align (
    .clk(ckdiv), .rst_n(rst_loop_n), .early_q(early_q), .y_next(y_ahead),
    .g_codes(g_codes), .w_codes(w_codes), .pre_periods(pre_periods), .pre_trim(pre_trim),
    .step(step), .trim_lo(trim_lo), .trim_hi(trim_hi), .acq(acq), .integrate(integrate),
    .ki_shift(ki_shift), .settled(settled), .slew(slew), .start(start)
  );

  logic              slip;
  logic signed [7:0] dn_rel;
  detector #(.CW(8)) u_det (
    .ckref(ckref), .rst_ref_n(rst_loop_ref_n), .ckdiv(ckdiv), .rst_div_n(rst_loop_n),
    .early_q(early_q), .start(start), .s(s), .slip(slip), .dn_rel(dn_rel)
  );

  // the gain set (acquisition, tracking or fixed), Ki raised by the lock-in's octaves
  logic [19:0] kp, ki;
  gear u_gear (
    .clk(ckdiv), .rst_n(rst_loop_n), .fixed(fixed_mode), .locked(locked), .ki_shift(ki_shift),
    .kp_acq(kp_acq), .ki_acq(ki_acq), .kp_trk(kp_trk), .ki_trk(ki_trk),
    .kp_fix(kp_fix), .ki_fix(ki_fix), .kp(kp), .ki(ki), .tracking(tracking)
  );

  // while phase_align slews the DCO's phase to the trim's held end: Kp x 2^6 (phase_align's KB),
  // clamped to the 6.14 word's top
  logic [19:0] word, acc;
  logic        saturated;
  logic [25:0] kp_slew;
  logic [19:0] kp_use;
  assign kp_slew = 26'(kp) << 6;
  assign kp_use  = !slew ? kp : (kp_slew[25:20] != 6'd0) ? 20'hfffff : kp_slew[19:0];
  pi_filter #(.IW(6), .FW(14)) u_pi (
    .clk(ckdiv), .rst_n(rst_loop_n), .s((acq && !ol_div) ? s : 2'sd0),
    .kp(kp_use), .ki(ki), .preset(preset),
    .word(word), .acc(acc), .f(f), .saturated(saturated)
  );

  // lock and loss of lock from the trim's freeze on (the lock-in's slews are not counted); a
  // saturated word before lock from the start of integration (the lock-in included)
  lock_det #(.BOUND(BOUND)) u_lock (
    .clk(ckdiv), .rst_n(rst_loop_n), .run(settled && !ol_div), .sat_run(integrate && !ol_div),
    .s(s), .slip(slip), .saturated(saturated), .lms_dir(lms_dir), .bound(lol_run),
    .locked(locked), .lol(lol), .lol_sat(lol_sat)
  );

  // divider ratio: N = 24 + y + step, p = N - 16, from flops of the rising edge; phase_align
  // keeps y + step in -1..2 (p 7..10, RV-05)
  mash11 #(.W(16)) u_mash (.clk(ckdiv), .rst_n(rst_loop_n), .frac(frac_div), .y(y), .e(e),
                           .y_ahead(y_ahead), .e_ahead(e_ahead));

  logic signed [4:0] p_s;
  assign p_s = 5'sd8 + y + step;
  assign p   = p_s[3:0];

  logic clamped;

  // sign-sign LMS of g. Pairing: e_ahead registered at rising edge k is the residue of edge
  // k+2; dtc_code makes its code over the cycle, registers it at k+1 and loads d on the falling
  // edge after k+1 for reference edge k+2; that edge's early is captured on the falling edge
  // after k+2 and s holds it at k+3, where the update runs. mash11's e registered at k+1 is the
  // same residue (of edge k+2), and lms_dtc's e_d holds it at k+3: s pairs with e delayed by one
  // rising edge, as before the MASH ran ahead. It adapts from the trim's freeze on, not only in
  // tracking: a DTC gain far off keeps the tracking gains from holding lock, and the calibration
  // must then still run (and fail, if it cannot succeed). Its step is geared with the loop's
  // gains: at least 1/16 code until lock_det's lock, which waits for its updates to balance.
  lms_dtc u_lms (
    .clk(ckdiv), .rst_n(rst_div_n), .run(settled && !ol_div && !ovd_div), .s(s), .e(e), .mu(mu),
    .fast(!locked),
    .load(ovd_div || lms_first), .g_load(dtc_gain), .hop(lms_hop && !ovd_div),
    .frac_old(frac_prev), .frac_new(frac_div), .clamped(clamped), .g_out(g), .busy(lms_busy),
    .cal_fail(cal_fail), .dir(lms_dir)
  );

  // DTC code from the residue one division ahead, over a whole cycle; registered on the rising
  // edge, loaded on the falling edge with the trim that early_q selects (RV-15)
  dtc_code #(.EF(16), .GF(8)) u_dtc (
    .clk(ckdiv), .rst_n(rst_loop_n), .e(e_ahead), .offset(18'(DTC_OFFSET)), .g(g), .d(d),
    .trim_lo(trim_lo), .trim_hi(trim_hi), .early_q(early_q), .clamped(clamped)
  );
endmodule
