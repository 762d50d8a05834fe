# belfry-synth datasheet (third cut, not signed off)

Quadrature LO synthesizer for a 2.4 GHz IEEE 802.15.4 transceiver, IHP SG13G2, 1.2 V +-5 %,
-40 to 85 C. Fractional-N bang-bang digital PLL, 100 MHz reference, 10-bit DTC in the reference
path, LC DCO at 4.81 to 4.96 GHz, CML divide-by-two to I and Q at 2.405 to 2.480 GHz (channels 11
to 26), gear shifting from a 4 MHz acquisition to a 500 kHz tracking bandwidth.

Where the figures come from:
- Rows: the clean-clone CI run of commit 83cfa2b (`bash .ci/run` with an empty HOME, 2026-12-22
  from 17:28), which runs `signoff run signoff/quad.toml` and `signoff run signoff/belfry.toml`;
  each bench ran through benches/run.py at tt (1.20 V, 27 C, coil Q 11), ss (1.14 V, 85 C, coil Q
  10, L +2 %, MIM, resistors and bipolars at their worst case) and ff (1.26 V, -40 C, coil Q 12, L
  -2 %, best case), with the drawn quad extracted and the other blocks as schematic netlists, every
  logic output through a kit cell.
- Block tables: the DTC's, the quad's and the mmd's from their own bench runs by hand (named
  below each); the DCO's and the bbpd's as before (`python3 doc/figures.py` on the CI run of
  ff2c61f, and runs by hand).
- The loop: the loop bench's settling run and ten transistor cycles in the CI run of 83cfa2b; the
  whole transistor deck with the product's logic from `make loop-full CORNER=tt` of commit dde9936
  (the first-cut DTC and mmd).
- Not signed off: everything not met is in signoff/pending.

## Specification rows

| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| band_low (dco.band_low_ghz) | <= 4.78 GHz | 4.485 | 4.239 | 4.756 | met |
| band_high (dco.band_high_ghz) | >= 4.99 GHz | 5.275 | 5.013 | 5.555 | met |
| band_overlap (dco.overlap_pct) | >= 30 % | 42.8 | 33.4 | 50.4 | met |
| dtc_range (dtc.range_ns) | >= 0.88 ns | 1.174 | 1.462 | 0.935 | met |
| iq_error_corners (quad.iq_error_deg, on the DCO's own tank) | +-3 deg | 0.156 | 0.171 | 0.141 | met, extracted |
| iq_error (30 mismatch samples at tt, mean +- 3 sigma) | +-3 deg | -1.44 to +1.66 | | | met, extracted |
| iq_error_drawn (signoff/quad.toml, the quad alone, 30 samples at tt) | +-3 deg | -1.44 to +1.66 | | | met, extracted |
| mmd_ratios (mmd.ratio_errors, 64 divisions at 2.6 GHz, p changed every division) | 0 | 0 | 0 | 0 | met |
| band_count (bandcnt.count_error, 160-cycle window, lowest and highest band) | <= 1 | 0.85 | 0.84 | 0.47 | met (every count exact; the error is the window's rounding) |
| hop_gear (model.hop_gear_us, worst of 12 phases, the model's copy of belfry_logic at its reset gains) | <= 20 us | 7.76 | 7.93 | 7.34 | met, from a loop whose LMS calibrated the DTC's gain at channel 11, the lead-in's check passing 20.5 us after lock at each corner (clean-clone CI run of 8a5c3e5) |
| hop_fixed (model.hop_fixed_us, the same) | <= 100 us | 7.80 | 8.11 | 7.23 | met (clean-clone CI run of 8a5c3e5) |
| phase_noise (model.pn_3p5m_dbc) | <= -110 dBc/Hz | -129.3 | -126.7 | -131.1 | met; every source measured (sampler, mmd, quad floor, bias block included) |
| jitter (model.jitter_ps, 1 kHz-10 MHz) | <= 3 ps | 0.417 | 0.606 | 0.181 | met |
| spur (model.spur_dbc, channels 11-26, the mmd's pair delays included) | <= -40 dBc | -51.3 | -48.3 | -58.3 | met |
| lock_typical, lock (loop.locked, settling run) | 1 | 1 | 1 | 1 | met (windows within 5.84 / 2.18 / 7.26 ppm, every cycle within 12.7 / 7.4 / 10.1 ps, no slip) |
| lock_cycles (loop.cycle_errors, ten transistor cycles) | 0 | 0 | 0 | 0 | met |
| model_agreement (loop.step_error_pct, ten transistor cycles) | <= 20 % | 2.74 | 5.19 | 1.99 | met (clean-clone CI run of 8a5c3e5) |
| power (loop.power_mw, ten transistor cycles plus the logic) | <= 22 mW at tt | 18.56 | | | not met with the routed logic: about 28.7 mW (its 15.5 mW by hand, pending logic_power_routed); 18.56 with the logic before layout (clean-clone CI run of 8a5c3e5) |
| logic_bench, logic_reset (logic.failures, logic.unknown_outputs) | 0 | 0, 0 | | | met (64 cases, no listed miss; clean-clone CI run of 8a5c3e5) |
| logic_setup, logic_hold, logic_drc, logic_lvs, logic_electrical | | | | | logic_setup not met (-6.66 ns); logic_hold, logic_drc, logic_lvs, logic_electrical met; all by hand (make flow, 33a13d7), not in the sign-off run |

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
| quad | swing of I / Q into mmd_load and wiring, 180 fF, on the DCO's tank (V pp) | 0.956 | 0.873 | 1.017 | >= 0.8 at ss |
| quad | least margin of the tails' Vds over their saturation voltage (V) | 0.150 | 0.054 | 0.246 | out of triode at ss |
| quad | power (mW) | 5.60 | 4.87 | 6.36 | 6.0 |
| mmd | PSP instances (mmd / mmd_load) | 111 / 2 | | | 110 / 4 (one of mmd_load's spare taken, RV-23) |
| mmd | ckdiv high (periods of I) | 11.99 | 11.97 | 12.00 | 11 or 12 fixed |
| mmd | delay spread over ratio pairs (ps) | 0.106 | 0.331 | 0.126 | 1 |
| mmd | power (mW) | 2.39 | 1.76 | 3.15 | 2.4 |
| mmd | input capacitance mmd / mmd_load (fF) | 9.32 / 9.29 | 8.34 / 8.20 | 10.41 / 10.52 | equal |
| bandcnt | power while counting (mW; bench bandcnt with an ideal 20 ps ckc, commit 4464032) | 0.072 | 0.060 | 0.086 | 0.3 |
| dtc | PSP instances (core / the output cells in front of it) | 22 / 24 | | | 22 |
| dtc | LSB (ps) | 1.148 | 1.429 | 0.914 | about 1.2 |
| dtc | INL over the loop's codes (ps) | 1.76 | 1.17 | 2.23 | <= 2 (ff not met) |
| dtc | delay at full code (ns) | 1.89 | 2.37 | 1.51 | <= 3 |
| dtc | jitter at full scale (ps rms, estimate from device noise) | 0.43 | 0.61 | 0.30 | 0.7 |
| dtc | code-line supply sensitivity at full code (ps/mV) | 0.0018 | 0.0036 | 0.0009 | 0.1 |
| dtc | DR-04 error, code changed just before in (ps) | 0.16 | 0.66 | 0.02 | 0 |
| dtc | power (mW) | 0.260 | 0.236 | 0.286 | 0.4 |
| bbpd | PSP instances | 25 | | | 25 |
| bbpd | offset (ps) / resolution about it (ps) / hysteresis (ps) | -0.70 / 0.2 / 0.14 | +1.50 / 0.2 / 0.14 | -2.20 / 0.2 / 0.12 | resolves 1 ps |
| bbpd | input noise (ps rms) | 0.075 | 0.115 | 0.047 | 0.3 |

The DTC's figures are from bench dtc run by hand at commit 81876df (`signoff sim signoff/belfry.toml
dtc --corner C`), the quad's from bench quad at commit 3c5201a, both before their merge; the CI run
named in the README repeats them. The DTC is now a resistor-charged ramp on a bank of switched MIM
units, so no code line is a capacitor plate and the bias block's DTC output is left terminated in a
resistor. The bbpd's figures are from its own bench runs by hand on the 25-device sampler (`signoff sim
signoff/belfry.toml bbpd --corner C`, 2026-12-21, commit 8dc8342, merged in bdc55b4; no row runs it
in CI); the bias block is unchanged since the first cut (currents within -5.5 % to +6.2 % at every corner, 0.36 mW at tt).

## The drawn quad

The quad is the one drawn block: layout/quad.py places the kit's PCells (sg13_lv_nmos, rppd, rhigh,
cap_cmim) and draws its wires, 110.86 x 129.21 um (quad.area_um2 14,324). The master latch and the
I buffer are the mirror image of the slave latch and the Q buffer about the cell's vertical axis.
From the bottom up come the tail mirror array (49 units, the bias diode's two halves at its centre),
the clock rows, the sense and hold pairs in one row, the buffer pairs over the hold pairs, the loads
between dummies, the vdd rail, the bias resistors and the coupling capacitors at the top edge, where
ckp and ckn arrive. Each pair is split into two-finger units, interdigitated between dummies; every
row has its substrate tie, and a ring surrounds the cell. The plot is doc/plots/quad_layout.png.

Magic extracts it with wiring capacitance only (`make quad-layout`); layout/quad_netlist.py merges
its 730 drawn fingers back into the schematic's 21 devices, keeps the 8 end dummies that sit on
signal nodes (29 PSP instances in simulation) and keeps every wiring capacitor. In the drawn quad's
own sign-off run and in belfry's, every bench that holds the quad simulates that netlist.

| net | wiring (fF) | net | wiring (fF) |
|---|---|---|---|
| ip / qp | 17.50 / 17.55 | in / qn | 17.58 / 17.64 |
| mp / sp (latch outputs) | 21.07 / 21.25 | mn / sn | 24.87 / 24.71 |
| gp / gn (clock gates) | 24.24 / 25.07 | tm / ts (latch tails) | 53.76 / 53.76 |
| tbi / tbq (buffer tails) | 138.06 / 138.06 | all nets (quad.wiring_fF) | 853.7 |

The outputs' own wiring comes on top of the 180 fF that bench quad puts on each output (the mmd's
input or mmd_load, and the route to it).

| figure, bench quad on the DCO's tank | schematic tt / ss / ff | extracted tt / ss / ff |
|---|---|---|
| I/Q error, no mismatch (deg) | 0.002 / 0.006 / 0.0003 | 0.156 / 0.171 / 0.141 |
| I/Q error, 30 mismatch samples at tt, mean +- 3 sigma (deg) | -1.49 to +1.42 | -1.44 to +1.66 |
| swing of I into 180 fF (V pp) | 0.956 / 0.873 / 1.017 | 0.908 / 0.819 / 0.974 |
| least tail margin, Vds - vdss (V) | 0.150 / 0.054 / 0.246 | 0.155 / 0.058 / 0.251 |
| power (mW) | 5.60 / 4.87 / 6.36 | 5.60 / 4.87 / 6.37 |

The schematic's figures are from the CI run of d85e40e, the extracted ones from the clean-clone CI
run of 4d567c6. In the drawn quad's own sign-off run of that CI run, row iq_error_drawn read
-1.44 to +1.66 degrees (30 samples at tt, extracted), DRC and LVS passed, and the planted layout fault
(the I buffer's first input device drawn with its gate on mn) failed LVS as it must. The swing at
ss is 0.819 V pp against the 0.8 that the mmd's input needs; the layout's wiring on the latch
nodes took 0.05 V of it.

The I/Q error by mismatch group on the schematic is in the design review (RV-09): the sense, hold
and clock pairs of the two latches carry 92 % of its variance, and 3 sigma is 1.50 degrees at tt.

## The loop

The loop bench's two runs at each corner, in the CI run of 83cfa2b (architecture, section 6), every
logic output through its kit cell and the reference through a kit buffer; the ten transistor
cycles hold the extracted quad.

| settling run | tt | ss | ff |
|---|---|---|---|
| band; fine LSB at the channel (kHz); DTC LSB (ps) | 27; 353.3; 1.150 | 7; 352.5; 1.430 | 51; 352.7; 0.916 |
| ckdiv's delay from I over the 16 ratio pairs (ps) | 271.59 to 271.67 | 372.22 to 372.47 | 210.83 to 210.93 |
| locked; largest 1 us window error (ppm); largest ckdiv - ref_d (ps); slips | 1; 5.84; 12.7; 0 | 1; 2.18; 7.4; 0 | 1; 7.26; 10.1; 0 |
| spread of ckdiv - ref_d outside the step (ps, budget 10) | 8.84 | 4.30 | 9.38 |
| time points; Newton iterations (budget 624,349 for 85 PSP instances, the kit cells included) | 164,903; 576,485 | 153,965; 537,106 | 165,756; 580,005 |

| ten transistor cycles | tt | ss | ff |
|---|---|---|---|
| started from the settling run's state at (ns), in acquisition | 909 | 1058 | 1198 |
| residue (fine codes); sampler's flip point (ps) | -0.09; 12.40 | 0.66; 9.65 | -0.05; 8.22 |
| cycle_errors; step_error_pct; change of the +D - -D difference (ps) | 0; 2.86; 11.15 | 0; 12.34; 12.05 | 0; 1.83; 11.00 |
| power, logic 5.08 mW included (mW) | 18.31 | 15.90 | 20.95 |
| time points; Newton iterations, each of the two runs | 42,621; 138,322 | 43,432; 138,105 | 42,502; 140,853 |

The whole transistor deck with the product's logic (`make loop-full CORNER=tt`, commit dde9936,
3.2 us) locked at tt: windows within 10.7 ppm, every cycle within 9.5 ps, no slip, spread 6.28 ps,
18.48 mW, 814,050 time points and 2.53 million Newton iterations. The lock transient at tt is
doc/plots/lock_tt.png, from that run. It has not been run at ss and ff with the product's logic, nor
with the present DTC, mmd and quad;
the earlier co-simulation top's whole decks are in the design review.

## Logic

regs, seq, band_search, gear, pi_filter, detector, mash11, phase_align, dtc_code, lms_dtc, lock_det:
64 RTL cases pass, no listed miss (tests/rtl/run.sh, bench logic in the CI run of 8a5c3e5); belfry_logic
synthesises to 11,533 generic cells with Yosys (no latch). Its power at tt, 5.34 mW (the
loop bench's logic_power_mw in that run, over its 2.5 mW budget), is from flow/logic_power.sh on
the co-simulated top (belfry_cosim around belfry_logic): Yosys maps it onto the kit's standard cells
(sg13g2_stdcell_typ_1p20V_25C), Icarus runs the RTL bench's closed-loop case on that netlist, and
OpenSTA reads the activity (pre-layout, zero delay, no wires).

The logic's layout (`make flow`: the stock ORFS flow on ihp-sg13g2 from flow/config.mk and
flow/belfry_logic.sdc, then the kit's KLayout DRC and LVS decks) was run once by hand at commit
33a13d7 and is not yet a bench of the sign-off run:

| figure | value | row |
|---|---|---|
| worst setup slack, slow Liberty, 5 % derate, OpenRCX wires (ns) | -6.66 | logic_setup, not met |
| worst hold slack, fast Liberty, 5 % derate (ns) | 0.070 | logic_hold, met |
| DRC violations, the kit's deck (main and extra rules) | 0 | logic_drc, met |
| LVS mismatches, the kit's deck | 0 | logic_lvs, met |
| max slew, capacitance and fanout violations | 0 | logic_electrical, met |
| cells (fill excluded); cell area (um2) | 17,445; 220,210 | |
| power at tt in the locked closed loop, routed with its wires (mW) | 15.5, 6.0 of it in the clock tree | |

Setup fails on the paths that start at early_q, taken on ckdiv's falling edge, and run through the
next trim, the DTC codes and the filter's word to the next rising edge: 9 to 9.6 ns of logic where
40 % of ckdiv's period leaves 3.54 ns. The routed power is three times the 5.34 mW that the power
row takes from the logic before layout; with it, loop.power_mw would read about 28.7 mW against
22 (signoff/pending).

## Registers

The register port is synchronous on ckref: a word is written on a rising edge with wr high, and
rdata shows addr's value one cycle later. Every register but STATUS and FINE reads back what was
written. The gain sets, MU, OVR, DTC_GAIN and LOL_RUN are copied into the ckdiv domain one word at
a time by a toggle handshake, so the loop always sees a whole word. A write takes effect about
50 ns later, also in the middle of tracking. MODE reaches ckdiv through two flops. Gains are in
fine-code LSB of the 6.14 loop-filter word, so 16384 is one LSB.

| address | register | field | reset | meaning |
|---|---|---|---|---|
| 0x0 | CHAN | [4:0] | 18 | channel k, f_LO = 2405 + 5 (k - 11) MHz; a value outside 11..26 is refused (CHAN keeps its value, STATUS.refused is set) |
| 0x1 | MODE | [0] | 0 | 1: fixed-gain mode, the fixed set throughout and no gear shift |
| 0x2 | KP_ACQ | [15:0] | 9830 | acquisition Kp, 0.600 LSB a decision (about 4 MHz) |
| 0x3 | KI_ACQ | [15:0] | 617 | acquisition Ki, 0.0377 LSB a cycle (zero at 1 MHz) |
| 0x4 | KP_TRK | [15:0] | 1229 | tracking Kp, 0.075 LSB (about 500 kHz) |
| 0x5 | KI_TRK | [15:0] | 10 | tracking Ki (zero near 125 kHz) |
| 0x6 | KP_FIX | [15:0] | 7373 | fixed-gain Kp, 0.450 LSB (about 3 MHz) |
| 0x7 | KI_FIX | [15:0] | 174 | fixed-gain Ki (zero at 375 kHz) |
| 0x8 | MU | [15:0] | 256 | step of the DTC gain's LMS in tracking, codes an update, u0.16 (1/256 code); before lock the step is at least 1/16 code |
| 0x9 | OVR | [0] | 0 | band override: c = OVR[9:4], no band search |
| | | [1] | 0 | fine override: the fine word starts at OVR[15:10] |
| | | [2] | 0 | DTC gain override: g held at DTC_GAIN, no LMS |
| | | [3] | 0 | open loop: the loop filter holds its word |
| | | [9:4] | 0 | band for the band override |
| | | [15:10] | 0 | fine word for the fine override |
| 0xA | DTC_GAIN | [15:0] | 21858 | DTC codes in one period of I, u10.6 (341.53 codes, 409.8 ps at 1.2 ps a code); the LMS starts from it after reset |
| 0xB | STATUS | [3:0] | 0 | sequencer state (read): 0 reset, 1 bias, 2 DCO start, 3 hop, 4 hop wait, 5 band search, 6 acquire, 7 shift, 8 track, 9 reloop, 10 cal fail |
| | | [4] | 0 | lock (read) |
| | | [5] | 0 | tracking gains in use (read) |
| | | [6] | 0 | refused: a CHAN write was refused; writing 1 here clears it |
| | | [12:7] | 0 | band c (read) |
| | | [13] | 0 | cal_fail: the DTC gain's calibration failed (read) |
| 0xC | FINE | [5:0] | 0 | fine word preset from the band search, or the override's (read) |
| 0xD | LOL_RUN | [7:0] | 200 | loss of lock in tracking after this many equal decisions in a row; 0 turns the rule off |

The fixed set is the model's fixed-mode set, 3 MHz with its zero at an eighth of it. Fixed-gain
mode is the fallback without gear shifting, so this one set must pull the loop in from the band
search's worst count error within the 100 us fixed-gain hop. With the tracking set in its place
the RTL fixed-mode hop took 55.9 us, most of the 65 us budgeted for it. With the 3 MHz set it takes
8.36 us (RTL case logic_fixed_mode), against the model's 8.42 us at tt.

LOL_RUN follows the model's rule for the 4096-cycle bound, which is twice the largest |sum s| that
1 ms of tracking with all noise shows (268, 316 and 196 at tt, ss and ff). Tracking's own sign runs
are about 100 decisions long at ss (DR-06), so twice that is 200, and scaled by the same bounds it
is 170 at tt and 124 at ff. The reset value is the ss figure, which serves every corner. A
frequency error that the tracking gains cannot hold keeps s at one sign, so it is seen 2 us
after it starts. The 4096-cycle rule (bound 1024) and a slip still end tracking as before.

The DTC gain's LMS starts from DTC_GAIN after reset and runs from the phase alignment's freeze
on. Until lock its step is MU or 1/16 code, whichever is larger, then MU. The loop locks (and
shifts to the tracking gains) at the end of a good 64-cycle window (|sum s| <= 16, no run over 12,
no slip) only if over it and the three good windows before it (other windows are left out) the LMS
asked for as many steps up as down, within 48. A loop that holds its phase on a gain still off sees the
residue's uncancelled part in s, so the LMS asks one way in most cycles, and the tracking gains
could not hold that residue: their sign runs would trip LOL_RUN. A cold start on a DTC whose LSB is
not the reset gain's 1.2 ps is therefore calibrated in acquisition and locks after it. On the RTL
cases' plant it locked in 24.7 to 31.8 us from reset with a 1.43 ps LSB (ss) and in 33.9 to 42.8
us with 0.914 ps (ff), on channels 14, 19 and 21 at four first edges each, and held lock for the
next 1 ms with g within 0.10 % of the true gain (RTL cases logic_cal_ss_* and logic_cal_ff_*, RTL
bench by hand on commit 12c8e5b).
Where the reset gain is right, lock comes at 15.39 us (logic_reset_lock). While the LMS moves g, the phase alignment's frozen DTC trim is
held inside the window 0 .. 1023 - 2 g that the gain leaves: it steps down a code as the window
shrinks, a ramp that the loop follows, so no code is clamped.

cal_fail is set when the LMS would need the DTC gain above 511.5 codes (then 1023 codes no longer
span the two periods of I that the residue and its offset need), or when g sits at 0 or at that
cap, or when codes are clamped, in more than 32 of 256 cycles. The LMS then freezes g. The loop
keeps running, but the sequencer holds lock low in state 10 (entered from acquire, shift or track),
because the residue is cancelled only in part and its fractional spurs can exceed the spur budget.
Such a DTC usually fails in acquisition, since the loop does not lock on a gain whose updates do
not balance. A hop, which starts a new calibration, or a write of the DTC gain override clears the
flag; lock returns through the shift's 4 us, after acquisition if the loop is not locked yet.

## Plots

Each has its generator beside it in doc/plots/. dco_tuning_tt.png (the DCO's tuning curves at tt),
model_pn_ss.png (phase noise by source at ss) and model_hop_tt.png (the hop 11 to 26 at tt): drawn
from the CI run above (`make plots`' commands on its build folder); lock_tt.png (the whole
transistor deck with the product's logic at tt): from `make loop-full CORNER=tt` of dde9936;
dco_tuning_tt.png from the CI run of e16eee3, whose dco is the same.
dtc_tt.png (the DTC's delay and INL at tt): from the DTC's own bench run by hand on the same netlist
(2026-12-20).
