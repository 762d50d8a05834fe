`timescale 1ps/1fs
// regs: the logic's register block on ckref; a simple synchronous register port.
//
// Port: on a rising ckref edge with wr = 1, wdata is written to addr; rdata is addr's value,
// registered (one cycle after addr). Map (16-bit words):
//   0x0 CHAN     [4:0] channel k = 11..26, f_LO = 2405 + 5 (k - 11) MHz (reset 18). A value
//                outside 11..26 is refused: CHAN keeps its value and STATUS.refused is set, so
//                the ratio N = 24 + frac never leaves 24.05..24.80 (MASH 1-1: 23..26).
//   0x1 MODE     [0] fixed-gain mode (0: gear, acquisition then tracking set)
//   0x2 KP_ACQ   acquisition set, fine LSB per s, u2.14 (the low 16 bits of the PI filter's 6.14)
//   0x3 KI_ACQ   acquisition set, fine LSB per cycle per s, u2.14
//   0x4 KP_TRK   tracking set
//   0x5 KI_TRK
//   0x6 KP_FIX   fixed-gain set
//   0x7 KI_FIX
//   0x8 MU       LMS step of the DTC gain, DTC codes per period of I, u0.16
//   0x9 OVR      [0] band, [1] fine, [2] DTC gain, [3] open loop, [9:4] band, [15:10] fine
//   0xA DTC_GAIN DTC codes per period of I, u10.6 (the override, and the LMS start after reset)
//   0xB STATUS   read: [3:0] seq state, [4] locked, [5] tracking, [6] refused, [12:7] band;
//                write 1 to bit 6 clears refused
//   0xC FINE     read: [5:0] fine word preset from the band search
// Every register but STATUS and FINE holds what software wrote; the loop reads the gain sets, MU
// and the overrides' values as quasi-static (write them while the loop is held, or they take
// effect on the next acquisition); the mode and open-loop bits cross to ckdiv through two flops.
module regs #(
  parameter logic [4:0]  CHAN_RESET   = 5'd18,
  parameter logic [15:0] KP_ACQ_RESET = 16'd9830,   // 0.600 LSB: beta 204 kHz at the DCO
  parameter logic [15:0] KI_ACQ_RESET = 16'd617,    // 0.0377 LSB: zero at 1 MHz, 4 MHz / 4
  parameter logic [15:0] KP_TRK_RESET = 16'd1229,   // Kp / 8: 500 kHz
  parameter logic [15:0] KI_TRK_RESET = 16'd10,     // Ki / 64: zero at a quarter of 500 kHz
  parameter logic [15:0] KP_FIX_RESET = 16'd1229,   // the fixed set: the tracking gains
  parameter logic [15:0] KI_FIX_RESET = 16'd10,
  parameter logic [15:0] MU_RESET     = 16'd256,    // 1/256 code a cycle
  parameter logic [15:0] DTC_RESET    = 16'd21858,  // 341.53 codes (409.8 ps / 1.2 ps), u10.6
  parameter logic [15:0] OVR_RESET    = 16'd0       // overrides at reset (a co-simulated deck)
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
  // status from the loop
  input  logic [3:0]  st_state,
  input  logic        st_locked,
  input  logic        st_tracking,
  input  logic [5:0]  st_band,
  input  logic [5:0]  st_fine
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
        4'hB:    rdata <= {3'd0, st_band, refused, st_tracking, st_locked, st_state};
        4'hC:    rdata <= {10'd0, st_fine};
        default: rdata <= '0;
      endcase
    end
  end
endmodule
