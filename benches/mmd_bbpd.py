"""mmd_bbpd bench (DR-03): the transistor divider's ckdiv into the transistor sampler, with the lead
of ckdiv's rising edge over clk (ref_d) swept 0 to 9 ns in 0.5 ns steps.

Run as `signoff sim signoff/belfry.toml mmd_bbpd --corner tt` (benches/run.py calls run(ctx)).
analog/mmd.sp divides a CML-like differential input at 2.44 GHz by N = 24 (p = 8, cnt_en low);
its ckdiv drives analog/bbpd.sp's data pin directly. clk is an ideal rail-to-rail PWL clock, 25 ps
edges (0 to 100 %), each rising edge placed `lead` after one of ckdiv's rising edges, the lead
growing by 0.5 ns an edge, so that clk runs at 10.34 ns a period (97 MHz).

Two decks, both the same circuit (ckdiv does not see clk: the sampler's data and clock pins meet
only inside the StrongARM, behind two inverters each, and the supply is ideal):
edges  clk held low, through the sweep: the start-up may leave glitches on ckdiv, so the sweep
       starts at the middle rising edge of the first two successive divisions of N input periods,
       and each clk edge is placed on ckdiv's edge as this deck measured it (ckdiv's edges settle
       by about 0.5 ps over the first three divisions at tt).
sweep  leads 0 .. 9 ns, one ckdiv period each, from that edge on. Every ckdiv and clk crossing
       used is measured in this run; the bench stops if a measured lead is more than 2 ps off its
       planned value or a division is not N input periods.

Each decision is read 1 ns after clk's edge (early, and which of the StrongARM's outputs on, op
had fallen: on low sets early, op low resets it) and again just before the next clk edge (early
held).

Figures:
  duty_pct       ckdiv's high time over its period, mean over the sweep's divisions (50 % crossings)
  wrong_from_ns  the least lead (> 0) at which early reads 0 (below vdd/2) although ckdiv's rising
                 edge led; 10 when none does. DR-03 wants this at ckdiv's high time, not near 1 ns:
                 early = 1 is right wherever ckdiv is still high at clk's edge.
  ok_below_ns    the largest lead below which every decision (lead > 0) was right: early above
                 0.9 vdd at +1 ns and still before the next edge, on fell and op did not; 10 when
                 all are right. Lead 0 is a tie and is not judged.
Each lead's decision is written to mmd_bbpd_leads.txt in the run's folder.
"""
import math

import boundary
from run import block_ics

VDD_DEFAULT = 1.2
F_IN = 2.44e9                 # input: 2 f_LO near the middle of the band
N = 24                        # p = 8: p3 = 1, p2..p0 = 0
P_BITS = (0, 0, 0, 1)         # p0 .. p3
AMP = 0.225                   # each side's amplitude: 0.9 V pp differential
SHAPE = 2.0                   # tanh(SHAPE sin)/tanh(SHAPE): a CML-like flattened sine
EDGE = 25e-12                 # clk's edges, 0 to 100 %
STEP = 0.5e-9                 # lead step
LEADS = [k * STEP for k in range(19)]     # 0 .. 9 ns
EDGES_STOP = 10e-9            # edges deck: start-up allowance before two ckdiv periods
CLK_HIGH = 5e-9               # clk's high time
LEAD_TOL = 2e-12              # measured lead against the planned one
PORTS = "ip in p0 p1 p2 p3 cnt_en ckdiv ckc ibias"


def circuit(ic, clk_source):
    """The mmd driving the bbpd's data pin, with the given clk source line."""
    w = 2 * math.pi * F_IN
    wave = f"{AMP / math.tanh(SHAPE):.6f}*tanh({SHAPE}*sin({w:.9e}*time))"
    pins = "\n".join([boundary.supply(), boundary.library_text(),
                      boundary.static_lines([f"p{i}" for i in range(4)] + ["cnt_en"], [*P_BITS, 0])])
    return f"""vdd vdd 0 {{vdd}}
* the mmd's TSPC cells leave dynamic nodes with no DC path: 1 GOhm from every node to ground
.option rshunt=1e9
ib vdd ibias dc 50u
* CML-like differential input, common mode vdd - 0.25 V
bip ip 0 v = {{vdd-0.25}} + {wave}
bin in 0 v = {{vdd-0.25}} - {wave}
{pins}
xmmd vdd 0 {PORTS} mmd
* ckdiv straight into the sampler's data pin, as in the loop
{clk_source}
xbb vdd 0 ckdiv clk early bbpd
cl early 0 5f
{ic}"""


def pwl_clk(rises):
    pts = [(0.0, 0)]
    for r in rises:
        pts += [(r - EDGE / 2, 0), (r + EDGE / 2, 1), (r + CLK_HIGH - EDGE / 2, 1), (r + CLK_HIGH + EDGE / 2, 0)]
    return "vc clk 0 pwl(" + " ".join(f"{t:.6e} {{{lvl}*vdd}}" for t, lvl in pts) + ")"


def edges_deck(ic, stop):
    return "\n".join([
        "mmd_bbpd, edges: ckdiv's first rising edges with clk held low",
        circuit(ic, "vc clk 0 0"),
        ".control",
        "let tm = tmax",
        f"tran 1p {stop:.6e} 0 $&tm",
        "wrdata edges.dat v(ckdiv)",
        'echo "edges_done = 1"',
        ".endc",
        ".end",
    ])


def rising(path, level):
    """ckdiv's rising crossings of `level` in a wrdata file (time, value)."""
    t, v = [], []
    for line in path.read_text().splitlines():
        parts = line.split()
        try:
            t.append(float(parts[0]))
            v.append(float(parts[1]))
        except (ValueError, IndexError):
            continue
    out = []
    for i in range(1, len(t)):
        a, b = v[i - 1] - level, v[i] - level
        if a < 0 <= b:
            out.append(t[i - 1] + (t[i] - t[i - 1]) * a / (a - b))
    return out


def sweep_deck(ic, vdd, rise_plan, clk_plan):
    """rise_plan: ckdiv's planned rising edges; clk_plan: clk's rising edges."""
    stop = clk_plan[-1] + 9.2e-9
    lines = [
        "mmd_bbpd, sweep: lead of ckdiv over clk 0 to 9 ns",
        circuit(ic, pwl_clk(clk_plan)),
        ".control",
        "let tm = tmax",
        f"tran 1p {stop:.6e} 0 $&tm",
    ]
    h = vdd / 2
    nxt = clk_plan[1:] + [clk_plan[-1] + (clk_plan[-1] - clk_plan[-2])]     # the next clk edge
    for k, (r, c) in enumerate(zip(rise_plan, clk_plan)):
        # ckdiv's edges of this division and the next rising edge, 1 ns windows round the plan
        lines.append(f"meas tran r{k} when v(ckdiv)={h} rise=1 td={r - 1e-9:.6e}")
        lines.append(f"meas tran f{k} when v(ckdiv)={h} fall=1 td={r + 1e-9:.6e}")
        lines.append(f"meas tran c{k} when v(clk)={h} rise=1 td={c - 0.5e-9:.6e}")
        lines.append(f"meas tran e{k} find v(early) at={c + 1e-9:.6e}")
        lines.append(f"meas tran h{k} find v(early) at={c + 0.85 * (nxt[k] - c):.6e}")
        lines.append(f"meas tran s{k} find v(xbb.on) at={c + 1e-9:.6e}")
        lines.append(f"meas tran q{k} find v(xbb.op) at={c + 1e-9:.6e}")
        for m in "rfcehsq":
            lines.append(f'echo "{m}{k} = $&{m}{k}"')
    # the rising edge that ends the last division
    r = rise_plan[-1] + N / F_IN
    lines.append(f"meas tran r{len(rise_plan)} when v(ckdiv)={h} rise=1 td={r - 1e-9:.6e}")
    lines.append(f'echo "r{len(rise_plan)} = $&r{len(rise_plan)}"')
    lines += [".endc", ".end"]
    return "\n".join(lines)


def need(fig, name):
    """A measure's value; a missing one (failed or never echoed) ends the bench."""
    if name not in fig or not math.isfinite(fig[name]):
        raise RuntimeError(f"mmd_bbpd: measure {name} missing")
    return fig[name]


def run(ctx):
    vdd = ctx.vdd or VDD_DEFAULT
    ic = block_ics("mmd", "xmmd")
    tdiv = N / F_IN
    figures = {}

    # 1. ckdiv's edges with clk held low, through the whole sweep. An earlier converter left
    #    glitches on ckdiv at start-up (today the first edge comes at 4.8 ns at tt, N periods
    #    before the next), and ckdiv's edges settle by about 0.5 ps over the first three
    #    divisions, so clk's edges are placed on ckdiv's measured edges from the middle edge of
    #    the first two successive divisions of N input periods
    stop = EDGES_STOP + (len(LEADS) + 4) * tdiv
    ctx.ngspice(edges_deck(ic, stop), "mmd_bbpd_edges")
    ra = rising(ctx.dir / "edges.dat", vdd / 2)
    is_n = [abs((b - a) / tdiv - 1) < 0.05 / N for a, b in zip(ra, ra[1:])]
    first = next((i + 1 for i in range(len(is_n) - 1) if is_n[i] and is_n[i + 1]), None)
    if first is None or first + len(LEADS) > len(ra):
        raise RuntimeError(f"mmd_bbpd: too few divisions of {N} input periods "
                           f"(ckdiv rose at {[round(x * 1e9, 3) for x in ra]} ns)")
    leads = LEADS
    rise_plan = ra[first:first + len(leads)]
    clk_plan = [r + lead for r, lead in zip(rise_plan, leads)]

    # 2. the sweep
    fig = ctx.ngspice(sweep_deck(ic, vdd, rise_plan, clk_plan), "mmd_bbpd_sweep")
    rows, duties = [], []
    for k, lead in enumerate(leads):
        r, f, c = need(fig, f"r{k}"), need(fig, f"f{k}"), need(fig, f"c{k}")
        r_next = need(fig, f"r{k + 1}")
        if not (r < f < r_next):
            raise RuntimeError(f"mmd_bbpd: ckdiv edges out of order in division {k}")
        if abs((r_next - r) / tdiv - 1) > 0.05 / N:
            raise RuntimeError(f"mmd_bbpd: division {k} is {(r_next - r) * F_IN:.3f} input periods")
        actual = c - r
        if abs(actual - lead) > LEAD_TOL:
            raise RuntimeError(f"mmd_bbpd: lead {lead * 1e9:.2f} ns measured {actual * 1e9:.4f} ns")
        duties.append((f - r) / (r_next - r))
        e, hold = need(fig, f"e{k}"), need(fig, f"h{k}")
        # set and reset fired: the StrongARM output on (set) or op (reset) low at +1 ns
        sn, rn = vdd - need(fig, f"s{k}"), vdd - need(fig, f"q{k}")
        high_at_clk = f > c                    # ckdiv still high at clk's edge
        if e > 0.9 * vdd and hold > 0.9 * vdd and sn > 0.9 * vdd and rn < 0.1 * vdd:
            read = 1
        elif e < 0.1 * vdd and hold < 0.1 * vdd and rn > 0.9 * vdd and sn < 0.1 * vdd:
            read = 0
        else:
            read = None                        # unsettled, or the latch held an old value
        rows.append((lead, actual, (f - r), high_at_clk, e, hold, sn, rn, read))

    wrong_from, ok_below = 10.0, 10.0
    for lead, _, _, _, e, _, _, _, read in rows:
        if lead <= 0:
            continue                           # a tie: not judged
        if read != 1 and ok_below == 10.0:
            ok_below = lead * 1e9
        if e < 0.5 * vdd and wrong_from == 10.0:
            wrong_from = lead * 1e9
    figures["duty_pct"] = round(100 * sum(duties[1:]) / len(duties[1:]), 2)
    figures["wrong_from_ns"] = round(wrong_from, 3)
    figures["ok_below_ns"] = round(ok_below, 3)

    with open(ctx.dir / "mmd_bbpd_leads.txt", "w") as out:
        out.write(f"# corner {ctx.corner}  vdd {vdd}  duty {figures['duty_pct']} %\n")
        out.write("# lead_ns measured_ns ckdiv_high_ns high_at_clk early_1ns early_hold set_fired reset_fired read\n")
        for lead, actual, high, hi_clk, e, hold, sn, rn, read in rows:
            out.write(f"{lead * 1e9:6.2f} {actual * 1e9:9.4f} {high * 1e9:8.4f} {int(hi_clk)} "
                      f"{e:6.3f} {hold:6.3f} {sn:6.3f} {rn:6.3f} {'-' if read is None else read}\n")
    return figures
