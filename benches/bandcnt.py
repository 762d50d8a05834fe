"""bandcnt bench: the band counter's reading over a 160-cycle reference window, at the corner.

Run as `benches/run.py bandcnt` under signoff (cells coil, dco, bandcnt). Steps, all at this corner:
 1. the DCO's lowest and highest band frequencies from two short transients of coil and dco (the
    codes are set in BANDS below, the one place that names them);
 2. for each of the two, ckc at f_DCO / 4 (the mmd's cell-1 output with N held at 24, gated by
    cnt_en) for exactly the window of 160 reference cycles (1.6 us): whole pulses with linear edges
    of EDGE (20 ps 10-90 %; the inverter that stood for the mmd's gate before gave 22 to 38 ps over
    the corners, and 40 ps edges counted right in a 100 ns slice at ss), written as a B-source of
    time, so that the edges' corners set no breakpoints; a PWL that drives nothing puts
    one breakpoint at each edge's start, where ngspice then takes a step of a tenth of the last
    one. So each edge costs one short-step ramp instead of two, and the deck's maximum step
    (TMAX_COUNT) applies only where ckc is flat. Before and after the window ckc is still; the
    lowest band's run leaves ckc idle low, the highest band's idle high, so both held levels are
    tried. k is read 1 ns before the window, 5 ns after it and 50 ns after it (held);
 3. figures: count_error, the larger over the two runs of |(reading - f_DCO / 4 x window) mod 256|
    taken into -128..127 (row band_count, max 1; the gated window holds ceil(window x f / 4) whole
    pulses, so a right counter is under 1 off); power_mw, the counter's own supply while counting at
    the highest band; hold_ok = 1 when every bit read at a rail (within 20 % of vdd) and the two
    held readings agree in both runs; ckc_rise_ps, ckc's 10-90 % rise time as simulated; the two
    frequencies and readings; the bench's cost by count, timepoints and newton_iterations summed
    over its four decks (ngspice's rusage), and each count deck's own.
"""
import math
import re

import boundary

# ===== DCO codes of the two bands the counter is checked at ==============================
# The dco is being redesigned and its fine lines may change polarity: set these here only.
# A higher c code adds capacitance (architecture, DR-02). FINE_MOST_CAP / FINE_LEAST_CAP are the
# fine words of the most and the least fine capacitance in the dco as it stands (f = 63 most).
COARSE_ALL_ON = 63          # every coarse bit on: most coarse capacitance, lowest band
COARSE_ALL_OFF = 0
FINE_MOST_CAP = 63
FINE_LEAST_CAP = 0
BANDS = {
    "low": (COARSE_ALL_ON, FINE_MOST_CAP),     # the DCO's lowest frequency
    "high": (COARSE_ALL_OFF, FINE_LEAST_CAP),  # the DCO's highest frequency
}
# ===========================================================================================

WINDOW = 1.6e-6             # 160 cycles of the 100 MHz reference
T_START = 3e-9              # the first pulse of the window
READ_BEFORE = 1e-9          # k read this long before the window
READ_AFTER = 5e-9           # ... this long after it
READ_HELD = 50e-9           # ... and again this long after it (and the deck stops there)
EDGE = 25e-12               # ckc's edges, 0 to 100 % (10-90 %: 20 ps)
K_LOAD_FF = 5               # each k: a synchroniser flop's input and its wire
TMAX_COUNT = 100e-12        # the counter deck's maximum step, taken only where ckc is flat: each
                            # edge starts at a breakpoint, after which the step is at most 10 ps

DCO_DECK = """bandcnt bench: dco frequency at c = {c}, f = {f}
* the coil and the dco as in the dco bench: 40 fF a tank node for the quad's clock input
vdd vdd 0 {{vdd}}
ib vdd ibias dc 100u
ven en 0 {{vdd}}
vddl vddl 0 {{vdd}}
{sources}
{cells}
xcoil la lb ct coil
xdco vdd 0 outp outn la lb ct ibias en c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 dco
cqp outp 0 40f
cqn outn 0 40f
ikick outp outn pulse(0 500u 0.1n 20p 20p 100p 1)
.control
let tm = tmax
tran 1p 16n 0 $&tm
rusage all
let vd = v(outp) - v(outn)
meas tran tp trig vd val=0 rise=1 td=10n targ vd val=0 rise=21 td=10n
let fghz = 20/tp/1e9
echo "fghz = $&fghz"
.endc
.end
"""

COUNT_DECK = """bandcnt bench: counting ckc at {fghz:.4f} GHz / 4 over 1.6 us
* vdd feeds the counter alone (measured)
vdd vdd 0 {{vdd}}
* ckc: {pulses} whole pulses from {t0:.6e} s, period {period:.6e} s, edges {edge:.3e} s (u: the time
* into the pulse; the pulse is active for half a period), at rest outside the window
bckc ckc 0 v = (time > {t0:.6e} && time < {t1:.6e}) ? {rest} + ({swing}) * {shape} : {rest}
* breakpoints only: one corner at the start of every edge of ckc; vbrk drives nothing but rbrk
vbrk brk 0 pwl(
{brk}
+ )
rbrk brk 0 1k
xdut vdd 0 ckc k0 k1 k2 k3 k4 k5 k6 k7 bandcnt
{kload}
{ic}
.control
tran 1p {tstop:.6e} 0 {tmax:.3e}
rusage all
{reads}
meas tran ivdd avg i(vdd) from={w0:.6e} to={w1:.6e}
let pmw = -ivdd * {vdd} * 1e3
echo "power_mw = $&pmw"
meas tran trise trig v(ckc) val={v10:.4f} rise=2 targ v(ckc) val={v90:.4f} rise=2
let trps = trise * 1e12
echo "ckc_rise_ps = $&trps"
.endc
.end
"""

def bits(value, width):
    return [(value >> i) & 1 for i in range(width)]


def rusage(ctx, tag):
    """Time points and Newton iterations of the deck's transient, from ngspice's `rusage all`."""
    text = (ctx.dir / f"{tag}.log").read_text()
    found = []
    for key in ("Transient timepoints", "Transient iterations"):
        match = re.search(rf"^{key} = (\d+)\s*$", text, re.MULTILINE)
        if not match:
            raise ValueError(f"{tag}: ngspice's rusage printed no '{key}'")
        found.append(int(match.group(1)))
    return found


def dco_frequency(ctx, c, f):
    names = [f"c{i}" for i in range(6)] + [f"f{i}" for i in range(6)]
    sources = boundary.static_lines(names, bits(c, 6) + bits(f, 6))
    tag = f"dco_c{c}_f{f}"
    figs = ctx.ngspice(DCO_DECK.format(c=c, f=f, sources=sources, cells=boundary.library_text()), tag)
    return figs["fghz"] * 1e9, rusage(ctx, tag)


def ckc_shape(period):
    """ckc's pulse, 0 at rest and 1 active, as a function of the time u into its period: an edge of
    EDGE at u = 0, active to u = period / 2, an edge back of EDGE. No corner of it is a breakpoint."""
    u = f"(time - {T_START:.6e} - {period:.6e} * floor((time - {T_START:.6e}) / {period:.6e}))"
    return (f"max(0, min(1, min({u} / {EDGE:.4e}, 1 - ({u} - {period / 2:.6e}) / {EDGE:.4e})))")


def breakpoints(period, pulses):
    """A PWL whose corners are the starts of ckc's edges: t = T_START + n x period (+ period / 2)."""
    pts = [(0.0, 0)]
    for n in range(pulses):
        t = T_START + n * period
        pts += [(t, 1), (t + period / 2, 0)]
    return "\n".join("+ " + " ".join(f"{t:.6e} {v}" for t, v in pts[i:i + 4])
                     for i in range(0, len(pts), 4))


def count_deck(ctx, f_dco, ckc_idle_high):
    vdd = ctx.vdd
    period = 4.0 / f_dco
    pulses = math.ceil(WINDOW / period)           # pulses that start inside the window
    rest, active = (vdd, 0.0) if ckc_idle_high else (0.0, vdd)
    t_end = T_START + WINDOW
    reads = []
    for tag, t in (("b", T_START - READ_BEFORE), ("a", t_end + READ_AFTER), ("h", t_end + READ_HELD)):
        for i in range(8):
            reads.append(f"meas tran {tag}{i} find v(k{i}) at={t:.6e}")
            reads.append(f'echo "{tag}{i} = $&{tag}{i}"')
    kload = "\n".join(f"ck{i} k{i} 0 {K_LOAD_FF}f" for i in range(8))
    from run import block_ics
    deck = COUNT_DECK.format(
        fghz=f_dco / 1e9, pulses=pulses, t0=T_START, t1=T_START + pulses * period, period=period,
        edge=EDGE, rest=f"{rest:.4g}", swing=f"{active - rest:.4g}", shape=ckc_shape(period),
        brk=breakpoints(period, pulses), kload=kload, ic=block_ics("bandcnt", "xdut"),
        tstop=t_end + READ_HELD, tmax=TMAX_COUNT, reads="\n".join(reads), w0=T_START, w1=t_end,
        vdd=vdd, v10=0.1 * vdd, v90=0.9 * vdd)
    return deck, pulses


def reading(figs, tag, vdd):
    """The count from the eight bit voltages, and whether every bit sat near a rail."""
    value, clean = 0, True
    for i in range(8):
        v = figs[f"{tag}{i}"]
        if v > 0.8 * vdd:
            value |= 1 << i
        elif v >= 0.2 * vdd:
            clean = False
    return value, clean


def wrapped(x):
    """x modulo 256, taken into -128..127."""
    return (x + 128.0) % 256.0 - 128.0


def run(ctx):
    if ctx.vdd is None:
        raise ValueError("SIGNOFF_VDD is not set")
    figures, errors, hold_ok = {}, [], 1
    points, iterations = 0, 0
    for name, (c, f) in BANDS.items():
        f_dco, (p_dco, i_dco) = dco_frequency(ctx, c, f)
        deck, pulses = count_deck(ctx, f_dco, ckc_idle_high=(name == "high"))
        figs = ctx.ngspice(deck, f"count_{name}")
        p_count, i_count = rusage(ctx, f"count_{name}")
        points += p_dco + p_count
        iterations += i_dco + i_count
        figures[f"timepoints_{name}"] = p_count
        figures[f"newton_iterations_{name}"] = i_count
        before, clean_b = reading(figs, "b", ctx.vdd)
        after, clean_a = reading(figs, "a", ctx.vdd)
        held, clean_h = reading(figs, "h", ctx.vdd)
        counted = (after - before) % 256
        expected = f_dco / 4 * WINDOW
        if clean_b and clean_a and clean_h and held == after:
            errors.append(abs(wrapped(counted - expected)))
        else:                           # a bit between the rails, or a count that moved while held
            hold_ok = 0
            errors.append(128.0)        # the largest error a reading modulo 256 can have
        figures[f"f_{name}_ghz"] = f_dco / 1e9
        figures[f"count_{name}"] = counted
        figures[f"expected_{name}"] = expected % 256
        figures[f"pulses_{name}"] = pulses
        if name == "high":
            figures["power_mw"] = figs["power_mw"]
            figures["ckc_rise_ps"] = figs["ckc_rise_ps"]
    figures["hold_ok"] = hold_ok
    figures["count_error"] = max(errors)
    figures["timepoints"] = points                  # every deck of the bench: two dco, two count
    figures["newton_iterations"] = iterations
    return figures
