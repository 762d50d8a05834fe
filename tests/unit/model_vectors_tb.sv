`timescale 1ps/1fs
// Harnesses for the model's bit-true check (tests/unit/test_model_rtl.py): each top reads a vector
// file of tests/cases/model_vectors/ (+vec=PATH), drives one module of rtl/ edge by edge, and
// writes the module's registers after each edge to +out=PATH. The model (model/logic.py) reads
// the same vector file and must print the same lines.

// mash11: lines "rst_n frac"; one rising edge a line; out "y e y_ahead e_ahead"
module tbv_mash;
  logic clk = 0, rst_n = 0;
  logic [15:0] frac = 0;
  logic signed [2:0] y, y_ahead;
  logic signed [16:0] e, e_ahead;
  mash11 #(.W(16)) dut (.clk(clk), .rst_n(rst_n), .frac(frac), .y(y), .e(e), .y_ahead(y_ahead),
                        .e_ahead(e_ahead));
  integer fi, fo, r, a, b;
  string vec, out;
  initial begin
    void'($value$plusargs("vec=%s", vec));
    void'($value$plusargs("out=%s", out));
    fi = $fopen(vec, "r"); fo = $fopen(out, "w");
    while ($fscanf(fi, "%d %d\n", a, b) == 2) begin
      rst_n = a[0]; frac = b[15:0];
      #5 clk = 1; #5 clk = 0;
      $fdisplay(fo, "%0d %0d %0d %0d", y, e, y_ahead, e_ahead);
    end
    $fclose(fo); $finish;
  end
endmodule

// pi_filter: first line "preset P"; lines "rst_n s kp ki"; out "acc word f saturated"
module tbv_pi;
  logic clk = 0, rst_n = 0;
  logic signed [1:0] s = 0;
  logic [19:0] kp = 0, ki = 0, word, acc;
  logic [5:0] f;
  logic sat;
  integer fi, fo, a, b, c, d, preset_v;
  string vec, out, tag;
  logic [19:0] preset;
  pi_filter #(.IW(6), .FW(14)) dut (.clk(clk), .rst_n(rst_n), .s(s), .kp(kp), .ki(ki),
    .preset(preset), .word(word), .acc(acc), .f(f), .saturated(sat));
  initial begin
    void'($value$plusargs("vec=%s", vec));
    void'($value$plusargs("out=%s", out));
    fi = $fopen(vec, "r"); fo = $fopen(out, "w");
    void'($fscanf(fi, "%s %d\n", tag, preset_v));
    preset = preset_v[19:0];
    while ($fscanf(fi, "%d %d %d %d\n", a, b, c, d) == 4) begin
      rst_n = a[0]; s = b[1:0]; kp = c[19:0]; ki = d[19:0];
      #5 clk = 1; #5 clk = 0;
      $fdisplay(fo, "%0d %0d %0d %0d", acc, word, f, sat);
    end
    $fclose(fo); $finish;
  end
endmodule

// detector: lines "R t rst_n" (ckref falls at t ps, rises 1 ns later) or "D t rst_n early_q start"
// (ckdiv rises at t ps, falls 1 ns later); resets are applied at t, before the edge; out 1 ps
// after each edge "s slip dn_rel". The detector keeps its modelled settling (T_SETTLE).
module tbv_det;
  logic ckref = 1, ckdiv = 0, rst_ref_n = 1, rst_div_n = 1, early_q = 0, start = 0;
  logic signed [1:0] s;
  logic slip;
  logic signed [7:0] dn_rel;
  detector #(.CW(8)) dut (.ckref(ckref), .rst_ref_n(rst_ref_n), .ckdiv(ckdiv),
    .rst_div_n(rst_div_n), .early_q(early_q), .start(start), .s(s), .slip(slip), .dn_rel(dn_rel));

  // the reference count's settling, as the model's copy has it: a ckdiv edge within 500 ps of
  // the count's change reads the old count
  logic [7:0] count_now = '0, count_old = '0;
  real        t_count = -1.0e9;
  always @(dut.g_ref) begin
    count_old = count_now;
    count_now = dut.g_ref;
    t_count   = $realtime;
  end
  always @(posedge ckdiv) if (dut.rst_div_n && $realtime - t_count < 500.0) begin
    #1 dut.g_s1 = count_old;
  end

  integer fi, fo, a, b, c, t;
  string vec, out, kind;
  initial begin
    void'($value$plusargs("vec=%s", vec));
    void'($value$plusargs("out=%s", out));
    fi = $fopen(vec, "r"); fo = $fopen(out, "w");
    #1 rst_ref_n = 0; rst_div_n = 0;             // an edge, so both domains start in reset
    while ($fscanf(fi, "%s %d", kind, t) == 2) begin
      #(t - $realtime);
      if (kind == "R") begin
        void'($fscanf(fi, "%d\n", a));
        rst_ref_n = a[0];
        ckref = 0; ckref <= #1000 1'b1;
      end else begin
        void'($fscanf(fi, "%d %d %d\n", a, b, c));
        rst_div_n = a[0]; early_q = b[0]; start = c[0];
        ckdiv = 1; ckdiv <= #1000 1'b0;
      end
      #1 $fdisplay(fo, "%0d %0d %0d", s, slip, dn_rel);
    end
    $fclose(fo); $finish;
  end
endmodule

// phase_align: lines "rst_n early_q y_next g_codes w_codes pre_periods pre_trim"; out "step trim_lo
// trim_hi acq integrate ki_shift settled start slew" (the trims and slew with the line's inputs,
// after the edge)
module tbv_align;
  logic clk = 0, rst_n = 0, early_q = 0;
  logic signed [2:0] y_next = 0, step;
  logic [9:0] g_codes = 0, w_codes = 0, pre_trim = 0, trim_lo, trim_hi;
  logic [2:0] pre_periods = 0, ki_shift;
  logic acq, integ, settled, start, slew;
  phase_align dut (.clk(clk), .rst_n(rst_n), .early_q(early_q), .y_next(y_next),
    .g_codes(g_codes), .w_codes(w_codes), .pre_periods(pre_periods), .pre_trim(pre_trim),
    .step(step), .trim_lo(trim_lo), .trim_hi(trim_hi), .acq(acq), .integrate(integ),
    .ki_shift(ki_shift), .settled(settled), .slew(slew), .start(start));
  integer fi, fo, a, b, q, g, w, pp, pt;
  string vec, out;
  initial begin
    void'($value$plusargs("vec=%s", vec));
    void'($value$plusargs("out=%s", out));
    fi = $fopen(vec, "r"); fo = $fopen(out, "w");
    while ($fscanf(fi, "%d %d %d %d %d %d %d\n", a, b, q, g, w, pp, pt) == 7) begin
      rst_n = a[0]; early_q = b[0]; y_next = q[2:0]; g_codes = g[9:0]; w_codes = w[9:0];
      pre_periods = pp[2:0]; pre_trim = pt[9:0];
      #5 clk = 1; #5 clk = 0;
      $fdisplay(fo, "%0d %0d %0d %0d %0d %0d %0d %0d %0d", step, trim_lo, trim_hi, acq, integ,
                ki_shift, settled, start, slew);
    end
    $fclose(fo); $finish;
  end
endmodule

// dtc_code: lines "E rst_n e offset g trim_lo trim_hi" (a rising edge) or "F rst_n sel" (a falling
// edge); out "d"
module tbv_dtc;
  logic clk = 0, rst_n = 1, sel = 0;
  logic signed [16:0] e = 0;
  logic signed [17:0] offset = 0;
  logic [17:0] g = 0;
  logic [9:0] trim_lo = 0, trim_hi = 0, d;
  dtc_code #(.EF(16), .GF(8)) dut (.clk(clk), .rst_n(rst_n), .e(e), .offset(offset), .g(g),
    .trim_lo(trim_lo), .trim_hi(trim_hi), .early_q(sel), .d(d), .clamped());
  integer fi, fo, a, b, c, q, l, h;
  string vec, out, kind;
  initial begin
    void'($value$plusargs("vec=%s", vec));
    void'($value$plusargs("out=%s", out));
    fi = $fopen(vec, "r"); fo = $fopen(out, "w");
    #1 rst_n = 0;                                // an edge: the registers start in reset
    while ($fscanf(fi, "%s", kind) == 1) begin
      if (kind == "E") begin
        void'($fscanf(fi, "%d %d %d %d %d %d\n", a, b, c, q, l, h));
        rst_n = a[0]; e = b[16:0]; offset = c[17:0]; g = q[17:0]; trim_lo = l[9:0];
        trim_hi = h[9:0];
        #5 clk = 1;
      end else begin
        void'($fscanf(fi, "%d %d\n", a, b));
        rst_n = a[0]; sel = b[0];
        #5 clk = 0;
      end
      #5 $fdisplay(fo, "%0d", d);
    end
    $fclose(fo); $finish;
  end
endmodule

// gear: lines "rst_n fixed locked ki_shift kp_acq ki_acq kp_trk ki_trk kp_fix ki_fix"; out "kp ki
// tracking" (ki with the line's ki_shift, after the edge)
module tbv_gear;
  logic clk = 0, rst_n = 0, fixed = 0, locked = 0, tracking;
  logic [2:0] ki_shift = 0;
  logic [15:0] kp_acq = 0, ki_acq = 0, kp_trk = 0, ki_trk = 0, kp_fix = 0, ki_fix = 0;
  logic [19:0] kp, ki;
  gear dut (.clk(clk), .rst_n(rst_n), .fixed(fixed), .locked(locked), .ki_shift(ki_shift),
    .kp_acq(kp_acq), .ki_acq(ki_acq), .kp_trk(kp_trk), .ki_trk(ki_trk), .kp_fix(kp_fix),
    .ki_fix(ki_fix), .kp(kp), .ki(ki), .tracking(tracking));
  integer fi, fo, a, b, c, q, v0, v1, v2, v3, v4, v5;
  string vec, out;
  initial begin
    void'($value$plusargs("vec=%s", vec));
    void'($value$plusargs("out=%s", out));
    fi = $fopen(vec, "r"); fo = $fopen(out, "w");
    while ($fscanf(fi, "%d %d %d %d %d %d %d %d %d %d\n", a, b, c, q, v0, v1, v2, v3, v4, v5)
           == 10) begin
      rst_n = a[0]; fixed = b[0]; locked = c[0]; ki_shift = q[2:0];
      kp_acq = v0[15:0]; ki_acq = v1[15:0]; kp_trk = v2[15:0]; ki_trk = v3[15:0];
      kp_fix = v4[15:0]; ki_fix = v5[15:0];
      #5 clk = 1; #5 clk = 0;
      $fdisplay(fo, "%0d %0d %0d", kp, ki, tracking);
    end
    $fclose(fo); $finish;
  end
endmodule

// lms_dtc: lines "rst_n run s e mu load g_load hop frac_old frac_new fast"; out "g_out busy dir
// cal_fail"
module tbv_lms;
  logic clk = 0, rst_n = 0, run = 0, load = 0, hop = 0, busy, fast = 0, cal_fail;
  logic signed [1:0] s = 0, dir;
  logic signed [16:0] e = 0;
  logic [15:0] mu = 0, g_load = 0, frac_old = 0, frac_new = 0;
  logic [17:0] g_out;
  lms_dtc dut (.clk(clk), .rst_n(rst_n), .run(run), .s(s), .e(e), .mu(mu), .load(load),
    .g_load(g_load), .hop(hop), .frac_old(frac_old), .frac_new(frac_new), .clamped(1'b0),
    .g_out(g_out), .busy(busy), .cal_fail(cal_fail), .fast(fast), .dir(dir));
  integer fi, fo, a, b, c, q, m, l, gl, h, fo_, fn, fa;
  string vec, out;
  initial begin
    void'($value$plusargs("vec=%s", vec));
    void'($value$plusargs("out=%s", out));
    fi = $fopen(vec, "r"); fo = $fopen(out, "w");
    while ($fscanf(fi, "%d %d %d %d %d %d %d %d %d %d %d\n", a, b, c, q, m, l, gl, h, fo_, fn,
                   fa) == 11) begin
      rst_n = a[0]; run = b[0]; s = c[1:0]; e = q[16:0]; mu = m[15:0]; load = l[0];
      g_load = gl[15:0]; hop = h[0]; frac_old = fo_[15:0]; frac_new = fn[15:0]; fast = fa[0];
      #5 clk = 1; #5 clk = 0;
      $fdisplay(fo, "%0d %0d %0d %0d", g_out, busy, dir, cal_fail);
    end
    $fclose(fo); $finish;
  end
endmodule

// belfry_cosim, the whole co-simulated top: first line "P band fine frac kp ki dtc_gain
// dtc_offset"; then one line a change of din: "t din" (t in ps; din decimal, bits rst_n early
// ckdiv ckref); out 1 ps after each change "dout" (decimal)
module tbv_cosim;
  logic [3:0] din = 4'b1000;                   // rst_n falls at 1 ps: every register reset
  logic [26:0] dout;
  belfry_cosim #(.BAND(`BAND), .FINE(`FINE), .FRAC(`FRAC), .KP(`KP), .KI(`KI),
                 .DTC_GAIN(`DTC_GAIN), .DTC_OFFSET(`DTC_OFFSET)) dut (.din(din), .dout(dout));
  integer fi, fo, a, t;
  string vec, out, head;
  initial begin
    void'($value$plusargs("vec=%s", vec));
    void'($value$plusargs("out=%s", out));
    fi = $fopen(vec, "r"); fo = $fopen(out, "w");
    void'($fgets(head, fi));                     // the P line: the parameters, given with -D
    #1 din = 4'b0000;
    while ($fscanf(fi, "%d %d\n", t, a) == 2) begin
      #(t - $realtime) din = a[3:0];
      #1 $fdisplay(fo, "%0d", dout);
    end
    $fclose(fo); $finish;
  end
endmodule

// band_search: lines "rst_n start frac k"; out "c cnt_en fine_preset done"
module tbv_search;
  logic clk = 0, rst_n = 1, start = 0, cnt_en, done;
  logic [15:0] frac = 0;
  logic [7:0] k = 0;
  logic [5:0] c;
  logic [19:0] fine_preset;
  band_search #(.H_KHZ(5000), .S_KHZ(9200), .KF(112)) dut (.clk(clk), .rst_n(rst_n),
    .start(start), .frac(frac), .k(k), .c(c), .cnt_en(cnt_en), .fine_preset(fine_preset),
    .done(done));
  integer fi, fo, a, b, q, m;
  string vec, out;
  initial begin
    void'($value$plusargs("vec=%s", vec));
    void'($value$plusargs("out=%s", out));
    fi = $fopen(vec, "r"); fo = $fopen(out, "w");
    #1 rst_n = 1'b0;                          // an edge: the registers start in reset
    #4;
    while ($fscanf(fi, "%d %d %d %d\n", a, b, q, m) == 4) begin
      rst_n = a[0]; start = b[0]; frac = q[15:0]; k = m[7:0];
      #5 clk = 1; #5 clk = 0;
      $fdisplay(fo, "%0d %0d %0d %0d", c, cnt_en, fine_preset, done);
    end
    $fclose(fo); $finish;
  end
endmodule

// seq with short waits: lines "rst_n chan ovr_band open_loop search_done locked_s lol_s lol_sat_s
// hop_ack_s cal_fail_s"; out "state bias_en dco_en loop_run search_start hop_req frac_hop lock"
module tbv_seq;
  logic clk = 0, rst_n = 1, ovr_band = 0, open_loop = 0, search_done = 0, locked_s = 0;
  logic lol_s = 0, lol_sat_s = 0, hop_ack_s = 0, cal_fail_s = 0;
  logic [4:0] chan = 5'd18;
  logic bias_en, dco_en, loop_run, search_start, hop_req, lock;
  logic [15:0] frac_hop;
  logic [3:0] state;
  seq #(.T_BIAS(3), .T_DCO(2), .T_SHIFT(5), .ACQ_MAX(40)) dut (.clk(clk), .rst_n(rst_n),
    .chan(chan), .ovr_band(ovr_band), .open_loop(open_loop), .search_done(search_done),
    .locked_s(locked_s), .lol_s(lol_s), .lol_sat_s(lol_sat_s), .hop_ack_s(hop_ack_s),
    .cal_fail_s(cal_fail_s), .bias_en(bias_en), .dco_en(dco_en), .loop_run(loop_run), .search_start(search_start),
    .hop_req(hop_req), .frac_hop(frac_hop), .lock(lock), .state_o(state));
  integer fi, fo, v[0:9];
  string vec, out;
  initial begin
    void'($value$plusargs("vec=%s", vec));
    void'($value$plusargs("out=%s", out));
    fi = $fopen(vec, "r"); fo = $fopen(out, "w");
    #1 rst_n = 1'b0;                          // an edge: the registers start in reset
    #4;
    while ($fscanf(fi, "%d %d %d %d %d %d %d %d %d %d\n", v[0], v[1], v[2], v[3], v[4], v[5],
                   v[6], v[7], v[8], v[9]) == 10) begin
      rst_n = v[0][0]; chan = v[1][4:0]; ovr_band = v[2][0]; open_loop = v[3][0];
      search_done = v[4][0]; locked_s = v[5][0]; lol_s = v[6][0]; lol_sat_s = v[7][0];
      hop_ack_s = v[8][0]; cal_fail_s = v[9][0];
      #5 clk = 1; #5 clk = 0;
      $fdisplay(fo, "%0d %0d %0d %0d %0d %0d %0d %0d", state, bias_en, dco_en, loop_run,
                search_start, hop_req, frac_hop, lock);
    end
    $fclose(fo); $finish;
  end
endmodule

// regs: lines "rst_n wr addr wdata cfg_ack_s st_state st_locked st_tracking st_band st_fine
// st_cal_fail"; out "rdata chan fixed_mode ovr lol_run cfg_req cfg_index cfg_data"
module tbv_regs;
  logic clk = 0, rst_n = 1, wr = 0, cfg_ack_s = 0, st_locked = 0, st_tracking = 0;
  logic st_cal_fail = 0, fixed_mode, cfg_req;
  logic [3:0] addr = 0, st_state = 0, cfg_index;
  logic [15:0] wdata = 0, rdata, cfg_data;
  logic [5:0] st_band = 0, st_fine = 0;
  logic [4:0] chan;
  logic [7:0] lol_run;
  logic ovr_band, ovr_fine, ovr_dtc, open_loop;
  logic [5:0] band_ovr, fine_ovr;
  regs dut (.clk(clk), .rst_n(rst_n), .wr(wr), .addr(addr), .wdata(wdata), .rdata(rdata),
    .chan(chan), .fixed_mode(fixed_mode), .kp_acq(), .ki_acq(), .kp_trk(), .ki_trk(),
    .kp_fix(), .ki_fix(), .mu(), .ovr_band(ovr_band), .ovr_fine(ovr_fine), .ovr_dtc(ovr_dtc),
    .open_loop(open_loop), .band_ovr(band_ovr), .fine_ovr(fine_ovr), .dtc_gain(),
    .lol_run(lol_run), .cfg_req(cfg_req), .cfg_index(cfg_index), .cfg_data(cfg_data),
    .cfg_ack_s(cfg_ack_s), .st_state(st_state), .st_locked(st_locked),
    .st_tracking(st_tracking), .st_band(st_band), .st_fine(st_fine), .st_cal_fail(st_cal_fail));
  integer fi, fo, v[0:10];
  string vec, out;
  initial begin
    void'($value$plusargs("vec=%s", vec));
    void'($value$plusargs("out=%s", out));
    fi = $fopen(vec, "r"); fo = $fopen(out, "w");
    #1 rst_n = 1'b0;                          // an edge: the registers start in reset
    #4;
    while ($fscanf(fi, "%d %d %d %d %d %d %d %d %d %d %d\n", v[0], v[1], v[2], v[3], v[4], v[5],
                   v[6], v[7], v[8], v[9], v[10]) == 11) begin
      rst_n = v[0][0]; wr = v[1][0]; addr = v[2][3:0]; wdata = v[3][15:0]; cfg_ack_s = v[4][0];
      st_state = v[5][3:0]; st_locked = v[6][0]; st_tracking = v[7][0]; st_band = v[8][5:0];
      st_fine = v[9][5:0]; st_cal_fail = v[10][0];
      #5 clk = 1; #5 clk = 0;
      $fdisplay(fo, "%0d %0d %0d %0d %0d %0d %0d %0d", rdata, chan, fixed_mode,
                {fine_ovr, band_ovr, open_loop, ovr_dtc, ovr_fine, ovr_band}, lol_run, cfg_req,
                cfg_index, cfg_data);
    end
    $fclose(fo); $finish;
  end
endmodule
