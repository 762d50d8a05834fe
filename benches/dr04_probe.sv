`timescale 1ps/1fs
// dr04_probe: the co-simulated top of bench dr04 (benches/dr04.py). It is belfry_cosim as the loop
// deck runs it, with one more output bit: the early that belfry_cosim captured on ckdiv's falling
// edge (u.dut.early_q, read through its hierarchical name: the product's own flop, not a copy).
//   din[0] ckref, din[1] ckdiv, din[2] early, din[3] rst_n (as belfry_cosim)
//   dout[26:0] belfry_cosim's outputs, dout[27] early_q
module dr04_probe #(
  parameter int BAND       = 32,
  parameter int FINE       = 32,
  parameter int FRAC       = 26214,
  parameter int KP         = 9830,
  parameter int KI         = 617,
  parameter int DTC_GAIN   = 87432,
  parameter int DTC_OFFSET = 65536
) (
  input  logic [3:0]  din,
  output logic [27:0] dout
);
  logic [26:0] q;
  belfry_cosim #(.BAND(BAND), .FINE(FINE), .FRAC(FRAC), .KP(KP), .KI(KI), .DTC_GAIN(DTC_GAIN),
                 .DTC_OFFSET(DTC_OFFSET)) u (.din(din), .dout(q));
  assign dout = {u.dut.early_q, q};
endmodule
