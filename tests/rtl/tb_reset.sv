`timescale 1ps/1fs
// Reset test: belfry_logic around plant_bands from reset through lock. Every output bit is sampled
// 1 ps after each edge of ckref and of ckdiv, and after each register read, and every sample that
// is x or z is counted against its output. The register port reads each address in turn.
module tb_reset;
  localparam int  LOCK_US  = 60;              // reset to lock, at most
  localparam int  AFTER_US = 5;               // tracking sampled after lock

  logic        ckref, ckdiv, early, rst_n;
  logic        wr = 1'b0;
  logic [3:0]  addr = '0;
  logic [15:0] wdata = '0, rdata;
  logic [7:0]  k;
  logic [5:0]  c, f;
  logic [3:0]  p;
  logic [9:0]  d;
  logic        cnt_en, bias_en, dco_en, lock;

  belfry_logic #(.KF(118), .H_KHZ(4600), .S_KHZ(9200)) dut (
    .ckref(ckref), .ckdiv(ckdiv), .early(early), .rst_n(rst_n),
    .wr(wr), .addr(addr), .wdata(wdata), .rdata(rdata),
    .k(k), .c(c), .f(f), .p(p), .d(d), .cnt_en(cnt_en), .bias_en(bias_en), .dco_en(dco_en),
    .lock(lock)
  );
  plant_bands #(.KDCO_HZ(340.0e3), .LSB_PS(1.2), .SEED(3)) u_plant (
    .ckref(ckref), .ckdiv(ckdiv), .early(early), .k(k), .c(c), .f(f), .p(p), .d(d),
    .cnt_en(cnt_en), .dco_en(dco_en)
  );

  // per-output counts
  localparam int N_OUT = 9;
  string  names[N_OUT] = '{"rdata", "c", "f", "p", "d", "cnt_en", "bias_en", "dco_en", "lock"};
  integer unknown[N_OUT];
  integer samples = 0;
  logic   armed = 1'b0;

  task automatic sample();
    if (!armed) return;
    samples++;
    if ($isunknown(rdata))   unknown[0]++;
    if ($isunknown(c))       unknown[1]++;
    if ($isunknown(f))       unknown[2]++;
    if ($isunknown(p))       unknown[3]++;
    if ($isunknown(d))       unknown[4]++;
    if ($isunknown(cnt_en))  unknown[5]++;
    if ($isunknown(bias_en)) unknown[6]++;
    if ($isunknown(dco_en))  unknown[7]++;
    if ($isunknown(lock))    unknown[8]++;
  endtask

  always @(ckref)  begin #1; sample(); end
  always @(ckdiv)  begin #1; sample(); end

  // register reads, one address every four reference cycles
  always begin
    repeat (4) @(negedge ckref);
    addr = addr + 1'b1;
    @(negedge ckref); @(negedge ckref);
    #1 sample();
  end

  integer i, total;
  real    t_lock;
  initial begin
    foreach (unknown[i]) unknown[i] = 0;
    rst_n = 1'b0;
    // reset applied: sampling starts at the first reference edge after it
    @(posedge ckref);
    armed = 1'b1;
    #25000 rst_n = 1'b1;
    t_lock = -1.0;
    fork
      begin : wait_lock
        @(posedge lock);
        t_lock = $realtime * 1e-6;
      end
      begin : limit
        #(LOCK_US * 1000000);
      end
    join_any
    disable fork;
    if (t_lock > 0) #(AFTER_US * 1000000);
    total = 0;
    for (i = 0; i < N_OUT; i++) begin
      $display("UNKNOWN %s %0d", names[i], unknown[i]);
      total += unknown[i];
    end
    $display("SAMPLES %0d", samples);
    if (t_lock < 0)
      $display("RESULT FAIL no lock within %0d us, unknown=%0d", LOCK_US, total);
    else if (total != 0)
      $display("RESULT FAIL unknown=%0d lock_us=%.2f samples=%0d", total, t_lock, samples);
    else
      $display("RESULT PASS unknown=0 lock_us=%.2f samples=%0d", t_lock, samples);
    $finish;
  end
endmodule
