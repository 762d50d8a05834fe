"""dco bench: tuning curves of the tank coil and the LC DCO at the corner that signoff sets.

One transient (benches/dco_tran.sp) starts the oscillator at c = 0, f = 0 and steps the codes
through PWL sources in two passes: c = 0..63 with the fine code at 0, then c = 63..0 with the fine
code at 63, so that the fine word changes once and the coarse code one step at a time. Each segment
lets the tank settle, then times a whole number of periods of v(outp) - v(outn) between rising zero
crossings (linear interpolation inside the shared maximum step of benches/timestep.inc, DR-12).
The settling time grows with the highest coarse bit that changes (its switch nodes' bias RC) and
is longest where the fine word changes (its series node's RC). A last segment at c = 32, f = 32
gives the swing, the tail current and the power.

Figures: band_low_ghz (c = 63, f = 63), band_high_ghz (c = 0, f = 0), overlap_pct (least over the
63 adjacent pairs of (f(c+1, 0) - f(c, 63)) / (f(c+1, 0) - f(c+1, 63)) * 100), top_step_mhz
(f(0, 0) - f(1, 0)), fine_lsb_khz ((f(32, 0) - f(32, 63)) / 63), fine_range_over_s (fine range of
band 0 over the top step), swing_vpp (differential peak to peak, c = 32, f = 32), tail_ma, power_mw
(all that the vdd source gives, the 100 uA bias included), vgs_peak_v and vgs_rating_v (RV-08: the
largest |v(gate) - v(source, drain or bulk)| over the whole transient, start-up and every code
change included, of the LV devices whose gate oxide sees the tank: the cross-coupled pair, the
fine units and the coarse switches; vgs_rating_v is the thin oxide's rating, VGS <= 1.65 V, from
the kit's "SG13G2 Process Specification" Rev. 1.2, section 2.1). The run folder gets dco_vgs.txt
(every device terminal's peak, the worst first) and dco_tuning.csv
(c, f at fine 0, f at fine 63) for doc/plots/plot_dco.py.

The loop bench chooses its band with the quad on the tank, as in the loop (benches/loop_full.py,
choose_band), not from this bench's 40 fF stand-in load.
"""
import csv
from pathlib import Path

import boundary

DECK = Path(__file__).resolve().parent / "dco_tran.sp"

START_NS = 12.0    # start-up from the kick to a steady amplitude
SETTLE_NS = 3.0    # after a code change: about 4 tank time constants (2 Q / w = 0.65 ns)
# extra settling after a change of coarse bit 3, 4 or 5: their switch nodes' bias RC (12 kohm
# against 92 to 368 fF) and the channel charge a switch leaves on them
SETTLE_BIT_NS = {3: 3.0, 4: 6.0, 5: 12.0}
SETTLE_FINE_NS = 20.0   # after the fine word's one change: the fine bank's series node (12 kohm)
VGS_RATING_V = 1.65     # SG13G2 Process Specification Rev. 1.2, section 2.1: thin-oxide NMOS VGS
MEASURE_NS = 4.5   # 17 periods and the wait for the first crossing fit inside it down to 4.0 GHz
PERIODS = 17
EDGE_NS = 0.02     # code edges, rail to rail as from the logic


def _vdd(ctx):
    if ctx.vdd is not None:
        return ctx.vdd
    for line in Path(ctx.header).read_text().splitlines():
        if line.strip().lower().startswith(".param vdd"):
            return float(line.split("=")[1])
    raise ValueError("no vdd in the corner's header")


def _deck(ctx, schedule, swing_at_end=False):
    """The transient for a schedule of (c, f) segments; the first one starts the oscillator.

    Returns the deck text and the measure windows (start of each segment's timing, in s)."""
    vdd = _vdd(ctx)
    starts, t = [], 0.0
    for i, seg in enumerate(schedule):
        if i == 0:
            t += START_NS
        else:
            t += _settle_ns(schedule[i - 1], seg)
        starts.append(t)
        t += MEASURE_NS
    tstop = t
    # code sources: the value of bit k of each segment, switched at the segment's beginning
    seg_begin = [0.0] + [s_ + MEASURE_NS for s_ in starts[:-1]]
    lines = []
    bits = [(f"c{k}", 0, k) for k in range(6)] + [(f"f{k}", 1, k) for k in range(6)]
    for name, word, k in bits:
        pts, level = [], None
        for (begin, seg) in zip(seg_begin, schedule):
            bit = (seg[word] >> k) & 1
            v = vdd * (1 - bit)             # the complement, into the bit's output cell
            if level is None:
                pts = [(0.0, v)]
            elif v != level:
                pts.append((begin, level))
                pts.append((begin + EDGE_NS, v))
            level = v
        pwl = " ".join(f"{p[0]:.4f}n {p[1]:.4g}" for p in pts)
        lines.append(f"v{name}_n {name}_n 0 pwl({pwl})")
        lines.append(boundary.logic_out(name, f"{name}_n", name))
    lines += [boundary.supply(level=f"{vdd}"), boundary.library_text()]
    meas = []
    for i, (c, f) in enumerate(schedule):
        td = f"{starts[i]:.4f}n"
        meas.append(f"meas tran tp{i} trig vd val=0 rise=1 td={td} "
                    f"targ vd val=0 rise={PERIODS + 1} td={td}")
        meas.append(f"let fq{i} = {PERIODS}/tp{i}")
        meas.append(f'echo "fq{i} = $&fq{i}"')
    if swing_at_end:
        a, b = f"{starts[-1]:.4f}n", f"{starts[-1] + MEASURE_NS:.4f}n"
        meas += [
            f"meas tran vdmax max vd from={a} to={b}",
            f"meas tran vdmin min vd from={a} to={b}",
            f"meas tran ictail avg i(vct) from={a} to={b}",
            f"meas tran ivdd avg i(vdd) from={a} to={b}",
            "let swing = vdmax - vdmin",
            "let tailma = ictail * 1e3",
            f"let pwr = -ivdd * {vdd} * 1e3",
            'echo "swing_vpp = $&swing"',
            'echo "tail_ma = $&tailma"',
            'echo "power_mw = $&pwr"',
        ]
    meas += _oxide_measures()
    text = DECK.read_text()
    text = text.replace("* @codes", "\n".join(lines))
    text = text.replace("* @measures", "\n".join(meas))
    text = text.replace("@tstop", f"{tstop:.4f}n")
    return text


def _settle_ns(before, after):
    """Settling time after the change from one (c, f) segment to the next."""
    settle = SETTLE_NS
    flipped = before[0] ^ after[0]
    if flipped:
        settle += SETTLE_BIT_NS.get(flipped.bit_length() - 1, 0.0)
    if before[1] != after[1]:
        settle = max(settle, SETTLE_FINE_NS)
    return settle


def _oxide_terminals():
    """(device, gate node, other terminal name, node) of the LV devices whose oxide sees the tank."""
    rows = []
    for dev, gate, drain in (("xm1", "xdut.g1", "la"), ("xm2", "xdut.g2", "lb")):
        rows += [(dev, gate, "d", drain), (dev, gate, "s", "xdut.cs"), (dev, gate, "b", None)]
    for k in range(6):
        for side, node in (("a", "xdut.na"), ("b", "xdut.nb")):
            rows += [(f"xv{side}{k}", f"f{k}", "sd", node), (f"xv{side}{k}", f"f{k}", "b", None)]
        rows += [(f"xsw{k}", f"c{k}", "d", f"xdut.xa{k}"), (f"xsw{k}", f"c{k}", "s", f"xdut.xb{k}"),
                 (f"xsw{k}", f"c{k}", "b", None)]
    return rows


def _oxide_measures():
    """ngspice lines printing each terminal's peak oxide voltage over the whole transient."""
    lines = []
    for i, (dev, gate, term, node) in enumerate(_oxide_terminals()):
        other = f" - v({node})" if node else ""
        lines.append(f"let vox{i} = vecmax(abs(v({gate}){other}))")
        lines.append(f'echo "vox{i} = $&vox{i}"')
    return lines


def _frequencies(ctx, schedule, tag, swing_at_end=False):
    figures = ctx.ngspice(_deck(ctx, schedule, swing_at_end), tag)
    freqs = [figures[f"fq{i}"] for i in range(len(schedule))]
    return freqs, figures


def run(ctx):
    schedule = [(c, 0) for c in range(64)] + [(c, 63) for c in range(63, -1, -1)]
    schedule.append((32, 32))
    freqs, figures = _frequencies(ctx, schedule, "dco_sweep", swing_at_end=True)
    f0 = [freqs[c] for c in range(64)]
    f63 = [freqs[127 - c] for c in range(64)]
    terminals = _oxide_terminals()
    vox = [figures[f"vox{i}"] for i in range(len(terminals))]
    worst = max(range(len(vox)), key=lambda i: vox[i])
    with open(ctx.dir / "dco_vgs.txt", "w") as handle:
        for (dev, gate, term, node), value in sorted(zip(terminals, vox), key=lambda r: -r[1]):
            handle.write(f"{dev} gate {gate} to {term} {node or 'vss'}: {value:.4f} V\n")
    with open(ctx.dir / "dco_tuning.csv", "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["c", "f_fine0_hz", "f_fine63_hz"])
        for c in range(64):
            out.writerow([c, f"{f0[c]:.6e}", f"{f63[c]:.6e}"])
    overlap = min((f0[c + 1] - f63[c]) / (f0[c + 1] - f63[c + 1]) * 100.0 for c in range(63))
    top_step = f0[0] - f0[1]
    return {
        "band_low_ghz": f63[63] / 1e9,
        "band_high_ghz": f0[0] / 1e9,
        "overlap_pct": overlap,
        "top_step_mhz": top_step / 1e6,
        "fine_lsb_khz": (f0[32] - f63[32]) / 63.0 / 1e3,
        "fine_range_over_s": (f0[0] - f63[0]) / top_step,
        "swing_vpp": figures["swing_vpp"],
        "tail_ma": figures["tail_ma"],
        "power_mw": figures["power_mw"],
        "vgs_peak_v": vox[worst],
        "vgs_rating_v": VGS_RATING_V,
    }
