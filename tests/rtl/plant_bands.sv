`timescale 1ps/1fs
// plant_bands: behavioural (non-synthesisable) analog half of the loop with a 64-band DCO and
// the band counter, for the RTL cases of the whole logic (belfry_logic).
//   DCO      : f_dco = F_TOP_HZ / sqrt(1 + CU c) + f_off - KDCO_HZ f + df_hz, an LC tank whose
//              coarse bank adds CU of the tank's capacitance a code (a higher c lowers f);
//              defaults: 5.18 GHz at c = 0, 4.60 GHz at 63, top step 11.0 MHz, 9.2 MHz at 4.88 GHz
//              (architecture section 3: range 4.60-5.18 GHz, top step 10-11.5 MHz); the bench
//              moves it with f_off (a corner) and df_hz (a step or a drift)
//   divider, reference, DTC, sampler: plant.sv (its F0_HZ = 0, df_hz driven from here);
//              ckdiv appears once dco_en is high
//   bandcnt  : k[7:0] counts ckc = f_I / 2 = f_DCO / 4 while cnt_en is high, from a random
//              phase (seeded) at each start; k is static while cnt_en is low. CNT_DCO = 1 takes
//              ckc's phase from the DCO's instead (a rise at every even count of I periods since
//              ckdiv's first edge), as the model's plant does, for the cases the model repeats
module plant_bands #(
  parameter real T_REF    = 10000.0,
  parameter real T_REF0   = 1000.0,
  parameter real T_DTC0   = 100.0,
  parameter real LSB_PS   = 1.2,
  parameter real F_TOP_HZ = 5.18e9,
  parameter real CU       = 0.00425,
  parameter real KDCO_HZ  = 340.0e3,
  parameter real T_DIV0   = 1100.0,
  parameter real DUTY     = 0.5,
  parameter int  SEED     = 1,
  parameter bit  CNT_DCO  = 1'b0
) (
  output logic       ckref,
  output logic       ckdiv,
  output logic       early,
  output logic [7:0] k,
  input  logic [5:0] c,
  input  logic [5:0] f,
  input  logic [3:0] p,
  input  logic [9:0] d,
  input  logic       cnt_en,
  input  logic       dco_en
);
  real f_off = 0.0;            // band table offset, set by the bench
  real df_hz = 0.0;            // frequency step or drift, set by the bench
  logic ckdiv_raw;

  plant #(.T_REF(T_REF), .T_REF0(T_REF0), .T_DTC0(T_DTC0), .LSB_PS(LSB_PS), .F0_HZ(0.0),
          .KDCO_HZ(KDCO_HZ), .T_DIV0(T_DIV0), .DUTY(DUTY))
    u (.ckref(ckref), .ckdiv(ckdiv_raw), .early(early), .p(p), .f(f), .d(d));

  assign ckdiv = ckdiv_raw & dco_en;

  function automatic real f_band(input integer cc);
    return F_TOP_HZ / $sqrt(1.0 + CU * cc);
  endfunction

  // the DCO at (c, fine) with the bench's offset and step
  function automatic real f_dco(input integer cc, input integer ff);
    return f_band(cc) + f_off - KDCO_HZ * ff + df_hz;
  endfunction

  // plant.sv reads f_i = (F0 + df - KDCO f) / 2 at each ckdiv rising edge
  always @(c or f_off or df_hz) u.df_hz = f_band(c) + f_off + df_hz;

  // band counter
  integer seed = SEED;
  real    tn, i_now;
  initial begin
    k = 8'd0;
    forever begin
      wait (cnt_en === 1'b1);
      if (CNT_DCO) begin
        i_now = u.cyc_i - (16 + p) + ($realtime - u.t_rise) * 1.0e-12 * u.f_i_hz;
        tn = $realtime + (2.0 * $floor(i_now / 2.0) + 2.0 - i_now) / u.f_i_hz * 1.0e12;
      end else
        tn = $realtime + ($urandom(seed) % 1000) / 1000.0 * 4.0e12 / f_dco(c, f);
      seed = seed + 1;
      while (cnt_en === 1'b1) begin
        #(tn - $realtime);
        if (cnt_en === 1'b1) begin
          k  = k + 8'd1;
          tn = tn + 4.0e12 / f_dco(c, f);
        end
      end
    end
  end
endmodule
