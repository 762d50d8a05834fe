"""loop_settle: the loop's settling run, DTC, bbpd and bias as transistors, DCO, quad and mmd fitted."""
import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import boundary
import loop_full as full
import mmd as mmd_bench
import rawfile
import run as runner

F_REF = full.F_REF
T_REF = full.T_REF
F_LO = full.F_LO
F_DCO = full.F_DCO
T_I = full.T_I

T_STOP = 6.0e-6
T_RST = 15e-9
T_PRE = 200e-9
T_STEP = 3.0e-6
STEP_S = 10e-12
SPAN = 2e-6
LIMIT_PPM = 40.0
PLACE_LIMIT_S = 0.2e-9
RESIDUAL_LIMIT_S = 2e-12
PLACE_ROUNDS = 4

# every eighth fine code and the top one
FINE_CODES = tuple(range(0, 64, 8)) + (63,)
RATIOS = (23, 24, 25, 26)

# cost by count, against 10 min on one core: 0.4 ms of ngspice's own work in every Newton
# iteration and a share for each PSP instance. The share is this deck's own, measured once: its run
# at tt with the logic's output cells (85 PSP instances) took 556 s for 576,351 iterations, 0.965 ms
# an iteration, so 6.6 us an instance. The 10 us measured on the first whole deck would put that
# run at 12.6 min.
COST_PSP_S = 6.6e-6
COST_ITERATION_S = 0.4e-3
COST_LIMIT_S = 600.0

# the p sample inside a division, after ckdiv rises (p may change until 3 ns after it)
P_SAMPLE_S = 3e-9
STEP_MAX = 0.5e-9


def deck_workers():
    """Characterisation decks side by side: 3 unless BELFRY_DECKS asks for fewer."""
    value = int(os.environ.get("BELFRY_DECKS", "3"))
    if not 1 <= value <= 3:
        raise ValueError(f"BELFRY_DECKS = {value}: 1 to 3 decks side by side")
    return value


# --- the DCO's band and fine table -----------------------------------------------------------
CELLS = {"dco": "dco", "quad": "quad", "bias": "bias"}


def dco_hz(ctx, c, f):
    return full.dco_frequency(ctx, CELLS, "", c, f)


def search_band(ctx, pool, width, target):
    """The lowest c whose frequency at fine code 32 is at or below target, `width` decks a round.
    A higher c adds capacitance, so the frequency falls with c."""
    known = {}
    lo, hi = 0, 63
    while lo < hi:
        span = hi - lo
        picks = sorted({lo + (span * (k + 1)) // (width + 1) for k in range(width)} - set(known))
        for c, hz in zip(picks, pool.map(lambda c: dco_hz(ctx, c, 32), picks)):
            known[c] = hz
        below = [c for c in known if lo <= c <= hi and known[c] <= target]
        above = [c for c in known if lo <= c <= hi and known[c] > target]
        hi = min(below) if below else hi
        lo = max(above) + 1 if above else lo
    return lo, known


def interpolate_table(codes, freqs):
    """64 frequencies, linear between the measured codes (which must include 0 and 63)."""
    codes = np.asarray(codes, float)
    freqs = np.asarray(freqs, float)
    if codes.size < 2 or codes[0] != 0 or codes[-1] != 63 or np.any(np.diff(codes) <= 0):
        raise ValueError(f"fine codes {codes.tolist()} must rise from 0 to 63")
    if not np.all(np.isfinite(freqs)) or np.any(np.diff(freqs) >= 0):
        raise ValueError("the fine table does not fall with the fine code")
    return np.interp(np.arange(64), codes, freqs)


def pick_band(tables, target):
    """The band whose fine range holds target nearest its middle code: (c, word)."""
    best = None
    for c, table in tables.items():
        if table[63] <= target <= table[0]:
            word = float(np.interp(target, table[::-1], np.arange(63, -1, -1.0)))
            if best is None or abs(word - 31.5) < abs(best[1] - 31.5):
                best = (c, word)
    if best is None:
        raise runner.BenchError(f"no band of {sorted(tables)} holds {target / 1e9:.4f} GHz")
    return best


def dco_fit(ctx, pool, width):
    c, known = search_band(ctx, pool, width, F_DCO)
    settings = [(b, f) for b in (c - 1, c) if 0 <= b <= 63 for f in FINE_CODES]
    measured = {(b, 32): hz for b, hz in known.items()}
    todo = [s for s in settings if s not in measured]
    for s, hz in zip(todo, pool.map(lambda s: dco_hz(ctx, *s), todo)):
        measured[s] = hz
    tables = {b: interpolate_table(FINE_CODES, [measured[(b, f)] for f in FINE_CODES])
              for b in (c - 1, c) if 0 <= b <= 63}
    band, word = pick_band(tables, F_DCO)
    neighbours = {}
    for b in (band - 1, band + 1):
        if not 0 <= b <= 63:
            raise runner.BenchError(f"band {band} has no neighbour {b}")
        if (b, 32) not in measured:
            measured[(b, 32)] = dco_hz(ctx, b, 32)
        neighbours[b] = measured[(b, 32)]
    table = tables[band]
    return {"c": band, "word": word, "f_word": int(round(word)), "table": table,
            "neighbours": neighbours, "kdco_hz": (table[0] - table[63]) / 63,
            "runs": len(measured)}


# --- the mmd: ratio-pair delays, high time and edge, ckdiv loaded by the bbpd ------------------
def mmd_sequence():
    """Two divisions of 24, then the de Bruijn walk of benches/mmd.py twice round (every ordered
    pair of 23..26 in each pass), then one of 24. Returns the ratios and the second pass's edges."""
    walk = mmd_bench.sequence()[0][2:19]
    if len(walk) != 17 or walk[0][0] != walk[-1][0]:
        raise RuntimeError("benches/mmd.py's walk is no longer a closed de Bruijn walk of 17")
    ratios = [24, 24] + [n for n, _ in walk] + [n for n, _ in walk[1:]] + [24]
    second = range(2 + len(walk), 2 + len(walk) + len(walk) - 1)
    return ratios, second


MMD_DECK = """mmd ratio-pair delays at the channel's I, ckdiv loaded by the bbpd's data input
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
xbias vdd 0 en ibc ibq ib ibd bias
vbc ibc 0 0.55
vbq ibq 0 0.55
vbd ibd 0 0.55
vip ip 0 sin({{vdd-{cm_drop}}} {amp} {f_in:.6g})
vin in 0 sin({{vdd-{cm_drop}}} {neg_amp} {f_in:.6g})
xdut vdd 0 ip in p0 p1 p2 p3 cnt_en ckdiv ckc ib mmd
xload vdd 0 ckdiv 0 early bbpd
* the logic: p of state k from ckdiv's rising edge k
aadc [ckdiv] [ckd] adcc
.model adcc adc_bridge(in_low={{0.5*vdd}} in_high={{0.5*vdd}} rise_delay=1e-12 fall_delay=1e-12)
vrst rst 0 pwl(0 {{vdd}} {t_reset:g} {{vdd}} {t_reset_end:g} 0)
vzero zz 0 dc 0
azz [zz rst] [zzd rstd] adcb
.model adcb adc_bridge(in_low={{0.5*vdd}} in_high={{0.5*vdd}} rise_delay=1e-12 fall_delay=1e-12)
ast [zzd] ckd rstd [d0 d1 d2 d3 den] seq
.model seq d_state(clk_delay=5e-12 reset_delay=5e-12 state_file="{states}" reset_state=0)
adac [d0 d1 d2 d3 den] [p0 p1 p2 p3 cnt_en] dacb
.model dacb dac_bridge(out_low=0 out_high={{vdd}} t_rise=10e-12 t_fall=10e-12)
.option rshunt=1e9
{ic}
.control
save v(ckdiv) v(xdut.fo1)
tran 1p {stop:.6g} 0 {tmax:.6g}
wrdata mmd_pairs.dat v(ckdiv) v(xdut.fo1)
echo "mmd_pairs_done = 1"
.endc
.end
"""


def mmd_deck(ctx, ratios):
    states = ctx.dir / "mmd_pairs_states.txt"
    states.write_text(mmd_bench.state_file([(n, 0) for n in ratios]))
    stop = mmd_bench.T_RESET + 2e-9 + (sum(ratios) + 1) * T_I
    return MMD_DECK.format(cm_drop=mmd_bench.CM_DROP, amp=mmd_bench.AMP, neg_amp=-mmd_bench.AMP,
                           f_in=F_LO, t_reset=mmd_bench.T_RESET,
                           t_reset_end=mmd_bench.T_RESET + 10e-12, states=states.name, stop=stop,
                           tmax=T_I / 50, ic=runner.block_ics("mmd", "xdut"))


def edge_times(t, v, vdd, rising):
    """20-80 % transition times of every edge of v (s)."""
    lo = np.asarray(mmd_bench.crossings(t, v, 0.2 * vdd, rising))
    hi = np.asarray(mmd_bench.crossings(t, v, 0.8 * vdd, rising))
    first, second = (lo, hi) if rising else (hi, lo)
    out = []
    for a in first:
        later = second[second > a]
        if later.size and later[0] - a < 0.5e-9:
            out.append(later[0] - a)
    return np.asarray(out)


def mmd_analyse(t, ckdiv, fo1, vdd, ratios, second):
    """Pair delays {(n_prev, n): s} from the second pass, the high time, the edges, the ratio errors."""
    rise = [x for x in mmd_bench.crossings(t, ckdiv, vdd / 2, True) if x > mmd_bench.T_RESET + 20e-12]
    fall = np.asarray(mmd_bench.crossings(t, ckdiv, vdd / 2, False))
    fo1_rise = np.asarray(mmd_bench.crossings(t, fo1, vdd / 2, True))
    errors = sum(1 for k in range(1, len(ratios))
                 if k >= len(rise) or round((rise[k] - rise[k - 1]) / T_I) != ratios[k])
    pairs, highs = {}, []
    for k in second:
        if k >= len(rise):
            raise runner.BenchError(f"mmd deck: {len(rise)} ckdiv edges, edge {k} wanted")
        before = fo1_rise[fo1_rise < rise[k]]
        if before.size == 0:
            raise runner.BenchError(f"mmd deck: no fo1 edge before ckdiv edge {k}")
        t_i = math.floor(before[-1] / T_I) * T_I       # I's rising zero crossings lie at n T_I
        pairs.setdefault((ratios[k - 1], ratios[k]), []).append(rise[k] - t_i)
        low = fall[(fall > rise[k - 1]) & (fall < rise[k])]
        if low.size != 1:
            raise runner.BenchError(f"mmd deck: {low.size} falling edges of ckdiv in division {k}")
        highs.append(low[0] - rise[k - 1])
    wanted = {(a, b) for a in RATIOS for b in RATIOS}
    if set(pairs) != wanted:
        raise runner.BenchError(f"mmd deck: pairs {sorted(wanted - set(pairs))} not seen")
    return {"pairs": {key: float(np.mean(v)) for key, v in pairs.items()},
            "high_s": float(np.mean(highs)), "high_min_s": float(min(highs)),
            "high_max_s": float(max(highs)), "ratio_errors": errors}


def mmd_fit(ctx):
    ratios, second = mmd_sequence()
    ctx.ngspice(mmd_deck(ctx, ratios), "mmd_pairs")
    t, cols = mmd_bench.read(ctx.dir / "mmd_pairs.dat")
    t, ckdiv, fo1 = np.asarray(t), np.asarray(cols[0]), np.asarray(cols[1])
    fit = mmd_analyse(t, ckdiv, fo1, ctx.vdd, ratios, second)
    body = t > mmd_bench.T_RESET + 20 * T_I
    rises = edge_times(t[body], ckdiv[body], ctx.vdd, True)
    falls = edge_times(t[body], ckdiv[body], ctx.vdd, False)
    if rises.size < 10 or falls.size < 10:
        raise runner.BenchError(f"mmd deck: {rises.size} rising and {falls.size} falling edges timed")
    fit["edge_rise_s"] = float(np.mean(rises))
    fit["edge_fall_s"] = float(np.mean(falls))
    return fit


# --- the mmd's output inverter: its resistance ----------------------------------------------
ROUT_DECK = """ckdiv's output inverter, its current into a forced output
vdd vdd 0 {{vdd}}
vlo lo 0 0
vhi hi 0 {{vdd}}
{up_p}
{up_n}
vup up 0 0
{dn_p}
{dn_n}
vdn dn 0 {{vdd}}
.control
dc vup 0 {half:.5g} {step:.5g}
wrdata rout_up.dat i(vup)
dc vdn {half:.5g} {vdd:.5g} {step:.5g}
wrdata rout_dn.dat i(vdn)
echo "rout_done = 1"
.endc
.end
"""


def inverter_lines(mmd_text):
    """The lines of xop and xon (ckdiv's inverter) of analog/mmd.sp, as written."""
    found = {}
    for line in mmd_text.splitlines():
        m = re.match(r"^(xop|xon)\s+ckdiv\s+zr\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos\s+.*)$", line.strip())
        if m:
            found[m.group(1)] = (m.group(2), m.group(3), m.group(4))
    if set(found) != {"xop", "xon"}:
        raise runner.BenchError("analog/mmd.sp: ckdiv's inverter xop/xon not found")
    return found


def switching_resistance(v_drop, current):
    """The resistance that discharges a capacitor from its rail to half way as fast: the integral
    of dV / I over the device's drop from vdd / 2 to vdd, over ln 2."""
    v_drop, current = np.asarray(v_drop, float), np.abs(np.asarray(current, float))
    order = np.argsort(v_drop)
    v_drop, current = v_drop[order], current[order]
    if v_drop.size < 5 or np.any(current <= 0):
        raise runner.BenchError("output resistance: no current through the inverter")
    inverse = 1 / current
    area = np.sum(0.5 * (inverse[1:] + inverse[:-1]) * np.diff(v_drop))
    return float(area / math.log(2))


def output_resistance(ctx):
    lines = inverter_lines((ctx.root / "analog" / "mmd.sp").read_text())

    def device(name, out, gate):
        drain_supply, bulk, model = lines[name]
        supply = "vdd" if drain_supply == "vdd" else "0"
        body = "vdd" if bulk == "vdd" else "0"
        return f"{name}_{out} {out} {gate} {supply} {body} {model}"

    half = ctx.vdd / 2
    deck = ROUT_DECK.format(up_p=device("xop", "up", "lo"), up_n=device("xon", "up", "lo"),
                            dn_p=device("xop", "dn", "hi"), dn_n=device("xon", "dn", "hi"),
                            half=half, vdd=ctx.vdd, step=half / 40)
    ctx.ngspice(deck, "rout")
    up = np.loadtxt(ctx.dir / "rout_up.dat", ndmin=2)
    dn = np.loadtxt(ctx.dir / "rout_dn.dat", ndmin=2)
    r_up = switching_resistance(ctx.vdd - up[:, 0], up[:, 1])
    r_dn = switching_resistance(dn[:, 0], dn[:, 1])
    return r_up, r_dn


# --- the DTC ---------------------------------------------------------------------------------
def dtc_fit(ctx, pool):
    codes = (0, 256, 768)
    d_0, d_lo, d_hi = pool.map(lambda code: full.dtc_delay(ctx, "dtc", "bias", "", code), codes)
    lsb = (d_hi - d_lo) / 512
    if not 0 < lsb < 10e-12:
        raise runner.BenchError(f"DTC LSB {lsb * 1e12:.3f} ps is not a DTC's")
    return {"delay0_s": d_0, "lsb_s": lsb, "gain_codes": T_I / lsb}


def characterise(ctx):
    width = deck_workers()
    with ThreadPoolExecutor(max_workers=width) as pool:
        mmd_job = pool.submit(mmd_fit, ctx)
        rout_job = pool.submit(output_resistance, ctx)
        dtc = dtc_fit(ctx, pool)
        dco = dco_fit(ctx, pool, max(1, width - 1))
        mmd = mmd_job.result()
        r_up, r_dn = rout_job.result()
    return {"dco": dco, "mmd": mmd, "dtc": dtc, "r_up": r_up, "r_dn": r_dn,
            "r_out": 0.5 * (r_up + r_dn)}


# --- the fit file the Verilog plant reads ---------------------------------------------------
def fit_text(band, table_hz, neighbours, pair_delays_s, high_s, shift_s=0.0, sample_s=P_SAMPLE_S):
    """band; 64 fine frequencies (Hz); c-1 and c+1 at fine 32; 16 pair delays (ps, less shift_s),
    (23,23) (23,24) ... (26,26); the high time and the p sample (ps)."""
    if len(table_hz) != 64:
        raise ValueError(f"{len(table_hz)} fine frequencies, 64 wanted")
    lines = [str(int(band))] + [f"{hz:.9e}" for hz in table_hz]
    lines += [f"{neighbours[band - 1]:.9e}", f"{neighbours[band + 1]:.9e}"]
    for a in RATIOS:
        for b in RATIOS:
            delay = pair_delays_s[(a, b)] - shift_s
            if delay <= 0:
                raise ValueError(f"pair ({a}, {b}): delay {delay * 1e12:.2f} ps after the shift")
            lines.append(f"{delay * 1e12:.4f}")
    lines += [f"{high_s * 1e12:.4f}", f"{sample_s * 1e12:.4f}"]
    return "\n".join(lines) + "\n"


def read_divisions(path):
    """Counted I edge times (s) and the ratio of the division each ends, from the plant's log."""
    path = Path(path)
    if not path.exists():
        raise runner.BenchError(f"{path.name}: the plant wrote no division log")
    times, ratios = [], []
    for line in path.read_text().splitlines():
        line = line.strip()
        if not line:
            continue
        if line.startswith("#"):
            if "error" in line:
                raise runner.BenchError(f"{path.name}: {line.lstrip('# ')}")
            continue
        parts = line.split()
        if len(parts) != 2:
            raise runner.BenchError(f"{path.name}: unreadable line '{line}'")
        times.append(float(parts[0]) * 1e-12)
        ratios.append(int(parts[1]))
    times, ratios = np.asarray(times), np.asarray(ratios)
    if times.size < 2 or np.any(np.diff(times) <= 0):
        raise runner.BenchError(f"{path.name}: {times.size} divisions, or times out of order")
    return times, ratios


def division_windows(times, ratios, t_end, span=SPAN, window=full.WINDOW, step=0.1e-6):
    """Frequency error (ppm) of I over each 1 us window inside the last `span`: the periods of I
    counted by the divisions that end inside the window, over the time between its first and last
    counted edge."""
    errors = []
    for t0 in np.arange(t_end - span, t_end - window + 1e-12, step):
        inside = np.nonzero((times >= t0) & (times <= t0 + window))[0]
        if inside.size < 50:
            raise runner.BenchError(f"only {inside.size} divisions in the window at {t0 * 1e6:.2f} us")
        periods = np.sum(ratios[inside[1:]])
        freq = periods / (times[inside[-1]] - times[inside[0]])
        errors.append((freq / F_LO - 1) * 1e6)
    return np.asarray(errors)


def end_state(log, out):
    """The header and the last row of the logic's state.log, written to out; the row's time (s)."""
    if not Path(log).exists():
        raise runner.BenchError(f"{Path(log).name}: the logic wrote no state")
    lines = [line for line in Path(log).read_text().splitlines() if line.strip()]
    if len(lines) < 2 or not lines[0].startswith("# t_fs"):
        raise runner.BenchError(f"{Path(log).name}: no header or no row")
    header, row = lines[0], lines[-1].split()
    if len(row) != len(header.split()) - 1 or not all(re.match(r"^-?\d+$", v) for v in row):
        raise runner.BenchError(f"{Path(log).name}: its last row does not match its header")
    Path(out).write_text(header + "\n" + lines[-1] + "\n")
    return int(row[0]) * 1e-15


def newton_budget(psp):
    """Newton iterations that fit the settling run's 10 min on one core."""
    if psp <= 0:
        raise ValueError(f"{psp} PSP instances")
    return int(COST_LIMIT_S / (psp * COST_PSP_S + COST_ITERATION_S))


def release_time(ctx, logic_args, fit, t_ref):
    """When the loop's reset is released (s), from the co-simulated top run in Icarus alone with
    the reference's first edge at t_ref (benches/settle_release.sv)."""
    import logic
    folder = ctx.dir / "release"
    folder.mkdir(exist_ok=True)
    (folder / "settle_fit.txt").write_text(fit)
    here = ctx.root / "analog" / "behavioural"
    files = [str(here / "dco_mmd_b.v"), str(here / "dco_mmd_b_cosim.v"),
             str(ctx.root / "benches" / "settle_release.sv")]
    logic.compile_cosim(ctx, out=folder / "release.vvp", **logic_args, extra_files=files,
                        top="settle_release", t_rst_fs=round(T_RST * 1e15),
                        t_ref_fs=round(t_ref * 1e15))
    done = subprocess.run(["vvp", "-n", "release.vvp"], cwd=folder, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)
    (folder / "release.log").write_text(done.stdout)
    found = re.findall(r"^release (\S+)\s*$", done.stdout, re.MULTILINE)
    if done.returncode != 0 or len(found) != 1 or found[0] == "none":
        raise runner.BenchError(f"the loop's reset was not released in {folder / 'release.log'}")
    return float(found[0]) * 1e-12


def place_reference(ck_edges, t_release, delay0):
    """The reference's first edge: ref_d (the DTC at code 0) on ckdiv's first edge after the
    loop's reset is released. The release comes at a ckdiv edge of the logic, which that edge at
    the bbpd follows by the bridge's tens of ps, so the edge after it is the one a division on."""
    after = ck_edges[ck_edges > t_release + 0.5 * T_I * 24]
    if after.size == 0:
        raise runner.BenchError(f"no ckdiv edge after {t_release * 1e9:.1f} ns in the pre-run")
    return after[0], after[0] - delay0


def settled_edge(ramp_s, edge_model_s, edge_wanted_s):
    """The bridge's 0-100 % ramp that gives ckdiv's 20-80 % edge at the bbpd the mmd's own: the
    bridge's part of the edge (0.6 of its ramp) and the resistor's add about in quadrature."""
    rc_part = edge_model_s ** 2 - (0.6 * ramp_s) ** 2
    wanted = edge_wanted_s ** 2 - max(rc_part, 0.0)
    return max(wanted, (0.6e-12) ** 2) ** 0.5 / 0.6


# --- running a co-simulated deck ----------------------------------------------------------
REVERSAL = re.compile(r"^Error: time reversal \(([-+0-9.eE]+)->([-+0-9.eE]+)\) in Icarus Shim VPI!\s*$")
REVERSAL_LIMIT_S = 1e-9


def reversals(text):
    """The Icarus shim's time reversals (s) and the log without them. The shim reports one when
    ngspice rejects a step the Verilog had already run to; the Verilog then waits for ngspice, so
    an input that changed inside that step reaches the logic up to the reversal late."""
    sizes, kept = [], []
    for line in text.splitlines():
        match = REVERSAL.match(line.strip())
        if match:
            sizes.append(float(match.group(1)) - float(match.group(2)))
        else:
            kept.append(line)
    return np.asarray(sizes), "\n".join(kept) + "\n"


def cosim(ctx, deck, tag, progress=None):
    """ctx.ngspice for a deck with the co-simulated logic: the shim's time reversals are allowed
    up to REVERSAL_LIMIT_S, far inside the margins of the logic's inputs (early is read half a
    ckdiv cycle after it settles, ckref and rst_n feed synchronisers); any other error fails."""
    full_text = ctx.compose(deck)
    path = ctx.dir / f"{tag}.sp"
    path.write_text(full_text)
    if progress:
        code, output = runner.run_with_progress(["ngspice", "-b", path.name], ctx.dir, tag, progress)
    else:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=ctx.dir, stdout=subprocess.PIPE,
                              stderr=subprocess.PIPE, text=True)
        code, output = done.returncode, done.stdout + "\n" + done.stderr
    (ctx.dir / f"{tag}.log").write_text(output)
    if code != 0:
        raise runner.BenchError(f"{tag}: ngspice exited {code}; see {ctx.dir / (tag + '.log')}")
    sizes, rest = reversals(output)
    if sizes.size and np.max(sizes) > REVERSAL_LIMIT_S:
        raise runner.BenchError(f"{tag}: a time reversal of {np.max(sizes) * 1e12:.0f} ps in the "
                                f"co-simulation (limit {REVERSAL_LIMIT_S * 1e12:.0f} ps)")
    runner.check_log(rest, runner.may_fail(deck))
    figures = runner.parse_figures(rest)
    figures["reversals"] = sizes.size
    figures["reversal_max_ps"] = float(np.max(sizes)) * 1e12 if sizes.size else 0.0
    return figures


# --- the settling deck -----------------------------------------------------------------------
SETTLE_DECK = """belfry-synth settling run, channel {channel}, {corner}
vdda vdda 0 {{vdd}}
* the logic's output cells and the reference's buffer, kit standard cells on their own supply
vddl vddl 0 {{vdd}}
vref ref_src 0 {reference}
xo_ref ref ref_src vddl 0 {buffer}
vrst rst_n 0 {reset}
ven en 0 {{vdd}}
xbias vdda 0 en ib_dco ib_quad ib_mmd ib_dtc bias
* the fitted DCO, quad and mmd take no current: their bias outputs held at about their loads' levels
vbc ib_dco 0 0.55
vbq ib_quad 0 0.55
vbm ib_mmd 0 0.55
xdtc vdda 0 ref ref_d d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 ib_dtc dtc
xbbpd vdda 0 ckdiv ref_d early bbpd
* ref_d's wire, 5 fF as in the DTC's own deck: the DTC's output floats between the reference's edge
* and the threshold stage's and is kicked below ground; bare, a run with ckdiv drifting across ref_d
* stopped there on "timestep too small" (tt, 2.64 us, the logic held in reset)
cwire ref_d 0 5f
* the logic and the fitted plant: din[2:0] = rst_n early ckref, dout[28:0] MSB first
aad [rst_n early ref] [drst dearly dref] toD
alogic [drst dearly dref] [xguard xckdiv {digital}] logic
ack [xckdiv] [ckdiv_src] toCk
rout ckdiv_src ckdiv {rout:.2f}
* the plant's step guard: its edges are breakpoints before each rise of ckdiv, and drive nothing
agd [xguard] [guard] toA
rguard guard 0 1k
ada [{bridged}] [{complement}] toAn
{cells}
.model toD adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p)
.model toA dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=10p t_fall=10p)
{inverted}
.model toCk dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise={rise:.4g} t_fall={fall:.4g})
.model logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=10p
.control
set filetype=binary
save ckdiv ref_d cnt_en
tran 1p {tstop:.6g} 0 {tmax:.4g}
rusage all
write {raw} ckdiv ref_d cnt_en
.endc
.end
"""


def settle_deck(ctx, tstop, reference, reset, raw, ramps, rout, vvp="settle.vvp"):
    msb_first = list(reversed(full.DOUT))
    bridged = [n for n in msb_first if n == "cnt_en" or n.startswith("d")]
    return SETTLE_DECK.format(
        channel=full.CHANNEL, corner=ctx.corner, reference=reference, reset=reset,
        digital=" ".join("x" + n for n in msb_first), bridged=" ".join("x" + n for n in bridged),
        complement=" ".join(n + "_n" for n in bridged), buffer=boundary.REFERENCE_CELL,
        cells="\n".join([boundary.bridged_lines(bridged), boundary.library_text()]),
        inverted=boundary.inverted_bridge("{vdd}"), rout=rout, rise=ramps[0], fall=ramps[1], vvp=vvp, tstop=tstop, tmax=STEP_MAX,
        raw=raw)


def pre_run(ctx, tag, fit, ramps, rout):
    """ckdiv at the bbpd with the logic held in reset: its rising edges, the plant's counted edges,
    and its 20-80 % rise and fall there (s)."""
    (ctx.dir / "settle_fit.txt").write_text(fit)
    idle_ref = f"pulse(0 {ctx.vdd} 2n 20p 20p 4.98n 10n)"
    cosim(ctx, settle_deck(ctx, T_PRE, idle_ref, "0", f"{tag}.raw", ramps, rout), tag)
    data = rawfile.read(ctx.dir / f"{tag}.raw")
    t, ck = data["time"], data["ckdiv"]
    edges = rawfile.rising_crossings(t, ck, ctx.vdd / 2)
    edges = edges[edges > 1e-9]
    counted, ratios = read_divisions(ctx.dir / "divisions.log")
    (ctx.dir / f"{tag}_divisions.log").write_text((ctx.dir / "divisions.log").read_text())
    body = t > 1e-9
    rises = edge_times(t[body], ck[body], ctx.vdd, True)
    falls = edge_times(t[body], ck[body], ctx.vdd, False)
    if edges.size < 3 or rises.size < 3 or falls.size < 3:
        raise runner.BenchError(f"{tag}: {edges.size} ckdiv edges at the bbpd")
    return edges, counted, ratios, (float(np.mean(rises)), float(np.mean(falls)))


def bridge_offset(edges, counted, ratios, pair_delays_s):
    """ckdiv's rise at the bbpd after the time the plant asked for it (counted edge + pair delay),
    the mean over the pre-run's edges; the logic in reset divides by 24 throughout."""
    if np.any(ratios != 24):
        raise runner.BenchError("pre-run: a division other than 24 with the logic in reset")
    asked = counted + pair_delays_s[(24, 24)]
    k = min(asked.size, edges.size)
    offsets = edges[:k] - asked[:k]
    if k < 3 or np.ptp(offsets) > 1e-12 or not -100e-12 < offsets[0] < 100e-12:
        raise runner.BenchError(f"pre-run: ckdiv's edges do not follow the plant's "
                                f"({np.round(offsets * 1e12, 2).tolist()} ps)")
    return float(np.mean(offsets))


def settle(ctx, fit=None):
    """The settling run at the corner: (figures, handover). fit is characterise(ctx)'s, run here
    when not given. The handover, for the ten transistor cycles:
      logic            compile_cosim's keyword arguments of the run
      state_file       the header and last row of the logic's state.log (its last ckdiv edge)
      fine_table_hz    the band's DCO frequency at fine codes 0..63 (measured every eighth)
      neighbour_hz     {c - 1: Hz, c + 1: Hz} at fine code 32
      pair_delays_s    {(n_prev, n): s}, I's edge to ckdiv's rise at the mmd's output
      kdco_hz, dtc_lsb_s, dtc_delay0_s, band_c, fine_preset
      f_channel_hz     the channel's DCO frequency (twice that of I)"""
    import logic
    fit = fit or characterise(ctx)
    dco, mmd, dtc = fit["dco"], fit["mmd"], fit["dtc"]
    band, fine = dco["c"], full.fine_start(dco["f_word"])
    kp, ki, beta_lsb, alpha_lsb = full.loop_gains(dco["kdco_hz"])
    pairs = mmd["pairs"]
    figures = {
        "settle_band_c": band, "settle_fine_channel": dco["f_word"], "settle_fine_preset": fine,
        "settle_kdco_khz": dco["kdco_hz"] / 1e3, "settle_dco_runs": dco["runs"],
        "settle_f_fine0_ghz": dco["table"][0] / 1e9, "settle_f_fine63_ghz": dco["table"][63] / 1e9,
        "settle_dtc_lsb_ps": dtc["lsb_s"] * 1e12, "settle_dtc_delay0_ps": dtc["delay0_s"] * 1e12,
        "settle_pair_delay_min_ps": min(pairs.values()) * 1e12,
        "settle_pair_delay_max_ps": max(pairs.values()) * 1e12,
        "settle_high_ps": mmd["high_s"] * 1e12, "settle_high_periods": mmd["high_s"] / T_I,
        "settle_duty_pct": 100 * mmd["high_s"] / (24.4 * T_I),
        "settle_edge_rise_ps": mmd["edge_rise_s"] * 1e12, "settle_edge_fall_ps": mmd["edge_fall_s"] * 1e12,
        "settle_rout_ohm": fit["r_out"], "settle_mmd_ratio_errors": mmd["ratio_errors"]}
    if mmd["ratio_errors"]:
        raise runner.BenchError(f"mmd deck: {mmd['ratio_errors']} divisions of the wrong length")
    dtc_gain = dtc["gain_codes"]
    logic_args = {"band": band, "fine": fine, "frac": full.FRAC_CODE, "kp": kp, "ki": ki,
                  "dtc_gain": dtc_gain, "dtc_offset": 1.0}
    here = ctx.root / "analog" / "behavioural"
    logic.compile_cosim(ctx, out=ctx.dir / "settle.vvp", **logic_args,
                        extra_files=[str(here / "dco_mmd_b.v"), str(here / "dco_mmd_b_cosim.v")],
                        top="dco_mmd_b_cosim", dump=1)

    # pre-runs, logic in reset: the bridge's ramps, then its offset
    wanted = (mmd["edge_rise_s"], mmd["edge_fall_s"])
    ramps = tuple(edge / 0.6 for edge in wanted)
    plain = fit_text(band, dco["table"], dco["neighbours"], pairs, mmd["high_s"])
    edges, counted, ratios, model = pre_run(ctx, "prerun1", plain, ramps, fit["r_out"])
    offset = bridge_offset(edges, counted, ratios, pairs)
    settled = tuple(settled_edge(r, m, w) for r, m, w in zip(ramps, model, wanted))
    # the bridge's edges start at its event and cross half way after half their ramp
    shift = offset + (settled[0] - ramps[0]) / 2
    high = mmd["high_s"] - (settled[1] - settled[0]) / 2
    ramps = settled
    fitted = fit_text(band, dco["table"], dco["neighbours"], pairs, high, shift_s=shift)
    edges, counted, ratios, model = pre_run(ctx, "prerun2", fitted, ramps, fit["r_out"])
    residual = bridge_offset(edges, counted, ratios, pairs)
    if abs(residual) > RESIDUAL_LIMIT_S:
        raise runner.BenchError(f"pre-run: ckdiv {residual * 1e12:.2f} ps off the mmd's delay")
    figures.update({"settle_ramp_rise_ps": ramps[0] * 1e12, "settle_ramp_fall_ps": ramps[1] * 1e12,
                    "settle_edge_rise_model_ps": model[0] * 1e12,
                    "settle_edge_fall_model_ps": model[1] * 1e12,
                    "settle_bridge_shift_ps": shift * 1e12,
                    "settle_bridge_residual_ps": residual * 1e12})
    # the reference, and with it the loop's release, placed in turn until they agree
    ck_first, t_first = place_reference(edges, T_RST, dtc["delay0_s"])
    for _ in range(PLACE_ROUNDS):
        t_ref = full.reference_edges(t_first, T_STOP, t_step=T_STEP, step=STEP_S)[0]
        t_release = release_time(ctx, logic_args, fitted, t_ref)
        ck_next, t_next = place_reference(edges, t_release, dtc["delay0_s"])
        if ck_next == ck_first:
            break
        ck_first, t_first = ck_next, t_next
    else:
        raise runner.BenchError(f"the reference's placement did not settle in {PLACE_ROUNDS} rounds")
    figures["settle_release_ns"] = t_release * 1e9
    figures["settle_ckdiv_first_ns"] = ck_first * 1e9

    # the run
    ref_edges = full.reference_edges(t_first, T_STOP, t_step=T_STEP, step=STEP_S)
    reset = f"pwl(0 0 {T_RST:.4g} 0 {T_RST + 10e-12:.4g} {ctx.vdd})"
    deck = settle_deck(ctx, T_STOP, full.reference_pwl(ref_edges, ctx.vdd), reset, "settle.raw",
                       ramps, fit["r_out"])
    psp = full.psp_instances(ctx.netlist.read_text(), deck)
    budget = newton_budget(psp)
    run_figures = cosim(ctx, deck, "settle", progress=T_STOP)
    figures["settle_reversals"] = run_figures["reversals"]
    figures["settle_reversal_max_ps"] = run_figures["reversal_max_ps"]
    counts = full.rusage((ctx.dir / "settle.log").read_text())
    figures.update({"settle_psp_instances": psp, "settle_newton_budget": budget,
                    "settle_timepoints": counts["timepoints"],
                    "settle_newton_iterations": counts["newton_iterations"]})
    if counts["newton_iterations"] > budget:
        raise runner.BenchError(f"settling run: {counts['newton_iterations']} Newton iterations, "
                                f"over the budget of {budget} ({psp} PSP instances)")

    # figures
    data = rawfile.read(ctx.dir / "settle.raw")
    t = data["time"]
    if np.max(data["cnt_en"]) > ctx.vdd / 2:
        raise runner.BenchError("cnt_en rose in the settling run (RV-01)")
    counted, ratios = read_divisions(ctx.dir / "divisions.log")
    errors = division_windows(counted, ratios, t[-1])
    t_refd = rawfile.rising_crossings(t, data["ref_d"], ctx.vdd / 2)
    t_ckdiv = rawfile.rising_crossings(t, data["ckdiv"], ctx.vdd / 2)
    if t_refd.size == 0 or np.min(np.abs(t_refd - ck_first)) > PLACE_LIMIT_S:
        raise runner.BenchError("ref_d's first edge is not within 0.2 ns of ckdiv's")
    cycles = full.cycle_figures(t_refd, t_ckdiv, t[-1], span=SPAN, t_step=T_STEP)
    worst = float(np.max(np.abs(errors)))
    figures["max_window_err_ppm"] = worst
    figures["slips"] = cycles["slips"]
    figures["max_phase_err_ps"] = cycles["max_phase_err_ps"]
    figures["mean_phase_ps"] = cycles["mean_phase_ps"]
    figures["spread_ps"] = cycles["spread_ps"]
    figures["locked"] = 1.0 if worst <= LIMIT_PPM and cycles["slips"] == 0 else 0.0
    figures["settle_timepoints"] = counts["timepoints"]
    figures["settle_newton_iterations"] = counts["newton_iterations"]
    np.savetxt(ctx.dir / "settle_phase.txt",
               np.column_stack([t_refd[:-1], full.phase_errors(t_refd[:-1], t_ckdiv)]),
               header="t_ref_d_s ckdiv_minus_ref_d_s")

    state = end_state(ctx.dir / "state.log", ctx.dir / "settle_end_state.log")
    figures["settle_end_state_ns"] = state * 1e9
    handover = {
        "logic": logic_args, "state_file": ctx.dir / "settle_end_state.log",
        "fine_table_hz": [float(x) for x in dco["table"]],
        "neighbour_hz": dict(dco["neighbours"]), "pair_delays_s": dict(pairs),
        "kdco_hz": float(dco["kdco_hz"]), "dtc_lsb_s": dtc["lsb_s"], "dtc_delay0_s": dtc["delay0_s"],
        "f_channel_hz": F_DCO, "band_c": band, "fine_preset": fine}
    return figures, handover


def run(ctx):
    figures, _ = settle(ctx)
    return figures
