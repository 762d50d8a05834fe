`timescale 1ps/1fs
// dtc_code: DTC code from the MASH residue, d = g (e + offset), clamped to 0..1023.
//
// e      : residue of the rising edge after next (mash11's e_ahead), periods of I, signed 1.EF;
//          e > 0 means that ckdiv edge comes late, so the reference edge it meets is delayed more.
// offset : periods of I, signed 2.EF; 1.0 maps e's range -1..1 onto 0..2 periods, the least
//          delay (least DTC jitter) that keeps d >= 0.
// g      : DTC codes per period of I, unsigned 10.GF (register now, sign-sign LMS later).
// Timing (RV-15, DR-04): e changes at ckdiv's rising edge k; the multiply has the whole cycle to
// edge k+1, where the clamped code is registered (code_q); code_q is loaded into d on the falling
// edge after k+1, half a cycle before reference edge k+2 that the DTC delays, outside the DTC's
// ramp. No arithmetic lies between a rising and the next falling edge: d takes code_q as it is.
module dtc_code #(
  parameter int EF = 16,       // fraction bits of e and offset
  parameter int GF = 8         // fraction bits of g
) (
  input  logic                 clk,        // ckdiv: code_q on the rising edge, d on the falling
  input  logic                 rst_n,
  input  logic signed [EF:0]   e,          // s1.EF, one division ahead
  input  logic signed [EF+1:0] offset,     // s2.EF
  input  logic [GF+9:0]        g,          // u10.GF
  output logic [9:0]           d
);
  localparam int PW = (EF + 3) + (GF + 11);           // product width
  logic signed [EF+2:0] x;                            // e + offset, s3.EF
  logic signed [PW-1:0] prod, rounded;
  logic signed [PW-1:0] code;
  logic [9:0]           code_q;

  assign x       = $signed(e) + $signed(offset);     // sign-extended to s3.EF
  assign prod    = x * $signed({1'b0, g});
  assign rounded = prod + (PW'(1) <<< (EF + GF - 1));  // round to the nearest code
  assign code    = rounded >>> (EF + GF);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)            code_q <= '0;
    else if (code < 0)     code_q <= '0;
    else if (code > 1023)  code_q <= 10'd1023;
    else                   code_q <= code[9:0];
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) d <= '0;
    else        d <= code_q;
  end
endmodule
