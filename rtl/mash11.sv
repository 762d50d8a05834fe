`timescale 1ps/1fs
// mash11: MASH 1-1 modulator of the fractional-N divider; N = 24 + y, y in {-1, 0, 1, 2},
// and the phase residue e that the DTC cancels.
//
// Two W-bit accumulators, read as fractions of 2^W:
//   a1 <- a1 + frac,  carry c1;   a2 <- a2 + a1(new), carry c2;   y = c1 + c2 - c2(z^-1)
//   c1 = frac - (1 - z^-1) a1,   c2 = a1 - (1 - z^-1) a2   =>   y = frac - (1 - z^-1)^2 a2
// Mean y = frac exactly; y spans -1..2.
//
// Phase residue. The divider's rising edge k+1 lies sum_{j<=k} (N_j) periods of I after edge 0;
// the ideal fractional edge lies (k+1)(24 + frac). Their difference, in periods of I, is
//   e = sum (y - frac) = -(1 - z^-1) a2 = a2(z^-1) - a2            (-1 < e < 1: two periods)
// e > 0: the divider has counted more periods of I than the ideal; its edge comes late.
// Output as a signed fixed-point number, 1 integer and W fraction bits (e_q / 2^W periods).
//
// One division ahead (RV-15). The accumulators run one cycle ahead of the divider: at ckdiv's
// rising edge k they register y_ahead, the ratio of the cycle that edge k+1 opens, and e_ahead,
// the residue of rising edge k+2; y and e are those values one edge later:
//   y       : N = 24 + y for the cycle that edge k opens (the mmd takes p up to 3 ns after the
//             rising edge), so y moves the NEXT rising edge, k+1;
//   e       : residue of rising edge k+1 (as before);
//   y_ahead : the y that edge k+1 will register (phase_align checks its steps against it);
//   e_ahead : residue of edge k+2: the DTC code is computed from it over a whole cycle and
//             registered at edge k+1, then loaded on the falling edge after k+1 (dtc_code), so the
//             DTC delays reference edge k+2, the one that ckdiv's edge k+2 meets at the sampler.
module mash11 #(
  parameter int W = 16
) (
  input  logic                clk,      // ckdiv, rising edge
  input  logic                rst_n,    // synchronous to clk's domain (reset_sync)
  input  logic [W-1:0]        frac,     // round(frac * 2^W)
  output logic signed [2:0]   y,        // N = 24 + y for the cycle that this edge opens
  output logic signed [W:0]   e,        // residue of the next rising edge, periods of I, s1.W
  output logic signed [2:0]   y_ahead,  // y of the cycle that the next edge opens
  output logic signed [W:0]   e_ahead   // residue of the rising edge after next, s1.W
);
  logic [W-1:0] a1, a2;
  logic         c2_q;

  logic [W:0]   s1, s2;
  assign s1 = {1'b0, a1} + {1'b0, frac};
  assign s2 = {1'b0, a2} + {1'b0, s1[W-1:0]};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      a1      <= '0;
      a2      <= '0;
      c2_q    <= 1'b0;
      y_ahead <= '0;
      e_ahead <= '0;
      y       <= '0;
      e       <= '0;
    end else begin
      a1      <= s1[W-1:0];
      a2      <= s2[W-1:0];
      c2_q    <= s2[W];
      y_ahead <= $signed({2'b00, s1[W]}) + $signed({2'b00, s2[W]}) - $signed({2'b00, c2_q});
      e_ahead <= $signed({1'b0, a2}) - $signed({1'b0, s2[W-1:0]});
      y       <= y_ahead;
      e       <= e_ahead;
    end
  end
endmodule
