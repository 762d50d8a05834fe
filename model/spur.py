"""The fractional spur sweep over channels 11..26 (row spur).

The MASH 1-1 residue e_k puts ckdiv's edge k e_k T_I late; the DTC delays ref_d by D(d_k), d_k =
round(g (e_k + offset)) (dtc_code, bit-true), D the measured code-to-delay table (INL included).
What the DTC leaves at the detector each cycle is
    r_k = D(d_k) - e_k T_I - mean
a deterministic sequence (gain error, INL, the code's rounding, and the divider's edge delay for
each pair of consecutive ratios, RV-16). The loop passes it to the output as a reference-path error,
through L / (1 + L) at the tracking gains; a tone of amplitude A (s) at I is a phase tone of
2 pi f_LO A (rad), a spur of 20 log10(2 pi f_LO A / 2) dBc.
The DTC gain after calibration is the sign-sign LMS's fixed point: the g at which sign(r_k) and
sign(e_k) are uncorrelated (bisection, bounded count).
"""
import math

import numpy as np

from . import blocks
from .logic import DtcCode, Mash11


def mash_residues(frac, n, warm=64):
    m = Mash11()
    e, y = np.empty(n), np.empty(n, dtype=int)
    for _ in range(warm):
        m.clock(frac)
    for k in range(n):
        m.clock(frac)
        e[k], y[k] = m.e / 2 ** 16, m.y
    return e, y


def residual(dtc, e, y, g_code, t_i, offset=65536, divider=None):
    code = DtcCode()
    e_q = np.round(e * 2 ** 16).astype(int)
    x = e_q + offset
    d = np.clip((x * g_code + (1 << 23)) >> 24, 0, 1023)
    r = dtc.delay_s[d] - e * t_i - divider_delays(divider, y)
    return r - np.mean(r), d


def divider_delays(divider, y):
    """ckdiv's extra delay at each edge: edge k ends the division by 24 + y[k-1], which followed
    one by 24 + y[k-2] (the first two edges take the sequence's last ratios, as in a long run)."""
    if divider is None or not (divider.delay_ratio_s or divider.pair_delay_s):
        return np.zeros(len(y))
    keys = 100 * (24 + np.roll(y, 1)) + 24 + np.roll(y, 2)
    pairs, where = np.unique(keys, return_inverse=True)
    return np.array([divider.delay(int(k) // 100, int(k) % 100) for k in pairs])[where]


def lms_gain(dtc, e, y, t_i, offset=65536, divider=None, steps=40):
    """The sign-sign LMS's fixed point, g in 10.8 codes a period of I."""
    g0 = t_i / dtc.lsb_s * 256
    lo, hi = int(0.8 * g0), int(1.25 * g0)
    corr = lambda g: np.mean(np.sign(residual(dtc, e, y, g, t_i, offset, divider)[0]) * np.sign(e))
    for _ in range(steps):
        if hi - lo <= 1:
            break
        mid = (lo + hi) // 2
        if corr(mid) < 0:          # r lags e: the DTC falls short, more gain
            lo = mid
        else:
            hi = mid
    return lo if abs(corr(lo)) <= abs(corr(hi)) else hi


def spur_dbc(r, f_lo_hz, closed_loop, f_min=10e3):
    """Largest tone of the residue at the output, dBc at I and Q."""
    n = len(r)
    w = np.blackman(n)
    spec = np.fft.rfft(r * w)
    f = np.fft.rfftfreq(n, blocks.T_REF)
    amp = 2 * np.abs(spec) / np.sum(w)
    h = np.abs(closed_loop(np.maximum(f, 1.0)))
    tone = amp * h
    sel = f >= f_min
    k = int(np.argmax(tone * sel))
    phase = 2 * math.pi * f_lo_hz * tone[k]
    return 20 * math.log10(max(phase / 2, 1e-20)), float(f[k])


def sweep(dtc, closed_loop_for, channels=range(11, 27), n=2 ** 14, divider=None):
    """Spur of each channel at the LMS gain; closed_loop_for(channel) gives H(f) = L/(1+L)."""
    out = {}
    for ch in channels:
        f_lo = blocks.f_lo(ch)
        t_i = 1 / f_lo
        e, y = mash_residues(blocks.frac_code(ch), n)
        g = lms_gain(dtc, e, y, t_i, divider=divider)
        r, d = residual(dtc, e, y, g, t_i, divider=divider)
        dbc, f_spur = spur_dbc(r, f_lo, closed_loop_for(ch))
        g_ideal = t_i / dtc.lsb_s * 256
        out[ch] = {"dbc": dbc, "f_hz": f_spur, "g": g, "gain_err_pct": (g / g_ideal - 1) * 100,
                   "rms_s": float(np.std(r)), "codes": (int(d.min()), int(d.max()))}
        pairs = divider_delays(divider, y)
        if np.ptp(pairs) > 0:
            out[ch]["divider_dbc"] = spur_dbc(pairs - np.mean(pairs), f_lo, closed_loop_for(ch))[0]
    return out
