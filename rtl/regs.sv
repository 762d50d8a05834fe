`timescale 1ps/1fs
// regs: the logic's register block on ckref; a simple synchronous register port.
//
// On a rising ckref edge with wr = 1, wdata is written to addr; rdata is addr's value,
// registered (one cycle after addr). The map is the datasheet's, section Registers. CHAN
// refuses a value outside 11..26 (it keeps its value and STATUS.refused is set), so the ratio
// N = 24 + frac never leaves 24.05..24.80 (MASH 1-1: 23..26).
// The loop's words (the three gain sets, MU, OVR, DTC_GAIN and LOL_RUN) reach ckdiv whole,
// never bit by bit: a write marks its word dirty, and while the previous transfer has been
// acknowledged the lowest dirty word is copied with its index into cfg_index and cfg_data and
// cfg_req toggles. Those hold until the ckdiv side returns the toggle (cfg_ack_s, through two
// flops outside this module). A word written again meanwhile is sent again.
module regs #(
  parameter logic [4:0]  CHAN_RESET   = 5'd18,
  parameter logic [15:0] KP_ACQ_RESET = 16'd9830,   // 0.600 LSB: beta 204 kHz at the DCO
  parameter logic [15:0] KI_ACQ_RESET = 16'd617,    // 0.0377 LSB: zero at 1 MHz, 4 MHz / 4
  parameter logic [15:0] KP_TRK_RESET = 16'd1229,   // Kp / 8: 500 kHz
  parameter logic [15:0] KI_TRK_RESET = 16'd10,     // Ki / 64: zero at a quarter of 500 kHz
  parameter logic [15:0] KP_FIX_RESET = 16'd7373,   // 0.45 LSB: 3 MHz
  parameter logic [15:0] KI_FIX_RESET = 16'd174,    // zero at 375 kHz, 3 MHz / 8
  parameter logic [15:0] MU_RESET     = 16'd256,    // 1/256 code a cycle
  parameter logic [15:0] DTC_RESET    = 16'd21858,  // 341.53 codes (409.8 ps / 1.2 ps), u10.6
  parameter logic [15:0] OVR_RESET    = 16'd0,      // overrides at reset (a co-simulated deck)
  parameter logic [7:0]  LOL_RESET    = 8'd200      // equal s in a row in tracking: loss of lock
) (
  input  logic        clk,          // ckref
  input  logic        rst_n,
  input  logic        wr,
  input  logic [3:0]  addr,
  input  logic [15:0] wdata,
  output logic [15:0] rdata,
  // to the loop
  output logic [4:0]  chan,
  output logic        fixed_mode,
  output logic [15:0] kp_acq, ki_acq, kp_trk, ki_trk, kp_fix, ki_fix,
  output logic [15:0] mu,
  output logic        ovr_band, ovr_fine, ovr_dtc, open_loop,
  output logic [5:0]  band_ovr, fine_ovr,
  output logic [15:0] dtc_gain,
  output logic [7:0]  lol_run,
  // the loop's words to ckdiv
  output logic        cfg_req,
  output logic [3:0]  cfg_index,
  output logic [15:0] cfg_data,
  input  logic        cfg_ack_s,
  // status from the loop
  input  logic [3:0]  st_state,
  input  logic        st_locked,
  input  logic        st_tracking,
  input  logic [5:0]  st_band,
  input  logic [5:0]  st_fine,
  input  logic        st_cal_fail
);
  logic        refused;
  logic [15:0] ovr;

  assign ovr_band  = ovr[0];
  assign ovr_fine  = ovr[1];
  assign ovr_dtc   = ovr[2];
  assign open_loop = ovr[3];
  assign band_ovr  = ovr[9:4];
  assign fine_ovr  = ovr[15:10];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      chan       <= CHAN_RESET;
      fixed_mode <= 1'b0;
      kp_acq     <= KP_ACQ_RESET;
      ki_acq     <= KI_ACQ_RESET;
      kp_trk     <= KP_TRK_RESET;
      ki_trk     <= KI_TRK_RESET;
      kp_fix     <= KP_FIX_RESET;
      ki_fix     <= KI_FIX_RESET;
      mu         <= MU_RESET;
      ovr        <= OVR_RESET;
      dtc_gain   <= DTC_RESET;
      lol_run  <= LOL_RESET;
      refused    <= 1'b0;
    end else if (wr) begin
      case (addr)
        4'h0: if (wdata >= 16'd11 && wdata <= 16'd26) chan <= wdata[4:0];
              else                                    refused <= 1'b1;
        4'h1: fixed_mode <= wdata[0];
        4'h2: kp_acq     <= wdata;
        4'h3: ki_acq     <= wdata;
        4'h4: kp_trk     <= wdata;
        4'h5: ki_trk     <= wdata;
        4'h6: kp_fix     <= wdata;
        4'h7: ki_fix     <= wdata;
        4'h8: mu         <= wdata;
        4'h9: ovr        <= wdata;
        4'hA: dtc_gain   <= wdata;
        4'hB: if (wdata[6]) refused <= 1'b0;
        4'hD: lol_run    <= wdata[7:0];
        default: ;
      endcase
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rdata <= '0;
    else begin
      case (addr)
        4'h0:    rdata <= {11'd0, chan};
        4'h1:    rdata <= {15'd0, fixed_mode};
        4'h2:    rdata <= kp_acq;
        4'h3:    rdata <= ki_acq;
        4'h4:    rdata <= kp_trk;
        4'h5:    rdata <= ki_trk;
        4'h6:    rdata <= kp_fix;
        4'h7:    rdata <= ki_fix;
        4'h8:    rdata <= mu;
        4'h9:    rdata <= ovr;
        4'hA:    rdata <= dtc_gain;
        4'hB:    rdata <= {2'd0, st_cal_fail, st_band, refused, st_tracking, st_locked, st_state};
        4'hC:    rdata <= {10'd0, st_fine};
        4'hD:    rdata <= {8'd0, lol_run};
        default: rdata <= '0;
      endcase
    end
  end

  // transfer of the loop's words: index = addr - 2 for 0x2..0xA, 9 for LOL_RUN
  logic [9:0] written, dirty, pick;
  logic       idle;
  always_comb begin
    written = '0;
    if (wr && addr >= 4'h2 && addr <= 4'hA) written[addr - 4'h2] = 1'b1;
    if (wr && addr == 4'hD)                  written[9] = 1'b1;
  end
  assign idle = (cfg_req == cfg_ack_s);
  assign pick = dirty & (~dirty + 1'b1);       // the lowest dirty word

  function automatic logic [3:0] index_of(input logic [9:0] one_hot);
    for (int i = 0; i < 10; i++) if (one_hot[i]) return 4'(i);
    return '0;
  endfunction

  function automatic logic [15:0] word(input logic [3:0] i);
    case (i)
      4'd0:    return kp_acq;
      4'd1:    return ki_acq;
      4'd2:    return kp_trk;
      4'd3:    return ki_trk;
      4'd4:    return kp_fix;
      4'd5:    return ki_fix;
      4'd6:    return mu;
      4'd7:    return ovr;
      4'd8:    return dtc_gain;
      default: return {8'd0, lol_run};
    endcase
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dirty     <= '0;
      cfg_req   <= 1'b0;
      cfg_index <= '0;
      cfg_data  <= '0;
    end else if (idle && dirty != '0) begin
      dirty     <= (dirty & ~pick) | written;
      cfg_index <= index_of(pick);
      cfg_data  <= word(index_of(pick));
      cfg_req   <= ~cfg_req;
    end else begin
      dirty <= dirty | written;
    end
  end
endmodule
