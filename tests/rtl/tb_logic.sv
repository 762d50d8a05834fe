`timescale 1ps/1fs
// the whole logic (belfry_logic) around plant_bands: the mode changes, one case a run (CASE):
//   1 reset_lock    reset -> bias -> DCO -> search -> acquire -> shift -> track at channel 18:
//                   'lock' within the budget, the I frequency within 40 ppm over 1 us windows,
//                   no slip after lock, one band search only (the lock-in's saturated cycles
//                   are no band change)
//   2 hop_11_26     locked at 11, CHAN <- 26: the hop (search included) within 20 us (gear on,
//                   architecture section 5), the DTC gain preset to g 24.05 / 24.80 (DR-10)
//   3 gear_shift    at the shift: acc kept, Kp and Ki from the acquisition to the tracking set,
//                   no slip across it
//   4 fixed_mode    MODE = fixed: the fixed set throughout, never tracking; lock, then a hop
//                   18 -> 26 within 100 us (65 us budgeted); -DCH_FROM=11 hops from 11, and
//                   -DCNT_DCO=1 gives the band counter the DCO's phase (the model's plant)
//   5 lol_relock    tracking, then the DCO stepped +5 MHz: loss of lock (slip), acquisition
//                   again without a band search, relock; then a drift of the DCO past the fine
//                   word's range: the word saturates, the full band search runs (no band +-1),
//                   relock on another band
//   6 chan_mid_hop  locked at 18, CHAN <- 11, then CHAN <- 26 2 us later (mid search): locks
//                   at 26
//   7 chan_range    locked at 18, CHAN <- 27, 10, 0, 31: each refused (CHAN reads 18, STATUS
//                   refused set, cleared by writing 1), no hop, still locked
//   8 lms           the DTC's LSB 10 % above the register's gain: the LMS brings g within
//                   0.5 % of the true gain
//   9 overrides     band 29 and fine word 19 by override (as the loop deck starts): no band
//                   search, cnt_en never high, lock; then open loop: the word holds while s runs
//  10 sat_search    locked at 18, then a drift of the DCO (+1 MHz a microsecond) until the word
//                   saturates and the full band search starts (no band +-1), then held: relock
//                   on another band, one search, no slip once locked
//  11 cal_fail      the DTC's LSB 0.7 ps (1023 codes span 716 ps, two periods of I 820 ps), MU
//                   1/8 code: the calibration cannot succeed; within 250 us STATUS shows
//                   cal_fail, seq sits in cal fail (state 10) with 'lock' low, g at most 511.5
//                   codes; then the DTC gain override clears the flag and the loop locks on it
//  12 reg_cross     locked at 18, KP_TRK written twice on consecutive cycles, then the DTC gain
//                   override with a new DTC_GAIN, mid-track: at every ckdiv edge each copy the
//                   loop reads holds a value that was written whole (never a mix of bits), the
//                   last written arrives within 1 us, the gear and the LMS take it, no loss of
//                   lock
//  13 cal_corner    a cold start on a DTC whose LSB is not the register's (-DDTC_LSB=.., ps: a
//                   corner's), on channel -DCH=.. written after reset, DTC_GAIN at its reset
//                   value: lock within 100 us, then 1 ms in which lock never falls, cal_fail and
//                   lol never rise, and at its end g within 1 % of the true gain, the I frequency
//                   within 40 ppm, seq in track
// Every case checks, at each ckdiv edge, that N = 16 + p stays within 23..26, and every case but
// 5, 10 and 11 that lol never rises and cal_fail stays low.
`ifndef CASE
`define CASE 1
`endif
module tb_logic;
  localparam int  CASE  = `CASE;
  localparam real KDCO  = 340.0e3;
`ifdef DTC_LSB
  localparam real LSB   = `DTC_LSB;
`else
  localparam real LSB   = (CASE == 8) ? 1.32 : (CASE == 11) ? 0.7 : 1.2;
`endif
`ifndef CH
`define CH 14
`endif

  logic        ckref, ckdiv, early, rst_n;
  logic        wr = 1'b0;
  logic [3:0]  addr = '0;
  logic [15:0] wdata = '0, rdata;
  logic [7:0]  k;
  logic [5:0]  c, f;
  logic [3:0]  p;
  logic [9:0]  d;
  logic        cnt_en, bias_en, dco_en, lock;

  // -DKP_FIX=.. -DKI_FIX=.. try a fixed set other than regs' reset values
`ifdef KP_FIX
`define FIX_GAINS , .KP_FIX_RESET(16'(`KP_FIX)), .KI_FIX_RESET(16'(`KI_FIX))
`else
`define FIX_GAINS
`endif
`ifndef CNT_DCO
`define CNT_DCO 1'b0
`endif
  belfry_logic #(.KF(118), .H_KHZ(4600), .S_KHZ(9200) `FIX_GAINS) dut (
    .ckref(ckref), .ckdiv(ckdiv), .early(early), .rst_n(rst_n),
    .wr(wr), .addr(addr), .wdata(wdata), .rdata(rdata),
    .k(k), .c(c), .f(f), .p(p), .d(d), .cnt_en(cnt_en), .bias_en(bias_en), .dco_en(dco_en),
    .lock(lock)
  );
`ifndef T_DIV0
`define T_DIV0 2100.0
`endif
`ifndef CH_FROM
`define CH_FROM 18
`endif
  plant_bands #(.KDCO_HZ(KDCO), .LSB_PS(LSB), .SEED(CASE), .T_DIV0(`T_DIV0), .CNT_DCO(`CNT_DCO))
    u_plant (
    .ckref(ckref), .ckdiv(ckdiv), .early(early), .k(k), .c(c), .f(f), .p(p), .d(d),
    .cnt_en(cnt_en), .dco_en(dco_en)
  );

  // The reference count's settling (RV-07): the count reaches the synchroniser T_SETTLE after
  // ckref's edge, a pessimistic clock-to-q, so a ckdiv edge inside that window must read the
  // old count. We put the first synchroniser flop back to it 1 ps after such an edge.
  localparam real T_SETTLE = 500.0;
  logic [7:0] count_now = '0, count_old = '0;
  real        t_count = -1.0e9;
  always @(dut.u_det.g_ref) begin
    count_old = count_now;
    count_now = dut.u_det.g_ref;
    t_count   = $realtime;
  end
  always @(posedge ckdiv) if (dut.u_det.rst_div_n && $realtime - t_count < T_SETTLE) begin
    #1 dut.u_det.g_s1 = count_old;
  end

  // ---------------------------------------------------------------- register port
  task automatic wreg(input logic [3:0] a, input logic [15:0] v);
    @(negedge ckref); wr = 1'b1; addr = a; wdata = v;
    @(negedge ckref); wr = 1'b0;
  endtask
  task automatic rreg(input logic [3:0] a, output logic [15:0] v);
    @(negedge ckref); addr = a;
    @(negedge ckref); @(negedge ckref); v = rdata;
  endtask

  // ---------------------------------------------------------------- monitors
  integer bad_ratio = 0, slips = 0, slips_locked = 0, searches = 0, n_edge = 0;
  real    f_target = 2.44e9;                   // I frequency of the channel
  real    t_r[0:127], c_r[0:127];
  real    ppm = 1.0e6, t_bad = 0.0;            // last 1 us window over 40 ppm
  always @(posedge ckdiv) begin
    #2;
    if (dut.rst_loop_n && (16 + p < 23 || 16 + p > 26)) begin
      bad_ratio++;
      $display("N = %0d at %.3f us (y %0d, step %0d)", 16 + p, $realtime * 1e-6, dut.y, dut.step);
    end
    if (dut.slip) begin
      slips++;
      if (lock) slips_locked++;
    end
    t_r[n_edge % 128] = u_plant.u.t_rise;
    c_r[n_edge % 128] = u_plant.u.cyc_i - (16 + p);   // periods of I up to this edge
    if (n_edge >= 100) begin
      ppm = ((c_r[n_edge % 128] - c_r[(n_edge - 100) % 128])
             / ((t_r[n_edge % 128] - t_r[(n_edge - 100) % 128]) * 1e-12) / f_target - 1.0) * 1e6;
      if (ppm > 40.0 || ppm < -40.0 || !dut.rst_loop_n) t_bad = $realtime;
    end
    n_edge++;
  end
  always @(posedge dut.search_start) searches++;
  integer n_lol = 0, n_cal = 0;
  always @(posedge dut.lol) n_lol++;
  always @(posedge dut.cal_fail) n_cal++;

  function automatic real chan_f(input integer ch);
    return (24.0 + dut.u_seq.chan_frac(ch) / 65536.0) * 100.0e6;
  endfunction
  function automatic real absr(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  // wait for lock, at most us microseconds; returns the time waited (us), or -1
  task automatic wait_lock(input real us, output real t_us);
    real t0;
    t0 = $realtime;
    t_us = -1.0;
    while (($realtime - t0) < us * 1.0e6) begin
      @(posedge ckref);
      if (lock) begin
        t_us = ($realtime - t0) * 1e-6;
        break;
      end
    end
  endtask
  // the time from t0 to the last 1 us window over 40 ppm, after settling for us microseconds
  task automatic settle_time(input real t0, input real us, output real t_us);
    #(us * 1.0e6);
    t_us = (t_bad - t0) * 1e-6;
  endtask

  // ---------------------------------------------------------------- cases
  integer    fails = 0, srch0, st;
  real       t_lock, t_hop, t0, g0, g1, g_true, acc0, acc1;
  logic [15:0] v;
  string     msg = "";

  initial begin
    rst_n = 1'b0;
    #25000 rst_n = 1'b1;
    case (CASE)
      1: begin : c_reset_lock
        wait_lock(30.0, t_lock);
        settle_time(25000.0, 10.0, t_hop);
        if (t_lock < 0) begin fails++; msg = "no lock"; end
        if (absr(ppm) > 40.0) fails++;
        if (slips_locked != 0 || searches != 1) fails++;
        $sformat(msg, "%s lock_us=%.2f freq_settled_us=%.2f ppm=%.2f band=%0d searches=%0d slips_after_lock=%0d",
                 msg, t_lock, t_hop, ppm, c, searches, slips_locked);
      end
      2: begin : c_hop
        wreg(4'h0, 16'd11);
        f_target = chan_f(11);
        wait_lock(40.0, t_lock);
        #(5.0e6);
        t0 = $realtime;
        srch0 = searches;
        wreg(4'h0, 16'd26);
        f_target = chan_f(26);
        @(posedge dut.lms_hop); #1;              // the LMS has stopped: the loop is held
        g0 = dut.u_lms.g / 65536.0;
        @(negedge dut.u_lms.busy); #1;
        g1 = dut.u_lms.g / 65536.0;
        wait_lock(40.0, t_lock);
        settle_time(t0, 10.0, t_hop);
        if (t_lock < 0 || absr(ppm) > 40.0 || t_hop > 20.0) fails++;
        if (absr(g1 - g0 * (24.0 + 3277 / 65536.0) / (24.0 + 52429 / 65536.0)) > 2.0 / 65536.0)
          fails++;
        if (searches != srch0 + 1) fails++;
        $sformat(msg, "hop_us=%.2f lock_us=%.2f ppm=%.2f g %.4f -> %.4f (x%.6f) band=%0d",
                 t_hop, t_lock, ppm, g0, g1, g1 / g0, c);
      end
      3: begin : c_gear
        // the acquisition set from the start of integration (Ki raised by the lock-in's octaves),
        // then as set once the trim is frozen and the octaves are off
        wait (dut.integrate == 1'b1); #1;
        if (dut.kp != {4'd0, dut.kp_acq} || dut.ki != ({4'd0, dut.ki_acq} << dut.ki_shift))
          fails++;
        wait (dut.settled == 1'b1 && dut.ki_shift == 3'd0); #1;
        if (dut.locked || dut.kp != {4'd0, dut.kp_acq} || dut.ki != {4'd0, dut.ki_acq}) fails++;
        @(posedge dut.locked); #2;             // after the edge's registers, as below
        acc0 = dut.acc / 16384.0;
        @(posedge ckdiv); #2;
        @(posedge ckdiv); #2;
        acc1 = dut.acc / 16384.0;
        if (dut.kp != {4'd0, dut.kp_trk} || dut.ki != {4'd0, dut.ki_trk} || !dut.tracking) fails++;
        if (absr(acc1 - acc0) > 2.0 * dut.ki_acq / 16384.0) fails++;
        slips = 0;
        wait_lock(10.0, t_lock);
        settle_time(0.0, 10.0, t_hop);
        if (t_lock < 0 || absr(ppm) > 40.0 || slips != 0) fails++;
        $sformat(msg, "acc %.4f -> %.4f kp %0d -> %0d slips=%0d ppm=%.2f", acc0, acc1,
                 dut.kp_acq, dut.kp, slips, ppm);
      end
      4: begin : c_fixed
        integer wrong_gain, tracked;
        wrong_gain = 0; tracked = 0;
        wait (bias_en);
        wreg(4'h1, 16'd1);
        if (`CH_FROM != 18) begin
          wreg(4'h0, 16'(`CH_FROM));
          f_target = chan_f(`CH_FROM);
        end
        fork
          forever begin
            @(posedge ckdiv); #2;
            if (dut.integrate && (dut.kp != {4'd0, dut.kp_fix} ||
                                  dut.ki != ({4'd0, dut.ki_fix} << dut.ki_shift)))
              wrong_gain++;
            if (dut.tracking) tracked++;
          end
        join_none
        wait_lock(100.0, t_lock);
        #(5.0e6);
        t0 = $realtime;
        wreg(4'h0, 16'd26);
        f_target = chan_f(26);
        wait_lock(120.0, t_lock);
        settle_time(t0, 10.0, t_hop);
        if (t_lock < 0 || absr(ppm) > 40.0 || t_hop > 100.0 || wrong_gain != 0 || tracked != 0)
          fails++;
        $sformat(msg, "hop_us=%.2f ppm=%.2f wrong_gain=%0d tracking_cycles=%0d", t_hop, ppm,
                 wrong_gain, tracked);
      end
      5: begin : c_lol
        integer n_reloop, n_search, c0, c1;
        wait_lock(30.0, t_lock);
        #(5.0e6);
        srch0 = searches;
        n_reloop = 0;
        fork
          forever begin @(posedge ckref); if (dut.st_state == 4'd9) begin n_reloop++; wait (dut.st_state != 4'd9); end end
        join_none
        u_plant.df_hz = 5.0e6;                 // step: slips, loss of lock
        @(negedge lock);
        wait_lock(40.0, t_lock);
        settle_time($realtime, 5.0, t_hop);
        if (t_lock < 0 || n_reloop == 0 || searches != srch0 || absr(ppm) > 40.0) begin
          fails++;
          $sformat(msg, "step: relock_us=%.2f reloops=%0d searches=%0d ppm=%.1f;", t_lock, n_reloop, searches - srch0, ppm);
        end else
          $sformat(msg, "step: relock_us=%.2f without a search;", t_lock);
        // drift of +1 MHz a microsecond up to +16 MHz more
        c0 = c;
        srch0 = searches;
        repeat (16) begin
          #(1.0e6);
          u_plant.df_hz = u_plant.df_hz + 1.0e6;
        end
        wait_lock(40.0, t_lock);
        settle_time($realtime, 5.0, t_hop);
        c1 = c;
        if (t_lock < 0 || searches == srch0 || c1 == c0 || absr(ppm) > 40.0) fails++;
        $sformat(msg, "%s drift: band %0d -> %0d by %0d full search(es), relocked, ppm=%.2f",
                 msg, c0, c1, searches - srch0, ppm);
      end
      6: begin : c_mid
        wait_lock(30.0, t_lock);
        #(2.0e6);
        srch0 = searches;
        wreg(4'h0, 16'd11);
        #(2.0e6);
        wreg(4'h0, 16'd26);
        t0 = $realtime;
        f_target = chan_f(26);
        wait_lock(40.0, t_lock);
        settle_time(t0, 10.0, t_hop);
        rreg(4'h0, v);
        if (t_lock < 0 || absr(ppm) > 40.0 || v != 16'd26 || dut.frac_div != 16'd52429) fails++;
        $sformat(msg, "locked at 26 %.2f us after the second write, ppm=%.2f, searches=%0d, band=%0d",
                 t_lock, ppm, searches - srch0, c);
      end
      7: begin : c_range
        integer refused, changed;
        refused = 0; changed = 0;
        wait_lock(30.0, t_lock);
        #(2.0e6);
        srch0 = searches;
        for (int i = 0; i < 4; i++) begin
          wreg(4'h0, (i == 0) ? 16'd27 : (i == 1) ? 16'd10 : (i == 2) ? 16'd0 : 16'd31);
          rreg(4'h0, v);
          if (v != 16'd18) changed++;
          rreg(4'hB, v);
          if (v[6]) refused++;
          wreg(4'hB, 16'h0040);
          rreg(4'hB, v);
          if (v[6]) changed++;
        end
        #(5.0e6);
        if (changed != 0 || refused != 4 || searches != srch0 || !lock || absr(ppm) > 40.0 ||
            dut.frac_div != 16'd26214) fails++;
        $sformat(msg, "refused=%0d/4 changed=%0d searches=%0d lock=%0d ppm=%.2f", refused,
                 changed, searches - srch0, lock, ppm);
      end
      8: begin : c_lms
        wreg(4'h8, 16'd2048);                  // 1/32 code an update
        g_true = (1.0 / 2.44e9) / (LSB * 1e-12);
        wait_lock(30.0, t_lock);
        #(150.0e6);
        g1 = dut.u_lms.g / 65536.0;
        if (absr(g1 / g_true - 1.0) > 0.005 || !lock) fails++;
        $sformat(msg, "g %.2f -> %.2f against %.2f (%.3f %%), lock=%0d", 341.53, g1, g_true,
                 (g1 / g_true - 1.0) * 100.0, lock);
      end
      9: begin : c_ovr
        integer cnt_on, moved;
        logic [19:0] w0;
        cnt_on = 0; moved = 0;
        fork forever begin @(posedge ckref); if (cnt_en) cnt_on++; end join_none
        wait (bias_en);
        wreg(4'h9, {6'd19, 6'd29, 4'b0011});      // band and fine overrides
        wait_lock(30.0, t_lock);
        settle_time(0.0, 5.0, t_hop);
        if (t_lock < 0 || searches != 0 || cnt_on != 0 || c != 6'd29 || absr(ppm) > 40.0) fails++;
        $sformat(msg, "lock_us=%.2f searches=%0d cnt_en_cycles=%0d ppm=%.2f;", t_lock, searches,
                 cnt_on, ppm);
        wreg(4'h9, {6'd19, 6'd29, 4'b1011});      // open loop, through the register handshake
        repeat (8) @(posedge ckdiv);
        #2 w0 = dut.word;
        repeat (1000) begin
          @(posedge ckdiv); #2;
          if (dut.word != w0) moved++;
        end
        if (moved != 0 || dut.st_state != 4'd8) fails++;
        $sformat(msg, "%s open loop: word moved on %0d of 1000 cycles, state %0d", msg, moved,
                 dut.st_state);
      end
      10: begin : c_sat
        integer c0, c1, n_mhz;
        wait_lock(30.0, t_lock);
        #(5.0e6);
        c0 = c;
        srch0 = searches;
        // drift of +1 MHz a microsecond until the band search starts (at most 30 MHz), then held
        n_mhz = 0;
        while (searches == srch0 && n_mhz < 30) begin
          #(1.0e6);
          u_plant.df_hz = u_plant.df_hz + 1.0e6;
          n_mhz++;
        end
        wait_lock(40.0, t_lock);
        slips_locked = 0;                        // (the drift slipped while still tracking)
        settle_time($realtime, 5.0, t_hop);
        c1 = c;
        if (t_lock < 0 || searches != srch0 + 1 || c1 == c0 || absr(ppm) > 40.0 ||
            slips_locked != 0) fails++;
        $sformat(msg, "drift +%0d MHz: band %0d -> %0d by %0d full search(es), lock_us=%.2f",
                 n_mhz, c0, c1, searches - srch0, t_lock);
        $sformat(msg, "%s ppm=%.2f", msg, ppm);
      end
      11: begin : c_cal
        integer t_flag;
        logic [15:0] st;
        real g_max, t_seen;
        wreg(4'h8, 16'd8192);                  // 1/8 code an update
        t_flag = -1;
        g_max = 0.0;
        for (int i = 0; i < 2500 && t_flag < 0; i++) begin
          #(100.0e3);
          if (dut.u_lms.g / 65536.0 > g_max) g_max = dut.u_lms.g / 65536.0;
          rreg(4'hB, st);
          if (st[13]) begin t_flag = i; t_seen = $realtime * 1e-6; end
        end
        #(10.0e6);
        rreg(4'hB, st);
        if (t_flag < 0 || !st[13] || st[3:0] != 4'd10 || lock || g_max > 511.5) fails++;
        $sformat(msg, "cal_fail read at %.1f us, state %0d, lock=%0d, g_max %.2f codes (2g %.1f);",
                 t_seen, st[3:0], lock, g_max, 2.0 * g_max);
        // the gain by hand, the most that spans two periods: the flag clears, the loop locks
        wreg(4'hA, 16'd32704);                 // 511 codes
        wreg(4'h9, 16'h0004);
        wait_lock(20.0, t_lock);
        rreg(4'hB, st);
        if (t_lock < 0 || st[13] || st[3:0] != 4'd8) fails++;
        $sformat(msg, "%s override 511 codes: lock after %.2f us, state %0d", msg, t_lock, st[3:0]);
      end
      12: begin : c_cross
        integer bad_kp, bad_ovr, bad_gain, late;
        logic [15:0] kp0, ovr0, gain0;
        real t_w;
        bad_kp = 0; bad_ovr = 0; bad_gain = 0;
        wait_lock(30.0, t_lock);
        #(2.0e6);
        kp0 = dut.kp_trk; ovr0 = dut.ovr_div; gain0 = dut.dtc_gain;
        fork
          forever begin
            @(posedge ckdiv); #2;
            if (dut.kp_trk !== kp0 && dut.kp_trk !== 16'h5a5a && dut.kp_trk !== 16'd1638) bad_kp++;
            if (dut.ovr_div !== ovr0 && dut.ovr_div !== 16'h0004) bad_ovr++;
            if (dut.dtc_gain !== gain0 && dut.dtc_gain !== 16'd21933) bad_gain++;
          end
        join_none
        // KP_TRK: 0x5a5a, then 1638 on the next cycle (0.1 LSB)
        t_w = $realtime;
        @(negedge ckref); wr = 1'b1; addr = 4'h4; wdata = 16'h5a5a;
        @(negedge ckref); wdata = 16'd1638;
        @(negedge ckref); wr = 1'b0;
        wait (dut.kp_trk == 16'd1638);
        late = ($realtime - t_w) > 1.0e6;
        repeat (3) @(posedge ckdiv); #2;
        if (dut.kp != 20'd1638) fails++;
        // the DTC gain override with a new gain (342.7 codes)
        wreg(4'hA, 16'd21933);
        wreg(4'h9, 16'h0004);
        t_w = $realtime;
        wait (dut.ovr_div == 16'h0004 && dut.dtc_gain == 16'd21933);
        late = late + (($realtime - t_w) > 1.0e6);
        repeat (3) @(posedge ckdiv); #2;
        if (dut.u_lms.g != {16'd21933, 10'd0}) fails++;
        #(10.0e6);
        if (bad_kp + bad_ovr + bad_gain + late != 0 || !lock) fails++;
        $sformat(msg, "KP_TRK %0d -> %0d, OVR %h -> %h, DTC_GAIN %0d -> %0d:", kp0, dut.kp_trk,
                 ovr0, dut.ovr_div, gain0, dut.dtc_gain);
        $sformat(msg, "%s values not written %0d/%0d/%0d, late %0d, g %.2f codes, lock=%0d", msg,
                 bad_kp, bad_ovr, bad_gain, late, dut.u_lms.g / 65536.0, lock);
      end
      13: begin : c_corner
        integer n_fall, n_cal0;
        real t_first, g_end;
        wreg(4'h0, 16'(`CH));
        f_target = chan_f(`CH);
        g_true = (1.0 / f_target) / (LSB * 1e-12);
        wait_lock(100.0, t_first);
        n_fall = 0;
        fork forever begin @(negedge lock); n_fall++; end join_none
        #(1000.0e6);
        g_end = dut.u_lms.g / 65536.0;
        if (t_first < 0 || n_fall != 0 || n_cal != 0 || n_lol != 0 || !lock ||
            dut.st_state != 4'd8 || absr(g_end / g_true - 1.0) > 0.01 || absr(ppm) > 40.0) fails++;
        $sformat(msg, "ch %0d LSB %.3f ps: lock_us=%.2f, then 1 ms: lock fell %0d, cal_fail %0d, lol %0d, state %0d, g %.2f against %.2f (%.2f %%), trim %0d, ppm=%.2f",
                 `CH, LSB, t_first, n_fall, n_cal, n_lol, dut.st_state, g_end, g_true,
                 (g_end / g_true - 1.0) * 100.0, dut.trim_hi, ppm);
      end
      default: begin fails++; msg = "no such case"; end
    endcase
    if (CASE != 5 && CASE != 10 && CASE != 11 && (n_lol != 0 || n_cal != 0)) begin
      fails++;
      $sformat(msg, "%s lol_events=%0d cal_fail_events=%0d", msg, n_lol, n_cal);
    end
    if (bad_ratio != 0) fails++;
    if (fails == 0) $display("RESULT PASS %s", msg);
    else            $display("RESULT FAIL %s (cycles with N outside 23..26: %0d)", msg, bad_ratio);
    $finish;
  end
  // watchdog: every case ends well within 400 us of simulated time (case 13 within 1.2 ms); a
  // case waiting on an event that never comes (a broken design) fails here instead of hanging
  localparam real T_DOG_US = (CASE == 13) ? 1200.0 : 400.0;
  initial begin
    #(T_DOG_US * 1.0e6);
    $display("RESULT FAIL watchdog: case %0d still running at %.0f us (%s)", CASE, T_DOG_US, msg);
    $finish;
  end
  // a trace for debugging: -DTRACE
`ifdef TRACE
  always @(dut.st_state) $display("%.3f us: state %0d c %0d f %0d lock %0d", $realtime * 1e-6, dut.st_state, c, f, lock);
`endif
endmodule
