`timescale 1ps/1fs
// gear: the loop filter's gain set on ckdiv.
//
// Acquisition set (about 4 MHz of bandwidth) from the start of acquisition until lock_det's
// 'locked'; then the tracking set (about 500 kHz). Only Kp and Ki change: the filter's acc, the
// frequency memory, is kept across the shift, so the word steps only by the change of Kp s.
// Fixed-gain mode keeps the fixed set throughout, locked or not. Kp is used as set; Ki is
// raised by the phase lock-in's octaves (phase_align's ki_shift: 2^6 while the frequency error
// is taken up, 0 within a few edges of the trim's freeze, long before lock_det's first window
// ends), Ki << ki_shift, held at the 6.14 word's top. The gain registers are quasi-static
// (written while the loop is held); 'fixed' arrives from ckref through two flops.
// Gains are the low 16 bits of the filter's 6.14 word (up to 3.99 fine LSB).
module gear (
  input  logic        clk,            // ckdiv, rising edge
  input  logic        rst_n,          // the loop's reset: acquisition set
  input  logic        fixed,          // fixed-gain mode, ckref domain
  input  logic        locked,         // from lock_det
  input  logic [2:0]  ki_shift,       // phase lock-in octaves of Ki
  input  logic [15:0] kp_acq, ki_acq, kp_trk, ki_trk, kp_fix, ki_fix,
  output logic [19:0] kp, ki,         // to pi_filter, 6.14
  output logic        tracking        // the tracking set is in use
);
  logic fixed_s1, fixed_s;
  logic [15:0] kp_set, ki_set;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      fixed_s1 <= 1'b0;
      fixed_s  <= 1'b0;
      tracking <= 1'b0;
      kp_set   <= '0;
      ki_set   <= '0;
    end else begin
      fixed_s1 <= fixed;
      fixed_s  <= fixed_s1;
      tracking <= locked & ~fixed_s;
      if (fixed_s) begin
        kp_set <= kp_fix;
        ki_set <= ki_fix;
      end else if (locked) begin
        kp_set <= kp_trk;
        ki_set <= ki_trk;
      end else begin
        kp_set <= kp_acq;
        ki_set <= ki_acq;
      end
    end
  end

  logic [22:0] ki_up;
  assign ki_up = {7'd0, ki_set} << ki_shift;
  assign kp    = {4'd0, kp_set};
  assign ki    = (ki_up[22:20] != 3'd0) ? 20'hfffff : ki_up[19:0];
endmodule
