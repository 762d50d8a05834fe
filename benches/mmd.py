"""mmd bench: ratios with p changed every division, ckdiv's delay by ratio pair, duty, power, ckc
and the input capacitance of the divider (analog/mmd.sp) and of its dummy load (analog/mmd_load.sp).

Run through signoff: `signoff sim signoff/belfry.toml mmd --corner tt` (benches/run.py mmd).
The input is the quad's I as an ideal differential sine at 2.6 GHz (the top of the DCO's range):
0.8 V pp differential (the quad's least swing into its load, at ss), common mode vdd - 0.27 V (the
quad's I buffer: 330 Ohm loads, 2 mA tail). An XSPICE d_state machine clocked by ckdiv plays the
logic: at ckdiv's rising edge k it sets p (and cnt_en) of state k, which rules THE DIVISION THAT
BEGINS AT EDGE k. Its outputs reach the mmd as the logic's do, each through one kit sg13g2_inv_1
(benches/boundary.py) on its own supply vddl, fed by a dac_bridge with inverted levels; the dummy
load has its own supply too (vddq), so that i(vdd) is the mmd's alone. Every XSPICE bridge and the
state machine have 10 ps or less of delay (but the p3 deck's 3 ns below); the state machine is
held in reset for the first 8 ns (start-up), so edge 1 is the first after that.

The sequence: two divisions of 24, then 28 divisions in 23..26 as MASH 1-1 changes them: a de
Bruijn walk that holds every ordered pair of ratios (23 <-> 26 both ways included) and a fixed
pseudo-random tail (random.Random(7)); then two divisions of 24 with cnt_en high (the band
search's N held at 24) and one of 24 with cnt_en low. Two decks play it (32 divisions judged in
each, 64 in all, the least the row takes), run side by side:
  p0   p changes at ckdiv's edge (some 20 ps after it, through the bridges and the driver cells)
  p3   p changes 3 ns after ckdiv's edge (ckdiv's edges through a 3 ns d_buffer)
Figures:
  ratio_errors       divisions of both decks whose length, rounded to whole periods of I, is other
                     than asked (row mmd_ratios)
  divisions          divisions judged (both decks)
  delay_ps           ckdiv's rising edge after the rising zero crossing of I that started it
                     (through fo1), mean over the p0 deck's body
  delay_spread_ps    max - min over the ratio pairs (N_k-1, N_k) of the mean delay of the edge
                     ending division k, pairs of both decks taken apart (RV-16, budget 1 ps)
  delay_spread_all_ps  max - min over every such edge of both decks
  pair_DECK_A_B_ps   the mean delay of the edges ending a division of B that followed one of A, for
                     each deck (p0, p3) and each of the 16 ordered pairs (the model's pair delays)
  duty_min_pct, duty_max_pct, high_min_periods, high_max_periods   ckdiv high time (body, p0)
  power_mw           the mmd's supply plus its 50 uA bias current, times vdd, over the body (p0)
  power_load_mw      mmd_load's supply
  cin_ff, cin_load_ff  input capacitance at ip of the mmd and of mmd_load: the quadrature part of
                     the ip source's current fundamental over 20 ns, per ip node
  ckc_counts         ckc's rising edges (fo1's falling edges) in each cnt_en-high division of 24,
                     the least of the two (12 is right: cell 1's cycles)
  ckc_ok             1 when both divisions count 12 and ckc did not move while cnt_en was low
  ckc_idle_edges     ckc crossings while cnt_en was low (0.3 ns after it fell excluded)
The block's .ic line is read from analog/mmd.sp.
"""
import math
import random
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from boundary import inverted_bridge, library_text, logic_out
from run import block_ics

VDD_DEFAULT = 1.2
F_IN = 2.6e9
AMP = 0.2                     # each side: 0.8 V pp differential
CM_DROP = 0.27                # common mode vdd - 0.27 V
T_RESET = 8e-9                # the state machine held in reset until then
DELAY_P3 = 3e-9
TAIL = 11                     # pseudo-random divisions after the de Bruijn walk, per deck
PORTS = "ip in p0 p1 p2 p3 cnt_en ckdiv ckc ibias"
LOGIC_LINES = ("p0", "p1", "p2", "p3", "cnt_en")


def sequence():
    """(N, cnt_en) of each state (division)."""
    walk = [23, 23, 24, 23, 25, 23, 26, 24, 24, 25, 24, 26, 25, 25, 26, 26, 23]   # all 16 pairs
    rng = random.Random(7)
    tail = [rng.choice((23, 24, 25, 26)) for _ in range(TAIL)]
    body = walk + tail
    seq = [(24, 0), (24, 0)] + [(n, 0) for n in body] + [(24, 1), (24, 1), (24, 0)]
    return seq, 2, 2 + len(body)          # sequence, first and end index of the body


def state_file(seq):
    lines = []
    last = len(seq) - 1
    for s, (n, en) in enumerate(seq):
        p = n - 16
        bits = [(p >> i) & 1 for i in range(4)] + [en]
        outs = " ".join("1s" if b else "0s" for b in bits)
        nxt = min(s + 1, last)
        lines.append(f"{s} {outs} 0 -> {nxt}")
        lines.append(f"  1 -> {nxt}")
    return "\n".join(lines) + "\n"


def deck(tag, state_path, stop, ic, load_path, delayed):
    if delayed:
        clock = f"""* ckdiv's edges reach the state machine 3 ns late through a digital delay. An ideal 3 ns line
* did the same but set breakpoints at every delayed corner of ckdiv, 40 % more time points.
aadc [ckdiv] [ckn] adcc
.model adcc adc_bridge(in_low={{0.5*vdd}} in_high={{0.5*vdd}} rise_delay=1e-12 fall_delay=1e-12)
ack ckn ckd late
.model late d_buffer(rise_delay={DELAY_P3:g} fall_delay={DELAY_P3:g})"""
    else:
        clock = """aadc [ckdiv] [ckd] adcc
.model adcc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12)"""
    load = ""
    if not delayed:
        load = f"""* the dummy load on its own supply and copy of the input, biased from the mmd's ibias node
vddq vddq 0 {{vdd}}
vqp qp 0 sin({{vdd-{CM_DROP}}} {AMP} {F_IN:g})
vqn qn 0 sin({{vdd-{CM_DROP}}} {-AMP} {F_IN:g})
xload vddq 0 qp qn ibias mmd_load"""
    saves = "v(ckdiv) v(xdut.fo1) v(ckc) v(cnt_en) i(vdd)" + (" i(vip) i(vqp) i(vddq)" if not delayed else "")
    drivers = "\n".join(logic_out(line, f"{line}_b", line) for line in LOGIC_LINES)
    return f"""mmd bench, {tag}: ratios 23..26 at 2.6 GHz, p changed {'3 ns after' if delayed else 'at'} ckdiv's edge
vdd vdd 0 {{vdd}}
vddb vddb 0 {{vdd}}
ib vddb ibias dc 50u
vip ip 0 sin({{vdd-{CM_DROP}}} {AMP} {F_IN:g})
vin in 0 sin({{vdd-{CM_DROP}}} {-AMP} {F_IN:g})
xdut vdd 0 {PORTS} mmd
{load}
* the logic: p and cnt_en of state k from ckdiv's rising edge k
{clock}
vrst rst 0 pwl(0 {{vdd}} {T_RESET:g} {{vdd}} {T_RESET + 10e-12:g} 0)
vzero zz 0 dc 0
azz [zz rst] [zzd rstd] adcb
.model adcb adc_bridge(in_low={{0.5*vdd}} in_high={{0.5*vdd}} rise_delay=1e-12 fall_delay=1e-12)
ast [zzd] ckd rstd [d0 d1 d2 d3 den] seq
.model seq d_state(clk_delay=5e-12 reset_delay=5e-12 state_file="{state_path}" reset_state=0)
adac [d0 d1 d2 d3 den] [p0_b p1_b p2_b p3_b cnt_en_b] toAn
{inverted_bridge("vdd")}
* the logic's output cells, on their own supply
vddl vddl 0 {{vdd}}
{drivers}
{library_text()}
* 1 GOhm from every node to ground: the TSPC cells' dynamic nodes float in the operating point,
* which failed at ss without it (1 nA moves a 5 fF node 0.4 mV in 2 ns)
.option rshunt=1e9
{ic}
.control
save {saves}
tran 1p {stop:g} 0 {1 / F_IN / 50:g}
wrdata {tag}.dat {saves}
echo "{tag}_done = 1"
.endc
"""


def read(path):
    rows = []
    for line in Path(path).read_text().splitlines():
        parts = line.split()
        if not parts:
            continue
        try:
            rows.append([float(x) for x in parts])
        except ValueError:
            continue
    t = [r[0] for r in rows]
    cols = [[r[i] for r in rows] for i in range(1, len(rows[0]), 2)]
    return t, cols


def crossings(t, v, level, rising=True):
    out = []
    for i in range(1, len(t)):
        a, b = v[i - 1] - level, v[i] - level
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            out.append(t[i - 1] + (t[i] - t[i - 1]) * a / (a - b))
    return out


def average(t, v, t0, t1):
    acc = 0.0
    for i in range(1, len(t)):
        if t0 <= t[i - 1] and t[i] <= t1:
            acc += 0.5 * (v[i] + v[i - 1]) * (t[i] - t[i - 1])
    return acc / (t1 - t0)


def cin(t, i_src, f, t0, t1, amp):
    """Capacitance from the quadrature part of a source's current fundamental (source v = amp sin)."""
    w = 2 * math.pi * f
    t1 = t0 + math.floor((t1 - t0) * f) / f
    acc = 0.0
    for i in range(1, len(t)):
        if t0 <= t[i - 1] and t[i] <= t1:
            tm = 0.5 * (t[i] + t[i - 1])
            acc += 0.5 * (i_src[i] + i_src[i - 1]) * math.cos(w * tm) * (t[i] - t[i - 1])
    i_quad = 2 * acc / (t1 - t0)
    return -i_quad / (w * amp)


def judge(seq, rise):
    """Ratio errors over divisions 1..len(seq)-1 (division k from edge k = rise[k-1] to rise[k])."""
    tin = 1 / F_IN
    errors, judged = 0, 0
    for k in range(1, len(seq)):
        judged += 1
        if k >= len(rise) or round((rise[k] - rise[k - 1]) / tin) != seq[k][0]:
            errors += 1
    return errors, judged


def run(ctx):
    vdd = ctx.vdd or VDD_DEFAULT
    ic = block_ics("mmd", "xdut")
    tin = 1 / F_IN
    seq, lo, hi = sequence()
    spath = ctx.dir / "mmd_seq.txt"
    spath.write_text(state_file(seq))
    stop = T_RESET + 2e-9 + (sum(n for n, _ in seq) + 1) * tin
    load_path = ctx.root / "analog" / "mmd_load.sp"
    decks = [("p0", deck("p0", spath.name, stop, ic, load_path, False)),
             ("p3", deck("p3", spath.name, stop + DELAY_P3, ic, load_path, True))]
    with ThreadPoolExecutor(max_workers=2) as pool:           # two ngspice at most
        list(pool.map(lambda d: ctx.ngspice(d[1], f"mmd_{d[0]}"), decks))
    return analyse(ctx.dir, vdd, seq, lo, hi, [tag for tag, _ in decks])


def analyse(folder, vdd, seq, lo, hi, tags):
    """The figures from the decks' waveforms in folder."""
    tin = 1 / F_IN

    figures = {"ratio_errors": 0, "divisions": 0}
    by_pair, all_delays = {}, []
    for tag in tags:
        t, cols = read(folder / f"{tag}.dat")
        ck, fo1, ckc, en, ivdd = cols[:5]
        shift = DELAY_P3 if tag == "p3" else 0.0
        # edge 1 is the first that reaches the state machine after its reset (the p3 deck's
        # through the 3 ns line)
        rise = [x for x in crossings(t, ck, vdd / 2, True) if x + shift > T_RESET + 20e-12]
        fall = crossings(t, ck, vdd / 2, False)
        errors, judged = judge(seq, rise)
        figures["ratio_errors"] += errors
        figures["divisions"] += judged
        # delay of the edge ending division k (rise[k]) from the I edge that started it
        fo1r = crossings(t, fo1, vdd / 2, True)
        delays = {}
        for k in range(lo, min(hi, len(rise) - 1)):
            r = rise[k]
            a = max(x for x in fo1r if x < r)
            t_i = math.floor(a / tin) * tin          # I's rising zero crossings are at n / F_IN
            delays[k] = r - t_i
            by_pair.setdefault((tag, seq[k - 1][0], seq[k][0]), []).append(r - t_i)
            all_delays.append(r - t_i)
        if tag != "p0":
            continue
        figures["delay_ps"] = round(1e12 * sum(delays.values()) / len(delays), 2)
        duty, high = [], []
        for k in range(lo, min(hi, len(rise) - 1)):
            f1 = [x for x in fall if rise[k - 1] < x < rise[k]]
            if len(f1) != 1:
                raise RuntimeError(f"mmd: division {k}: {len(f1)} falling edges of ckdiv")
            high.append((f1[0] - rise[k - 1]) / tin)
            duty.append(100 * (f1[0] - rise[k - 1]) / (rise[k] - rise[k - 1]))
        figures["duty_min_pct"] = round(min(duty), 2)
        figures["duty_max_pct"] = round(max(duty), 2)
        figures["high_min_periods"] = round(min(high), 3)
        figures["high_max_periods"] = round(max(high), 3)
        t0, t1 = rise[lo - 1], rise[hi - 1]
        figures["power_mw"] = round((-average(t, ivdd, t0, t1) + 50e-6) * vdd * 1e3, 4)
        iip, iqp = cols[5], cols[6]
        ta = rise[lo]
        figures["cin_ff"] = round(cin(t, iip, F_IN, ta, ta + 20e-9, AMP) * 1e15, 2)
        figures["cin_load_ff"] = round(cin(t, iqp, F_IN, ta, ta + 20e-9, AMP) * 1e15, 2)
        # ckc: falling edges in the two cnt_en-high divisions; none while cnt_en is low
        ckc_r = crossings(t, ckc, vdd / 2, True)
        ckc_all = sorted(ckc_r + crossings(t, ckc, vdd / 2, False))
        counts = [sum(1 for x in ckc_r if rise[k - 1] <= x < rise[k]) for k in (hi, hi + 1)]
        en_r = crossings(t, en, vdd / 2, True)
        en_f = crossings(t, en, vdd / 2, False)
        if len(en_r) != 1 or len(en_f) != 1:
            raise RuntimeError(f"mmd: cnt_en rose {len(en_r)} and fell {len(en_f)} times, 1 wanted")
        idle = sum(1 for x in ckc_all if x < en_r[0] or x > en_f[0] + 0.3e-9)
        figures["ckc_counts"] = min(counts)
        figures["ckc_idle_edges"] = idle
        figures["ckc_ok"] = 1 if counts == [12, 12] and idle == 0 else 0
        figures["power_load_mw"] = round(-average(t, cols[7], t0, t1) * vdd * 1e3, 4)
    if len(by_pair) != 16 * len(tags):
        raise RuntimeError(f"mmd: {len(by_pair)} ratio pairs seen, {16 * len(tags)} wanted")
    for (tag, a, b), v in sorted(by_pair.items()):
        figures[f"pair_{tag}_{a}_{b}_ps"] = round(1e12 * sum(v) / len(v), 3)
    means = [sum(v) / len(v) for v in by_pair.values()]
    figures["delay_spread_ps"] = round(1e12 * (max(means) - min(means)), 3)
    figures["delay_spread_all_ps"] = round(1e12 * (max(all_delays) - min(all_delays)), 3)
    figures["pairs"] = len(by_pair)
    return figures
