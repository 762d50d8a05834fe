// mmd_b: behavioural multi-modulus divider, the stand-in for analog/mmd.sp while the loop is
// closed on behavioural blocks.
//
// ngspice 45 runs one d_cosim instance per process (a second one, of either engine, crashes it;
// see Design failures), and the loop's logic is that instance. So the behavioural divider runs
// inside the same co-simulation: mmd_b_cosim wraps the logic's top belfry_cosim with this divider,
// taking I (as a digital level) as one more input and giving ckdiv as one more output.
//
// The divider counts rising edges of I; N = 16 + p. Like the transistor divider, which takes p up
// to 3 ns after ckdiv rises, it samples p eight I cycles (3.3 ns) into a division, so a p set by the
// logic on ckdiv's rising edge sets the division that this edge starts. ckdiv is high for the first
// half of each division.
`timescale 1ps/1fs
module mmd_b (
  input  wire       ck_i,     // I, from the quad
  input  wire [3:0] p,        // N - 16, from the logic
  output reg        ckdiv
);
  reg [4:0] count = 5'd0;
  reg [4:0] n = 5'd24;
  wire [4:0] next = count + 5'd1;
  initial ckdiv = 1'b0;
  always @(posedge ck_i) begin
    if (next >= n) begin
      count <= 5'd0;
      ckdiv <= 1'b1;
    end else begin
      count <= next;
      if (next == 5'd8) n <= 5'd16 + {1'b0, p};
      if (next >= {1'b0, n[4:1]}) ckdiv <= 1'b0;
    end
  end
endmodule

// The co-simulated top when the divider is behavioural: din[4] is I; din[3:0] and dout[26:0] are
// belfry_cosim's; dout[27] is ckdiv, which also clocks the logic directly. Its parameters pass
// straight to belfry_cosim (iverilog -P sets a root module's parameters only).
module mmd_b_cosim #(
  parameter int BAND = 32, FINE = 32, FRAC = 26214, KP = 9830, KI = 512,
  parameter int DTC_GAIN = 87432, DTC_OFFSET = 65536
) (
  input  wire [4:0]  din,
  output wire [27:0] dout
);
  wire ckdiv;
  wire [26:0] logic_out;
  mmd_b divider (.ck_i(din[4]), .p(logic_out[15:12]), .ckdiv(ckdiv));
  belfry_cosim #(.BAND(BAND), .FINE(FINE), .FRAC(FRAC), .KP(KP), .KI(KI), .DTC_GAIN(DTC_GAIN),
                 .DTC_OFFSET(DTC_OFFSET)) logic_top (.din({din[3], din[2], ckdiv, din[0]}), .dout(logic_out));
  assign dout = {ckdiv, logic_out};
endmodule
