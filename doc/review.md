# Review table

The project's review table: each finding of the design review of the architecture (DR-01 to DR-12)
and each case of the second review of the plan, with the test or run that holds it and its status.
A status names the run that made its figure; "open" says what is missing and why.

Runs named below:
- RTL bench: `bash tests/rtl/run.sh` (Icarus; cases under tests/rtl/).
- Block benches: `signoff sim signoff/belfry.toml BENCH --corner CORNER`, as the sign-off run does.
- Loop: `signoff sim signoff/belfry.toml loop --corner tt` (`make loop`).

## Design review of the architecture

| finding | test or run | status |
|---|---|---|
| DR-01 lock test per reference period fails under dither | loop bench averages the frequency of I over every 1 us window inside the last 2 us and prints the largest error, `loop.max_window_err_ppm`, beside `loop.locked` | built; in the loop run with the behavioural mmd (doc/failures.md) the windows from 0.3 us on were within 14 ppm; the whole transistor loop is not run in CI yet (DR-12) |
| DR-02 sampler and slip count had opposite signs | RTL case `detector_sign`: ckdiv leading gives early = 1 and s = +1, and a count difference from ckdiv running ahead gives s = +1, also on cycles where the sampler reads 0; the loop deck pulls in from its preset; planted fault slip_sign_reversed (the slip count's sign reversed) must fail the RTL bench | RTL case passes; the planted fault is caught (sign-off faults check); the loop with the behavioural mmd pulled in from its preset at tt. The pull-in from +-10 MHz belongs to the model and is open (model not built) |
| DR-03 narrow ckdiv pulse reads late for leads over 1 ns | mmd bench prints ckdiv's duty (`mmd.duty_pct`); bench mmd_bbpd drives the bbpd from the transistor mmd (N = 24 at 2.44 GHz) and sweeps the lead of ckdiv over the sampler's clock from 0 to 9 ns in 0.5 ns steps, printing where early is first wrong; the bbpd bench does the same with an ideal ckdiv of 45 % and 55 % duty | with the rebuilt bbpd (29 devices) and an ideal ckdiv of 45 % and 55 % duty, early is right for every lead below ckdiv's high time and first wrong at 5.0 ns and 6.0 ns (bench bbpd at tt, 2026-12-20; at ss and ff the same sweep printed 4.5/5.5 on the 25-device cut); bench mmd_bbpd with the 109-device mmd and the 29-device bbpd (runs by hand, 2026-12-21): early right for every lead below ckdiv's high time (4.91 ns), first wrong at 5.0 ns at tt, ss and ff; with the 25-device bbpd of commit bdc55b4 the same (duty 49.96 / 49.89 / 49.98 %, wrong_from_ns and ok_below_ns 5 at tt, ss and ff, runs by hand, 2026-12-21). The mmd's ckdiv is high for 12.05 to 12.09 periods of I at every corner (bench mmd). The model's pull-in from a 4 MHz residual: 1.32 / 1.35 / 1.24 us (+4 MHz) and 1.90 / 1.39 / 1.94 us (-4 MHz), from 10 MHz: 2.01 / 2.06 / 2.16 us (+) and 2.11 / 2.11 / 2.06 us (-) at tt / ss / ff (bench model in the CI run of 78f54ae) |
| DR-04 early and d taken on ckdiv's rising edge | RTL: early captured and d loaded on ckdiv's falling edge, the code registered on the rise (RV-15; RTL case dtc_timing); dtc bench changes the code 0.5 ns after its output edge and 2 ns before its next input edge, both ways between 0 and 1023, and prints dtc.dr04_err_after_out_ps and dtc.dr04_err_before_in_ps | built: both 0 ps at tt, ss and ff (bench dtc by corner, commit 78707d5). The open-loop sweep: bench dr04 (benches/dr04.py) drives the bbpd from ideal ckdiv and ref_d at leads of 1 to 50 ps of either sign, each after the other, and the whole co-simulated logic from its early, and logs early and the early the logic captured (dr04_decisions.txt): 22 decisions a corner, 0 latency errors and 0 decisions off one flip point at tt, ss and ff, with the 29-device bbpd (flip point between -1 and +1 ps at tt and ff, -5 and -3 ps at ss) and with the 25-device one of commit bdc55b4 (between -1 and +1, +1 and +2, -3 and -2 ps at tt, ss, ff) (`signoff sim signoff/belfry.toml dr04 --corner C`, runs by hand, 2026-12-21). The planted fault tests/faults/dr04_early_on_rise.patch (early captured on ckdiv's rising edge) on a copy: 21 latency errors of 22 at tt, as it must. Not run by the sign-off (no row reads it) |
| DR-05 band search on f_DCO/8 too slow | bandcnt counts f_DCO/4 (row band_count); band_search: binary search of bits 5..2, then a 160-cycle count and a step to the nearest band, then the last count presets the fine word (RTL cases band_search, _s85, _s115: 0 of 160 wrong); model Monte Carlo of the search with targets at each threshold +- 0.5 S | model: 0 of 160 outside the fine range at tt, ss and ff; worst margin 7.4 / 3.1 / 11.4 codes; worst hop 7.4 / 7.0 / 7.1 us (bench model in the clean-clone CI run of commit 78f54ae) |
| DR-06 64-cycle lock window shorter than tracking's sign runs | lock_det: 64 cycles only for the shift; in tracking a slip, a saturated word or the 4096-cycle sum above a bound (RTL case lock_det); model with all noise, 1 ms of tracking, and a 100 ppm step | model: 0 loss-of-lock events in 1 ms at tt, ss and ff; the step flagged after 6.6 / 6.6 / 5.9 us; bound (twice the largest 4096-cycle sum) 268 / 316 / 196 (bench model in the clean-clone CI run of commit 78f54ae); the RTL keeps one bound (pending logic_model_settings) |
| DR-07 ref cycle count read while it changed | RTL case `slips`: ckdiv = ref delayed by the DTC pattern of channels 11 and 26 for 1e5 cycles gives no slip; a forced 10 ns step gives exactly one | passes (0 slips in 1e5 cycles on each channel, 1 slip for the step) |
| DR-08 band overlap fails at ss | dco bench at tt, ss and ff over all 63 adjacent pairs (`dco.overlap_pct`, rows band_*) | met: overlap 42.9 % (tt), 33.4 % (ss), 50.6 % (ff); fine range 1.78 S, 1.55 S, 2.01 S (bench dco by corner, commit 907d1f7) |
| DR-09 8 fraction bits round the tracking integral to zero | RTL case `integrator`: Ki = 16/2^14 moves the accumulator by exactly 16000/2^14 in 1000 cycles; a frequency step in tracking leaves no static phase error | passes (0.00 ps static error) |
| DR-10 tracking gains assumed 0.5 ps at the detector | model at every corner: bandwidth from an injected step and sigma at the detector, for the old beta (10 kHz) and the chosen one; lms_dtc (sign-sign LMS, hop preset g f_old / f_new: RTL cases lms_dtc, logic_lms: g within 0.16 %) | model: chosen beta 12.0 / 13.0 / 11.3 kHz gives 545 / 490 / 509 kHz from the step against 500 kHz linear, sigma 0.51 / 0.58 / 0.51 ps; the old beta (10 kHz) 421 / 368 / 426 kHz (bench model in the clean-clone CI run of commit 78f54ae) |
| DR-11 DTC range margin at ff | dtc bench at tt, ss and ff (row dtc_range) | met: 1.170 ns (tt), 1.288 ns (ss), 1.126 ns (ff) (bench dtc by corner, commit 78707d5) |
| DR-12 transistor loop too long for CI; trap steps shift the DCO | the dco bench and the loop deck take their maximum step from one file, benches/timestep.inc (4 ps); the loop deck starts at its operating point with band and fine word preset; a 100 ns slice timed | see "Loop deck time" below |

## Second review of the plan

| case | what was done | status |
|---|---|---|
| 1 acquisition from an arbitrary divider phase takes tens of microseconds | phase_align: divider steps plus a DTC trim search for ref_d's phase, then the loop (RV-12); RTL cases closed_loop, start_phase at channels 11, 18, 26; the hop rows judged in the model at the worst of 12 starting phases and count errors +-1 | RTL: start_phase worst 1.00 us over ten offsets at each channel. Model: hop_gear 7.60 / 7.57 / 7.76 us, hop_fixed 9.95 / 9.85 / 11.94 us at tt / ss / ff (bench model in the clean-clone CI run of commit 78f54ae) |
| 2 the lock test shifts gear at a zero crossing while the frequency is still wrong | lock_det: shift only when the 64-cycle window has abs(sum of s) <= 16, no slip, and no run of equal s longer than 12 cycles | built: RTL case lock_det (runs of 13 never lock, runs of 12 lock); planted fault lock_det_no_run_rule caught |
| 3 detector and cycle count disagree near half a cycle | detector: once the count difference has set s it keeps that sign until the count is back at its starting value and early agrees; the count's baseline is taken after phase_align. RTL cases `half_cycle` (duty 45 %, ref to ref_d 1 ns, acquisition starting with ckdiv 5.7 ns ahead) and `half_cycle_lag` (duty 55 %, 5.7 ns behind) | fixed in the RTL: both end locked at phase zero (mean -0.07 ps and +0.05 ps over the last 1 us) with no slip; `detector_sign` checks the hold and the hand-back. The plant is noiseless, so a trap that needs sampler noise near the decision is not covered |
| 4 a saturated fine word hunts between two bands | seq: on saturation the full band search, which presets the fine word; the model drifts the DCO -5 kHz/us through a band edge | built: RTL case logic_sat_search (+22 MHz drift: one full search, band 29 -> 31, relock); planted fault seq_sat_no_search caught. Model: one search, no return to the old band, 2.3 / 2.8 / 2.3 ppm after relock (bench model in the clean-clone CI run of commit 78f54ae). RTL case logic_lol_relock is a listed miss (pending logic_lol_relock) |

## Review of the first closed loop and of the revised plan (RV-01 to RV-16)

Runs named below as in the lists above; "the int run" is the whole transistor loop at tt run by hand
through the sign-off (`signoff sim signoff/belfry.toml loop --corner tt`) on a merge of the blocks of
this issue (worktree h/int, 2026-12-20, from 22:00); "CI" is the clean-clone run of `bash .ci/run`
named in README.

| finding | test or run | status |
|---|---|---|
| RV-01 the whole transistor loop costs 126 min a corner | the loop bench prints loop.psp_instances (flattened from the deck), loop.timepoints and loop.newton_iterations (ngspice's rusage) at every corner; the band counter is its own cell (bandcnt), out of the deck; the logic holds cnt_en low and the bench fails if cnt_en ever rises | built. 214 PSP instances, within the 220 budget, each block within its own since the 25-device bbpd (commit bdc55b4; loop.psp_instances in the runs by hand of bb04f3c): mmd 109 (110), bbpd 25 (25), dco 23, quad 21, dtc 22, bias 12, mmd_load 2. About 561,000 time points and 1.72 to 1.78 million Newton iterations a corner; the decks took 89 to 91 min each in the CI run of 7ad9c89 (218 instances), over the architecture's 75; CI now stops them at 15 min, since on a host that runs three decks at two thirds of the pace they do not fit ("Loop deck cost") |
| RV-02 the loop bench was gated by seconds | no timing code in benches/loop.py or benches/run.py; the bench's `minutes` (90) is its only time stop; progress lines are shown, never used | done |
| RV-03 the lock test passed with the logic idle | the deck starts 10 fine codes off the channel; locked also needs no slip and ckdiv within 100 ps of ref_d on every reference cycle of the last 2 us; recorded runs with the logic held in reset and with the DTC gain 10 % high (tests/loop_faults.sh, patches in tests/faults/) | built. With behavioural blocks at tt (tests/loop_faults.sh with BELFRY_BEHAVIOURAL=all, 2026-12-20): logic in reset: locked 0 (698 ppm, 200 slips); DTC gain +10 %: locked 0 (623 ppm, 166 slips, spread 776 ps). On the transistor loop at tt ("Loop runs" below): logic in reset locked 0 (836 ppm, 199 slips); DTC gain +10 %: locked 0, spread 136.8 ps |
| RV-04 the mmd failed at ss, its counter at ss and ff | mmd rebuilt: CML input buffer and cell 1, TSPC cells 2-4; rows mmd_ratios (bench mmd) and band_count (bench bandcnt) at every corner | mmd_ratios met: 0 of 72 divisions wrong at tt, ss and ff (bench mmd, `signoff sim signoff/belfry.toml mmd --corner C`, commit 6bde005). band_count: see signoff/pending or README for the CI figures |
| RV-05 phase alignment asked for ratios 22 and 27 | a step waits while y + step would leave -1..2 (MASH one division ahead); RTL cases closed_loop and start_phase at channels 11, 18, 26 check p 7..10 every cycle; cosim check accepts p 7..10 only, band 44 (not a palindrome); planted fault align_step_no_wait | fixed; cases pass; the fault fails start_phase_ch26 (RTL bench) |
| RV-06 the slip count wrapped | saturating difference; RTL case step_25mhz; planted fault slip_count_wraps | fixed; s = +1 on all 49,892 counted cycles; the fault fails step_25mhz |
| RV-07 the DR-07 and DR-02 cases could not fail | a 0.5 ns clock-to-q model on the reference count; ckdiv at ref_d in tb_slips; step_10mhz; planted faults count_on_rising_edge and slip_sign_reversed | fixed; each fault fails its case (tests/rtl/faults.sh, run once: 13 passed, 0 failed; and as the sign-off's faults) |
| RV-08 the tank's thin-oxide devices were overstressed | fixed tank capacitance all on cap_cmim; the pair's gates fed through MIM and biased at 0.86 vdd; the fine units' gates on the f lines behind a series MIM; the dco bench prints dco.vgs_peak_v against the rating of the kit's process specification (SG13G2 Process Specification, section 2.1: VGS <= 1.65 V) | met: 1.425 V (tt), 1.302 V (ss), 1.509 V (ff) (bench dco by corner, commit 907d1f7). Trade: the top coarse step S is 15.5 MHz against the 10-11.5 MHz budget, and the fine LSB 404 kHz at ff against 400, to hold the band rows at every corner with an all-MIM tank (doc/failures.md) |
| RV-09 the I/Q row is met with 0.46 degrees to spare | belongs to the drawn quad (issue "The drawn block") | open, not in this issue |
| RV-10 the DTC's ramp was slow at its threshold | thick-oxide bank units that turn off below 0.5 V, so the ramp crosses the trip point with one slope at every code; the dtc bench prints inl_ps over the loop's codes and jitter_ps at full scale (.noise at the trip point) | INL met: 0.46 (tt), 0.59 (ss), 0.11 (ff) ps over codes 0 to two periods of I at channel 11. Jitter not met: 2.37 / 2.34 / 2.69 ps rms against 0.7, from the ramp mirror's noise (bench dtc by corner, commit 78707d5; signoff/pending dtc_jitter) |
| RV-11 the documents claimed a lock the bench read as 0 | README and datasheet figures quoted as the bench printed them, each with its run | see README |
| RV-12 the deck could not pull in within 0.5 us | pre-run with the logic in reset finds ckdiv's first edges, the PWL reference places ref_d on the first after reset (within a few ps); phase_align searches ref_d's phase as divider steps plus a DTC trim, and with a trim window short of a period holds the trim at its end and slews the DCO's phase there (Kp x 64); RTL cases pullin_280, pullin_400 (+-10 codes, ten starts within 0.2 ns) and the same at the loop bench's DTC gains of each corner | RTL (tests/rtl/run.sh, commit edc9467): pullin_280/400 at 1.2 ps a code and at tt's 1.143 and ss's 1.2586 pass (worst 36 ppm from 0.2 us); at ff's 1.101 ps 280 passes, 400 misses 1 of 10 starts (46 ppm, pullin_400_ffl); at the DTC bench's ff range (1.0704 ps) 1 and 3 of 10 miss (pullin_280_ff, pullin_400_ff, listed misses). Whole transistor loop: locked 1 at tt, ss and ff ("Loop runs", the fix runs) |
| RV-13 the DTC's jitter budget misread | budget 0.7 ps rms at full scale | measured 2.3-2.7 ps (RV-10 row): not met |
| RV-14 the split of 200 PSP could not hold the blocks; the loop bench's prelude ran past CI | 220 PSP split; bench loop measures only the band, fine LSB, DTC gain and delay at code 0, the sampler's offset, then the deck; the model's run of the same scenario for the step comparison | prelude 3.4 min at tt in the CI run of 7ad9c89 (band search 2.2 min with the bias block, DTC and sampler 0.4, pre-run to 28 ns 0.8). Split met in total (214 of 220) and by every block since the 25-device bbpd (RV-01 row) |
| RV-15 d changed inside the DTC's quiet window | ckdiv high for a fixed 12 periods of I (mmd: 12.05-12.09 at every corner); MASH one division ahead, code registered on the rise, loaded on the fall; the DTC's delay at full code | fixed in RTL (case dtc_timing; fault dtc_code_one_edge_late); delay at full code 2.02 / 2.42 / 1.79 ns, within 3 ns (bench dtc) |
| RV-16 fixed timing errors under 100 ps escaped every row | the mmd bench prints delay_spread_ps for each pair of consecutive ratios, p changed at 0 and 3 ns; the loop bench prints spread_ps of ckdiv - ref_d outside the step; the DTC-gain run above | mmd delay spread: 0.963 (tt), 3.485 (ss), 0.893 (ff) ps against 1 ps with the 109-device mmd (bench mmd in the CI run of 7ad9c89; at ss mostly the converter's coupling settling over the run, doc/failures.md); loop spread 36.7 / 5.5 / 36.4 ps in that run, the pull-in's tail from 0.2 us in it (2.5 to 5.9 ps peak to peak from 0.5 us on in the bias runs); 136.8 ps with the DTC gain 10 % high: the figure fails as it must ("Loop runs") |

## Loop runs (the whole transistor loop)

The int run: `signoff sim signoff/belfry.toml loop --corner tt` on the worktree h/int at commit
5452de8 (the blocks of this issue merged, the mmd at its 135-device step, the logic with the pull-in
repair), started 22:00 on 2026-12-20 on a host loaded by other simulations. Every block
transistors, the logic through d_cosim.
- Set-up from its own runs: band 28, fine word at the channel 18, preset 28 (10 codes off), fine LSB
  354.4 kHz, DTC LSB 1.143 ps (358.5 codes a period of I), DTC delay at code 0 838.5 ps, sampler
  offset -2.9 ps, ckdiv's first edge after reset 15.13 ns.
- Cost: 245 PSP instances, 560,408 time points, 1,746,150 Newton iterations (3.12 a point), 5,457 s
  of transient (3.1 ms an iteration, on the loaded host); with its prelude (band search, DTC, sampler,
  pre-run) about 96 min.
- Lock: locked = 0. No slip: every reference cycle of the last 2 us had ckdiv within 77.3 ps of
  ref_d. The windows of the last 2 us: 117.5, 16.6, -12.4, -3.3, -1.1, -4.8, -8.0, -8.3, -10.6, -5.8,
  0.3 ppm (the first, 0.2 to 1.2 us, over 40 ppm). The phase error held near +78 ps from 0.12 to
  0.2 us and came back to within +-20 ps at 0.3 us: the pull-in took about 0.3 us after reset against
  RV-12's 0.2 us (the RTL's ideal plant pulls in by 0.11 to 0.13 us).
- Spread of ckdiv - ref_d (spread_ps, every cycle of the last 2 us outside 1.0 to 1.5 us): 97.8 ps,
  the pull-in's tail included; from 0.5 to 1.0 us 16.4 ps peak to peak, from 1.5 us on 6.0 ps
  (RV-16's budget 10 ps); mean +4.3 ps.
- The 10 ps reference step at 1.0 us: peak response 8.5 ps, back within the spread by about 1.2 us
  (doc/plots/lock_tt.png, from this run's own output). The model comparison (step_error_pct) was
  added to the bench after this run started; it printed none.
- Power: analog 13.72 mW over the last 2 us, logic 2.58 mW (flow/logic_power.sh), 16.30 mW against
  the power row's 22 mW.
- The recorded fault runs of RV-03 and RV-16 on the whole transistor loop at tt: `bash
  tests/loop_faults.sh` on a checkout of commit ac3f3d5 (the mmd at 127 devices) with the loop
  bench's minutes raised to 200 for the run, 2026-12-20 from 23:45. Logic held in reset: locked 0,
  836 ppm, 199 slips, ckdiv up to 4.9 ns off. DTC gain 10 % high: locked 0, no slip, ckdiv within
  98 ps on every cycle, windows up to 135.6 ppm, spread 136.8 ps against the 10 ps budget (caught),
  step_error_pct 128.6. Both: 553,000-561,000 time points, 3.12 iterations a point, power 16.8 mW.
- ss and ff to their end, the same checkout and command with `--corner ss` / `--corner ff`: ss
  locked 1 (band 8, preset 26, fine LSB 352.7 kHz, sampler offset -7.9 ps; windows within 26.7 ppm,
  every cycle within 17.9 ps, no slip, spread 16.8 ps, step_error_pct 29.9, power 14.1 mW); ff locked
  0 (band 52, preset 37; 3 slips, ckdiv up to 126.7 ps off, windows up to 176.8 ppm, spread 197 ps,
  power 19.6 mW). 561,000 time points and 1.73 and 1.80 million Newton iterations.

- The fix runs (attempt 3 at lock, after the cause above was found: a trim window short of a
  period at tt's and ff's DTC range): `signoff sim signoff/belfry.toml loop --corner C --out
  /tmp/run/C` for C = tt, ss, ff side by side, on a checkout of commit edc9467 (the slew in
  phase_align; mmd at 127 devices) with the loop bench's minutes raised to 200 for the runs,
  2026-12-21 from 03:18, beside two block benches of other work (load about 6 on 8 cores).
  Every corner locked 1, no slip:
  - tt: band 28, preset 28 (channel 18); windows 6.7, -19.6, -13.8, -9.6, -10.1, -10.2, -8.6,
    -10.7, -9.9, -4.4, 1.9 ppm (worst 19.6); every cycle within 30.6 ps; spread 34.8 ps (outside
    1.0 to 1.5 us, from 0.2 us on); step_error_pct 18.9 (model_agreement met at tt); power 16.83 mW
    (analog 14.19, logic 2.65); 560,630 points, 1,748,025 iterations; bench 98 min (deck 94 min).
    The lock transient: doc/plots/lock_tt.png, from this run's own output.
  - ss: the same figures as the ss run of ac3f3d5 above (its whole trim window never needs the
    slew): windows within 26.7 ppm, every cycle within 17.9 ps, spread 16.8 ps, step_error_pct
    29.9, 14.10 mW; bench 96 min.
  - ff: band 52, preset 37 (channel 27); windows within 17.8 ppm; every cycle within 32.3 ps;
    spread 43.5 ps; step_error_pct 98.6; 19.60 mW; bench 100 min. ckdiv - ref_d carries a pattern
    of the channel's fraction (period five cycles, +-9 ps, against +-2 at tt and +-3 at ss) that
    the model has not: the DTC's cancellation at ff is off (its gain is measured at codes 256 and
    768, while the trim takes the codes up to 1023, beyond the DTC bench's INL range), or the
    mmd's ratio-dependent delay (3.6 ps at ff then); not found yet. It sets the step comparison's
    98.6 % and the spread.
- The rehearsal (attempt 4, the final blocks): a clean clone of commit e16eee3 (the slew; mmd 122,
  mmd_load 2; the cheaper bandcnt bench), `bash .ci/run` with a copy of shared/ beside it and an
  empty HOME, 2026-12-21 from 04:56, with one change in the clone: the loop bench's stop raised from
  75 to 200 min. The sign-off started the loop decks 11.4 (tt), 12.4 (ss) and 12.5 (ff) min in;
  each bench's prelude took about 5 min. Every corner locked 1, no slip:
  - tt: windows 20.0, -12.3, -14.2, -11.1, -9.3, -9.6, -9.6, -10.2, -9.9, -4.3, 1.6 ppm; every cycle
    within 46.7 ps; spread 49.0 ps; step_error_pct 24.8; power 16.33 mW (analog 13.68, logic 2.65);
    231 PSP instances, 560,769 points, 1,743,990 iterations; bench 106 min.
  - ss: windows within 12.1 ppm; every cycle within 16.0 ps; spread 12.5 ps; step_error_pct 33.6;
    13.69 mW; 1,727,410 iterations; bench 104 min.
  - ff: windows within 19.8 ppm; every cycle within 40.7 ps; spread 65.1 ps; step_error_pct 92.0;
    19.12 mW; 1,792,750 iterations; bench 109 min. The +-9 ps pattern of the channel's fraction is
    still there with the 122-device mmd (its ratio-pair spread 1.3 ps at ff): the mmd is not its
    cause.
  - The sign-off's spec check took 7,284 s; it ended SIGNOFF FAIL only because lock_typical, lock and
    power were met under rows still pending; model_agreement failed (pending); every other row as
    in the README's table; 11 of 11 planted faults caught; the RTL bench 45 passed, 0 failed, 4
    listed misses. With the decks to their end CI would take about 123 min, more than its 120: the
    loop bench's stop is 60 min since (signoff/belfry.toml), and the loop's rows stay pending.
- The bias runs (attempt 5 at model_agreement, after the ff pattern's cause was found: the loop
  bench measured the DTC's gain from an ideal 20 uA while the bias block feeds the loop's DTC, 6 %
  high at ff, doc/failures.md): `signoff sim build/belfry_200.toml loop --corner C --out DIR`
  (the configuration with the loop's stop at 200 min) for tt and ss, and `signoff sim
  signoff/belfry.toml loop --corner ff --out DIR` (stop 106 min), side by side on the tree of commit
  90a673e (mmd 122; the DCO's band and the DTC's gain measured with the bias block's currents),
  2026-12-21 from 08:43, beside a helper's block benches and the model bench (load 5 to 7 on 8
  cores). Every corner locked 1, no slip, and model_agreement met at every corner:
  - tt: band 28, preset 30 (channel 20), fine LSB 354.1 kHz, DTC LSB 1.1342 ps (was 1.143 from 20
    uA), sampler offset -2.9 ps; windows within 11.9 ppm; every cycle within 29.3 ps; spread 32.6
    ps; step_error_pct 15.96; power 16.33 mW (analog 13.68, logic 2.65); 560,800 points, 1,744,200
    iterations; deck 4,755 s (2.73 ms an iteration), bench 83 min.
  - ss: band 8, preset 24, DTC LSB 1.2741 ps (1.259), offset -7.9 ps; windows within 20.0 ppm;
    every cycle within 12.1 ps; spread 10.2 ps; step_error_pct 16.86; 13.69 mW; 1,726,700
    iterations; deck 4,708 s, bench 82 min.
  - ff: band 52, preset 39 (channel 29), DTC LSB 1.0610 ps (1.101), offset -2.0 ps; windows within
    25.8 ppm; every cycle within 30.3 ps; spread 36.4 ps (was 65.1); step_error_pct 15.27 (was
    92.0); 19.12 mW; 1,792,700 iterations; deck 5,000 s (2.79 ms an iteration), bench 87 min.
  The fraction's pattern is gone: ckdiv - ref_d averaged by its place in the five-cycle period
  over 1.6 to 2.19 us spans 0.90 / 1.06 / 0.76 ps at ff / tt / ss, against 18.1 / 4.5 / 6.4 ps in
  the fix runs of edc9467 (phase_per_cycle.txt of each run, read by hand). The spread over RV-16's
  10 ps at tt and ff is the pull-in's tail: from 0.5 us on ckdiv - ref_d spans 2.5 to 5.9 ps
  peak to peak at tt and ff, from 0.2 to 0.5 us 32.6 and 36.4 ps.
- The CI run of commit 7ad9c89 (attempt 6; the 109-device mmd merged on the bias runs' benches):
  a clean clone, `bash .ci/run` with a copy of shared/ beside it and an empty HOME, 2026-12-21
  10:14 to 11:59, nothing changed in the clone, beside two helpers' block benches (one ngspice each).
  The sign-off started the loop decks 8.0 (tt), 8.2 (ss) and 9.7 (ff) min in. Every corner locked 1,
  no slip: tt windows within 11.2 ppm, every cycle within 29.4 ps, spread 36.7 ps, step_error_pct
  20.85, power 16.31 mW (analog 13.66, logic 2.65); ss 19.9 ppm, 7.4 ps, 5.5 ps, 11.07; ff 20.1 ppm,
  30.3 ps, 36.4 ps, 17.51. 218 PSP instances; 560,600 to 561,400 points; 1.72 to 1.78 million
  iterations at 3.06 to 3.14 ms; decks 89 to 91 min, benches 93 to 95 min of their 106 min stop;
  CI 105 min. The sign-off ended SIGNOFF FAIL only for model_agreement at tt, which that commit had
  taken off the pending list after the bias runs (15.96 % at tt with the 122-device mmd); 11 of 11
  planted faults caught; RTL bench 45 passed, 0 failed, 4 listed misses.
- The 25-device bbpd in the whole loop (commit bb04f3c: main at 2a412a6 with branch h/bbpd-3 merged;
  `signoff sim build/belfry_200.toml loop --corner C`, loop stop 200 min, tt, ss and ff side by
  side, 2026-12-21 15:06 to 17:00, beside the model bench at three corners and bench dr04 by hand):
  214 PSP instances. Every corner locked 1, no slip: tt windows within 11.0 ppm, every cycle
  within 29.3 ps, spread 36.7 ps, power 16.31 mW (analog 13.66, logic 2.65); ss 16.2 ppm, 12.9 ps,
  8.6 ps, 13.67 mW; ff 14.3 ppm, 30.3 ps, 36.4 ps, 19.09 mW. step_error_pct (that commit's one-run
  model) 14.64 / 17.07 / 14.04; the mean-of-16 figure from the same folders by the script 8.73 /
  13.29 / 7.33. 560,650 to 561,305 points, 1.72 to 1.78 million iterations, decks 106 to 108 min
  (3.7 ms an iteration on the shared host). The sampler's offset by the loop bench's one-decision
  search: -5.08 / -5.39 / -5.23 ps (bench bbpd, alternating decisions: -0.70 / +1.50 / -2.20);
  ckdiv - ref_d's mean 1.01 / -2.08 / 2.48 ps.
- The quiet DTC in the whole loop (commit 87861c4: main with branch h/dtc-4 merged, not on main;
  `signoff sim build/belfry_200.toml loop --corner C`, loop stop 200 min, tt, ss and ff side by
  side, 2026-12-21 17:36 to 19:08, beside a CI rehearsal): DTC LSB in the loop 1.315 / 1.272 /
  1.345 ps. Every corner locked 1, no slip: windows within 28.2 / 32.6 / 21.8 ppm, every cycle
  within 42.5 / 38.8 / 32.0 ps, spread 22.6 / 12.4 / 13.8 ps, power 16.47 / 13.80 / 19.29 mW.
  step_error_pct (mean of 16) 11.01 / 12.32 / 21.86, not met at ff (one-run 14.21 / 13.02 /
  26.85; the model's own spread 12.1 / 26.9 / 21.2). ckdiv - ref_d's mean 28.7 / 33.7 / 25.2 ps,
  against 1.0 / -2.1 / 2.5 with the first-cut DTC: not looked into yet. 1.73 to 1.78 million
  iterations. The RTL pull-in case at the loop's LSBs (1.3154, 1.2724, 1.3453 ps; 280 and 400 kHz,
  by hand): all pass.
- The step comparison's model side, re-run by a script on the saved folders (2026-12-21, 15:30;
  no deck run): the model against itself, 12 runs whose reference starts 0.5 ps apart, read 8.1 to
  30.1 % pair by pair on the one-run figure. With the model's response the mean of 16 such runs
  (model/deck.py mean_step_response, now the loop bench's): CI run of 7ad9c89 17.68 / 10.84 /
  10.22 % at tt / ss / ff; bias runs of 90a673e 12.86 / 13.36 (tt, ss); fix runs of edc9467 20.10
  / 27.33 / 97.59 (ff's fraction pattern still fails). doc/failures.md "model_agreement".

## Loop deck cost

Architecture section 5 budgets 220 PSP instances, 2.2 us and about 3.2 Newton iterations a point:
about 75 min a corner. Now: 214 instances (bias 12, dco 23, quad 21, mmd 109, mmd_load 2, dtc 22,
bbpd 25), 2.2 us, 3.1 iterations a point. The sign-off starts the loop decks
only after the runs of every row before them in the limits file (dco, dtc, quad's 33 runs, mmd,
bandcnt, model): 11 to 13 min into the rehearsal of e16eee3.

What an iteration costs here moves with the host's load: 2.6 ms (d5e49c5's 60 ns slice on an idle
host, below), 3.0 ms (100 ns slices of the rehearsal's tt deck at 231 instances, 2026-12-21 08:20,
alone and three side by side: 239 s for 79,346 iterations alone, 230 s three at once), 2.73 to 2.79
ms (the bias runs, "Loop runs", load 5 to 7 on 8 cores), 3.47 to 3.49 ms (the rehearsal of e16eee3,
beside other simulations of that session). So at 231 instances a deck took 79 to 104 min; the
benches of the rehearsal 104 to 109 min, of the bias runs 82 to 87. The 109-device mmd took 13
instances (6 %) off the deck; in the CI run of 7ad9c89, at 218 instances, the decks took 89 to 91
min at 3.06 to 3.14 ms an iteration, with the loop bench's stop at 106 min. The CI run after it
(of 2a412a6) ended after 7129 s with a part failed, and on the next session's host (2026-12-21,
15:00, the tt deck of that run cut to 40 ns, 31,400 iterations) one slice alone took 106 s (3.4
ms an iteration) and three side by side 155 s each (4.9 ms), the kernel counting about a third of
their time as stolen. The loop bench's stop is now 15 min and the loop's rows stand pending with
the runs to their end (doc/failures.md "The loop deck over CI's time").

Tolerances do not buy iterations (2026-12-21, the same 100 ns slice of the tt deck, four side by
side): 78,718 iterations with the defaults, 77,527 with reltol 2e-3, 77,754 with vntol 1e-5 and
abstol 1e-10, 76,418 with all three (reltol 3e-3): 3 % at most, and the default tolerances stay
(issue "The loop within its cost"). On the DCO bench's deck (bias, dco and quad, 24 ns) reltol
1e-2 gave 2.97 iterations a point against 3.07. Where the time goes (perf on a 24 ns slice of the
tt deck): PSP's evaluation 54 % and the maths library under it 16 %, r3_cmc 3 %, ngspice's own
work about 20 %.

Where the extra Newton iterations come from (2026-12-21, 60 ns slices of the rehearsal's tt deck,
six side by side, one block at a time swapped for its behavioural model): 3.13 iterations a point
with every block transistors; 3.08 with the DCO behavioural, 3.14 with the quad, 3.13 with the
DTC, the bbpd or the bias: no block sets them; they are the circuit's (tooling: typically 3).

Where an iteration goes (2026-12-21, commit d5e49c5, tt, the loop bench's deck cut to 60 ns and to
12 ns, run by hand on an otherwise idle host): 1,340 circuit equations; 47,364 Newton iterations
and 15,211 time points for 60 ns in 124 s of transient, 108 s of it loading the matrix (2.6 ms an
iteration); `perf record` of the 12 ns run: psp103.osdi 54 %, libm (its pow, log, exp) 17 %,
ngspice itself 20 %, r3_cmc.osdi (the kit's resistors) 2.7 %, the logic's co-simulation (libvvp,
digital.cm) 0.2 %. Scaled to 2.2 us (1.75 million iterations), about 76 min of deck on an idle
host: the cost is the PSP instances' evaluation, so the deck's time follows their count.

What CI can hold (2026-12-21, from the figures above; nothing here is a run): CI runs on the
submitting session's machine, which may have two cores. The benches of every other row took
about 120 core-minutes in the CI run of 7ad9c89 (dco 14, dtc 9, mmd 15, bandcnt 22, model 54,
the rest small), about an hour on two cores. Three decks of 1.75 million iterations at 3.1 ms are
about 270 core-minutes more: 135 min on two cores at best. Within CI's 120 min on two cores the
three decks would have to cost about 60 core-minutes together, a fifth of today's; on eight cores
of a host that steals a third of the time, about two thirds (each deck within about 90 min at
that pace). Nothing within the architecture's split
(220 PSP instances, 2.2 us, the 4 ps step) comes near a fifth: the lock row's last 2 us and the
4 ps step fix the points, the Newton iterations stay at 3.1 a point (above), and the mmd alone is
109 instances. So the loop's rows stay pending in CI until the plan for CI changes (a smaller
split, or the loop's rows judged on runs outside CI).

## Loop deck time (DR-12), first closed loop

From the first closed loop (its own session), kept as run:

All figures at tt on this machine (8 cores, other simulations running beside them).
- A 100 ns slice of the loop deck with every block as transistors but the mmd (behavioural): 166 s,
  25,360 time points (the 4 ps maximum step holds nearly everywhere), 6.5 ms a point. Run by hand:
  the deck benches/loop.py writes, cut to 100 ns, run by hand on 2026-12-20.
- A 10 ns slice with every block as transistors (mmd and mmd_load included): 34 s of transient,
  2,637 points, 8,172 Newton iterations (3.1 a point), 3.7 ms an iteration, 87 % of it in device
  evaluation (ngspice `rusage all`). KLU and a looser reltol (2e-3, 5e-3) changed neither the time
  nor the iteration count.
- Cost by block, from 30 ns slices with one block as transistors and the rest behavioural: dco
  18.5 s, bbpd 10.9 s, dtc 8.4 s, quad 7.2 s, bias 7.1 s; the mmd with its load about as much as the
  other blocks together.
- Projection for the whole run the lock figure needs (3 us): about 2.8 h a corner, against the
  architecture's 40 min; the 2 to 4 h the design review foresaw. The loop bench therefore times a
  20 ns slice first and stops with the projection when it is over its 60 min budget (signoff/pending
  lists lock, lock_typical and power with this reason).
- A run by hand of the whole transistor loop at tt for 2.6 us (`BELFRY_LOOP_US=2.6
  BELFRY_LOOP_BUDGET_MIN=600 signoff sim signoff/belfry.toml loop --corner tt` on a checkout of
  commit e2d16ce with the loop bench's minutes raised to 300) began its transient at about 16:55 and
  had not finished after 141 min of CPU (19:20): the whole loop costs more than 2.3 h a corner here.
- The DCO bench and the loop deck take their maximum step from one file, benches/timestep.inc. The
  band search inside the loop bench runs the DCO with the quad on its tank at that step; in the
  loop with the behavioural mmd, the frequency of I at the preset, before the filter acted (the 100
  to 200 ns window), was +15 ppm from the channel, a quarter of a fine step.
