`timescale 1ps/1fs
// lms_dtc: sign-sign LMS of the DTC's gain g (DTC codes per period of I) on ckdiv (DR-10).
//
// dtc_code makes d = g (e + offset) from the MASH residue e of the next rising edge; e > 0 means
// ckdiv's edge comes late, and the reference edge is delayed by g e LSB to meet it. If g is too
// large the reference edge comes too late when e > 0: ckdiv leads, s = +1; when e < 0, s = -1.
// So s sign(e) > 0 says g is too large, and the update is
//   g <- g - mu s sign(e)
// (the plan's g += mu s sign(e), with e read as the reference edge's lead; here e is mash11's).
// Which e (RV-15): mash11 runs one division ahead. Its e_ahead registered at rising edge k is
// the residue of edge k+2; dtc_code computes the code over the cycle, registers it at k+1 and
// loads d on the falling edge after k+1 for reference edge k+2. The sampler's decision on that
// edge is captured on the falling edge after ckdiv's edge k+2, and s holds it at rising edge
// k+3, where the update runs. mash11's e (e_ahead one edge later) registered at k+1 is that same
// residue and e_d holds it at k+3: the update pairs s with e (not e_ahead) delayed by one
// rising edge.
// sign(0) = 0: no update.
// g carries 16 fraction bits inside (mu is u0.16 codes); g_out gives dtc_code u10.8, rounded.
// The update runs only while 'run' (acquisition proper and tracking); 'load' (the DTC gain
// override, or the first channel after reset) sets g to g_load, u10.6, and holds it.
// Hop (DR-10): the period of I scales as 1 / f, so on a new channel g is preset to
//   g N_old / N_new,   N = 24 + frac   (in units of 2^-16: 24 2^16 + frac)
// by a shift-and-add multiply (22 cycles) and a restoring division (26 cycles) on one 48-bit
// register, 48 ckdiv cycles in all (the band search takes about 500 reference cycles, so it
// ends long before the loop runs); 'busy' is high meanwhile. The quotient is floor(), exact.
// Calibration failure (RV-25): the DTC spans 1023 codes and the residue with its offset spans
// two periods of I, so g above 511.5 codes cannot be served. The update never takes g past
// that cap. While adapting, a cycle counts as bad when either candidate code was clamped or g
// sits at 0 or at the cap; more than BAD_MAX bad cycles in a window of 256 set 'cal_fail',
// which freezes g and holds until the next load or hop (a new calibration).
// The calibration's gear: while 'fast' (acquisition, before lock_det's lock) the step is at
// least MU_FAST (1/16 code), so that a DTC whose LSB is 20 to 30 % off the reset gain is
// calibrated in some 3000 cycles instead of 50,000 at the reset MU (1/256 code); in tracking it
// is mu. The step's own phase ramp (the mean code g moves ref_d by the step a cycle, 0.06 ps at
// 1/16 code) stays well within what the acquisition gains follow. 'dir' is the update asked
// for on this cycle while adapting (+1 up, -1 down, 0 none or not adapting), whether or not the
// cap lets it through: lock_det locks only where these balance (the gain calibrated).
module lms_dtc #(
  parameter int BAD_MAX = 32,
  parameter logic [15:0] MU_FAST = 16'd4096    // u0.16: the least step while 'fast'
) (
  input  logic              clk,        // ckdiv, rising edge
  input  logic              rst_n,      // ckdiv domain's reset (not the loop's: g survives hops)
  input  logic              run,        // adapt
  input  logic signed [1:0] s,
  input  logic signed [16:0] e,         // mash11's e (residue of the next rising edge), s1.16
  input  logic [15:0]       mu,         // codes per update, u0.16
  input  logic              fast,       // acquisition: the step at least MU_FAST
  input  logic              load,       // g <- g_load
  input  logic [15:0]       g_load,     // u10.6
  input  logic              hop,        // one-cycle pulse: scale g by N_old / N_new
  input  logic [15:0]       frac_old,
  input  logic [15:0]       frac_new,
  input  logic              clamped,    // dtc_code clamped a candidate code
  output logic [17:0]       g_out,      // u10.8 to dtc_code
  output logic              busy,
  output logic              cal_fail,
  output logic signed [1:0] dir         // the update asked for on this cycle
);
  localparam int GW = 26;               // u10.16
  localparam logic [GW-1:0] G_CAP = GW'(1023) << 15;   // 511.5 codes
  logic [GW-1:0] g;
  logic [7:0]    n_win;
  logic [8:0]    n_bad;
  logic          bad;
  assign bad = clamped || g == '0 || g >= G_CAP;
  logic signed [16:0] e_d;
  logic [GW-1:0] step_g;                // this cycle's step, u10.16
  assign step_g = (fast && mu < MU_FAST) ? GW'(MU_FAST) : GW'(mu);
  logic adapt;                          // an update runs on this edge
  assign adapt = run && !cal_fail && !load && !hop && !busy;
  assign dir = (!adapt || s == 2'sd0 || e_d == 0) ? 2'sd0
             : ((s > 0) == (e_d > 0)) ? -2'sd1 : 2'sd1;

  // hop: g N_old / N_new
  logic [21:0] n_old, n_new;
  assign n_old = 22'(24 * 65536) + 22'(frac_old);
  assign n_new = 22'(24 * 65536) + 22'(frac_new);

  // one register for both: multiply {hi, lo} = {pr[48:22], pr[21:0]} (hi: partial product,
  // lo: multiplier bits left), then divide {rem, qd} = {pr[47:26], pr[25:0]} (rem: remainder,
  // qd: dividend bits left, quotient bits entering)
  logic [48:0]  pr;
  logic [21:0]  den;
  logic [4:0]   cnt;
  logic         mul;                  // 1: multiplying, 0: dividing
  logic [26:0]  sum;                  // hi + g
  logic [23:0]  diff;                 // {rem, next dividend bit} - den
  assign sum  = pr[48:22] + (pr[0] ? {1'b0, g} : 27'd0);
  assign diff = {1'b0, pr[47:26], pr[25]} - {2'b00, den};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      g    <= '0;
      e_d  <= '0;
      pr   <= '0;
      den  <= 22'd1;
      cnt  <= '0;
      mul  <= 1'b0;
      busy <= 1'b0;
      n_win    <= '0;
      n_bad    <= '0;
      cal_fail <= 1'b0;
    end else begin
      e_d <= e;
      if (load || hop) begin
        n_win    <= '0;
        n_bad    <= '0;
        cal_fail <= 1'b0;
      end
      if (load) begin
        g    <= {g_load, 10'd0};
        busy <= 1'b0;
      end else if (hop) begin
        pr   <= {27'd0, n_old};       // hi = 0, lo = N_old
        den  <= n_new;
        cnt  <= 5'd21;
        mul  <= 1'b1;
        busy <= 1'b1;
      end else if (busy && mul) begin
        // {hi, lo} <- ({hi + lo[0] g, lo}) >> 1
        pr <= {1'b0, sum, pr[21:1]};
        cnt <= cnt - 1'b1;
        if (cnt == 5'd0) begin
          mul <= 1'b0;
          cnt <= 5'(GW - 1);
        end
      end else if (busy) begin
        // the product is pr[47:0]; its top 22 bits are below den (the quotient fits 26 bits)
        pr[47:26] <= diff[23] ? {pr[46:26], pr[25]} : diff[21:0];
        pr[25:0]  <= {pr[24:0], ~diff[23]};
        cnt <= cnt - 1'b1;
        if (cnt == 5'd0) begin
          busy <= 1'b0;
          g    <= {pr[24:0], ~diff[23]};
        end
      end else if (run && !cal_fail) begin
        n_win <= n_win + 1'b1;
        if (n_win == 8'd255) begin
          if (n_bad + 9'(bad) > 9'(BAD_MAX)) cal_fail <= 1'b1;
          n_bad <= '0;
        end else begin
          n_bad <= n_bad + 9'(bad);
        end
        if (dir < 0)                    g <= (g > step_g) ? g - step_g : '0;   // g too large
        else if (dir > 0) begin
          if (g < G_CAP - step_g)       g <= g + step_g;
          else if (g < G_CAP)           g <= G_CAP;
        end
      end
    end
  end

  // u10.16 -> u10.8, rounded, saturating
  logic [GW:0] g_r;
  assign g_r   = {1'b0, g} + (GW+1)'(128);
  assign g_out = g_r[GW] ? '1 : g_r[GW-1:8];
endmodule
