# Design failures

Each failure met while building belfry-synth: what was seen, its cause, and the fix, with the run
that showed it. Newest last.

## A second d_cosim instance crashes ngspice (2026-12-20)
Seen: the loop deck with the behavioural divider as its own d_cosim instance (Verilator, through
vlnggen) beside the logic's (Icarus) ended with signal 11 and no message; two instances of the same
Verilator model crashed the same way; each alone ran.
Cause: ngspice 45 here runs one d_cosim instance per process.
Fix: the behavioural divider (analog/behavioural/mmd_b.v) runs inside the logic's co-simulation
through a wrapper top, mmd_b_cosim; the loop deck has exactly one d_cosim instance.

## Register overrides did not reach the wrapped logic (2026-12-20)
Seen: behavioural loop at tt ran at band 32 (the default) instead of the chosen band 22; the DCO sat
1 % low and the fine word railed.
Cause: `iverilog -P` sets parameters of a root module only; mmd_b_cosim's instance of belfry_cosim
kept its defaults.
Fix: mmd_b_cosim takes the same parameters and passes them down.

## The band chosen on a 40 fF stand-in load ran 1 % fast in the loop (2026-12-20)
Seen: behavioural loop at tt, band and fine word chosen for 4.880 GHz, ran at 4.928 GHz.
Cause: the band search deck loaded the tank with 40 fF a side for the quad; the loop's quad loaded
it differently (the behavioural quad not at all), about 2 % of the tank's capacitance.
Fix: the loop bench chooses the band with the loop's own quad on the tank and 180 fF on each quad
output, as in the loop.

## Acquisition from a residual of one period of I rang for microseconds (2026-12-20)
Seen: behavioural loop at tt: after the coarse N steps ckdiv stood 370 ps late; the frequency then
swung +-400 ppm with a period of about 3 us, and no 1 us window was within 40 ppm in 3 us. The RTL
closed-loop case took 26 us from 8 fine codes off.
Cause: a bang-bang PI loop with the acquisition gains slews a phase error at beta (0.41 ps a cycle)
while the integral path winds up (second review, case 1).
Fix: phase_align's phase lock-in: after the coarse steps Kp and Ki start 2^5 higher and halve at each
reversal of s, down to the acquisition gains. Behavioural loop at tt: largest 1 us window error
5.6 ppm over the last 2 us of 3 us; RTL closed loop: lock at 1.70 us from 8 codes off and 370 ps.

## phase_align overshot by one or two steps (2026-12-20)
Cause: one N step is always in flight (early of edge k sets the ratio of cycle k+1 to k+2), so
stopping at the sign change left ckdiv one or two steps past ref_d.
Fix: the step taken on the first changed early is the last one and undoes the step in flight; the
residual is under one period of I (-370 ps and +398 ps in the two directions, RTL closed-loop case).

## tb_slips hung in Icarus (2026-12-20)
Cause: the reference rose at odd multiples of 5 ns, so a negative real delay made Icarus wait for ever.
Fix: the reference rises at k x 10 ns; the forced step is set mid-cycle.

## Gate-level power run would not build (2026-12-20)
Cause: the kit's standard-cell Verilog models need sg13g2_udp.v. Fix: flow/logic_power.sh adds it.

## quad: the divider would not divide with its clock DC-coupled (2026-12-20)
Cause: with the clock pair's gates at the tank's common mode (vdd), load, sense pair, clock pair and
tail left the tail at 0.2 V and the clock pair in triode; steering was poor and the latch's loop gain
fell below 1. Fix: the clock is coupled through 0.22 pF cap_cmim onto gates biased at 0.75 vdd; it
divides from 3.5 to 6.4 GHz at tt, ss and ff (bench quad).

## quad: no division from a balanced start (2026-12-20)
Cause: the symmetric operating point of the master-slave pair is metastable. Fix: an initial
condition on one latch node in every deck that holds the quad (its bench and the loop deck).

## quad: I/Q spread of 2.7 degrees at first (2026-12-20)
Cause: rppd mismatch on 1 um wide loads, and a measure on rising crossings alone that counted
duty-cycle offsets as phase. Fix: both crossing directions averaged (the phase of the fundamental);
loads widened to 3 um (latch) and 4 um (buffer); clock pairs 16 um. Sigma 0.84 degrees over 30
samples at tt (bench quad, `signoff sim signoff/belfry.toml quad --corner tt`).

## quad: swing short at ss (0.63 to 0.77 V pp) (2026-12-20)
Cause: the buffer tails were starved of headroom by the latch's common mode; longer clock pairs and
wider latch pairs slowed the latch. Fix: latch 0.6 mA into 1.2 kOhm with 8 um pairs, clock pairs 16 um
at 0.13 um, buffers 2.0 mA into 330 Ohm with 16 um pairs: 0.879 V pp at ss.

## dtc: the delay remembered earlier codes by up to 9 ps (2026-12-20)
Cause: an NMOS switch in series with a MOS capacitor left the node between them floating when off;
the switch's turn-off charge drove it to about -0.25 V and the off switch leaked ramp current for
several cycles. Fix: gate-switched MOS capacitors with no floating node; the check of the 1024-code
reconstruction fell from 8.8 ps to 0.02 ps (bench dtc at tt).

## dtc: the ramp current sagged 15 % in its first 0.4 ns (2026-12-20)
Cause: the source's drain step kicked the long-channel PMOS mirror's gate down 60 mV.
Fix: a short-channel mirror (l = 0.13 um) whose gate charge settles in about 0.2 ns, before any trip.

## dtc: a 1024-period sweep stopped with "Timestep too small" (2026-12-20)
Cause: the code came from ten periodic PULSE sources whose edges coincide within rounding.
Fix: PWL sources written by the driver, with shared time points.

## bias: the bandgap's operating point locked into a high-current state (2026-12-20)
Cause: the amplifier's load PMOS (2u/1u) were too weak for a tail that copies I0; in the
high-current state the amplifier saturated and the outputs gave 190 to 620 uA. Fix: loads of half a
core unit (4u/1u) and tail 4u/1u, so the amplifier scales with I0; the operating point now lands on
the working state at tt, ss and ff (bench bias, op_ok = 1).

## bbpd: sampler offset of -85 ps (2026-12-20)
Cause: the clock path (two stages into a heavy load) and the sampler's 45 ps integration window ran
well after the data path. Fix: two more stages on data, one of them 0.165 um long to trim tt to
-0.07 ps. At ss the trim drifts to -4 ps (still open: resolution 5 ps there).

## bbpd: the sampler hung half-way for over 1 ns near its flip point (2026-12-20)
Cause: when data flipped during evaluation one side's path to the tail was cut and regeneration
stopped. Fix: a cross-coupled NMOS pair (0.3 um) from the outputs straight to the tail; decisions
0.25 ps from the flip resolve in under 0.5 ns.

## bbpd: 2 ps of memory of the last decision (2026-12-20)
Cause: the NAND latch loaded the two outputs differently by its state. Fix: inverter buffers into a
NOR latch; hysteresis 0 at tt.

## bbpd bench: "Timestep too small" at vdd's branch (2026-12-20)
Cause: between decisions the sampler draws only nA from its own supply source, and the convergence
check on that current failed at the next edge. Fix: the bench puts 100 kOhm across its supply and
subtracts it from the power.

## dco: the first cut would not oscillate (2026-12-20)
Cause: the fixed MOS capacitor was one wide rfmode=1 device (280u/0.5u, 28 fingers); the model adds
its 40 Ohm gate resistance per instance, not per finger, so its Q was 0.45 at 4.9 GHz.
Fix: 340 units of 1u/0.13u (Q about 70).

## dco: band_low at ff was 4.815 GHz, above 4.78 (2026-12-20)
Cause: too much MIM in the fixed capacitance (MIM +-10 %, coil +-2 %). Fix: 280 fF of MIM and more
MOS capacitance, whose oxide corner runs against the MIM's; the shift at ff fell from +3.6 % to +2.3 %.

## dco: the coarse bank was not binary (2026-12-20)
Cause: the switch nodes' bias resistors (108 um long for the smallest bit) added about 8 fF to that
bit; the 31 to 32 step was 2.2 small steps. Fix: one 50 kOhm resistor to vss for every bit and the
lower bits' MIMs 16/8/4/2/1 % longer.

## dco: rfmode=1 fine units stopped the transient at ss (2026-12-20)
Cause: minimum-width rfmode=1 devices under trap gave "timestep too small" at their source/drain
node, depending only on the print step. Fix: rfmode=0 for the fine units (also a smaller unit, as the
300 kHz step needs); this departs from the tooling note, which names rfmode=1 for the MOS capacitor.

## dco: slow simulation, 3 ms a step (2026-12-20)
Cause: 50 devices, among them inverters for the coarse bank and the enable. Fix: 37 devices, about
1.6 ms a step.

## dco: fine step 250 kHz at mid band, below 280 (2026-12-20)
Fix: the fine unit from 0.33 um to 0.39 um wide (296.5 kHz at c = 32, tt).

## dco: band_low at tt 4.604 GHz, above the 4.60 budget (2026-12-20)
Fix: 6 fF more fixed MIM; the range at tt became 4.585 to 5.189 GHz (bench dco at tt).

## dco: the quasi-static model for the fixed MOS capacitors moved every band up 7.5 % (2026-12-20)
Tried for the loop deck's speed (the two rfmode=1 instances cost about 10 % of a loop step). With
rfmode=0 and the RF model's gate resistance written out, band_low at tt rose from 4.585 to 4.929 GHz
(bench dco at tt): the RF model's capacitance is not the quasi-static one. Reverted to rfmode=1.

## mmd, first version: about 300 transistors, wrong at ss, and one division late (2026-12-20)
Seen (bench mmd): at ss only N = 24 came out right (N = 23 gave 19.97, 25 and 26 gave 24.0): the
modulus hand-offs into the CML cells 1 and 2 had too little margin. A p register loaded just before
ckdiv rose made p set the division after the one the logic meant (the logic sets p for the division
that starts at the edge), and ckdiv's edge moved 10 to 90 ps after a p change. Its 300 transistors
cost 12 ms a 4 ps step alone, hours in the loop deck.
Fix: a lean redesign: one CML-to-CMOS input pair, four dynamic CMOS 2/3 cells that read p late in
the division (no p register), one retiming flop, an 8-bit ripple counter; 151 devices. Bench mmd at
tt: every ratio 22 to 27 right, p set 2 ns after ckdiv's edge sets that division, edge shift 2.2 ps
(N and cnt_en), 1.31 mW. Cells 1 and 2 are no longer CML as the architecture plans (listed in
signoff/pending); ss and ff not run yet.

## mmd: the operating point did not converge (2026-12-20)
Cause: bistable latches and floating dynamic nodes. Fix: the initial conditions the block needs,
on its `* .ic:` line, which every deck reads (benches/run.py block_ics).

## mmd: N = 22 divided by 36 (2026-12-20)
Cause: Fo3 fell slowly through a weak pull-down and cell 4 needs sharp clock edges; M4 rising also
coupled a floating first-stage node upward, so Q4 rose mid-cycle. Fix: full pull-downs on flops
that drive a clock; in each stack the p device on top and M at the bottom.

## mmd: same-edge race in the Mb flop, and a counter that stuck (2026-12-20)
Cause: the cell's own Q changed right after the edge and cut short a weak evaluate device; the
counter's stages were clocked from the previous stage's first node, so carries stuck once the clock
stopped. Fix: full-strength evaluate devices; falling-edge toggles clocked by the bit below.

## Swapping blocks into the loop: dco, quad, dtc, bbpd and bias as transistors lock (2026-12-20)
Run: loop bench at tt, 2.1 us, all blocks transistors but the mmd (behavioural), run by hand
outside signoff (benches/run.py loop with BELFRY_BEHAVIOURAL=mmd) on the block files as they stood
at 15:28 that day, the first cuts of dco, quad, dtc, bbpd and bias just before their commits. The band search chose c = 29, f = 37 (kdco 335.7 kHz a fine step, DTC LSB
1.189 ps); phase_align and the lock-in locked the loop by about 0.6 us, and every 1 us window
starting from 0.3 us was within 14 ppm (from 0.6 us within 1.2 ppm); ckdiv stood 12.7 ps after
ref_d (the sampler's offset in the loop). The run was too short for its own figure: its last 2 us
began at 0.1 us, inside the acquisition, so loop.locked read 0 (61 ppm). Nothing broke in these
swaps.

## The whole transistor loop is too slow for CI (2026-12-20)
Seen: a 10 ns slice of the loop deck at tt with every block as transistors took 34 s of transient
(2637 steps, 8172 Newton iterations, 3.7 ms each; 87 % of it device evaluation): about 2.8 h for
the 3 us the lock figure needs, against the architecture's 40 min a corner and CI's 120 min in all.
The mmd's 158 devices (with mmd_load) cost as much as the other blocks' 170 together.
Fix so far: none that meets the budget. The loop bench times a 20 ns slice first and stops with the
projection when it is over 60 min (DR-12), so CI stays within its time; the rows lock, lock_typical
and power stay in signoff/pending. Next: fewer and cheaper devices in the mmd, bbpd and bias.

## bias: 27 devices where 18 do (2026-12-20)
Cause: the first cut carried a vbg branch that only its bench read, a copied-I0 tail for the
amplifier, and a four-device start-up. Fix (for the loop deck's speed): no vbg branch; one rppd
resistor as the amplifier's tail; one NMOS from en into va as the start-up, off in operation.
The operating point lands on the working state from either rail at tt, ss and ff; the worst current
error grows from -4.4 % to -5.5 % (ss) and +6.2 % (dtc at ff), inside +-10 % (bench bias).

## bias: a resistor tail too short (2026-12-20)
Cause: a 57 um tail (14.7 uA) left va - vb at -2.5 mV at ff and the currents 7.3 % high.
Fix: 84 um and an 8u/2u amplifier.

## bbpd: a 25-device sampler lost resolution at ss (2026-12-20)
Tried for the loop deck's speed: a PMOS StrongARM whose outputs set and reset the latch directly.
At ss both outputs rose together to about 0.5 V for 100 to 300 ps, half-opening both latch inputs:
resolution 99 ps and 8.5 ps of hysteresis at ss, 2 ps at ff. Not adopted; the 41-device first cut
stays. Along the way: without the cross-coupled assist the winner hung at 0.7 V; 0.5 um set/reset
devices gave 0.55 ps of memory; a two-inverter data path read a tie at data's falling edge as 0.

## mmd (lean): wrong at ss, counter wrong at ss and ff (2026-12-20, open)
Seen (`signoff sim signoff/belfry.toml mmd --corner ss` and `--corner ff`): at ss every odd N comes
out one high (23 gives 24.02, 25 gives 26.00, 27 gives 28.02: cell 1's swallow, set by p0, misfires)
and p_change_ok is 0; the counter counts 34 (ss) and 42 (ff) where 12 are right. At tt and ff
every ratio from 22 to 27 is right. Cause not found yet; listed in signoff/pending (mmd_cml).

## detector: the slip count wrapped (RV-06, 2026-12-20)
Cause: the 8-bit difference n_div - n_ref was taken modulo 256, so after about 42,500 cycles of a
run-away (locked, then the DCO stepped +25 MHz) s turned negative and the loop ran further away.
Fix: each cycle's signed change of the count summed into a register that saturates at +-127. RTL
case step_25mhz (s = +1 on all 49,897 counted cycles); planted fault slip_count_wraps.

## phase_align: alignment steps asked for ratios 22 and 27 (RV-05, 2026-12-20)
Cause: the alignment step was added to the MASH's y without a check. Fix: a step waits while
y + step would leave -1..2, from the MASH one division ahead. RTL cases closed_loop and start_phase
at channels 11, 18 and 26 check p in 7..10 on every cycle; planted fault align_step_no_wait.

## RTL cases that could not fail on their faults (RV-07, 2026-12-20)
Cause: zero-delay simulation: ckdiv never sampled the reference count while it settled, so the
count on ckref's rising edge (the DR-07 fault) and the reversed slip sign (DR-02) passed. Fix: a
0.5 ns clock-to-q model on the reference count (simulation only), ckdiv placed at ref_d in the slips
case, a closed-loop case with a 10 MHz step after lock. Each fault now fails its case
(tests/rtl/faults.sh, run once: 6 passed, 0 failed).

## dtc_code: a multiply inside the half cycle (RV-15, 2026-12-20)
Cause: d = g (e + offset) was computed between ckdiv's rise and its fall. Fix: the MASH one
division ahead; the code is computed over a whole cycle, registered on the rising edge and copied
into d on the falling edge. RTL case dtc_timing; planted fault dtc_code_one_edge_late.

## A 10 MHz step at the acquisition gains rails the fine word (2026-12-20, open)
Seen (RTL case step_10mhz): from lock at fine word 32 the word reaches 63 and the loop does not
relock within 40 us (111 ppm in the last windows); from word 20 it relocks in 67.4 us with 48 slips.
Cause: the bang-bang slew overshoots by about its own size at the acquisition gains. Fix pending:
the gear and lock detection (the case starts at word 20 meanwhile).

## The loop deck's start: no pull-in within 0.2 us (RV-12, 2026-12-20, open)
Seen (RTL cases pullin_280, pullin_400: the deck's start on the ideal plant, 10 codes off, ten
starts within 0.2 ns): 8 and 9 of 10 starts still out of the lock test from 0.2 us (worst 292 and
330 ppm). Cause: reset, the wait for early and the coarse steps take about 11 of the 20 cycles and
leave up to a period of I; the fine word moves ckdiv at most 18-26 ps a cycle, and the integral
path at the acquisition gain moves 0.036 codes a cycle. Tried: the lock-in's Ki 1 to 3 octaves
below Kp; d held at g offset during reset; neither helped.

## bbpd: the first 25-device cut had no inner precharge and a latch too weak to set (2026-12-20)
Seen (the sampler's deck at tt, by hand): data 100 ps early gave early = 0; the outputs hung near
0.6 V for 200 ps and the wrong side won. Cause: without the x1/x2 precharge the inner nodes kept
data's last level; the 0.5u set PMOS could not beat a 0.3u/0.13u keeper. Fix: the inner precharge
kept; the NOR latch and output stage replaced by a four-device latch (set PMOS 0.5u against NMOS
0.15u/0.3u): resolution 0.2 ps about the flip point at tt, ss and ff (bench bbpd).

## bbpd: resolution judged about lead 0, not about the flip point (2026-12-20)
Cause: the bench bisected the offset inside +-5 ps and tested leads about 0, so an offset drift
(-4 ps at ss) read as lost resolution. Fix: a coarse scan brackets the flip, resolution is judged at
offset +- m after either decision, and the offset is printed at each corner.

## bbpd: without its data delay the flip point sat at -66 ps (2026-12-20)
Seen (bench bbpd, the 25-device sampler): offset -66 ps (tt), -92 ps (ss), -49 ps (ff): ckdiv would
lock that far behind ref_d, most of the lock row's 100 ps. A MIM load on the data path (13.5 fF on
each of datab and datat) moved it only to -53 ps and halved the pair's slope. Fix: two inverters of
data delay back in (0.165u long on the first, as in the first cut): -0.4 ps at tt (`signoff sim
signoff/belfry.toml bbpd --corner tt`, 2026-12-20); 29 devices, four over the block's 25, traded
against the mmd's spare (73 of 110).

## Runner: a note on stderr cut an echoed figure (2026-12-20)
Seen (bench bbpd at ss): "id1n100 = 9.84754ENote: Starting dynamic gmin stepping": ngspice's note
on stderr landed inside an echoed number when stdout and stderr shared one pipe, and the figure
was lost. Fix: benches/run.py reads stdout and stderr apart.

## dco: an all-MIM tank could not hold the band rows at ss and ff with S of 10-11.5 MHz (2026-12-20)
Cause: with the fixed capacitance all on cap_cmim (RV-08) nothing offsets the MIM's +-10 %: the band
edges move by about -5 % at ss and +6 % at ff, and band_high at ss (4.945-4.979 GHz) and band_low at
ff could not both hold. Fix: a wider coarse range, top step S 15.5 MHz (the budget's 10-11.5 MHz
traded for the band rows at every corner, Design review, RV-08), the fixed MIM re-centred.

## dco: coarse and fine nodes settled slowly, skewing the overlap figure (2026-12-20)
Cause: a switch leaves its channel charge on its resistor-biased nodes: after a 31 -> 32 change the
frequency read 1-2 MHz off for 3 ns or more (about 10 % of S); the fine units' series nodes were
kicked by the other bits' gate edges (1.5 MHz off after 3 ns at ss). Fix: 12 kOhm bias for coarse
bits 3-5 and 23 kOhm for bit 2, 12 kOhm at 0.14 vdd on the fine nodes; the bench sweeps in two
passes and settles by the highest bit changed.

## dco: swing at ss with the capacitively coupled pair (2026-12-20)
Cause: the pair's gates fed through MIM and biased below the tank (so that no oxide sees more than
its rating) gave 0.58 V pp at ss from a 48u pair at 3.0 mA, the tail at 0.22 V. Fix: gate bias
0.86 vdd, a 64u pair, a 3.4 mA tail: 0.97 V pp at ss (bench dco).

## dco: binary weights and a measure window (2026-12-20)
Bits 0 and 1 came 6 % and 4 % low on the settled curve: MIM length trims of +14.4/7.6/3.1/1.7/0.8 %.
17 periods at 4.25 GHz did not fit the bench's 4 ns window (a failed measure at the end): 4.5 ns.

## bandcnt: bit 0 lost counts at ss (2026-12-20)
Seen: the first cut (keepers 0.15u/0.5u, gates 0.3u/0.3u, inverters 0.3u/0.6u in every bit) counted
86 of 129 pulses at ss at the highest band (5.12 GHz / 4) in a 0.1 us window; tt and ff were right.
Cause: the slave's NMOS keeper held its node against the gate's 0.3u PMOS, so it crawled through
mid-rail for about 300 ps and bit 0's complement settled after ckc's next edge. Fix: NMOS keepers
1u long, the gates' PMOS 0.6u, bit 0's inverters twice as wide: counts exact at tt, ss and ff over
1.6 us (bench bandcnt).

## phase_align: the deck's start pulled in within 0.2 us once the DTC took the leftover phase (2026-12-20)
Cause of the RV-12 miss above, in steps found on the way: the fine word alone slews 18-26 ps a cycle;
the reset moves ckdiv against ref_d (three N = 24 cycles and the DTC offset); a search whose step
halves below the drift never reverses; Ki brought down while a trim acts as a strong proportional
path stretches its time constant to about 270 cycles. Fix: the alignment searches ref_d's phase as
whole divider steps plus a DTC trim added after the multiply (one decision a cycle: two codes
registered on the rise, early picks one on the fall); the reset's known shift undone first; the
trim's step and Ki come down in pairs. RTL cases pullin_280 and pullin_400 pass (worst 12.4 ppm,
27.7 ps from 176 ns). Open: ff's shorter DTC range leaves a gap of up to 150 ps that the trim
cannot reach (pullin_280_ff, pullin_400_ff, listed misses).

## mmd: CML latches would not regenerate (2026-12-20)
Cause: 1.5u/0.13u pairs gave gm R of 0.8, and at the diode's 0.56 V the clock pairs left the tails in
triode. Fix: 4u pairs and 0.3 mA tails; the clock pairs biased at 0.75 vdd.

## mmd: divided by 17 instead of 25 at tt (2026-12-20)
Cause: the TSPC first stage's clocked PMOS sat at the top of the stack, so M falling while the clock
was high shared charge onto x and Q4 rose mid-cycle. Fix: the clocked PMOS next to x.

## mmd: cell 1 missed its swallow, 23 gave 22 (2026-12-20)
Cause: M2 arrives through the converter and cell 2 about 200 ps after Q1 rises, after S had sampled
it. Fix: S sampled on I's falling edge, 1.5 periods later, with NOT S in the NOR so that it lasts one
period.

## mmd: wrong ratios at ss with p3 = 1 (2026-12-20)
Cause: the retiming flop read a glitch of Q3 & M4 at cell 4's swallow edge. Fix: a stronger TSPC
third stage, a 2.5u first-stage PMOS in the retiming flop, a stronger M4 inverter.

## mmd: the converter's output stayed at 0.6 V, then remembered the last cycle (2026-12-20)
Cause: a DC-coupled NMOS pair on Q1's levels cannot pull its output low; with AC coupling, the PMOS
mirror's diode node recovered slowly, so the output fell 31 ps late at ss after a swallow. Fix: AC
coupling onto a pair biased near 0.6 vdd, a 3 kOhm resistor load; about 10 ps of memory remains with
cell 1's own share (pending mmd_spread).

## mmd: 135 devices, over its 110 (2026-12-20, open)
Fully complementary static TSPC Vaucher cells cost about 25 devices each. Cut to 127: the retiming
flop clocked from fo1 sharing cell 2's foot, rppd resistor tails in cell 1 and the converter (bench
mmd: 0 of 72 divisions wrong at tt, ss, ff). A 3-device ckc gate was rejected: with cnt_en falling
while fo1 is high, ckc would rise 200-330 ps late, an idle edge. No version under 127 was simulated
(pending loop_cost).

## dtc: INL 4.3 ps from the threshold stage's lag (2026-12-20)
Cause: thin-oxide bank units stayed inverted up to 0.7-0.8 V, past the trip point, so the ramp's
slope at the trip changed with code. Fix: thick-oxide units (sg13_hv_nmos 0.3u/0.9u) that turn off
below 0.5 V: one slope at the trip at every code; INL over the loop's codes 0.46 / 0.59 / 0.11 ps at
tt / ss / ff (bench dtc, commit 78707d5).

## dtc: the bench's own timing error, and timestep too small at 1 ps (2026-12-20)
Cause: the shared 4 ps step moved single delays by up to 0.3 ps with the phase of the time grid, and
measures stored with 7 digits were 0.1 ps late in the run; a 1 ps step stopped with "timestep too
small" at the 736 -> 768 code load. Fix: a 2 ps step in the DTC bench, trig/targ measures and
10-digit printing.

## dtc: reset too weak for a code change 2 ns before the edge (2026-12-20)
Cause: the units' channel charge kicks the ramp by about +0.3 V on 1.7 pF; with a 4u reset the next
delay was 2.3 ps short at tt and 11.3 ps at ss. Fix: a 16u reset: 0 ps at every corner.

## dtc: a long-channel mirror traded jitter for a code memory (2026-12-20, open)
Tried: a 4u/2u NMOS, 8u/1u PMOS mirror with a 100 uA diode cut the ramp current's jitter from 2.3 to
0.9 ps at tt, but left DR-04 errors of -1.6 and -3.5 ps and INL 2.5 ps; a 200 uA variant lost its
bias at ss. Not adopted: jitter stays 2.3-2.7 ps against 0.7 (pending dtc_jitter).

## model: a plain binary band search ended up to 5 bands off (2026-12-20)
Fix: the logic's rule, a binary search and then a 160-cycle count that steps to the nearest band.

## model: the hop rang with the PI zero at a quarter of the bandwidth (2026-12-20)
Seen: after a start with the DCO fast the worst hop took 18.0 us (gear) and 32.5 us (fixed) at tt.
Fix (in the model's gains): the zero at an eighth.

## model: the DR-10 step read biased by the DTC's residue pattern (2026-12-20)
Cause: the residue pattern is the same in every seed, and the first crossing of the mean response
read it. Fix: each run paired with a twin without the step, and a fit of the linearised response.

## model: band table, sampler sweep and operating points at ss and ff (2026-12-20)
The ss band table's last 18th rising edge fell after the run ended (fix: a 1 ns tail); the ss
sampler's decision depended on the previous one between -6 and -4 ps (fix: a sweep over +-10 ps,
the middle taken, the memory printed, over 5 ps fails); the ff operating points met singular
matrices at a quad rhigh node and the dco's ngt (fix: rshunt 1e12 in the model's decks).

## model: the trim applied one reference edge late in the bit-true stimulus (2026-12-20)
Cause: the first phase_align vector writer used the trim picked on the fall for the reference edge
already judged. Fix: at rising edge k early of edge k-1; the fall after k picks the trim for k+1.

## logic: fixed mode did not lock, a hop took 118 us (2026-12-20)
Cause: phase_align froze the trim after two balanced groups of four decisions while it still
followed about 1.2 codes a decision of drift, which the fixed set's Kp could not hold. Fix: freeze
only after eight decisions at one code with 3 to 5 of them early: the hop 55.9 us (RTL case
logic_fixed_mode).

## logic: a band too far for the fine word missed during the lock-in (2026-12-20)
Cause: lock_det counted saturation only from settled. Fix: its input sat_run counts saturated
cycles from integrate (RTL case logic_sat_search).

## logic: the fine word's preset needed flops with an asynchronous load (2026-12-20)
Cause: pi_filter's preset came in through the asynchronous reset; the kit's cells have no
asynchronous load. Fix: registers reset to constants; a live flag selects the preset until the
first edge.

## The whole transistor loop at tt pulled in in 0.3 us, not 0.2 us (2026-12-20)
Seen (the whole deck of 5452de8 at tt, Design review, "Whole transistor deck"): after reset the
phase error held near +78 ps from 0.12 to 0.2 us and came within +-20 ps at 0.3 us, so the first
judged window read 117.5 ppm: locked 0, with no slip and later windows within 17 ppm. The RTL's
ideal plant pulls in by 0.13 us.
Cause (found 2026-12-21): the transistor DTC's range at tt, 1.17 ns (1.143 ps a code in the loop
bench), is short of three periods of I, so phase_align's trim window (what the 1023 codes leave
above the MASH's two periods, 305 codes) falls 53 codes (60 ps) short of a period; the search
carried the target into that gap and the loop filter pulled the rest with Ki x 64 winding up. The
RTL's pull-in cases ran at 1.2 ps a code (a whole window): at 1.17 and 1.143 ps they failed 1 to 3
of 10 starts (up to 166 ppm). Fix (commit edc9467): with a short window the search stops carrying
once narrowed (tau < g/8) and tracking takes no carry; the trim is held at the end and, while the
target is past it, the filter's Kp is raised 2^6 (12.8 MHz at the DCO, about 26 ps a cycle less the
drift) to slew the DCO's phase there (phase_align's slew). RTL cases at the loop bench's DTC gains:
tt (1.143 ps) and ss (1.2586) pass at 280 and 400 kHz; ff (1.101) passes at 280 and misses 1 of 10
starts at 400 (46 ppm, pullin_400_ffl). The whole transistor loop with the fix, run by hand to its
end at tt: locked 1, windows within 19.6 ppm, every cycle within 30.6 ps (the whole deck of edc9467
at tt).

## phase_align's slew: a limit cycle with the integral path held, and a walk cut short (2026-12-21)
Seen (RTL pull-in cases at 1.143 and 1.0704 ps a code, while building the slew of commit edc9467):
with the integral path held while the DCO's phase slewed to the trim's end, the loop at 10 codes off
settled into a cycle at the window's end (pinned, released, pinned again: 1 to 4 of 10 starts
never within bounds, up to 2.1 us); Kp x 32 slewed only 5 ps a cycle against the drift. Cause: the
frequency error was learnt only in the few cycles off the end. Fix: the integral path runs during
the slew and Kp x 64. Then, with the search's carries stopped once tau < g/4, case dtc_timing
failed (16 code loads inside the DTC's quiet window): the first carry already sets tau to g/8, so
the walk toward a ref_d 3 ns away stopped and tracking began far off. Fix: stop carrying only once
tau < g/8 (after a halving).

## The whole transistor loop at ff slipped (2026-12-20)
Seen (run by hand to its end, `signoff sim ... loop --corner ff` with the minutes raised): 3 slips,
ckdiv up to 126.7 ps off, windows up to 176.8 ppm. The RTL's pull-in cases at ff's shorter DTC
range miss too (pullin_280_ff, pullin_400_ff). Cause as at tt above, with a wider gap (126 codes,
135 ps at the DTC bench's 1.095 ns range). Fix so far: the slew above (commit edc9467): the RTL's
starts out of the lock test at ff's range went from 3 and 5 of 10 to 1 and 3 of 10 (listed misses);
where the target lies deep in the gap the word's range (0..63) limits the slew. The whole
transistor loop at ff with it, run by hand to its end: locked 1, no slip, windows within 17.8 ppm,
every cycle within 32.3 ps (the whole deck of edc9467 at ff).

## The transistor loop at ff: a pattern of the channel's fraction in ckdiv - ref_d (2026-12-21)
Seen (the whole deck of edc9467 at ff): ckdiv - ref_d repeats every five reference cycles (channel
18's fraction 0.4) with +-9 ps, against +-2 at tt and +-3 at ss; spread 43.5 ps (budget 10), and the
step comparison with the model 98.6 % (limit 20), the model having no such pattern. Cause not found:
the DTC's cancellation (its gain measured at codes 256 and 768, while the trim takes the loop's
codes up to 1023, past the range the DTC bench's INL covers) or the mmd's ratio-dependent delay (3.6
ps at ff in that run's mmd). Ruled out since: the DTC's static curve (the DTC bench's 1024 codes at
ff lie within -0.26 to +0.10 ps of the line through codes 256 and 768, over every code to 1023), and
the mmd (the whole deck of e16eee3 with the 122-device mmd, 1.3 ps at ff, shows the same pattern,
spread 65.1 ps). Left: the DTC's behaviour in the loop (its code loaded while the mmd and the DCO
switch, the bias it shares with them) and the sampler.
Cause: the DTC's gain in the loop was not the gain the logic was given. The loop bench measured the
DTC (and the DCO) from ideal currents, 20 uA into the DTC; in the loop the bias block feeds it,
about 6 % high at ff. DTC decks run by hand at ff (codes 0, 512 and 1000 in a sequence of 20
reference cycles, code changes 5 ns before the edge): 1.1013 ps a code from 20 uA, 1.0610 from the
bias block (-3.7 %); tt -0.8 %, ss +1.2 %. The residue g_err x e of the MASH's error e, about a
period of I, is a pattern of the fraction's period of about +-8 ps at ff. The same decks showed no
code memory: every code's delay within 0.1 ps whatever came before. Fix: the loop bench (commit
90a673e) and the model bench measure the DTC and the DCO with the bias block's currents, as in the
loop. The model bench then printed, at tt / ss / ff (runs by hand, `signoff sim signoff/belfry.toml
model --corner C`, 2026-12-21): hop_gear 7.33 / 7.62 / 7.19 us, hop_fixed 29.3 / 9.43 / 23.3 us,
phase noise -131.1 / -129.0 / -132.9 dBc/Hz, jitter 0.194 / 0.276 / 0.152 ps, spur -51.4 / -59.9 /
-50.9 dBc: every row met, as before.

## The loop deck over CI's time (2026-12-20, open)
Seen (clean-clone CI run of 78f54ae): the sign-off started the loop decks 13 to 23 min into the run
and the tt deck reached 1.98 of 2.2 us in 90 min; CI took 114 min. Cause: 237 PSP instances against
220 (the mmd's 127) and the benches before the loop in the rows' order. Fix so far: the bench's
minutes 75, so CI ends in time; the loop's rows pending until the deck is within its budget.
Since (2026-12-21): the mmd at 122 devices and a cheaper bandcnt bench brought the decks' start to
11 to 13 min, but each deck with its prelude took 104 to 109 min in the CI run of e16eee3 (its loop
stop raised to 200 min): CI about 123 min. The stop is 60 min (the decks need at least about 78 even
on an idle machine, so CI's outcome does not depend on the machine's speed); the loop's rows are
judged on runs to their end.
Since (2026-12-21, later): that run's pace, 3.47 to 3.49 ms an iteration, came from other
simulations beside it; 100 ns slices alone and three side by side took 2.9 to 3.0 ms. With the stop
at 106 min, the pre-run cut to 28 ns and the 109-device mmd (218 PSP instances, its bench 5 min
where it was 8), the CI run of 7ad9c89 started the decks 8 to 10 min in, each bench took 93 to 95
min and CI 105 min: the loop's rows are judged in CI. Still open: 105 min is over the architecture's
100, and a machine 12 % slower an iteration would meet the stop (pending loop_cost).

Since (2026-12-21, afternoon): the next CI run (commit 2a412a6, the decks of
7ad9c89) ended after 7129 s, exit 2, with one of its three parts failed; the part of its output on
record shows only the pending list and "2 passed, 1 failed", so which part failed was not seen.
Measured after it: the tt deck's first 40 ns (31,400 Newton iterations) took 106 s alone (99 s of
user time) and 155 s each with three side by side (105 s of user time); in a like run of three 24 ns
slices the kernel counted 103 s of the three's 290 s as stolen. Two side by side lost 12 %. Three
decks side by side would need about 130 min on such a machine. Fix for CI's verdict: the stop is 15
min, in which no deck has run on any machine tried, and the loop's rows stand pending with the runs
to their end; 15 and not more, since on a machine of two cores the benches of every other row (about
120 core-minutes in the CI run of 7ad9c89) take about an hour. Still open: to run in CI the three
decks must cost about two thirds of today's on such a machine and a fifth on two cores (pending
loop_cost).
Tried (100 ns slices of the tt deck, four side by side): reltol 2e-3, vntol 1e-5 with abstol 1e-10,
and all three with reltol 3e-3 saved at most 3 % of the Newton iterations, so the default tolerances
stay. The iterations are the circuit's: with any one block swapped for its behavioural model a 60 ns
slice still took 3.08 to 3.14 a point. The time is the PSP instances' evaluation (psp103.osdi 54 %,
libm 17 %, ngspice 20 % in `perf record` of a 12 ns slice), so a deck's time follows their count.
Next: in CI the settling run and ten transistor cycles from lock, the whole deck outside it (Design
review, RV-17).

## model_agreement at tt: 20.85 % with the 109-device mmd (2026-12-21)
Seen (the CI run of 7ad9c89): step_error_pct 20.85 / 11.07 / 17.51 at tt / ss / ff, where the same
loop with the 122-device mmd gave 15.96 / 16.86 / 15.27 (the whole decks of 90a673e). The
comparison takes the largest difference of two 4-cycle averages of bang-bang loops whose dither
differs; at tt that is 2.1 ps of the 10 ps step.
Cause (the model's side re-run by a script from that run's folders, its inputs rebuilt from the
logs; it gives back 20.85 / 11.07 / 17.51 exactly): the two responses agree within about 1 ps over
the step's first 20 cycles at every corner; the largest differences come later, in the settled
dither. Without noise the model is still a bang-bang loop, and where its dither stands at the step
moves with sub-ps changes: 0.1 ps on the sampler's offset, 1 ps on the reference's start or 1 kHz on
kdco moved the figure over 12.8 to 24.2 % at tt, 10.8 to 24.0 at ss, 9.2 to 23.0 at ff. The model
against itself, 12 runs with the reference's start 0.5 ps apart, pair by pair: 8.1 to 30.1 %, mean
14 to 15 at each corner. A perfect model would fail the figure about one time in four. The DTC
bench's INL (0.36 to 0.97 ps peak to peak), added to the model's DTC, left the mean over those
starts where it was (18.3 to 18.2 at tt).
Fix: the model's response is the mean of 16 runs whose reference starts 0.5 ps apart, -4 to +3.5 ps
about the deck's own placement (the deck places ref_d on ckdiv's first edge within a few ps, RV-12;
model/deck.py mean_step_response); the loop's one run and the 4-cycle average stay. The spread of
starts is the placement's few ps; the number and the spacing matter little (chosen after these runs
were seen): 8 to 32 runs at 0.25 to 2 ps gave 13.4 to 17.7 at tt, 8.7 to 10.8 at ss and 9.2 to 11.1
at ff on the same run. The same script on the saved runs: CI run of 7ad9c89 17.68 / 10.84 / 10.22;
bias runs of 90a673e 12.86 / 13.36 at tt / ss (ff's folder not kept); fix runs of edc9467, whose ff
deck carried the fraction's pattern, 20.10 / 27.33 / 97.59: a real difference still fails. A model
with 1.5 times or two thirds of the loop's KP read 18.4 to 30.4 (at ss 1.5 times read 18.4, under
the limit: the figure is weak on the gain). The bench prints the earlier figure beside it
(step_error_single_pct) and the largest of the model's own runs against their mean
(step_model_spread_pct: 12.2 / 13.8 / 16.5 on the CI run). Not yet printed by the loop bench itself
in a run to the deck's end (pending model_agreement).

## bandcnt bench: a larger maximum step cut its cost by a third, not a half (2026-12-21)
Seen (60 ns slices of the count deck at 5.27 GHz / 4, tt, run by hand): TMAX_COUNT 20 to 400 ps took
the Newton iterations from 14,700 only to 10,200-10,900, counts unchanged. Cause: ngspice cuts the
step to a tenth at every breakpoint and grows it at most twofold a step; the PWL put four
breakpoints in each pulse (both ends of each edge), and the inverter-driven ckc node rang under trap
after each edge; the source and inverter alone, with no counter, took 31 points a period. Gear
integration did not help, longer edges little. Fix: ckc as a B-source of time (its corners set no
breakpoints) with one breakpoint at each edge's start from a PWL that drives nothing, no inverter,
TMAX_COUNT 100 ps: count_low at tt 156,185 iterations against 354,070 (bench bandcnt).

## bandcnt bench: edges with no breakpoint at all were stepped over (2026-12-21)
Seen (a tanh-shaped B-source through the inverter, no breakpoint, by hand at tt): at a 100 ps
maximum step ckc's 10-90 % rise read 131 ps for 16 ps edges, and at 300 ps the count came 2 short.
Cause: nothing bounds the step at an edge that sets no breakpoint. Fix: one breakpoint at each
edge's start, after which the step is at most a tenth of the maximum (ckc's rise then reads 24 ps).

## bandcnt: a toggle flop without its qb inverter did not toggle (2026-12-21)
Seen (12 devices a flop for bits 1 to 7, the master's input and the next bit's second clock phase
taken from the slave's storage node s; 100 ns at ss, 5.01 GHz / 4, by hand): bit 1 never toggled,
k1 crawled to mid-rail and back. Cause: the master's transmission gate then joined two nodes held
only by weak keepers (s and m), which met mid-rail; the gate needs a driven input. Fix: none taken;
the 14-device flop stays.

## mmd: the operating point failed once the converter lost its pair (2026-12-21)
Cause: with one NMOS (then one inverter) on Q1's coupling in place of the pair, o (then fo1's
input) sat at a level that held cell 2's TSPC flops in evaluation; the transient operating point
stopped with "timestep too small" (single NMOS: tt with p = 8 and 9; inverter: tt, ss and ff).
Fix: `* .ic: fo1=0` in analog/mmd.sp (the inverter's output, no coupled node, so it lets go at
once). Short decks at each corner with p = 7, 8, 9, 10, run by hand.

## mmd: a division split 17 + 8 at ss with the inverter converter (2026-12-21)
Seen (`signoff sim signoff/belfry.toml mmd --corner ss`, commit of the 4u/2u inverter): 24 of 72
divisions wrong, every N = 25 came out as 16.97 + 8.07 periods, ckc counted 4; tt was right with
a delay spread of 1.26 ps. Cause: the inverter's input swings only +-0.18 V about its switching
point at ss, so a 4u/2u inverter gave slow fo1 edges; cells 2-4 answered later and the retiming
flop read the glitch of Q3 & M4 at cell 4's swallow edge. A wider retiming first stage (wp 4u) did
not help. Fix: inverter 8u/4u (N = 23, 24, 25, 26 right in short decks at ss and ff).

## mmd: a resistor tail and a single-NMOS converter moved ckdiv's delay spread (2026-12-21)
Seen (bench mmd): the buffer's resistor tail drew 3.36 mW at tt against 3.33 with the mirror (the
tail node follows the larger input); a single NMOS in place of the converter's pair gave
delay_spread_ps 4.81, 10.30, 4.45 at tt, ss, ff against 4.2, 11.0, 3.6 with the pair. Fix: the
converter as one AC-coupled inverter at its switching point, no NMOS stage before it: 0.95, 9.60,
1.32 ps and 2.82 mW at tt (commit bbebe7c). In a 160 ns short deck at ff with N = 24 held, ckdiv's
delay moved +1.7 ps while the coupling settled, against -5.4 ps with the pair (run by hand).

## mmd: 122 kit MOS, not 110 (2026-12-21, open)
Cut from 127 with every row kept at tt, ss and ff (bench mmd, commit bbebe7c): the buffer's mirror
tail and the bias diode (an rppd tail; ibias ends in an rhigh), the converter's pair, its resistors
and the separate inverter (one AC-coupled inverter), one device of the ckc gate (its pull-down
through cell 2's clocked foot); mmd_load 3 -> 2. Twelve more were not found. A behavioural model
of the chain (Python, run by hand over 23..26 and 16..31 with p changed at 0 and at 7.8 periods)
found no retiming input of one or two signals (Q2..Q4, M2..M4, Mb2..Mb4 and the flops' first-stage
nodes) that keeps ckdiv high a fixed 11-12 periods, and none that gives ckdiv without the output
inverter; M2's rise is the only once-a-division edge of cell 2, 12 periods after ckdiv, where
cells 1 and 2 read p0 and p1, so it cannot be ckdiv's edge. Next: a cell 1 of fewer than four CML
latches, or cells 3-4 on fewer than four 9-device flops; listed in signoff/pending (loop_cost).

## mmd: a counter node named as the input buffer's output (2026-12-21)
Seen (`signoff sim signoff/belfry.toml mmd --corner tt`, first cut of the divide-by-5/6 counter): 72
of 72 divisions wrong, ckc counted 2, cin 8.80 fF against 9.29. Cause: the counter's NOT B was
named bn, the input buffer's output node, so its inverter drove the buffer's load. Fix: the
counter's complements named can and cbn.

## mmd: the retiming flop's output dipped at fo1's edges (2026-12-21)
Seen (a 60 ns deck of bench mmd's p0 deck at tt, run by hand): the counter stepped right, but
ckdiv rose after 14, 10, 17 and 6 periods: zr, while high, dipped to 0.49 V at each rise of fo1 and
ckdiv's inverter passed it. Cause: the TSPC third stage's race: as the clock rises its NMOS pulls z
down until the second stage's y (precharged, falling through the foot f2 that cell 2's flops and
the ckc gate share and charge while fo1 is low) falls. The 12-device AOI retiming flop it replaced
dipped to 0.59 V in the same deck. Tried (same deck): first stage 2.5u, 0.567 V; second stage 2u,
0.50 V; its own 1.5u foot (a device more), 0.666 V; own 2u foot and 2u second stage, 0.715 V.
Fix: the retiming flop's third-stage NMOS 0.6u (1.2u elsewhere): 0.845, 0.820, 0.879 V at tt,
ss, ff (same deck), and bench mmd met at the three corners.

## mmd: 109 kit MOS (2026-12-21, closes "mmd: 122 kit MOS, not 110")
Cells 3 and 4 (four flops, two inverters and two feet, 48 devices) and the AOI retiming flop (12)
gave way to a divide-by-5/6 counter of three TSPC flops on Q2 (A <= NOT B, B <= NOT(C | NOT A &
NOT B), C <= NOT(A | NOT B & p2); 37 devices with its two inverters and foot), cell 2's M3 = NOT A
& NOT B (its NAND flop one input more, +2) and an 8-device retiming flop on B alone: 122 -> 109.
Over 23..26 p3 = NOT p2, so p3 is not read. Found by an exhaustive search (run by hand) over three
flops whose first stages are an inverter, NAND2, NOR2, AOI21 or OAI21 of A, B, C, their
complements (an inverter each) and p2 or p3: none with a unique six-state cycle at p2 = 0 and
five-state at p2 = 1 uses no complement; none has a single flop output high in one state (M3);
the least is 38 devices with M3 an AND of two. The chosen counter kept every division right in an
event-driven model of the whole divider (delays 0.3 to 5.25 times tt's guesses, p changed up to
12.75 periods after ckdiv rose, any start state). Bench mmd, commit 24f0727: ratio_errors 0, 0, 0;
delay_spread_ps 0.963, 3.485, 0.893 (was 0.95, 9.60, 1.32); power 2.80, 2.01, 3.74 mW; ckdiv high
11.97 to 12.00 periods; cin 9.29, 8.31, 10.40 fF (mmd_load 9.29, 8.20, 10.52); ckc 12, no idle
edge. A cell 1 of fewer latches was not simulated.

## mmd: ckdiv's delay drifts 8.4 ps at ss while the converter's coupling settles (2026-12-21, open)
Seen (bench mmd's p0 deck at ss with the converter's input saved, run by hand, commit ed03d7a):
ckdiv's delay fell from 374.7 to 366.3 ps over the 32 divisions of the body, nearly monotonic,
with the inverter's input at I's edge from 0.703 to 0.693 V; at tt it stays within 251.3-252.5 ps.
Cause: the AC coupling (0.2 MOhm, 0.5 pF) starts from the operating point and settles over about
100 ns to the average of Q1's levels over the ratio mix; at ss, with 0.36 V of swing, that moves
the inverter's switching time. The bench's delay_spread_ps (3.485 at ss) takes it for a ratio
dependence, since its pairs come early and late in the run. No fix yet (pending mmd_spread).

## mmd_bbpd: the bench stopped at its lead check on both mmds (2026-12-21)
Seen (`signoff sim signoff/belfry.toml mmd_bbpd --corner tt`, on 267294d's 122-device mmd and on
24f0727's 109-device one): "lead 3.00 ns measured 2.9980 ns", the bench's 2 ps tolerance. Cause:
the sweep plans ckdiv's edges as exactly periodic from the first ones, while ckdiv's delay moves by
about 2 ps in the first 60 ns as the converter's coupling settles. Fix: the edges deck runs
through the whole sweep with clk held low, and each clk edge is placed on ckdiv's edge as that deck
measured it. Bench mmd_bbpd with the 109-device mmd and the 29-device bbpd (`signoff sim
signoff/belfry.toml mmd_bbpd --corner C`, 2026-12-21, runs by hand): every lead right below ckdiv's
high time (4.91 ns at tt), wrong_from_ns and ok_below_ns 5 at tt, ss and ff, duty 49.96 / 49.89 /
49.98 %, every measured lead within 1 ps of its plan.

## bbpd: a MIM on the pair's own input lost resolution and held memory (2026-12-21)
Seen (bench bbpd at tt, 25 devices: the two-inverter data path with 61 fF on datab): offset -7.5 ps,
but hysteresis 2.15 ps, resolution 2 ps, pair slope 17.7 mV/ps (55 before). Cause: the loaded datab
drove the pair with a slow edge. Fix: the load moved onto the input inverter's output, in front of
two inverters that restore a sharp edge (datat, then datab); the pair slope is back to 49 mV/ps.

## bbpd: the shorting device wired with its gate on x2 (2026-12-21)
Seen (bench bbpd at tt): "meas tran ton70 ... failed"; by hand, op hung at 0.53 V and every decision
after the 22nd read 0. Cause: the PSP pin order is d g s b, and `xms x1 x2 vdd` put the gate on x2
and the source on vdd. Fix: `xms x1 vdd x2`.

## bbpd: the data delay's MIM sized from the wrong path (2026-12-21)
Seen (bench bbpd at tt): 45 fF on the input inverter's output gave +99 ps of offset and 0.26 ps rms
of noise (the slow node's inverter). Cause: with the three-inverter path the MIM only trims; scans by
hand gave about 2.2 / 4.8 / 1.2 ps a fF at tt / ss / ff against -7 / -15 / -5 ps without it. Fix: 4 fF
(1.6u x 1.6u): -0.70 / +1.50 / -2.20 ps at tt / ss / ff.

## bbpd: the shorting device alone left 0.9 ps of hysteresis at ff (2026-12-21)
Seen (bench bbpd, 24 devices, no inner precharge): hysteresis 0.49 / 0.27 / 0.86 ps at tt / ss / ff;
set PMOS of 0.3u in place of 0.5u made ff 0.92 ps. Cause: x1 and x2 precharge through xm3 and xm4 to
about vdd - vt, where the always-on NMOS is near its threshold, so the last decision's imbalance
stayed on them (42 mV at the next edge at ff, by hand). Fix: a 0.3u PMOS equaliser between x1 and x2
while ck is low (25 devices): 0.14 / 0.14 / 0.12 ps.

## bbpd: 25 devices, the DR-03 tie now reads late (2026-12-21, note)
Bench bbpd at tt, ss and ff: dr03_wrong_from_ns_45 / _55 are 4.5 / 5.5 ns (5 / 6 with the 29-device
cut): at a lead equal to ckdiv's high time its falling edge meets ref_d's rising one, a tie, and the
new sampler reads it as 0. Every lead below the high time still reads 1.

## The loop bench's sampler offset is not the offset the sampler works at (2026-12-21, open)
Seen (bench dr04 at tt, ss and ff, runs by hand): with one decision a reference cycle, each of the
other sign, the 29-device bbpd flips between leads of -1 and +1 ps at tt and ff and between -5
and -3 ps at ss, where the loop bench's search (one decision a deck, from the operating point)
reads -2.89 / -7.89 / -1.95 ps; the 25-device bbpd flips between -1 and +1, +1 and +2, -3 and -2
ps (its bench, alternating decisions: -0.70 / +1.50 / -2.20) where the search reads -5.08 /
-5.39 / -5.23. Cause: the first decision from the operating point is not one of a running
sampler's. Effect: the model's lock point, which the step comparison subtracts, is off by up to 7
ps; no row reads it. No fix yet: the loop bench still takes the offset from single decisions.

## The quiet DTC in CI: the model bench's DTC deck stopped at ff (2026-12-21, open)
Seen (a clean-clone CI run of commit 2ceca67, the release with the quiet DTC of f980b03 merged):
SIGNOFF FAIL, the model bench at ff exited at its DTC deck (model_dtc: the bias block
feeding the DTC, 65 codes one a reference period): "Timestep too small; time = 4.1e-08 ... trouble
with node ven#branch", at in's fifth rising edge; with in's edges at 25 ps in place of 20 the same
instant names the bias block's pnp collector node. The same deck cut to 60 ns runs through with
method=gear or with reltol 1e-4 (runs by hand), so the trapezoidal step rings there; the loop
bench's own DTC decks (codes 0, 256, 768, bias block too) and the whole loop at ff ran. Cause not
found yet; the quiet DTC stays out of the release (pending dtc_jitter). Every other row of that run
was as without it, with bench dtc at tt / ss / ff: jitter 0.641 / 0.686 / 0.573 ps, LSB 1.329 /
1.239 / 1.398 ps.

## dr04 bench: its first version judged decisions against the single-decision offset (2026-12-21)
Seen (bench dr04 at tt, first version): wrong = 2, at leads of -1 and -2 ps, every decision
following sign(lead). Cause: the bench took the flip point from the loop bench's one-decision
search (-2.89 ps), which a running sampler does not work at (the section above). Fix: the bench
counts the fewest decisions that no single flip point explains and prints the flip bracket from
its own sweep; the one-decision offset is printed beside it for the record.

## The whole loop with the quiet DTC settled ckdiv about 30 ps after ref_d (2026-12-21, open)
Seen (the whole deck of 87861c4, the quiet DTC of f980b03 merged, at tt, ss and ff): locked 1
everywhere, but ckdiv - ref_d's mean was 28.7 / 33.7 / 25.2 ps against 1.0 / -2.1 / 2.5 with the
first-cut DTC, and step_error_pct 21.86 at ff, over its limit of 20. Cause not found yet. The design
review (RV-18) reads it as the sampler's flip point for the edges the loop really gets, which the
loop bench's search with ideal edges does not see. Fix being built: the flip point measured with
the mmd's and the DTC's own output stages as drivers (Design review, RV-18).

## Settling run: Icarus's time reversals failed the run's log check (2026-12-21)
ngspice sometimes rejects a time step after Icarus has already run to it, and Icarus then prints
"Error: time reversal". benches/run.py took those lines for a failed simulation. Fix: the settling
run measures each reversal and fails above 1 ns (the largest seen is 304 ps, which can only delay
an input of the logic); every other error line still fails the bench.

## Settling run: "timestep too small" with the logic held in reset (2026-12-21)
At tt the run with the logic in reset stopped at 2.64 us. ref_d floated after the reference's edge
and was kicked to -0.16 V. Fix: ref_d carries a 5 fF wire load, as the DTC's own deck has.

## Settling run: spread 13.4 ps at tt from one long time step (2026-12-21)
One 109 ps step crossed the start of ref_d's rise and put that edge 8 ps early. Fix: the plant
toggles a dummy output 160, 120, 80 and 40 ps before each rise of ckdiv, so ngspice restarts with
short steps there. The spread went to 3.1 ps for 4 % more Newton iterations.

## Settling run: the release helper's logic stayed at x (2026-12-21)
In the Icarus-only run that finds the loop's reset release, rst_n started at 0 with no edge, so
the asynchronous resets never fired. Fix: rst_n starts at x and falls at 1 ps.

## Ten cycles: a state row from the wrong band (2026-12-21)
A development row for ss carried tt's band (28, not 8). After the deposit the DCO ran at 4.617 GHz
and the residue check stopped the bench at -743 codes. Fix: the bench refuses a state whose band
is not the characterised one.

## Ten cycles: cycle 0 landed 2.2 ps past the flip point at tt (2026-12-21)
The DTC's delay at code 0 came from the characterisation deck (a 5 fF load) instead of the loop's
(the sampler's clock input). Fix: the delay is measured on the pre-run's own ref_d edge, and cycle
0 now lands within 0.01 ps of the flip point.

## Ten cycles: the DCO gain scaled by 0.8 in the model reads under 20 % (2026-12-21, open)
The comparison divides the largest disagreement by the transistor difference's own change. The
model's change is 1 to 3 % larger than the transistors', so a model gain of 0.8 reads 18.0 to
19.3 % and 1.2 reads 21.5 to 23.0 % (tests/cycles_standin/gain.py on the runs of commit 165902a,
with a development handover). On the loop bench's own run at tt (the code of commit 5149727) 0.8
reads 18.92 % and 1.2 reads 21.70 %, against 2.23 % at the model's measured gain. The record that
RV-19 asks for (over 20 % at 0.8) is not met; the comparison cannot separate a 20 % gain error from
the model's own 1 to 3 %.

## RTL cases on the product's logic: the loop started later than the cases assumed (2026-12-21)
With belfry_cosim a wrapper of belfry_logic, the sequencer and the hop handshake release the loop's
registers about ten reference cycles after rst_n (the waits shortened to 2 cycles in the wrapper).
The pull-in cases judged from 176 ns after reset failed 10 of 10 starts (within bounds from 0.6 to
0.9 us), half_cycle's start phase was 1.9 ns off its target, and bench dr04 read 4 latency errors
at tt. Fix: the pull-in cases judge the settling run's last 2 us of 6 us, half_cycle's T_DIV0 was
set again from its own start-phase report, and dr04 warms up for 16 cycles (0 latency errors).

## RTL cases on the product's logic: the LMS and the loss-of-lock rule changed two cases (2026-12-21)
cancellation (Kp = Ki = 0) read a 1094 ps span: the product's LMS moved the DTC gain once the lock
detector fired. Fix: the case holds the gain through the wrapper's OVR_DTC, as it tests the
cancellation at the right gain. step_25mhz could not reach the count's wrap: the product's
loss-of-lock rule restarts the loop and its count long before 127. Fix: the case opens the loop at
the step (regs' open-loop bit forced), so the detector counts on; the wrapping fault still fails it.

## The quad's tails in triode on the DCO's own clock at ss (2026-12-22)
Seen: the quad bench rebuilt on the transistor DCO (RV-24), at ss on the old quad: latch tails at
0.157 V and buffer tails at 0.110 V least, against a saturation voltage of 0.190 V. Cause: 16u/0.5u
mirror units, a 0.72 V drop across the 1.2 kOhm latch loads that pulled the sense pairs' sources
down, and 16u buffer pairs at 2 mA. Fix: 24u/0.35u mirror units, the clock pairs' bias at 0.85 vdd,
0.8 mA latches with lower loads and 12u pairs, 1.6 mA buffers with 24u pairs; the least margin at
ss is 54 mV (bench quad at ss). A first resize left I at 0.796 V pp at ss, since the latch's swing
did not switch the 16u buffer pairs fully; the 24u pairs and the faster latch fixed it.

## Quad bench: the sweep's scale lost after a reset (2026-12-22)
ngspice gives each transient its own plot, so after `reset` the main run's measured frequency was
no longer visible and the run failed. Fix: the scales are kept as control variables before the
first reset.

## The loop on the logic's own output cells: the DTC's plates behind inv_1 (2026-12-22)
Seen: the loop bench at tt with every logic output through a kit sg13g2_inv_1 (and the reference
through sg13g2_buf_2): the settling run's logic never locked, ckdiv - ref_d wandering over +-200 ps.
Cause: the first-cut DTC's code lines are the gates of its bank units, about 0.7 pF on d9, which an
inv_1 (several kOhm) charges in nanoseconds, so a code loaded at ckdiv's fall had not settled at the
next edge. With sg13g2_inv_16 on d[9:0] the logic locked, and the run then stopped on "timestep too
small" at 4.23 us (cause not found; the DTC is being replaced, RV-22). Fix: a DTC whose code lines
are no plates (RV-22), with the output cells sized to their lines.

## DTC on switched MIM units: a straight bank bowed the code curve (2026-12-22)
Seen (bench dtc by hand, first cut of the MIM bank): INL 5 to 20 ps. Cause: the ramp's slope at the
trip falls four to five times from code 0 to 1023, and the threshold stage fires later on a slower
ramp. Fix: a unit resistor in each switch's path, so that the on units lag the ramp and bow the
curve the other way, and a fixed load C0 that limits the slope's ratio. The resistor first sat on
the MIM side of the switch, where its parasitic capacitance loaded the off units (C0 about 1.1 pF,
offset 1.4 ns at ss); behind the switch it does not.

## DTC: the latch lost the race at ff (2026-12-22)
Seen (the model bench's DTC deck at ff, code 784): out hung at mid-rail and rose again. Cause: the
hold emptied the ramp before out had opened the latch's pull-up. Fix: a 16u/8u output stage and 4u
pull-ups on g. Thick-oxide bank switches, tried against the off plates' leak, made the code memory
worse (check error 1.9 ps at tt, 3.5 ps at ss) and were not kept. A 6u/12u threshold stage gave
0.73 / 1.05 ps of jitter at tt / ss; 24u/48u gives 0.43 / 0.61.

## mmd: the first DC-coupled converter was over budget (2026-12-22)
A mirror stage followed by an inverter put the mmd at 113 PSP instances and 2.86 mW at tt. Fix: the
ratioed stage drives fo1 itself and the S latches run at half current (111 instances, 2.39 mW).
Bench mmd's ideal 3 ns delay in its p3 deck set a breakpoint at every delayed edge, 40 % more time
points than the p0 deck; a 3 ns d_buffer replaced it.

## Loss of lock from a 256-cycle sum fired after the gear shift (2026-12-22)
The sum of s over 256 cycles follows the frequency error in units of Kp, so the error left at the
shift gave false losses of lock in the 280 kHz pull-in cases (sums of 124 to 138). Fix: a run of
equal s, bounded by register LOL_RUN. With the LMS adapting only once locked, a 0.7 ps DTC lost lock
every few microseconds and the calibration never reached its failure; it now adapts from the
trim's freeze.

## The settling model in the wrapper broke the logic's synthesis (2026-12-22)
Moved out of rtl/detector.sv into benches/belfry_cosim.sv, the simulation-only settling model
($realtime, #1) stopped Yosys in flow/logic_power.sh. Fix: it sits under `ifndef SYNTHESIS`.

## Model bench: the mmd's jitter decks found no operating point (2026-12-22)
The first decks held nodes inside the whole mmd and searched each stage's trip point with a dc
sweep; the operating point failed as the TSPC stages flipped near fo1's mid-level, and a {vdd}
inside a .control dc line is not substituted. Fix: each stage alone from its netlist lines, its
inputs at their transient levels at the output's crossing and the output held at vdd / 2.

## Settling run over its cost by count once the output cells counted (2026-12-22)
Seen (the loop bench at tt, the switched-MIM DTC and every logic output through its kit cell):
576,351 Newton iterations against a budget of 571,428, with the deck's kit cells not counted (the
count read the cells' definitions once, not their instances); counted, 85 PSP instances, the budget
by 10 us an instance would be 480,000. The run took 556 s. Fix: the count takes in the deck's own
subcircuits, and the cost an instance is this deck's measured 6.6 us (0.965 ms an iteration at 85
instances), so the 10 min limit holds by count at 624,349 iterations.

## The fixed-gain hop never locked on regs' own fixed set (2026-12-22)
Seen (bench model at tt with the hop on the model's belfry_logic at regs' reset gains): hop_fixed
130 us, not settled at any starting phase; the RTL case from channel 11 read 120.97 us only because
its hunt happened to be inside 40 ppm at its end. Cause: regs reset the fixed set to the 500 kHz
tracking set, which from the search's fine preset hunts about +-60 ppm with a period near 50 us.
Fix: a 3 MHz fixed set (KP_FIX 7373, KI_FIX 174); the RTL case from channel 11 now reads 7.11 us.

## Model top: the ckref domain clocked while reset was held (2026-12-22)
The vector check of the model's belfry_logic against the wrapper went wrong from its 54th line (p
10 against 8). Fix: ckref edges do nothing while rst_n is low. The model's fixed hop and the RTL's
first disagreed on the second search's preset (31 against 39), since the model applied a band change
at once and plant_bands at ckdiv's next rise; the comparison now uses the plant's own timing.

## Bench model: the DTC deck stopped on 'timestep too small' behind the output cells (2026-12-22)
Seen (bench model at tt, the DTC's code lines through kit inverters from 10 ps complement edges):
"Timestep too small" at 41 ns, the fifth edge of in, on vddl's branch; with a resistor and a
capacitor on vddl it moved to 51 ns on en's branch. With 25 ps edges into the cells, as bench dtc
drives them, the deck ran its 77 edges. Fix: 25 ps edges.

## Planted DTC fault: the model bench refused a DTC that is not monotonic (2026-12-22)
Seen (bench model at tt on a copy with bit 5 of the DTC's bank sized as bit 6): the bench stopped
with "the delay is not monotonic in the code", so the spur row gave no value, which is no catch.
Cause: a sanity check that took a non-monotonic DTC for a failed measurement. Fix: the table is
carried as measured (figure dtc_monotonic), only a delay that does not grow over the range stops
the bench; with the fault the spur reads -34.98 dBc at tt (the CI run of d85e40e).

## The gear hop at ss and ff started before the DTC's gain was calibrated (2026-12-22)
Seen (the clean-clone CI run of d85e40e): hop_gear 40 us, not settled, at ss and ff (7.90 at tt).
Cause: the hop's lead-in locked at channel 11 from regs' DTC_GAIN (341.5 codes, a 1.2 ps LSB) and
hopped 5 us later, while the switched-MIM DTC's LSB is 1.43 ps at ss and 0.91 ps at ff; at 1/256
code an update the LMS needs 14,000 to 27,000 cycles to close that gap, and the hop's preset
g f_old / f_new carried the error to channel 26. Fix: the rows' hop starts from a loop whose LMS has
calibrated the gain at channel 11 (the lead-in runs on after lock until g moves by at most 0.5 % in
2048 cycles held in lock). On the RTL cases' plant with an ideal DTC of 1.43 and 0.91 ps LSB (a
probe run, not a bench), the worst of 12 hops read 7.7 and 7.3 us after 164 and 369 us of
calibration. The start-up's calibration time is recorded by bench model (hop_gear_cal_us).

## Bench quad: a mismatch sample's operating point met a singular matrix (2026-12-22)
Seen (bench quad_mismatch at tt, seed 23 with the slave's clock pair alone mismatched): "singular
matrix: check node n.xquad.xrgp.nr1#i1", the internal node of an rhigh feed resistor, at the
transient's operating point; gmin stepping then found it, but the bench voids such a run, as it did
for one sample at ff before. The gate nodes gp and gn reach DC only through those resistors. Fix: 1
TOhm from every node to ground in bench quad's main deck, as in the loop and model decks; then all
30 samples at each of tt, ss and ff reached their operating points (commit ba81925).

## The drawn quad: shorts and rule errors in the first cuts of layout/quad.py (2026-12-22)
The first extraction shorted ip to in and qp to qn: the two output wires, 1.0 um wide, were drawn
1.0 um apart and touched; they are 1.4 um apart now. A later cut shorted all four latch nodes: the
clock rows' and the core rows' source and drain stubs ran into one band of tracks and, their stripes
lining up, overlapped; each row now has its own band. The kit's deck found contacts sticking out of
the gate straps (Cnt.g; the straps now reach 0.15 um past the outer contacts' centres), Metal2 ending
short of the resistors' via rows (M2.c1; the tracks now cover every via) and pSD notches at the
substrate ring's corners (pSD.b; a pSD patch fills each corner).

## The drawn quad stopped dividing on its own wiring (2026-12-22)
Seen: the first DRC- and LVS-clean cut, extracted, did not divide at 4.96 GHz at tt (a deck of its
own: a 1.4 V pp differential sine on ckp and ckn, 180 fF on each output), 7 mV pp at I, where the
schematic gives 0.985 V pp. Cause: about 49 fF of wiring on each latch node, 25 fF of it between mp
and mn; the schematic itself falls to 0.79 V pp with 20 fF on each node and 10 fF between. Fix: the
sense and hold pairs in one core row over the clock rows, the buffer rows over the hold pairs on shared
gate lanes, drain lanes next to the rows, the cross coupling on Metal4 over the buffers and 0.3 um
latch wires: 21 to 25 fF a node. On the same deck the extracted quad then gives 0.786 V pp at tt
(0.964 with no wiring at all, 0.909 with none on the latch nodes, 0.838 with none on the outputs),
and 0.655 V pp at ss (1.14 V, 85 C, wcs; schematic 0.917), short of the 0.8 V pp that the swing
needs at ss. On bench quad, which clocks the quad from the DCO's own tank through the coupling
capacitors, the extracted quad gives 0.908 / 0.819 / 0.974 V pp at tt / ss / ff (the clean-clone CI
run of 83cfa2b), so the swing at ss is met there, by 0.019 V; the two decks' clock drives differ
and were not reconciled.

## The band search ended a band off at ss and never locked (2026-12-22)
Seen (the clean-clone CI run of 4d567c6, with the extracted quad on the tank): hop_gear 40 us at ss,
its lead-in at channel 11 never locked. The model's copy of belfry_logic at ss, started from reset
on each channel (a probe on that run's model_params.json), locked on 10 of 16 channels: the search
ended at band 11 for channel 11, where the fine word saturates, and seq's full search on saturation
ended there again, forever. Cause: the search's constants were the first DCO's (a band step S of
9.2 MHz, H 5.0 MHz, KF 7.0 codes a count) where the all-MIM tank steps 10.6 to 14.3 MHz near the
channels, and a target near the middle between two bands' centres can end on the band whose preset
is near an end of the fine range however S is set (channel 26 at ss: 59 of 63). Fix: S, H and KF
from the DCO at tt (12.3 MHz, 6.15 MHz, 7.6), and a preset beyond 8 .. 56 moves the band once by
one toward the target and counts it again (164 cycles). All 48 starts (16 channels, tt, ss, ff)
then locked on that probe, and the hop rows read 7.84 / 11.74 / 7.27 us (gear) and 7.99 / 8.54 /
7.51 us (fixed).

## The logic misses setup at the slow corner by over 6 ns (2026-12-22)
Seen: the logic's layout (`make flow`: slow Liberty at 1.08 V and 125 C with the 5 % derate, OpenRCX
wires) gives a worst setup slack of -6.66 ns (-6.40 with the repair after global routing), on about
200 endpoints, nearly all in the ckdiv domain.
Cause: early is taken on ckdiv's falling edge, and the next trim (phase_align), the DTC codes
(dtc_code's code_q and code_lo_q, through the trim's add and clamp) and the filter's word and f
(pi_filter, through s) are all computed from it for the rising edge: 9 to 9.6 ns of logic where a
half period at 40 % duty leaves 3.5 ns. On rising-edge paths alone, the DTC code's product of g and
the residue takes 11 ns of the 8.8 (slack -2.5 ns). repair_timing gains 0.5 ns and no flow setting
reaches the rest. Open: compute both outcomes of early from the rising edge's state and make early_q
the last select before each register, as it already is for d; give the product a cycle of its own,
since the residue runs one division ahead.

## The logic's power after layout is three times the loop's figure for it (2026-12-22)
Seen: the routed logic in the locked closed loop draws 15.5 to 15.9 mW at tt (6.0 to 6.4 mW of it in
the clock tree), where flow/logic_power.sh gives 5.09 mW, the figure that loop.power_mw adds.
Cause: logic_power.sh synthesises belfry_cosim, whose register port is tied off, so Yosys keeps 592
flops of the logic's 1104 and no clock tree or wire is counted. Open: loop.power_mw should take the
routed figure (bench flow's power_mw); the clock tree is built of sg13g2_buf_16 throughout, and
smaller buffers there are the first thing to try.

## The routed netlist did not lock in the power run (2026-12-22)
Seen: the closed loop on the routed netlist ran 558 ppm off to the end. Cause: the flops' outputs
were delayed by 10 ps, so that the clock tree's zero-delay buffers could not race the data, and the
plant reads p and f 1 ps after ckdiv's rise. Fix: 0.1 ps, with the cell models' timescale at 1 fs
(flow/power.sh); the run then locks at 4.29 us, as the RTL does with the same register writes.

## LVS of the routed logic paired nothing (2026-12-22)
Seen: the kit's LVS deck reported that the netlists do not match, with every circuit unpaired.
Cause: OpenROAD's write_cdl writes the top alone, calling cells it does not define. Fix: the kit's
cell CDL goes ahead of the top in one netlist (flow/cdl.tcl); the netlists then match.

## The second layout run stopped in global routing (2026-12-22)
Seen: GRT-0116 (congestion) after the repair at global routing, where the first run with the same
settings had passed at 17 % usage. Cause: repair_timing's buffers on the early_q paths, which no
repair can close, crowded one region. Fix: SKIP_INCREMENTAL_REPAIR = 1.

## The flow script stopped without figures after a clean DRC (2026-12-22)
Seen: flow/run.sh ended after the DRC stage, silently. Cause: with pipefail, grep's exit status of 1
(no violation in the report) ended the script. Fix: the counts accept an empty grep, and each deck's
own closing line must be in its log before its count is printed.

## A cold start at ss and ff: cal_fail on a DTC it can serve, and lock lost after the first lock (2026-12-23)
Seen (a review's runs, then RTL case 13 of tb_logic, cold starts with the reset DTC_GAIN of a 1.2 ps
LSB on a DTC of 0.914 ps (ff) or 1.43 ps (ss), channels 14, 19 and 21, four first edges each, 1 ms
past the first lock): at ff cal_fail latched 430 to 640 us after reset with g at 452 codes, under the
511.5-code cap, and the trim frozen at 331; at ss and ff lol rose and lock fell 1 to 10 times after
the first lock, while the frequency stayed within 22 ppm. 20 of the 24 runs failed.
Cause: phase_align froze the trim anywhere in the window 1023 - 2 g of the reset gain (about 340
codes); the LMS then raised g toward ff's 445 to 452 codes and 2 g + trim passed 1023, so codes
clamped and the calibration counted them as bad. And lock_det locked on one good 64-cycle window
while g was still 20 to 30 % off; the tracking gains could not hold the residue cancelled only in
part, and their sign runs of 200 tripped LOL_RUN.
Attempts: the trim clamped alone ended cal_fail but not the loss of lock (20 of 24 runs still
failed). Lock held back until the LMS's ups and downs balanced over a window of the LMS's own:
over 64 cycles, 10 runs failed (a window's ups less downs read 12 to 54 at 20 % off, within the
bound of 24); over 256 cycles, 1 failed (its first window fell in the pull-in, where s does not
follow the residue). Counted over four good 64-cycle windows of lock_det in a row, all 24 passed,
but the settling run at tt (bench loop, signoff sim) never locked in its 6 us: two of its windows
were not good. Over blocks of four good windows, the others left out, the settling run at ss in
the clean-clone CI run of 7f229cf never locked: the DTC bench's mean-LSB gain (286.6 codes) is
1.5 % above the LMS's fixed point on the transistor DTC, the first block's updates read -73, and
the second block's fourth window fell after 6 us.
Fix: the frozen trim is held inside the window g leaves (phase_align); the LMS's step is at least
1/16 code until lock (lms_dtc), and lock_det locks at the end of a good window only where over it
and the three good windows before it (the others left out) the LMS asked as many steps up as down
within 48; seq goes to cal fail from acquire too. All 24 runs then pass, and the cases logic_cal_ss_* and logic_cal_ff_* stay
in the RTL bench.
