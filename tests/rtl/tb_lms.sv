`timescale 1ps/1fs
// lms_dtc: the hop's preset (DR-10) and the update's sign.
//   A  for every pair of channels 11..26 and three gains, g -> floor(g N_old / N_new) exactly
//      (u10.16), N = 24 2^16 + frac, against the bench's own arithmetic
//   B  sign: with s = sign(e) (the reference edge came late: g too large) g falls by mu a cycle,
//      with s = -sign(e) it rises; e = 0 or run = 0 leaves it
//   C  calibration failure (RV-25): g driven up stops at the cap (511.5 codes) and cal_fail
//      rises within two windows of 256 cycles, then g holds; a load clears it; 32 clamped
//      cycles in each window are tolerated, 33 set cal_fail; g driven to 0 sets it
//   D  the gear and 'dir': with fast high a step of mu = 1/256 code becomes 1/16 (MU_FAST) and
//      one of 1/8 code stays 1/8; dir is the update asked for (-1 with s = sign(e), +1 against
//      it, 0 for e = 0 or run low), also at the cap until cal_fail, and 0 after it
module tb_lms;
  logic clk = 1'b0, rst_n, run = 1'b0, load = 1'b0, hop = 1'b0;
  logic signed [1:0]  s = 2'sd1;
  logic signed [16:0] e = '0;
  logic [15:0] mu = 16'd256, g_load = 16'd21858, frac_old, frac_new;
  logic [17:0] g_out;
  integer      n_fail;
  logic        busy, clamped = 1'b0, cal_fail, fast = 1'b0;
  logic signed [1:0] dir;

  lms_dtc dut (
    .clk(clk), .rst_n(rst_n), .run(run), .s(s), .e(e), .mu(mu), .load(load), .g_load(g_load),
    .hop(hop), .frac_old(frac_old), .frac_new(frac_new), .clamped(clamped), .g_out(g_out),
    .busy(busy), .cal_fail(cal_fail), .fast(fast), .dir(dir)
  );
  always #5000 clk = ~clk;
  initial begin                       // watchdog: the whole case takes about 400 us
    #(2.0e9);
    $display("RESULT FAIL watchdog: still running at 2 ms");
    $finish;
  end

  function automatic logic [15:0] chan_frac(input integer ch);
    integer v;
    v = $rtoi(0.05 * (ch - 10) * 65536.0 + 0.5);
    return v[15:0];
  endfunction

  integer fails = 0, pairs = 0, a, b, j, cyc, worst_cyc = 0;
  logic [25:0] g0, want;
  logic [63:0] num;
  initial begin
    rst_n = 1'b0;
    #20000 rst_n = 1'b1;
    for (j = 0; j < 3; j++) begin
      for (a = 11; a <= 26; a++) begin
        for (b = 11; b <= 26; b++) begin
          @(negedge clk);
          g_load = (j == 0) ? 16'd21858 : (j == 1) ? 16'd19000 : 16'd24999;
          load = 1'b1;
          @(negedge clk); load = 1'b0;
          dut.g = dut.g + 26'(a * 1234 + b);        // fraction bits set too
          g0 = dut.g;
          frac_old = chan_frac(a); frac_new = chan_frac(b);
          hop = 1'b1; @(negedge clk); hop = 1'b0;
          cyc = 1;
          while (busy) begin @(negedge clk); cyc++; end
          num  = 64'(g0) * (64'(24 * 65536) + 64'(frac_old));
          want = 26'(num / (64'(24 * 65536) + 64'(frac_new)));
          if (dut.g != want) begin
            fails++;
            if (fails < 5) $display("g %0d x (%0d -> %0d): %0d, want %0d", g0, a, b, dut.g, want);
          end
          if (cyc > worst_cyc) worst_cyc = cyc;
          pairs++;
        end
      end
    end
    // B: the update's sign
    @(negedge clk); g_load = 16'd21858; load = 1'b1; @(negedge clk); load = 1'b0;
    g0 = dut.g;
    run = 1'b1; e = 17'sd1000; s = 2'sd1;  repeat (10) @(negedge clk);
    if (dut.g != g0 - 26'd2560 + 26'd256) begin fails++; $display("s = sign(e): g %0d from %0d", dut.g, g0); end
    g0 = dut.g;
    e = -17'sd1000; s = 2'sd1;             repeat (10) @(negedge clk);
    if (dut.g <= g0) begin fails++; $display("s = -sign(e): g %0d from %0d", dut.g, g0); end
    g0 = dut.g;
    e = '0;                                 repeat (10) @(negedge clk);
    run = 1'b0; e = 17'sd1000;              repeat (10) @(negedge clk);
    if (dut.g != g0 + 26'd256) begin fails++; $display("e = 0 or run = 0: g %0d from %0d", dut.g, g0); end
    // D: the gear and dir
    @(negedge clk); g_load = 16'd21858; load = 1'b1; @(negedge clk); load = 1'b0;
    g0 = dut.g;
    run = 1'b1; fast = 1'b1; mu = 16'd256; e = 17'sd1000; s = 2'sd1;
    @(negedge clk);                        // e_d takes e
    g0 = dut.g;
    if (dir != -2'sd1) begin fails++; $display("dir %0d with s = sign(e)", dir); end
    repeat (4) @(negedge clk);
    if (dut.g != g0 - 26'd4 * 26'd4096) begin fails++; $display("fast 1/256: g %0d from %0d", dut.g, g0); end
    mu = 16'd8192; s = -2'sd1; g0 = dut.g;
    #1;
    if (dir != 2'sd1) begin fails++; $display("dir %0d with s = -sign(e)", dir); end
    repeat (4) @(negedge clk);
    if (dut.g != g0 + 26'd4 * 26'd8192) begin fails++; $display("fast 1/8: g %0d from %0d", dut.g, g0); end
    fast = 1'b0; mu = 16'd256; g0 = dut.g;
    repeat (4) @(negedge clk);
    if (dut.g != g0 + 26'd4 * 26'd256) begin fails++; $display("slow 1/256: g %0d from %0d", dut.g, g0); end
    e = '0; @(negedge clk); @(negedge clk); #1;
    if (dir != 2'sd0) begin fails++; $display("dir %0d with e = 0", dir); end
    e = 17'sd1000; run = 1'b0; @(negedge clk); #1;
    if (dir != 2'sd0) begin fails++; $display("dir %0d with run low", dir); end
    run = 1'b0; mu = 16'd256;
    // C: calibration failure
    if (cal_fail) begin fails++; $display("cal_fail after B"); end
    @(negedge clk); g_load = 16'd32000; load = 1'b1; @(negedge clk); load = 1'b0;   // 500 codes
    mu = 16'd8192; run = 1'b1; e = -17'sd1000; s = 2'sd1;
    n_fail = -1;
    for (int i = 0; i < 1024 && n_fail < 0; i++) begin
      @(negedge clk);
      if (cal_fail) n_fail = i;
      if (dut.g > 26'(1023) << 15) begin fails++; $display("g %0d past the cap", dut.g); end
    end
    if (n_fail < 0 || n_fail > 512) begin fails++; $display("g at the cap: cal_fail at %0d", n_fail); end
    if (dir != 2'sd0) begin fails++; $display("dir %0d after cal_fail", dir); end
    g0 = dut.g;
    e = 17'sd1000;                          repeat (10) @(negedge clk);
    if (dut.g != g0) begin fails++; $display("g moved after cal_fail"); end
    @(negedge clk); g_load = 16'd21858; load = 1'b1; @(negedge clk); load = 1'b0;
    if (cal_fail) begin fails++; $display("a load leaves cal_fail"); end
    // clamps: 32 a window for 4 windows, then 33
    e = 17'sd1000; s = 2'sd1;
    for (int i = 0; i < 1024; i++) begin
      s = (i % 2) ? 2'sd1 : -2'sd1;
      clamped = (dut.n_win < 8'd32);
      @(negedge clk);
    end
    clamped = 1'b0;
    if (cal_fail) begin fails++; $display("32 clamped cycles a window set cal_fail"); end
    for (int i = 0; i < 512; i++) begin
      s = (i % 2) ? 2'sd1 : -2'sd1;
      clamped = (dut.n_win < 8'd33);
      @(negedge clk);
    end
    clamped = 1'b0;
    if (!cal_fail) begin fails++; $display("33 clamped cycles a window leave cal_fail low"); end
    // g at 0
    @(negedge clk); g_load = 16'd64; load = 1'b1; @(negedge clk); load = 1'b0;      // 1 code
    s = 2'sd1; e = 17'sd1000;
    repeat (600) @(negedge clk);
    if (!cal_fail || dut.g != '0) begin fails++; $display("g at 0: cal_fail %b g %0d", cal_fail, dut.g); end
    run = 1'b0;
    if (fails == 0)
      $display("RESULT PASS hop presets exact over %0d channel pairs, %0d cycles; sign right; cal_fail at the cap after %0d cycles",
               pairs, worst_cyc, n_fail);
    else            $display("RESULT FAIL %0d wrong", fails);
    $finish;
  end
endmodule
