`timescale 1ps/1fs
// lock_det: lock and loss of lock on ckdiv (second review, case 2; DR-06; RV-27).
//
// From the start of acquisition proper ('run': phase_align's settled, the DTC trim frozen after
// the phase lock-in), in windows of 64 cycles, a window is good with |sum s| <= 16, no slip, and
// no run of equal s longer than 12 cycles (a loop still slewing at a zero crossing has long
// runs):
//   locked <- 1 at the end of a good window if, over it and the three good windows before it
//   (256 cycles; a window that is not good is left out), the DTC gain's calibration asked for
//   as many updates up as down, within NET_MAX ('lms_dir', lms_dtc's: ups less downs). A loop
//   that holds its phase while the gain is off sees the residue's uncancelled part in s, and the
//   LMS then asks one way in most cycles (40 to 80 % more one way at 20 % off); a calibrated
//   gain's updates balance at random (sigma 16 in 256). Tracking's narrow loop cannot hold a
//   residue cancelled only in part: its sign runs would trip the loss-of-lock rules below. The
//   four are the last four good windows, judged anew at each good window's end, so a gain still
//   moving in the first of them (the DTC's mean-LSB preset is up to 1.5 % off the LMS's fixed
//   point on the transistor DTC at ss) delays lock by a window, not by four. With the DTC gain
//   held (override) or frozen (cal_fail), the LMS asks for nothing. lms_dir is counted one edge late (dir_q), so that
//   the count adds no logic to the paths from early_q, taken on ckdiv's falling edge.
// Once locked (tracking), loss of lock ('lol', held until the loop's reset) on
//   a slip, or
//   a run of 'bound' equal s in a row (the LOL_RUN register; 0 turns the rule off), which sees
//   a frequency error that the tracking gains cannot hold within about 2 us, or
//   |sum s| over a window of 4096 cycles above BOUND (DR-06);
// the 64-cycle window is shorter than tracking's own sign runs, so it is used for the shift only.
// 'lol_sat' (held until the loop's reset) says the band is wrong:
//   in tracking, any saturated cycle of the loop filter;
//   before lock, SAT_ACQ saturated cycles in a row once the filter integrates ('sat_run':
//   phase_align's integrate, the lock-in included, so that a band too far for the fine word is
//   seen while the trim still follows the drift and never freezes): the lock-in's few saturated
//   cycles (up to about 10) are not a band change (second review, case 4).
module lock_det #(
  parameter int BOUND   = 1024,       // |sum s| over 4096 cycles in tracking, at most
  parameter int SAT_ACQ = 32,         // saturated cycles in a row before lock: a band change
  parameter int NET_MAX = 48          // |ups - downs| of the LMS over four good windows, at most
) (
  input  logic              clk,      // ckdiv, rising edge
  input  logic              rst_n,    // the loop's reset
  input  logic              run,      // acquisition proper (after the phase lock-in)
  input  logic              sat_run,  // the loop filter integrates (the lock-in included)
  input  logic signed [1:0] s,
  input  logic              slip,
  input  logic              saturated,
  input  logic signed [1:0] lms_dir,  // the DTC gain's update asked for on this cycle
  input  logic [7:0]        bound,    // equal s in a row in tracking, fewer than this
  output logic              locked,
  output logic              lol,
  output logic              lol_sat
);
  logic [5:0]         n64;
  logic signed [7:0]  sum64;
  logic [3:0]         run_len;        // equal s in a row, less one, saturating at 13
  logic               bad;            // a slip or a run over 12 in this window
  logic signed [1:0]  s_last;
  logic [11:0]        n4k;
  logic signed [13:0] sum4k;
  logic [7:0]         run_trk;        // equal s in a row in tracking, saturating at 255
  logic [5:0]         n_sat;
  logic [1:0]         n_good;         // good windows stored below, up to three
  logic signed [7:0]  net_g0, net_g1, net_g2;  // the LMS's ups less downs in the last three good
                                               // windows, the latest first
  logic signed [7:0]  net64;          // the same in this window
  logic signed [1:0]  dir_q;          // lms_dir of the edge before
  logic signed [7:0]  net64_n;
  logic signed [9:0]  net_n;          // over those three and this window, to its end
  logic               good;           // this window, ending on this edge, is good
  localparam logic signed [9:0] NET = 10'(NET_MAX);
  assign net64_n = net64 + 8'(dir_q);
  assign net_n   = 10'(net_g0) + 10'(net_g1) + 10'(net_g2) + 10'(net64_n);

  logic signed [7:0]  sum64_n;
  logic [3:0]         run_n;
  logic signed [13:0] sum4k_n;
  logic [7:0]         run_trk_n;
  assign sum64_n = sum64 + 8'(s);
  assign run_n   = (s == s_last && run_len != 4'd13) ? run_len + 1'b1
                 : (s == s_last) ? run_len : 4'd0;
  assign sum4k_n = sum4k + 14'(s);
  assign run_trk_n = (s != s_last) ? 8'd1 : (run_trk == 8'd255) ? run_trk : run_trk + 1'b1;
  assign good      = !bad && !slip && run_n <= 4'd11 && (sum64_n <= 8'sd16 && sum64_n >= -8'sd16);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      n64     <= '0;
      sum64   <= '0;
      run_len <= '0;
      bad     <= 1'b0;
      s_last  <= '0;
      n4k     <= '0;
      sum4k   <= '0;
      run_trk <= '0;
      n_sat   <= '0;
      n_good  <= '0;
      net_g0  <= '0;
      net_g1  <= '0;
      net_g2  <= '0;
      net64   <= '0;
      dir_q   <= '0;
      locked  <= 1'b0;
      lol     <= 1'b0;
      lol_sat <= 1'b0;
    end else begin
      dir_q <= lms_dir;
      // before lock, a saturated word that persists (more than the lock-in's few cycles): the
      // band is wrong
      if (sat_run && !locked) begin
        n_sat <= saturated ? ((n_sat == 6'(SAT_ACQ)) ? n_sat : n_sat + 1'b1) : '0;
        if (saturated && n_sat == 6'(SAT_ACQ - 1)) lol_sat <= 1'b1;
      end
      if (run) begin
        s_last  <= s;
        run_len <= run_n;
        if (!locked) begin
          // 64-cycle windows for the shift
          n64 <= n64 + 1'b1;
          if (n64 == 6'd63) begin
            if (good) begin
              if (n_good == 2'd3 && net_n <= NET && net_n >= -NET) locked <= 1'b1;
              if (n_good != 2'd3) n_good <= n_good + 1'b1;
              net_g0 <= net64_n;
              net_g1 <= net_g0;
              net_g2 <= net_g1;
            end
            sum64 <= '0;
            bad   <= 1'b0;
            net64 <= '0;
          end else begin
            sum64 <= sum64_n;
            bad   <= bad | slip | (run_n > 4'd11);
            net64 <= net64_n;
          end
        end else begin
          // tracking: runs and 4096-cycle windows
          run_trk <= run_trk_n;
          if (bound != 8'd0 && run_trk_n >= bound) lol <= 1'b1;
          n4k <= n4k + 1'b1;
          if (n4k == 12'd4095) begin
            if (sum4k_n > 14'(BOUND) || sum4k_n < -14'(BOUND)) lol <= 1'b1;
            sum4k <= '0;
          end else begin
            sum4k <= sum4k_n;
          end
          if (slip)      lol     <= 1'b1;
          if (saturated) lol_sat <= 1'b1;
        end
      end
    end
  end
endmodule
