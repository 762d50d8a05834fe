`timescale 1ps/1fs
// DTC code timing (RV-15): belfry_cosim around the behavioural plant at channel 11 (N = 24.05,
// ratios 23..26), the fine word at its lock value, ckdiv high for 12 periods of I (the mmd's
// fixed high time), 20 us. On every ckdiv cycle after reset the bench checks:
//   1. the DTC's multiplier input (dtc_code's e, the residue one division ahead) changes only at
//      ckdiv's rising edges, so each product has a whole cycle before its register (code_q)
//      takes it at the next rising edge; code_q changes only at rising edges;
//   2. d changes only at ckdiv's falling edges, and then takes one of the two codes registered at
//      the rising edge before, code_lo_q if early_q (early captured at that fall) is high, else
//      code_q (a register move and a two-way choice, no arithmetic in the half cycle);
//   3. d changes at least 2 ns after the reference edge that the DTC delayed last and at least
//      2 ns before the next (the DTC's quiet window), once phase_align has found ref_d's window
//      (acq); before that, while ckdiv still walks toward ref_d from 3 ns off, its falling edge
//      can lie near a reference edge and a disturbed ref_d edge only delays the walk: those
//      changes are counted and printed, not judged;
//   4. the DTC follows the divider: at each reference edge the change of d since the edge before,
//      times the LSB, equals the change of ckdiv's displacement from its ideal fractional edge
//      (counted by the plant in periods of I) within 1.5 LSB, once phase_align is done (its trim
//      frozen, 'settled').
// Prints the counts of each kind of violation.
module tb_dtc_timing;
  localparam int    FRAC    = 3277;                                  // channel 11
  localparam int    FINE    = 32;
  localparam real   KDCO    = 340.0e3;
  localparam real   N_MEAN  = 24.0 + FRAC / 65536.0;
  localparam real   F_I     = N_MEAN * 100.0e6;
  localparam real   T_I     = 1.0e12 / F_I;
  localparam real   F0      = 2.0 * F_I + FINE * KDCO;
  localparam real   LSB     = 1.2;
  localparam int    DTC_G   = $rtoi(T_I / LSB * 256.0 + 0.5);        // the DTC's gain at channel 11
  localparam int    NCYC    = 2000;

  logic [3:0]  din;
  logic [26:0] dout;
  logic        ckref, ckdiv, early, rst_n;
  assign din = {rst_n, early, ckdiv, ckref};

  belfry_cosim #(.BAND(32), .FINE(FINE), .FRAC(FRAC), .KP(9830), .KI(617),
                 .DTC_GAIN(DTC_G), .DTC_OFFSET(65536)) dut (.din(din), .dout(dout));
  plant #(.T_REF0(1000.0), .T_DTC0(100.0), .LSB_PS(LSB), .F0_HZ(F0), .KDCO_HZ(KDCO),
          .T_DIV0(4100.0), .HIGH_I(12.0))
    u_plant (.ckref(ckref), .ckdiv(ckdiv), .early(early),
             .p(dout[15:12]), .f(dout[11:6]), .d(dout[25:16]));

  real    t_rise = -1.0, t_fall = -1.0, t_ref = -1.0e9;
  integer bad_e = 0, bad_code = 0, bad_d = 0, bad_val = 0, bad_quiet = 0, bad_follow = 0;
  integer n_d = 0, n_follow = 0, k = 0, far_quiet = 0;
  logic [9:0] code_at_rise, lo_at_rise;
  logic       run = 1'b0;

  initial begin
    rst_n = 1'b0;
    #25000 rst_n = 1'b1;
  end
  always @(posedge ckdiv) begin t_rise = $realtime; #1 code_at_rise = dut.dut.u_dtc.code_q; lo_at_rise = dut.dut.u_dtc.code_lo_q; end
  always @(negedge ckdiv) t_fall = $realtime;
  always @(posedge ckref) t_ref = $realtime;

  // 1: the multiplier's input and the code register move only at rising edges
  always @(dut.dut.u_dtc.e)      if (run && $realtime != t_rise) bad_e++;
  always @(dut.dut.u_dtc.code_q) if (run && $realtime != t_rise) bad_code++;
  // 2 and 3: d moves only at falling edges, to the code registered before, in the quiet window
  always @(dout[25:16]) if (run) begin
    n_d++;
    #0;
    if ($realtime != t_fall) bad_d++;
    if (dout[25:16] !== (dut.dut.early_q ? lo_at_rise : code_at_rise)) bad_val++;
    if ($realtime - t_ref < 2000.0 || t_ref + 10000.0 - $realtime < 2000.0) begin
      if (dut.dut.acq) bad_quiet++;
      else         far_quiet++;
    end
  end

  // 4: d follows ckdiv's displacement from the ideal fractional edge, edge by edge
  // Displacement of ckdiv's rising edge m from the ideal grid m N_MEAN, in periods of I (up to a
  // constant): the plant's count of periods of I at that edge less the ideal. At an edge the
  // plant's cyc_i still holds the count at that edge (it adds the new cycle 1 ps later).
  real disp, disp_prev, dd_prev, disp_last;
  integer m = 0;
  logic have_prev = 1'b0;
  always @(posedge ckdiv) begin m++; disp_last = u_plant.cyc_i - m * N_MEAN; end
  always @(u_plant.refd_ev) if (run && dut.dut.settled) begin
    // the ckdiv rising edge that this ref_d meets is the nearest one, the last or the next
    // (within 1 ps after an edge the plant's t_next is still that edge: the last one is nearest)
    if (u_plant.t_next > u_plant.t_refd &&
        u_plant.t_next - u_plant.t_refd < u_plant.t_refd - u_plant.t_rise)
      disp = u_plant.cyc_i - (m + 1) * N_MEAN;
    else
      disp = disp_last;
    if (have_prev) begin
      n_follow++;
      if (((dout[25:16] - dd_prev) * LSB - (disp - disp_prev) * T_I) > 1.5 * LSB ||
          ((disp - disp_prev) * T_I - (dout[25:16] - dd_prev) * LSB) > 1.5 * LSB)
        bad_follow++;
    end
    disp_prev = disp; dd_prev = dout[25:16]; have_prev = 1'b1;
  end

  initial begin
    wait (rst_n);
    repeat (3) @(posedge ckdiv);
    run = 1'b1;
    repeat (NCYC) @(posedge ckdiv);
    $display("%0d changes of d: off a falling edge %0d, not the code registered before %0d, inside the DTC's 2 ns of a reference edge %0d (and %0d before acq, not judged)",
             n_d, bad_d, bad_val, bad_quiet, far_quiet);
    $display("multiplier input off a rising edge %0d, code register off a rising edge %0d; d against the divider's displacement: %0d of %0d edges off by more than 1.5 LSB",
             bad_e, bad_code, bad_follow, n_follow);
    if (n_d > 100 && n_follow > 100 && bad_d + bad_val + bad_quiet + bad_e + bad_code + bad_follow == 0)
      $display("RESULT PASS d_changes=%0d all on falling edges from a registered code, quiet window kept", n_d);
    else
      $display("RESULT FAIL violations: fall %0d value %0d quiet %0d e %0d code %0d follow %0d (of %0d changes)",
               bad_d, bad_val, bad_quiet, bad_e, bad_code, bad_follow, n_d);
    $finish;
  end
endmodule
