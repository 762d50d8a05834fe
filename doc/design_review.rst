Design review
=============

belfry-synth's plan was reviewed before any circuit existed (DR-01 to DR-12) and again when it was
revised (cases 1 to 4). The first closed loop, the plan revised after it and the second landing
were reviewed in turn (RV-01 to RV-28). Every row below is a fault that a review showed with a
concrete case, and each fix went into the architecture or into the work that followed.

Severity is what the failing case would do to the IP if it were left in: high where the loop would
not lock, would run away, would lock or stay locked falsely, would fail timing or would overstress a
device; medium where a specification row would be missed, or a figure reported for the IP would be
wrong, while the loop still works; low where only the cost or the reach of verification suffers.

The status column names the run that made each figure:

- RTL bench: ``bash tests/rtl/run.sh``. At commit 73ab098 it printed 54 passed, 0 failed, with
  logic_lol_relock listed as a known miss.
- Block and model benches: ``signoff sim signoff/belfry.toml BENCH --corner C``, as the sign-off
  runs them.
- CI run: ``bash .ci/run`` on a clean clone of the named commit. It runs the sign-off with its
  planted faults (11 of 11 caught in the CI run of ff2c61f).
- Whole deck: the runs in the second table.

Figures given as three numbers are for tt / ss / ff.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 20 7 22 22 23

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - DR-01
     - Lock test per reference period fails under fine-bank dither
     - medium
     - Frequency averaged over 1 us windows, limit kept at 40 ppm
     - Loop bench prints the largest window error of the last 2 us beside loop.locked
     - Built. Within 11.0 / 16.2 / 14.3 ppm (whole deck, bb04f3c)
   * - DR-02
     - Sampler and slip count of opposite signs, the loop runs away after a slip
     - high
     - One sign convention, slips signed by n_div - n_ref
     - RTL case detector_sign, planted fault slip_sign_reversed, model pull-in from 10 MHz
     - Passes (RTL bench, 73ab098), fault caught (CI run of ff2c61f). Model pull-in 2.01 to 2.16
       us (CI run of 78f54ae)
   * - DR-03
     - Narrow ckdiv pulse reads late for leads over 1 ns, the loop runs away on a hop
     - high
     - ckdiv from the last cell at 40-60 % duty, slips cover the rest
     - Bench mmd_bbpd sweeps the lead 0 to 9 ns, bench bbpd with ideal 45 % and 55 % ckdiv, model
       hop from a 4 MHz residual
     - Met. early right below ckdiv's high time (4.91 ns), first wrong at 5.0 ns at every corner
       (mmd_bbpd with the bbpd of bdc55b4, outside CI). Model pull-in 1.24 to 1.94 us (CI run of
       78f54ae)
   * - DR-04
     - early and d taken on ckdiv's rising edge, so latency flips and the capture flop can go
       metastable
     - high
     - early captured and d loaded on ckdiv's falling edge, the code registered on the rise
     - RTL case dtc_timing, bench dtc's code-change errors, bench dr04 (leads 1 to 50 ps), planted
       fault dr04_early_on_rise
     - Met. dtc errors 0 ps at every corner (bench dtc, 78707d5). dr04 on belfry_logic at tt: 0
       latency errors of 22, flip point between -1 and +1 ps, and 21 of 22 with the fault (moved
       onto belfry_logic's early_q) (``signoff sim signoff/belfry.toml dr04 --corner tt``, commit
       98cf9f6). Outside CI, no row reads it
   * - DR-05
     - Band search on f_DCO/8 too slow for the hop
     - medium
     - bandcnt counts f_DCO/4, a 160-cycle count after the binary search presets the fine word
     - RTL cases band_search, band_search_s85, band_search_s115, model Monte Carlo at each
       threshold +-0.5 S
     - Met. 0 of 160 outside the fine range, worst hop 7.0 to 7.4 us (CI run of 78f54ae). RTL
       passes (73ab098)
   * - DR-06
     - 64-cycle lock window shorter than tracking's own sign runs, loss of lock fires again and
       again
     - high
     - 64 cycles only for the gear shift. In tracking, loss of lock on a slip, a saturated word or
       the 4096-cycle sum above a bound
     - RTL case lock_det, model with all noise for 1 ms of tracking and a 100 ppm step
     - Met in the model: no loss of lock in 1 ms, step flagged after 5.9 to 6.6 us (CI run of
       78f54ae). The RTL holds one bound for every corner (pending logic_model_settings)
   * - DR-07
     - Reference count read while it changes, false slips
     - high
     - Count on ckref's falling edge, slips from the difference at the start of acquisition
     - RTL case slips: channels 11 and 26 for 1e5 cycles, one forced 10 ns step
     - Passes (73ab098)
   * - DR-08
     - Band overlap fails at ss
     - medium
     - Fine range at least 1.75 S at tt and 1.45 S at ss and ff
     - Bench dco over all 63 adjacent pairs (row band_overlap)
     - Met. 42.9 / 33.4 / 50.6 %, fine range 1.78 / 1.55 / 2.01 S (bench dco, 907d1f7)
   * - DR-09
     - 8 fraction bits round the tracking integral to zero
     - medium
     - 6 integer and 14 fraction bits
     - RTL case integrator: a frequency step leaves no static phase error
     - Passes (73ab098)
   * - DR-10
     - Tracking gains assume 0.5 ps at the detector, the bandwidth falls
     - medium
     - beta from the self-consistent sigma, LMS on the DTC gain, g preset on a hop
     - Model bandwidth from a step for the old and the chosen beta, RTL cases lms_dtc and logic_lms
     - Met. 545 / 490 / 509 kHz against 500, the old beta 421 / 368 / 426 kHz (CI run of 78f54ae)
   * - DR-11
     - DTC range has 2 % margin at ff
     - medium
     - About 1.2 ns at tt
     - Bench dtc (row dtc_range)
     - Met. 1.170 / 1.288 / 1.126 ns (bench dtc, 78707d5)
   * - DR-12
     - Transistor loop too long for CI, trapezoidal steps shift the DCO
     - low
     - Deck starts at its operating point with band and fine word preset, one maximum step for the
       dco bench and the deck (benches/timestep.inc, 4 ps)
     - A 100 ns slice timed at tt, the frequency at the preset
     - Frequency at the preset 15 ppm from the channel, a quarter of a fine step. The whole deck
       takes 89 to 108 min a corner, past CI (RV-17)
   * - Case 1
     - Acquisition from an arbitrary divider phase takes tens of microseconds
     - medium
     - phase_align steps the divider and trims the DTC before the loop closes
     - RTL cases closed_loop and start_phase at channels 11, 18, 26, model hop at the worst of 12
       phases and count errors +-1
     - Met. hop_gear 7.91 / 7.04 / 7.22 us on the product's logic, from a loop with the DTC's gain
       calibrated at channel 11 (clean-clone CI run of a38e049). RTL passes (73ab098)
   * - Case 2
     - Lock test shifts gear at a zero crossing while the frequency is still wrong
     - high
     - Shift only on abs(sum of s) <= 16 over 64 cycles, no slip and no run of equal s over 12
     - RTL case lock_det, planted fault lock_det_no_run_rule
     - Passes (73ab098), fault caught (CI run of ff2c61f)
   * - Case 3
     - Detector and cycle count disagree near half a cycle, a false lock
     - high
     - s holds the count's sign until the count is back and early agrees, baseline taken after
       phase_align
     - RTL cases half_cycle, half_cycle_lag, detector_sign
     - Pass (73ab098). The plant is noiseless, so a trap that needs sampler noise is not covered
   * - Case 4
     - Saturated fine word hunts between two bands
     - high
     - The full band search on saturation, which presets the fine word
     - RTL case logic_sat_search, planted fault seq_sat_no_search, model drift through a band edge
     - Met. One search, 2.3 / 2.8 / 2.3 ppm after relock (CI run of 78f54ae). RTL passes, fault
       caught (ff2c61f)
   * - RV-01
     - Whole transistor loop costs 126 min a corner
     - low
     - At most 220 PSP instances (architecture, section 5), bandcnt out of the deck with cnt_en
       held low
     - Loop bench prints loop.psp_instances, time points and Newton iterations, fails if cnt_en
       rises
     - 214 instances, every block within its budget (bb04f3c). Still 89 to 108 min a corner (RV-17)
   * - RV-02
     - Loop bench gated by wall-clock seconds
     - low
     - No timing code, the bench's ``minutes`` is its only time stop
     - benches/loop.py, benches/loop_full.py and benches/run.py read the clock only to stamp
       progress lines
     - Done
   * - RV-03
     - Lock test passes with the logic idle
     - medium
     - Deck starts 10 fine codes off, locked also needs no slip and ckdiv within 100 ps of ref_d
     - tests/loop_faults.sh: the settling run with the logic in reset (settle_logic_in_reset)
     - Settling run at tt: locked 0, 714 ppm off and 198 slips (f2470b6, ``signoff sim`` of the
       settling run on a patched copy). The whole deck read locked 0 with both faults at tt
       (ac3f3d5, second table). Lock transient below
   * - RV-04
     - mmd fails at ss, its counter at ss and ff
     - high
     - CML input buffer and cell 1, TSPC after them
     - Rows mmd_ratios and band_count at every corner
     - Met. 0 of 72 divisions wrong, count error 0.90 / 0.92 / 0.62 (CI run of ff2c61f)
   * - RV-05
     - Phase alignment asks for ratios 22 and 27
     - high
     - A step waits while y + step would leave -1..2
     - RTL cases closed_loop and start_phase at channels 11, 18, 26 check p in 7..10, planted fault
       align_step_no_wait
     - Pass (73ab098), fault caught (ff2c61f)
   * - RV-06
     - Slip count wraps and s reverses
     - high
     - Saturating difference
     - RTL case step_25mhz, planted fault slip_count_wraps
     - Passes (73ab098), fault caught (ff2c61f)
   * - RV-07
     - The DR-07 and DR-02 cases cannot fail on their faults
     - medium
     - 0.5 ns clock-to-q model on the reference count, ckdiv at ref_d, case step_10mhz
     - Planted faults count_on_rising_edge and slip_sign_reversed
     - Each fails its case (CI run of ff2c61f)
   * - RV-08
     - Tank's thin-oxide devices overstressed
     - high
     - Fixed capacitance on MIM, pair gates through MIM at 0.86 vdd
     - Bench dco prints dco.vgs_peak_v against 1.65 V (SG13G2 Process Specification, section 2.1)
     - Met. 1.425 / 1.302 / 1.509 V (bench dco, 907d1f7). The top coarse step is 15.5 MHz against
       10-11.5 (pending dco_budgets)
   * - RV-09
     - I/Q row met with 0.46 degrees to spare
     - medium
     - Mismatch sensitivity, dominant pairs enlarged, common-centroid drawing
     - iq rows on the extracted quad
     - Met. The sensitivity by device group is in "I/Q error by mismatch group" below: 3 sigma
       1.50 degrees on the schematic at tt (bench quad_mismatch, ba81925), so no pair was enlarged.
       Drawn (layout/quad.py, mirrored halves, pairs interdigitated between dummies) and extracted:
       -1.44 to +1.66 degrees, 30 samples at tt (row iq_error_drawn, clean-clone CI run of
       4d567c6); with no mismatch 0.156 / 0.171 / 0.141 degrees
   * - RV-10
     - DTC ramp slow at its threshold, INL and jitter
     - medium
     - Thick-oxide bank units, one slope at the trip point
     - Bench dtc prints inl_ps over the loop's codes and jitter_ps at full scale
     - INL met, 0.46 / 0.59 / 0.11 ps. Jitter not met, 2.37 / 2.34 / 2.69 ps rms against 0.7
       (bench dtc, 78707d5, pending dtc_jitter)
   * - RV-11
     - Documents claim a lock the bench read as 0
     - medium
     - Every figure as its bench printed it, with its commit and command
     - README and datasheet
     - Done for the rows' figures
   * - RV-12
     - Deck cannot pull in within its first 0.5 us
     - medium
     - ref_d placed on ckdiv's first edge, phase_align with a DTC trim and a slew of the DCO's phase
     - RTL cases pullin_280, pullin_400 and the same at each corner's DTC gain
     - RTL passes at every gain over the settling run's last 2 us of 6 us (73ab098). Whole deck
       locked at every corner (bb04f3c)
   * - RV-13
     - DTC jitter budget misread
     - medium
     - 0.7 ps rms at full scale
     - Bench dtc jitter_ps
     - Not met (RV-10)
   * - RV-14
     - 200-PSP split cannot hold the blocks, the loop bench's prelude runs past CI
     - low
     - 220-PSP split, bench loop measures only what the deck and the step comparison need
     - loop.psp_instances by block, prelude time
     - Met. 214 of 220, every block within its own (bb04f3c). Prelude 3.4 min at tt (CI run of
       7ad9c89)
   * - RV-15
     - d changes inside the DTC's quiet window, the multiply fails setup
     - high
     - ckdiv high a fixed 12 periods of I, MASH one division ahead, code registered on the rise and
       loaded on the fall
     - RTL case dtc_timing, planted fault dtc_code_one_edge_late, benches mmd and dtc
     - Passes (73ab098). ckdiv high 11.97 to 12.00 periods, delay at full code 2.02 / 2.43 / 1.79
       ns against 3 (CI run of ff2c61f)
   * - RV-16
     - Fixed timing errors under 100 ps escape every row
     - medium
     - mmd bench prints ckdiv's delay spread over ratio pairs, loop bench the spread of ckdiv -
       ref_d, one run with the DTC gain 10 % off
     - Benches mmd and loop (the settling run's loop.spread_ps), tests/loop_faults.sh
       (settle_dtc_gain_off)
     - mmd 0.106 / 0.331 / 0.126 ps against 1 (8a6050c, RV-23). Settling run 3.13 / 4.73 /
       4.76 ps (f2470b6, by hand); with the DTC gain 10 % high 63.6 ps at tt, over the 10 ps budget
       (f2470b6, patched copy; locked stays 1, the LMS corrects about 2 of the 36 codes in 6 us). The
       whole deck's faulty gain read 136.8 ps (ac3f3d5)
   * - RV-17
     - Whole transistor loop cannot be held in CI
     - low
     - Settling run with behavioural DCO, quad and mmd fitted at the corner, then ten transistor
       cycles from lock. The whole deck becomes ``make loop-full``
     - Rows lock, lock_typical, lock_cycles, model_agreement and power in CI at every corner; CI's
       cost by bench below
     - Met in the CI runs of 5149727 and 3417c3c (35 and 31 min on 8 cores): locked 1 / 1 / 1,
       cycle_errors 0 / 0 / 0, step_error_pct 2.23 / 3.17 / 1.93, power 18.57 mW. CI's cost is
       about 200 core-minutes, at the budget's edge (pending ci_core_minutes). The whole deck's runs
       are in the second table
   * - RV-18
     - Ten cycles judge signs against zero, not the sampler's flip point
     - medium
     - Flip point measured with the mmd's and the DTC's own output stages, ref_d placed there, the
       model takes the same number
     - Ten cycles judged on ckdiv - ref_d - flip point
     - Met: flip point 4.59 / 3.85 / 4.90 ps, 0 decisions of the wrong sign (CI run of 5149727)
   * - RV-19
     - Ten cycles correct less than the run's own disturbances move
     - medium
     - Two runs from one state with steps of +D and -D (D >= 40 ps) judged on their difference,
       loop.residue_codes, fine code table and pair delays in the model
     - A recorded run with the model's DCO gain scaled by 0.8 reads over 20 %
     - Built; residue -0.10 / 0.61 / -0.08 codes, the difference changes 11.1 to 11.6 ps (CI run of
       5149727). The record is not met: 0.8 reads 18.92 % at tt (the bench's run of the code of
       5149727), because the transistor difference's change is 1 to 3 % under the model's
       (pending model_agreement_check)
   * - RV-20
     - Reset erases the state the ten cycles start from
     - medium
     - Settling run's end state deposited at reset release by hierarchical assignment, DCO and bias
       on from the operating point
     - RTL case deposit; the ten transistor cycles
     - deposit passes (RTL bench in the CI run of 5149727). The cycles start from the settling
       run's last state in acquisition, 32 edges before its lock (its end is in tracking, whose gains
       would move the difference about 1.5 ps), DCO and bias from the operating point
   * - RV-21
     - Loop and most RTL cases run a second top, not the product's
     - medium
     - belfry_cosim a thin wrapper of belfry_logic (benches/belfry_cosim.sv), planted faults on the
       product's modules
     - Closed-loop RTL cases and the loop runs name belfry_logic's instance
     - Met: the RTL cases, both loop runs and the whole deck run belfry_logic through
       benches/belfry_cosim.sv (CI run of 5149727; whole deck dde9936). The faults
       dtc_code_one_edge_late and dr04_early_on_rise patch belfry_logic and are caught
   * - RV-22
     - DTC code lines are its capacitor plates, driven from ideal sources
     - medium
     - Code lines driven by kit cells on a filtered supply, or switched MIM units
     - Bench dtc prints the code-line supply sensitivity with its drivers, budget 0.1 ps/mV
     - Built (commit 81876df, ``signoff sim`` of bench dtc at tt, ss and ff): each bank unit is a
       MIM capacitor whose bottom plate an NMOS switch, gated by its code line, ties to vss through
       a unit resistor, and the ramp runs from a resistor. Every deck drives the lines through
       kit sg13g2_inv_1 and the reference through sg13g2_buf_2. Sensitivity 0.0018 / 0.0036 /
       0.0009 ps/mV at full code, jitter 0.43 / 0.61 / 0.30 ps, range 1.17 / 1.46 / 0.94 ns.
       INL over the loop's codes 1.76 / 1.17 / 2.23 ps: 2.23 ps at ff is over the 2 ps budget
       (pending dtc_inl)
   * - RV-23
     - mmd's AC-coupled converter moves ckdiv with the division pattern
     - medium
     - DC-coupled differential-to-CMOS converter
     - Bench mmd's delay spread within 1 ps at every corner, pair delays in the model
     - Built (8a6050c): a ratioed stage on both outputs of cell 1 drives fo1, so no node carries
       the division pattern. Spread 0.106 / 0.331 / 0.126 ps, no ratio error, 2.39 mW at tt; the
       32 pair delays are printed (mmd.pair_p0_23_24_ps and so on) but the model does not read
       them yet. The stage takes the mmd to 111 PSP instances, one over its 110, taken from
       mmd_load's spare (2 of its 4 used), so the two blocks hold 113 of their 114
   * - RV-24
     - Quad bench hides triode tails at ss
     - medium
     - Bench drives from the tank's swing through its source impedance, loads I with the mmd and Q
       with mmd_load
     - Bench quad prints the tails' Vds at every corner
     - Met on the schematic (commit 3c5201a, ``signoff sim`` at tt, ss and ff): the quad runs on
       the transistor DCO and its coil in the band nearest 4.96 GHz, with mmd_load and wiring
       making 180 fF on each output. At ss the latch tails reach 0.216 V and the buffer tails
       0.230 V at least, against the kit's vdss of 0.162 V, a margin of 54 mV (target 50 mV).
       The tank gives 1.30 V pp there, not the 0.97 V pp of the DCO bench's middle band. The
       three corners and the 30 mismatch samples took 5.4 core-minutes in ``signoff sim`` runs,
       as the ideal-source bench did in CI
   * - RV-25
     - A DTC calibration that cannot succeed passes as lock
     - high
     - Calibration-failure status that seq acts on
     - Logic bench case where calibration cannot succeed expects the flag
     - Built: lms_dtc caps g at two periods of I (511.5 codes) and sets cal_fail when more than 32
       of 256 cycles clamp a code or hold g at a rail; seq then keeps lock low (state 10) while the
       loop runs on, and a hop or a DTC gain override clears it. RTL case logic_cal_fail (a DTC
       LSB of 0.7 ps) reads the flag at 65.0 us, and locks 4.10 us after the override (RTL bench
       by hand on the code of RV-28's change, 64 passed, 0 failed)
   * - RV-26
     - Fixed-gain hop judged on gains the product does not hold
     - medium
     - Model reads the register defaults and bit-true copies of seq, band_search, gear, LMS and
       lock_det
     - RTL fixed-mode hop and model.hop_fixed_us agree within the model's tolerance
     - Built: the hop rows run on the model's belfry_logic (model/top.py, with model/ckref.py's
       regs, seq and band_search, bit-true and read from the RTL; the shared vectors pass) at
       regs' reset gains. regs holds a 3 MHz fixed set (KP_FIX 7373, KI_FIX 174). RTL and model
       on the RTL case's plant, hop 11 to 26: gear 7.39 and 7.40 us, fixed 7.01 and 7.03 us
       (tolerance 0.5 us; RTL cases with -DCNT_DCO=1 and model run by hand on the code of RV-28's
       change). With the former
       500 kHz fixed set the fixed hop never locked (130 us in the model at tt, 120.97 us in the
       RTL). The bench's rows on the corner's blocks come from the CI run
   * - RV-27
     - Loss of lock in tracking seen about 25 us late
     - high
     - Run of equal s or abs(sum of s) over 256 cycles, its bound from the model in a register
     - RTL case logic_lol_relock passes
     - Built: a run of equal s in tracking longer than register LOL_RUN (reset 200, twice the
       sign runs DR-06 puts at ss) is a loss of lock. logic_lol_relock passes (0.54 ppm) and no
       other tracking case sees a loss of lock. A sum over 256 cycles was tried first and gave
       false losses after the gear shift in the 280 kHz pull-in cases
   * - RV-28
     - Cold start at ss, ff: cal_fail on a servable DTC, false loss of lock
     - high
     - Frozen trim kept in g's window; lock only once LMS updates balance
     - RTL cases logic_cal_ss_*, logic_cal_ff_*
     - Built: all six pass (RTL bench)

Crossings
---------

Each block's shortest bench was run once, outside CI, at the crossings of the specification's
ranges that the three sign-off corners do not reach: ss_cold (slow, 1.14 V, -40 C, passives and coil
at their worst case), ff_hot_low (fast, 1.14 V, 85 C, passives at their best case), ff_wcs (fast
transistors at 1.26 V and -40 C with the passives at their worst case) and ss_bcs (slow transistors
at 1.14 V and 85 C with the passives at their best case). The configuration is
crossings/belfry_crossings.toml and the run `make crossings`, nominal runs only; the figures below are
from its run on the code of commit 0583bd9 (the quad at ss_cold from a rerun of its bench alone, the
first having collided with a second run of the same bench). Every row of the specification that
these benches print was met where the bench ran to its end.

.. list-table::
   :header-rows: 1

   * - Bench
     - ss_cold
     - ff_hot_low
     - ff_wcs
     - ss_bcs
   * - dco (band_low, band_high, band_overlap)
     - 4.246 / 5.025 GHz, 35.0 %
     - 4.748 / 5.539 GHz, 48.8 %
     - 4.245 / 5.022 GHz, 42.8 %
     - stopped: "timestep too small" on the output cells' supply (vddl) at 1.04 us
   * - dtc (dtc_range; INL over the loop's codes)
     - 1.484 ns; 2.26 ps
     - 0.956 ns; 3.54 ps
     - 1.337 ns; 6.93 ps
     - 1.038 ns; 5.81 ps
   * - quad (iq_error_corners; swing of I)
     - -0.0004 deg; 0.879 V pp
     - 0.004 deg; 0.870 V pp
     - stopped: the range sweep's 5.2 GHz point measured no 46th rise
     - 0.005 deg; 0.738 V pp
   * - mmd (mmd_ratios)
     - 0
     - 0
     - 0
     - stopped: fewer ckdiv edges than the bench reads (IndexError in its analysis)
   * - bandcnt (band_count)
     - 0.508
     - 0.836
     - 0.164
     - 0.956
   * - bbpd (offset, input noise)
     - 3.30 ps, 0.134 ps
     - -3.53 ps
     - -0.75 ps
     - -1.50 ps
   * - bias (ibias_dco; budget 100 uA +-10 %)
     - 85.2 uA
     - 117.1 uA
     - 85.8 uA
     - 114.6 uA

The misses are listed in signoff/pending (crossings), none mended yet: the mmd stops dividing as
its bench expects at ss_bcs, the quad bench's range sweep fails at ff_wcs, the quad's swing at
ss_bcs (0.738 V pp) is under its 0.8 V pp budget, the DTC's INL is over its 2 ps budget at every
crossing, and the bias block's currents move 15 to 17 % (its reference current is a bandgap
voltage over a kit resistor, so it follows the resistor's corner).

I/Q error by mismatch group (RV-09)
-----------------------------------

Bench quad_mismatch (``signoff sim signoff/belfry.toml quad_mismatch --corner tt``, commit
ba81925) runs bench quad's main run with the kit's mismatch models, every device's mismatch off
except one group's, 24 seeds a group. The DCO on its coil clocks the quad and mmd_load loads I and
Q, as in bench quad.

.. list-table::
   :header-rows: 1
   :widths: 30 30 20

   * - Group
     - Devices
     - Sigma (deg)
   * - Sense pairs, master / slave
     - xmsm1-2 / xmss1-2, 12u/0.13u
     - 0.233 / 0.233
   * - Hold pairs, master / slave
     - xmhm1-2 / xmhs1-2, 12u/0.13u
     - 0.190 / 0.190
   * - Clock pairs, master / slave
     - xmcm1-2 / xmcs1-2, 16u/0.13u
     - 0.190 / 0.190
   * - Tails and the bias diode
     - xmb, xmtm, xmts, xmtbi, xmtbq
     - 0.100
   * - Buffer input pairs, I / Q
     - xmbi1-2 / xmbq1-2, 24u/0.13u
     - 0.065 / 0.065
   * - Buffer loads, I / Q
     - xrbi1-2 / xrbq1-2, rppd 4u/6.5u
     - 0.037 / 0.037
   * - Latch loads, master / slave
     - xrm1-2 / xrs1-2, rppd 3u/7.2u
     - 0.014 / 0.014
   * - mmd_load on I and Q
     - every device
     - 0.009
   * - Gate bias
     - xrgp, xrgn, xrv1, xrv2
     - 0.009
   * - DCO
     - every device
     - 0.005
   * - Coupling capacitors
     - xcp, xcn
     - 0.002
   * - Root sum of the groups' squares
     -
     - 0.524
   * - Every device at once
     -
     - 0.500 (mean -0.016)

With every device on, 3 sigma is 1.50 degrees on the schematic at tt, within the 2 degrees that
RV-09 asks of the schematic, so no pair was enlarged. The latches' six pairs carry 92 % of the
variance.

CI's cost by bench
------------------

In the clean-clone CI run of 83cfa2b (the drawn quad extracted; 8 cores shared with one other run
of up to 3 cores) the whole of .ci/run took 66 min and 199.4 core-minutes by `time`, and the
benches 145.7 of them: loop 60.5, model 41.6, dco 10.9, bandcnt 10.0, dtc 10.0, mmd 8.6, quad 4.1;
the planted faults took 40 min of wall time. In the clean-clone CI run of d85e40e (8 cores shared
with other runs) the same benches took 274.9 core-minutes: loop 120.0, model 78.5, dco 19.1,
bandcnt 18.7, dtc 17.3, mmd 14.5, quad 6.8, so the contention of other runs weighs heavily on
these figures (pending ci_core_minutes). The older runs below are kept for comparison.

Processor time of each bench with its simulators, from the cpu_seconds.txt that benches/run.py
writes beside each run, in two clean-clone CI runs on 8 cores: 3417c3c (31 min, nothing else
running) and 5149727 (35 min, two whole transistor decks running beside it). The architecture's
budget is 200 core-minutes, so that a machine of two cores stays within 100 of CI's 120 min.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Core-minutes, 3417c3c
     - Core-minutes, 5149727
   * - loop (settling run and ten transistor cycles)
     - 3
     - 83.9
     - 93.5
   * - model
     - 3
     - 43.1
     - 47.1
   * - mmd
     - 3
     - 21.3
     - 22.1
   * - bandcnt
     - 3
     - 19.2
     - 19.6
   * - dco
     - 3
     - 12.8
     - 12.9
   * - dtc
     - 3
     - 8.9
     - 8.3
   * - quad (3 corners and 30 mismatch samples)
     - 33
     - 5.4
     - 5.1
   * - sum of the benches
     -
     - 194.6
     - 208.6

The unit tests, the RTL bench (about 3 min on one core) and the planted faults (29 s of wall time)
come on top and are not measured this way, so CI's cost is about 200 core-minutes on a quiet
machine and about 215 beside other work: at the budget's edge (pending ci_core_minutes).

Whole transistor deck (make loop-full)
--------------------------------------

The whole deck runs every block as transistors (214 PSP instances) with the logic through d_cosim,
from the operating point, 10 fine codes off the channel, with a 10 ps step of the reference
(benches/loop_full.py, ``make loop-full CORNER=C``). Since commit dde9936 the logic is the
product's own top through the wrapper, whose sequencer starts the loop about 0.1 us after reset,
so the deck runs 3.2 us with the step at 1.6 us, and the step comparison belongs to the ten
transistor cycles (it is no longer printed here). Earlier rows ran the earlier co-simulation top
for 2.2 us with the step at 1.0 us: ``signoff sim`` of bench loop from a copy of
signoff/belfry.toml with the loop's stop raised, or a CI run of a clean clone whose stop let the
deck finish. Newest first. The window error is the largest over 1 us windows in the last 2 us and
the worst cycle the largest abs(ckdiv - ref_d). The step error (loop.step_error_pct, limit 20 %)
was taken against the mean of 16 model runs for 87861c4 and bb04f3c (for bb04f3c by a script from
the runs' folders) and against one model run before.

.. list-table::
   :header-rows: 1
   :widths: 10 6 6 9 9 8 9 43

   * - Commit
     - Corner
     - Locked
     - Window (ppm)
     - Worst cycle (ps)
     - Power (mW)
     - Step error (%)
     - Note
   * - dde9936
     - tt
     - 1
     - 10.7
     - 9.5
     - 18.48
     - n/a
     - The product's logic (belfry_logic through the wrapper), 3.2 us. Spread 6.28 ps, no slip,
       analog 13.65 and logic 4.83 mW, 814,050 time points, 2.53 million Newton iterations, about
       2 h 5 min on one core (``make loop-full CORNER=tt``)
   * - 87861c4
     - tt
     - 1
     - 28.2
     - 42.5
     - 16.47
     - 11.01
     - Quiet DTC candidate, not in this release. ckdiv settles 28.7 ps after ref_d on average
   * - 87861c4
     - ss
     - 1
     - 32.6
     - 38.8
     - 13.80
     - 12.32
     - ckdiv 33.7 ps after ref_d
   * - 87861c4
     - ff
     - 1
     - 21.8
     - 32.0
     - 19.29
     - 21.86
     - Fails model_agreement, cause not found
   * - bb04f3c
     - tt
     - 1
     - 11.0
     - 29.3
     - 16.31
     - 8.73
     - This release's figures. One-run model 14.64
   * - bb04f3c
     - ss
     - 1
     - 16.2
     - 12.9
     - 13.67
     - 13.29
     - One-run model 17.07
   * - bb04f3c
     - ff
     - 1
     - 14.3
     - 30.3
     - 19.09
     - 7.33
     - One-run model 14.04
   * - 7ad9c89
     - tt
     - 1
     - 11.2
     - 29.4
     - 16.31
     - 20.85
     - Fails model_agreement on one model run, which reads 8 to 30 % against itself (mean of 16:
       17.68)
   * - e16eee3
     - tt
     - 1
     - 20.0
     - 46.7
     - 16.33
     - 24.8
     - Fails model_agreement. One-run model, DTC gain measured from an ideal 20 uA (mended in
       90a673e)
   * - e16eee3
     - ss
     - 1
     - 12.1
     - 16.0
     - 13.69
     - 33.6
     - As tt
   * - e16eee3
     - ff
     - 1
     - 19.8
     - 40.7
     - 19.12
     - 92.0
     - As tt, with a +-9 ps pattern of the channel's fraction in ckdiv - ref_d
   * - edc9467
     - ff
     - 1
     - 17.8
     - 32.3
     - 19.60
     - 98.6
     - As e16eee3
   * - ac3f3d5
     - ss
     - 1
     - 26.7
     - 17.9
     - 14.1
     - 29.9
     - As e16eee3 (mean of 16: 27.33)
   * - ac3f3d5
     - ff
     - 0
     - 176.8
     - 126.7
     - 19.6
     -
     - 3 slips. Trim window short of a period at ff's DTC range (mended in edc9467)
   * - ac3f3d5
     - tt
     - 0
     - 836
     - 4900
     - 16.8
     -
     - Planted fault loop_logic_in_reset, 199 slips: caught (RV-03)
   * - ac3f3d5
     - tt
     - 0
     - 135.6
     - 98
     - 16.8
     - 128.6
     - Planted fault loop_dtc_gain_off, spread 136.8 ps against 10: caught (RV-16)
   * - 5452de8
     - tt
     - 0
     - 117.5
     - 77.3
     - 16.30
     -
     - Pull-in took 0.3 us, so the first window failed (mended in edc9467). 245 PSP instances

.. figure:: plots/lock_tt.png

   Lock transient at tt from the whole deck of bb04f3c, with the 10 ps reference step at 1.0 us.
