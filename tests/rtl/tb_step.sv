`timescale 1ps/1fs
// frequency step after lock (RV-06, RV-07): the closed loop of tb_closed_loop (belfry_cosim around
// the behavioural plant, channel 18, KP 9830 / KI 617, fine LSB 340 kHz) starts at its lock word
// (W_LOCK = FINE: 20 for the 10 MHz step, 32 for the 25 MHz one), runs 10 us, and then the DCO is stepped by STEP_MHZ (at the DCO) upward:
// the DCO is fast, so s must be +1 (DR-02) until the loop has pulled back.
//   STEP_MHZ = 10 (RV-07): within the fine word's reach (29.4 codes up from 20). The phase runs
//     past half a reference period before the integral has caught up, so the cycle counts decide
//     s for a while; with the acquisition gains alone (no gear yet) the pull-in is a slew that
//     rails the fine word and slips for a long time (the relock time is printed); passes when the
//     loop relocks: every 1 us window of the last 10 us within 40 ppm of the
//     channel, the run 110 us. A reversed count sign runs the loop away instead.
//   STEP_MHZ = 25 (RV-06): beyond the fine word's reach (63 - 32 = 31 codes, 10.5 MHz). The loop
//     is opened at the step (the open-loop bit forced in regs), since the product's loss-of-lock
//     rule would otherwise restart the loop and its count; ckdiv then gains on ref_d about 0.125
//     cycles a cycle for good, and an 8-bit count difference taken modulo 256 would pass +127
//     after about 1,000 cycles and turn s negative.
//     Passes when, from the first cycle the count difference is non-zero to the end of a run of
//     NCYC_25 cycles after the step, s = +1 on every cycle, while the plant's own count of ckdiv
//     edges against ref_d edges has passed 127 (so the case reaches the wrap).
// Prints the slips, the count difference and the plant's difference at the end.
module tb_step #(
  parameter int STEP_MHZ = 10
);
  localparam int    FRAC    = 26214;
  localparam int    FINE    = (STEP_MHZ > 20) ? 32 : 20;
  localparam real   W_LOCK  = FINE;
  localparam real   KDCO    = 340.0e3;
  localparam real   F_CH    = 2440.0e6;
  localparam real   F_I     = (24.0 + FRAC / 65536.0) * 100.0e6;
  localparam real   F0      = 2.0 * F_I + W_LOCK * KDCO;
  localparam int    KP      = 9830;
  localparam int    KI      = 617;
  localparam int    NSTEP   = 1000;                                   // 10 us before the step
  localparam int    NCYC    = NSTEP + ((STEP_MHZ > 20) ? 50000 : 10000); // 510 us or 110 us
  localparam int    WIN     = 100;

  logic [15:0] ovr_open;
  logic [3:0]  din;
  logic [26:0] dout;
  logic        ckref, ckdiv, early, rst_n;
  assign din = {rst_n, early, ckdiv, ckref};

  belfry_cosim #(.BAND(32), .FINE(FINE), .FRAC(FRAC), .KP(KP), .KI(KI),
                 .DTC_GAIN(87432), .DTC_OFFSET(65536)) dut (.din(din), .dout(dout));

  plant #(.T_REF0(1000.0), .T_DTC0(100.0), .LSB_PS(1.2), .F0_HZ(F0), .KDCO_HZ(KDCO),
          .T_DIV0(1100.0 + 3000.0))
    u_plant (.ckref(ckref), .ckdiv(ckdiv), .early(early),
             .p(dout[15:12]), .f(dout[11:6]), .d(dout[25:16]));

  real    t_e[0:NCYC];
  real    c_e[0:NCYC];
  real    ppm, worst, t_relock;
  integer last_bad;
  integer k, slips, s_bad, n_counted, fmax, diff0, diff;
  logic   counted;

  initial begin
    rst_n = 1'b0;
    #25000 rst_n = 1'b1;
  end
  initial slips = 0;
  always @(posedge ckdiv) if (dut.dut.slip) slips++;

  initial begin
    s_bad = 0; n_counted = 0; counted = 1'b0; fmax = 0; diff0 = 0;
    for (k = 0; k <= NCYC; k++) begin
      @(posedge ckdiv);
      t_e[k] = u_plant.t_rise;
      c_e[k] = u_plant.cyc_i;
      if (k == NSTEP) begin
        u_plant.df_hz = STEP_MHZ * 1.0e6;
        // past the fine word's reach the product's loss-of-lock rule would reset the loop (and
        // the count) long before a wrap; the loop is opened instead, so the count runs on (the
        // open-loop bit forced in regs and in the loop's copy of OVR at once)
        if (STEP_MHZ > 20) begin
          ovr_open = dut.dut.ovr_div | 16'h0008;
          force dut.dut.u_regs.ovr = ovr_open;
          force dut.dut.ovr_div = ovr_open;
        end
        diff0 = u_plant.n_div - u_plant.n_refd;
      end
      #2;
      if (k > NSTEP) begin
        if (dut.dut.dn_rel != 0) counted = 1'b1;
        if (counted) begin
          n_counted++;
          if (dut.dut.s != 2'sd1) s_bad++;
        end
        if (dout[11:6] > fmax) fmax = dout[11:6];
      end
    end
    diff = u_plant.n_div - u_plant.n_refd - diff0;
    last_bad = NSTEP;
    for (k = NSTEP + WIN; k <= NCYC; k++) begin
      ppm = ((c_e[k] - c_e[k-WIN]) / ((t_e[k] - t_e[k-WIN]) * 1e-12) / F_CH - 1.0) * 1e6;
      if (ppm > 40.0 || ppm < -40.0) last_bad = k;
    end
    t_relock = (t_e[last_bad] - t_e[NSTEP]) * 1e-6;
    worst = 0.0;
    for (k = NCYC - 10 * WIN; k <= NCYC; k++) begin
      ppm = ((c_e[k] - c_e[k-WIN]) / ((t_e[k] - t_e[k-WIN]) * 1e-12) / F_CH - 1.0) * 1e6;
      if (ppm > worst) worst = ppm;
      if (-ppm > worst) worst = -ppm;
    end
    $display("step +%0d MHz after %0d us: slips %0d, dn_rel %0d at the end (plant: ckdiv - ref_d edges %0d), highest fine code %0d",
             STEP_MHZ, NSTEP / 100, slips, dut.dut.dn_rel, diff, fmax);
    $display("s = +1 on %0d of %0d cycles since the count moved; worst 1 us window of the last 10 us %.1f ppm; last window over 40 ppm ends %.1f us after the step",
             n_counted - s_bad, n_counted, worst, t_relock);
    if (STEP_MHZ > 20) begin
      if (s_bad == 0 && n_counted > 0 && diff > 127)
        $display("RESULT PASS s=+1 on all %0d counted cycles, plant difference %0d", n_counted, diff);
      else
        $display("RESULT FAIL s=+1 on %0d of %0d counted cycles, plant difference %0d (the case needs it past 127)",
                 n_counted - s_bad, n_counted, diff);
    end else begin
      if (worst <= 40.0)
        $display("RESULT PASS relocked %.1f us after the step (last 10 us within %.1f ppm), slips %0d",
                 t_relock, worst, slips);
      else
        $display("RESULT FAIL not relocked: a window of the last 10 us %.1f ppm, slips %0d", worst, slips);
    end
    $finish;
  end
endmodule
