"""model: every block at the corner through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, then the phase-domain
model (model/) with those figures.

Run as `python3 benches/run.py model` under signoff (`signoff sim signoff/belfry.toml model --corner
tt`). Blocks are measured through their ports only, so that a redesigned block drops in:
  dco   one transient through all 64 bands at fine 0 and 63, with the quad on the tank and 180 fF on
        each quad output, both biased by the bias block, as in the loop: the band table; then, at the band of channel 18, 32 small
        charge kicks across one cycle in one transient against a run without kicks (the impulse
        sensitivity h(x) = d phase / d charge), and .noise at the cycle's 32 bias points (the tank
        nodes held at their voltages by sources whose currents are the noise; the coil's own
        noise from a .noise of the coil alone): the free-running phase noise.
  dtc   delay of 65 codes (every 16th and 1023) and 8 check codes, one a reference period, biased
        by the bias block as in the loop.
  dtc jitter at full code: bench dtc's .noise at the trip point (benches/dtc.py jitter, its decks
        dtc_full.sp and dtc_noise.sp, the DTC on an ideal 20 uA), the model's DTC sigma at each
        code scaled by the square root of its delay over the full-code delay.
  bbpd  the decision against the lead of ckdiv over ref_d, -10 to +10 ps in 0.5 ps steps (ends
        alternating, so that each decision follows the other one): the offset, the middle of the
        leads between the last 0 and the first 1, and its memory, the width over which the
        decision depended on the one before (over 5 ps fails the bench).
  bbpd noise  bench bbpd's .noise at the decision instant (benches/bbpd.py noise_decks), over the
        stages' slopes in a short transient with the lead at this corner's flip point.
  mmd   bench loop_settle's ratio-pair deck (benches/loop_settle.py, ckdiv into the bbpd, the bias
        block's current): ckdiv's delay for each pair of consecutive ratios, less their mean, into
        the spur sweep (RV-16). The added jitter: the converter, the retiming flop's output stage and
        the output inverter, each with its input held at its switching point in that deck and the
        stages before it held switched, .noise at its output over the output's slope there. The
        input buffer and cell 1 (CML) are not counted.
  quad  .noise of I with the master latch tracking and its data held balanced, so that the latch
        and the I buffer sit at their crossing, over I's slope with the quad on the DCO (the free
        run at channel 18): white jitter on each rising edge, the floor at I and Q (Q's buffer and
        latch are copies of I's).
  bias  .noise of the bias block's currents into the DCO's and the DTC's own inputs; the DCO's
        tail over its pin current by .ac; the DCO's frequency against its pin current (a short run
        with 20 uA more) and the DTC's delay against its pin current (two more edges of the dtc
        deck, the second with 1 uA more): the bias block's part on the DCO's side and in the
        reference path.
  temperature  the DCO at channel 18's band and word in short runs at the other two of -40, 27 and
        85 C, at the corner's process and supply: the drift run's frequency against temperature.
ngspice has no periodic noise analysis and its devices are silent in transient: every noise figure
here is an estimate from .noise at a bias point and a simulated slope or sensitivity. The default
solver runs each .noise (KLU breaks it).
The model's parameters go to model_params.json in this run's folder (no cache: written and read in
this run). Then the model: gains from the self-consistent sigma at the detector, the noise budget,
the hop at the worst starting phase, the spur sweep, and the review's runs (DR-05, DR-06, DR-10,
the drift over -40 to 85 C). Last, the RTL's hop cases under Icarus, printed beside the model's
same hops on their plant, with their difference (agreement: within HOP_AGREE_US).
"""
import json
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import boundary
import bbpd as bbpd_bench
import loop_settle as settle
import mmd as mmd_bench
import rawfile
import run as runner

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

F_REF = 100e6
CHANNEL = 18
F_DCO_18 = 2 * (2405 + 5 * (CHANNEL - 11)) * 1e6
START_NS, SETTLE_NS, MEASURE_NS, PERIODS = 12.0, 3.0, 4.5, 17
TAIL_NS = 1.0                  # after the last segment, so that its 18th rise is inside the run
EDGE_NS = 0.02
KICKS = 32
KICK_Q = 5e-15                 # 5 fC: about 1 % of the tank's charge swing, small and well above the step's error
KICK_SPACING_NS = 4.0          # about 6 tank time constants (2 Q / w = 0.65 ns) between kicks
DTC_CODES = list(range(0, 1024, 16)) + [1023]
DTC_CHECKS = [1, 255, 256, 511, 512, 767, 768, 1022]
DTC_STEP_A = 1e-6             # 5 % of ibias_dtc
CODE_EDGE_S = 25e-12          # the output cells' inputs, as in bench dtc


def bits(value, width):
    return [(value >> i) & 1 for i in range(width)]


def vdd_of(ctx):
    if ctx.vdd is not None:
        return ctx.vdd
    for line in Path(ctx.header).read_text().splitlines():
        if line.strip().lower().startswith(".param vdd"):
            return float(line.split("=")[1])
    raise runner.BenchError("no vdd in the corner's header")


# --- dco: band table ------------------------------------------------------------------------------
DCO_HEAD = """{title}
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
* the DCO's and the quad's currents from the bias block, as in the loop (its mmd and DTC outputs
* held at about their loads' levels)
xbias vdd 0 en ib ibq ibm ibd bias
vbm ibm 0 0.55
vbd ibd 0 0.55
xcoil la lb ct coil
xdco vdd 0 outp outn la lb ct ib en c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 dco
* the quad on the tank as in the loop; 180 fF on each of its outputs (the mmd and its load copy)
xquad vdd 0 outp outn ip in qp qn ibq quad
cip ip 0 180f
cin in 0 180f
cqp qp 0 180f
cqn qn 0 180f
{ics}
* a 10 fC kick starts the oscillation from the balanced operating point
istart la lb pulse(0 200u 0.1n 20p 20p 50p 1)
* 1 TOhm from every node to ground: at ff the operating point under the quad's .ic met a singular
* matrix at an internal node of its rhigh divider; 1 pA of leakage moves no frequency
.option rshunt=1e12
{sources}
"""


def code_pwl(name, levels, begins, vdd):
    """One code line from its output cell: the cell's input is a PWL of the complement of
    levels[i] (0/1) from begins[i] on, 20 ps edges."""
    pts = [(0.0, levels[0])]
    for i in range(1, len(levels)):
        if levels[i] != levels[i - 1]:
            pts += [(begins[i], levels[i - 1]), (begins[i] + EDGE_NS, levels[i])]
    body = " ".join(f"{t:.4f}n {vdd * (1 - lv):.4g}" for t, lv in pts)
    return f"v{name}_n {name}_n 0 pwl({body})\n" + boundary.logic_out(name, f"{name}_n", name)


def output_cells():
    """The output cells' own supply and the kit's subcircuits, once a deck."""
    return "\n".join([boundary.supply(), boundary.library_text()])


def dco_codes(c, f, cells=True):
    """The DCO's code lines held at band c and fine word f through their output cells."""
    names = [f"c{k}" for k in range(6)] + [f"f{k}" for k in range(6)]
    lines = boundary.static_lines(names, bits(c, 6) + bits(f, 6))
    return "\n".join([lines, output_cells()]) if cells else lines


def dco_band_table(ctx):
    vdd = vdd_of(ctx)
    schedule = [(c, f) for c in range(64) for f in (0, 63)]
    starts, begins, t = [], [], 0.0
    for i in range(len(schedule)):
        begins.append(t)
        t += START_NS if i == 0 else SETTLE_NS
        starts.append(t)
        t += MEASURE_NS
    lines = []
    for k in range(6):
        lines.append(code_pwl(f"c{k}", [(c >> k) & 1 for c, _ in schedule], begins, vdd))
        lines.append(code_pwl(f"f{k}", [(f >> k) & 1 for _, f in schedule], begins, vdd))
    lines.append(output_cells())
    meas = []
    for i in range(len(schedule)):
        td = f"{starts[i]:.4f}n"
        meas += [f"meas tran tp{i} trig vd val=0 rise=1 td={td} targ vd val=0 rise={PERIODS + 1} td={td}",
                 f"let fq{i} = {PERIODS}/tp{i}", f'echo "fq{i} = $&fq{i}"']
    deck = DCO_HEAD.format(title="model: dco band table with the quad on the tank",
                           ics=runner.block_ics("quad", "xquad"), sources="\n".join(lines))
    deck += ".control\nlet tm = tmax\ntran 1p {:.4f}n 0 $&tm\nlet vd = v(la) - v(lb)\n{}\n.endc\n.end\n".format(
        t + TAIL_NS, "\n".join(meas))
    figs = ctx.ngspice(deck, "model_dco_bands")
    freqs = [figs[f"fq{i}"] for i in range(len(schedule))]
    f_top = np.array(freqs[0::2])
    f_bot = np.array(freqs[1::2])
    if not np.all(f_top > f_bot):
        raise runner.BenchError("dco: a band whose fine code 63 is not below fine code 0")
    return f_top, f_bot


def band_for(f_top, f_bot, target):
    """The band whose fine range holds the target nearest its middle, and the fine word there."""
    best = None
    for c in range(64):
        if f_bot[c] <= target <= f_top[c]:
            word = (f_top[c] - target) / (f_top[c] - f_bot[c]) * 63
            if best is None or abs(word - 31.5) < abs(best[1] - 31.5):
                best = (c, word)
    if best is None:
        raise runner.BenchError(f"dco: no band holds {target / 1e9:.4f} GHz")
    return best[0], int(round(best[1]))


# --- dco: impulse sensitivity and the noise at the cycle's bias points ----------------------------
def dco_kick_deck(ctx, c, f, kicks, stop_ns, tag, saves="vd v(la) v(lb)"):
    vdd = vdd_of(ctx)
    lines = [dco_codes(c, f)]
    if kicks:
        # trapezoids 10 ps up, 10 ps flat, 10 ps down: charge = I x 20 ps, into la and out of lb
        amp = KICK_Q / 20e-12
        pts = ["0 0"]
        for tk in kicks:
            pts += [f"{tk - 15e-12:.6e} 0", f"{tk - 5e-12:.6e} {amp:.6e}", f"{tk + 5e-12:.6e} {amp:.6e}",
                    f"{tk + 15e-12:.6e} 0"]
        lines.append("ikick lb la pwl(" + " ".join(pts) + ")")
    deck = DCO_HEAD.format(title=f"model: dco {tag}", ics=runner.block_ics("quad", "xquad"),
                           sources="\n".join(lines))
    deck += (".control\nset filetype=binary\nlet tm = tmax\ntran 1p {:.4f}n 0 $&tm\n"
             "let vd = v(la) - v(lb)\nwrite {}.raw {}\necho \"done = 1\"\n.endc\n.end\n").format(stop_ns, tag, saves)
    ctx.ngspice(deck, tag)
    data = rawfile.read(ctx.dir / f"{tag}.raw")
    return data


def dco_isf(ctx, c, f):
    """h(x) = d phase (rad at the DCO) / d charge (C) of a differential kick at x of the cycle,
    and the tank voltages there."""
    t0_ns = START_NS + 6.0
    stop = t0_ns + KICKS * KICK_SPACING_NS + 2.0
    ref = dco_kick_deck(ctx, c, f, [], stop, "model_dco_free", saves="vd v(la) v(lb) v(ip) v(in)")
    t = ref["time"]
    cross = rawfile.rising_crossings(t, ref["vd"], 0.0)
    period = float(np.median(np.diff(cross[cross > t0_ns * 1e-9])))
    kicks, phases = [], []
    for i in range(KICKS):
        x = i / KICKS
        base = cross[np.searchsorted(cross, (t0_ns + i * KICK_SPACING_NS) * 1e-9)]
        kicks.append(base + x * period)
        phases.append(x)
    kicked = dco_kick_deck(ctx, c, f, kicks, stop, "model_dco_kicked")
    cross_k = rawfile.rising_crossings(kicked["time"], kicked["vd"], 0.0)
    n = min(len(cross), len(cross_k))
    if abs(len(cross) - len(cross_k)) > 1:
        raise runner.BenchError("dco kicks: the kicked run lost or gained a cycle")
    shift = cross_k[:n] - cross[:n]
    tc = cross[:n]

    def plateau(a, b):
        sel = (tc > a) & (tc < b)
        if sel.sum() < 3:
            raise runner.BenchError("dco kicks: too few crossings on a plateau")
        return float(np.mean(shift[sel]))
    h = []
    for i, tk in enumerate(kicks):
        before = plateau(tk - KICK_SPACING_NS * 1e-9 * 0.45, tk - 0.1e-9)
        after = plateau(tk + 2.0e-9, tk + KICK_SPACING_NS * 1e-9 - 0.1e-9)
        dphi = -2 * math.pi * (after - before) / period        # later crossings: phase lag
        h.append(dphi / KICK_Q)
    # tank voltages at each phase, from a steady cycle of the free run
    tm = cross[np.searchsorted(cross, (t0_ns + 10) * 1e-9)]
    v_la = np.interp([tm + x * period for x in phases], t, ref["la"])
    v_lb = np.interp([tm + x * period for x in phases], t, ref["lb"])
    swing = float(np.max(ref["vd"][t > tm]) - np.min(ref["vd"][t > tm]))
    late = t > tm
    slope_i = crossing_slope(t[late], ref["ip"][late] - ref["in"][late], 0.0, rising=True)
    return np.array(phases), np.array(h), v_la, v_lb, 1 / period, swing, slope_i


NOISE_DECK = """model: dco noise at the cycle's bias points
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
ib vdd ib 100u
{codes}
{tank}
* the tank nodes held at the cycle's voltages; the noise is the current into these sources,
* differential mode (i_la - i_lb) / 2, read as a voltage of 1 V/A
va la 0 dc 1.2
vb lb 0 dc 1.2
h1 n1 0 va 0.5
h2 nout n1 vb -0.5
vdum dum 0 dc 0 ac 1
rdum dum 0 1k
* 1 TOhm from every node to ground: at ff the operating point met a singular matrix at the
* dco's node ngt (not run since)
.option rshunt=1e12
.control
{body}
.endc
.end
"""


def dco_noise_sources(ctx, c, f, v_la, v_lb, f_dco, f_off):
    """Differential noise current PSD (A^2/Hz) of the DCO's devices at each bias point, at the
    offset (flicker and white) and at the carrier (white), and of the coil at the carrier."""
    vdd = vdd_of(ctx)
    codes = dco_codes(c, f)
    body = []
    for i, (a, b) in enumerate(zip(v_la, v_lb)):
        body += [f"alter va dc = {a:.6f}", f"alter vb dc = {b:.6f}",
                 f"noise v(nout) vdum lin 2 {f_off:.6e} {f_dco:.6e}",
                 f"let sa = noise{2 * i + 1}.onoise_spectrum",
                 f"let s_off = sa[0]^2", f"let s_car = sa[1]^2",
                 f'echo "soff{i} = $&s_off"', f'echo "scar{i} = $&s_car"']
    dev = NOISE_DECK.format(codes=codes, tank="xdco vdd 0 outp outn la lb ct ib en c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 dco",
                            body="\n".join(body))
    figs = ctx.ngspice(dev, "model_dco_noise")
    s_off = np.array([figs[f"soff{i}"] for i in range(len(v_la))])
    s_car = np.array([figs[f"scar{i}"] for i in range(len(v_la))])
    coil = NOISE_DECK.format(codes="", tank="xcoil la lb ct coil\nvct ct 0 {vdd}",
                             body="\n".join([f"alter va dc = {vdd:.4f}", f"alter vb dc = {vdd:.4f}",
                                             f"noise v(nout) vdum lin 2 {f_off:.6e} {f_dco:.6e}",
                                             "let sa = noise1.onoise_spectrum", "let s_car = sa[1]^2",
                                             'echo "scoil = $&s_car"']))
    s_coil = ctx.ngspice(coil, "model_coil_noise")["scoil"]
    if not (np.all(s_off > 0) and np.all(s_car > 0) and s_coil > 0):
        raise runner.BenchError("dco noise: a noise density of zero (the noise analysis gave nothing)")
    return s_off, s_car, s_coil


def dco_phase_noise(h, s_off, s_car, s_coil, f_off):
    """L at I and Q (free-running DCO / 2), as white_c / f^2 + flicker_c / f^3 (architecture section
    6): white: mean(h^2 S_white) / (2 w^2); flicker: mean(h sqrt(S_1/f))^2 / (2 w^2), S_1/f the
    devices' excess at the offset over their carrier-frequency noise."""
    s_white = s_car + s_coil
    s_flick = np.maximum(s_off - s_car, 0.0)
    w = 2 * math.pi * f_off
    l_white_dco = float(np.mean(h ** 2 * s_white)) / (2 * w ** 2)
    l_flick_dco = float(np.mean(h * np.sqrt(s_flick))) ** 2 / (2 * w ** 2)
    # at I and Q: divided by two, -6 dB
    white_c = l_white_dco / 4 * f_off ** 2
    flicker_c = l_flick_dco / 4 * f_off ** 3
    return white_c, flicker_c, l_white_dco, l_flick_dco


# --- dtc -------------------------------------------------------------------------------------------
DTC_DECK = """model: dtc delay against code, one code a reference period
vdd vdd 0 {{vdd}}
* the DTC's current from the bias block, as in the loop: its gain follows the current
ven en 0 {{vdd}}
xbias vdd 0 en ibc ibq ibm ibias bias
vbc ibc 0 0.55
vbq ibq 0 0.55
vbm ibm 0 0.55
vin in_src 0 pulse(0 {{vdd}} 1n 20p 20p 4.98n 10n)
{reference}
{sources}
xdut vdd 0 in out d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 ibias dtc
* the sampler's clock input and wire
cl out 0 10f
.control
let tm = tmax
tran 1p {tstop:.6e} 0 $&tm
let vh = {vh}
{meas}
.endc
.end
"""


def dtc_table(ctx):
    """The delay of every code (DTC_CODES measured, straight between them), the check codes' error,
    the delay's sensitivity to the current at its ibias pin (s/A) at full code (two more edges at
    1023, the second with DTC_STEP_A more current into the pin), and whether the table rises at
    every measured code."""
    vdd = vdd_of(ctx)
    codes = [0, 0] + DTC_CODES + DTC_CHECKS + [1023, 1023]     # two warm-up edges at code 0
    first, period, load_after = 1e-9, 10e-9, 6.5e-9
    t_step = first + (len(codes) - 2) * period + 6e-9       # after the last edge but one
    lines = [f"istep vdd ibias pwl(0 0 {t_step:.6e} 0 {t_step + 0.5e-9:.6e} {DTC_STEP_A:.6e})"]
    for bit in range(10):
        level = [(c >> bit) & 1 for c in codes]
        pts = [f"0 {vdd * (1 - level[0]):.4g}"]
        for j in range(1, len(codes)):
            if level[j] != level[j - 1]:
                t = first + (j - 1) * period + load_after
                pts += [f"{t:.6e} {vdd * (1 - level[j - 1]):.4g}",
                        f"{t + CODE_EDGE_S:.6e} {vdd * (1 - level[j]):.4g}"]
        lines.append(f"vd{bit}_n d{bit}_n 0 pwl(" + " ".join(pts) + ")")
        lines.append(boundary.logic_out(f"d{bit}", f"d{bit}_n", f"d{bit}"))
    lines.append(output_cells())
    meas = []
    for j in range(1, len(codes) + 1):
        meas += [f"meas tran tin{j} when v(in)=vh rise={j}", f"meas tran tout{j} when v(out)=vh rise={j}",
                 f"let dl{j} = (tout{j} - tin{j}) * 1e12", f'echo "dly{j} = $&dl{j}"']
    tstop = first + (len(codes) - 1) * period + 4e-9
    deck = DTC_DECK.format(sources="\n".join(lines), tstop=tstop, vh=f"{vdd / 2:.4f}", meas="\n".join(meas),
                           reference=boundary.reference_in("in_src", "in", supply="vddl"))
    figs = ctx.ngspice(deck, "model_dtc")
    delays = {}
    for j, c in enumerate(codes, start=1):
        if j > 2:
            delays.setdefault(c, figs[f"dly{j}"] * 1e-12)
    xs = np.array(DTC_CODES, dtype=float)
    ys = np.array([delays[c] for c in DTC_CODES])
    # a DTC that is not monotonic is carried as measured (its INL goes into the spur); only a
    # delay that does not grow over the range is no DTC at all
    if not ys[-1] > ys[0]:
        raise runner.BenchError("dtc: the delay at full code is not above code 0's")
    monotonic = bool(np.all(np.diff(ys) > 0))
    table = np.interp(np.arange(1024), xs, ys)
    check_err = max(abs(np.interp(c, xs, ys) - delays[c]) for c in DTC_CHECKS)
    n = len(codes)
    sensitivity = (figs[f"dly{n}"] - figs[f"dly{n - 1}"]) * 1e-12 / DTC_STEP_A
    # a DTC whose ramp runs from a resistor takes nothing from its pin, so this may read zero
    if not math.isfinite(sensitivity):
        raise runner.BenchError(f"dtc: no delay sensitivity to the bias current ({sensitivity} s/A)")
    return table, check_err, sensitivity, monotonic


# --- bbpd ------------------------------------------------------------------------------------------
def bbpd_offset(ctx):
    vdd = vdd_of(ctx)
    edge, period, t0 = 30e-12, 10e-9, 5e-9
    steps = np.arange(-10.0, 10.0001, 0.5) * 1e-12
    leads = []
    for a, b in zip(steps, steps[::-1]):              # ends alternate: each decision differs from the last
        leads += [a, b]
    leads = leads[: len(steps)]
    clk = [t0 + k * period for k in range(len(leads) + 1)]
    data = [clk[k] - leads[k] for k in range(len(leads))]

    def pulses(rises):
        pts = [(0.0, 0)]
        for r in rises:
            pts += [(r - edge / 2, 0), (r + edge / 2, 1), (r + period / 2 - edge / 2, 1), (r + period / 2 + edge / 2, 0)]
        return "pwl(" + " ".join(f"{t:.6e} {vdd * lv:.4g}" for t, lv in pts) + ")"
    meas = []
    for k in range(len(leads)):
        meas += [f"meas tran e{k} find v(early) at={clk[k] + 1e-9:.6e}", f'echo "early{k} = $&e{k}"']
    deck = "\n".join([
        "model: bbpd decision against the lead",
        "vdd vdd 0 {vdd}",
        "rbleed vdd 0 100k",
        f"vd data 0 {pulses(data)}",
        f"vc clk 0 {pulses(clk[:-1])}",
        "xdut vdd 0 data clk early bbpd",
        "cl early 0 5f",
        ".control",
        "let tm = tmax",
        f"tran 1p {clk[-1]:.6e} 0 $&tm",
        *meas,
        ".endc",
        ".end"])
    figs = ctx.ngspice(deck, "model_bbpd")
    pairs = sorted((leads[k], figs[f"early{k}"] > vdd / 2) for k in range(len(leads)))
    ones = [l for l, e in pairs if e]
    zeros = [l for l, e in pairs if not e]
    # the flip point, and the width over which the decision depends on the one before (memory)
    if not ones or not zeros:
        raise runner.BenchError("bbpd: early never flips over +-10 ps")
    hysteresis = max(0.0, max(zeros) - min(ones))
    if hysteresis > 5e-12:
        raise runner.BenchError(f"bbpd: the decision depends on the last one over {hysteresis * 1e12:.1f} ps "
                                f"(zeros to {max(zeros) * 1e12:.2f} ps, ones from {min(ones) * 1e12:.2f} ps)")
    return (max(zeros) + min(ones)) / 2, hysteresis


# --- arithmetic of the noise figures -----------------------------------------------------------
def crossing_slope(t, v, level, rising=True):
    """Mean |dv/dt| (V/s) of v where it crosses level in one direction, from the two points about
    each crossing."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    s = v - level if rising else level - v
    k = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    if k.size < 2:
        raise runner.BenchError(f"fewer than two crossings of {level:.4g} V to take a slope from")
    return float(np.mean(np.abs((v[k + 1] - v[k]) / (t[k + 1] - t[k]))))


def value_at(t, v, times):
    """Mean of v at the given instants (linear between points)."""
    if len(times) < 2:
        raise runner.BenchError("fewer than two instants to read a switching point at")
    return float(np.mean(np.interp(times, t, v)))


def integrated_rms(f, density):
    """sqrt of the integral of density^2 over f (trapezoidal); density one-sided, unit/sqrt(Hz)."""
    f, a = np.asarray(f, dtype=float), np.asarray(density, dtype=float)
    if f.size < 2 or f.shape != a.shape or np.any(np.diff(f) <= 0) or not np.all(np.isfinite(a)) or np.any(a < 0):
        raise runner.BenchError("a noise spectrum that is missing, unordered or not finite")
    return float(math.sqrt(np.trapezoid(a ** 2, f)))


def floor_dbc(sigma_s, f_lo):
    """Phase-noise floor at I and Q of white edge jitter sigma_s on every rising edge (one sample
    a period): S_phi = 2 (2 pi f_LO sigma)^2 / f_LO one-sided, L = S_phi / 2."""
    if not sigma_s > 0:
        raise runner.BenchError(f"edge jitter {sigma_s} s: no noise measured")
    return 10 * math.log10((2 * math.pi * f_lo * sigma_s) ** 2 / f_lo)


def spectrum(fig, tag):
    """The (f, density) pairs that bbpd's spectrum_lines echoed as TAGfK / TAGnK."""
    f, a, k = [], [], 0
    while f"{tag}f{k}" in fig:
        f.append(fig[f"{tag}f{k}"])
        a.append(fig[f"{tag}n{k}"])
        k += 1
    if k < 2:
        raise runner.BenchError(f"no {tag} spectrum in the log")
    return np.array(f), np.array(a)


def pair_delays(pairs):
    """{(n_prev, n): s} less their mean, and their spread (s); every pair of 23..26 is needed."""
    wanted = {(a, b) for a in range(23, 27) for b in range(23, 27)}
    if set(pairs) != wanted:
        raise runner.BenchError(f"mmd pair delays: {sorted(wanted - set(pairs))} missing")
    mean = float(np.mean(list(pairs.values())))
    return {k: v - mean for k, v in pairs.items()}, max(pairs.values()) - min(pairs.values())


def bias_into_dco(f, s_i, df_di, transfer):
    """L(f) at I and Q (1/Hz) of a bias current noise s_i (A^2/Hz) at the DCO's ibias pin:
    frequency noise S_f = s_i (df/dI)^2 |H(f) / H(0)|^2 at the DCO, L = S_f / (2 f^2), then / 4 at I
    and Q. transfer: the tail current over the pin current at f."""
    f, s_i, transfer = (np.asarray(x, dtype=float) for x in (f, s_i, transfer))
    h = np.abs(transfer) / abs(transfer[0])
    return s_i * df_di ** 2 * h ** 2 / (2 * f ** 2) / 4


def dco_frequency(fig, tag):
    if f"tp_{tag}" not in fig:
        raise runner.BenchError(f"dco {tag}: no period measured")
    return DCO_PERIODS / fig[f"tp_{tag}"]


# --- the sampler's input noise -----------------------------------------------------------------
def bbpd_noise(ctx, offset):
    """Bench bbpd's .noise at the decision instant (benches/bbpd.py), over the stages' slopes in a
    short transient whose second lead sits at this corner's flip point."""
    vdd = vdd_of(ctx)
    deck = bbpd_bench.sampler_deck([offset - 20e-12, offset + 0.2e-12], "model: bbpd slopes at the flip point",
                                   vdd, slope_cycle=1)
    slopes, t_int = bbpd_bench.noise_inputs(ctx.ngspice(deck, "model_bbpd_slopes"), vdd)
    return bbpd_bench.noise(ctx, vdd, t_int, slopes)


# --- the mmd: ratio-pair delays and the added jitter ---------------------------------------------
MMD_NODES = ("xdut.q1p", "xdut.q1n", "xdut.xrt.xs.y", "xdut.zr")
MMD_EDGE_DECK = """model: mmd {stage}: its drive and current noise at the output's crossing
vdd vdd 0 {{vdd}}
{holds}
vout out 0 dc {{vdd/2}}
hsense nz 0 vout 1
{devices}
.control
op
let idrive = i(vout)
echo "idrive = $&idrive"
noise v(nz) vhold0 dec 20 1e3 1e11
{spectrum}
.endc
.end
"""


def mmd_devices(text, subckt, names, nodes, params=None):
    """The lines of the named kit devices of one subcircuit of analog/mmd.sp, their four terminals
    renamed by nodes (a terminal not named there must be vdd) and their parameters filled in."""
    inside, found = False, {}
    for line in text.splitlines():
        head = line.split()
        if head[:2] == [".subckt", subckt]:
            inside = True
        elif head[:1] == [".ends"]:
            inside = False
        elif inside and head and head[0] in names:
            terms = [nodes.get(n, n) for n in head[1:5]]
            if any(n not in nodes.values() and n != "vdd" for n in terms):
                raise runner.BenchError(f"analog/mmd.sp: {head[0]} has a terminal the stage does not hold: {head}")
            body = " ".join(head[5:])
            for key, value in (params or {}).items():
                body = body.replace("{" + key + "}", value)
            found[head[0]] = " ".join([head[0]] + terms + [body])
    if set(found) != set(names):
        raise runner.BenchError(f"analog/mmd.sp: {sorted(set(names) - set(found))} not found in {subckt}")
    return [found[n] for n in names]


def edge_jitter(f, density, window_s, current):
    """Timing noise of an edge that a current charges through its crossing: the current's noise
    (A/sqrt(Hz), one-sided) integrated over the time the edge takes to its crossing,
    sigma_Q^2 = int S_I(f) (sin(pi f T) / (pi f))^2 df, over the current."""
    f, a = np.asarray(f, dtype=float), np.asarray(density, dtype=float)
    if not (window_s > 0 and abs(current) > 0):
        raise runner.BenchError(f"edge noise: window {window_s} s, current {current} A")
    integrated_rms(f, a)                                 # the spectrum's own checks
    window = (np.sin(np.pi * f * window_s) / (np.pi * f)) ** 2
    return float(math.sqrt(np.trapezoid(a ** 2 * window, f))) / abs(current)


def mmd_measure(ctx):
    """Bench loop_settle's mmd deck (benches/loop_settle.py) with the retiming path's nodes saved:
    the pair delays, and each stage's switching point and output slope for the jitter decks."""
    vdd = vdd_of(ctx)
    ratios, second = settle.mmd_sequence()
    deck = settle.mmd_deck(ctx, ratios)
    nodes = " ".join(f"v({n})" for n in MMD_NODES)
    for old in ("save v(ckdiv) v(xdut.fo1)", "wrdata mmd_pairs.dat v(ckdiv) v(xdut.fo1)"):
        if deck.count(old) != 1:
            raise runner.BenchError(f"loop_settle's mmd deck no longer holds '{old}'")
        deck = deck.replace(old, f"{old} {nodes}")
    ctx.ngspice(deck, "model_mmd_pairs")
    t, cols = mmd_bench.read(ctx.dir / "mmd_pairs.dat")
    if len(cols) != 2 + len(MMD_NODES):
        raise runner.BenchError(f"mmd deck: {len(cols)} waveforms written, {2 + len(MMD_NODES)} wanted")
    t = np.asarray(t)
    ckdiv, fo1, q1p, q1n, y, zr = (np.asarray(c) for c in cols)
    fit = settle.mmd_analyse(t, ckdiv, fo1, vdd, ratios, second)
    body = t > mmd_bench.T_RESET + 20 * settle.T_I
    t, ckdiv, fo1, q1p, q1n, y, zr = (a[body] for a in (t, ckdiv, fo1, q1p, q1n, y, zr))
    fo1_up = np.asarray(mmd_bench.crossings(t, fo1, vdd / 2, True))
    zr_down = np.asarray(mmd_bench.crossings(t, zr, vdd / 2, False))
    ck_up = np.asarray(mmd_bench.crossings(t, ckdiv, vdd / 2, True))
    # each stage: its devices, its output, its inputs' levels as its output crosses vdd / 2, and
    # the output's slope there
    fit["stages"] = {
        "conv": {"subckt": "mmd", "devices": ("xva", "xvd", "xvm", "xvb"),
                 "nodes": {"fo1": "out", "q1p": "q1p", "q1n": "q1n", "cd": "cd", "vss": "0"},
                 "holds": {"q1p": value_at(t, q1p, fo1_up), "q1n": value_at(t, q1n, fo1_up)},
                 "slope": crossing_slope(t, fo1, vdd / 2, True)},
        "retime": {"subckt": "mmd_s23", "devices": ("xp3", "xn3", "xn4"),
                   "nodes": {"z": "out", "y": "y", "ck": "ck", "n3": "n3", "vss": "0"},
                   "holds": {"ck": value_at(t, fo1, zr_down), "y": value_at(t, y, zr_down)},
                   "slope": crossing_slope(t, zr, vdd / 2, False)},
        "out": {"subckt": "mmd", "devices": ("xop", "xon"), "nodes": {"ckdiv": "out", "zr": "zr", "vss": "0"},
                "holds": {"zr": value_at(t, zr, ck_up)}, "slope": crossing_slope(t, ckdiv, vdd / 2, True)},
    }
    return fit


def mmd_jitter(ctx, stages):
    """Each stage of the retiming path (the converter, the retiming flop's output stage, the output
    inverter) on its own: its inputs held at their levels of the output's crossing in the ratio-pair
    deck, its output held at vdd / 2; the current that drives the edge and its noise there, over
    the time the edge takes to that level at its slope (edge_jitter). The parts add in power."""
    vdd = vdd_of(ctx)
    text = (ctx.root / "analog" / "mmd.sp").read_text()
    wn3 = re.search(r"^xrt\s.*\bwn3=(\S+)", text, re.MULTILINE)
    if not wn3:
        raise runner.BenchError("analog/mmd.sp: the retiming flop xrt and its wn3 not found")
    parts = {}
    for name, stage in stages.items():
        devices = mmd_devices(text, stage["subckt"], stage["devices"], stage["nodes"], {"wn3": wn3.group(1)})
        holds = [f"vhold{i} {node} 0 dc {level:.6f}" + (" ac 1" if i == 0 else "")
                 for i, (node, level) in enumerate(stage["holds"].items())]
        deck = MMD_EDGE_DECK.format(stage=name, holds="\n".join(holds), devices="\n".join(devices),
                                    spectrum="\n".join(bbpd_bench.spectrum_lines("on")))
        fig = ctx.ngspice(deck, f"model_mmd_edge_{name}", extra=".option sparse")   # KLU breaks .noise
        parts[name] = edge_jitter(*spectrum(fig, "on"), vdd / 2 / stage["slope"], fig["idrive"])
    return parts


# --- the quad's floor ------------------------------------------------------------------------
QUAD_NOISE_DECK = """model: quad I noise at its crossing
vdd vdd 0 {vdd}
ven en 0 {vdd}
xbias vdd 0 en ibc ibq ibm ibd bias
vbc ibc 0 0.55
vbm ibm 0 0.55
vbd ibd 0 0.55
vckp ckp 0 {vdd}
vckn ckn 0 {vdd}
xquad vdd 0 ckp ckn ip in qp qn ibq quad
cip ip 0 180f
cin in 0 180f
cqp qp 0 180f
cqn qn 0 180f
* the master tracking (clock fully on its sense pair), its data (the slave's outputs) held
* balanced: the master's outputs and the I buffer sit at their crossing
vgp xquad.gp 0 dc {0.75*vdd+0.3} ac 1
vgn xquad.gn 0 dc {0.75*vdd-0.3}
vsp xquad.sp 0 dc {vdd-0.36}
vsn xquad.sn 0 dc {vdd-0.36}
.control
op
let imbalance = v(ip) - v(in)
echo "imbalance_v = $&imbalance"
noise v(ip,in) vgp dec 20 1e3 1e11
"""


def quad_floor(ctx, slope_i, f_lo):
    """The quad's floor at I: the I buffer's differential output noise with the master latch and
    the buffer at their crossing, integrated, over I's differential slope at its zero crossing with
    the quad on the DCO (the free run): white jitter on every rising edge, as a floor."""
    deck = QUAD_NOISE_DECK + "\n".join(bbpd_bench.spectrum_lines("on")) + "\n.endc\n.end\n"
    fig = ctx.ngspice(deck, "model_quad_noise", extra=".option sparse")
    if abs(fig["imbalance_v"]) > 0.01:
        raise runner.BenchError(f"quad noise: I is off its crossing by {fig['imbalance_v']} V")
    sigma = integrated_rms(*spectrum(fig, "on")) / slope_i
    return floor_dbc(sigma, f_lo), sigma


# --- the bias block's noise into the DCO's tail and the DTC -------------------------------------
BIAS_NOISE_DECK = """model: the bias block's current noise at the DCO's and the DTC's inputs
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
xbias vdd 0 en bdco ibq ibm bdtc bias
vbq ibq 0 0.55
vbm ibm 0 0.55
* each output into its block's own input, read by a 0 V source
vsdco bdco ibdco 0
vsdtc bdtc ibdtc 0
{codes}
xdco vdd 0 outp outn la lb ct ibdco en c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 dco
* the tank held at vdd: the tail current is the current out of va and vb
va la 0 {{vdd}}
vb lb 0 {{vdd}}
vin in 0 {{vdd}}
{dcodes}
xdtc vdd 0 in out d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 ibdtc dtc
cl out 0 10f
* the transfer from the DCO's pin current to its tail current
iac 0 ibdco dc 0 ac 1
hdco ndco 0 vsdco 1
hdtc ndtc 0 vsdtc 1
.option rshunt=1e12
.control
op
noise v(ndco) iac dec 10 10 1e9
{sdco}
noise v(ndtc) iac dec 10 10 1e9
{sdtc}
ac dec 10 10 1e9
let tail = mag(i(va) + i(vb))
let k = 0
while k < length(tail)
let hh = tail[k]
echo "ht$&k = $&hh"
let k = k + 1
end
.endc
.end
"""


def bias_noise(ctx, c, f):
    """The bias block's output current noise (A^2/Hz) at the DCO's and the DTC's ibias pins, each
    into its block, and the DCO's tail current over its pin current, on one frequency grid."""
    vdd = vdd_of(ctx)
    codes = dco_codes(c, f)
    dcodes = boundary.static_lines([f"d{k}" for k in range(10)], [1] * 10)
    deck = BIAS_NOISE_DECK.format(codes=codes, dcodes=dcodes,
                                  sdco="\n".join(bbpd_bench.spectrum_lines("odco")),
                                  sdtc="\n".join(bbpd_bench.spectrum_lines("odtc", "noise3")))
    fig = ctx.ngspice(deck, "model_bias_noise", extra=".option sparse")
    f_dco, a_dco = spectrum(fig, "odco")
    f_dtc, a_dtc = spectrum(fig, "odtc")
    h = np.array([fig.get(f"ht{k}", float("nan")) for k in range(len(f_dco))])
    if not (np.array_equal(f_dco, f_dtc) and np.all(np.isfinite(h)) and np.all(h > 0)):
        raise runner.BenchError("bias noise: the spectra and the tail's transfer are not on one grid")
    return f_dco, a_dco ** 2, a_dtc ** 2, h


# --- the DCO's frequency at other temperatures and bias currents ---------------------------------
DCO_PERIODS = 100
DCO_FROM_NS = 14.0
TEMPS_C = (-40.0, 27.0, 85.0)
BIAS_STEP_A = 20e-6            # 20 % of ibias_dco: far above the run's frequency resolution


def dco_short(ctx, c, f, tag, temp=None, extra_a=0.0):
    """The DCO (with the quad, both from the bias block) at band c and fine f: its frequency over
    DCO_PERIODS cycles from DCO_FROM_NS, at another temperature or with extra current into its pin."""
    vdd = vdd_of(ctx)
    lines = [dco_codes(c, f)]
    if temp is not None:
        lines.append(f".temp {temp:g}")
    if extra_a:
        lines.append(f"iextra vdd ib dc {extra_a:.6e}")
    deck = DCO_HEAD.format(title=f"model: dco {tag}", ics=runner.block_ics("quad", "xquad"),
                           sources="\n".join(lines))
    stop = DCO_FROM_NS + DCO_PERIODS * 1e9 / F_DCO_18 * 1.1 + 1.0
    deck += (".control\nlet tm = tmax\ntran 1p {stop:.4f}n 0 $&tm\nlet vd = v(la) - v(lb)\n"
             "meas tran tp_{tag} trig vd val=0 rise=1 td={td}n targ vd val=0 rise={n} td={td}n\n"
             "echo \"tp_{tag} = $&tp_{tag}\"\n.endc\n.end\n").format(stop=stop, tag=tag, td=DCO_FROM_NS,
                                                                  n=DCO_PERIODS + 1)
    return dco_frequency(ctx.ngspice(deck, f"model_dco_{tag}"), tag)


def corner_temp(ctx):
    if ctx.temp is not None:
        return ctx.temp
    for line in Path(ctx.header).read_text().splitlines():
        if line.strip().lower().startswith(".temp"):
            return float(line.split()[1])
    raise runner.BenchError("no temperature in the corner's header")


def dco_over_temperature(ctx, c, f, f_here):
    """The DCO's frequency at -40, 27 and 85 C at this corner's process and supply (the corner's
    own temperature is f_here); returns temperatures and frequencies, ascending."""
    here = corner_temp(ctx)
    temps = {here: f_here}
    for t in TEMPS_C:
        if all(abs(t - k) > 1.0 for k in temps):
            temps[t] = dco_short(ctx, c, f, f"temp_{'m' if t < 0 else ''}{abs(int(t))}", temp=t)
    order = sorted(temps)
    if order[0] > TEMPS_C[0] or order[-1] < TEMPS_C[-1]:
        raise runner.BenchError(f"dco over temperature: {order} does not cover -40 to 85 C")
    return order, [temps[t] for t in order]
# --- the RTL's hops beside the model's ------------------------------------------------------------
RTL_HOPS = {"gear": ["-DCASE=2"], "fixed": ["-DCASE=4", "-DCH_FROM=11"]}
HOP_AGREE_US = 0.5


def rtl_hops(ctx):
    """The RTL cases of the hop 11 -> 26 (tests/rtl/tb_logic.sv, cases 2 and 4, the fixed one from
    channel 11), at regs' reset gains, on plant_bands with the band counter at the DCO's phase as
    the model's plant has it: hop_us from each case's RESULT line."""
    work = ctx.dir / "rtl"
    work.mkdir(exist_ok=True)
    sources = sorted(str(s) for s in (ROOT / "rtl").glob("*.sv")) + [
        str(ROOT / "benches" / "belfry_cosim.sv")] + [
        str(ROOT / "tests" / "rtl" / n) for n in ("plant.sv", "plant_bands.sv", "tb_logic.sv")]
    figures = {}
    for mode, defines in RTL_HOPS.items():
        exe = work / f"hop_{mode}.vvp"
        build = subprocess.run(["iverilog", "-g2012", "-s", "tb_logic", "-o", str(exe), *defines,
                                "-DCNT_DCO=1", *sources], capture_output=True, text=True)
        if build.returncode:
            raise runner.BenchError(f"rtl hop {mode}: build failed: {build.stderr[-400:]}")
        out = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True, cwd=work)
        (work / f"hop_{mode}.log").write_text(out.stdout + out.stderr)
        found = re.search(r"^RESULT (PASS|FAIL) hop_us=([0-9.]+)", out.stdout, re.M)
        if not found:
            raise runner.BenchError(f"rtl hop {mode}: no hop_us in the case's RESULT line")
        figures[f"rtl_hop_{mode}_us"] = float(found.group(2))
        figures[f"rtl_hop_{mode}_pass"] = 1 if found.group(1) == "PASS" else 0
    return figures


# --- the whole bench -----------------------------------------------------------------------------
def run(ctx):
    figures = {}
    f_top, f_bot = dco_band_table(ctx)
    c18, w18 = band_for(f_top, f_bot, F_DCO_18)
    phases, h, v_la, v_lb, f_dco, swing, slope_i = dco_isf(ctx, c18, w18)
    f_off = 3.5e6
    s_off, s_car, s_coil = dco_noise_sources(ctx, c18, w18, v_la, v_lb, f_dco, f_off)
    white_c, flicker_c, lw, lf = dco_phase_noise(h, s_off, s_car, s_coil, f_off)
    dtc_delay, dtc_check, dtc_di, dtc_monotonic = dtc_table(ctx)
    import dtc as dtc_bench                         # benches/dtc.py: the same decks, this corner
    dtc_noise = dtc_bench.jitter(ctx)
    offset, hysteresis = bbpd_offset(ctx)
    sampler = bbpd_noise(ctx, offset)

    # the divider, the quad and the bias block
    mmd = mmd_measure(ctx)
    if mmd["ratio_errors"]:
        raise runner.BenchError(f"mmd: {mmd['ratio_errors']} divisions of the wrong length")
    pairs, spread = pair_delays(mmd["pairs"])
    mmd_parts = mmd_jitter(ctx, mmd["stages"])
    mmd_sigma = math.sqrt(sum(v ** 2 for v in mmd_parts.values()))
    f_lo = F_DCO_18 / 2
    quad_dbc, quad_sigma = quad_floor(ctx, slope_i, f_lo)
    f_base = dco_short(ctx, c18, w18, "base")
    f_more = dco_short(ctx, c18, w18, "bias_step", extra_a=BIAS_STEP_A)
    df_di = (f_more - f_base) / BIAS_STEP_A
    f_noise, s_dco, s_dtc, tail = bias_noise(ctx, c18, w18)
    l_bias_dco = bias_into_dco(f_noise, s_dco, df_di, tail)
    # the DTC's delay moves with its current in proportion to the ramp's length: at mid code as its
    # thermal jitter is taken
    dd_di = dtc_di * dtc_delay[512] / dtc_delay[1023]
    t_bias_dtc = s_dtc * dd_di ** 2
    temps, f_temps = dco_over_temperature(ctx, c18, w18, f_base)

    params = {
        "corner": ctx.corner,
        "f_top_hz": f_top.tolist(), "f_bot_hz": f_bot.tolist(),
        "dco_white_c": white_c, "dco_flicker_c": flicker_c,
        "dtc_delay_s": dtc_delay.tolist(),
        "dtc_jitter_fs_s": dtc_noise["jitter_ps"] * 1e-12,
        "bbpd_offset_s": offset,
        "bbpd_noise_s": sampler["noise_ps"] * 1e-12,
        "mmd_jitter_s": mmd_sigma,
        "mmd_pair_delay_s": [[a, b, v] for (a, b), v in sorted(pairs.items())],
        "quad_floor_dbc": quad_dbc,
        "bias_f_hz": f_noise.tolist(),
        "bias_dco_l": l_bias_dco.tolist(),
        "bias_dtc_s2_hz": t_bias_dtc.tolist(),
        "dco_temp_c": temps, "dco_temp_hz": f_temps,
    }
    (ctx.dir / "model_params.json").write_text(json.dumps(params))
    np.savetxt(ctx.dir / "dco_isf.txt", np.column_stack([phases, h, v_la, v_lb, s_off, s_car]),
               header="x h_rad_per_c v_la v_lb s_off_a2hz s_car_a2hz")
    at_off = lambda s: float(np.interp(math.log(f_off), np.log(f_noise), s))
    figures.update({
        "band_c18": c18, "fine_c18": w18, "kdco_khz": (f_top[c18] - f_bot[c18]) / 63 / 1e3,
        "top_step_mhz": (f_top[0] - f_top[1]) / 1e6,
        "dco_swing_vpp": swing, "isf_h_rms": float(np.sqrt(np.mean(h ** 2))),
        "isf_h_mean": float(np.mean(h)),
        "dco_pn_3p5m_dbc": 10 * math.log10((lw + lf) / 4),
        "dco_pn_flicker_3p5m_dbc": 10 * math.log10(max(lf / 4, 1e-30)),
        "coil_noise_pa2hz": s_coil * 1e24,
        "dtc_lsb_ps": (dtc_delay[-1] - dtc_delay[0]) / 1023 * 1e12,
        "dtc_range_ns": (dtc_delay[-1] - dtc_delay[0]) * 1e9,
        "dtc_delay0_ns": dtc_delay[0] * 1e9,
        "dtc_check_err_ps": dtc_check * 1e12,
        "dtc_monotonic": 1.0 if dtc_monotonic else 0.0,
        "dtc_jitter_ps": dtc_noise["jitter_ps"],
        "bbpd_offset_ps": offset * 1e12,
        "bbpd_memory_ps": hysteresis * 1e12,
        "bbpd_noise_ps": sampler["noise_ps"],
        "bbpd_noise_data_ps": sampler["noise_data_ps"],
        "bbpd_noise_clk_ps": sampler["noise_clk_ps"],
        "bbpd_noise_sa_ps": sampler["noise_sa_ps"],
        "mmd_jitter_ps": mmd_sigma * 1e12,
        "mmd_jitter_conv_ps": mmd_parts["conv"] * 1e12,
        "mmd_jitter_retime_ps": mmd_parts["retime"] * 1e12,
        "mmd_jitter_out_ps": mmd_parts["out"] * 1e12,
        "mmd_pair_spread_ps": spread * 1e12,
        "quad_floor_dbc": quad_dbc,
        "quad_jitter_fs": quad_sigma * 1e15,
        "quad_slope_mv_ps": slope_i * 1e-9,
        "dco_khz_per_ua": df_di * 1e-9,
        "bias_dco_pa_rthz_3p5m": math.sqrt(at_off(s_dco)) * 1e12,
        "dtc_fs_per_na": dtc_di * 1e6,
        "bias_dtc_pa_rthz_3p5m": math.sqrt(at_off(s_dtc)) * 1e12,
        "dco_ppm_per_k": (f_temps[-1] - f_temps[0]) / (temps[-1] - temps[0]) / f_temps[0] * 1e6,
    })
    for t, fq in zip(temps, f_temps):
        figures[f"dco_ghz_{'m' if t < 0 else ''}{abs(int(t))}c"] = fq / 1e9
    from model import bench as mb
    figures.update(mb.run_all(params, ctx.dir, log=print))
    figures.update(rtl_hops(ctx))
    for mode in RTL_HOPS:
        diff = abs(figures[f"rtl_hop_{mode}_us"] - figures[f"hop_{mode}_rtl_plant_us"])
        figures[f"hop_{mode}_rtl_diff_us"] = diff
        figures[f"hop_{mode}_rtl_agree"] = 1 if diff <= HOP_AGREE_US else 0
    return figures
