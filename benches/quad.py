"""quad bench: the CML divide-by-two with its I and Q buffers, clocked by the transistor DCO.

    signoff sim signoff/belfry.toml quad --corner tt

The quad sits on the tank of the DCO (analog/dco.sp with its coil, analog/coil.sp) as in the loop,
so the clock's swing, common mode and source impedance are the corner's own. The DCO runs in the
band that puts it near 4.96 GHz at the corner (fine word 32). I and Q each drive an mmd_load (an
exact copy of the mmd's input buffer) and a wiring load that brings each output to 180 fF in all.

Two ngspice runs (one mismatch sample when signoff runs samples):
  cin    mmd_load alone, 0.8 V pp differential at 2.48 GHz, common mode vdd - 0.27 V: its input
         capacitance at the corner, from the quadrature part of the source current at ip
  main   the DCO started by a charge kick, the quad and the loads; 5 ns to settle, then 12 cycles
         of I from 5 to 10 ns. Then the range sweep in the same run: the coil's inductance scaled
         (alterparam coil_lscale, reset) so that the same band sits at each sweep frequency, 2 ns
         to start and 2 ns judged. With the coil's series loss set for its Q at 4.9 GHz, the
         tank's parallel resistance, and so the swing, stay close to the corner's.

Figures:
  iq_error_deg   Q's differential zero crossings minus I's, as a phase of I's period, minus the
                 nearest of +-90 degrees. Rising and falling crossings are averaged, so this is the
                 phase of the fundamental (an offset that only moves the duty cycle is no phase
                 error). Averaged over the main window.
  swing_i_vpp    peak-to-peak differential swing of I (and swing_q_vpp of Q) over the same window
  power_mw       the quad's mean supply power over the window, the 100 uA into ibias included
  clock_ghz      the tank's frequency over the window (must be within 1 % of 4.96 GHz)
  clock_vpp      the tank's differential swing at the quad's clock inputs over the window
  vds_master_v, vds_slave_v, vds_i_v, vds_q_v
                 the least drain-source voltage of each tail (master and slave latch, I and Q
                 buffer) over the window
  vdsat_tail_v   the tails' saturation voltage (the kit model's vdss, the largest over the tails
                 and the window)
  tail_margin_v  the least of vds - vdss over the four tails and the window
  cin_load_ff    mmd_load's input capacitance at the corner (each side)
  wire_ff        the wiring load on each output, 180 fF less cin_load_ff
  fmin_ghz       lowest and highest clock frequency of the sweep at which I and Q both run at
  fmax_ghz       half the tank's measured frequency (within 1 %) with at least 0.4 V pp differential
  works_4p6_5p2  1 when it divides at 4.6 and at 5.2 GHz
"""
import math
import os
import sys

import numpy as np

import boundary
import run as runner                       # benches/run.py: the blocks' initial conditions

F_CLOCK = 4.96e9                          # I/Q at 2.48 GHz, channel 26
# the coarse code nearest 4.96 GHz at fine word 32, with the quad and its loads on the tank (in
# short runs of this deck its neighbours read 11 to 16 MHz further off)
BAND = {"tt": 21, "ss": 2, "ff": 44}
BAND_STEP_HZ = 14e6
BAND_TRIES = 3
FINE = 32
# the range's two ends only, to keep the 30 mismatch samples short; 4.2 and 5.6 GHz were also met
# at tt, ss and ff (commit c082062)
SWEEP_GHZ = [4.6, 5.2]
C_TOTAL_FF = 180.0                        # each output: the mmd's input (or mmd_load) and wiring
KICK = "pulse(0 3m 0.05n 20p 20p 80p 1)"  # about 0.3 pC: the tank starts near its full swing
T_MAIN, T_FROM = 10e-9, 5e-9
T_SWEEP, T_SWEEP_FROM = 4e-9, 2e-9
MIN_SWING = 0.4                           # V pp differential, to count as dividing
TAILS = {"master": "tm", "slave": "ts", "i": "tbi", "q": "tbq"}
TAIL_DEVICES = {"master": "xmtm", "slave": "xmts", "i": "xmtbi", "q": "xmtbq"}

# cin deck: the mmd bench's drive, at I's frequency
F_I = F_CLOCK / 2
CIN_AMPLITUDE = 0.2
CIN_DROP = 0.27
T_CIN, T_CIN_FROM = 4e-9, 2e-9


def fail(message):
    error = getattr(sys.modules.get("__main__"), "BenchError", RuntimeError)
    raise error(message)


def cin_deck():
    return "\n".join([
        "quad: input capacitance of mmd_load at 2.48 GHz",
        "vdd vdd 0 {vdd}",
        f"vip ip 0 sin({{vdd - {CIN_DROP}}} {CIN_AMPLITUDE} {F_I})",
        f"vin in 0 sin({{vdd - {CIN_DROP}}} {-CIN_AMPLITUDE} {F_I})",
        "xload vdd 0 ip in 0 mmd_load",
        ".control",
        "let tm = tmax",
        f"tran 1p {T_CIN} 0 $&tm",
        "wrdata quad_cin.txt i(vip)",
        ".endc",
        ".end",
    ]) + "\n"


def input_capacitance(path):
    """Capacitance at ip from the quadrature part of the source's current over whole cycles."""
    data = np.loadtxt(path)
    t, i = data[:, 0], data[:, 1]
    w = 2 * math.pi * F_I
    t1 = T_CIN_FROM + math.floor((T_CIN - T_CIN_FROM) * F_I) / F_I
    keep = (t >= T_CIN_FROM) & (t <= t1)
    t, i = t[keep], i[keep]
    # ngspice's source current flows into the + node: the current into ip is -i
    i_quad = 2 * np.trapezoid(-i * np.cos(w * t), t) / (t[-1] - t[0])
    return i_quad / (w * CIN_AMPLITUDE)


def main_deck(vdd, band, wire_ff):
    codes = [f"c{k}" for k in range(6)] + [f"f{k}" for k in range(6)]
    levels = [(band >> k) & 1 for k in range(6)] + [(FINE >> k) & 1 for k in range(6)]
    probes = " ".join(f"@n.xquad.{dev}.nsg13_lv_nmos[vdss]" for dev in TAIL_DEVICES.values())
    tails = " ".join(f"v(xquad.{node})" for node in TAILS.values())
    lines = [
        "quad: divide-by-two on the DCO's tank, I/Q phase, tails, swing, power and range",
        "* supplies apart, so that power_mw is the quad's own",
        "vdd vdd 0 {vdd}",
        "vdco vdco 0 {vdd}",
        "vload vload 0 {vdd}",
        "ib vdd ibias dc 100u",
        "ibdco vdco ibdco dc 100u",
        "ven en 0 {vdd}",
    ]
    lines += ["* the DCO's code lines from the logic's output cells", boundary.supply(),
              boundary.static_lines(codes, levels), boundary.library_text()]
    lines += [
        "",
        "* DCO and coil",
        "xcoil la lb ct coil",
        f"xdco vdco 0 outp outn la lb ct ibdco en {' '.join(codes)} dco",
        f"ikick la lb {KICK}",
        "",
        "xquad vdd 0 outp outn ip in qp qn ibias quad",
        "",
        "* loads: on I the mmd's input, here mmd_load, which copies the mmd's input buffer",
        "* exactly and so presents the same input; on Q mmd_load itself; each output's wiring",
        "* makes up 180 fF",
        "xloadi vload 0 ip in 0 mmd_load",
        "xloadq vload 0 qp qn 0 mmd_load",
        f"cwip ip 0 {wire_ff:.2f}f",
        f"cwin in 0 {wire_ff:.2f}f",
        f"cwqp qp 0 {wire_ff:.2f}f",
        f"cwqn qn 0 {wire_ff:.2f}f",
        "",
        "* the divider's kick out of its balanced operating point",
        runner.block_ics("quad", "xquad"),
        "* 1 TOhm from every node to ground: a mismatch sample's operating point met a singular",
        "* matrix at an internal node of the quad's rhigh feed resistors (xrgp at tt, xrgn at ff);",
        "* 1 pA of leakage moves no phase",
        ".option rshunt=1e12",
        f".save outp outn ip in qp qn i(vdd) {tails} {probes}",
        ".csparam lscale_corner = {coil_lscale}",
        ".control",
        "let tm = tmax",
        "let lscale = lscale_corner",
        f"tran 1p {T_MAIN} 0 $&tm",
        f"meas tran ivdd avg i(vdd) from={T_FROM} to={T_MAIN}",
        f"let pmw = -ivdd * {vdd} * 1e3",
        'echo "power_mw = $&pmw"',
        f"wrdata quad_main.txt v(outp,outn) v(ip,in) v(qp,qn) {tails} {probes}",
        "* the band's own frequency, 20 periods from about 5 ns on, sets the sweep's scale",
        "meas tran tank1 when v(outp)=v(outn) rise=26",
        "meas tran tank2 when v(outp)=v(outn) rise=46",
        "let fmain = 20 / (tank2 - tank1)",
    ]
    # the tank's frequency goes as 1 / sqrt(L); the scales are kept as control variables because
    # each transient's vectors go with its own plot
    for k, f in enumerate(SWEEP_GHZ):
        lines += [f"let scaled = lscale * (fmain / {f}e9)^2", f"set scaled{k} = $&scaled"]
    for k, f in enumerate(SWEEP_GHZ):
        lines += [
            f"alterparam coil_lscale = $scaled{k}",
            "reset",
            f"tran 1p {T_SWEEP} 0 $&tm",
            f"wrdata quad_sweep{k}.txt v(outp,outn) v(ip,in) v(qp,qn)",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read(path, t_from):
    """Time and the columns after it (wrdata writes t, v pairs) from t_from on."""
    data = np.loadtxt(path)
    t = data[:, 0]
    keep = t >= t_from
    return t[keep], [data[keep, k] for k in range(1, data.shape[1], 2)]


def crossings(t, v, rising):
    """Times of the zero crossings of v in one direction, interpolated linearly."""
    s = v if rising else -v
    k = np.where((s[:-1] < 0) & (s[1:] >= 0))[0]
    return t[k] - s[k] * (t[k + 1] - t[k]) / (s[k + 1] - s[k])


def period(t, v):
    rise = crossings(t, v, True)
    if len(rise) < 3:
        return None
    return float(np.mean(np.diff(rise)))


def iq_phase_deg(t, i, q):
    """Mean phase of Q's crossings after I's, in degrees of I's period, both directions averaged."""
    cycle = period(t, i)
    if cycle is None:
        fail("I does not toggle in the main window")
    phases = []
    for rising in (True, False):
        ti, tq = crossings(t, i, rising), crossings(t, q, rising)
        lags = [(tq[tq > x][0] - x) / cycle * 360.0 for x in ti if np.any(tq > x)]
        if len(lags) < 10:
            fail(f"only {len(lags)} I/Q crossing pairs in the window; need 10")
        phases.append(np.mean(lags))
    return float(np.mean(phases)), cycle


def divides(t, clock, i, q):
    """I and Q both at half the tank's own frequency, within 1 %, each with MIN_SWING or more."""
    tank = period(t, clock)
    if tank is None:
        return False, 0.0
    for v in (i, q):
        cycle = period(t, v)
        if cycle is None or np.ptp(v) < MIN_SWING or abs(cycle / (2 * tank) - 1.0) > 0.01:
            return False, 1e-9 / tank
    return True, 1e-9 / tank


def run(ctx):
    vdd = ctx.vdd if ctx.vdd is not None else 1.2
    # another corner (the crossings) starts from its process's band and steps toward 4.96 GHz
    band = BAND.get(ctx.corner, BAND.get(os.environ.get("SIGNOFF_PROCESS", "")))
    if band is None:
        fail(f"no band for corner {ctx.corner!r}")

    ctx.ngspice(cin_deck(), "quad_cin")
    cin_ff = input_capacitance(ctx.dir / "quad_cin.txt") * 1e15
    if not 2.0 < cin_ff < 30.0:
        fail(f"mmd_load's input capacitance reads {cin_ff:.2f} fF")
    wire_ff = C_TOTAL_FF - cin_ff

    for _ in range(BAND_TRIES):
        figures = ctx.ngspice(main_deck(vdd, band, wire_ff), "quad")
        if "power_mw" not in figures:
            fail("no power_mw in the log")
        t, columns = read(ctx.dir / "quad_main.txt", T_FROM)
        if len(columns) != 11:
            fail(f"quad_main.txt has {len(columns)} signals, 11 expected")
        tank = period(t, columns[0])
        if tank is None:
            fail("the DCO does not run")
        if abs(1.0 / tank / F_CLOCK - 1.0) <= 0.01:
            break
        # a higher code lowers the frequency
        band = min(63, max(0, band + round((1.0 / tank - F_CLOCK) / BAND_STEP_HZ)))
    else:
        fail(f"the DCO runs at {1e-9 / tank:.4f} GHz, not near 4.96 GHz, after {BAND_TRIES} bands")
    clock, i, q = columns[:3]
    tail_vds = dict(zip(TAILS, columns[3:7]))
    tail_sat = dict(zip(TAILS, columns[7:11]))
    phase, cycle = iq_phase_deg(t, i, q)
    if abs(cycle / (2 * tank) - 1.0) > 0.01:
        fail(f"I runs at {1e-9 / cycle:.4f} GHz, not half the clock")
    error = phase - 90.0 if abs(phase - 90.0) < abs(phase - 270.0) else phase - 270.0

    working = []
    for k, f in enumerate(SWEEP_GHZ):
        ts, (clock_s, i_s, q_s) = read(ctx.dir / f"quad_sweep{k}.txt", T_SWEEP_FROM)
        ok, measured = divides(ts, clock_s, i_s, q_s)
        if abs(measured / f - 1.0) > 0.003:
            fail(f"sweep point {f} GHz: the tank runs at {measured:.4f} GHz")
        if ok:
            working.append(f)

    result = {
        "iq_error_deg": error,
        "swing_i_vpp": float(np.ptp(i)),
        "swing_q_vpp": float(np.ptp(q)),
        "power_mw": figures["power_mw"],
        "clock_ghz": 1e-9 / tank,
        "clock_vpp": float(np.ptp(clock)),
    }
    for name in TAILS:
        result[f"vds_{name}_v"] = float(np.min(tail_vds[name]))
    result["vdsat_tail_v"] = float(max(np.max(v) for v in tail_sat.values()))
    result["tail_margin_v"] = float(min(np.min(tail_vds[n] - tail_sat[n]) for n in TAILS))
    result.update({
        "cin_load_ff": cin_ff,
        "wire_ff": wire_ff,
        "fmin_ghz": min(working) if working else 0.0,
        "fmax_ghz": max(working) if working else 0.0,
        "works_4p6_5p2": 1.0 if (4.6 in working and 5.2 in working) else 0.0,
    })
    return result
