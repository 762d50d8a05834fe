"""bandcnt bench: the band counter's reading over a 160-cycle reference window, at the corner.

Run as `benches/run.py bandcnt` under signoff (cells coil, dco, bandcnt). Steps, all at this corner:
 1. the DCO's lowest and highest band frequencies from two short transients of coil and dco (the
    codes are set in BANDS below, the one place that names them);
 2. for each of the two, ckc at f_DCO / 4 (the mmd's cell-1 output with N held at 24) for exactly
    the window of 160 reference cycles (1.6 us): a PWL pulse source with 20 ps edges through one
    inverter sized like the kit's sg13g2_inv_2 (ckc's edges about 17 to 27 ps), standing for the
    mmd's cnt_en gate. Before and after the window ckc is still; the lowest band's run leaves ckc
    idle low, the highest band's idle high, so both held levels are tried. k is read 1 ns before the window, 5 ns after it and 50 ns after
    it (held);
 3. figures: count_error, the larger over the two runs of |(reading - f_DCO / 4 x window) mod 256|
    taken into -128..127 (row band_count, max 1; the gated window holds ceil(window x f / 4) whole
    pulses, so a right counter is under 1 off); power_mw, the counter's own supply while counting at
    the highest band (the driving inverter has its own supply); hold_ok = 1 when every bit read at
    a rail (within 20 % of vdd) and the two held readings agree in both runs; ckc_rise_ps, ckc's
    10-90 % rise time; the two frequencies and readings.
"""
import math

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
EDGE = 20e-12               # the PWL source's edges, before the driving inverter
K_LOAD_FF = 5               # each k: a synchroniser flop's input and its wire
CKC_WIRE_FF = 3             # ckc's wire from the mmd
TMAX_COUNT = 20e-12         # the counter deck's maximum step: a PWL clock, no oscillator; the error
                            # control shortens it at every edge (10 ps gave the same counts at tt)

DCO_DECK = """bandcnt bench: dco frequency at c = {c}, f = {f}
* the coil and the dco as in the dco bench: 40 fF a tank node for the quad's clock input
vdd vdd 0 {{vdd}}
ib vdd ibias dc 100u
ven en 0 {{vdd}}
{sources}
xcoil la lb ct coil
xdco vdd 0 outp outn la lb ct ibias en c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 dco
cqp outp 0 40f
cqn outn 0 40f
ikick outp outn pulse(0 500u 0.1n 20p 20p 100p 1)
.control
let tm = tmax
tran 1p 16n 0 $&tm
let vd = v(outp) - v(outn)
meas tran tp trig vd val=0 rise=1 td=10n targ vd val=0 rise=21 td=10n
let fghz = 20/tp/1e9
echo "fghz = $&fghz"
.endc
.end
"""

COUNT_DECK = """bandcnt bench: counting ckc at {fghz:.4f} GHz / 4 over 1.6 us
* vdd feeds the counter alone (measured); vdrv the inverter that stands for the mmd's cnt_en gate
vdd vdd 0 {{vdd}}
vdrv vdrv 0 {{vdd}}
vsrc a 0 pwl(
{pwl}
+ )
* the mmd's gate: an inverter of the kit's sg13g2_inv_2 sizes into ckc's wire and the counter
xdn ckc a 0 0 sg13_lv_nmos w=1.48u l=0.13u
xdp ckc a vdrv vdrv sg13_lv_pmos w=2.24u l=0.13u
cckc ckc 0 {ckc_wire}f
xdut vdd 0 ckc k0 k1 k2 k3 k4 k5 k6 k7 bandcnt
{kload}
{ic}
.control
tran 1p {tstop:.6e} 0 {tmax:.3e}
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


def dco_frequency(ctx, c, f):
    names = [f"c{i}" for i in range(6)] + [f"f{i}" for i in range(6)]
    levels = ["{vdd}" if b else "0" for b in bits(c, 6) + bits(f, 6)]
    sources = "\n".join(f"v{n} {n} 0 {lv}" for n, lv in zip(names, levels))
    figs = ctx.ngspice(DCO_DECK.format(c=c, f=f, sources=sources), f"dco_c{c}_f{f}")
    return figs["fghz"] * 1e9


def pwl_points(period, pulses, vdd, ckc_idle_high):
    """The source before the inverter (ckc is its complement): `pulses` whole pulses from T_START,
    then still."""
    rest, active = (0.0, vdd) if ckc_idle_high else (vdd, 0.0)
    pts = [(0.0, rest)]
    for n in range(pulses):
        t = T_START + n * period
        pts += [(t, rest), (t + EDGE, active), (t + period / 2, active), (t + period / 2 + EDGE, rest)]
    return pts


def count_deck(ctx, f_dco, ckc_idle_high):
    vdd = ctx.vdd
    period = 4.0 / f_dco
    pulses = math.ceil(WINDOW / period)           # pulses that start inside the window
    pts = pwl_points(period, pulses, vdd, ckc_idle_high)
    pwl = "\n".join("+ " + " ".join(f"{t:.6e} {v:.4g}" for t, v in pts[i:i + 4])
                    for i in range(0, len(pts), 4))
    t_end = T_START + WINDOW
    reads = []
    for tag, t in (("b", T_START - READ_BEFORE), ("a", t_end + READ_AFTER), ("h", t_end + READ_HELD)):
        for i in range(8):
            reads.append(f"meas tran {tag}{i} find v(k{i}) at={t:.6e}")
            reads.append(f'echo "{tag}{i} = $&{tag}{i}"')
    kload = "\n".join(f"ck{i} k{i} 0 {K_LOAD_FF}f" for i in range(8))
    from run import block_ics
    deck = COUNT_DECK.format(
        fghz=f_dco / 1e9, pwl=pwl, ckc_wire=CKC_WIRE_FF, kload=kload, ic=block_ics("bandcnt", "xdut"),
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
    for name, (c, f) in BANDS.items():
        f_dco = dco_frequency(ctx, c, f)
        deck, pulses = count_deck(ctx, f_dco, ckc_idle_high=(name == "high"))
        figs = ctx.ngspice(deck, f"count_{name}")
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
    return figures
