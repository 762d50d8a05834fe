`timescale 1ps/1fs
// closed loop: belfry_cosim around the behavioural plant (phase-domain DCO, ideal divider,
// DTC and sampler). Channel CH (18 by default: N = 24.40, 2.44 GHz at I; run.sh also runs 11,
// N = 24.05, and 26, N = 24.80, the ends of the MASH's range, RV-05). The DCO locks at fine word W_LOCK;
// the bench starts the filter at FINE = W_LOCK - 8.37 (8 codes off: +2.8 MHz at the DCO) and
// ckdiv's first edge 3 ns after ref_d. phase_align, then acquisition, must bring every 1 us
// window of the I frequency (100 ckdiv cycles) within 40 ppm of the channel and keep it there,
// with every divider ratio in 23..26 (p 7..10: the mmd's range, RV-05).
//
// Gains (acquisition set, from architecture section 4):
//   beta_a = KP kdco: 150-250 kHz at the DCO a cycle; KP = 0.6 LSB -> 204 kHz.
//   bandwidth = K_bb beta / (2 pi f_dco), K_bb = sqrt(2/pi) / sigma; the acquisition gear is
//   planned at 4 MHz (K_bb = 6.0e11 /s, sigma = 1.3 ps at 4.88 GHz).
//   PI zero: Kp + Ki / (1 - z^-1) has its zero at 2 pi f_z T_ref = Ki / Kp, and f_z = 4 MHz / 4
//   = 1 MHz: Ki = 2 pi 1e6 1e-8 0.6 = 0.0377 LSB a cycle (alpha 12.8 kHz a cycle).
//   In 6.14 fixed point: KP = 0.6 * 16384 = 9830, KI = 0.0377 * 16384 = 617.
// Pull-in from 8 codes is a slew, not a linear settling: s holds while the integral ramps at Ki
// a cycle, the frequency overshoots by as much as it started, and each reversal of s takes only
// 2 Kp off the swing. About A0 / (2 Kp) half-swings of 2 A / Ki cycles each: A0^2 / (2 Kp Ki)
// = 8.37^2 / (2 0.6 0.0377) = 1550 cycles (15 us) before the last swings settle. The BUDGET
// line compares the lock time with the 6 us acquisition budget of architecture section 5.
// KP, KI and the CSV trace's path may be overridden with -D.
`ifndef KP
`define KP 9830
`endif
`ifndef KI
`define KI 617
`endif
module tb_closed_loop #(
  parameter int CH = 18
);
  localparam real   F_CH    = (2405.0 + 5.0 * (CH - 11)) * 1.0e6;  // the channel at I
  localparam int    FRAC    = $rtoi((F_CH / 100.0e6 - 24.0) * 65536.0 + 0.5);
  localparam int    FINE    = 24;
  localparam real   W_LOCK  = 32.37;
  localparam real   KDCO    = 340.0e3;
  localparam real   F_I     = (24.0 + FRAC / 65536.0) * 100.0e6;   // 2439.99939 MHz at 18
  localparam real   F0      = 2.0 * F_I + W_LOCK * KDCO;
  localparam int    KP      = `KP;
  localparam int    KI      = `KI;
  localparam int    NCYC    = 4000;                                  // 40 us
  localparam int    WIN     = 100;                                   // 1 us at 100 MHz

  logic [3:0]  din;
  logic [26:0] dout;
  logic        ckref, ckdiv, early, rst_n;
  assign din = {rst_n, early, ckdiv, ckref};

`ifdef GATE
  belfry_cosim dut (.din(din), .dout(dout));      // netlist synthesised with these parameters
`else
  belfry_cosim #(.BAND(32), .FINE(FINE), .FRAC(FRAC), .KP(KP), .KI(KI),
                 .DTC_GAIN(87432), .DTC_OFFSET(65536)) dut (.din(din), .dout(dout));
`endif

  plant #(.T_REF0(1000.0), .T_DTC0(100.0), .LSB_PS(1.2), .F0_HZ(F0), .KDCO_HZ(KDCO),
          .T_DIV0(1100.0 + 3000.0))
    u_plant (.ckref(ckref), .ckdiv(ckdiv), .early(early),
             .p(dout[15:12]), .f(dout[11:6]), .d(dout[25:16]));

  real    t_e[0:NCYC];
  real    c_e[0:NCYC];
  real    ppm[0:NCYC];
  real    t_lock, t_rel, err_align;
  integer k, i, last_bad, fd, slips, p_bad;

  initial begin
    rst_n = 1'b0;
    #25000 rst_n = 1'b1;
    t_rel = $realtime;
  end

`ifndef GATE
  always @(posedge dut.dut.start) begin           // residual once the last step has landed
    repeat (2) @(u_plant.refd_ev);
    err_align = u_plant.err_ps;
  end
  always @(posedge ckdiv) if (dut.dut.slip) slips++;
`endif
  initial p_bad = 0;
  always @(posedge ckdiv) begin              // the ratio this edge opens, once its flops settle
    #2;
    if (rst_n && (dout[15:12] < 4'd7 || dout[15:12] > 4'd10)) p_bad++;
  end
`ifdef VCD
  // activity for the power estimate (flow/logic_power.sh): the locked part of the run
  initial begin
    #(`VCD_START_PS);
    $dumpfile(`VCD);
    $dumpvars(0, dut);
  end
`endif

  initial begin
    slips = 0;
    err_align = 0.0;
`ifdef CSV
    fd = $fopen(`CSV, "w");
`else
    fd = $fopen($sformatf("closed_loop_ch%0d.csv", CH), "w");
`endif
    $fwrite(fd, "t_us,err_ps,word,f,p,d,s,acq\n");
    for (k = 0; k <= NCYC; k++) begin
      @(posedge ckdiv);
      t_e[k] = u_plant.t_rise;
      c_e[k] = u_plant.cyc_i;
      #2;
`ifndef GATE
      $fwrite(fd, "%.4f,%.2f,%.5f,%0d,%0d,%0d,%0d,%0d\n", t_e[k] * 1e-6, u_plant.err_ps,
              dut.dut.word / 16384.0, dout[11:6], dout[15:12], dout[25:16], dut.dut.s, dut.dut.acq);
`endif
    end
    $fclose(fd);
    last_bad = WIN;
    for (k = WIN; k <= NCYC; k++) begin
      ppm[k] = ((c_e[k] - c_e[k-WIN]) / ((t_e[k] - t_e[k-WIN]) * 1e-12) / F_CH - 1.0) * 1e6;
      if (ppm[k] > 40.0 || ppm[k] < -40.0) last_bad = k;
    end
`ifndef GATE
    $display("align: phase error at the start of acquisition %.1f ps", err_align);
    $display("last window: %.2f ppm; acc %.4f (expected %.4f); slips %0d",
             ppm[NCYC], dut.dut.acc / 16384.0, W_LOCK, slips);
`else
    $display("last window: %.2f ppm", ppm[NCYC]);
`endif
    $display("channel %0d: frac code %0d; p outside 7..10 on %0d cycles", CH, FRAC, p_bad);
    if (p_bad != 0) begin
      $display("RESULT FAIL p outside 7..10 on %0d cycles (channel %0d)", p_bad, CH);
      $display("BUDGET FAIL p outside 7..10");
    end else if (last_bad < NCYC - 10 * WIN) begin
      t_lock = (t_e[last_bad + 1] - t_rel) * 1e-6;
      $display("RESULT PASS lock_time_us=%.2f KP=%0d KI=%0d channel=%0d", t_lock, KP, KI, CH);
      $display("BUDGET %s lock_time_us=%.2f against the 6 us acquisition budget",
               (t_lock <= 6.0) ? "PASS" : "FAIL", t_lock);
    end else begin
      $display("RESULT FAIL no lock within %0d us (last window %.1f ppm)", NCYC / 100, ppm[NCYC]);
      $display("BUDGET FAIL no lock");
    end
    $finish;
  end
endmodule
