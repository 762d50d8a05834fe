# belfry-synth datasheet (second cut, not signed off)

Quadrature LO synthesizer for a 2.4 GHz IEEE 802.15.4 transceiver, IHP SG13G2, 1.2 V +-5 %,
-40 to 85 C. Fractional-N bang-bang digital PLL, 100 MHz reference, 10-bit DTC in the reference
path, LC DCO at 4.81 to 4.96 GHz, CML divide-by-two to I and Q at 2.405 to 2.480 GHz (channels 11
to 26), gear shifting from a 4 MHz acquisition to a 500 kHz tracking bandwidth.

Where the figures come from:
- Rows, block and model figures: the clean-clone CI run of commit ff2c61f (`bash .ci/run` with an
  empty HOME, 2026-12-21, 17:05 to 17:35, nothing changed in the clone), which runs `signoff run
  signoff/belfry.toml`; each bench ran through benches/run.py at tt (1.20 V, 27 C, coil Q 11), ss
  (1.14 V, 85 C, coil Q 10, L +2 %, MIM, resistors and bipolars at their worst case) and ff (1.26 V,
  -40 C, coil Q 12, L -2 %, best case), on the schematic netlists (nothing is drawn yet). The block
  tables are `python3 doc/figures.py` on that run's build folder, a few figures left out; the
  bbpd's are from runs by hand (below).
- The whole transistor loop: CI stops its decks at 15 min, before their end (signoff/pending,
  loop_cost); its figures are from runs by hand to the deck's end of commit bb04f3c, the same
  circuits (below).
- Not signed off: that run's sign-off ended SIGNOFF OPEN; everything not met is in
  signoff/pending.

## Specification rows

| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| band_low (dco.band_low_ghz) | <= 4.78 GHz | 4.485 | 4.239 | 4.756 | met |
| band_high (dco.band_high_ghz) | >= 4.99 GHz | 5.274 | 5.013 | 5.554 | met |
| band_overlap (dco.overlap_pct) | >= 30 % | 42.9 | 33.4 | 50.6 | met |
| dtc_range (dtc.range_ns) | >= 0.88 ns | 1.170 | 1.288 | 1.126 | met |
| iq_error_corners (quad.iq_error_deg) | +-3 deg | -0.011 | -0.012 | -0.006 | met on the schematic |
| iq_error (30 mismatch samples at tt, mean +- 3 sigma) | +-3 deg | -2.49 to +2.54 | | | met on the schematic |
| mmd_ratios (mmd.ratio_errors, 72 divisions at 2.6 GHz, p changed every division) | 0 | 0 | 0 | 0 | met |
| band_count (bandcnt.count_error, 160-cycle window, lowest and highest band) | <= 1 | 0.90 | 0.92 | 0.62 | met (every count exact; the error is the window's rounding) |
| hop_gear (model.hop_gear_us, worst of 12 phases x count error +-1) | <= 20 us | 7.31 | 7.41 | 7.02 | met |
| hop_fixed (model.hop_fixed_us) | <= 100 us | 8.42 | 7.43 | 7.06 | met |
| phase_noise (model.pn_3p5m_dbc) | <= -110 dBc/Hz | -123.9 | -123.3 | -123.3 | met (the DTC's jitter in the model, -126.7 / -126.7 / -125.8 of it; other sources not all measured: pending model_noise_sources) |
| jitter (model.jitter_ps, 1 kHz-10 MHz) | <= 3 ps | 0.406 | 0.453 | 0.426 | met (the same caveat) |
| spur (model.spur_dbc, channels 11-26) | <= -40 dBc | -51.4 | -59.9 | -50.9 | met |
| lock_typical, lock (loop.locked) | 1 | 1 | 1 | 1 | met in the runs by hand of bb04f3c (windows within 11.0 / 16.2 / 14.3 ppm, every cycle within 29.3 / 12.9 / 30.3 ps, no slip); pending in CI |
| power (loop.power_mw) | <= 22 mW at tt | 16.31 | | | met in those runs (analog 13.66, logic 2.65 mW); pending in CI |
| model_agreement (loop.step_error_pct) | <= 20 % | 8.73 | 13.29 | 7.33 | met in those runs with the model's response the mean of 16 starts (re-run by a script from their folders; the one-run response that commit's bench printed: 14.64 / 17.07 / 14.04); pending in CI |
| logic_setup, logic_hold, logic_drc, logic_lvs, logic_electrical | | | | | the logic's flow is not built yet |

## Blocks

| block | figure | tt | ss | ff | budget |
|---|---|---|---|---|---|
| dco | PSP instances | 23 | | | 24 |
| dco | top coarse step S (MHz) | 15.55 | 15.53 | 15.51 | 10-11.5 (not met: traded for the band rows with an all-MIM tank) |
| dco | fine LSB (kHz) | 346.7 | 293.0 | 404.1 | 280-400 (ff 1 % over) |
| dco | fine range / S | 1.78 | 1.55 | 2.01 | >= 1.75 tt, >= 1.45 ss, ff |
| dco | swing, differential (V pp) | 1.35 | 0.97 | 1.71 | >= 0.8 at ss |
| dco | largest gate-oxide voltage on the tank (V) | 1.425 | 1.302 | 1.509 | <= 1.65 (SG13G2 Process Specification, section 2.1) |
| dco | power (mW) | 4.21 | 3.79 | 4.63 | 4.8 |
| dco | phase noise at I/Q at 3.5 MHz, free running (dBc/Hz, model bench) | -133.7 | -130.8 | -136.4 | -116 at ss |
| quad | swing of I / Q into 180 fF (V pp) | 0.971 | 0.879 | 1.000 | >= 0.8 at ss |
| quad | power (mW) | 5.61 | 4.68 | 6.34 | 6.0 |
| mmd | PSP instances (mmd / mmd_load) | 109 / 2 | | | 110 / 4 |
| mmd | ckdiv high (periods of I) | 12.00 | 11.97 | 12.00 | 11 or 12 fixed |
| mmd | delay spread over ratio pairs (ps) | 0.963 | 3.485 | 0.893 | 1 (not met at ss) |
| mmd | power (mW) | 2.80 | 2.01 | 3.74 | 2.4 (not met at tt) |
| mmd | input capacitance mmd / mmd_load (fF) | 9.29 / 9.29 | 8.31 / 8.20 | 10.40 / 10.52 | equal |
| bandcnt | power while counting (mW; bench bandcnt with an ideal 20 ps ckc, commit 4464032) | 0.072 | 0.060 | 0.086 | 0.3 |
| dtc | PSP instances | 22 | | | 22 |
| dtc | LSB (ps) | 1.143 | 1.259 | 1.101 | about 1.2 |
| dtc | INL over the loop's codes (ps) | 0.46 | 0.59 | 0.11 | <= 2 |
| dtc | delay at full code (ns) | 2.02 | 2.43 | 1.79 | <= 3 |
| dtc | jitter at full scale (ps rms) | 2.37 | 2.34 | 2.69 | 0.7 (not met) |
| dtc | DR-04 errors after a code change (ps) | 0 | 0 | 0 | 0 |
| dtc | power (mW) | 0.187 | 0.167 | 0.209 | 0.4 |
| bbpd | PSP instances | 25 | | | 25 |
| bbpd | offset (ps) / resolution about it (ps) / hysteresis (ps) | -0.70 / 0.2 / 0.14 | +1.50 / 0.2 / 0.14 | -2.20 / 0.2 / 0.12 | resolves 1 ps |
| bbpd | input noise (ps rms) | 0.075 | 0.115 | 0.047 | 0.3 |

The bbpd's figures are from its own bench runs by hand on the 25-device sampler (`signoff sim
signoff/belfry.toml bbpd --corner C`, 2026-12-21, commit 8dc8342, merged in bdc55b4; no row runs it
in CI); the bias block is unchanged since the first cut (currents within -5.5 % to +6.2 % at every corner, 0.36 mW at tt).

## The whole transistor loop

Runs by hand to the deck's end of commit bb04f3c, the 25-device bbpd (`signoff sim
build/belfry_200.toml loop --corner C`, the loop stop 200 min, three side by side,
2026-12-21 15:06 to 17:00); the CI run of 7ad9c89 (29-device bbpd, 218 instances) beside it.

| figure | tt | ss | ff |
|---|---|---|---|
| band, fine word at channel 18, preset | 28, 20, 30 | 8, 34, 24 | 52, 29, 39 |
| fine LSB at the channel (kHz) / DTC LSB (ps) / sampler offset, one-decision search (ps) | 354.1 / 1.134 / -5.1 | 353.2 / 1.274 / -5.4 | 354.0 / 1.061 / -5.2 |
| locked; largest 1 us window error (ppm); largest ckdiv - ref_d (ps); slips | 1; 11.0; 29.3; 0 | 1; 16.2; 12.9; 0 | 1; 14.3; 30.3; 0 |
| the same in the CI run of 7ad9c89 | 1; 11.2; 29.4; 0 | 1; 19.9; 7.4; 0 | 1; 20.1; 30.3; 0 |
| spread of ckdiv - ref_d outside the step (ps, budget 10) | 36.7 | 8.6 | 36.4 |
| step_error_pct (limit 20): the commit's one-run model; the mean of 16 runs (script, same folders) | 14.64; 8.73 | 17.07; 13.29 | 14.04; 7.33 |
| power: analog + logic (mW) | 13.66 + 2.65 | 11.02 + 2.65 | 16.44 + 2.65 |
| PSP instances; time points; Newton iterations | 214; 560,650; 1,739,906 | 214; 560,832; 1,724,402 | 214; 561,305; 1,778,410 |
| deck (min): these runs; the CI run of 7ad9c89 | 108; 91 | 106; 89 | 108; 91 |

The DCO's band and the DTC's gain are measured with the bias block's currents, as the loop runs
them. The spread includes the pull-in's tail from 0.2 us on (in the whole decks of 90a673e, 2.5 to
5.9 ps peak to peak from 0.5 us on). The lock transient at tt is doc/plots/lock_tt.png,
from these runs' tt deck. In CI the loop bench stops the decks at 15 min, before
their end (signoff/pending, loop_cost).

## Logic

regs, seq, band_search, gear, pi_filter, detector, mash11, phase_align, dtc_code, lms_dtc, lock_det:
49 RTL cases pass, 6 listed misses (tests/rtl/run.sh, in the CI run above); belfry_logic
synthesises to about 10,100 generic cells with Yosys (no latch). Its power at tt, 2.65 mW (the
loop bench's logic_power_mw in the runs by hand of bb04f3c), is from flow/logic_power.sh on the
co-simulated top (belfry_cosim): Yosys maps it onto the kit's standard cells
(sg13g2_stdcell_typ_1p20V_25C), Icarus runs the RTL bench's closed-loop case on that netlist, and
OpenSTA reads the activity (pre-layout, zero delay, no wires). Area and the routed figures come with
the logic's flow (not built yet).

## Plots

Each has its generator beside it in doc/plots/. dco_tuning_tt.png (the DCO's tuning curves at tt),
model_pn_ss.png (phase noise by source at ss) and model_hop_tt.png (the hop 11 to 26 at tt): drawn
from the CI run above (`make plots`' commands on its build folder); lock_tt.png (the whole
transistor loop at tt): from the tt deck of the runs by hand of bb04f3c (the 25-device bbpd);
dco_tuning_tt.png from the CI run of e16eee3, whose dco is the same.
dtc_tt.png (the DTC's delay and INL at tt): from the DTC's own bench run by hand on the same netlist
(2026-12-20).
