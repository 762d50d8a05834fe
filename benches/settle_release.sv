`timescale 1ps/1fs
// settle_release: the settling run's co-simulated top in Icarus alone, to find when the loop's
// reset is released with the reference at a given phase. ckref crosses the logic's threshold 11 ps
// after each edge of the deck's reference (half its 20 ps ramp and the bridge's 1 ps).
module settle_release #(
  parameter int BAND = 32, FINE = 32, FRAC = 26214, KP = 9830, KI = 617,
  parameter int KP_TRK = 1229, KI_TRK = 10,
  parameter int DTC_GAIN = 87432, DTC_OFFSET = 65536,
  parameter int OVR_DTC = 0, OPEN_LOOP = 0, T_BIAS = 2, T_DCO = 2, DUMP = 0, DEPOSIT = 0,
  parameter longint T_RST_FS = 15000000,
  parameter longint T_REF_FS = 0,
  parameter longint T_STOP_FS = 500000000
);
  reg         ckref = 1'b0, early = 1'b0, rst_n = 1'bx;
  wire [28:0] dout;

  dco_mmd_b_cosim #(.BAND(BAND), .FINE(FINE), .FRAC(FRAC), .KP(KP), .KI(KI), .KP_TRK(KP_TRK),
                    .KI_TRK(KI_TRK), .DTC_GAIN(DTC_GAIN), .DTC_OFFSET(DTC_OFFSET),
                    .OVR_DTC(OVR_DTC), .OPEN_LOOP(OPEN_LOOP), .T_BIAS(T_BIAS), .T_DCO(T_DCO),
                    .DUMP(DUMP), .DEPOSIT(DEPOSIT))
    top (.din({rst_n, early, ckref}), .dout(dout));

  // rst_n falls at 1 ps, so the asynchronous resets see an edge as they do in the deck
  initial begin
    #1.0;
    rst_n = 1'b0;
    #(T_RST_FS / 1000.0 - 1.0);
    rst_n = 1'b1;
  end

  initial begin
    #(T_REF_FS / 1000.0 + 11.0);
    forever begin
      ckref = 1'b1;
      #5000.0;
      ckref = 1'b0;
      #5000.0;
    end
  end

  always @(posedge top.logic_top.dut.rst_loop_n) begin
    $display("release %.4f", $realtime);
    $finish;
  end

  initial begin
    #(T_STOP_FS / 1000.0);
    $display("release none");
    $finish;
  end
endmodule
