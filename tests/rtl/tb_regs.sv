`timescale 1ps/1fs
// regs: the register port. Reset values read back; every register written and read; CHAN takes
// 11..26 only: each of the 65536 values written from a good channel, a value outside 11..26
// (the 16-bit word whole, e.g. 0x8012) leaves CHAN as it was and sets STATUS.refused, which a
// write of 1 to STATUS bit 6 clears; CHAN's output never leaves 11..26.
module tb_regs;
  logic        clk = 1'b0, rst_n, wr = 1'b0;
  logic [3:0]  addr = '0;
  logic [15:0] wdata = '0, rdata;
  logic [4:0]  chan;
  logic        fixed_mode, ovr_band, ovr_fine, ovr_dtc, open_loop;
  logic [15:0] kp_acq, ki_acq, kp_trk, ki_trk, kp_fix, ki_fix, mu, dtc_gain;
  logic [5:0]  band_ovr, fine_ovr;

  regs dut (
    .clk(clk), .rst_n(rst_n), .wr(wr), .addr(addr), .wdata(wdata), .rdata(rdata),
    .chan(chan), .fixed_mode(fixed_mode), .kp_acq(kp_acq), .ki_acq(ki_acq), .kp_trk(kp_trk),
    .ki_trk(ki_trk), .kp_fix(kp_fix), .ki_fix(ki_fix), .mu(mu), .ovr_band(ovr_band),
    .ovr_fine(ovr_fine), .ovr_dtc(ovr_dtc), .open_loop(open_loop), .band_ovr(band_ovr),
    .fine_ovr(fine_ovr), .dtc_gain(dtc_gain), .st_state(4'd8), .st_locked(1'b1),
    .st_tracking(1'b1), .st_band(6'd29), .st_fine(6'd33)
  );
  always #5000 clk = ~clk;

  task automatic wreg(input logic [3:0] a, input logic [15:0] v);
    @(negedge clk); wr = 1'b1; addr = a; wdata = v;
    @(negedge clk); wr = 1'b0;
  endtask
  task automatic rreg(input logic [3:0] a, output logic [15:0] v);
    @(negedge clk); addr = a;
    @(negedge clk); v = rdata;
  endtask

  integer fails = 0, refused = 0, accepted = 0, bad_chan = 0, i;
  logic [15:0] v, want;
  always @(posedge clk) if (rst_n && (chan < 5'd11 || chan > 5'd26)) bad_chan++;

  initial begin
    rst_n = 1'b0;
    #20000 rst_n = 1'b1;
    rreg(4'h0, v); if (v != 16'd18)    begin fails++; $display("CHAN reset %0d", v); end
    rreg(4'h2, v); if (v != 16'd9830)  begin fails++; $display("KP_ACQ reset %0d", v); end
    rreg(4'hA, v); if (v != 16'd21858) begin fails++; $display("DTC_GAIN reset %0d", v); end
    rreg(4'hB, v); if (v != {3'd0, 6'd29, 1'b0, 1'b1, 1'b1, 4'd8}) begin fails++; $display("STATUS %h", v); end
    rreg(4'hC, v); if (v != 16'd33)    begin fails++; $display("FINE %0d", v); end
    // every writable register
    for (i = 1; i <= 10; i++) begin
      want = (i == 1) ? 16'd1 : 16'(16'hA5C3 ^ (i * 16'h1111));
      wreg(4'(i), want);
      rreg(4'(i), v);
      if (v != want) begin fails++; $display("reg %0d wrote %h read %h", i, want, v); end
    end
    wreg(4'h9, 16'b101011_110101_1011);
    if (ovr_band != 1'b1 || ovr_fine != 1'b1 || ovr_dtc != 1'b0 || open_loop != 1'b1 ||
        band_ovr != 6'b110101 || fine_ovr != 6'b101011) begin fails++; $display("OVR fields"); end
    // CHAN: every 16-bit value, written from channel 20
    for (i = 0; i < 65536; i++) begin
      @(negedge clk); wr = 1'b1; addr = 4'h0; wdata = 16'd20;
      @(negedge clk); wdata = 16'(i);
      @(negedge clk); wr = 1'b0;
      if (i >= 11 && i <= 26) begin
        if (chan != 5'(i)) begin fails++; $display("CHAN %0d not taken", i); end
        accepted++;
      end else begin
        if (chan != 5'd20 || !dut.refused) begin fails++; if (fails < 10) $display("CHAN %0d taken", i); end
        refused++;
        @(negedge clk); wr = 1'b1; addr = 4'hB; wdata = 16'h0040;
        @(negedge clk); wr = 1'b0;
        if (dut.refused) fails++;
      end
    end
    if (fails == 0 && bad_chan == 0 && accepted == 16)
      $display("RESULT PASS accepted=%0d refused=%0d chan_out_of_range_cycles=0", accepted, refused);
    else
      $display("RESULT FAIL fails=%0d accepted=%0d refused=%0d chan_out_of_range_cycles=%0d",
               fails, accepted, refused, bad_chan);
    $finish;
  end
endmodule
