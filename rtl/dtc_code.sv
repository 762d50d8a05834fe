`timescale 1ps/1fs
// dtc_code: DTC code from the MASH residue, d = g (e + offset), clamped to 0..1023.
//
// e      : residue of the rising edge after next (mash11's e_ahead), periods of I, signed 1.EF;
//          e > 0 means that ckdiv edge comes late, so the reference edge it meets is delayed more.
// offset : periods of I, signed 2.EF; 1.0 maps e's range -1..1 onto 0..2 periods, the least
//          delay (least DTC jitter) that keeps d >= 0.
// g      : DTC codes per period of I, unsigned 10.GF (register now, sign-sign LMS later).
// trim   : codes added after the multiply (phase_align's search of ref_d's phase, 0..g), in two
//          candidates: trim_lo for a reference edge that found ckdiv early, trim_hi otherwise.
// Timing (RV-15, DR-04): e changes at ckdiv's rising edge k; the multiply has the whole cycle to
// edge k+1, where the two clamped codes are registered (code_q with trim_hi, code_lo_q with
// trim_lo). On the falling edge after k+1, half a cycle before reference edge k+2 that the DTC
// delays, both are copied into d_hi and d_lo while the top captures early of reference edge k+1
// as early_q; d is d_lo when early_q is high, else d_hi. The sampler's output is thus sampled by
// one flop only, so d always agrees with the decision the loop acts on. d changes only at the
// falling edge, and no arithmetic lies between a rising and the next falling edge.
// 'clamped' is registered with the codes: either candidate left 0..1023.
module dtc_code #(
  parameter int EF = 16,       // fraction bits of e and offset
  parameter int GF = 8         // fraction bits of g
) (
  input  logic                 clk,        // ckdiv: code_q on the rising edge, d on the falling
  input  logic                 rst_n,
  input  logic signed [EF:0]   e,          // s1.EF, one division ahead
  input  logic signed [EF+1:0] offset,     // s2.EF
  input  logic [GF+9:0]        g,          // u10.GF
  input  logic [9:0]           trim_lo,    // codes, for early_q = 1
  input  logic [9:0]           trim_hi,    // codes, for early_q = 0
  input  logic                 early_q,    // early, captured on the same falling edge
  output logic [9:0]           d,
  output logic                 clamped
);
  localparam int PW = (EF + 3) + (GF + 11);           // product width
  logic signed [EF+2:0] x;                            // e + offset, s3.EF
  logic signed [PW-1:0] prod, rounded;
  logic signed [PW-1:0] code, code_lo, code_hi;
  logic [9:0]           code_q, code_lo_q, d_lo, d_hi;

  assign x       = $signed(e) + $signed(offset);     // sign-extended to s3.EF
  assign prod    = x * $signed({1'b0, g});
  assign rounded = prod + (PW'(1) <<< (EF + GF - 1));  // round to the nearest code
  assign code    = rounded >>> (EF + GF);
  assign code_lo = code + $signed({1'b0, trim_lo});
  assign code_hi = code + $signed({1'b0, trim_hi});

  function automatic logic [9:0] clamp10(input logic signed [PW-1:0] v);
    if (v < 0)          return '0;
    else if (v > 1023)  return 10'd1023;
    else                return v[9:0];
  endfunction

  function automatic logic outside(input logic signed [PW-1:0] v);
    return v < 0 || v > 1023;
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code_q    <= '0;
      code_lo_q <= '0;
      clamped   <= 1'b0;
    end else begin
      code_q    <= clamp10(code_hi);
      code_lo_q <= clamp10(code_lo);
      clamped   <= outside(code_hi) | outside(code_lo);
    end
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      d_lo <= '0;
      d_hi <= '0;
    end else begin
      d_lo <= code_lo_q;
      d_hi <= code_q;
    end
  end

  assign d = early_q ? d_lo : d_hi;
endmodule
