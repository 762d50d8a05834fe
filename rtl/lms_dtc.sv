`timescale 1ps/1fs
// lms_dtc: sign-sign LMS of the DTC's gain g (DTC codes per period of I) on ckdiv (DR-10).
//
// dtc_code makes d = g (e + offset) from the MASH residue e of the next rising edge; e > 0 means
// ckdiv's edge comes late, and the reference edge is delayed by g e LSB to meet it. If g is too
// large the reference edge comes too late when e > 0: ckdiv leads, s = +1; when e < 0, s = -1.
// So s sign(e) > 0 says g is too large, and the update is
//   g <- g - mu s sign(e)
// (the plan's g += mu s sign(e), with e read as the reference edge's lead; here e is mash11's).
// Which e: e registered at rising edge k sets d for reference edge k+1; the sampler's decision
// on that edge is captured at the falling edge after ckdiv's edge k+1, and s holds it at rising
// edge k+2, where the update runs, so the update pairs s with e delayed by one rising edge.
// sign(0) = 0: no update.
// g carries 16 fraction bits inside (mu is u0.16 codes); g_out gives dtc_code u10.8, rounded.
// The update runs only while 'run' (the loop locked); 'load' (the DTC gain override, or the
// first channel after reset) sets g to g_load, u10.6, and holds it.
// Hop (DR-10): the period of I scales as 1 / f, so on a new channel g is preset to
//   g N_old / N_new,   N = 24 + frac   (in units of 2^-16: 24 2^16 + frac)
// by a multiply and a 26-step restoring division (27 cycles; the band search takes about 500
// reference cycles, so it ends long before the loop runs). 'busy' is high meanwhile.
module lms_dtc (
  input  logic              clk,        // ckdiv, rising edge
  input  logic              rst_n,      // ckdiv domain's reset (not the loop's: g survives hops)
  input  logic              run,        // adapt
  input  logic signed [1:0] s,
  input  logic signed [16:0] e,         // mash11's residue, s1.16
  input  logic [15:0]       mu,         // codes per update, u0.16
  input  logic              load,       // g <- g_load
  input  logic [15:0]       g_load,     // u10.6
  input  logic              hop,        // one-cycle pulse: scale g by N_old / N_new
  input  logic [15:0]       frac_old,
  input  logic [15:0]       frac_new,
  output logic [17:0]       g_out,      // u10.8 to dtc_code
  output logic              busy
);
  localparam int GW = 26;               // u10.16
  logic [GW-1:0] g;
  logic signed [16:0] e_d;

  // hop: g N_old / N_new
  logic [21:0]    n_old, n_new;
  logic [47:0]    rem;                  // the dividend, then the remainder
  logic [GW-1:0]  quo;
  logic [4:0]     bitn;
  logic [21:0]    den;

  assign n_old = 22'(24 * 65536) + 22'(frac_old);
  assign n_new = 22'(24 * 65536) + 22'(frac_new);

  // restoring division, one quotient bit a cycle, MSB first
  logic [47:0] trial;
  assign trial = {22'd0, den} << bitn;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      g    <= '0;
      e_d  <= '0;
      rem  <= '0;
      quo  <= '0;
      bitn <= '0;
      den  <= 22'd1;
      busy <= 1'b0;
    end else begin
      e_d <= e;
      if (load) begin
        g    <= {g_load, 10'd0};
        busy <= 1'b0;
      end else if (hop) begin
        rem  <= 48'(g) * 48'(n_old);
        den  <= n_new;
        quo  <= '0;
        bitn <= 5'(GW - 1);
        busy <= 1'b1;
      end else if (busy) begin
        if (rem >= trial) begin
          rem            <= rem - trial;
          quo[bitn]      <= 1'b1;
        end
        if (bitn == 5'd0) begin
          busy <= 1'b0;
          g    <= (rem >= trial) ? (quo | GW'(1)) : quo;
        end else begin
          bitn <= bitn - 1'b1;
        end
      end else if (run && s != 2'sd0 && e_d != 0) begin
        if ((s > 0) == (e_d > 0)) g <= (g > GW'(mu)) ? g - GW'(mu) : '0;       // g too large
        else                      g <= (g < ~GW'(0) - GW'(mu)) ? g + GW'(mu) : '1;
      end
    end
  end

  // u10.16 -> u10.8, rounded, saturating
  logic [GW:0] g_r;
  assign g_r   = {1'b0, g} + (GW+1)'(128);
  assign g_out = g_r[GW] ? '1 : g_r[GW-1:8];
endmodule
