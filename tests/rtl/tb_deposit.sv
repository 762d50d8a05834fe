`timescale 1ps/1fs
// deposit: belfry_cosim's state deposit against an uninterrupted run. The logic is clocked by
// ideal ckref and ckdiv with early from a fixed pseudo-random sequence (one value a ckdiv edge,
// indexed by the edge's count since time 0, so both runs see the same stimulus). PHASE 0 runs
// from reset with DUMP and writes each edge's outputs to outputs.log; PHASE 1 starts at the row
// of edge K (state.in), rst_n rising 1 ps after that edge, and checks c, f, p, d and cnt_en at
// every later edge against outputs.log.
module tb_deposit #(
  parameter int PHASE = 0,
  parameter int K     = 600,      // the edge deposited (the loop acquiring by then)
  parameter int EDGES = 900
);
  localparam real T_REF = 10000.0;
  localparam real T_DIV = 9994.0;  // ckdiv a little fast: ref_d and ckdiv drift past each other

  logic ckref = 1'b0, ckdiv = 1'b0, early = 1'b0, rst_n = 1'b0;
  logic [26:0] dout;
  integer edge_n = 0;
  logic [31:0] lfsr = 32'h1;

  belfry_cosim #(.T_BIAS(4), .T_DCO(4), .DUMP(PHASE == 0), .DEPOSIT(PHASE == 1))
    dut (.din({rst_n, early, ckdiv, ckref}), .dout(dout));

  always #(T_REF / 2) ckref = ~ckref;
  initial begin
    #(T_DIV / 3);
    forever begin
      ckdiv = 1'b1;
      #(T_DIV / 2) ckdiv = 1'b0;
      #(T_DIV / 2);
    end
  end

  // early: a biased pseudo-random bit, changed 1 ns after each ckdiv rising edge
  always @(posedge ckdiv) begin
    edge_n = edge_n + 1;
    lfsr = {lfsr[30:0], lfsr[31] ^ lfsr[21] ^ lfsr[1] ^ lfsr[0]};
    #1000 early = (lfsr[3:0] < 4'd8);
  end

  integer fd, got, n_checked = 0, n_bad = 0;
  logic [26:0] want;
  integer e_want;
  initial begin
    if (PHASE == 0) begin
      fd = $fopen("outputs.log", "w");
      #(T_REF * 2) rst_n = 1'b1;
    end else begin
      fd = $fopen("outputs.log", "r");
      wait (edge_n == K);
      #1 rst_n = 1'b1;
    end
  end

  // outputs 2 ps after each edge (the dump's row is at 1 ps)
  always @(posedge ckdiv) begin
    #2;
    if (PHASE == 0) $fwrite(fd, "%0d %0d\n", edge_n, dout);
    else if (edge_n > K) begin
      got = 2;
      while (got == 2) begin
        got = $fscanf(fd, "%d %d\n", e_want, want);
        if (got == 2 && e_want == edge_n) break;
      end
      if (got != 2) begin
        $display("RESULT FAIL no output of edge %0d in the first run", edge_n);
        $finish;
      end
      n_checked = n_checked + 1;
      if (want !== dout) begin
        if (n_bad < 5) $display("edge %0d: %h, uninterrupted %h", edge_n, dout, want);
        n_bad = n_bad + 1;
      end
    end
    if (edge_n == EDGES) begin
      if (PHASE == 0) $display("RESULT PASS phase 0: %0d edges, state.log written", EDGES);
      else if (n_bad == 0 && n_checked > 100)
        $display("RESULT PASS %0d edges after the deposit equal the uninterrupted run", n_checked);
      else
        $display("RESULT FAIL %0d of %0d edges differ after the deposit", n_bad, n_checked);
      $finish;
    end
  end
endmodule
