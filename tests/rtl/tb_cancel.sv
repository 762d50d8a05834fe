`timescale 1ps/1fs
// cancellation: belfry_cosim with its filter frozen (KP = KI = 0) drives a behavioural
// fractional-N divider whose DCO phase is ideal, exactly N = 24.40 on average (2.44 GHz at I),
// and an ideal DTC of the right gain (LSB 1.2 ps; DTC_GAIN = T_I / LSB = 341.53 codes a period).
// With d from dtc_code, ckdiv minus ref_d must stay constant to within one DTC LSB once
// phase_align has finished (its trim frozen, 'settled'): this proves the residue's sign, its
// edge and the DTC's latency.
// Without the DTC the same edges wander over the MASH's two periods of I (printed).
module tb_cancel;
  localparam int  FRAC = 26214;
  localparam real F_I  = (24.0 + FRAC / 65536.0) * 100.0e6;
  localparam real LSB  = 1.2;
  localparam int  NCYC = 20000;

  logic [3:0]  din;
  logic [26:0] dout;
  logic        ckref, ckdiv, early, rst_n;
  assign din = {rst_n, early, ckdiv, ckref};

  belfry_cosim #(.BAND(32), .FINE(32), .FRAC(FRAC), .KP(0), .KI(0), .OVR_DTC(1),
                 .DTC_GAIN(87432), .DTC_OFFSET(65536)) dut (.din(din), .dout(dout));

  // kdco = 0: the DCO sits at 2 F_I whatever f says
  plant #(.T_REF0(1000.0), .T_DTC0(100.0), .LSB_PS(LSB), .F0_HZ(2.0 * F_I), .KDCO_HZ(0.0),
          .T_DIV0(1100.0 + 1300.0))
    u_plant (.ckref(ckref), .ckdiv(ckdiv), .early(early),
             .p(dout[15:12]), .f(dout[11:6]), .d(dout[25:16]));

  real    emin, emax, rmin, rmax, raw;
  integer k;

  initial begin
    rst_n = 1'b0;
    #25000 rst_n = 1'b1;
    wait (dut.dut.settled);
    repeat (20) @(u_plant.refd_ev);
    emin = 1e9; emax = -1e9; rmin = 1e9; rmax = -1e9;
    for (k = 0; k < NCYC; k++) begin
      @(u_plant.refd_ev);
      if (u_plant.err_ps < emin) emin = u_plant.err_ps;
      if (u_plant.err_ps > emax) emax = u_plant.err_ps;
      raw = u_plant.err_ps + dout[25:16] * LSB;          // the same edge against ref + T_DTC0
      if (raw < rmin) rmin = raw;
      if (raw > rmax) rmax = raw;
    end
    $display("ckdiv - ref_d: %.3f .. %.3f ps (span %.3f ps, DTC LSB %.1f ps) over %0d cycles",
             emin, emax, emax - emin, LSB, NCYC);
    $display("without the DTC: span %.1f ps", rmax - rmin);
    if (emax - emin <= LSB + 0.01) $display("RESULT PASS span_ps=%.3f", emax - emin);
    else                           $display("RESULT FAIL span_ps=%.3f", emax - emin);
    $finish;
  end
endmodule
