`timescale 1ps/1fs
// belfry_cosim: the loop's logic as one block for ngspice co-simulation (d_cosim with Icarus).
//
// One input vector and one output vector (d_cosim maps a port's bits MSB first, see below):
//   din[0] ckref, din[1] ckdiv, din[2] early, din[3] rst_n
//   dout[5:0] c, dout[11:6] f, dout[15:12] p, dout[25:16] d, dout[26] cnt_en
// Parameters stand for what the register block will hold: BAND (c override), FINE (fine word
// preset, integer 0..63), FRAC (round(frac 2^16)), KP and KI (fine LSB per s, 6.14 fixed point),
// DTC_GAIN (DTC codes per period of I, 10.8), DTC_OFFSET (periods of I, signed 2.16).
//
// Clocking (DR-04):
//   ckdiv rising  : MASH, PI filter and dither, phase_align, detector counts; p = N - 16 changes;
//                   the DTC code of the edge after next registered (computed over the cycle before)
//   ckdiv falling : early captured; d loaded (a register move) for the next rising edge
//   ckref falling : reference cycle count (detector, DR-07)
// rst_n is synchronised per domain. cnt_en = 0 until the band search exists.
//
// In ngspice (Icarus through ivlng): compile with
//   iverilog -g2012 -s belfry_cosim -o belfry.vvp -P belfry_cosim.BAND=... rtl/*.sv
// and instantiate, vectors MSB first (ivlng puts d_in[0] on the port's top bit):
//   abelfry [rst_n early ckdiv ckref]
//   + [cnt_en d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 p3 p2 p1 p0 f5 f4 f3 f2 f1 f0 c5 c4 c3 c2 c1 c0] belfry
//   .model belfry d_cosim simulation="ivlng" sim_args=["belfry.vvp"] delay=10p
// (d_cosim's output delay defaults to 1 ns; the time unit seen by ivlng is this file's 1 fs
// precision, so edges keep their 1 fs resolution.)
module belfry_cosim #(
  parameter int BAND       = 32,
  parameter int FINE       = 32,
  parameter int FRAC       = 26214,    // 0.40: channel 18, 2.44 GHz at I
  parameter int KP         = 9830,     // 0.600 LSB: beta 204 kHz at the DCO (acquisition)
  parameter int KI         = 617,      // 0.0377 LSB: PI zero at 1 MHz, a quarter of 4 MHz
  parameter int DTC_GAIN   = 87432,    // 341.53 codes a period: 409.8 ps / 1.2 ps
  parameter int DTC_OFFSET = 65536     // 1.0 period of I
) (
  input  logic [3:0]  din,
  output logic [26:0] dout
);
  logic ckref, ckdiv, early, rst_n;
  assign ckref = din[0];
  assign ckdiv = din[1];
  assign early = din[2];
  assign rst_n = din[3];

  logic rst_div_n, rst_ref_n;
  reset_sync #(.NEG(1'b0)) u_rst_div (.clk(ckdiv), .rst_n_in(rst_n), .rst_n(rst_div_n));
  reset_sync #(.NEG(1'b1)) u_rst_ref (.clk(ckref), .rst_n_in(rst_n), .rst_n(rst_ref_n));

  // early from the sampler's latch (set at ref_d's edge), taken half a ckdiv cycle later
  logic early_q;
  always_ff @(negedge ckdiv or negedge rst_div_n) begin
    if (!rst_div_n) early_q <= 1'b0;
    else            early_q <= early;
  end

  // sign of the phase error
  logic signed [1:0] s;

  // phase alignment (divider steps and the DTC trim), the pull-in gear, then acquisition
  logic signed [2:0] step;
  logic              acq, integrate, start, settled, slew;
  logic [2:0]        ki_shift;
  logic [9:0]        trim_lo, trim_hi;
  logic signed [2:0]  y, y_ahead;
  logic signed [16:0] e, e_ahead;
  // how far ckdiv leads ref_d (trim 0) when the search starts, against the phase they had as the
  // logic left reset, in 2^-16 periods of I: three cycles of N = 24 that the MASH's residue does
  // not count (two in reset_sync, one opened with y at its reset value) where the channel asks
  // 24 + frac, and the DTC code's offset, from code 0 in reset. Undone by PRE_P steps of +1 and
  // a trim of PRE_P - PRE / 2^16 periods (0..1).
  localparam int PRE   = DTC_OFFSET + 3 * FRAC;
  localparam int PRE_P = (PRE + 65535) / 65536;
  localparam int PRE_T = ((PRE_P * 65536 - PRE) * (DTC_GAIN / 16)) / (65536 * 16);
  // the trim's window: what the DTC's 1023 codes leave above the MASH's two periods (2 g codes,
  // rounded up), at most one period: 339 codes at 1.2 ps a code, 257 at ff's 1.095 ns range
  localparam int W_TOP = 1023 - (2 * DTC_GAIN + 255) / 256;
  localparam int W_TRIM = (W_TOP < DTC_GAIN / 256) ? W_TOP : DTC_GAIN / 256;
  phase_align u_align (
    .clk(ckdiv), .rst_n(rst_div_n), .early_q(early_q), .y_next(y_ahead),
    .g_codes(10'(DTC_GAIN / 256)), .w_codes(10'(W_TRIM)),
    .pre_periods(3'(PRE_P)), .pre_trim(10'(PRE_T)),
    .step(step), .trim_lo(trim_lo), .trim_hi(trim_hi), .acq(acq), .integrate(integrate),
    .ki_shift(ki_shift), .settled(settled), .slew(slew), .start(start)
  );
  logic              slip;
  logic signed [7:0] dn_rel;
  detector #(.CW(8)) u_det (
    .ckref(ckref), .rst_ref_n(rst_ref_n), .ckdiv(ckdiv), .rst_div_n(rst_div_n),
    .early_q(early_q), .start(start), .s(s), .slip(slip), .dn_rel(dn_rel)
  );

  // loop filter, held until acquisition
  // while phase_align slews the DCO's phase to the trim's held end: Kp x 2^6 (phase_align's KB),
  // clamped to the 6.14 word's top
  logic [19:0] word, acc;
  logic [5:0]  f;
  logic        saturated;
  logic [24:0] kp_slew;
  logic [19:0] kp_use;
  assign kp_slew = 25'(KP) << 6;
  assign kp_use  = !slew ? 20'(KP) : (kp_slew[24:20] != 5'd0) ? 20'hfffff : kp_slew[19:0];
  pi_filter #(.IW(6), .FW(14)) u_pi (
    .clk(ckdiv), .rst_n(rst_div_n), .s(acq ? s : 2'sd0),
    .kp(kp_use), .ki(20'(KI) << ki_shift), .preset({6'(FINE), 14'd0}),
    .word(word), .acc(acc), .f(f), .saturated(saturated)
  );

  // divider ratio: N = 24 + y + step, p = N - 16, from flops of the rising edge; phase_align
  // keeps y + step in -1..2 (p 7..10, RV-05)
  mash11 #(.W(16)) u_mash (.clk(ckdiv), .rst_n(rst_div_n), .frac(16'(FRAC)), .y(y), .e(e),
                           .y_ahead(y_ahead), .e_ahead(e_ahead));

  logic signed [4:0] p_s;
  logic [3:0]        p;
  assign p_s = 5'sd8 + y + step;
  assign p   = p_s[3:0];

  // DTC code: computed over a whole cycle from the residue one division ahead, registered on
  // the rising edge, loaded on the falling edge (RV-15)
  logic [9:0] d;
  dtc_code #(.EF(16), .GF(8)) u_dtc (
    .clk(ckdiv), .rst_n(rst_div_n), .e(e_ahead), .offset(18'(DTC_OFFSET)), .g(18'(DTC_GAIN)), .d(d),
    .trim_lo(trim_lo), .trim_hi(trim_hi), .sel(early)
  );

  assign dout = {1'b0, d, p, f, 6'(BAND)};
endmodule
