`timescale 1ps/1fs
// half cycle (second review, case 3): the false-lock trap of a detector that mixes the sampler
// with a cycle count. The closed loop of tb_closed_loop (belfry_cosim around the behavioural
// plant, channel 18, KP 9830 / KI 617) at the right frequency (fine word preset at its lock value,
// W_LOCK = 32.00 = FINE), ref to ref_d 1 ns (T_DTC0, plus d LSB_PS once the DTC code runs), and
// ckdiv's duty away from 50 %, so that its falling edge lies near ref_d when the loop starts:
//   LAG = 0: duty 45 %, ckdiv's rising edge 5.7 ns BEFORE ref_d (falling edge 1.2 ns before it);
//   LAG = 1: duty 55 %, ckdiv's rising edge 5.7 ns AFTER ref_d (falling edge 1.2 ns after it).
// "When the loop starts" is the ref_d edge whose early phase_align's search reads first (after
// the steps that undo the reset's shift); T_DIV0 below puts ckdiv's first edge where the reset's
// fixed number of N = 24 cycles (9.84 ns each) and those fixed steps bring it to that phase, and
// the bench checks the phase it finds there (within 50 ps, else the set-up itself fails).
// Passes when the loop ends locked at phase zero: the mean of the plant's err_ps (nearest ckdiv
// rising edge minus ref_d) over the last 1 us of a 10 us run (from the reset's release) within
// +-20 ps, and the slip count stops growing (no slip in the last 5 us). Prints the final mean
// phase error and the slip count.
module tb_half_cycle #(
  parameter bit LAG = 1'b0
);
  localparam int    FRAC    = 26214;
  localparam int    FINE    = 32;
  localparam real   W_LOCK  = 32.0;
  localparam real   KDCO    = 340.0e3;
  localparam real   F_I     = (24.0 + FRAC / 65536.0) * 100.0e6;   // 2439.99939 MHz
  localparam real   F0      = 2.0 * F_I + W_LOCK * KDCO;
  localparam int    KP      = 9830;
  localparam int    KI      = 617;
  localparam real   DUTY    = LAG ? 0.55 : 0.45;
  localparam real   T_DTC0  = 1000.0;
  localparam real   START   = LAG ? 5700.0 : -5700.0;   // target: ckdiv's rising edge - ref_d, ps
  // first ckdiv edge, ps: 5.7 ns from ref_d at the start, set from this bench's own start-phase
  // report (ref_d then lies at ref + 1 ns + d LSB, d = 341.5 (e + 1) once the DTC code runs)
  localparam real   T_DIV0  = LAG ? 10158.9 : 8595.0;
  localparam real   T_RUN   = 10.0e6;                   // 10 us
  localparam real   T_AVG   = 1.0e6;                    // last 1 us averaged
  localparam real   T_QUIET = 5.0e6;                    // last 5 us without slips

  logic [3:0]  din;
  logic [26:0] dout;
  logic        ckref, ckdiv, early, rst_n;
  assign din = {rst_n, early, ckdiv, ckref};

  belfry_cosim #(.BAND(32), .FINE(FINE), .FRAC(FRAC), .KP(KP), .KI(KI),
                 .DTC_GAIN(87432), .DTC_OFFSET(65536)) dut (.din(din), .dout(dout));

  plant #(.T_REF0(1000.0), .T_DTC0(T_DTC0), .LSB_PS(1.2), .F0_HZ(F0), .KDCO_HZ(KDCO),
          .T_DIV0(T_DIV0), .DUTY(DUTY))
    u_plant (.ckref(ckref), .ckdiv(ckdiv), .early(early),
             .p(dout[15:12]), .f(dout[11:6]), .d(dout[25:16]));

  real    t_rel, ph_refd, ph_start, err_align, sum_err, mean_err, err_min, err_max;
  integer slips, slips_late, n_avg, nsat;
  logic   ph_seen;

  initial begin
    rst_n = 1'b0;
    #25000 rst_n = 1'b1;
    t_rel = $realtime;
  end

  // phase of each ref_d edge: the rising edge before it (LAG = 0) or after it (LAG = 1)
  always @(u_plant.refd_ev)
    ph_refd = LAG ? (u_plant.t_next - u_plant.t_refd) : (u_plant.t_rise - u_plant.t_refd);

  // the edge whose early phase_align takes as its direction (old values at this rising edge)
  initial ph_seen = 1'b0;
  always @(posedge ckdiv)
    if (!ph_seen && dut.dut.rst_div_n && dut.dut.u_align.state == 2'd1 && !dut.dut.u_align.first) begin
      ph_start = ph_refd;
      ph_seen  = 1'b1;
    end

  always @(posedge dut.dut.start) begin            // residual once the last coarse step has landed
    repeat (2) @(u_plant.refd_ev);
    err_align = u_plant.err_ps;
  end

  initial begin slips = 0; slips_late = 0; nsat = 0; end
  always @(posedge ckdiv) if (dut.dut.u_pi.saturated) nsat = nsat + 1;   // shown, not judged
  always @(posedge ckdiv)
    if (dut.dut.slip) begin
      slips = slips + 1;
      if ($realtime > t_rel + T_RUN - T_QUIET) slips_late = slips_late + 1;
    end

  initial begin
    sum_err = 0.0; n_avg = 0; err_min = 1.0e9; err_max = -1.0e9;
    wait (rst_n);
    forever begin
      @(u_plant.refd_ev);
      if (u_plant.t_refd > t_rel + T_RUN - T_AVG) begin
        sum_err = sum_err + u_plant.err_ps;
        n_avg++;
        if (u_plant.err_ps < err_min) err_min = u_plant.err_ps;
        if (u_plant.err_ps > err_max) err_max = u_plant.err_ps;
      end
    end
  end

  logic ok_setup, ok;
  initial begin
    #(25000.0 + T_RUN);
    mean_err = sum_err / n_avg;
    ok_setup = ph_seen && (ph_start - START < 50.0) && (START - ph_start < 50.0);
    ok       = ok_setup && (mean_err <= 20.0) && (mean_err >= -20.0) && (slips_late == 0);
    $display("duty %.0f %%: ckdiv's rising edge - ref_d at the start %.1f ps (target %.0f); after alignment %.1f ps; fine word saturated %0d cycles",
             DUTY * 100.0, ph_start, START, err_align, nsat);
    $display("last 1 us: mean err %.2f ps (%.1f .. %.1f over %0d edges); slips %0d, %0d in the last 5 us; dn_rel %0d; acc %.4f",
             mean_err, err_min, err_max, n_avg, slips, slips_late, dut.dut.dn_rel,
             dut.dut.acc / 16384.0);
    if (!ok_setup)
      $display("RESULT FAIL set-up: start phase %.1f ps, not %.0f (adjust T_DIV0)", ph_start, START);
    else
      $display("RESULT %s mean_err_ps=%.2f slips=%0d", ok ? "PASS" : "FAIL", mean_err, slips);
    $finish;
  end
endmodule
