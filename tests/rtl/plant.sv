`timescale 1ps/1fs
// plant: behavioural (non-synthesisable) analog half of the loop for the RTL benches.
//   reference : ckref, period T_REF, rising edges at T_REF0 + k T_REF
//   DTC       : ref_d = ref + T_DTC0 + d LSB_PS, d sampled at ref's rising edge (ideal, linear)
//   DCO       : phase domain, f_dco = F0_HZ + df_hz - KDCO_HZ f (f read right after each ckdiv
//               rising edge and held for the cycle), I = DCO / 2, no noise
//   divider   : ckdiv's next rising edge after N = 16 + p periods of I, p read 1 ps after the
//               rising edge (the mmd takes p up to 3 ns after); high for DUTY of each cycle
//               (default 50 %; the mmd's output spans 40-60 %), or, with HIGH_I > 0, high for
//               HIGH_I periods of I whatever the ratio (the mmd of RV-15: 11 or 12 periods)
//   sampler   : early = ckdiv's level at ref_d's rising edge (1: ckdiv rose first), held
// Phase error: at each ref_d edge, err_ps = (nearest ckdiv rising edge) - ref_d (> 0: ckdiv late).
module plant #(
  parameter real T_REF   = 10000.0,
  parameter real T_REF0  = 1000.0,
  parameter real T_DTC0  = 100.0,
  parameter real LSB_PS  = 1.2,
  parameter real F0_HZ   = 4.89e9,
  parameter real KDCO_HZ = 340.0e3,
  parameter real T_DIV0  = 1100.0,   // first ckdiv rising edge
  parameter real DUTY    = 0.5,      // ckdiv's high time, fraction of its cycle
  parameter real HIGH_I  = 0.0       // ckdiv's high time in periods of I (0: DUTY instead)
) (
  output logic       ckref,
  output logic       ckdiv,
  output logic       early,
  input  logic [3:0] p,
  input  logic [5:0] f,
  input  logic [9:0] d
);
  real    df_hz = 0.0;          // frequency step, set by the bench
  real    t_rise = 0.0;         // last ckdiv rising edge, ps (exact)
  real    t_next = 0.0;         // next ckdiv rising edge, ps (exact)
  real    t_refd = 0.0;         // last ref_d edge, ps
  real    err_ps = 0.0;         // phase error at the last ref_d edge
  real    cyc_i  = 0.0;         // periods of I counted at the last ckdiv rising edge
  real    f_i_hz = 0.0;         // I frequency of the current cycle
  integer n_div  = 0;           // ckdiv rising edges
  integer n_refd = 0;           // ref_d edges
  logic   ref_d  = 1'b0;
  event   refd_ev;

  // reference and DTC
  initial begin : g_ref
    integer k;
    real    tr, td;
    ckref = 1'b0;
    for (k = 0; ; k++) begin
      tr = T_REF0 + k * T_REF;
      #(tr - $realtime);
      ckref = 1'b1;
      td = tr + T_DTC0 + d * LSB_PS;
      fork
        begin
          #(td - $realtime);
          ref_d = 1'b1;
          t_refd = td;
          early = ckdiv;
          err_ps = ((t_next - td) < (td - t_rise)) ? (t_next - td) : (t_rise - td);
          n_refd++;
          -> refd_ev;
          #(T_REF / 4);
          ref_d = 1'b0;
        end
      join_none
      #(T_REF / 2);
      ckref = 1'b0;
    end
  end

  // DCO and divider
  initial begin : g_div
    real n, t_half;
    early  = 1'b0;
    ckdiv  = 1'b0;
    t_next = T_DIV0;
    t_rise = -1.0e9;
    forever begin
      #(t_next - $realtime);
      ckdiv  = 1'b1;
      t_rise = t_next;
      n_div++;
      #1;                                           // the rising edge's registers settle
      n      = 16 + p;
      f_i_hz = (F0_HZ + df_hz - KDCO_HZ * f) / 2.0;
      cyc_i  = cyc_i + n;
      t_next = t_rise + n / f_i_hz * 1.0e12;
      t_half = (HIGH_I > 0.0) ? t_rise + HIGH_I / f_i_hz * 1.0e12
                              : t_rise + DUTY * (t_next - t_rise);
      #(t_half - $realtime);
      ckdiv  = 1'b0;
    end
  end
endmodule
