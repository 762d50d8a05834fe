`timescale 1ps/1fs
// detector: the loop's sign s from the bang-bang sampler and from the cycle counts (DR-02, DR-07).
//
// s = +1 when ckdiv's rising edge came before ref_d's (early = 1: DCO fast); s = +1 raises the
// fine word. The sampler reads only within about half a ckdiv period of alignment (DR-03);
// beyond that the cycle counts decide:
//   n_ref counts ckref's FALLING edges in the ckref domain, half a reference period away from
//         the rising edge that ckdiv meets once delayed by the DTC (0 to 0.83 ns of residue plus
//         the DTC's offset), so the count never changes where ckdiv samples it (DR-07);
//   it crosses in Gray code through a two-flop synchroniser on ckdiv's rising edge;
//   n_div counts ckdiv's rising edges; dn = n_div - n_ref.
// At the start of acquisition ('start', from phase_align) dn is taken as dn0. While
// dn != dn0, s = sign(dn - dn0): ckdiv ran ahead (DCO fast) gives +1, the same sign as early.
// Hysteresis (second review, case 3): once the count difference has set s, that sign holds
// until dn is back at dn0 AND early agrees with it; then s is early's again. Without it, s
// would return to early in the half period after a slip where the sampler reads the wrong
// side (ckdiv low at ref_d though it led), and the loop would slip back and forth.
// 'slip' pulses for one cycle on each change of dn after the start (lock detector, later).
// Saturation (RV-06): dn_rel is not dn - dn0 taken modulo 2^CW (which passes +127 and turns
// negative after a long run-away, reversing s), but the sum of dn's changes since the start,
// each change read as a small signed number (at most 2 a cycle), held at +-(2^(CW-1) - 1).
module detector #(
  parameter int CW = 8
) (
  input  logic                 ckref,
  input  logic                 rst_ref_n,  // synchronised to ckref's falling edge
  input  logic                 ckdiv,
  input  logic                 rst_div_n,  // synchronised to ckdiv's rising edge
  input  logic                 early_q,    // early, captured on ckdiv's falling edge
  input  logic                 start,      // one-cycle pulse: acquisition starts
  output logic signed [1:0]    s,          // +1 or -1
  output logic                 slip,
  output logic signed [CW-1:0] dn_rel      // dn - dn0, saturating, for tests and lock detection
);
  // ---- ckref domain: reference cycles on the falling edge, held in Gray code
  logic [CW-1:0] n_ref, g_ref;
  always_ff @(negedge ckref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      n_ref <= '0;
      g_ref <= '0;
    end else begin
      n_ref <= n_ref + 1'b1;
      g_ref <= (n_ref + 1'b1) ^ ((n_ref + 1'b1) >> 1);
    end
  end

  // ---- ckdiv domain
  logic [CW-1:0] g_s1, g_s2, n_ref_s, n_div, dn, dn_prev;
  logic          active, cnt_mode, cnt_up;
  logic signed [CW-1:0] dstep;         // this cycle's change of dn, small and signed
  logic signed [CW+1:0] dsum;          // dn_rel + dstep before the clamp
  localparam logic signed [CW+1:0] DMAX = (CW+2)'((1 << (CW - 1)) - 1);

  // Gray to binary: bit i is the XOR of Gray bits i and above
  for (genvar i = 0; i < CW; i++) begin : g_bin
    assign n_ref_s[i] = ^(g_s2 >> i);
  end

  assign dstep = $signed((n_div - n_ref_s) - dn);   // dn's change at this edge
  assign dsum  = $signed({{2{dn_rel[CW-1]}}, dn_rel}) + $signed({{2{dstep[CW-1]}}, dstep});

  always_ff @(posedge ckdiv or negedge rst_div_n) begin
    if (!rst_div_n) begin
      g_s1     <= '0;
      g_s2     <= '0;
      n_div    <= '0;
      dn       <= '0;
      dn_rel   <= '0;
      dn_prev  <= '0;
      active   <= 1'b0;
      cnt_mode <= 1'b0;
      cnt_up   <= 1'b0;
      slip     <= 1'b0;
    end else begin
      g_s1    <= g_ref;                     // the only crossing: one Gray bit changes at a time
      g_s2    <= g_s1;
      n_div   <= n_div + 1'b1;
      dn      <= n_div - n_ref_s;
      dn_prev <= dn;
      slip    <= active && (dn != dn_prev);
      if (start) begin
        active   <= 1'b1;
        dn_rel   <= dstep;             // dn as it stood before this edge is the reference
        cnt_mode <= 1'b0;
      end else if (active) begin
        if (dsum > DMAX)       dn_rel <= DMAX[CW-1:0];
        else if (dsum < -DMAX) dn_rel <= CW'(-DMAX);
        else                   dn_rel <= dsum[CW-1:0];
        if (dn_rel != 0) begin
          cnt_mode <= 1'b1;
          cnt_up   <= (dn_rel > 0);
        end else if (cnt_mode && (early_q == cnt_up)) begin
          cnt_mode <= 1'b0;
        end
      end
    end
  end

  always_comb begin
    if (active && dn_rel != 0)                       s = (dn_rel > 0) ? 2'sd1 : -2'sd1;
    else if (active && cnt_mode && early_q != cnt_up) s = cnt_up ? 2'sd1 : -2'sd1;
    else                                             s = early_q ? 2'sd1 : -2'sd1;
  end
endmodule
