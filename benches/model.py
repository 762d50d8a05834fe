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
The model's parameters go to model_params.json in this run's folder (no cache: written and read in
this run). Then the model: gains from the self-consistent sigma at the detector, the noise budget,
the hop at the worst starting phase, the spur sweep, and the review's runs (DR-05, DR-06, DR-10,
the drift through a band edge). Last, the RTL's hop cases under Icarus, printed beside the model's
same hops on their plant, with their difference (agreement: within HOP_AGREE_US).
"""
import json
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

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
    """PWL of one code line: levels[i] (0/1) from begins[i] on, 20 ps edges."""
    pts = [(0.0, levels[0])]
    for i in range(1, len(levels)):
        if levels[i] != levels[i - 1]:
            pts += [(begins[i], levels[i - 1]), (begins[i] + EDGE_NS, levels[i])]
    body = " ".join(f"{t:.4f}n {vdd * lv:.4g}" for t, lv in pts)
    return f"v{name} {name} 0 pwl({body})"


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
def dco_kick_deck(ctx, c, f, kicks, stop_ns, tag):
    vdd = vdd_of(ctx)
    lines = [f"v{n} {n} 0 {vdd * b:.4g}" for n, b in zip(
        [f"c{k}" for k in range(6)] + [f"f{k}" for k in range(6)], bits(c, 6) + bits(f, 6))]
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
             "let vd = v(la) - v(lb)\nwrite {}.raw vd v(la) v(lb)\necho \"done = 1\"\n.endc\n.end\n").format(stop_ns, tag)
    ctx.ngspice(deck, tag)
    data = rawfile.read(ctx.dir / f"{tag}.raw")
    return data


def dco_isf(ctx, c, f):
    """h(x) = d phase (rad at the DCO) / d charge (C) of a differential kick at x of the cycle,
    and the tank voltages there."""
    t0_ns = START_NS + 6.0
    stop = t0_ns + KICKS * KICK_SPACING_NS + 2.0
    ref = dco_kick_deck(ctx, c, f, [], stop, "model_dco_free")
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
    return np.array(phases), np.array(h), v_la, v_lb, 1 / period, swing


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
    codes = "\n".join(f"v{n} {n} 0 {vdd * b:.4g}" for n, b in zip(
        [f"c{k}" for k in range(6)] + [f"f{k}" for k in range(6)], bits(c, 6) + bits(f, 6)))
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
vin in 0 pulse(0 {{vdd}} 1n 20p 20p 4.98n 10n)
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
    vdd = vdd_of(ctx)
    codes = [0, 0] + DTC_CODES + DTC_CHECKS          # two warm-up edges at code 0
    first, period, load_after = 1e-9, 10e-9, 6.5e-9
    lines = []
    for bit in range(10):
        level = [(c >> bit) & 1 for c in codes]
        pts = [f"0 {vdd * level[0]:.4g}"]
        for j in range(1, len(codes)):
            if level[j] != level[j - 1]:
                t = first + (j - 1) * period + load_after
                pts += [f"{t:.6e} {vdd * level[j - 1]:.4g}", f"{t + 10e-12:.6e} {vdd * level[j]:.4g}"]
        lines.append(f"vd{bit} d{bit} 0 pwl(" + " ".join(pts) + ")")
    meas = []
    for j in range(1, len(codes) + 1):
        meas += [f"meas tran tin{j} when v(in)=vh rise={j}", f"meas tran tout{j} when v(out)=vh rise={j}",
                 f"let dl{j} = (tout{j} - tin{j}) * 1e12", f'echo "dly{j} = $&dl{j}"']
    tstop = first + (len(codes) - 1) * period + 4e-9
    deck = DTC_DECK.format(sources="\n".join(lines), tstop=tstop, vh=f"{vdd / 2:.4f}", meas="\n".join(meas))
    figs = ctx.ngspice(deck, "model_dtc")
    delays = {}
    for j, c in enumerate(codes, start=1):
        if j > 2:
            delays.setdefault(c, figs[f"dly{j}"] * 1e-12)
    xs = np.array(DTC_CODES, dtype=float)
    ys = np.array([delays[c] for c in DTC_CODES])
    if not np.all(np.diff(ys) > 0):
        raise runner.BenchError("dtc: the delay is not monotonic in the code")
    table = np.interp(np.arange(1024), xs, ys)
    check_err = max(abs(np.interp(c, xs, ys) - delays[c]) for c in DTC_CHECKS)
    return table, check_err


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
    phases, h, v_la, v_lb, f_dco, swing = dco_isf(ctx, c18, w18)
    f_off = 3.5e6
    s_off, s_car, s_coil = dco_noise_sources(ctx, c18, w18, v_la, v_lb, f_dco, f_off)
    white_c, flicker_c, lw, lf = dco_phase_noise(h, s_off, s_car, s_coil, f_off)
    dtc_delay, dtc_check = dtc_table(ctx)
    import dtc as dtc_bench                         # benches/dtc.py: the same decks, this corner
    dtc_noise = dtc_bench.jitter(ctx)
    offset, hysteresis = bbpd_offset(ctx)
    params = {
        "corner": ctx.corner,
        "f_top_hz": f_top.tolist(), "f_bot_hz": f_bot.tolist(),
        "dco_white_c": white_c, "dco_flicker_c": flicker_c,
        "dtc_delay_s": dtc_delay.tolist(),
        "dtc_jitter_fs_s": dtc_noise["jitter_ps"] * 1e-12,
        "bbpd_offset_s": offset,
    }
    (ctx.dir / "model_params.json").write_text(json.dumps(params))
    np.savetxt(ctx.dir / "dco_isf.txt", np.column_stack([phases, h, v_la, v_lb, s_off, s_car]),
               header="x h_rad_per_c v_la v_lb s_off_a2hz s_car_a2hz")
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
        "dtc_jitter_ps": dtc_noise["jitter_ps"],
        "bbpd_offset_ps": offset * 1e12,
        "bbpd_memory_ps": hysteresis * 1e12,
    })
    from model import bench as mb
    figures.update(mb.run_all(params, ctx.dir, log=print))
    figures.update(rtl_hops(ctx))
    for mode in RTL_HOPS:
        diff = abs(figures[f"rtl_hop_{mode}_us"] - figures[f"hop_{mode}_rtl_plant_us"])
        figures[f"hop_{mode}_rtl_diff_us"] = diff
        figures[f"hop_{mode}_rtl_agree"] = 1 if diff <= HOP_AGREE_US else 0
    return figures
