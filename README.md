# belfry-synth

belfry-synth is the quadrature LO synthesizer of a 2.4 GHz IEEE 802.15.4 transceiver on IHP SG13G2
(1.2 V +-5 %, -40 to 85 C). It gives I and Q at 2.405 to 2.480 GHz for channels 11 to 26: a
fractional-N bang-bang digital PLL with a 10-bit DTC in the reference path and gear shifting, an LC
DCO at 4.9 GHz, and a CML divide-by-two for I/Q, from a 100 MHz reference.

```
 ref 100 MHz --->[dtc 10b]-- ref_d -->[bbpd]<-- ckdiv (44-52 % duty) ------------------+
                    ^ d[9:0]            | early                                         |
                    |                   v                                               |
   +-------------- logic (SystemVerilog, rtl/) -----------------------------+          |
   | ckdiv: phase_align, PI filter + sigma-delta dither, detector, MASH,    |          |
   |        DTC code, gear, LMS of the DTC gain, lock detection             |          |
   | ckref: reference cycle count, regs, seq, band search                   |<- k[7:0] |---+
   +--+ c[5:0] ---+ f[5:0] ------------+ p[3:0], cnt_en --------------------+          |   |
      v           v                    v                                               |   |
 [coil]=[dco 4.9 GHz]== outp/outn ==>[quad: /2 + I/Q buffers]== I ==>[mmd /23..26]-----+   |
                                          \== Q ==> mmd_load             | ckc             |
                                                                         +-->[bandcnt 8b]--+
 [bias: bandgap -> dco tail, CML tails, mmd, dtc]
```

## Results

Status: third cut, not signed off. Every row not met and every part not built yet stands in
signoff/pending with its reason. The figures below are from the clean-clone CI run of commit
83cfa2b (`bash .ci/run` with an empty HOME and a copy of shared/ beside the clone, 2026-12-22 from
17:28, on 8 cores shared with other runs). The quad is drawn (layout/quad.py) and every bench that
holds it simulates its extraction; the other circuits are schematic netlists. In that run the
drawn quad's own sign-off (signoff/quad.toml) passed: DRC, LVS, extraction, row iq_error_drawn and
its planted layout fault. The loop's rows come from the loop bench's two runs: the settling run
(DCO, quad and mmd behavioural, fitted at the corner) for lock and lock_typical, and the ten
transistor cycles for lock_cycles, model_agreement and power. The five flow rows come from one run
of `make flow` by hand (commit 33a13d7, 2026-12-22, 4 threads, about 35 minutes), not from CI: the
flow is not yet a bench of the sign-off run. The routed logic holds 17,445 cells in 220,210 um2
and draws 15.5 mW at tt in the locked closed loop, three times the 5.34 mW that the power row
takes from the logic before layout. The block figures behind the rows are in the datasheet.

| row | figure | limit | tt | ss | ff | status |
|---|---|---|---|---|---|---|
| band_low | dco.band_low_ghz | <= 4.78 GHz | 4.485 | 4.239 | 4.756 | met |
| band_high | dco.band_high_ghz | >= 4.99 GHz | 5.275 | 5.013 | 5.555 | met |
| band_overlap | dco.overlap_pct | >= 30 % | 42.8 | 33.43 | 50.4 | met |
| dtc_range | dtc.range_ns | >= 0.88 ns | 1.174 | 1.462 | 0.935 | met |
| iq_error | quad.iq_error_deg, 30 mismatch samples, mean +- 3 sigma | +-3 deg | -1.44 to +1.66 | | | met on the extracted quad, on the DCO's own tank |
| iq_error_corners | quad.iq_error_deg | +-3 deg | 0.156 | 0.171 | 0.141 | met on the extracted quad |
| iq_error_drawn | quad.iq_error_deg (signoff/quad.toml), 30 samples | +-3 deg | -1.44 to +1.66 | | | met, extracted |
| mmd_ratios | mmd.ratio_errors | 0 | 0 | 0 | 0 | met |
| band_count | bandcnt.count_error | <= 1 | 0.85 | 0.84 | 0.47 | met |
| hop_gear | model.hop_gear_us | <= 20 us | 7.76 | 7.93 | 7.34 | met (the hop from a loop with the DTC's gain calibrated at channel 11; clean-clone CI run of 8a5c3e5) |
| hop_fixed | model.hop_fixed_us | <= 100 us | 7.80 | 8.11 | 7.23 | met, on the model's copy of the product's logic at its reset gains, DTC gain calibrated |
| phase_noise | model.pn_3p5m_dbc | <= -110 dBc/Hz | -129.3 | -126.7 | -131.1 | met (stretch -115 met) |
| jitter | model.jitter_ps | <= 3 ps | 0.417 | 0.606 | 0.181 | met |
| spur | model.spur_dbc | <= -40 dBc | -51.3 | -48.3 | -58.3 | met |
| lock_typical, lock | loop.locked (settling run) | 1 | 1 | 1 | 1 | met: windows within 5.84 / 2.18 / 7.26 ppm, every cycle within 12.7 / 7.4 / 10.1 ps, no slip |
| lock_cycles | loop.cycle_errors (ten transistor cycles) | 0 | 0 | 0 | 0 | met |
| model_agreement | loop.step_error_pct (ten transistor cycles) | <= 20 % | 2.86 | 12.34 | 1.83 | met |
| power | loop.power_mw (ten transistor cycles) | <= 22 mW at tt | 18.56 | | | not met with the routed logic: about 28.7 mW (its 15.5 mW by hand, pending logic_power_routed); 18.56 with the logic before layout (clean-clone CI run of 8a5c3e5) |
| logic_bench, logic_reset | logic.failures, logic.unknown_outputs | 0 | 0, 0 | | | met: 64 cases, no listed miss; reset test locked at 15.21 us (CI run of 8a5c3e5) |
| logic_setup | flow.setup_slack_ns | >= 0 ns | -6.66 | | | not met, by hand (`make flow`, 33a13d7): the half-period paths out of early_q (Design failures) |
| logic_hold | flow.hold_slack_ns | >= 0 ns | 0.070 | | | met by hand (`make flow`, 33a13d7); not in the sign-off run yet |
| logic_drc, logic_lvs, logic_electrical | flow.drc_violations, flow.lvs_mismatches, flow.electrical_violations | 0 | 0, 0, 0 | | | met by hand (`make flow`, 33a13d7; DRC: main and extra rules, density left to the chip); not in the sign-off run yet |

Every logic output reaches its block through a kit sg13g2_inv_1, and the reference reaches the DTC
through a sg13g2_buf_2, in every bench and in both loop runs (benches/boundary.py). The settling
run's spread of ckdiv - ref_d outside its step is 8.84 / 4.30 / 9.38 ps (budget 10 ps), and its
85 PSP instances, the kit cells included, took 576,485 / 537,106 / 580,005 Newton iterations
against 624,349. The model now measures and carries the sampler's noise, the mmd's added jitter
(0.27 / 0.50 / 0.17 ps) and pair delays, the quad's floor and the bias block's noise, and runs the
hop on a bit-true copy of belfry_logic. The whole transistor deck with the product's logic
(`make loop-full CORNER=tt`, commit dde9936, the first-cut DTC and mmd) locked at tt: windows
within 10.7 ppm, every cycle within 9.5 ps, no slip, 18.48 mW; it has not been run with the present
blocks. The lock transient at tt is doc/plots/lock_tt.png (from that run); the DCO's tuning curves
doc/plots/dco_tuning_tt.png; the first-cut DTC's delay and INL doc/plots/dtc_tt.png; the model's
phase noise by source at ss doc/plots/model_pn_ss.png and its hop doc/plots/model_hop_tt.png (both
from the CI run of ff2c61f, before the present blocks); the drawn quad doc/plots/quad_layout.png
(from layout/quad.py's GDS).

## Commands

- `make`: the main job, the loop bench at tt (`signoff sim signoff/belfry.toml loop --corner tt`:
  the settling run and the ten transistor cycles, about 25 min; progress lines show the simulated
  time reached) and the table of results from it (`doc/results.py`).
- `make test`: the tests, as CI runs them (`.ci/run` calls it): the unit tests (tests/unit/), the
  quad's layout and extraction (`make quad-layout`), the drawn quad's sign-off run `signoff run
  signoff/quad.toml` (DRC, LVS, extraction, the I/Q row with 30 mismatch samples on the extracted
  quad, the layout's planted fault), the whole sign-off run `signoff run signoff/belfry.toml` (every
  bench the specification's rows use, at tt, ss and ff, with the extracted quad: dco, dtc, quad with
  its 30 mismatch samples at tt, mmd, bandcnt, model and loop; bench logic once, the RTL bench
  tests/rtl/run.sh and the reset test in Icarus; then the planted faults), then the list of what is
  not met or not built yet, signoff/pending.
- `make loop-full CORNER=tt|ss|ff`: the whole transistor deck at one corner, about 2 h on one core,
  outside CI.
- `make crossings`: each block's shortest bench at the crossing corners of
  crossings/belfry_crossings.toml (slow and cold, fast and hot at low supply, passives against
  transistors), outside CI.
- `make plots`: the plots of doc/plots/ from the runs the commands above leave in build/.

The project needs these tools on the machine: `signoff` (the project's sign-off), ngspice 45 with
the IHP SG13G2 models under $PDK_ROOT/ihp-sg13g2, Icarus Verilog 13, Yosys with read_slang, OpenSTA
(`sta`), and Python 3.11 with the packages in requirements.txt. Only the last line of `signoff run`,
`SIGNOFF PASS`, is a sign-off; `SIGNOFF OPEN` means that everything that failed stands in
signoff/pending with its reason, and this release is OPEN.

## Where things are

| folder | what |
|---|---|
| analog/ | one block a file, hand-written SPICE: coil, dco, quad, mmd, mmd_load, bandcnt, dtc, bbpd, bias; analog/behavioural/ holds the settling run's fitted DCO, quad and mmd plant (dco_mmd_b.v) and the behavioural blocks for developing the loop |
| rtl/ | the loop's logic, one module a file: regs, seq, band_search, gear, pi_filter, detector, mash11, phase_align, dtc_code, lms_dtc, lock_det, reset_sync; belfry_logic, the whole logic as one top |
| model/ | the phase-domain model in Python: blocks from the benches' figures, the bit-true logic, the event loop, the noise budget, the hop, the spur sweep, and the ten transistor cycles' comparison (cycles.py) |
| benches/ | run.py runs a bench under signoff; a bench a block (dco, quad, mmd, bandcnt, dtc, bbpd, bias, mmd_bbpd), model and loop (the settling run in loop_settle.py, the ten transistor cycles in loop_cycles.py, the whole deck in loop_full.py); belfry_cosim.sv, the testbench top around belfry_logic with the register values as parameters; boundary.py, the kit standard cells (sg13g2_inv_1 on every logic output, sg13g2_buf_2 on the reference) that every bench and both loop runs put between the logic and the analog blocks; logic_bench.py, bench logic |
| layout/ | quad.py, the quad's layout from the kit's PCells, and quad_netlist.py, which merges Magic's finger-by-finger extraction into the schematic's devices (`make quad-layout` writes build/quad/quad.gds and build/quad/quad_extracted.spice) |
| crossings/ | the crossing corners' configuration and `make crossings`' script |
| tests/ | rtl/ (the RTL bench, the reset test tb_reset.sv and the fault runner), unit/ (Python unit tests), cases/ (the model's shared vectors), faults/ (planted faults), loop_faults.sh (the settling run's recorded fault runs), cycles_standin/ (a handover for running the ten cycles alone, and the model-gain record) |
| signoff/ | belfry.toml (the configuration), quad.toml (the drawn quad's, kind analog), belfry.limits.toml and quad.limits.toml (the locked copies of the specification's rows), pending |
| flow/ | the logic's layout on ihp-sg13g2 (`make flow`, by hand): config.mk, belfry_logic.sdc and post_cts.tcl for ORFS; run.sh runs the stock flow, times the routed logic on its OpenRCX extraction (figures.tcl), runs the kit's KLayout DRC and LVS (cdl.tcl, lvs_count.py) and its power in the locked closed loop (power.sh, power_cosim.sv), in build/flow with 4 threads (FLOW_BUILD, FLOW_CORES); logic_power.sh: the logic's power before layout (Yosys netlist, kit Liberty, OpenSTA with the RTL bench's activity) |
| doc/ | datasheet.md, design_review.rst (the review table), failures.md, plots/ (each PNG with its generator), results.py and figures.py (the tables from a run's build folder) |

## How the loop is measured

The whole transistor loop takes about two hours a corner to settle, so the loop bench
(benches/loop.py; architecture, section 6) judges it by two runs at each corner, and the whole deck
is a make target outside CI.

The settling run (benches/loop_settle.py) first characterises the blocks it replaces at that
corner: the band for channel 18 (4.880 GHz at the DCO) by a binary search in the transistor DCO
with the quad on its tank, that band's frequency at every eighth fine code (interpolated between)
and its neighbours' steps, the transistor mmd's delay from I to ckdiv for each of the 16 pairs of
consecutive ratios, ckdiv's high time and edges with the bbpd as its load, the output resistance of
the mmd's last inverter, and the DTC's LSB and delay at code 0. A Verilog plant inside the one
co-simulated top then integrates the DCO's phase from those frequencies and raises ckdiv after each
division's count of I periods plus the pair's delay, through a fitted bridge and resistor into the
transistor bbpd; the DTC and the bias block are transistors too, and no 4.9 GHz waveform is
simulated. The run starts 10 fine codes off the channel with ref_d on ckdiv's first edge after the
loop's reset is released, runs 6 us with a 10 ps step of the reference's phase at 3 us, and prints
loop.locked (every 1 us window of the last 2 us within 40 ppm and no cycle beyond 100 ps),
loop.spread_ps and its cost, which must stay within 600 s of Newton iterations on one core at the
measured cost of a PSP instance.

The ten transistor cycles (benches/loop_cycles.py) run the whole transistor deck (214 PSP
instances) with the product's logic deposited in the settling run's last state in acquisition
(benches/belfry_cosim.sv forces every register at the rise of rst_n). An edges run and an open-loop
pre-run find ckdiv's edges and the transistor DCO's own frequency, and the integrator is moved by
the residue (loop.residue_codes). The sampler's flip point is measured with the mmd's last inverter
driving data and the DTC driving clock (loop.flip_ps), the reference is placed there, and two runs
side by side step its phase by +50 ps and -50 ps one cycle in. loop.cycle_errors counts divisions
of the wrong length, decisions of the wrong sign against ckdiv - ref_d - flip point, and a
difference between the runs that does not shrink; loop.step_error_pct compares that difference,
cycle by cycle, with the model's (model/cycles.py, a bit-true copy of belfry_logic's ckdiv domain
around the fine table and pair delays). loop.power_mw is the analog supply over the cycles of the
+D run plus the logic's power from flow/logic_power.sh (Yosys maps the logic onto the kit's
standard cells, Icarus runs the RTL bench's closed-loop case on that netlist, and OpenSTA reads its
activity and the typical Liberty).

`make loop-full CORNER=C` runs the whole deck (benches/loop_full.py) from preset codes with a phase
error for 3.2 us and prints the same lock figures.
