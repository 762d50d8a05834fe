`timescale 1ps/1fs
// Development only: belfry_cosim with DUMP = 1 locked around the RTL plant, for the stand-in state row.
module standin_tb;
  parameter real F0 = 4.88691e9;
  parameter real KDCO = 354.127e3;
  parameter real T_DTC0 = 834.07;
  parameter real LSB = 1.1342;
  parameter int  KP = 9253;
  parameter int  KI = 581;
  parameter int  FINE = 20;
  parameter int  BAND = 28;
  localparam int DTC_G = $rtoi(1.0e12 / 2.44e9 / LSB * 256.0 + 0.5);
  logic rst_n;
  logic ckref, ckdiv, early;
  logic [26:0] dout;
  initial begin rst_n = 1'b0; #(30000) rst_n = 1'b1; end
  belfry_cosim #(.BAND(BAND), .FINE(FINE), .FRAC(26214), .KP(KP), .KI(KI), .DTC_GAIN(DTC_G),
                 .DTC_OFFSET(65536), .DUMP(1)) dut (.din({rst_n, early, ckdiv, ckref}), .dout(dout));
  plant #(.T_REF0(1000.0), .T_DTC0(T_DTC0), .LSB_PS(LSB), .F0_HZ(F0), .KDCO_HZ(KDCO),
          .T_DIV0(32000.0), .HIGH_I(12.0))
    u_plant (.ckref(ckref), .ckdiv(ckdiv), .early(early), .p(dout[15:12]), .f(dout[11:6]),
             .d(dout[25:16]));
  initial begin
    #(8000000);
    $display("end: state %0d locked %0d acc %0d f %0d err_ps %f", dut.dut.u_seq.state,
             dut.dut.u_lock.locked, dut.dut.u_pi.acc_q, dout[11:6], u_plant.err_ps);
    $finish;
  end
endmodule
