`timescale 1ps/1fs
// band search (DR-05): band_search alone on plant_bands' DCO and counter, fine word at mid code,
// N held at 24. For each channel 11..26 and each of NOFF offsets of the band table (a corner,
// moving every target across the bands' thresholds in steps of a tenth of a band), check:
//   the band chosen is the nearest: |f(c, 32) - target| <= 0.5 of the local step + 2.5 MHz
//     (one count of the last windows), when the search's band step S_KHZ is the bank's; with
//     CU_SCALE != 1 (S off by that much) the band may be one off, and the fine preset must not
//     be clamped (0 < preset < 63.99);
//   the fine preset brings the DCO within 4 MHz of the target (a count and a half);
//   the search ends within 500 reference cycles (5 us).
// CU_SCALE scales the bank's step (a corner's spread, +-15 %) against the search's S_KHZ.
module tb_band_search #(parameter real CU_SCALE = 1.0);
  localparam int  NOFF  = 10;
  localparam real KDCO  = 340.0e3;
  logic        rst_n = 1'b0, start = 1'b0;
  logic        ckref, ckdiv, early, cnt_en, done;
  logic [7:0]  k;
  logic [5:0]  c;
  logic [19:0] fine_preset;
  logic [15:0] frac;

  band_search #(.H_KHZ(4600), .S_KHZ(9200), .KF(118)) dut (
    .clk(ckref), .rst_n(rst_n), .start(start), .frac(frac), .k(k), .c(c), .cnt_en(cnt_en),
    .fine_preset(fine_preset), .done(done)
  );
  plant_bands #(.KDCO_HZ(KDCO), .CU(0.00425 * CU_SCALE)) u_plant (
    .ckref(ckref), .ckdiv(ckdiv), .early(early), .k(k), .c(c), .f(6'd32), .p(4'd8),
    .d(10'd0), .cnt_en(cnt_en), .dco_en(1'b1)
  );

  function automatic logic [15:0] chan_frac(input integer ch);
    integer v;
    v = $rtoi(0.05 * (ch - 10) * 65536.0 + 0.5);
    return v[15:0];
  endfunction

  integer ch, o, n, fails, worst_cyc, bad_band, bad_fine;
  real    target, fc, step_hz, err_band, err_fine, worst_band, worst_fine, fine;

  initial begin
    fails = 0; worst_cyc = 0; bad_band = 0; bad_fine = 0; worst_band = 0.0; worst_fine = 0.0;
    repeat (3) @(posedge ckref);
    rst_n = 1'b1;
    for (o = 0; o < NOFF; o++) begin
      for (ch = 11; ch <= 26; ch++) begin
        // offsets of the band table: -0.5 .. +0.4 of a band step near the channel
        u_plant.f_off = (o - NOFF / 2) * 0.1 * 9.2e6 * CU_SCALE;
        frac   = chan_frac(ch);
        target = 2.0 * (24.0 + frac / 65536.0) * 100.0e6;
        @(negedge ckref) start = 1'b1;
        @(negedge ckref) start = 1'b0;
        n = 1;
        while (!done && n < 2000) begin
          @(negedge ckref);
          n++;
        end
        if (n > worst_cyc) worst_cyc = n;
        fc      = u_plant.f_dco(c, 32);
        step_hz = u_plant.f_band(c) - u_plant.f_band(c + 1);
        err_band = fc - target;
        fine     = fine_preset / 16384.0;
        err_fine = fc - KDCO * (fine - 32.0) - target;
        if ((CU_SCALE == 1.0) ? ((err_band < 0 ? -err_band : err_band) > 0.5 * step_hz + 2.5e6)
                              : (fine_preset == 0 || fine_preset == 20'hFFFFF)) begin
          bad_band++;
          $display("band: ch %0d off %.1f MHz: c %0d at %.2f MHz from the target (step %.2f)",
                   ch, u_plant.f_off * 1e-6, c, err_band * 1e-6, step_hz * 1e-6);
        end
        if ((err_fine < 0 ? -err_fine : err_fine) > 4.0e6) begin
          bad_fine++;
          $display("fine: ch %0d off %.1f MHz: c %0d preset %.2f leaves %.2f MHz", ch,
                   u_plant.f_off * 1e-6, c, fine, err_fine * 1e-6);
        end
        if ((err_band < 0 ? -err_band : err_band) > worst_band)
          worst_band = (err_band < 0 ? -err_band : err_band);
        if ((err_fine < 0 ? -err_fine : err_fine) > worst_fine)
          worst_fine = (err_fine < 0 ? -err_fine : err_fine);
      end
    end
    if (bad_band == 0 && bad_fine == 0 && worst_cyc <= 500)
      $display("RESULT PASS cu_scale=%.2f searches=%0d worst_band_err_mhz=%.2f worst_preset_err_mhz=%.2f cycles=%0d",
               CU_SCALE, NOFF * 16, worst_band * 1e-6, worst_fine * 1e-6, worst_cyc);
    else
      $display("RESULT FAIL bad_band=%0d bad_preset=%0d worst_preset_err_mhz=%.2f cycles=%0d",
               bad_band, bad_fine, worst_fine * 1e-6, worst_cyc);
    $finish;
  end
endmodule
