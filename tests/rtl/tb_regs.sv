`timescale 1ps/1fs
// regs: the register port. Reset values read back; every register written and read; CHAN takes
// 11..26 only: each of the 65536 values written from a good channel, a value outside 11..26
// (the 16-bit word whole, e.g. 0x8012) leaves CHAN as it was and sets STATUS.refused, which a
// write of 1 to STATUS bit 6 clears; CHAN's output never leaves 11..26. LOL_RUN resets to 200;
// STATUS bit 13 reads cal_fail. The loop's words: a stand-in for the ckdiv side takes each
// transfer 3 cycles after its toggle and acknowledges it; after every write, and after a burst of
// writes to one word on consecutive cycles, each copy equals its register.
module tb_regs;
  logic        clk = 1'b0, rst_n, wr = 1'b0;
  logic [3:0]  addr = '0;
  logic [15:0] wdata = '0, rdata;
  logic [4:0]  chan;
  logic        fixed_mode, ovr_band, ovr_fine, ovr_dtc, open_loop;
  logic [15:0] kp_acq, ki_acq, kp_trk, ki_trk, kp_fix, ki_fix, mu, dtc_gain;
  logic [5:0]  band_ovr, fine_ovr;
  logic [7:0]  lol_run;
  logic        cfg_req, cfg_ack = 1'b0;
  logic [3:0]  cfg_index;
  logic [15:0] cfg_data;
  logic [15:0] copy [0:9];
  integer      transfers = 0;
  integer      fails = 0, refused = 0, accepted = 0, bad_chan = 0, i;

  regs dut (
    .clk(clk), .rst_n(rst_n), .wr(wr), .addr(addr), .wdata(wdata), .rdata(rdata),
    .chan(chan), .fixed_mode(fixed_mode), .kp_acq(kp_acq), .ki_acq(ki_acq), .kp_trk(kp_trk),
    .ki_trk(ki_trk), .kp_fix(kp_fix), .ki_fix(ki_fix), .mu(mu), .ovr_band(ovr_band),
    .ovr_fine(ovr_fine), .ovr_dtc(ovr_dtc), .open_loop(open_loop), .band_ovr(band_ovr),
    .fine_ovr(fine_ovr), .dtc_gain(dtc_gain), .lol_run(lol_run), .cfg_req(cfg_req),
    .cfg_index(cfg_index), .cfg_data(cfg_data), .cfg_ack_s(cfg_ack), .st_state(4'd8),
    .st_locked(1'b1), .st_tracking(1'b1), .st_band(6'd29), .st_fine(6'd33), .st_cal_fail(1'b1)
  );
  always #5000 clk = ~clk;

  // the ckdiv side's stand-in
  always @(cfg_req) if (rst_n) begin
    repeat (3) @(posedge clk);
    copy[cfg_index] = cfg_data;
    transfers++;
    cfg_ack = cfg_req;
  end
  task automatic check_copies();
    logic [15:0] r;
    repeat (40) @(negedge clk);
    for (int j = 0; j < 10; j++) begin
      rreg((j == 9) ? 4'hD : 4'(j + 2), r);
      if (copy[j] !== r) begin fails++; $display("copy %0d %h, register %h", j, copy[j], r); end
    end
  endtask

  task automatic wreg(input logic [3:0] a, input logic [15:0] v);
    @(negedge clk); wr = 1'b1; addr = a; wdata = v;
    @(negedge clk); wr = 1'b0;
  endtask
  task automatic rreg(input logic [3:0] a, output logic [15:0] v);
    @(negedge clk); addr = a;
    @(negedge clk); v = rdata;
  endtask

  logic [15:0] v, want;
  always @(posedge clk) if (rst_n && (chan < 5'd11 || chan > 5'd26)) bad_chan++;

  initial begin
    rst_n = 1'b0;
    #20000 rst_n = 1'b1;
    rreg(4'h0, v); if (v != 16'd18)    begin fails++; $display("CHAN reset %0d", v); end
    rreg(4'h2, v); if (v != 16'd9830)  begin fails++; $display("KP_ACQ reset %0d", v); end
    rreg(4'hA, v); if (v != 16'd21858) begin fails++; $display("DTC_GAIN reset %0d", v); end
    rreg(4'hB, v);
    if (v != {2'd0, 1'b1, 6'd29, 1'b0, 1'b1, 1'b1, 4'd8}) begin fails++; $display("STATUS %h", v); end
    rreg(4'hC, v); if (v != 16'd33)    begin fails++; $display("FINE %0d", v); end
    rreg(4'hD, v); if (v != 16'd200)   begin fails++; $display("LOL_RUN reset %0d", v); end
    for (i = 0; i < 10; i++) begin
      rreg((i == 9) ? 4'hD : 4'(i + 2), v);
      copy[i] = v;
    end
    // every writable register
    for (i = 1; i <= 10; i++) begin
      want = (i == 1) ? 16'd1 : 16'(16'hA5C3 ^ (i * 16'h1111));
      wreg(4'(i), want);
      rreg(4'(i), v);
      if (v != want) begin fails++; $display("reg %0d wrote %h read %h", i, want, v); end
    end
    wreg(4'hD, 16'hFFFF);
    rreg(4'hD, v); if (v != 16'h00FF) begin fails++; $display("LOL_RUN wrote ffff read %h", v); end
    check_copies();
    // a burst: KP_TRK on four consecutive cycles, MU between
    @(negedge clk); wr = 1'b1; addr = 4'h4; wdata = 16'h1111;
    @(negedge clk); wdata = 16'h2222;
    @(negedge clk); addr = 4'h8; wdata = 16'h3333;
    @(negedge clk); addr = 4'h4; wdata = 16'h4444;
    @(negedge clk); wr = 1'b0;
    check_copies();
    if (copy[2] != 16'h4444 || copy[6] != 16'h3333) begin fails++; $display("burst"); end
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
      $display("RESULT PASS accepted=%0d refused=%0d chan_out_of_range_cycles=0 transfers=%0d",
               accepted, refused, transfers);
    else
      $display("RESULT FAIL fails=%0d accepted=%0d refused=%0d chan_out_of_range_cycles=%0d",
               fails, accepted, refused, bad_chan);
    $finish;
  end
endmodule
