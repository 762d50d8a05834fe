`timescale 1ps/1fs
// The routed belfry_logic in the closed-loop bench's place of belfry_cosim. Its reset values are
// the chip's, so the register port sets what the co-simulation's parameters set: the band and
// fine overrides (band 32, fine 24). The seq's bias and DCO waits stay the chip's (3 us).
module belfry_cosim (
  input  logic [3:0]  din,
  output logic [26:0] dout
);
  localparam logic [15:0] OVR = {6'd24, 6'd32, 1'b0, 1'b0, 2'b11};

  logic ckref, ckdiv, early, rst_n;
  assign {rst_n, early, ckdiv, ckref} = din;

  logic [5:0]  c, f;
  logic [3:0]  p;
  logic [9:0]  d;
  logic        cnt_en, bias_en, dco_en, lock;
  logic [15:0] rdata;
  logic        wr = 1'b0;
  logic [3:0]  addr = 4'h0;
  logic [15:0] wdata = 16'h0;

  belfry_logic dut (
    .ckref(ckref), .ckdiv(ckdiv), .early(early), .rst_n(rst_n),
    .wr(wr), .addr(addr), .wdata(wdata), .rdata(rdata),
    .k(8'h00), .c(c), .f(f), .p(p), .d(d), .cnt_en(cnt_en),
    .bias_en(bias_en), .dco_en(dco_en), .lock(lock)
  );

  assign dout = {cnt_en, d, p, f, c};

  // OVR written on the second reference edge after reset
  initial begin
    @(posedge rst_n);
    repeat (2) @(negedge ckref);
    {wr, addr, wdata} = {1'b1, 4'h9, OVR};
    @(negedge ckref);
    wr = 1'b0;
  end
endmodule
