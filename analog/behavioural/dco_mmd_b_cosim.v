// dco_mmd_b_cosim: the co-simulated top of the settling run, the logic with the behavioural plant.
//
// ngspice 45 runs one d_cosim instance a process, so the plant (analog/behavioural/dco_mmd_b.v)
// sits inside the logic's co-simulation. din[0] is ckref, din[1] early, din[2] rst_n; dout[26:0]
// are belfry_cosim's, dout[27] is ckdiv, which also clocks the logic directly, and dout[28] the
// plant's step guard. The parameters
// pass straight to belfry_cosim (iverilog -P sets a root module's parameters only).
`timescale 1ps/1fs
module dco_mmd_b_cosim #(
  parameter int BAND = 32, FINE = 32, FRAC = 26214, KP = 9830, KI = 617,
  parameter int KP_TRK = 1229, KI_TRK = 10,
  parameter int DTC_GAIN = 87432, DTC_OFFSET = 65536,
  parameter int OVR_DTC = 0, OPEN_LOOP = 0, T_BIAS = 2, T_DCO = 2, DUMP = 0, DEPOSIT = 0
) (
  input  wire [2:0]  din,
  output wire [28:0] dout
);
  wire        ckdiv, guard;
  wire [26:0] logic_out;

  belfry_cosim #(.BAND(BAND), .FINE(FINE), .FRAC(FRAC), .KP(KP), .KI(KI), .KP_TRK(KP_TRK),
                 .KI_TRK(KI_TRK), .DTC_GAIN(DTC_GAIN), .DTC_OFFSET(DTC_OFFSET), .OVR_DTC(OVR_DTC),
                 .OPEN_LOOP(OPEN_LOOP), .T_BIAS(T_BIAS), .T_DCO(T_DCO), .DUMP(DUMP), .DEPOSIT(DEPOSIT))
    logic_top (.din({din[2], din[1], ckdiv, din[0]}), .dout(logic_out));

  dco_mmd_b plant (.c(logic_out[5:0]), .f(logic_out[11:6]), .p(logic_out[15:12]), .ckdiv(ckdiv),
                   .guard(guard));

  assign dout = {guard, ckdiv, logic_out};
endmodule
