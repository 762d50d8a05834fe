`timescale 1ps/1fs
// integrator (DR-09): a tracking Ki of about 1e-3 LSB a cycle moves the accumulator (no rounding
// to zero in 6.14), and a frequency step leaves no static phase error.
//   A: pi_filter alone, Ki = 16 / 2^14 = 0.98e-3 LSB: 1000 cycles of s = +1 move acc by exactly
//      16000 / 2^14 LSB, 1000 of s = -1 bring it back; held, the dithered f averages the word.
//   B: belfry_cosim with the tracking set around the behavioural plant, locked at fine word
//      32.00; the DCO then drops by 0.3 LSB (102 kHz at the DCO). The integral must take up the
//      0.3 LSB and the mean phase error (ckdiv - ref_d) must return to its value before the step.
//      Tracking set: beta_t = KP kdco = 40 kHz at the DCO (architecture: 30-45 kHz), KP = 0.118
//      LSB = 1933; the PI zero near a quarter of the 500 kHz tracking band gives
//      Ki = 2 pi 125e3 1e-8 0.118 = 0.93e-3 LSB, rounded to KI = 16 (0.98e-3 LSB, alpha 332 Hz a
//      cycle, the top of DR-09's 80-300 Hz; 8 fraction bits would round it to 0).
module tb_integrator;
  // ---------------- A: the filter alone
  logic              clk = 1'b0, rst_a = 1'b0;
  logic signed [1:0] s_a = 2'sd0;
  logic [19:0]       word_a, acc_a;
  logic [5:0]        f_a;
  logic              sat_a;
  pi_filter u_pi (.clk(clk), .rst_n(rst_a), .s(s_a), .kp(20'd0), .ki(20'd16),
                  .preset({6'd32, 14'd0}), .word(word_a), .acc(acc_a), .f(f_a), .saturated(sat_a));
  always #5000 clk = ~clk;

  // ---------------- B: the tracking loop
  localparam int  FRAC   = 26214;
  localparam real KDCO   = 340.0e3;
  localparam real F_I    = (24.0 + FRAC / 65536.0) * 100.0e6;
  localparam real W_LOCK = 32.0;
  localparam real F0     = 2.0 * F_I + W_LOCK * KDCO;
  localparam int  NSET   = 15000, NMEAS = 5000, NSTEP = 25000;

  logic [3:0]  din;
  logic [26:0] dout;
  logic        ckref, ckdiv, early, rst_n = 1'b0;
  assign din = {rst_n, early, ckdiv, ckref};
  belfry_cosim #(.BAND(32), .FINE(32), .FRAC(FRAC), .KP(1933), .KI(16),
                 .DTC_GAIN(87432), .DTC_OFFSET(65536)) dut (.din(din), .dout(dout));
  plant #(.T_REF0(1000.0), .T_DTC0(100.0), .LSB_PS(1.2), .F0_HZ(F0), .KDCO_HZ(KDCO),
          .T_DIV0(1100.0 + 200.0))
    u_plant (.ckref(ckref), .ckdiv(ckdiv), .early(early),
             .p(dout[15:12]), .f(dout[11:6]), .d(dout[25:16]));

  integer fails = 0, k, slips = 0;
  real    sum_f, e_before, e_after, acc_after, s_after;
  always @(posedge ckdiv) if (dut.dut.slip) slips++;

  task automatic mean_err(input integer n, output real m_err, output real m_acc, output real m_s);
    m_err = 0.0; m_acc = 0.0; m_s = 0.0;
    for (int i = 0; i < n; i++) begin
      @(u_plant.refd_ev);
      m_err += u_plant.err_ps;
      m_acc += dut.dut.acc / 16384.0;
      m_s   += dut.dut.s;
    end
    m_err /= n; m_acc /= n; m_s /= n;
  endtask

  real a0, dummy_acc, dummy_s;
  initial begin
    // A
    repeat (2) @(posedge clk);
    #1 rst_a = 1'b1;
    a0 = acc_a;
    s_a = 2'sd1;
    repeat (1000) @(posedge clk);
    #1 $display("A  1000 cycles of s = +1: acc moved %0d / 2^14 LSB (%.5f LSB; expected 16000)",
                acc_a - a0, (acc_a - a0) / 16384.0);
    if (acc_a - a0 != 16000) fails++;
    s_a = -2'sd1;
    repeat (1000) @(posedge clk);
    #1 $display("A  1000 cycles of s = -1: acc back to %.5f LSB", acc_a / 16384.0);
    if (acc_a != a0) fails++;
    s_a = 2'sd1;
    repeat (300) @(posedge clk);                    // word 32.29297
    s_a = 2'sd0;
    sum_f = 0.0;
    for (k = 0; k < 16384; k++) begin @(posedge clk); #1 sum_f += f_a; end
    $display("A  held at word %.5f: mean f over 16384 cycles %.5f", word_a / 16384.0, sum_f / 16384.0);
    if ((sum_f / 16384.0 - word_a / 16384.0) > 1e-3 || (word_a / 16384.0 - sum_f / 16384.0) > 1e-3)
      fails++;
    // B
    #1000 rst_n = 1'b1;
    wait (dut.dut.acq);
    repeat (NSET) @(u_plant.refd_ev);
    mean_err(NMEAS, e_before, dummy_acc, dummy_s);
    u_plant.df_hz = -0.3 * KDCO;
    repeat (NSTEP - NMEAS) @(u_plant.refd_ev);
    mean_err(NMEAS, e_after, acc_after, s_after);
    $display("B  before the step: mean phase error %.2f ps; after 0.3 LSB: %.2f ps (static error %.2f ps)",
             e_before, e_after, e_after - e_before);
    $display("B  mean acc after %.4f LSB (expected %.4f), mean s %.4f, slips %0d",
             acc_after, W_LOCK - 0.3, s_after, slips);
    if ((e_after - e_before) > 2.0 || (e_before - e_after) > 2.0) fails++;
    if ((acc_after - (W_LOCK - 0.3)) > 0.05 || ((W_LOCK - 0.3) - acc_after) > 0.05) fails++;
    if (slips != 0) fails++;
    if (fails == 0) $display("RESULT PASS static_phase_error_ps=%.2f acc_step_lsb=16000/2^14", e_after - e_before);
    else            $display("RESULT FAIL %0d checks (static phase error %.2f ps)", fails, e_after - e_before);
    $finish;
  end
endmodule
