`timescale 1ps/1fs
// slips (DR-07, RV-07): ckdiv placed at ref_d as in a locked loop: ref delayed by the DTC's own
// delay T_DTC0 (100 ps, as in plant.sv) and its code pattern, (e + 1) periods of I (0 to 0.83 ns),
// so 0.1 to 0.93 ns after ref's rising edge, with e the residue of a MASH 1-1 at channel 11 (frac 0.05, 2.405 GHz) and at
// channel 26 (frac 0.80, 2.480 GHz): 1e5 cycles each give no slip. Then ckdiv steps 10 ns
// later (one reference period) and exactly one slip is counted, with s = -1 after it.
// The MASH here is the bench's own integer model; early is a fixed-seed pseudo-random bit
// (a locked sampler reads either side).
module tb_slips;
  localparam int  NCYC   = 100000;
  localparam real T_DTC0 = 100.0;     // ps, the DTC's delay at code 0
  logic ckref = 1'b0, ckdiv = 1'b0, rst_n = 1'b0, early_q = 1'b0, start = 1'b0;
  logic signed [1:0] s;
  logic slip;
  logic signed [7:0] dn_rel;

  detector #(.CW(8)) dut (.ckref(ckref), .rst_ref_n(rst_n), .ckdiv(ckdiv), .rst_div_n(rst_n),
                          .early_q(early_q), .start(start), .s(s), .slip(slip), .dn_rel(dn_rel));

  // The reference count's settling (RV-07): the count reaches the synchroniser T_SETTLE after
  // ckref's edge, a pessimistic clock-to-q, so a ckdiv edge inside that window must read the
  // old count. We put the first synchroniser flop back to it 1 ps after such an edge.
  localparam real T_SETTLE = 500.0;
  logic [7:0] count_now = '0, count_old = '0;
  real        t_count = -1.0e9;
  always @(dut.g_ref) begin
    count_old = count_now;
    count_now = dut.g_ref;
    t_count   = $realtime;
  end
  always @(posedge ckdiv) if (dut.rst_div_n && $realtime - t_count < T_SETTLE) begin
    #1 dut.g_s1 = count_old;
  end

  // reference: rising at k 10 ns
  initial forever begin
    ckref = 1'b1; #5000;
    ckref = 1'b0; #5000;
  end

  integer unsigned a1, a2, c2q, fq;
  real    t_i, shift = 0.0, e, dmin, dmax;
  integer slips, k, ch, fails = 0, s_bad;
  logic [15:0] lfsr = 16'hACE1;

  always @(posedge ckdiv) begin
    if (slip) slips++;
    lfsr    <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    early_q <= lfsr[0];
  end

  // one reference cycle: MASH step, then ckdiv's rising edge (e + 1) T_I after ref's edge
  task automatic cycle(input integer kk);
    integer c1, c2;
    real    td;
    a1 = a1 + fq;     c1 = a1 >> 16; a1 = a1 & 16'hFFFF;
    a2 = a2 + a1;     c2 = a2 >> 16;
    e  = (real'(c2) - real'(a1) / 65536.0);       // sum (y - frac) = c2 - a1 (= a2(z^-1) - a2)
    a2 = a2 & 16'hFFFF;
    td = T_DTC0 + (e + 1.0) * t_i;
    if (td < dmin) dmin = td;
    if (td > dmax) dmax = td;
    #(kk * 10000.0 + td + shift - $realtime) ckdiv = 1'b1;
    #5000 ckdiv = 1'b0;
  endtask

  real frs [0:1] = '{0.05, 0.80};
  integer chn [0:1] = '{11, 26};
  integer base;

  initial begin
    base = 2;
    for (ch = 0; ch < 2; ch++) begin
      rst_n = 1'b0; a1 = 0; a2 = 0; slips = 0; dmin = 1e9; dmax = -1e9;
      fq  = $rtoi(frs[ch] * 65536.0 + 0.5);
      t_i = 1.0e12 / ((24.0 + fq / 65536.0) * 100.0e6);
      #(base * 10000.0 - 2000.0 - $realtime) rst_n = 1'b1;
      for (k = base; k < base + 10; k++) cycle(k);
      start = 1'b1;                               // mid-cycle, taken at the next rising edge
      cycle(base + 10);
      start = 1'b0;
      for (k = base + 11; k < base + NCYC; k++) cycle(k);
      $display("channel %0d: ckdiv - ref's rising edge %.3f .. %.3f ns over %0d cycles: %0d slips",
               chn[ch], dmin * 1e-3, dmax * 1e-3, NCYC, slips);
      if (slips != 0) fails++;
      base = base + NCYC;
    end
    // forced 10 ns step on channel 26
    slips = 0; s_bad = 0;
    shift = 10000.0;
    for (k = base; k < base + 1000; k++) begin
      cycle(k);
      if (k > base + 10 && s != -2'sd1) s_bad++;
    end
    $display("10 ns step: %0d slip(s), dn = %0d, s = -1 on all but %0d cycles", slips, dn_rel, s_bad);
    if (slips != 1 || s_bad != 0) fails++;
    if (fails == 0) $display("RESULT PASS slips_1e5=0 step_slips=1");
    else            $display("RESULT FAIL %0d checks", fails);
    $finish;
  end
endmodule
