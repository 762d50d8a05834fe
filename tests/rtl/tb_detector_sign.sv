`timescale 1ps/1fs
// detector sign (DR-02): the sampler and the cycle counts give the same s.
//   A: ckdiv leads ref_d by 100 ps -> early = 1 -> s = +1 (and lagging -> -1).
//   B: ckdiv runs ahead (period 9.8 ns against 10 ns) -> n_div - n_ref grows -> s = +1, also
//      on the cycles where the sampler, past half a period, reads early = 0 (and behind -> -1).
//   C: hysteresis (second review, case 3): after the counts set s = +1 and return to their
//      starting difference, s stays +1 while early = 0, hands back once early = 1.
// ref_d = ckref here (no DTC); the sampler is ideal: early = ckdiv's level at ref_d's edge,
// captured on ckdiv's falling edge as in belfry_cosim.
module tb_detector_sign;
  logic ckref = 1'b0, ckdiv = 1'b0, rst_n = 1'b0, early = 1'b0, early_q, start = 1'b0;
  logic force_on = 1'b0, force_val = 1'b0;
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

  always #5000 ckref = ~ckref;                             // rising at 5, 15, 25 ... ns
  always @(posedge ckref) early = force_on ? force_val : ckdiv;
  always @(negedge ckdiv) early_q <= early;

  real period = 10000.0, t_div = 5000.0 - 100.0;           // ckdiv leads by 100 ps
  initial forever begin
    #(t_div - $realtime) ckdiv = 1'b1;
    #(period / 2)        ckdiv = 1'b0;
    t_div = t_div + period;
  end

  integer fails = 0, n, wrong_early;
  task automatic run_check(input integer cycles, input logic signed [1:0] want,
                           input bit only_when_counted, output integer bad, output integer we);
    bad = 0; we = 0;
    repeat (cycles) begin
      @(posedge ckdiv); #1;
      if (!only_when_counted || dn_rel != 0) begin
        if (s != want) bad++;
        if ((early_q ? 1 : -1) != want) we++;
      end
    end
  endtask

  integer bad, we, cnt;
  initial begin
    #20000 rst_n = 1'b1;
    repeat (10) @(posedge ckdiv);
    #1 start = 1'b1; @(posedge ckdiv); #1 start = 1'b0;
    // A: lead 100 ps
    run_check(50, 2'sd1, 1'b0, bad, we);
    $display("A  lead 100 ps: s = +1 on %0d of 50 cycles", 50 - bad);
    if (bad) fails++;
    t_div = t_div + 200.0;                                  // now lags by 100 ps
    repeat (3) @(posedge ckdiv);
    run_check(50, -2'sd1, 1'b0, bad, we);
    $display("A  lag 100 ps:  s = -1 on %0d of 50 cycles", 50 - bad);
    if (bad) fails++;
    // B: ckdiv runs ahead until n_div - n_ref has moved by 2, and on
    period = 9800.0;
    cnt = 0;
    while (dn_rel < 2) begin
      @(posedge ckdiv); #1;
      if (dn_rel != 0) begin
        if (s != 2'sd1) bad++;
        if (!early_q) cnt++;
      end
    end
    $display("B  ahead: dn = %0d, s = +1 on every counted cycle (%0d errors), %0d of them with early = 0",
             dn_rel, bad, cnt);
    if (bad || cnt == 0) fails++;
    period = 10200.0;                                       // behind, through the start and past
    bad = 0; cnt = 0;
    while (dn_rel > -2) begin
      @(posedge ckdiv); #1;
      if (dn_rel < 0) begin
        if (s != -2'sd1) bad++;
        if (early_q) cnt++;
      end
    end
    $display("B  behind: dn = %0d, s = -1 on every counted cycle (%0d errors), %0d of them with early = 1",
             dn_rel, bad, cnt);
    if (bad || cnt == 0) fails++;
    // C: ahead to dn = +1, back to dn = 0 with early held at 0: s must hold +1
    force_on = 1'b1; force_val = 1'b0;
    period = 9800.0;
    while (dn_rel < 1) @(posedge ckdiv);
    period = 10200.0;
    while (dn_rel != 0) @(posedge ckdiv);
    period = 10000.0;
    run_check(20, 2'sd1, 1'b0, bad, we);
    $display("C  back at dn0, early = 0: s held at +1 on %0d of 20 cycles", 20 - bad);
    if (bad) fails++;
    force_val = 1'b1;                                       // early agrees: hand back
    repeat (3) @(posedge ckdiv);
    force_val = 1'b0;                                       // early's own sign again
    repeat (2) @(posedge ckdiv);
    run_check(10, -2'sd1, 1'b0, bad, we);
    $display("C  after early agreed once: s follows early (-1) on %0d of 10 cycles", 10 - bad);
    if (bad) fails++;
    if (fails == 0) $display("RESULT PASS both sources agree, hysteresis holds");
    else            $display("RESULT FAIL %0d checks", fails);
    $finish;
  end
endmodule
