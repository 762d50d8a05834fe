`timescale 1ps/1fs
// mash: mean of y equals the fraction within 1e-4 over 1e5 cycles, y within -1..2, and the
// residue e equals the running sum of (y - frac) exactly (the divider edge's displacement).
// One division ahead (RV-15): y_ahead and e_ahead at edge k are y and e at edge k + 1. The first
// edge after reset registers the reset's y = 0 (the accumulators' first ratio comes one edge
// later), so the residue counts from the second edge: e at edge k = sum_{2<=j<=k} (y_j - frac).
module tb_mash;
  localparam int NCYC = 100000;
  logic               clk = 1'b0, rst_n = 1'b0;
  logic [15:0]        frac;
  logic signed [2:0]  y;
  logic signed [16:0] e;
  logic signed [2:0]  y_ahead, ya_q;
  logic signed [16:0] e_ahead, ea_q;
  mash11 #(.W(16)) dut (.clk(clk), .rst_n(rst_n), .frac(frac), .y(y), .e(e),
                        .y_ahead(y_ahead), .e_ahead(e_ahead));
  always #5000 clk = ~clk;

  real    fr [0:6] = '{0.05, 0.15, 0.30, 0.40, 0.55, 0.65, 0.80};
  real    mean, worst;
  longint sum_y, sum_e;               // sum of y, and 2^16 (sum y) - k frac
  integer i, k, ymin, ymax, e_bad, a_bad, fails;

  initial begin
    fails = 0;
    worst = 0.0;
    for (i = 0; i < 7; i++) begin
      frac  = 16'($rtoi(fr[i] * 65536.0 + 0.5));
      rst_n = 1'b0;
      repeat (2) @(posedge clk);
      #1 rst_n = 1'b1;
      sum_y = 0; ymin = 9; ymax = -9; e_bad = 0; a_bad = 0;
      for (k = 1; k <= NCYC; k++) begin
        @(posedge clk); #1;
        if (k == 1 && (y != 0 || e != 0)) e_bad++;
        if (k > 1 && (y != ya_q || e != ea_q)) a_bad++;
        ya_q = y_ahead; ea_q = e_ahead;
        sum_y += y;
        if (y < ymin) ymin = y;
        if (y > ymax) ymax = y;
        // e registered at edge k: displacement of edge k+1 = sum_{2<=j<=k} (y_j - frac)
        if ((sum_y * 65536 - longint'(k - 1) * frac) != longint'(e)) e_bad++;
      end
      mean = sum_y / real'(NCYC);
      if ((mean - fr[i] > 1e-4) || (fr[i] - mean > 1e-4) || ymin < -1 || ymax > 2 || e_bad != 0 || a_bad != 0)
        fails++;
      if ((mean - fr[i]) > worst) worst = mean - fr[i];
      if ((fr[i] - mean) > worst) worst = fr[i] - mean;
      $display("frac %.2f: mean y %.6f (error %.2e), y in %0d..%0d, e mismatches %0d, ahead mismatches %0d",
               fr[i], mean, mean - fr[i], ymin, ymax, e_bad, a_bad);
    end
    if (fails == 0) $display("RESULT PASS worst_mean_error=%.2e", worst);
    else            $display("RESULT FAIL %0d fractions out (worst mean error %.2e)", fails, worst);
    $finish;
  end
endmodule
