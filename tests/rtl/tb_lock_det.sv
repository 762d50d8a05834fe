`timescale 1ps/1fs
// lock_det: the shift rule (second review, case 2) and loss of lock (DR-06), s driven directly.
//   A  s alternating, the LMS asking nothing      -> locked after the first four 64-cycle windows
//   B  runs of 13 equal s (sum 0 or +-13)         -> never locked in 1280 cycles
//   C  runs of 12 equal s                         -> locked
//   D  + + - repeated (|sum| about 21 a window)   -> never locked
//   E  alternating with one slip in each window   -> never locked
//   F  before lock: 10 saturated cycles (lock-in) -> no band change; 32 in a row -> lol_sat
//   G  locked: a slip                             -> lol
//   H  locked: one saturated cycle                -> lol_sat
//   I  locked: + + - repeated for 4096 cycles     -> lol (|sum| 1366 > BOUND 1024); alternating
//      for 8192 cycles -> no lol
//   J  locked, the run rule (RV-27), 'bound' 200: runs of 199 equal s, either sign, for 4096
//      cycles (their sum cancels) -> no lol; then a run of 200 -> lol at its 200th cycle;
//      'bound' 0 -> no lol on s held for 1000 cycles
//   K  s alternating, the LMS asking up in the first N cycles of every 256 and nothing after:
//      N = 48 (NET_MAX) -> locked after four windows; N = 49 -> never locked in 1280 cycles;
//      up and down alternately -> locked; up in 75 % of cycles at random -> never locked; up in
//      the first 49 cycles only -> locked at the end of the fifth window (cycle 319), the four
//      judged being the last four
//   L  three good windows, one with a slip, then alternating -> the bad window is left out:
//      locked at the end of the fourth good one (cycle 319)
module tb_lock_det;
  logic clk = 1'b0, rst_n, run = 1'b0, slip = 1'b0, sat = 1'b0;
  logic signed [1:0] s = 2'sd1;
  logic locked, lol, lol_sat;
  logic [7:0] run_bound = 8'd200;
  logic signed [1:0] dir = 2'sd0;
  integer dir_kind = 0, dir_n = 0, seed = 7;

  lock_det #(.BOUND(1024), .SAT_ACQ(32)) dut (
    .clk(clk), .rst_n(rst_n), .run(run), .sat_run(run), .s(s), .slip(slip), .saturated(sat),
    .lms_dir(dir), .bound(run_bound),
    .locked(locked), .lol(lol), .lol_sat(lol_sat)
  );
  always #5000 clk = ~clk;

  integer fails = 0, n, t_lock;
  string  log = "";

  task automatic restart();
    @(negedge clk); rst_n = 1'b0; run = 1'b0; slip = 1'b0; sat = 1'b0;
    @(negedge clk); rst_n = 1'b1; run = 1'b1;
  endtask
  // drive a pattern for 'cycles': kind 0 alternate, 1 runs of 'len', 2 + + -
  task automatic drive(input integer kind, input integer len, input integer cycles,
                       input bit slips, output integer first_lock);
    first_lock = -1;
    for (n = 0; n < cycles; n++) begin
      case (kind)
        0: s = (n % 2) ? -2'sd1 : 2'sd1;
        1: s = ((n / len) % 2) ? -2'sd1 : 2'sd1;
        default: s = (n % 3 == 2) ? -2'sd1 : 2'sd1;
      endcase
      slip = slips && (n % 64 == 20);
      case (dir_kind)
        0: dir = 2'sd0;
        1: dir = (n % 256 < dir_n) ? 2'sd1 : 2'sd0;
        2: dir = (n % 2) ? -2'sd1 : 2'sd1;
        4: dir = (n < dir_n) ? 2'sd1 : 2'sd0;
        default: dir = ($urandom(seed) % 100 < 75) ? 2'sd1 : -2'sd1;
      endcase
      @(negedge clk);
      if (locked && first_lock < 0) first_lock = n;
    end
    slip = 1'b0;
  endtask
  task automatic check(input string what, input bit ok);
    if (!ok) begin fails++; $display("FAIL %s", what); end
  endtask

  initial begin
    rst_n = 1'b0;
    #20000;
    restart(); drive(0, 1, 400, 0, t_lock);   check("A alternating locks", t_lock >= 255 && t_lock <= 258);
    $sformat(log, "A_lock_cycle=%0d", t_lock);
    restart(); drive(1, 13, 1280, 0, t_lock); check("B runs of 13 never lock", t_lock < 0);
    restart(); drive(1, 12, 1280, 0, t_lock); check("C runs of 12 lock", t_lock >= 0);
    restart(); drive(2, 1, 1280, 0, t_lock);  check("D ++- never locks", t_lock < 0);
    restart(); drive(0, 1, 1280, 1, t_lock);  check("E a slip a window never locks", t_lock < 0);
    // F: saturation before lock (runs of 13 keep it unlocked)
    restart();
    sat = 1'b1; drive(1, 13, 10, 0, t_lock); sat = 1'b0; drive(1, 13, 50, 0, t_lock);
    check("F 10 saturated cycles are no band change", !lol_sat);
    sat = 1'b1; drive(1, 13, 31, 0, t_lock); check("F 31 saturated cycles: not yet", !lol_sat);
    drive(1, 13, 1, 0, t_lock); sat = 1'b0;
    @(negedge clk); check("F 32 saturated cycles: lol_sat", lol_sat);
    // K: the LMS's updates over the four windows
    dir_kind = 1; dir_n = 48;
    restart(); drive(0, 1, 400, 0, t_lock);   check("K 48 ups lock", t_lock >= 255 && t_lock <= 258);
    dir_n = 49;
    restart(); drive(0, 1, 1280, 0, t_lock);  check("K 49 ups never lock", t_lock < 0);
    dir_kind = 2;
    restart(); drive(0, 1, 400, 0, t_lock);   check("K up and down lock", t_lock >= 0);
    dir_kind = 3;
    restart(); drive(0, 1, 1280, 0, t_lock);  check("K 75 % up never locks", t_lock < 0);
    dir_kind = 4; dir_n = 49;
    restart(); drive(0, 1, 400, 0, t_lock);   check("K 49 ups in the first window: a window late",
                                                    t_lock >= 318 && t_lock <= 322);
    dir_kind = 0;
    // L: a bad window restarts the four
    restart(); drive(0, 1, 192, 0, t_lock); drive(0, 1, 64, 1, t_lock);
    check("L no lock on three good windows and a bad one", t_lock < 0);
    drive(0, 1, 300, 0, t_lock);
    check("L the fourth good window after a bad one", t_lock >= 61 && t_lock <= 66);
    $sformat(log, "%s L_lock_cycle=%0d", log, t_lock + 256);
    // G, H: locked, then a slip or a saturated cycle
    restart(); drive(0, 1, 300, 0, t_lock); check("G locked", locked && !lol);
    slip = 1'b1; @(negedge clk); slip = 1'b0; @(negedge clk);
    check("G a slip in tracking: lol", lol && !lol_sat);
    restart(); drive(0, 1, 300, 0, t_lock);
    sat = 1'b1; @(negedge clk); sat = 1'b0; @(negedge clk);
    check("H a saturated cycle in tracking: lol_sat", lol_sat && !lol);
    // I: the 4096-cycle sum
    restart(); drive(0, 1, 8192 + 100, 0, t_lock); check("I alternating: no lol", !lol);
    drive(2, 1, 8192, 0, t_lock); check("I ++- : lol", lol);
    // J: the run rule
    restart(); drive(0, 1, 300, 0, t_lock);
    drive(1, 199, 199 * 21, 0, t_lock); check("J runs of 199: no lol", !lol);
    s = -s;
    for (n = 0; n < 300 && !lol; n++) @(negedge clk);
    check("J a run of 200: lol", lol && n == 200);
    $sformat(log, "%s J_lol_cycle=%0d", log, n);
    run_bound = 8'd0;
    restart(); drive(0, 1, 300, 0, t_lock);
    s = 2'sd1; repeat (1000) @(negedge clk);
    check("J bound 0: no lol", !lol);
    run_bound = 8'd200;
    if (fails == 0) $display("RESULT PASS %s, cases A-L as expected", log);
    else            $display("RESULT FAIL %0d of the cases A-L wrong", fails);
    $finish;
  end
endmodule
