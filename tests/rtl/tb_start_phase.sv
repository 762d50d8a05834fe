`timescale 1ps/1fs
// start phase (second review, case 1): the closed loop of tb_closed_loop (belfry_cosim around the
// behavioural plant, channel CH: 18 by default, run.sh also runs 11 and 26, RV-05; KP 9830 / KI 617) started at the right frequency, the fine word
// preset at its lock value (F0 chosen so that the DCO locks at W_LOCK = 32.00 = FINE), from ten
// starting phases across one reference period: ckdiv's first rising edge OFF = 0.5, 1.5, ..., 9.5 ns
// after ref_d's first edge (T_REF0 + T_DTC0 = 1.1 ns, d = 0 in reset).
// The plant cannot restart, so the ten loops run side by side, one belfry_cosim and one plant each.
// Lock time as tb_closed_loop measures it: from the reset's release to the first 1 us window of
// I (100 ckdiv cycles) after which every window is within 40 ppm of the channel, the run being 40 us
// and the last 10 us locked. Passes when every offset locks with at most one slip (the detector's
// count of changes of n_div - n_ref after acquisition starts) and every divider ratio in 23..26
// (p 7..10, RV-05); prints each offset and the worst.
module tb_start_phase #(
  parameter int CH = 18
);
  localparam int    NOFF    = 10;
  localparam real   F_CH    = (2405.0 + 5.0 * (CH - 11)) * 1.0e6;  // the channel at I
  localparam int    FRAC    = $rtoi((F_CH / 100.0e6 - 24.0) * 65536.0 + 0.5);
  localparam int    FINE    = 32;
  localparam real   W_LOCK  = 32.0;
  localparam real   KDCO    = 340.0e3;
  localparam real   F_I     = (24.0 + FRAC / 65536.0) * 100.0e6;   // 2439.99939 MHz
  localparam real   F0      = 2.0 * F_I + W_LOCK * KDCO;
  localparam int    KP      = 9830;
  localparam int    KI      = 617;
  localparam int    NCYC    = 4000;                                  // 40 us
  localparam int    WIN     = 100;                                   // 1 us at 100 MHz
  localparam real   T_REFD0 = 1000.0 + 100.0;                        // ref_d's first edge, ps

  logic rst_n;
  real  t_rel;
  real  lock_us   [0:NOFF-1];
  real  ppm_last  [0:NOFF-1];
  real  err_start [0:NOFF-1];
  integer slips   [0:NOFF-1];
  integer nsat    [0:NOFF-1];
  integer pbad    [0:NOFF-1];
  logic locked    [0:NOFF-1];
  integer ndone;

  initial begin
    rst_n = 1'b0;
    ndone = 0;
    #25000 rst_n = 1'b1;
    t_rel = $realtime;
  end

  for (genvar i = 0; i < NOFF; i++) begin : g_off
    localparam real OFF = 500.0 + 1000.0 * i;                        // ps after ref_d's first edge

    logic [3:0]  din;
    logic [26:0] dout;
    logic        ckref, ckdiv, early;
    assign din = {rst_n, early, ckdiv, ckref};

    belfry_cosim #(.BAND(32), .FINE(FINE), .FRAC(FRAC), .KP(KP), .KI(KI),
                   .DTC_GAIN(87432), .DTC_OFFSET(65536)) dut (.din(din), .dout(dout));

    plant #(.T_REF0(1000.0), .T_DTC0(100.0), .LSB_PS(1.2), .F0_HZ(F0), .KDCO_HZ(KDCO),
            .T_DIV0(T_REFD0 + OFF))
      u_plant (.ckref(ckref), .ckdiv(ckdiv), .early(early),
               .p(dout[15:12]), .f(dout[11:6]), .d(dout[25:16]));

    real    t_e[0:NCYC];
    real    c_e[0:NCYC];
    real    ppm;
    integer k, last_bad;

    initial begin slips[i] = 0; nsat[i] = 0; pbad[i] = 0; end
    always @(posedge ckdiv) begin            // the ratio this edge opens, once its flops settle
      #2;
      if (rst_n && (dout[15:12] < 4'd7 || dout[15:12] > 4'd10)) pbad[i] = pbad[i] + 1;
    end
    always @(posedge ckdiv) begin
      if (dut.dut.slip)             slips[i] = slips[i] + 1;
      if (dut.dut.u_pi.saturated)   nsat[i]  = nsat[i] + 1;    // shown, not judged (seq not built)
    end
    always @(posedge dut.dut.start) begin          // residual once the last coarse step has landed
      repeat (2) @(u_plant.refd_ev);
      err_start[i] = u_plant.err_ps;
    end

    initial begin
      for (k = 0; k <= NCYC; k++) begin
        @(posedge ckdiv);
        t_e[k] = u_plant.t_rise;
        c_e[k] = u_plant.cyc_i;
      end
      last_bad = WIN;
      for (k = WIN; k <= NCYC; k++) begin
        ppm = ((c_e[k] - c_e[k-WIN]) / ((t_e[k] - t_e[k-WIN]) * 1e-12) / F_CH - 1.0) * 1e6;
        if (ppm > 40.0 || ppm < -40.0) last_bad = k;
      end
      ppm_last[i] = ppm;
      locked[i]   = (last_bad < NCYC - 10 * WIN);
      lock_us[i]  = locked[i] ? (t_e[last_bad + 1] - t_rel) * 1e-6 : 1.0e9;
      ndone = ndone + 1;
    end
  end

  integer j, nbad;
  real    worst;
  initial begin
    wait (ndone == NOFF);
    nbad = 0; worst = 0.0;
    for (j = 0; j < NOFF; j++) begin
      if (locked[j])
        $display("offset %.1f ns: lock %.2f us, slips %0d, phase after alignment %.1f ps, fine word saturated %0d cycles, last window %.2f ppm",
                 0.5 + j, lock_us[j], slips[j], err_start[j], nsat[j], ppm_last[j]);
      else
        $display("offset %.1f ns: NO LOCK, slips %0d, phase after alignment %.1f ps, fine word saturated %0d cycles, last window %.2f ppm",
                 0.5 + j, slips[j], err_start[j], nsat[j], ppm_last[j]);
      if (pbad[j] != 0) $display("offset %.1f ns: p outside 7..10 on %0d cycles", 0.5 + j, pbad[j]);
      if (!locked[j] || slips[j] > 1 || pbad[j] != 0) nbad++;
      else if (lock_us[j] > worst) worst = lock_us[j];
    end
    if (nbad == 0)
      $display("RESULT PASS worst_lock_us=%.2f over %0d offsets, channel %0d", worst, NOFF, CH);
    else
      $display("RESULT FAIL %0d of %0d offsets unlocked, slipped more than once or p out of 7..10 (worst_lock_us of the rest %.2f), channel %0d",
               nbad, NOFF, worst, CH);
    $finish;
  end
endmodule
