"""dtc bench: delay against code (range, LSB, offset, INL, DNL, delay at full code), jitter at full
scale, power at mid code, DR-04, the code lines' supply sensitivity and the PSP count.

Every deck reaches the DTC as the loop does: each code line through one sg13g2_inv_1 fed by its
complement, and the reference through an sg13g2_buf_2 (benches/boundary.py), all on their own
supply vddl, so that vdd's current is the DTC's alone (and the bias block's 20 uA). The complement
sources have 25 ps edges and the reference 20 ps. Delays are taken at the DTC's own pin in.

Decks: benches/dtc_sweep.sp (one code a reference period), benches/dtc_full.sp and
benches/dtc_noise.sp (jitter at full code), benches/dtc_power.sp (code 512), benches/dtc_dr04.sp
(a code change 0.5 ns after the output edge and 2 ns before the next input edge),
benches/dtc_supply.sp (code 1023 with the code cells' supply 20 mV low and 20 mV high).

INL (inl_ps) is over the codes the loop uses: d = g (e + offset) with an offset of one period of I
spans 0 to two periods of I at the longest period (channel 11, 2 / 2.405 GHz = 831.6 ps), so codes 0
to round(831.6 ps / LSB) (printed as inl_codes), against the end-point line of those codes; inl_full_ps
is the same over 0..1023.

Jitter at full scale (jitter_ps) is the threshold stage's output noise at xdut.n1 at the trip point
(dtc_noise.sp), the ramp left to its resistor and load for AC, integrated, over n1's slope at its
crossing in the transient (dtc_full.sp). The same with the ramp held gives the threshold stage's
own part, jitter_thr_ps; jitter_ramp_ps is what the ramp adds, the root of the difference of
squares. Noise is integrated from 1 kHz to 100 GHz; n1's own response filters the ramp's noise,
so that its part above the stage's bandwidth does not count. This is an estimate from device noise and slopes, not a measured
random jitter. The ramp is charged through a resistor, whose current falls as the ramp rises, so
that its charge noise settles at kT/C instead of growing with the time to the trip. The bench's
earlier figure for a current source, the ramp current's noise S_I(f) with the ramp held,
integrated over the time to the trip T, sigma_Q^2 = int S_I(f) (sin(pi f T) / (pi f))^2 df, over I,
is printed beside it as jitter_ramp_bound_ps. The
bias block's noise does not reach this DTC (its current only ends in a resistor).

code_supply_ps_per_mv is the static change of the delay at full code per mV of the code cells'
supply (dtc_supply.sp), the reference buffer staying on vddl. psp_core counts the kit MOS of the
dtc cell as netlisted, psp_drivers the standard cells' MOS that every deck adds in front of it.

The 1024 codes are rebuilt from a coarser transient, and the rebuild is checked in the same run:
- Every bit is m = 2^k copies of one unit (a MIM capacitor, its switch and its resistor), and
  the simulator scales a device's charges and currents by m exactly, so the circuit at code n is
  the circuit with n units on and 1023 - n off, whatever the bits: the delay is a function D(n) of
  one count, smooth in n (the solution of a smooth circuit whose load grows by one unit a step).
  There is no bit-boundary structure in a simulation without mismatch; DNL from mismatch is a
  Monte Carlo matter. An off unit's bottom plate floats and keeps the charge it had when its
  switch opened, which is where a memory of earlier codes could hide: the check codes below and
  DR-04 read it.
- So the sweep measures 33 codes (every 32nd, and 1023), one reference period each at 100 MHz and a
  2 ps step (see dtc_sweep.sp), and a natural cubic spline through them gives all 1024; the 43
  periods take a few minutes a corner.
- The same transient also measures check codes where most bits flip (255/256, 511/512, 767/768)
  and the ends (1, 1022), placed after the others; recon_err_ps is the largest difference between
  them and the spline. It is the rebuild's error, and bounds the error of inl_ps and dnl_lsb.
The CSV dtc_delay.csv in the run folder (code, delay_ns, inl_ps, measured) feeds
doc/plots/plot_dtc.py.
"""
import re
from pathlib import Path

import numpy as np

import boundary

BENCHES = Path(__file__).resolve().parent
PERIOD = 10e-9          # reference period
FIRST_EDGE = 1e-9       # first rising edge of in
LOAD_AFTER = 6.5e-9     # a code is loaded this long after the previous edge (in the reset phase)
EDGE = 25e-12           # edge of the complement sources in front of the code cells
WARM = 2                # edges at code 0 before the first measured one
SAMPLES = list(range(0, 1024, 32)) + [1023]
CHECKS = [1, 255, 256, 511, 512, 767, 768, 1022]
SPAN = 2 / 2.405e9      # the modulator's phase error, two periods of I at channel 11 (s)


def drivers(sources, code_supply="vddl"):
    """The deck's boundary: the kit cells, vddl, the reference buffer (source node ref to the DTC's
    in) and one inv_1 a code line on code_supply, fed by the complement sources given."""
    cells = [boundary.reference_in("ref", "in")]
    cells += [boundary.logic_out(f"d{bit}", f"dc{bit}", f"d{bit}", supply=code_supply) for bit in range(10)]
    lines = [boundary.library_text(), "vddl vddl 0 {vdd}", *cells, sources]
    return "\n".join(lines) + "\n", boundary.psp_count(cells)


def fixed_code(code):
    """Complement sources holding one code."""
    return "\n".join(f"vdc{bit} dc{bit} 0 {{vdd*{1 - ((code >> bit) & 1)}}}" for bit in range(10))


def code_sources(codes):
    """Complement PWL sources giving codes[j] to edge j+1 (1-based), and the run's length."""
    lines = []
    for bit in range(10):
        level = [1 - ((c >> bit) & 1) for c in codes]
        points = [f"0 {{vdd*{level[0]}}}"]
        for j in range(1, len(codes)):
            if level[j] != level[j - 1]:
                t = FIRST_EDGE + (j - 1) * PERIOD + LOAD_AFTER
                points.append(f"{t:.6e} {{vdd*{level[j - 1]}}}")
                points.append(f"{t + EDGE:.6e} {{vdd*{level[j]}}}")
        lines.append(f"vdc{bit} dc{bit} 0 pwl(" + " ".join(points) + ")")
    nedge = len(codes)
    tstop = FIRST_EDGE + (nedge - 1) * PERIOD + 4e-9
    lines.append(f".csparam nedge = {nedge}")
    lines.append(f".csparam tstop = {tstop:.6e}")
    return "\n".join(lines) + "\n"


def natural_spline(xs, ys):
    """A function evaluating the natural cubic spline through the points (xs ascending)."""
    n = len(xs)
    h = [xs[i + 1] - xs[i] for i in range(n - 1)]
    # tridiagonal system for the second derivatives m[1..n-2], m[0] = m[n-1] = 0
    a = [0.0] * n
    b = [1.0] * n
    c = [0.0] * n
    r = [0.0] * n
    for i in range(1, n - 1):
        a[i] = h[i - 1]
        b[i] = 2 * (h[i - 1] + h[i])
        c[i] = h[i]
        r[i] = 6 * ((ys[i + 1] - ys[i]) / h[i] - (ys[i] - ys[i - 1]) / h[i - 1])
    for i in range(1, n):
        w = a[i] / b[i - 1]
        b[i] -= w * c[i - 1]
        r[i] -= w * r[i - 1]
    m = [0.0] * n
    m[n - 1] = r[n - 1] / b[n - 1]
    for i in range(n - 2, -1, -1):
        m[i] = (r[i] - c[i] * m[i + 1]) / b[i]

    def f(x):
        i = 0
        while i < n - 2 and x > xs[i + 1]:
            i += 1
        t0, t1, hi = x - xs[i], xs[i + 1] - x, h[i]
        return (m[i] * t1 ** 3 + m[i + 1] * t0 ** 3) / (6 * hi) + \
            (ys[i] / hi - m[i] * hi / 6) * t1 + (ys[i + 1] / hi - m[i + 1] * hi / 6) * t0
    return f


def sweep(ctx):
    codes = [0] * WARM + SAMPLES + CHECKS
    inc = ctx.dir / "dtc_codes.inc"
    text, _ = drivers(code_sources(codes))
    inc.write_text(text)
    fig = ctx.ngspice(BENCHES / "dtc_sweep.sp", "dtc_sweep", extra=f".include {inc}")
    delay = [fig[f"dly_{j + 1}"] * 1e-12 for j in range(len(codes))]
    sampled = {c: d for c, d in zip(codes[WARM:WARM + len(SAMPLES)], delay[WARM:WARM + len(SAMPLES)])}
    checks = dict(zip(CHECKS, delay[WARM + len(SAMPLES):]))
    xs = sorted(sampled)
    spline = natural_spline([float(x) for x in xs], [sampled[x] for x in xs])
    full = [sampled[c] if c in sampled else spline(float(c)) for c in range(1024)]
    recon_err = max(abs(checks[c] - spline(float(c))) for c in CHECKS)

    d0, d1 = full[0], full[1023]
    rng = d1 - d0
    lsb = rng / 1023
    inl = [full[c] - (d0 + c * lsb) for c in range(1024)]
    dnl = [(full[c + 1] - full[c]) / lsb - 1 for c in range(1023)]
    n_loop = min(1023, round(SPAN / lsb))
    lsb_loop = (full[n_loop] - d0) / n_loop
    inl_loop = [full[c] - (d0 + c * lsb_loop) for c in range(n_loop + 1)]
    with open(ctx.dir / "dtc_delay.csv", "w") as out:
        out.write(f"# dtc delay against code, corner {ctx.corner}; measured = 1 where simulated, 0 where rebuilt; "
                  f"inl_ps against the line through codes 0 and 1023, inl_loop_ps through 0 and {n_loop} (the loop's codes)\n")
        out.write("code,delay_ns,inl_ps,measured,inl_loop_ps\n")
        for c in range(1024):
            loop = f"{inl_loop[c] * 1e12:.4f}" if c <= n_loop else ""
            out.write(f"{c},{full[c] * 1e9:.6f},{inl[c] * 1e12:.4f},{int(c in sampled)},{loop}\n")
    return {
        "range_ns": rng * 1e9,
        "lsb_ps": lsb * 1e12,
        "offset_ns": d0 * 1e9,
        "delay_full_ns": d1 * 1e9,
        "inl_ps": max(abs(v) for v in inl_loop) * 1e12,
        "inl_codes": n_loop,
        "inl_full_ps": max(abs(v) for v in inl) * 1e12,
        "dnl_lsb": max(abs(v) for v in dnl),
        "recon_err_ps": recon_err * 1e12,
    }, full


def jitter(ctx):
    """Jitter at full code from .noise at the trip point (see the module's description)."""
    full, _ = drivers(fixed_code(1023))
    nz = ctx.ngspice(BENCHES / "dtc_noise.sp", "dtc_noise", extra=full)
    tr = ctx.ngspice(BENCHES / "dtc_full.sp", "dtc_full", extra=full)
    t_trip = tr["t_trip_ps"] * 1e-12
    f, a = np.loadtxt(ctx.dir / "dtc_noise_i.txt", unpack=True)
    window = (np.sin(np.pi * f * t_trip) / (np.pi * f)) ** 2
    sigma_q = np.sqrt(np.trapezoid(a ** 2 * window, f))
    bound = sigma_q / (nz["i_ramp_ua"] * 1e-6)
    slope = tr["n1_slope_vps"] * 1e12
    f, a = np.loadtxt(ctx.dir / "dtc_noise_n1.txt", unpack=True)
    thr = np.sqrt(np.trapezoid(a ** 2, f)) / slope
    f, a = np.loadtxt(ctx.dir / "dtc_noise_total.txt", unpack=True)
    total = np.sqrt(np.trapezoid(a ** 2, f)) / slope
    ramp = np.sqrt(max(total ** 2 - thr ** 2, 0.0))
    return {
        "jitter_ps": float(total) * 1e12,
        "jitter_ramp_ps": float(ramp) * 1e12,
        "jitter_ramp_bound_ps": float(bound) * 1e12,
        "jitter_thr_ps": float(thr) * 1e12,
        "t_trip_ns": t_trip * 1e9,
        "v_trip": nz["v_trip"],
    }


def dr04(ctx, code_a, code_b, tchg, tag):
    """A change from code_a to code_b at tchg after edge 4: (error of the first delay launched at
    code_b against its static delay, error of edge 4 itself against code_a's static delay)."""
    text, _ = drivers(code_sources_at([code_a, code_b], 31e-9 + tchg))
    extra = text + f".param tchg={tchg:.6e}"
    fig = ctx.ngspice(BENCHES / "dtc_dr04.sp", tag, extra=extra)
    if fig.get("glitch", 0) > 0:
        raise RuntimeError(f"{tag}: out rose a 7th time (a glitch from the code change)")
    return fig["edge_5"] - fig["edge_6"], fig["edge_4"] - fig["edge_3"]


def code_sources_at(codes, t):
    """Complement PWL sources: codes[0] until t, codes[1] after."""
    lines = []
    for bit in range(10):
        a, b = 1 - ((codes[0] >> bit) & 1), 1 - ((codes[1] >> bit) & 1)
        lines.append(f"vdc{bit} dc{bit} 0 pwl(0 {{vdd*{a}}} {t:.6e} {{vdd*{a}}} {t + EDGE:.6e} {{vdd*{b}}})")
    return "\n".join(lines) + "\n"


def supply(ctx):
    """Delay at full code against the code cells' own supply (vddc), static."""
    text, _ = drivers(fixed_code(1023), code_supply="vddc")
    fig = ctx.ngspice(BENCHES / "dtc_supply.sp", "dtc_supply", extra=text)
    return {"code_supply_ps_per_mv": (fig["dly_high"] - fig["dly_low"]) / 40.0}


def psp_count(ctx):
    """Kit MOS in the dtc cell as netlisted, and in the cells each deck puts in front of it."""
    body, inside = [], False
    for line in Path(ctx.netlist).read_text().splitlines():
        head = line.split()
        if head[:2] == [".subckt", "dtc"]:
            inside = True
        elif inside and head[:1] == [".ends"]:
            break
        elif inside and head and head[0].lower().startswith("x"):
            body.append(head)
    if not inside:
        raise RuntimeError("no subcircuit dtc in the netlist")
    core = sum(1 for head in body if any(re.fullmatch(r"sg13_(lv|hv)_(nmos|pmos)", w) for w in head))
    _, cells = drivers(fixed_code(0))
    return {"psp_core": core, "psp_drivers": cells}


def run(ctx):
    figures, full = sweep(ctx)
    figures.update(jitter(ctx))
    mid, _ = drivers(fixed_code(512))
    figures.update(ctx.ngspice(BENCHES / "dtc_power.sp", "dtc_power", extra=mid))
    figures.update(supply(ctx))
    figures.update(psp_count(ctx))
    # DR-04: the largest change each way; 0.5 ns after the output edge of the launch code, and 2 ns
    # before the next input edge (8 ns after edge 4)
    after_out, in_flight, before_in = [], [], []
    for a, b in ((1023, 0), (0, 1023)):
        err, flight = dr04(ctx, a, b, full[a] + 0.5e-9, f"dtc_dr04_out_{a}_{b}")
        after_out.append(err)
        in_flight.append(flight)
        err, _ = dr04(ctx, a, b, 8e-9, f"dtc_dr04_in_{a}_{b}")
        before_in.append(err)
    figures["dr04_err_after_out_ps"] = max(after_out, key=abs)
    figures["dr04_err_before_in_ps"] = max(before_in, key=abs)
    figures["dr04_edge_in_flight_ps"] = max(in_flight, key=abs)
    return figures
