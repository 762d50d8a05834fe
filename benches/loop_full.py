"""loop_full: the whole belfry-synth loop at the corner, every block as transistors and the logic's
own top co-simulated, from preset codes with a phase error until it has settled (make loop-full).

It costs 89 to 108 min a corner at 2.2 us, and this deck runs 3.2 us, so it stays outside CI, where
the loop bench's two runs stand in for it (architecture section 6). Steps, all at this corner:
 1. the DCO's band and fine word for channel 18 (f_DCO = 4.88 GHz) from this corner's own DCO
    simulation with the quad on its tank, both biased by the bias block as in the loop (a binary
    search over c at mid fine word, then the fine word by interpolation); kdco, the fine LSB
    there, from the same runs;
 2. the DTC's gain in codes per period of I and its delay at code 0, from this corner's DTC biased
    by the bias block, as in the loop (its gain follows the current);
 3. the sampler's offset, from this corner's bbpd (a binary search of the lead of data over clk);
 4. the loop gains from the measured kdco (derivation below), and the logic (rtl/*.sv through
    benches/belfry_cosim.sv) compiled by Icarus with those and the band as its register reset
    values; the fine word is preset START_CODES codes off the channel's (RV-03);
 5. a pre-run of the deck with the logic held in reset (N = 24): ckdiv's first rising edges; the
    reference is placed so that ref_d (the DTC at code 0, as in reset) meets ckdiv's first rising
    edge after reset within a few ps (RV-12); the logic is not told;
 6. the closed loop for T_STOP, the reference's phase stepped by 10 ps at T_STEP;
 7. figures: the frequency of I averaged over every 1 us window inside the last 2 us, its largest
    error in ppm; ckdiv - ref_d on every reference cycle of the last 2 us, its largest magnitude
    and the slips (over 100 ps); locked = 1 when both hold; the spread of ckdiv - ref_d about its
    mean outside the step; cnt_en must stay low throughout (RV-01); the analog supply power over
    the last 2 us plus the logic's; the deck's cost by count (PSP instances, time points, Newton
    iterations).

No figure or stop depends on seconds: the deck's length is a count (T_STOP at the shared maximum
step), and the bench's `minutes` is the only time stop (RV-02).

A block can be swapped for its behavioural model (analog/behavioural/NAME_b.sp) while developing
with BELFRY_BEHAVIOURAL=dco,quad,... (or all); signoff never sets it.
"""
import math
import os
import re

import numpy as np

import boundary
import rawfile
import run as runner

BLOCKS = ("bias", "dco", "quad", "mmd", "dtc", "bbpd")
F_REF = 100e6
T_REF = 1 / F_REF
CHANNEL = 18
F_LO = (2405 + 5 * (CHANNEL - 11)) * 1e6          # 2.440 GHz at I and Q
N_DIV = F_LO / F_REF                               # 24.40
FRAC_CODE = round((N_DIV - 24) * 2 ** 16)          # 16-bit fraction of the modulator
F_DCO = 2 * F_LO
T_I = 1 / F_LO                                     # a period of I, 410 ps

# the deck's length: the product's sequencer starts the loop about 0.1 us after reset and the RTL
# pull-in cases were within both bounds 0.6 to 0.9 us after it; then the last 2 us are judged
T_STOP = 3.2e-6
T_RST = 15e-9                                      # the logic leaves reset here
# the pre-run, logic held in reset: ckdiv's first rising edge after T_RST came at 24.2 to 24.6 ns
# at tt, ss and ff (the pre-runs of the CI run of e16eee3); 3.4 ns of margin past it
T_PRE = 28e-9
T_STEP = 1.6e-6                                    # the reference's phase step ...
STEP_S = 10e-12                                    # ... of 10 ps, ref delayed
SPAN = 2e-6                                        # lock judged over the last 2 us
WINDOW = 1e-6                                      # frequency averaged over 1 us (DR-01)
LIMIT_PPM = 40.0
LIMIT_PHASE_S = 100e-12                            # ckdiv within 100 ps of ref_d on every cycle
STEP_SETTLE = 0.5e-6                               # cycles after the step left out of the spread
START_CODES = 10                                   # the fine preset's distance from the channel
STEP_AVG = 4                                       # cycles averaged in the step comparison
STEP_SPAN = 1.0e-6                                 # the step response compared over 1 us
# fF, the mmd's input capacitance at ip, typed in from bench mmd at tt (commit bbebe7c; 8.32 at ss,
# 10.39 at ff): not yet measured at the corner by this bench (signoff/pending, loop_mmd_cin)
MMD_CIN_FF = 9.3

# Loop gains (architecture section 4): the proportional path moves the DCO by beta each reference
# cycle and the integral path by alpha; in acquisition beta_a is about 150 to 250 kHz at the DCO and
# the integral zero sits near a quarter of the bandwidth. With the zero at f_z, alpha / beta =
# 2 pi f_z / f_ref; for a 4 MHz acquisition bandwidth, f_z = 1 MHz gives alpha = 0.063 beta.
BETA_ACQ_HZ = 200e3
ZERO_ACQ_HZ = 1e6
FRACTION_BITS = 14                                 # the PI word: 6 integer and 14 fraction bits


def loop_gains(kdco_hz):
    """KP and KI as 6.14 words of fine LSBs, from the measured fine LSB kdco (Hz at the DCO)."""
    beta_lsb = BETA_ACQ_HZ / kdco_hz
    alpha_lsb = beta_lsb * 2 * math.pi * ZERO_ACQ_HZ / F_REF
    kp = round(beta_lsb * 2 ** FRACTION_BITS)
    ki = max(1, round(alpha_lsb * 2 ** FRACTION_BITS))
    return kp, ki, beta_lsb, alpha_lsb


def fine_start(word):
    """The fine preset START_CODES codes off the channel's word, toward the middle of the bank."""
    start = word + START_CODES if word < 32 else word - START_CODES
    if not 0 <= start <= 63:
        raise ValueError(f"fine preset {start} is outside the bank (channel word {word})")
    return start


def behavioural():
    chosen = os.environ.get("BELFRY_BEHAVIOURAL", "").strip()
    if chosen == "all":
        return set(BLOCKS)
    names = {name.strip() for name in chosen.split(",") if name.strip()}
    unknown = names - set(BLOCKS)
    if unknown:
        raise ValueError(f"BELFRY_BEHAVIOURAL names no block: {sorted(unknown)}")
    return names


def cell(name, beh):
    return f"{name}_b" if name in beh else name


def includes(ctx, beh):
    lines = []
    for name in sorted(beh - {"mmd"}):              # the behavioural mmd is Verilog (mmd_b.v)
        lines.append(f".include {ctx.root / 'analog' / 'behavioural' / (name + '_b.sp')}")
    return "\n".join(lines)


def bits(value, width):
    return [(value >> i) & 1 for i in range(width)]


# --- 1. the DCO at this corner --------------------------------------------------------------
DCO_DECK = """dco frequency at one setting, loaded by the quad as in the loop
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
* the DCO's and the quad's currents from the bias block, as in the loop (its mmd and DTC outputs
* held at about their loads' levels)
xbias vdd 0 en ib ibq ibm ibd {bias}
vbm ibm 0 0.55
vbd ibd 0 0.55
vddl vddl 0 {{vdd}}
{sources}
{cells}
xcoil la lb ct coil
xdco vdd 0 outp outn la lb ct ib en {codes} {dco}
xquad vdd 0 outp outn ip in qp qn ibq {quad}
cip ip 0 180f
cin in 0 180f
cqp qp 0 180f
cqn qn 0 180f
ikick la lb pulse(0 200u 0.1n 20p 20p 50p 1)
* 1 TOhm from every node to ground: at ss the operating point met a singular matrix at an internal
* node of the quad's rhigh feed resistor; 1 pA of leakage moves no frequency
.option rshunt=1e12
.control
let tm = tmax
tran 1p 24n 0 $&tm
meas tran ta when v(la)=v(lb) rise=40
meas tran tb when v(la)=v(lb) rise=90
let fghz = 50/(tb-ta)/1e9
echo "fghz = $&fghz"
.endc
.end
"""


def dco_frequency(ctx, cells, extra, c, f):
    names = [f"c{i}" for i in range(6)] + [f"f{i}" for i in range(6)]
    sources = boundary.static_lines(names, bits(c, 6) + bits(f, 6))
    deck = DCO_DECK.format(codes=" ".join(names), dco=cells["dco"], quad=cells["quad"],
                           bias=cells["bias"], sources=sources, cells=boundary.library_text())
    figs = ctx.ngspice(deck, f"dco_c{c}_f{f}", extra=extra)
    return figs["fghz"] * 1e9


def choose_band(ctx, cells, extra, target):
    """Binary search of c at fine word 32, then the fine word by interpolation in that band."""
    lo, hi = 0, 63
    while lo < hi:                      # a higher c gives a lower frequency
        mid = (lo + hi) // 2
        if dco_frequency(ctx, cells, extra, mid, 32) > target:
            lo = mid + 1
        else:
            hi = mid
    c = lo
    # the band whose fine range holds the target nearest its middle: c or c - 1
    best = None
    for cand in (c, c - 1):
        if not 0 <= cand <= 63:
            continue
        f_top = dco_frequency(ctx, cells, extra, cand, 0)
        f_bot = dco_frequency(ctx, cells, extra, cand, 63)
        if f_bot <= target <= f_top:
            word = (f_top - target) / (f_top - f_bot) * 63
            if best is None or abs(word - 31.5) < abs(best[1] - 31.5):
                best = (cand, word, f_top, f_bot)
    if best is None:
        raise RuntimeError(f"no band holds {target / 1e9:.4f} GHz near c = {c}")
    cand, word, f_top, f_bot = best
    return {"c": cand, "f_word": int(round(word)), "kdco_hz": (f_top - f_bot) / 63,
            "f_top": f_top, "f_bot": f_bot}


# --- 2. the DTC at this corner ----------------------------------------------------------------
DTC_DECK = """dtc delay at one code
vdd vdd 0 {{vdd}}
* the DTC's current from the bias block, as in the loop: its gain follows the current (at ff the
* block's 20 uA is about 6 % high, the DTC's LSB 3.7 % low; Design failures)
ven en 0 {{vdd}}
xbias vdd 0 en ibc ibq ibm ib {bias}
vbc ibc 0 0.55
vbq ibq 0 0.55
vbm ibm 0 0.55
vddl vddl 0 {{vdd}}
vin in_src 0 pulse(0 {{vdd}} 1n 20p 20p 4.98n 10n)
xo_ref in in_src vddl 0 {buffer}
{sources}
xdtc vdd 0 in out {codes} ib {dtc}
cl out 0 5f
{cells}
.control
let tm = tmax
tran 1p 24n 0 $&tm
meas tran t1 when v(out)={vdd_half} rise=2
* from the buffer's input, as the loop decks' reference sources are placed
meas tran t0 when v(in_src)={vdd_half} rise=2
let dps = (t1-t0)*1e12
echo "delay_ps = $&dps"
.endc
.end
"""


def dtc_delay(ctx, dtccell, biascell, extra, code):
    names = [f"d{i}" for i in range(10)]
    sources = boundary.static_lines(names, bits(code, 10))
    deck = DTC_DECK.format(sources=sources, codes=" ".join(names), dtc=dtccell, bias=biascell,
                           vdd_half=f"{ctx.vdd / 2:.4f}", buffer=boundary.REFERENCE_CELL,
                           cells=boundary.library_text())
    return ctx.ngspice(deck, f"dtc_code{code}", extra=extra)["delay_ps"] * 1e-12


# --- 3. the sampler's offset at this corner -------------------------------------------------------
BBPD_DECK = """bbpd decision at one lead of data over clk
vdd vdd 0 {{vdd}}
vdata data 0 pulse(0 {{vdd}} {tdata} 20p 20p 4.98n 10n)
vclk clk 0 pulse(0 {{vdd}} 2n 20p 20p 4.98n 10n)
xbbpd vdd 0 data clk early {bbpd}
.control
let tm = tmax
tran 1p 3.2n 0 $&tm
let e = v(early)[length(v(early)) - 1] / {vdd}
echo "early_end = $&e"
.endc
.end
"""


def bbpd_offset(ctx, bbpdcell, extra, span=160e-12, steps=11):
    """The lead of data over clk (s) at which the decision flips: early = 1 for a larger lead."""
    def early(lead):
        deck = BBPD_DECK.format(tdata=f"{2e-9 - lead:.6g}", bbpd=bbpdcell, vdd=f"{ctx.vdd}")
        value = ctx.ngspice(deck, f"bbpd_lead{lead * 1e15:.0f}fs", extra=extra)["early_end"]
        if 0.2 < value < 0.8:
            raise RuntimeError(f"bbpd undecided ({value:.2f} of vdd) at a lead of {lead * 1e12:.2f} ps")
        return value > 0.5
    lo, hi = -span, span
    if early(lo) or not early(hi):
        raise RuntimeError(f"bbpd flip point outside +-{span * 1e12:.0f} ps")
    for _ in range(steps):                      # a count, never seconds
        mid = (lo + hi) / 2
        if early(mid):
            hi = mid
        else:
            lo = mid
    return (lo + hi) / 2


# --- 5, 6. the loop deck --------------------------------------------------------------------
LOOP_DECK = """belfry-synth closed loop, channel {channel}, {corner}
* supplies: the analog blocks on vdda (measured), the reference and bridges on their own
vdda vdda 0 {{vdd}}
* the logic's output cells and the reference's buffer, kit standard cells on their own supply
vddl vddl 0 {{vdd}}
* the mmd's TSPC cells leave dynamic nodes with no DC path: 1 GOhm from every node to ground gives
* the operating point one (as the mmd bench does; it failed at ss without)
.option rshunt=1e9
{reference}
vrst rst_n 0 {reset}
ven en 0 {{vdd}}
xbias vdda 0 en ib_dco ib_quad ib_mmd ib_dtc {bias}
xcoil la lb ct coil
xdco vdda 0 outp outn la lb ct ib_dco en c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 {dco}
ikick la lb pulse(0 200u 0.2n 20p 20p 50p 1)
xquad vdda 0 outp outn ip in qp qn ib_quad {quad}
{qload}
xdtc vdda 0 ref ref_d d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 ib_dtc {dtc}
xbbpd vdda 0 ckdiv ref_d early {bbpd}
{logic}
{cells}
.model toD adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p)
.model toA dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=10p t_fall=10p)
{inverted}
.model logic d_cosim simulation="ivlng" sim_args=["logic.vvp"] delay=10p
.model toDi adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
* what is measured: I as one differential node
bi idiff 0 v = v(ip) - v(in)
.control
set filetype=binary
let tm = tmax
save idiff ckdiv ref_d cnt_en vdda#branch
tran 1p {tstop} 0 $&tm
rusage all
{measures}
write {raw} idiff ckdiv ref_d cnt_en
.endc
.end
"""

POWER = """meas tran iavg avg vdda#branch from={tpow} to={tstop}
let pmw = -iavg*{vdd}*1000
echo "analog_power_mw = $&pmw\""""

DOUT = ([f"c{i}" for i in range(6)] + [f"f{i}" for i in range(6)] + [f"p{i}" for i in range(4)]
        + [f"d{i}" for i in range(10)] + ["cnt_en"])            # dout[0] .. dout[26]


LOGIC = """* the logic: din[3:0] = rst_n early ckdiv ckref and dout[26:0], listed MSB first as d_cosim maps them
aad [rst_n early ckdiv ref] [drst dearly dckdiv dref] toD
alogic [drst dearly dckdiv dref] [{digital}] logic
ada [{digital}] [{complement}] toAn
xmmd vdda 0 ip in p0 p1 p2 p3 cnt_en ckdiv ckc ib_mmd mmd"""

LOGIC_MMD_B = """* the logic with the behavioural divider (analog/behavioural/mmd_b.v) in one co-simulation:
* din[4:0] = I rst_n early (unused ckdiv) ckref, dout[27] = ckdiv, listed MSB first
bidig idig 0 v = v(ip) - v(in)
aadi [idig] [di] toDi
aad [rst_n early ckdiv ref] [drst dearly dckdiv dref] toD
alogic [di drst dearly dckdiv dref] [xckdiv {digital}] logic
ada [xckdiv] [ckdiv] toA
adl [{digital}] [{complement}] toAn
rib_mmd ib_mmd 0 10k"""


def reference_pwl(edges, vdd, high=4.98e-9, edge=20e-12):
    """A PWL square wave rising at each time of `edges` (sorted), high for `high`."""
    points = [(0.0, 0.0)]
    for t in edges:
        points += [(t, 0.0), (t + edge, vdd), (t + edge + high, vdd), (t + 2 * edge + high, 0.0)]
    if any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise ValueError("reference edges overlap")
    return "pwl(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in points) + ")"


def reference_edges(t_first, t_stop, t_step=T_STEP, step=STEP_S):
    """Rising edges every T_REF through t_first (the earliest after 1 ns), each one after t_step
    delayed by `step`: the reference's 10 ps phase step."""
    k0 = math.floor((t_first - 1e-9) / T_REF)
    edges = t_first - k0 * T_REF + T_REF * np.arange(0, int((t_stop - t_first) / T_REF) + k0 + 2)
    edges = edges[edges < t_stop - 6e-9]
    return np.where(edges >= t_step, edges + step, edges)


def loop_deck(ctx, beh, tstop, reference, reset, raw, power=True):
    msb_first = list(reversed(DOUT))
    names = {"digital": " ".join("x" + n for n in msb_first),
             "complement": " ".join(n + "_n" for n in msb_first)}
    if "mmd" in beh:
        qload = ("* the behavioural divider has no input capacitance: 180 fF on each quad output\n"
                 "cip ip 0 180f\ncin in 0 180f\ncqp qp 0 180f\ncqn qn 0 180f")
        logic = LOGIC_MMD_B.format(**names)
    else:
        # each quad output carries 180 fF in all (architecture section 3): the mmd's input (or
        # its copy, mmd_load, on Q) and the wiring, MMD_CIN_FF of it the mmd's own
        wire = f"{180 - MMD_CIN_FF:.1f}f"
        qload = (f"xqload vdda 0 qp qn ib_mmd mmd_load\ncwip ip 0 {wire}\ncwin in 0 {wire}\n"
                 f"cwqp qp 0 {wire}\ncwqn qn 0 {wire}")
        logic = LOGIC.format(**names)
    for name in ("quad", "mmd"):        # initial conditions the blocks name for their .op
        if name not in beh:
            qload += "\n" + runner.block_ics(name, "x" + name)
    measures = POWER.format(tpow=f"{tstop - SPAN:.4g}", tstop=f"{tstop:.4g}", vdd=f"{ctx.vdd}") \
        if power else ""
    # every logic output through its kit cell, the reference through a kit buffer
    cells = "\n".join([boundary.bridged_lines(msb_first), boundary.library_text()])
    reference = f"vref ref_src 0 {reference}\n" + boundary.reference_in("ref_src", "ref")
    return LOOP_DECK.format(logic=logic, reference=reference, reset=reset, cells=cells,
        inverted=boundary.inverted_bridge("{vdd}"),
        channel=CHANNEL, corner=ctx.corner, tstop=f"{tstop:.4g}", qload=qload, raw=raw,
        measures=measures, **{name: cell(name, beh) for name in BLOCKS})


# --- the deck's cost by count ---------------------------------------------------------------
MOS = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$")


def psp_instances(netlist_text, deck_text):
    """Kit MOS instances (PSP) in the deck, flattened through the subcircuits of the netlist and
    of the deck itself (the kit's standard cells)."""
    subckts, current = {}, None
    for raw in (netlist_text + "\n" + deck_text).splitlines():
        line = raw.split(";")[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith(".subckt"):
            current = line.split()[1]
            subckts[current] = []
        elif line.startswith(".ends"):
            current = None
        elif current and line.startswith("x"):
            subckts[current].append(line.split())

    def model(tokens):
        return next((t for t in reversed(tokens[1:]) if "=" not in t), "")

    def count(name, stack=()):
        if name in stack:
            raise ValueError(f"subcircuit {name} instantiates itself")
        total = 0
        for tokens in subckts.get(name, []):
            m = model(tokens)
            total += 1 if MOS.match(m) else count(m, stack + (name,)) if m in subckts else 0
        return total

    total, inside = 0, False
    for raw in deck_text.splitlines():
        line = raw.strip().lower()
        if line.startswith(".subckt"):
            inside = True
        elif line.startswith(".ends"):
            inside = False
        elif line.startswith("x") and not inside:
            m = model(line.split())
            total += 1 if MOS.match(m) else count(m) if m in subckts else 0
    return total


def rusage(log_text):
    """Time points and Newton iterations of the transient, from ngspice's `rusage all`."""
    found = {}
    for key, name in (("Transient timepoints", "timepoints"), ("Transient iterations", "newton_iterations")):
        match = re.search(rf"^{key} = (\d+)\s*$", log_text, re.MULTILINE)
        if not match:
            raise runner.BenchError(f"ngspice's rusage printed no '{key}'")
        found[name] = int(match.group(1))
    return found


# --- 7. figures -----------------------------------------------------------------------------
def window_errors(t_cross, t_end, span=SPAN, window=WINDOW, step=0.1e-6):
    """Frequency error (ppm) of I averaged over each 1 us window inside the last `span`."""
    errors = []
    starts = np.arange(t_end - span, t_end - window + 1e-12, step)
    for t0 in starts:
        inside = t_cross[(t_cross >= t0) & (t_cross <= t0 + window)]
        if inside.size < 100:
            raise RuntimeError(f"only {inside.size} cycles of I in the window at {t0 * 1e6:.2f} us")
        freq = (inside.size - 1) / (inside[-1] - inside[0])
        errors.append((freq / F_LO - 1) * 1e6)
    return np.array(errors)


def phase_errors(t_refd, t_ckdiv):
    """ckdiv - ref_d (s) at each ref_d edge: the nearest ckdiv rising edge, and whether that edge
    is the one of this reference cycle (each ckdiv edge used once, none missing: no slip)."""
    if t_ckdiv.size == 0:
        return np.full(t_refd.size, np.inf)
    idx = np.clip(np.searchsorted(t_ckdiv, t_refd), 1, t_ckdiv.size - 1)
    before, after = t_ckdiv[idx - 1], t_ckdiv[idx]
    nearest = np.where(np.abs(before - t_refd) <= np.abs(after - t_refd), before, after)
    return nearest - t_refd


def cycle_figures(t_refd, t_ckdiv, t_end, span=SPAN, t_step=T_STEP, settle=STEP_SETTLE):
    """Per reference cycle of the last `span`: the largest |ckdiv - ref_d|, slips (cycles over
    100 ps, or a count of ckdiv edges other than the count of ref_d edges), and the spread of
    ckdiv - ref_d about its mean outside the step's settling."""
    judged = (t_refd >= t_end - span) & (t_refd <= t_end - 2e-9)
    refd = t_refd[judged]
    if refd.size < int(span / T_REF) - 2:
        raise RuntimeError(f"only {refd.size} ref_d edges in the last {span * 1e6:.1f} us")
    err = phase_errors(refd, t_ckdiv)
    n_ckdiv = np.count_nonzero((t_ckdiv >= refd[0] - T_REF / 2) & (t_ckdiv < refd[-1] + T_REF / 2))
    slips = int(np.count_nonzero(np.abs(err) > LIMIT_PHASE_S)) + abs(n_ckdiv - refd.size)
    quiet = (refd < t_step) | (refd >= t_step + settle)
    spread = float(np.ptp(err[quiet])) if np.all(np.isfinite(err[quiet])) else math.inf
    return {"max_phase_err_ps": float(np.max(np.abs(err))) * 1e12, "slips": slips,
            "spread_ps": spread * 1e12, "mean_phase_ps": float(np.mean(err[quiet])) * 1e12}


def step_response(t_refd, t_ckdiv, t_step=T_STEP, before=0.3e-6, after=0.6e-6):
    """ckdiv - ref_d (s) per reference cycle from t_step - before to t_step + after, less its mean
    over the cycles before the step: the loop's response to the reference's phase step."""
    sel = (t_refd >= t_step - before) & (t_refd < t_step + after)
    t = t_refd[sel]
    err = phase_errors(t, t_ckdiv)
    return t, err - np.mean(err[t < t_step])


def moving_average(x, n):
    """Mean of each n consecutive values (len(x) - n + 1 of them)."""
    if len(x) < n:
        raise RuntimeError(f"{len(x)} values to average over {n}")
    c = np.cumsum(np.insert(np.asarray(x, float), 0, 0.0))
    return (c[n:] - c[:-n]) / n


def step_error_pct(t_loop, r_loop, t_model, r_model, step=STEP_S, n=STEP_AVG):
    """The largest difference of the two step responses (each ckdiv - ref_d per reference cycle
    from the step on, less its mean before it), averaged over n cycles, as a share of the step."""
    k = min(len(r_loop), len(r_model))
    if k < 50:
        raise RuntimeError(f"step comparison: only {k} reference cycles after the step")
    if np.max(np.abs(np.asarray(t_loop[:k]) - np.asarray(t_model[:k]))) > T_REF / 2:
        raise RuntimeError("step comparison: the loop's and the model's cycles do not line up")
    diff = moving_average(np.asarray(r_loop[:k]) - np.asarray(r_model[:k]), n)
    return 100 * float(np.max(np.abs(diff))) / step


def run(ctx):
    beh = behavioural()
    extra = includes(ctx, beh)
    band = choose_band(ctx, {"dco": cell("dco", beh), "quad": cell("quad", beh),
                             "bias": cell("bias", beh)}, extra, F_DCO)
    fine = fine_start(band["f_word"])
    dtc, bias = cell("dtc", beh), cell("bias", beh)
    d_0 = dtc_delay(ctx, dtc, bias, extra, 0)
    d_lo, d_hi = dtc_delay(ctx, dtc, bias, extra, 256), dtc_delay(ctx, dtc, bias, extra, 768)
    lsb = (d_hi - d_lo) / 512
    dtc_gain = T_I / lsb                                  # codes per period of I
    offset = bbpd_offset(ctx, cell("bbpd", beh), extra)
    kp, ki, beta_lsb, alpha_lsb = loop_gains(band["kdco_hz"])
    figures = {"band_c": band["c"], "fine_channel": band["f_word"], "fine_preset": fine,
               "kdco_khz": band["kdco_hz"] / 1e3, "dtc_lsb_ps": lsb * 1e12,
               "dtc_gain_codes": dtc_gain, "dtc_delay0_ps": d_0 * 1e12,
               "bbpd_offset_ps": offset * 1e12, "kp_lsb": beta_lsb, "ki_lsb": alpha_lsb}
    import logic                                          # benches/logic.py: compile the RTL
    top_extra = ([str(ctx.root / "analog" / "behavioural" / "mmd_b.v")], "mmd_b_cosim") if "mmd" in beh else ([], "belfry_cosim")
    logic.compile_cosim(ctx, out=ctx.dir / "logic.vvp", band=band["c"], fine=fine,
                        frac=FRAC_CODE, kp=kp, ki=ki, dtc_gain=dtc_gain,
                        extra_files=top_extra[0], top=top_extra[1])

    # 5. pre-run, the logic held in reset: ckdiv's first rising edges
    idle_ref = f"pulse(0 {ctx.vdd} 2n 20p 20p 4.98n 10n)"
    ctx.ngspice(loop_deck(ctx, beh, T_PRE, idle_ref, "0", "prerun.raw", power=False), "prerun",
                extra=extra)
    pre = rawfile.read(ctx.dir / "prerun.raw")
    ck_pre = rawfile.rising_crossings(pre["time"], pre["ckdiv"], ctx.vdd / 2)
    after_reset = ck_pre[ck_pre > T_RST]
    if after_reset.size == 0:
        raise runner.BenchError(f"no ckdiv edge between {T_RST * 1e9:.0f} and {T_PRE * 1e9:.0f} ns "
                                "with the logic in reset: the divider has not started")
    figures["ckdiv_first_ns"] = after_reset[0] * 1e9
    edges = reference_edges(after_reset[0] - d_0, T_STOP)

    # 6. the closed loop
    reset = f"pwl(0 0 {T_RST:.4g} 0 {T_RST + 10e-12:.4g} {ctx.vdd})"
    deck = loop_deck(ctx, beh, T_STOP, reference_pwl(edges, ctx.vdd), reset, "loop.raw")
    if "mmd" not in beh:
        figures["psp_instances"] = psp_instances(ctx.netlist.read_text(), deck)
    figures.update(ctx.ngspice(deck, "loop", extra=extra, progress=T_STOP))
    figures.update(rusage((ctx.dir / "loop.log").read_text()))
    data = rawfile.read(ctx.dir / "loop.raw")
    t = data["time"]
    if np.max(data["cnt_en"]) > ctx.vdd / 2:
        raise runner.BenchError("cnt_en rose in the loop deck: the band counter would run (RV-01)")
    crossings = rawfile.rising_crossings(t, data["idiff"], 0.0)
    errors = window_errors(crossings, t[-1])
    t_refd = rawfile.rising_crossings(t, data["ref_d"], ctx.vdd / 2)
    t_ckdiv = rawfile.rising_crossings(t, data["ckdiv"], ctx.vdd / 2)
    cycles = cycle_figures(t_refd, t_ckdiv, t[-1])
    worst = float(np.max(np.abs(errors)))
    figures["max_window_err_ppm"] = worst
    figures.update(cycles)
    figures["locked"] = 1.0 if worst <= LIMIT_PPM and cycles["slips"] == 0 else 0.0
    t_s, r_s = step_response(t_refd, t_ckdiv)
    figures["step_peak_ps"] = float(np.max(r_s)) * 1e12
    np.savetxt(ctx.dir / "window_errors_ppm.txt", errors)
    np.savetxt(ctx.dir / "phase_per_cycle.txt",
               np.column_stack([t_refd[:-1], phase_errors(t_refd[:-1], t_ckdiv)]),
               header="t_ref_d_s ckdiv_minus_ref_d_s")
    np.savetxt(ctx.dir / "step_response.txt", np.column_stack([t_s, r_s]),
               header="t_ref_d_s response_s")
    np.save(ctx.dir / "crossings.npy", crossings)
    logic_mw = logic.power_mw(ctx)
    if logic_mw is not None:           # without the logic's figure power_mw is not printed at all
        figures["logic_power_mw"] = logic_mw
        figures["power_mw"] = figures["analog_power_mw"] + logic_mw
    return figures
