`timescale 1ps/1fs
// band_search: binary search of the DCO's coarse band c[5:0] by counting f_DCO/4 (DR-05).
//
// With N held at 24 (the loop held, p = 8), the mmd's cell 1 gives ckc = f_I / 2 = f_DCO / 4,
// and bandcnt counts it into k[7:0] while cnt_en is high; with cnt_en low k is static.
// A window of W reference cycles counts about f_DCO / 4 W T_ref; at the channel's frequency
//   target = (24 + frac) 100 MHz 2 / 4 W 10 ns = (W / 2) (24 + frac)   counts.
// Count: k is read only while held (cnt_en low for 3 cycles): k0 before the window, k1 after;
// k[7] crosses through a two-flop synchroniser, and each of its falls (k passing 255 -> 0) adds
// 256, so count = 256 wraps + k1 - k0 (differences modulo 256, wraps counted). k[7] stays high
// for 128 counts, over 100 ns, so no fall is missed.
// Search: the fine word held at mid code (32, by the caller).
//   Bits 5 .. 2, binary: the band with the bit set is counted, and the bit kept if the count is
//   at least target - H, H half a band step: a higher c adds capacitance and lowers the
//   frequency, so the bits go toward the largest c whose frequency is at least the target less
//   half a step, the band nearest the target.
//   Then one step to the nearest band from a count: the band with bit 1 set (the middle of the
//   four left) is counted over 160 cycles, and c moves by round((count - target) / S) bands,
//   S a band step in counts (S_KHZ at the DCO); the band reached is counted over 160 cycles
//   again, and that last count presets the fine word.
//   Why not bits 1 and 0 by the same rule: a count is right to one count, 33 MHz at the DCO
//   over the first window, so a target within 33 MHz of the bit-5 threshold can be decided the
//   wrong way; a binary search has no redundancy, and every later bit then goes the same way,
//   ending up to four bands off (RTL case band_search: 22 of 160 searches a band or more off).
//   The count over 160 cycles sees the whole error to 2.5 MHz, and the step to the nearest band
//   removes it whatever the earlier bits did, within S's spread over the bands (+-15 %).
//   A target near the middle between two bands' centres can still end on the band whose preset
//   is near an end of the fine range (59 of 63 at ss on channel 26), where the loop saturates the
//   fine word and seq starts the search again, to the same band: so a preset beyond 8 .. 56 moves
//   the band by one toward the target and the preset by a band step, S in counts times KF, back
//   toward mid code (S's spread of +-15 % leaves it within 6 codes, 2 MHz).
// Windows grow: 12, 20, 40, 80, 160, 160 cycles; a count LSB is 4 / (W 10 ns) at the DCO: 33, 20,
// 10, 5, 2.5 and 2.5 MHz. With 3 cycles before the first window and 4 after each (k held 3
// cycles and read, the next band settles 1) the search takes 3 + 472 + 24 = 499 reference
// cycles, 4.99 us, from 'start' to 'done'.
// Fine preset: the last count C, at the chosen band and mid code, gives
//   preset = 32 + (C - target) KF     (KF: fine codes per count of a 160-cycle window)
// in 6.14 like the loop filter's word, clamped to 0 .. 63.99.
// 'start' restarts the search from any state (a hop). 'done' is high once the search has ended
// and stays high until the next start.
module band_search #(
  parameter int H_KHZ = 6150,          // half a band step at the DCO, kHz
  parameter int S_KHZ = 12300,         // a band step at the DCO near the channels, kHz (tt)
  parameter int KF    = 122            // fine codes per count of a 160-cycle window, u4.4:
                                       // 2.5 MHz / 329 kHz = 7.6 (tt)
) (
  input  logic        clk,             // ckref
  input  logic        rst_n,
  input  logic        start,           // one-cycle pulse
  input  logic [15:0] frac,            // the channel's round(frac 2^16)
  input  logic [7:0]  k,               // bandcnt's count (asynchronous while cnt_en is high)
  output logic [5:0]  c,
  output logic        cnt_en,
  output logic [19:0] fine_preset,     // 6.14
  output logic        done
);
  localparam int SETTLE  = 3;          // cycles k is held before it is read
  localparam int SETTLE2 = 1;          // cycles a new band settles before its window

  // window length of step i (bit 5 - i), reference cycles
  function automatic logic [7:0] win(input logic [2:0] i);
    case (i)
      3'd0:    return 8'd12;
      3'd1:    return 8'd20;
      3'd2:    return 8'd40;
      3'd3:    return 8'd80;
      default: return 8'd160;
    endcase
  endfunction

  // half a band step in counts of window W, times 2^17: W 10 ns / 4 H = W H_KHZ / 400000
  function automatic logic [23:0] half2(input logic [2:0] i);
    return 24'((64'(win(i)) * H_KHZ * 131072 + 200000) / 400000);
  endfunction

  typedef enum logic [1:0] {S_IDLE, S_SET, S_COUNT, S_HOLD} state_t;
  state_t      state;
  logic [2:0]  step;
  logic [7:0]  n;
  logic [1:0]  set_len;               // cycles of S_SET less one
  logic [7:0]  k0;
  logic [3:0]  wraps;
  logic        k7_s1, k7_s2, k7_s3;
  logic signed [13:0] cnt;             // count of the window just ended
  logic [5:0]  c_base;

  // k[7] through two flops, a third to find its fall
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) {k7_s1, k7_s2, k7_s3} <= '0;
    else        {k7_s1, k7_s2, k7_s3} <= {k[7], k7_s1, k7_s2};
  end
  logic wrap;
  assign wrap = k7_s3 & ~k7_s2;

  // count of the window ended, valid in S_SETTLE's last cycle (k held for SETTLE cycles)
  assign cnt = $signed({1'b0, wraps + 4'(wrap), 8'd0}) + $signed({6'd0, k}) - $signed({6'd0, k0});

  // target of the window, counts times 2^17: W (24 2^16 + frac), summed a cycle while counting
  // (one adder instead of a multiply); the last two windows' target is 160 (24 2^16 + frac)
  logic [21:0] nfp;
  logic [28:0] tgt;
  assign nfp = 22'(24 * 65536) + 22'(frac);

  logic keep;
  assign keep = ($signed({cnt, 17'd0}) >= $signed({2'b00, tgt}) - $signed({8'd0, half2(step)}));

  // count less target, counts with 8 fraction bits, held to +-64 counts (the jump and preset
  // clamp anyway: 64 counts is 25 bands, 450 fine codes)
  logic signed [31:0] delta_fp;
  logic signed [14:0] delta;
  assign delta_fp = $signed({cnt, 17'd0}) - $signed({3'b000, tgt});
  assign delta    = (delta_fp > 32'sd8388607)  ? 15'sd16383
                  : (delta_fp < -32'sd8388608) ? -15'sd16384 : 15'(delta_fp >>> 9);

  // the step to the nearest band: round(delta / S), S = 160 10 ns / 4 S_KHZ counts
  localparam int RS = (163840000 + S_KHZ / 2) / S_KHZ;   // 2^16 / S = 2^16 2500 / S_KHZ
  logic signed [32:0] jump_fp;                  // bands, 24 fraction bits
  logic signed [8:0]  jump;
  logic signed [9:0]  c_jump;
  assign jump_fp = delta * $signed({1'b0, 17'(RS)});
  assign jump    = 9'((jump_fp + (33'sd1 <<< 23)) >>> 24);
  assign c_jump  = $signed({4'd0, c}) + jump;

  // fine preset from the last count
  logic signed [23:0] prod;                     // fine codes, 12 fraction bits
  logic signed [21:0] pre;                      // fine codes, 14 fraction bits
  assign prod = delta * $signed({1'b0, 8'(KF)});
  assign pre  = 22'(prod <<< 2) + 22'sd524288;  // + 32.0 in 6.14

  // a preset beyond 8 .. 56 leaves the loop too little fine range: the next band toward the
  // target, its preset a band step (S in counts times KF) nearer mid code
  localparam logic signed [21:0] PRE_LOW  = 22'sd131072;   //  8.0 in 6.14
  localparam logic signed [21:0] PRE_HIGH = 22'sd917504;   // 56.0 in 6.14
  localparam int PRE_STEP = (S_KHZ * KF * 1024 + 1250) / 2500;   // S / 2.5 MHz KF, 6.14
  logic go_up, go_down;
  logic signed [21:0] pre_moved;
  assign go_up     = (pre > PRE_HIGH) && (c != 6'd63);
  assign go_down   = (pre < PRE_LOW) && (c != 6'd0);
  assign pre_moved = go_up ? pre - 22'(PRE_STEP) : go_down ? pre + 22'(PRE_STEP) : pre;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= S_IDLE;
      step        <= '0;
      n           <= '0;
      set_len     <= '0;
      k0          <= '0;
      wraps       <= '0;
      tgt         <= '0;
      c           <= 6'd32;
      c_base      <= '0;
      cnt_en      <= 1'b0;
      fine_preset <= 20'd524288;              // 32.0
      done        <= 1'b0;
    end else if (start) begin                 // restart: k may still move for a few cycles
      state       <= S_SET;
      step        <= '0;
      n           <= '0;
      set_len     <= 2'(SETTLE - 1);
      c_base      <= '0;
      c           <= 6'd32;
      cnt_en      <= 1'b0;
      fine_preset <= 20'd524288;
      done        <= 1'b0;
    end else begin
      case (state)
        S_SET: begin                          // band set, cnt_en low, k held
          n <= n + 1'b1;
          if (n == 8'(set_len)) begin
            n      <= '0;
            k0     <= k;
            wraps  <= '0;
            tgt    <= '0;
            cnt_en <= 1'b1;
            state  <= S_COUNT;
          end
        end
        S_COUNT: begin                        // cnt_en high for win(step) cycles
          n     <= n + 1'b1;
          wraps <= wraps + 4'(wrap);
          tgt   <= tgt + 29'(nfp);
          if (n == win(step) - 8'd1) begin
            n      <= '0;
            cnt_en <= 1'b0;
            state  <= S_HOLD;
          end
        end
        S_HOLD: begin                         // k held; the last wrap through the synchroniser
          n     <= n + 1'b1;
          wraps <= wraps + 4'(wrap);
          if (n == 8'(SETTLE - 1)) begin      // decide on this window's count
            n       <= '0;
            step    <= step + 1'b1;
            set_len <= 2'(SETTLE2 - 1);
            state   <= S_SET;
            if (step <= 3'd2) begin           // bits 5 .. 3 decided: try the next bit
              c_base <= keep ? c : c_base;
              c      <= (keep ? c : c_base) | (6'd16 >> step);
            end else if (step == 3'd3) begin  // bit 2 decided: count the middle of the four
              c      <= (keep ? c : c_base) | 6'd2;
            end else if (step == 3'd4) begin  // the step to the nearest band
              if (c_jump < 0)        c <= 6'd0;
              else if (c_jump > 63)  c <= 6'd63;
              else                   c <= c_jump[5:0];
            end else begin                    // the last count: the fine preset
              step  <= step;
              done  <= 1'b1;
              state <= S_IDLE;
              if (go_up)        c <= c + 6'd1;
              else if (go_down) c <= c - 6'd1;
              if (pre_moved < 0)                 fine_preset <= '0;
              else if (pre_moved > 22'sd1048575) fine_preset <= 20'd1048575;
              else                               fine_preset <= pre_moved[19:0];
            end
          end
        end
        default: ;
      endcase
    end
  end
endmodule
