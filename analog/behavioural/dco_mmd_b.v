// dco_mmd_b: the DCO, the quad and the mmd as one behavioural plant for the loop's settling run.
//
// No 4.9 GHz waveform is made. The phase of I (in periods of I since the last counted edge) is
// integrated from the DCO's frequency at (c, f), looked up in the band's fitted fine table, and a
// division ends where that phase reaches N = 16 + p. ckdiv rises after the ratio pair's fitted
// delay and falls after the fitted high time. Every fitted figure is read at time zero from the
// file FIT, written by the bench at the corner.
`timescale 1ps/1fs
module dco_mmd_b #(
  parameter FIT = "settle_fit.txt",
  parameter LOG = "divisions.log"
) (
  input  wire [5:0] c,
  input  wire [5:0] f,
  input  wire [3:0] p,
  output reg        ckdiv,
  output reg        guard
);
  // fitted figures
  integer band;
  real    fine_hz [0:63];
  real    below_hz, above_hz;
  real    pair_ps [0:15];
  real    high_ps, sample_ps;

  integer fit_fd, log_fd, got, i;
  reg     failed;

  task read_value(output real value);
    begin
      got = $fscanf(fit_fd, "%f", value);
      if (got != 1) begin
        $display("dco_mmd_b: error: %s is short or garbled", FIT);
        failed = 1'b1;
      end
    end
  endtask

  real value;
  initial begin
    failed = 1'b0;
    ckdiv = 1'b0;
    guard = 1'b0;
    fit_fd = $fopen(FIT, "r");
    if (fit_fd == 0) begin
      $display("dco_mmd_b: error: cannot open %s", FIT);
      failed = 1'b1;
    end else begin
      read_value(value);
      band = $rtoi(value);
      for (i = 0; i < 64; i = i + 1) read_value(fine_hz[i]);
      read_value(below_hz);
      read_value(above_hz);
      for (i = 0; i < 16; i = i + 1) read_value(pair_ps[i]);
      read_value(high_ps);
      read_value(sample_ps);
      $fclose(fit_fd);
    end
    log_fd = $fopen(LOG, "w");
    $fdisplay(log_fd, "# t_ps n");
    if (failed) $fdisplay(log_fd, "# error: fit file %s unreadable", FIT);
    $fflush(log_fd);
  end

  // frequency of I in periods a ps; a band next to the fitted one keeps the fine table's shape
  function real rate(input [5:0] cc, input [5:0] ff);
    real hz;
    begin
      hz = fine_hz[ff];
      if (cc == band - 1)      hz = hz + below_hz - fine_hz[32];
      else if (cc == band + 1) hz = hz + above_hz - fine_hz[32];
      else if (cc != band) begin
        $display("dco_mmd_b: error: band %0d at %t is outside the fit (%0d +- 1)", cc, $realtime, band);
        $fdisplay(log_fd, "# error: band %0d outside the fit", cc);
        $fflush(log_fd);
      end
      rate = 0.5e-12 * hz;
    end
  endfunction

  // phase of I since the last counted edge, brought up to t_phase
  real    phase, t_phase, now_rate, wait_ps, t_count, over;
  integer n_now, n_last, pair;
  reg     n_known;

  initial begin
    phase = 0.0;
    t_phase = 0.0;
    n_now = 24;
    n_last = 24;
    n_known = 1'b1;
    #0;
    wait (^{c, f} !== 1'bx);
    now_rate = rate(c, f);
    forever begin
      wait_ps = n_known ? (n_now - phase) / now_rate : 1.0e6;
      if (wait_ps < 0.0) wait_ps = 0.0;
      fork : wait_edge
        begin #(wait_ps); disable wait_edge; end
        begin @(c or f or n_known); disable wait_edge; end
      join
      phase = phase + ($realtime - t_phase) * now_rate;
      t_phase = $realtime;

      // counted edge: #(wait_ps) lands on the 1 fs grid, so allow 4 fs of phase short of N
      if (n_known && phase >= n_now - 1.0e-5) begin
        over = (phase - n_now) / now_rate;
        t_count = $realtime - over;
        $fdisplay(log_fd, "%.4f %0d", t_count, n_now);
        $fflush(log_fd);
        if (n_last < 23 || n_last > 26 || n_now < 23 || n_now > 26) begin
          $display("dco_mmd_b: error: ratio pair %0d %0d outside 23..26 at %t", n_last, n_now, $realtime);
          $fdisplay(log_fd, "# error: ratio pair %0d %0d outside 23..26", n_last, n_now);
          $fflush(log_fd);
          pair = 5;
        end else
          pair = 4 * (n_last - 23) + (n_now - 23);
        ckdiv <= #(pair_ps[pair] - over) 1'b1;
        ckdiv <= #(pair_ps[pair] - over + high_ps) 1'b0;
        // guard toggles 160, 120, 80 and 40 ps before ckdiv rises and drives nothing. Each of its
        // edges is a breakpoint, after which ngspice restarts with a short step, so the step is
        // short where ref_d rises in lock: without it a 109 ps step once crossed the start of
        // ref_d's rise and put that edge 8 ps early.
        for (i = 1; i <= 4; i = i + 1)
          if (pair_ps[pair] - over - 40.0 * i > 0.0)
            guard <= #(pair_ps[pair] - over - 40.0 * i) ~i[0];
        phase = phase - n_now;
        n_last = n_now;
        n_known = 1'b0;
      end
      now_rate = rate(c, f);
    end
  end

  // the logic sets p on ckdiv's rising edge; it is taken sample_ps later, as the mmd's own cells
  // read it well into the division
  always @(posedge ckdiv) begin
    #(sample_ps);
    n_now = 16 + p;
    n_known = 1'b1;
  end
endmodule
