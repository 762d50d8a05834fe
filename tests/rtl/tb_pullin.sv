`timescale 1ps/1fs
// pull-in of the loop deck's start (RV-12): belfry_cosim around the behavioural plant, channel 18,
// started as the transistor loop deck starts it: the fine word preset CODES = 10 codes off the
// channel (W_LOCK = FINE + 10 or FINE - 10), and ckdiv's first edges (the DCO starts as the logic
// leaves reset) within 0.2 ns of ref_d's: OFF = -200, -100, 0, +100, +200 ps (OFF0, OFF_STEP;
// run.sh also runs -150, -75, 0, +75, +150). The plant's DTC has DTC_LSB ps a code over 1023
// codes and belfry_cosim gets the matching gain: 1.2 ps (tt's 1.218 ns range) by default, 1.07
// ps for ff's 1.095 ns. The gains are those that
// benches/loop_full.py's loop_gains() makes from the measured fine LSB, at the budget's two ends:
//   LSB_KHZ = 280: KP 11703, KI 735;   LSB_KHZ = 400: KP 8192, KI 515   (6.14 words)
// (tests/unit/test_rtl_gains.py checks these numbers against loop_gains()). The plant's fine LSB
// is LSB_KHZ. The ten loops (two signs, five offsets) run side by side for 6 us after reset.
// Passes when, for every loop, every 1 us window of I from the judging time on is within 40 ppm
// of the channel (the deck's lock test), and ckdiv's nearest rising edge is within 100 ps of ref_d
// on every reference cycle from then on. The judging time is the settling run's: its last 2 us of
// 6 us after the logic leaves reset, which with the product's sequencer (its short waits, then the
// hop handshake) starts the loop about 0.1 us after the release. Each loop also prints the time
// after reset from which it stays within
// both bounds (the last ref_d edge out of 100 ps, the last window start out of 40 ppm), and the
// RESULT line the worst of them (bounds_from_ns), the margin against the deck.
module tb_pullin #(
  parameter int  LSB_KHZ  = 400,
  parameter real CODES    = 10.0,     // the fine preset's distance from the channel
  parameter real OFF0     = -200.0,   // ckdiv's first offsets from ref_d: OFF0 + OFF_STEP i, ps
  parameter real OFF_STEP = 100.0,
  parameter real DTC_LSB  = 1.2       // ps: 1.2 at tt's range (1.218 ns), 1.07 at ff's (1.095 ns)
);
  localparam int    NOFF    = 5;
  localparam int    FRAC    = 26214;
  localparam real   F_CH    = 2440.0e6;
  localparam real   F_I     = (24.0 + FRAC / 65536.0) * 100.0e6;
  localparam real   KDCO    = LSB_KHZ * 1.0e3;
  localparam int    KP      = (LSB_KHZ == 280) ? 11703 : 8192;
  localparam int    KI      = (LSB_KHZ == 280) ? 735 : 515;
  localparam int    FINE    = 32;
  localparam int    DTC_G   = $rtoi(1.0e12 / F_I / DTC_LSB * 256.0 + 0.5);   // codes a period, 10.8
  localparam int    NCYC    = 600;                  // 6 us, the settling run's length
  localparam int    WIN     = 100;                  // 1 us
  localparam real   T_REL   = 30000.0;              // reset released, ps
  localparam real   T_JUDGE = T_REL + 4.0e6;        // the settling run's last 2 us
  localparam real   T_REFD1 = 31100.0;              // the ref_d edge after the release

  logic rst_n;
  initial begin
    rst_n = 1'b0;
    #(T_REL) rst_n = 1'b1;
  end

  real    first_ppm [0:2*NOFF-1];
  real    worst_ppm [0:2*NOFF-1];
  real    worst_err [0:2*NOFF-1];
  real    last_bad  [0:2*NOFF-1];       // the last ref_d edge or window start out of bounds, ps
  integer ndone = 0;

  for (genvar i = 0; i < 2 * NOFF; i++) begin : g_run
    localparam real SIGN   = (i < NOFF) ? 1.0 : -1.0;        // + : the channel 10 codes above FINE
    localparam real OFF    = OFF0 + OFF_STEP * (i % NOFF);
    localparam real W_LOCK = FINE + SIGN * CODES;
    localparam real F0     = 2.0 * F_I + W_LOCK * KDCO;

    logic [3:0]  din;
    logic [26:0] dout;
    logic        ckref, ckdiv, early;
    assign din = {rst_n, early, ckdiv, ckref};

    belfry_cosim #(.BAND(32), .FINE(FINE), .FRAC(FRAC), .KP(KP), .KI(KI),
                   .DTC_GAIN(DTC_G), .DTC_OFFSET(65536)) dut (.din(din), .dout(dout));

    plant #(.T_REF0(1000.0), .T_DTC0(100.0), .LSB_PS(DTC_LSB), .F0_HZ(F0), .KDCO_HZ(KDCO),
            .T_DIV0(T_REFD1 + OFF))
      u_plant (.ckref(ckref), .ckdiv(ckdiv), .early(early),
               .p(dout[15:12]), .f(dout[11:6]), .d(dout[25:16]));

    real t_e[0:NCYC];
    real c_e[0:NCYC];
    real ppm;
    integer k;
    logic seen;

`ifdef TRACE
    // one loop's edges for the first 0.6 us (iverilog -DTRACE=i): phase_align's state, d, the trim
    always @(u_plant.refd_ev) if (i == `TRACE && u_plant.t_refd < 600000.0)
      $display("%7.1f ns err %8.1f state %0d d %4d tau %3d ks %0d word %6.3f s %0d p %0d trim %0d slew %0d",
               u_plant.t_refd / 1000.0, u_plant.err_ps, dut.dut.u_align.state, dut.dut.dout[25:16],
               dut.dut.u_align.tau, dut.dut.ki_shift, dut.dut.word / 16384.0, dut.dut.s, dut.dut.dout[15:12], dut.dut.u_align.t_prev, dut.dut.slew);
`endif
    initial begin worst_err[i] = 0.0; last_bad[i] = T_REL; end
    always @(u_plant.refd_ev) begin
      if ((u_plant.err_ps > 100.0 || u_plant.err_ps < -100.0) && u_plant.t_refd > last_bad[i])
        last_bad[i] = u_plant.t_refd;
      if (u_plant.t_refd >= T_JUDGE) begin
        if (u_plant.err_ps > worst_err[i])  worst_err[i] = u_plant.err_ps;
        if (-u_plant.err_ps > worst_err[i]) worst_err[i] = -u_plant.err_ps;
      end
    end

    initial begin
      for (k = 0; k <= NCYC; k++) begin
        @(posedge ckdiv);
        t_e[k] = u_plant.t_rise;
        c_e[k] = u_plant.cyc_i;
      end
      worst_ppm[i] = 0.0; seen = 1'b0;
      for (k = WIN; k <= NCYC; k++) begin
        ppm = ((c_e[k] - c_e[k-WIN]) / ((t_e[k] - t_e[k-WIN]) * 1e-12) / F_CH - 1.0) * 1e6;
        if ((ppm > 40.0 || ppm < -40.0) && t_e[k-WIN] > last_bad[i]) last_bad[i] = t_e[k-WIN];
        if (t_e[k-WIN] >= T_JUDGE) begin
          if (!seen) begin first_ppm[i] = ppm; seen = 1'b1; end
          if (ppm > worst_ppm[i])  worst_ppm[i] = ppm;
          if (-ppm > worst_ppm[i]) worst_ppm[i] = -ppm;
        end
      end
      ndone = ndone + 1;
    end
  end

  integer j, nbad;
  real    wp, we, tb;
  initial begin
    wait (ndone == 2 * NOFF);
    nbad = 0; wp = 0.0; we = 0.0; tb = 0.0;
    for (j = 0; j < 2 * NOFF; j++) begin
      $display("fine %s%0.0f codes, ckdiv %+4.0f ps from ref_d: first window from 4 us %+.1f ppm, worst window %.1f ppm, worst |ckdiv - ref_d| from 4 us %.1f ps; within bounds from %.0f ns after reset",
               (j < NOFF) ? "-" : "+", CODES, OFF0 + OFF_STEP * (j % NOFF), first_ppm[j], worst_ppm[j],
               worst_err[j], (last_bad[j] - T_REL) / 1000.0);
      if (last_bad[j] - T_REL > tb) tb = last_bad[j] - T_REL;
      if (worst_ppm[j] > 40.0 || worst_err[j] > 100.0) nbad++;
      if (worst_ppm[j] > wp) wp = worst_ppm[j];
      if (worst_err[j] > we) we = worst_err[j];
    end
    if (nbad == 0)
      $display("RESULT PASS lsb_khz=%0d worst_ppm=%.1f worst_err_ps=%.1f bounds_from_ns=%.0f",
               LSB_KHZ, wp, we, tb / 1000.0);
    else
      $display("RESULT FAIL lsb_khz=%0d %0d of %0d starts out: worst_ppm=%.1f worst_err_ps=%.1f bounds_from_ns=%.0f",
               LSB_KHZ, nbad, 2 * NOFF, wp, we, tb / 1000.0);
    $finish;
  end
endmodule
