`timescale 1ps/1fs
// phase_align: coarse phase alignment of ckdiv to ref_d before acquisition (second review, case 1).
//
// After reset the loop filter is held and the divider ratio is stepped by one period of I per
// reference cycle toward ref_d: early = 1 (ckdiv leads) gives N + 1, so ckdiv comes later;
// early = 0 gives N - 1. When early changes sign ckdiv's rising edge has crossed ref_d; the step
// taken on that first changed early is the last one, which undoes the step already under way
// (early of edge k sets the ratio of cycle k+1 -> k+2, so one step is always in flight). That
// leaves ckdiv within one period of I (0.41 ns) of ref_d, and acquisition starts: 'start'
// pulses (the detector captures its count difference) and 'acq' rises (the filter runs).
//
// Why ckdiv's falling edge is no stable point of this rule: the sampler reads ckdiv's level at
// ref_d, so early = 1 means ref_d fell in ckdiv's high phase and early = 0 in its low phase.
// Near the rising edge (low before, high after) the rule moves the edge toward ref_d from both
// sides: high -> ckdiv later -> the rising edge approaches ref_d from before; low -> ckdiv
// earlier -> it approaches from after. Near the falling edge (high before, low after) it moves
// the edge away from ref_d on both sides: ref_d just before it reads high and the edge is
// moved later, away; ref_d just after it reads low and the edge is moved earlier, away. So
// the falling edge repels and early never changes sign across it; the high and low phases are
// each at least 4 ns, ten steps of 0.41 ns, so no step jumps over it. Only the rising edge,
// the timing edge, ends the alignment.
// Ratios 23..26 only (RV-05): N = 24 + y + step, and the mmd divides by 23..26, so a step waits
// (is taken at a later edge) while y + step would leave -1..2; 'y_next' is the MASH's y that this
// same edge registers (mash11's y_ahead). Waits only slow the alignment. The last step, which
// undoes the one in flight, is taken only if a step is in flight (the edge before took one); if
// it must wait, it is taken at the first edge that allows it (S_UNDO), and the filter starts then.
// A ceiling of TMAX cycles (more than one reference period, 25 periods of I) ends it too,
// should early never change (no ckdiv edge near any ref_d: a dead sampler).
//
// Phase lock-in (the residual of up to one period of I): a bang-bang loop with the acquisition
// gains removes a 0.4 ns error only by slewing, about 0.41 ps a cycle from the proportional path,
// while the integral path winds up and rings for microseconds (second review, case 1; seen in
// the loop deck). So, after the coarse steps, both gains start PSHIFT octaves up (Kp * 2^PSHIFT:
// 13 ps a cycle at PSHIFT = 5; Ki with it, so the integral zero stays where it is and a frequency
// error is taken up as fast), and halve each time s changes sign: the error shrinks with the
// step, down to the acquisition gains at shift 0. 'kp_shift' is that octave, for both gains;
// 'integrate' marks the acquisition proper.
module phase_align #(
  parameter int WAIT   = 4,    // cycles after reset before early is trusted
  parameter int TMAX   = 60,   // cycles: 25 steps and their waits
  parameter int PSHIFT = 5     // octaves of Kp at the start of the phase lock-in
) (
  input  logic              clk,      // ckdiv, rising edge
  input  logic              rst_n,
  input  logic              early_q,  // early, captured on ckdiv's falling edge
  input  logic signed [2:0] y_next,   // the MASH's y for the cycle this edge opens
  input  logic signed [1:0] s,        // the detector's sign, for the lock-in's halving
  output logic signed [1:0] step,     // added to N for the cycle this edge opens
  output logic              acq,      // the loop filter runs (phase lock-in and acquisition)
  output logic              integrate,// the integral path runs (acquisition)
  output logic [2:0]        kp_shift, // octaves of Kp above the acquisition gain
  output logic              start     // one-cycle pulse as the filter starts
);
  typedef enum logic [2:0] {S_WAIT, S_ALIGN, S_UNDO, S_LOCKIN, S_ACQ} state_t;
  state_t     state;
  logic [5:0] n;
  logic       dir;                    // early at the start of the alignment
  logic signed [1:0] s_last;
  logic signed [1:0] want;            // the step early asks for
  logic              ok;              // y_next + want stays in -1..2
  logic              inflight;        // this edge's predecessor took a step
  assign want     = early_q ? 2'sd1 : -2'sd1;
  assign ok       = early_q ? (y_next <= 3'sd1) : (y_next >= 3'sd0);
  assign inflight = (step != 2'sd0);
  logic              ok_undo;         // the undoing step (against dir) keeps y in -1..2
  assign ok_undo  = dir ? (y_next >= 3'sd0) : (y_next <= 3'sd1);

  // the end of the coarse steps: the filter starts (this edge's step, if any, is set by the caller)
  task automatic go_acq();
    state     <= (PSHIFT > 0) ? S_LOCKIN : S_ACQ;
    acq       <= 1'b1;
    integrate <= (PSHIFT == 0);
    start     <= 1'b1;
    s_last    <= '0;
  endtask

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= S_WAIT;
      n         <= '0;
      dir       <= 1'b0;
      step      <= '0;
      acq       <= 1'b0;
      integrate <= 1'b0;
      kp_shift  <= 3'(PSHIFT);
      s_last    <= '0;
      start     <= 1'b0;
    end else begin
      start <= 1'b0;
      step  <= '0;
      case (state)
        S_WAIT: begin
          n <= n + 1'b1;
          if (n == 6'(WAIT - 1)) begin
            state <= S_ALIGN;
            dir   <= early_q;
            n     <= '0;
          end
        end
        S_ALIGN: begin
          n <= n + 1'b1;
          if (early_q != dir) begin                     // the rising edge has crossed ref_d
            if (inflight && ok) step <= want;           // undo the step in flight
            if (inflight && !ok) state <= S_UNDO;       // the undoing step waits
            else                 go_acq();
          end else if (n == 6'(TMAX - 1)) begin
            go_acq();
          end else if (ok) begin
            step <= want;
          end
        end
        S_UNDO: begin
          if (ok_undo) begin
            step <= dir ? -2'sd1 : 2'sd1;
            go_acq();
          end
        end
        S_LOCKIN: begin
          s_last <= s;
          if (s_last != 2'sd0 && s != s_last) begin   // a reversal: halve the step
            if (kp_shift == 3'd1) begin
              state     <= S_ACQ;
              integrate <= 1'b1;
            end
            kp_shift <= kp_shift - 3'd1;
          end
        end
        default: begin
          acq       <= 1'b1;
          integrate <= 1'b1;
          kp_shift  <= '0;
        end
      endcase
    end
  end
endmodule
