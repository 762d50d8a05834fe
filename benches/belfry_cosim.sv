`timescale 1ps/1fs
// belfry_cosim: the testbench top that puts the product's logic (belfry_logic) into ngspice's
// d_cosim and into the closed-loop RTL cases. It only packs the ports into one input and one output
// vector and sets the register block's reset values; with the state list (belfry_state.svh,
// and belfry_force.svh, written by benches/state_list.py) it can also dump the logic's registers and deposit them.
//
// d_cosim maps a vector's bits MSB first: din = {rst_n, early, ckdiv, ckref},
// dout = {cnt_en, d[9:0], p[3:0], f[5:0], c[5:0]}.
//
// DUMP = 1 writes state.log in the working folder: a header `# t_fs NAME ...` and one row a ckdiv
// rising edge, 1 ps after it, with every register of belfry_logic. DEPOSIT = 1 reads state.in (that
// header and one row) and at the rise of rst_n forces each register to its value and releases it
// in the same time step, so the logic goes on from that state at its next clock edge. Both need
// +define+BELFRY_STATE and the list's folder on the include path.
//
// In the co-simulated decks and around the RTL plant the bias and the DCO run from time zero, so
// the sequencer's bias and DCO waits are 2 reference cycles here (200 and 100 in the product).
// The reference count's settling window, which the detector cannot hold, is modelled here.
module belfry_cosim #(
  parameter int BAND       = 32,       // band override
  parameter int FINE       = 32,       // fine word override (the preset)
  parameter int FRAC       = 26214,    // round(frac 2^16); the channel is set from it
  parameter int KP         = 9830,     // acquisition set, 2.14
  parameter int KI         = 617,
  parameter int KP_TRK     = 1229,     // tracking set
  parameter int KI_TRK     = 10,
  parameter int DTC_GAIN   = 87432,    // DTC codes a period of I, 10.8
  parameter int DTC_OFFSET = 65536,    // periods of I, s2.16
  parameter int OVR_DTC    = 0,        // 1: the DTC gain held at DTC_GAIN (no LMS)
  parameter int OPEN_LOOP  = 0,        // 1: the loop open (regs' OVR bit 3)
  parameter int T_BIAS     = 2,        // seq's waits, reference cycles (see below)
  parameter int T_DCO      = 2,
  parameter int DUMP       = 0,
  parameter int DEPOSIT    = 0
) (
  input  logic [3:0]  din,
  output logic [26:0] dout
);
  localparam int CHAN = 10 + (FRAC * 20 + 32768) / 65536;
  localparam logic [15:0] OVR = {6'(FINE), 6'(BAND), 1'(OPEN_LOOP), 1'(OVR_DTC), 2'b11};

  logic ckref, ckdiv, early, rst_n;
  assign {rst_n, early, ckdiv, ckref} = din;

  logic [5:0] c, f;
  logic [3:0] p;
  logic [9:0] d;
  logic       cnt_en, bias_en, dco_en, lock;
  logic [15:0] rdata;

  belfry_logic #(
    .DTC_OFFSET(DTC_OFFSET), .T_BIAS(T_BIAS), .T_DCO(T_DCO),
    .CHAN_RESET(5'(CHAN)), .OVR_RESET(OVR),
    .KP_ACQ_RESET(16'(KP)), .KI_ACQ_RESET(16'(KI)),
    .KP_TRK_RESET(16'(KP_TRK)), .KI_TRK_RESET(16'(KI_TRK)),
    .DTC_RESET(16'((DTC_GAIN + 2) / 4))
  ) dut (
    .ckref(ckref), .ckdiv(ckdiv), .early(early), .rst_n(rst_n),
    .wr(1'b0), .addr(4'h0), .wdata(16'h0), .rdata(rdata),
    .k(8'h00), .c(c), .f(f), .p(p), .d(d), .cnt_en(cnt_en),
    .bias_en(bias_en), .dco_en(dco_en), .lock(lock)
  );

  assign dout = {cnt_en, d, p, f, c};

  initial begin
    if (CHAN < 11 || CHAN > 26 || dut.u_seq.chan_frac(5'(CHAN)) != 16'(FRAC))
      $fatal(1, "belfry_cosim: FRAC %0d is no channel's fraction", FRAC);
  end

  // The reference count's settling (RV-07): the count reaches the synchroniser T_SETTLE after
  // ckref's edge, a pessimistic clock-to-q, so a ckdiv edge inside that window must read the
  // old count. We put the first synchroniser flop back to it 1 ps after such an edge. The
  // wrapper is also synthesised for the logic's power, which leaves this model out.
`ifndef SYNTHESIS
  localparam real T_SETTLE = 500.0;
  logic [7:0] count_now = '0, count_old = '0;
  real        t_count = -1.0e9;
  always @(dut.u_det.g_ref) begin
    count_old = count_now;
    count_now = dut.u_det.g_ref;
    t_count   = $realtime;
  end
  always @(posedge ckdiv) if (dut.u_det.rst_div_n && $realtime - t_count < T_SETTLE) begin
    #1 dut.u_det.g_s1 = count_old;
  end
`endif

`ifdef BELFRY_STATE
  // dump
  integer dump_fd;
  initial if (DUMP) begin
    dump_fd = $fopen("state.log", "w");
    if (dump_fd == 0) $fatal(1, "belfry_cosim: cannot write state.log");
    $fwrite(dump_fd, "# t_fs");
`define BELFRY_REG(name, i) $fwrite(dump_fd, " %s", `"name`");
`include "belfry_state.svh"
`undef BELFRY_REG
    $fwrite(dump_fd, "\n");
  end
  always @(posedge ckdiv) if (DUMP) begin
    #1;
    $fwrite(dump_fd, "%0.0f", $realtime * 1000.0);
`define BELFRY_REG(name, i) $fwrite(dump_fd, " %0d", dut.name);
`include "belfry_state.svh"
`undef BELFRY_REG
    $fwrite(dump_fd, "\n");
    $fflush(dump_fd);
  end

  // deposit: the row is read at time 0, the registers forced at the rise of rst_n
  integer in_fd, got;
  logic [8*8192-1:0] header, expected;
  real t_row;
`include "belfry_values.svh"
  initial if (DEPOSIT) begin
    in_fd = $fopen("state.in", "r");
    if (in_fd == 0) $fatal(1, "belfry_cosim: no state.in to deposit");
    got = $fgets(header, in_fd);
    expected = "# t_fs";
`define BELFRY_REG(name, i) expected = {expected, " ", `"name`"};
`include "belfry_state.svh"
`undef BELFRY_REG
    expected = {expected, "\n"};
    if (header != expected)
      $fatal(1, "belfry_cosim: state.in's header is not this logic's register list");
    got = $fscanf(in_fd, "%f", t_row);
    if (got != 1) $fatal(1, "belfry_cosim: state.in has no row");
`define BELFRY_REG(name, i) \
    got = $fscanf(in_fd, "%d", state_``i); \
    if (got != 1) $fatal(1, "belfry_cosim: state.in has no value for %s", `"name`");
`include "belfry_state.svh"
`undef BELFRY_REG
    $fclose(in_fd);
  end
  always @(posedge rst_n) if (DEPOSIT) begin
`include "belfry_force.svh"
    #0;
`define BELFRY_REG(name, i) release dut.name;
`include "belfry_state.svh"
`undef BELFRY_REG
    // the deposited count has long settled
    #0;
    count_old = dut.u_det.g_ref;
    count_now = dut.u_det.g_ref;
    t_count   = -1.0e9;
  end
`else
  initial if (DUMP || DEPOSIT) $fatal(1, "belfry_cosim: DUMP and DEPOSIT need +define+BELFRY_STATE");
`endif
endmodule
