"""bbpd bench: offset, resolution about the flip point, clock-to-early delay, power and input noise
of the bang-bang sampler, and the DR-03 lead sweep of a 45 % and a 55 % duty ckdiv train.

Run as `signoff sim signoff/belfry.toml bbpd --corner tt` (benches/run.py calls run(ctx)).
Every deck but the .noise ones is a plain ngspice transient at the shared maximum step; data (ckdiv)
and clk (ref_d) are rail-to-rail PWL edges of 30 ps (0 to 100 %), and a lead is the time from data's
50 % crossing to clk's. lead > 0: ckdiv led, early must read 1. The slope, window and noise
measures name the cell's inner nodes (datab, datat, clkb, ck, x1, x2, on, op of analog/bbpd.sp).

Figures:
  offset_ps           lead at which the decision flips: a coarse scan (-300 to +300 ps in 20 ps) finds
                      the one change of decision, then two bisections (10 runs) in that bracket, one
                      deciding after early = 0 and one after early = 1; the mean of the two
  hysteresis_ps       difference of those two flip points (memory of the last decision)
  resolution_ps       smallest |lead - offset| of 200, 100, 50, 20, 10, 5, 2, 1, 0.5, 0.2 ps at which
                      early is right 1 ns after clk's edge and still at 0.85 of the period, for both
                      signs, after either decision (and for every larger one); 999 when none
  tclk_early_ps       clk's 50 % crossing to early's 50 % crossing at |lead - offset| = 5 ps, worst
                      of rise and fall
  power_mw            supply power at 100 MHz over the resolution run, data and clk toggling
  noise_ps            input-referred timing noise, rms: .noise of each stage at its bias of the
                      decision instant (input inverters at their trip point; the StrongARM with its
                      inputs balanced, clk high and the outputs inside their integration swing),
                      each input-referred density through the StrongARM's integrating window
                      (t_int_ps, 1 kHz up) and over the slope of that stage's input at the flip point
                      (pair_slope_mv_ps for the pair); noise_data_ps, noise_clk_ps, noise_sa_ps are
                      its parts. The default solver runs .noise (KLU breaks it)
  dr03_wrong_from_ns_45, dr03_wrong_from_ns_55
                      least lead (0.5 to 9 ns in 0.5 ns steps) at which early reads 0, although
                      ckdiv's rising edge came first; 10 when none. Lead 0 is a tie and not judged.
"""

EDGE = 30e-12        # data and clk edges, 0 to 100 %
PERIOD = 10e-9       # 100 MHz
T0 = 5e-9            # first clk edge (50 % crossing)
SCAN_PS = [-300 + 20 * k for k in range(31)]        # coarse scan of the lead, ps: brackets the flip
BISECT = 10                                         # bisection runs: 20 ps / 2^10 = 0.02 ps
MAGS_PS = [200, 100, 50, 20, 10, 5, 2, 1, 0.5, 0.2]  # |lead - offset| judged for resolution, ps


def pwl(points):
    """A PWL source body from (time, level) pairs, level 0 or 1 (times vdd)."""
    return "pwl(" + " ".join(f"{t:.6e} {{{lvl}*vdd}}" for t, lvl in points) + ")"


def pulse_points(rises, high):
    """Rail-to-rail pulses whose 50 % rising crossings are at `rises`, each `high` long."""
    pts = [(0.0, 0)]
    for r in rises:
        pts += [(r - EDGE / 2, 0), (r + EDGE / 2, 1), (r + high - EDGE / 2, 1), (r + high + EDGE / 2, 0)]
    return pts


def sampler_deck(leads, title, vdd, delay_cycles=(), slope_cycle=None):
    """One bbpd, clk at 100 MHz from T0, data rising `lead` before each clk edge (duty 50 %).

    Prints early 1 ns after each clk edge (ek) and just before the next edge (hk), the power,
    and the clk-to-early delay (tcek) of each cycle in delay_cycles."""
    clk = [T0 + k * PERIOD for k in range(len(leads))]
    data = [c - lead for c, lead in zip(clk, leads)]
    stop = clk[-1] + PERIOD * 0.9
    lines = [
        title,
        "* may_fail: " + " ".join(f"tce{k}" for k in delay_cycles),
        "vdd vdd 0 {vdd}",
        "* bleed: between decisions the sampler draws nA, and ngspice's Newton test on the supply's",
        "* branch (reltol of nA) fails at the next edge (timestep too small); 12 uA, taken off the power",
        "rbleed vdd 0 100k",
        "* matched drivers: the sources feed the bbpd's input inverters directly",
        f"vd data 0 {pwl(pulse_points(data, PERIOD / 2))}",
        f"vc clk 0 {pwl(pulse_points(clk, PERIOD / 2))}",
        "xdut vdd 0 data clk early bbpd",
        "cl early 0 5f",
        ".control",
        "let tm = tmax",
        f"tran 1p {stop:.6e} 0 $&tm",
    ]
    for k, c in enumerate(clk):
        lines.append(f"meas tran e{k} find v(early) at={c + 1e-9:.6e}")
        lines.append(f"meas tran h{k} find v(early) at={c + 0.85 * PERIOD:.6e}")
        lines.append(f'echo "e{k} = $&e{k}"')
        lines.append(f'echo "h{k} = $&h{k}"')
    # power over whole periods after the first edge
    lines.append(f"meas tran iavg avg i(vdd) from={clk[0]:.6e} to={clk[-1]:.6e}")
    lines.append(f"let pw = (-iavg * {vdd} - {vdd}^2 / 1e5) * 1e3")
    lines.append('echo "power_mw = $&pw"')
    for k in delay_cycles:
        td = clk[k] - 0.2e-9
        lines.append(f"meas tran tce{k} trig v(clk) val={vdd / 2} rise=1 td={td:.6e} "
                     f"targ v(early) val={vdd / 2} cross=1 td={td:.6e}")
        lines.append(f'echo "tce{k} = $&tce{k}"')
    if slope_cycle is not None:
        # the slopes of the pair's inputs where data crosses them: 30 % to 70 % of vdd
        td = clk[slope_cycle] - leads[slope_cycle] - 0.3e-9
        for node, edge in (("datat", "rise"), ("datab", "fall")):
            for pct in (30, 70):
                lines.append(f"meas tran s{node}{pct} when v(xdut.{node})={vdd * pct / 100} {edge}=1 td={td:.6e}")
                lines.append(f'echo "s{node}{pct} = $&s{node}{pct}"')
        # ck's slope, and the integration: ck's 50 % rise to on's fall through 0.7 vdd
        tdc = clk[slope_cycle] - 0.2e-9
        for pct in (30, 50, 70):
            lines.append(f"meas tran sck{pct} when v(xdut.ck)={vdd * pct / 100} rise=1 td={tdc:.6e}")
            lines.append(f'echo "sck{pct} = $&sck{pct}"')
            lines.append(f"meas tran sckb{pct} when v(xdut.clkb)={vdd * pct / 100} fall=1 td={tdc:.6e}")
            lines.append(f'echo "sckb{pct} = $&sckb{pct}"')
        lines.append(f"meas tran ton70 when v(xdut.on)={vdd * 0.7} fall=1 td={tdc:.6e}")
        lines.append(f'echo "ton70 = $&ton70"')
    lines += [".endc", ".end"]
    return "\n".join(lines)


def spectrum_lines(tag, plot="noise1"):
    """Echo each point of a noise plot's inoise (or onoise) spectrum as TAGfK / TAGnK figures; the
    n-th .noise of a deck writes its spectra to plot noise(2n-1)."""
    vec = "inoise_spectrum" if tag.startswith("i") else "onoise_spectrum"
    return [
        f"setplot {plot}",
        "let k = 0",
        f"while k < length({vec})",
        "let ff = frequency[k]",
        f"let nn = {vec}[k]",
        f'echo "{tag}f$&k = $&ff"',
        f'echo "{tag}n$&k = $&nn"',
        "let k = k + 1",
        "end",
    ]


def noise_decks(vdd, vm):
    """.noise at the decision instant, each stage biased where the edge or the decision crosses it.

    path1: data and clk at the trip point vm of their input inverters; input-referred density of
    each first stage at its pin (out: datab, clkb).
    path2: datat and clkb held at vm by sources (the stages before them go into them); input-
    referred density of the last stage of each path at its input (out: datab, ck; in the cell
    datat drives datab). path1's chain from data to datab holds all three data stages, so the last
    one is counted twice: a slight overestimate of noise_data_ps.
    sa: datat and datab held at vm, ck high, on and op held at 0.85 vdd, inside their integration
    swing: the pair in saturation, as while it integrates. Input-referred density at datat (the
    differential pair's input), output across the pair's drains."""
    band = "dec 20 1e3 1e11"
    head = ["vdd vdd 0 {vdd}", "xdut vdd 0 data clk early bbpd", "cl early 0 5f"]
    path1 = "\n".join([
        "bbpd noise: first stages at their trip point", *head,
        "vd data 0 dc 0.6 ac 1",
        "vc clk 0 dc 0.6 ac 1",
        ".control",
        f"dc vd 0 {vdd} 0.2m", "meas dc vm when v(xdut.datab)=v(data)", 'echo "vm = $&vm"',
        "alter vd dc = $&vm",
        "alter vc dc = $&vm",
        "op",
        f"noise v(xdut.datab) vd {band}", *spectrum_lines("id1"),
        f"noise v(xdut.clkb) vc {band}", *spectrum_lines("ic1", "noise3"),
        ".endc", ".end",
    ])
    path2 = "\n".join([
        "bbpd noise: second stages at their trip point", *head,
        "vd data 0 dc 0",
        "vc clk 0 dc 0",
        f"vst xdut.datat 0 dc {vm:.6f} ac 1",
        f"vcb xdut.clkb 0 dc {vm:.6f} ac 1",
        ".control",
        "op",
        f"noise v(xdut.datab) vst {band}", *spectrum_lines("id2"),
        f"noise v(xdut.ck) vcb {band}", *spectrum_lines("ic2", "noise3"),
        ".endc", ".end",
    ])
    sa = "\n".join([
        "bbpd noise: StrongARM at its decision instant", *head,
        "vd data 0 dc 0.6",
        "vc clk 0 dc {vdd}",
        f"vt xdut.datat 0 dc {vm:.6f} ac 1",
        f"vb xdut.datab 0 dc {vm:.6f}",
        "von xdut.on 0 dc {0.85*vdd}",
        "vop xdut.op 0 dc {0.85*vdd}",
        ".control",
        "op",
        "let imb = v(xdut.x1) - v(xdut.x2)",
        'echo "imbalance_v = $&imb"',
        f"noise v(xdut.x1, xdut.x2) vt {band}", *spectrum_lines("isa"),
        ".endc", ".end",
    ])
    return path1, path2, sa


def windowed(fig, tag, t_int):
    """Integral of a noise density (V/sqrt(Hz)) through the integrating window of length t_int,
    |sin(pi f t) / (pi f t)|^2, trapezoidal on ngspice's log grid (V^2)."""
    import math
    pts = []
    k = 0
    while f"{tag}f{k}" in fig:
        f, n = fig[f"{tag}f{k}"], fig[f"{tag}n{k}"]
        x = math.pi * f * t_int
        w = (math.sin(x) / x) ** 2 if x > 0 else 1.0
        pts.append((f, n * n * w))
        k += 1
    if len(pts) < 2:
        raise RuntimeError(f"bbpd noise: no {tag} spectrum")
    return sum((f2 - f1) * (a + b) / 2 for (f1, a), (f2, b) in zip(pts, pts[1:]))


def noise(ctx, vdd, t_int, slopes):
    """noise_ps: the sampler's input-referred timing noise, rms. Each stage's input-referred noise
    density at its bias of the decision instant (noise_decks), through the integrating window of
    the StrongARM (t_int) from 1 kHz, over the slope of that stage's input at the flip point in this
    corner's transient (slopes: data, clk, datat, clkb, pair), summed in power."""
    path1, _, _ = noise_decks(vdd, 0)
    f1 = ctx.ngspice(path1, "bbpd_noise_1", extra=".option sparse")    # KLU breaks .noise
    _, path2, sa = noise_decks(vdd, f1["vm"])
    f2 = ctx.ngspice(path2, "bbpd_noise_2", extra=".option sparse")
    fsa = ctx.ngspice(sa, "bbpd_noise_sa", extra=".option sparse")
    if abs(fsa["imbalance_v"]) > 0.01:
        raise RuntimeError(f"bbpd noise: the pair is off balance ({fsa['imbalance_v']} V)")
    parts = {
        "data": windowed(f1, "id1", t_int) / slopes["data"] ** 2 + windowed(f2, "id2", t_int) / slopes["datat"] ** 2,
        "clk": windowed(f1, "ic1", t_int) / slopes["clk"] ** 2 + windowed(f2, "ic2", t_int) / slopes["clkb"] ** 2,
        "sa": windowed(fsa, "isa", t_int) / slopes["pair"] ** 2,
    }
    out = {f"noise_{k}_ps": v ** 0.5 * 1e12 for k, v in parts.items()}
    out["noise_ps"] = sum(parts.values()) ** 0.5 * 1e12
    return out


def noise_inputs(fig, vdd):
    """The stages' input slopes (V/s) at the flip point and the StrongARM's integrating window (s),
    from the measures of a sampler_deck with a slope_cycle."""
    slopes = {
        "data": vdd / EDGE,
        "clk": vdd / EDGE,
        "datat": 0.4 * vdd / (fig["sdatat70"] - fig["sdatat30"]),
        "clkb": 0.4 * vdd / (fig["sckb30"] - fig["sckb70"]),
    }
    slopes["pair"] = slopes["datat"] + 0.4 * vdd / (fig["sdatab30"] - fig["sdatab70"])
    t_int = fig["ton70"] - fig["sck50"]
    if not 0 < t_int < 1e-9 or not all(v > 0 for v in slopes.values()):
        raise RuntimeError(f"bbpd noise: integration window {t_int} s, slopes {slopes}")
    return slopes, t_int


def decisions(fig, n, vdd):
    """early at +1 ns for n cycles: 1, 0 or None (not settled to a logic level)."""
    out = []
    for k in range(n):
        e, h = fig[f"e{k}"], fig[f"h{k}"]
        if e > 0.9 * vdd and h > 0.9 * vdd:
            out.append(1)
        elif e < 0.1 * vdd and h < 0.1 * vdd:
            out.append(0)
        else:
            out.append(None)
    return out


def dr03_deck(title):
    """Two bbpds on one clk: data trains of 100 MHz at 45 % and 55 % duty, clk at 10.5 ns period,
    so that the lead of clk over data's last rising edge grows by 0.5 ns a cycle: 0, 0.5 .. 9 ns."""
    n = 19
    step = 0.5e-9
    tclk = PERIOD + step
    clk = [T0 + k * tclk for k in range(n)]
    drise = [T0 + k * PERIOD for k in range(n + 2)]
    stop = clk[-1] + 2e-9
    lines = [
        title,
        "vdd vdd 0 {vdd}",
        "* bleed: between decisions the sampler draws nA, and ngspice's Newton test on the supply's",
        "* branch (reltol of nA) fails at the next edge (timestep too small); 12 uA, taken off the power",
        "rbleed vdd 0 100k",
        f"vd45 d45 0 {pwl(pulse_points(drise, 0.45 * PERIOD))}",
        f"vd55 d55 0 {pwl(pulse_points(drise, 0.55 * PERIOD))}",
        f"vc clk 0 {pwl(pulse_points(clk, tclk / 2))}",
        "x45 vdd 0 d45 clk e45 bbpd",
        "x55 vdd 0 d55 clk e55 bbpd",
        "c45 e45 0 5f",
        "c55 e55 0 5f",
        ".control",
        "let tm = tmax",
        f"tran 1p {stop:.6e} 0 $&tm",
    ]
    for k, c in enumerate(clk):
        for d in ("45", "55"):
            lines.append(f"meas tran w{d}_{k} find v(e{d}) at={c + 1e-9:.6e}")
            lines.append(f'echo "w{d}_{k} = $&w{d}_{k}"')
    lines += [".endc", ".end"]
    return "\n".join(lines), [k * step for k in range(n)]


def flip_points(ctx, vdd):
    """The two flip points (s) of the decision: after an early = 0 and after an early = 1 decision.

    A coarse scan (one deck, SCAN_PS) brackets the single change of decision, then BISECT runs of
    two bisections, each run deciding once after early = 0 (a lead SCAN_PS[0] before the bracket)
    and once after early = 1."""
    fig = ctx.ngspice(sampler_deck([x * 1e-12 for x in SCAN_PS], "bbpd coarse scan", vdd), "bbpd_scan")
    got = decisions(fig, len(SCAN_PS), vdd)
    if None in got:
        raise RuntimeError(f"bbpd scan: an unresolved decision ({list(zip(SCAN_PS, got))})")
    changes = [k for k in range(1, len(got)) if got[k] != got[k - 1]]
    if got[0] != 0 or got[-1] != 1 or len(changes) != 1:
        raise RuntimeError(f"bbpd scan: not one change from late to early ({list(zip(SCAN_PS, got))})")
    k = changes[0]
    lo = [SCAN_PS[k - 1] * 1e-12] * 2
    hi = [SCAN_PS[k] * 1e-12] * 2
    far = (SCAN_PS[-1] - SCAN_PS[0]) * 1e-12
    for step in range(BISECT):
        x = [(lo[i] + hi[i]) / 2 for i in (0, 1)]
        leads = [x[0] - far, x[0], x[1] + far, x[1]]
        fig = ctx.ngspice(sampler_deck(leads, "bbpd offset bisection", vdd), f"bbpd_off{step}")
        d = decisions(fig, 4, vdd)
        if d[0] != 0 or d[2] != 1:
            raise RuntimeError("bbpd offset: a reference decision is wrong")
        for i, j in ((0, 1), (1, 3)):
            if d[j] == 1:
                hi[i] = x[i]
            else:                            # 0, or unresolved after 1 ns: counts as not early
                lo[i] = x[i]
    return [(lo[i] + hi[i]) / 2 for i in (0, 1)]


def run(ctx):
    vdd = ctx.vdd if ctx.vdd else 1.2
    figures = {}

    # 1. the flip point: offset (mean of the two) and hysteresis (their difference)
    flip = flip_points(ctx, vdd)
    offset = (flip[0] + flip[1]) / 2
    figures["offset_ps"] = offset * 1e12
    figures["hysteresis_ps"] = abs(flip[0] - flip[1]) * 1e12

    # 2. resolution about the flip point, delay and power: for each |lead - offset| the order
    # +m, -m, -m, +m, so that each sign is decided after either decision
    leads_ps = [-MAGS_PS[0]]                 # warm-up: early = 0 before the first +m
    for m in MAGS_PS:
        leads_ps += [m, -m, -m, m]
    j5 = 1 + 4 * MAGS_PS.index(5)
    k5 = [j5 + 1, j5 + 3]                    # -5 after +5 and +5 after -5: early toggles
    kflip = leads_ps.index(MAGS_PS[-1])      # the lead closest to the flip point, for the slope
    fig = ctx.ngspice(sampler_deck([offset + x * 1e-12 for x in leads_ps], "bbpd resolution and power",
                                   vdd, k5, kflip), "bbpd_res")
    got = decisions(fig, len(leads_ps), vdd)
    right = {m: True for m in MAGS_PS}
    for lead, d in zip(leads_ps[1:], got[1:]):
        if d != (1 if lead > 0 else 0):
            right[abs(lead)] = False
    resolution = None
    for m in MAGS_PS:                        # from the largest down: stop at the first failure
        if right[m]:
            resolution = m
        else:
            break
    figures["resolution_ps"] = resolution if resolution is not None else 999.0
    delays = [fig.get(f"tce{k}", float("nan")) for k in k5]
    if not all(0 < d < 1e-9 for d in delays):
        raise RuntimeError(f"bbpd: early did not follow a 5 ps lead within 1 ns ({delays})")
    figures["tclk_early_ps"] = max(delays) * 1e12
    figures["power_mw"] = fig["power_mw"]

    # 3. input-referred noise at the decision instant, in time through the pair's input slope
    slopes, t_int = noise_inputs(fig, vdd)
    figures["pair_slope_mv_ps"] = slopes["pair"] * 1e-9
    figures["t_int_ps"] = t_int * 1e12
    figures.update(noise(ctx, vdd, t_int, slopes))

    # 4. DR-03: lead sweep 0 to 9 ns over 45 % and 55 % trains
    deck, leads = dr03_deck("bbpd DR-03 lead sweep")
    fig = ctx.ngspice(deck, "bbpd_dr03")
    for d in ("45", "55"):
        wrong = 10.0
        for k, lead in enumerate(leads):
            if lead <= 0:
                continue                     # a tie: not judged
            if fig[f"w{d}_{k}"] < 0.5 * vdd:
                wrong = lead * 1e9
                break
        figures[f"dr03_wrong_from_ns_{d}"] = wrong
    return figures
