`timescale 1ps/1fs
// seq: the loop's sequencer on ckref.
//
//   reset -> bias settle -> DCO on -> hop (the channel to ckdiv) -> band search -> acquire
//         -> shift -> track
//   loss of lock (a slip, or the 256- or 4096-cycle sum, in tracking) -> acquire again
//   a saturated word (in tracking, or past the lock-in before lock)  -> the full band search
//   acquisition without lock for ACQ_MAX cycles                      -> the full band search
//   a new channel, in any state from the hop on                      -> hop (search included)
//   the DTC's calibration failed (acquire, shift or track)           -> cal fail
// In cal fail the loop keeps running on the frozen DTC gain but 'lock' stays low: the residue
// is then cancelled only in part, and the fractional spurs it leaves can pass the spur budget,
// so the LO is not fit for use. The state is left when the flag clears (the DTC gain written
// by override, or a hop, which starts a new calibration): through the shift's settling time
// where lock_det holds its lock, else to acquire (lock_det locks only on a calibrated gain, so a
// calibration that fails usually fails in acquisition).
// A saturated fine word never steps the band by +-1: the band search runs in full and presets
// the fine word (second review, case 4); lock_det ignores the phase lock-in's few saturated
// cycles. With the band override the search is skipped (a saturated word restarts acquisition).
//
// Crossings to and from ckdiv (architecture section 4):
//   loop_run   : held low, the loop's ckdiv registers are in reset (their reset synchroniser
//                asserts at once and releases on ckdiv); the divider then holds N = 24
//   hop_req    : toggle handshake: frac_hop is set with the toggle and held until hop_ack (its
//                two-flop copy, 'hop_ack_s' here) equals hop_req again
//   locked, lol, lol_sat: levels from ckdiv through two flops (outside this module)
// State codes (STATUS[3:0]): 0 reset, 1 bias, 2 dco, 3 hop, 4 hop wait, 5 search, 6 acquire,
// 7 shift, 8 track, 9 reloop, 10 cal fail.
module seq #(
  parameter int T_BIAS   = 200,       // bias settle, reference cycles (2 us)
  parameter int T_DCO    = 100,       // DCO start-up (1 us)
  parameter int T_SHIFT  = 400,       // shift and settle (4 us) before 'lock'
  parameter int ACQ_MAX  = 10000      // acquisition without lock (100 us): search again
) (
  input  logic        clk,            // ckref
  input  logic        rst_n,
  input  logic [4:0]  chan,           // regs: always 11..26
  input  logic        ovr_band,
  input  logic        open_loop,
  input  logic        search_done,
  input  logic        locked_s,       // synchronised
  input  logic        lol_s,
  input  logic        lol_sat_s,
  input  logic        cal_fail_s,
  input  logic        hop_ack_s,
  output logic        bias_en,
  output logic        dco_en,
  output logic        loop_run,
  output logic        search_start,   // one-cycle pulse
  output logic        hop_req,        // toggle
  output logic [15:0] frac_hop,       // round(frac 2^16) of the channel being set up
  output logic        lock,           // tracking and settled
  output logic [3:0]  state_o
);
  typedef enum logic [3:0] {
    S_RESET = 4'd0, S_BIAS = 4'd1, S_DCO = 4'd2, S_HOP = 4'd3, S_HOPW = 4'd4, S_SEARCH = 4'd5,
    S_ACQ = 4'd6, S_SHIFT = 4'd7, S_TRACK = 4'd8, S_RELOOP = 4'd9, S_CALFAIL = 4'd10
  } state_t;
  state_t      state;
  logic [13:0] n;
  logic [4:0]  chan_cur;

  assign state_o = state;

  // frac = 0.05 (k - 10), as round(frac 2^16)
  function automatic logic [15:0] chan_frac(input logic [4:0] k);
    case (k)
      5'd11: return 16'd3277;   5'd12: return 16'd6554;   5'd13: return 16'd9830;
      5'd14: return 16'd13107;  5'd15: return 16'd16384;  5'd16: return 16'd19661;
      5'd17: return 16'd22938;  5'd18: return 16'd26214;  5'd19: return 16'd29491;
      5'd20: return 16'd32768;  5'd21: return 16'd36045;  5'd22: return 16'd39322;
      5'd23: return 16'd42598;  5'd24: return 16'd45875;  5'd25: return 16'd49152;
      5'd26: return 16'd52429;
      default: return 16'd26214;          // never: regs refuses other values
    endcase
  endfunction

  logic set_up;                           // the DCO runs: a channel can be set up
  assign set_up = (state >= S_HOP);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= S_RESET;
      n            <= '0;
      bias_en      <= 1'b0;
      dco_en       <= 1'b0;
      loop_run     <= 1'b0;
      search_start <= 1'b0;
      hop_req      <= 1'b0;
      frac_hop     <= 16'd26214;
      chan_cur     <= '0;
      lock         <= 1'b0;
    end else begin
      search_start <= 1'b0;
      n            <= n + 1'b1;
      if (set_up && state != S_HOP && state != S_HOPW && chan != chan_cur) begin
        // a new channel: hop, whatever the loop was doing
        state    <= S_HOP;
        loop_run <= 1'b0;
        lock     <= 1'b0;
      end else begin
        case (state)
          S_RESET: begin
            state   <= S_BIAS;
            bias_en <= 1'b1;
            n       <= '0;
          end
          S_BIAS: if (n == 14'(T_BIAS - 1)) begin
            state  <= S_DCO;
            dco_en <= 1'b1;
            n      <= '0;
          end
          S_DCO: if (n == 14'(T_DCO - 1)) state <= S_HOP;
          S_HOP: begin                    // the previous handshake is complete: send this one
            loop_run <= 1'b0;
            lock     <= 1'b0;
            if (hop_ack_s == hop_req) begin
              frac_hop <= chan_frac(chan);
              chan_cur <= chan;
              hop_req  <= ~hop_req;
              state    <= S_HOPW;
            end
          end
          S_HOPW: if (hop_ack_s == hop_req) begin
            if (chan != chan_cur) state <= S_HOP;          // written again meanwhile
            else if (ovr_band) begin
              state    <= S_ACQ;
              loop_run <= 1'b1;
              n        <= '0;
            end else begin
              state        <= S_SEARCH;
              search_start <= 1'b1;
            end
          end
          S_SEARCH: if (search_done && !search_start) begin
            state    <= S_ACQ;
            loop_run <= 1'b1;
            n        <= '0;
          end
          S_ACQ: begin
            if (lol_sat_s || (!open_loop && n == 14'(ACQ_MAX - 1))) begin
              loop_run <= 1'b0;
              n        <= '0;
              if (ovr_band) state <= S_RELOOP;
              else begin
                state        <= S_SEARCH;
                search_start <= 1'b1;
              end
            end else if (cal_fail_s) begin
              state <= S_CALFAIL;
            end else if (locked_s) begin
              state <= S_SHIFT;
              n     <= '0;
            end
          end
          S_SHIFT, S_TRACK, S_CALFAIL: begin
            if (lol_sat_s && !ovr_band) begin
              state        <= S_SEARCH;
              search_start <= 1'b1;
              loop_run     <= 1'b0;
              lock         <= 1'b0;
            end else if (lol_s || lol_sat_s) begin
              state    <= S_RELOOP;
              loop_run <= 1'b0;
              lock     <= 1'b0;
              n        <= '0;
            end else if (cal_fail_s) begin
              state <= S_CALFAIL;
              lock  <= 1'b0;
            end else if (state == S_CALFAIL) begin
              if (locked_s) state <= S_SHIFT;
              else          state <= S_ACQ;
              n     <= '0;
            end else if (state == S_SHIFT && n == 14'(T_SHIFT - 1)) begin
              state <= S_TRACK;
              lock  <= 1'b1;
            end
          end
          S_RELOOP: if (n == 14'd3) begin  // the loop's reset is seen and the status cleared
            state    <= S_ACQ;
            loop_run <= 1'b1;
            n        <= '0;
          end
          default: state <= S_RESET;
        endcase
      end
    end
  end
endmodule
