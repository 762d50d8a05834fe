`timescale 1ps/1fs
// phase_align: phase alignment of ckdiv to ref_d and the pull-in gear of acquisition
// (second review, case 1; RV-12).
//
// The phase of ref_d against ckdiv is set by two actuators that the logic already owns:
//   the divider ratio, N = 24 + y + step: a step of +1 delays every later ckdiv edge by one
//     period of I (410 ps), taken on ckdiv's rising edge for the cycle it opens;
//   a DTC trim, 0..w codes added to the DTC code after its multiply (dtc_code): ref_d later by
//     trim codes.
// Together they form one phase of ref_d against ckdiv, periods x g + trim (g codes a period),
// searched from early alone. The trim's window w is what the DTC's 1023 codes leave above the
// MASH's two periods (e + 1 spans two), at most one period: 339 codes of 341 at tt's 1.2 ps a
// code, a whole period at ss, 257 of 383 at ff. When the search runs off an end of the window
// (the trial sat at 0 and ckdiv still led, or at w and ckdiv still lagged) a carry moves the
// phase by one period: a divider step of +1 (ckdiv later) with the trim + g, or -1 with the
// trim - g, clamped to the window. Far from ref_d this walks one period
// every two cycles; near it, it is a binary search of the trim.
//
// One decision a cycle (latency 1). early of reference edge j is captured on ckdiv's falling
// edge after j; on that same falling edge dtc_code loads d for reference edge j + 1 from one of
// two codes registered on the rising edge before: trim - tau if early (ckdiv led: ref_d earlier),
// else trim + tau. Here, on the next rising edge, early_q (the same early) tells which one was
// loaded, and the next two candidates are formed around it. The multiply stays a whole cycle
// ahead (RV-15); only a two-way choice of registered codes happens on the falling edge.
//
// Leaving reset without a bump. In reset N = 24 and d = 0; the first active edge comes three
// edges of N = 24 after the first edge out of reset (two in reset_sync, one opened with y = 0),
// and the DTC code then adds its offset. Both move ckdiv ahead of ref_d by a known amount,
// pre_periods - pre_trim / g periods of I (belfry_cosim computes them from FRAC, DTC_OFFSET and
// DTC_GAIN); phase_align takes pre_periods steps of +1 at once (two at a time where y allows)
// and starts the trim at pre_trim, so the search starts from the phase that ckdiv and ref_d had
// when the logic left reset. That costs nothing from any other start; from a start near ref_d
// (the loop deck's, RV-12) it saves the coarse steps.
//
// The search: tau starts at g/4 and halves at each reversal of early (not every edge, so that a
// target drifting with the frequency error is still reached). The first carry taken while it is
// g/4 or more sets it to g/8 (the target lies just past that end of the window: the deck's start
// when ckdiv's offset and the reset's shift straddle a window's end); a later one, the walk
// toward a far ref_d, to g/2 for that edge and g/4 after; a carry at a smaller step only wraps
// the trim by a period and keeps the step. When a halving would bring it to 2 TF or below,
// tracking starts: the trim follows ckdiv by TF codes a decision, a proportional path with no
// range limit, and the loop filter starts ('start' for the detector's count, 'acq'), its
// integral path KS0 octaves up (Ki x 2^6: 2 to 2.9 fine codes a cycle at the deck's gains) to
// take up the frequency error (RV-12: 10 fine codes, up to 8 ps a cycle). TF = 6 codes (7 ps)
// lies below that drift, so early keeps one sign while the error lasts. Every four edges at
// least the gear is checked
// against the last four early: two high (balanced: the frequency error is caught) brings the
// trim's step and Ki down together, 6, 3, 1 codes with Ki x 2^6, 2^5, 2^4 (the step stays some
// four times Ki's phase a cycle, as Kp must for a bang-bang PI to settle), then Ki to 2^2 at 1
// code, then the trim freezes ('settled': only once its last eight decisions, all at one code,
// lean no more than five to three, so that no drift is left that Kp alone would have to hold;
// the fixed and tracking sets' Kp is 0.5 ps a cycle) and the loop runs on Kp and Ki x 2^2,
// Ki's last two octaves coming off every four edges; four alike (still slipping one way) raises
// the step (2 tau + 1, up to TF) and, at TF, Ki (up to KS0), so Ki is never high against a small
// step. A search that meets no reversal in TMAX edges starts tracking anyway.
// The frozen trim stays inside the window that g leaves while the LMS calibrates g: a DTC faster
// than the reset gain's raises g by up to a third, and w = 1023 - 2 g shrinks under a trim frozen
// in the reset gain's window. The trim steps down a code as w does, a slow ramp of ref_d that the
// loop follows, so that no code is clamped.
// Ratios 23..26 only (RV-05): a step waits (a carry is not taken, the trial stays at the end of
// its window) while y + step would leave -1..2; 'y_next' is the MASH's y that this same edge
// registers (mash11's y_ahead).
module phase_align #(
  parameter int KB  = 6,     // octaves of Kp while the DCO slews the phase across the gap
  parameter int TF  = 6,     // codes: the trim's tracking step (7 ps, below 8 ps a cycle)
  parameter int KS0 = 6,     // octaves of Ki while the frequency error is taken up
  parameter int TMAX = 24    // search edges without a carry before tracking starts regardless
) (
  input  logic              clk,        // ckdiv, rising edge
  input  logic              rst_n,
  input  logic              early_q,    // early, captured on ckdiv's falling edge
  input  logic signed [2:0] y_next,     // the MASH's y for the cycle this edge opens
  input  logic [9:0]        g_codes,    // DTC codes in one period of I (a carry's size)
  input  logic [9:0]        w_codes,    // the trim's window, 0..w_codes (the DTC's range less
                                        // the MASH's two periods; at most g_codes)
  input  logic [2:0]        pre_periods,// steps of +1 that undo the reset's shift
  input  logic [9:0]        pre_trim,   // first trial of the trim, codes (clamped to w_codes)
  output logic signed [2:0] step,       // added to N for the cycle this edge opens (-1..2)
  output logic [9:0]        trim_lo,    // trim for the next reference edge if early (codes)
  output logic [9:0]        trim_hi,    // trim for the next reference edge if not early
  output logic              acq,        // the loop filter runs
  output logic              integrate,  // the integral path runs (with acq)
  output logic [2:0]        ki_shift,   // octaves of Ki above the acquisition gain
  output logic              settled,    // the trim is frozen: acquisition on its own gains
  output logic              slew,       // the trim is held at an end of its window with the
                                        // target past it: the filter's Kp x 2^KB
  output logic              start       // one-cycle pulse as the filter starts
);
  typedef enum logic [1:0] {S_PRE, S_SEARCH, S_TRACK, S_ACQ} state_t;
  state_t     state;
  assign settled = (state == S_ACQ);
  logic [5:0] n;                        // edges spent in S_PRE, then search edges since a carry
  logic [2:0] taken;                    // steps taken of pre_periods
  logic       first;                    // the first search edge: early_q predates the trial
  logic [9:0] lo_q, hi_q;               // the two candidates registered on the last edge
  logic [9:0] t_prev;                   // the trial that early_q judged, in today's frame
  logic [9:0] tau;                      // the search's step, codes
  logic       e_prev;                   // early_q of the edge before
  logic [7:0] hist;                     // the last eight early_q (the gear reads four)
  logic [3:0] n1;                       // decisions at a trim step of one code, up to 8
  logic [1:0] held;                     // edges since the gear last moved
  logic       ones2;                    // two of the last four early_q high
  assign ones2 = ((hist[0] + hist[1]) + (hist[2] + hist[3])) == 3'd2;
  // no drift left for the freeze: the last eight decisions all at a step of one code, and at
  // most five of them alike (a trim that follows a drift of more than a quarter code a
  // decision, 0.3 ps a cycle, leans further). Two balanced fours can hide a drift of a code a
  // decision that the trim follows; frozen, only Kp would hold it, and a fixed or tracking Kp
  // (0.075 LSB, 0.5 ps a cycle) does not.
  logic [3:0] ones8;
  logic       level8;
  always_comb begin
    ones8 = '0;
    for (int i = 0; i < 8; i++) ones8 = ones8 + 4'(hist[i]);
  end
  assign level8 = (n1 == 4'd8) && (ones8 >= 4'd3) && (ones8 <= 4'd5);

  logic [9:0]  t_cur;                   // the trial of the reference edge under way
  logic        up, dn;                  // carries
  logic        ok_up, ok_dn;            // a step of +1 / -1 keeps y + step in -1..2
  logic [10:0] t_c;                     // t_cur after a carry
  logic [9:0]  t_w;                     // clamped to the window
  logic signed [11:0] t_s;              // t_cur after a carry, before the clamp
  logic        up_req, dn_req;          // a trial at an end of the window found the target past it
  logic [1:0]  last_c;                  // the last carry: 0 none, 1 up, 2 down
  logic        gap;                     // a carry back: the target lies between two windows
  logic        pin;                     // tracking, the trim at an end, the target past it
  logic        short_w;                 // the window is short of a period by more than 2 TF
  logic [9:0]  t_s_lo;
  assign short_w = (11'(w_codes) + 11'(2 * TF) < 11'(g_codes));
  assign t_s_lo  = t_s[9:0];
  logic [9:0]  tau_use;
  logic        wide;
  logic        walked;                  // the search has carried once already
  assign ok_up = (y_next <= 3'sd1);
  assign ok_dn = (y_next >= 3'sd0);
  assign t_cur = early_q ? lo_q : hi_q;

  always_comb begin
    up_req = 1'b0; dn_req = 1'b0;
    if ((state == S_SEARCH || state == S_TRACK) && !first) begin
      up_req = early_q && (t_prev == 10'd0) && ok_up;
      dn_req = !early_q && (t_prev == w_codes) && ok_dn;
    end
    // a short window (the DTC's range well under three periods, w_codes < g_codes - 2 TF) leaves
    // a gap between the window and its neighbour where the target can lie. A carry straight back
    // would only return to the window just left, and once the search has narrowed (tau below
    // g/4) a carry would put a target just past one end at the far side of the gap: in both the
    // trim stays at the end and tracking starts there, the DCO's phase slewed to it (pin, slew)
    gap = short_w && ((up_req && last_c == 2'd2) || (dn_req && last_c == 2'd1) ||
                      (state == S_SEARCH && tau < (g_codes >> 3) && (up_req || dn_req)));
    // tracking with a short window takes no carry: the trim is held at the end it reached and
    // the DCO's phase is slewed to it, Kp x 2^KB while the target is past the end
    pin = short_w && (state == S_TRACK) && !first &&
          ((early_q && t_prev == 10'd0) || (!early_q && t_prev == w_codes));
    up  = up_req && !gap && !pin;
    dn  = dn_req && !gap && !pin;
    slew = pin;
    t_s = $signed({2'b00, t_cur});
    if (up) t_s = t_s + $signed({2'b00, g_codes});
    if (dn) t_s = t_s - $signed({2'b00, g_codes});
    if (t_s < 0)                                 t_w = 10'd0;
    else if (t_s > $signed({2'b00, w_codes}))    t_w = w_codes;
    else                                         t_w = t_s_lo;
    t_c     = 11'(t_w);
    wide    = (tau >= (g_codes >> 2));    // still walking: a carry restarts the search
    if ((up || dn) && state == S_SEARCH && wide) tau_use = walked ? (g_codes >> 1) : (g_codes >> 3);
    else                                          tau_use = tau;
    if (state == S_SEARCH || state == S_TRACK) begin
      trim_lo = (t_w > tau_use) ? t_w - tau_use : 10'd0;
      trim_hi = (11'(t_w) + 11'(tau_use) < 11'(w_codes)) ? t_w + tau_use : w_codes;
    end else if (state == S_PRE) begin
      trim_lo = (pre_trim > w_codes) ? w_codes : pre_trim;
      trim_hi = trim_lo;
    end else begin                      // frozen, kept inside the window that g leaves; lo_q and
      trim_lo = (lo_q > w_codes) ? w_codes : lo_q;    // hi_q are equal once frozen, so early_q
      trim_hi = trim_lo;                              // is not on this path
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= S_PRE;
      n         <= '0;
      taken     <= '0;
      first     <= 1'b0;
      walked    <= 1'b0;
      last_c    <= '0;
      lo_q      <= '0;
      hi_q      <= '0;
      t_prev    <= '0;
      tau       <= '0;
      e_prev    <= 1'b0;
      hist      <= 8'h55;
      n1        <= '0;
      held      <= '0;
      step      <= '0;
      acq       <= 1'b0;
      integrate <= 1'b0;
      ki_shift  <= 3'(KS0);
      start     <= 1'b0;
    end else begin
      start  <= 1'b0;
      step   <= '0;
      lo_q   <= trim_lo;
      hi_q   <= trim_hi;
      t_prev <= t_w;
      if (up)      last_c <= 2'd1;
      else if (dn) last_c <= 2'd2;
      else if (t_w > (w_codes >> 3) && t_w < w_codes - (w_codes >> 3))
        last_c <= 2'd0;                        // well inside the window: forget the last carry
      e_prev <= early_q;
      hist   <= {hist[6:0], early_q};
      if (tau != 10'd1)   n1 <= '0;
      else if (n1 != 4'd8) n1 <= n1 + 4'd1;
      case (state)
        S_PRE: begin
          n <= n + 1'b1;
          if (taken != pre_periods) begin
            if (pre_periods - taken >= 3'd2 && y_next <= 3'sd0) begin
              step  <= 3'sd2;
              taken <= taken + 3'd2;
            end else if (ok_up) begin
              step  <= 3'sd1;
              taken <= taken + 3'd1;
            end
          end else begin                // the trial pre_trim is on its way to the next ref_d
            state <= S_SEARCH;
            first <= 1'b1;
            n     <= '0;
            tau   <= g_codes >> 2;
          end
        end
        S_SEARCH, S_TRACK: begin
          first <= 1'b0;
          if (up || dn) n <= '0;
          else if (n != 6'(TMAX)) n <= n + 1'b1;
          if (up) step <= 3'sd1;
          if (dn) step <= -3'sd1;
          if (state == S_SEARCH) begin
            if (gap) begin                          // the target is between two windows
              tau       <= 10'(TF);
              state     <= S_TRACK;
              acq       <= 1'b1;
              integrate <= 1'b1;
              start     <= 1'b1;
            end else if ((up || dn) && wide) begin
              tau    <= walked ? (g_codes >> 2) : (g_codes >> 3);
              walked <= 1'b1;
            end
            else if (up || dn)                     tau <= tau;        // a wrap while tracking
            else if ((first || early_q == e_prev) && n != 6'(TMAX)) tau <= tau;  // no reversal yet
            else if ((tau >> 1) > 10'(2 * TF))      tau <= tau >> 1;
            else begin
              tau       <= 10'(TF);
              state     <= S_TRACK;
              acq       <= 1'b1;
              integrate <= 1'b1;
              start     <= 1'b1;
            end
          end else if (tau == 10'd0) begin          // the frozen trim's codes are registered
            state <= S_ACQ;
          end else if (hist[3:0] == 4'b0000 || hist[3:0] == 4'b1111) begin  // slipping one way:
            if (tau < 10'(TF))
              tau <= (((tau << 1) | 10'd1) > 10'(TF)) ? 10'(TF) : ((tau << 1) | 10'd1);
            else if (ki_shift != 3'(KS0))  ki_shift <= ki_shift + 3'd1;  // the step first, then Ki
            held <= 2'd0;
          end else if (held != 2'd3) begin
            held <= held + 2'd1;
          end else if (ones2) begin                // balanced: the frequency error is caught
            held <= 2'd0;
            if (tau > 10'd1) begin                 // 6, 3, 1 codes with Ki 2^6, 2^5, 2^4
              tau      <= tau >> 1;
              ki_shift <= (ki_shift != 3'd0) ? ki_shift - 3'd1 : 3'd0;
            end else if (ki_shift > 3'd2) begin    // then Ki down to 2^2 at 1 code
              ki_shift <= ki_shift - 3'd1;
            end else if (level8) begin             // the trim freezes, no drift left
              tau <= '0;
            end
          end
        end
        S_ACQ: begin                               // the trim frozen: Ki's last octaves, timed
          held <= held + 2'd1;
          if (held == 2'd3 && ki_shift != 3'd0) ki_shift <= ki_shift - 3'd1;
        end
        default: ;
      endcase
    end
  end
endmodule
