`timescale 1ps/1fs
// pi_filter: bang-bang PI loop filter and second-order dither of the DCO's fine word.
//
//   acc  <- acc + Ki s                      (integral path, the frequency memory)
//   word  = acc + Kp s                      (proportional path on top)
//   f     = int(word) + y_sd, 0..63         (y_sd: MASH 1-1 of frac(word), y_sd in -1..2)
//
// s = +1 (ckdiv led: DCO fast) raises the word; a higher fine code adds capacitance and lowers
// the frequency (DR-02). acc and word are unsigned fixed point with IW = 6 integer and FW = 14
// fraction bits (DR-09): a tracking Ki of 80-300 Hz a cycle against a 340-400 kHz LSB is
// 2e-4..1e-3 LSB, 3..16 LSB of the 14-bit fraction, where 8 fraction bits would round it to 0.
// acc and word are clamped to 0 .. 2^IW - 2^-FW; 'saturated' is high while either clamp holds,
// for the sequencer's band +-1 (later). The fraction's MASH 1-1 keeps the dither's phase error
// second-order shaped: its sum is bounded, so its phase wander stays first-order shaped.
// All registers on ckdiv's rising edge; s is formed from early captured on the falling edge
// before it, so f changes one rising edge after the sampler's decision (a fixed latency).
// The preset is loaded synchronously: the registers reset to constants (the kit's flops have an
// asynchronous reset but no asynchronous load), and 'live' (low in reset, high from the first
// edge after it) selects what acc, word and f read: the preset while low, the registers after.
// The first edge out of reset so registers the step computed from the preset, cycle for cycle
// what an asynchronous load of the preset gave; while the reset is held f follows the preset.
module pi_filter #(
  parameter int IW = 6,
  parameter int FW = 14
) (
  input  logic                 clk,        // ckdiv, rising edge
  input  logic                 rst_n,      // acc, word and f read 'preset' while low
  input  logic signed [1:0]    s,          // +1 or -1; 0 holds acc and drops the Kp term
  input  logic [IW+FW-1:0]     kp,         // proportional gain, fine LSB per s, IW.FW
  input  logic [IW+FW-1:0]     ki,         // integral gain, fine LSB per cycle per s, IW.FW
  input  logic [IW+FW-1:0]     preset,     // fine word on reset (band search or override),
                                           // IW.FW; quasi-static: it changes only in reset
  output logic [IW+FW-1:0]     word,       // acc + Kp s, IW.FW
  output logic [IW+FW-1:0]     acc,        // integral path, IW.FW
  output logic [IW-1:0]        f,          // fine code to the DCO's bank
  output logic                 saturated
);
  localparam int WW = IW + FW;
  localparam logic signed [WW+1:0] TOP = (WW+2)'((1 << WW) - 1);

  // two guard bits: sign and overflow
  logic signed [WW+1:0] acc_raw, word_raw, acc_cl, word_cl;
  logic                 acc_sat, word_sat;

  // the registers, and the preset in their place until the first edge out of reset
  logic                 live;
  logic [WW-1:0]        acc_q, word_q;
  logic [IW-1:0]        f_q;
  assign acc  = live ? acc_q  : preset;
  assign word = live ? word_q : preset;
  assign f    = live ? f_q    : preset[WW-1:FW];

  function automatic logic signed [WW+1:0] clamp(input logic signed [WW+1:0] v);
    if (v < 0)        return '0;
    else if (v > TOP) return TOP;
    else              return v;
  endfunction

  always_comb begin
    case (s)
      2'sb01:  acc_raw = $signed({2'b00, acc}) + $signed({2'b00, ki});
      2'sb11:  acc_raw = $signed({2'b00, acc}) - $signed({2'b00, ki});
      default: acc_raw = $signed({2'b00, acc});
    endcase
    acc_cl = clamp(acc_raw);
    case (s)
      2'sb01:  word_raw = acc_cl + $signed({2'b00, kp});
      2'sb11:  word_raw = acc_cl - $signed({2'b00, kp});
      default: word_raw = acc_cl;
    endcase
    word_cl  = clamp(word_raw);
    acc_sat  = (acc_raw != acc_cl);
    word_sat = (word_raw != word_cl);
  end

  // MASH 1-1 of the new word's fraction
  logic [FW-1:0] b1, b2;
  logic          d2_q;
  logic [FW:0]   t1, t2;
  logic signed [2:0] y_sd;
  logic signed [IW+1:0] f_raw;
  assign t1   = {1'b0, b1} + {1'b0, word_cl[FW-1:0]};
  assign t2   = {1'b0, b2} + {1'b0, t1[FW-1:0]};
  assign y_sd = $signed({2'b00, t1[FW]}) + $signed({2'b00, t2[FW]}) - $signed({2'b00, d2_q});
  assign f_raw = $signed({2'b00, word_cl[WW-1:FW]}) + y_sd;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      live      <= 1'b0;
      acc_q     <= '0;
      word_q    <= '0;
      f_q       <= '0;
      b1        <= '0;
      b2        <= '0;
      d2_q      <= 1'b0;
      saturated <= 1'b0;
    end else begin
      live      <= 1'b1;
      acc_q     <= acc_cl[WW-1:0];
      word_q    <= word_cl[WW-1:0];
      b1        <= t1[FW-1:0];
      b2        <= t2[FW-1:0];
      d2_q      <= t2[FW];
      saturated <= acc_sat | word_sat;
      if (f_raw < 0)                     f_q <= '0;
      else if (f_raw > (1 << IW) - 1)    f_q <= '1;
      else                               f_q <= f_raw[IW-1:0];
    end
  end
endmodule
