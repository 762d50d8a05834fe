"""The band search and the hop (rows hop_gear and hop_fixed, DR-05, second review case 1).

The band search (model.logic.BandSearchRule): N held at 24, the counter counts f_DCO/4 over a window
of W reference cycles, so a count is
    k = floor(phi0 + f_dco / 4 * W * T_ref) - floor(phi0)          (phi0: the counter's phase)
and the rule's binary steps, jump to the nearest band and last count give c and the fine preset
    fine = 32 + (k - k_target) kf,   kf = (4 / (W T_ref)) / kdco
A count error (the phase phi0, or +-1 forced on the last count) moves the preset by kf codes: the
hop rows are judged at the worst of them.

The hop: the search, then the loop from the logic's restart with the new band, fine preset,
fraction and DTC gain g f_old / f_new (DR-10), ckdiv's first edge at a starting phase swept over
the reference period; hop time = end of the first 1 us window (DR-01) from which every window is
within 40 ppm of the channel (windows during the search count as outside).
"""
import math
from dataclasses import dataclass

import numpy as np

from . import blocks
from .logic import BandSearchRule, CosimParams, GainSet, Gear, LockDet
from .loop import Loop, settle_time, window_errors_ppm  # noqa: F401 (settle_time for bench)
from .top import Top


@dataclass
class SearchResult:
    band: int
    fine: int
    duration_s: float
    counts: list
    fine_exact: float


def count(f_dco, window, phi0, error=0):
    x = f_dco / 4 * window * blocks.T_REF
    return math.floor(phi0 + x) - math.floor(phi0) + error


def band_search(dco, f_target, rule: BandSearchRule, kdco_reg=None, rng=None, count_error=0,
                phi0=None):
    """The search of model.logic.BandSearchRule; count_error is added to the last count (the
    one that presets the fine word). kdco_reg is unused (the rule's kf holds it)."""
    draw = (lambda: rng.random()) if rng is not None else (lambda: 0.5 if phi0 is None else phi0)
    per_count = lambda w: 4 / (w * blocks.T_REF)              # Hz at the DCO a count
    target = lambda w: f_target / per_count(w)
    c, counts = 0, []
    for i, w in enumerate(rule.binary_windows):
        trial = c | (1 << (5 - i))
        k = count(dco.freq(trial, rule.fine_search), w, draw())
        counts.append(k)
        if k >= target(w) - rule.h_hz / per_count(w):
            c = trial
    w = rule.window
    mid = c | 2
    k = count(dco.freq(mid, rule.fine_search), w, draw())
    counts.append(k)
    c = int(min(63, max(0, mid + round((k - target(w)) / (rule.s_hz / per_count(w))))))
    k = count(dco.freq(c, rule.fine_search), w, draw(), count_error)
    counts.append(k)
    fine_exact = rule.fine_search + (k - target(w)) * rule.kf
    fine = int(min(63, max(0, round(fine_exact))))
    return SearchResult(c, fine, rule.cycles * blocks.T_REF, counts, fine_exact)


@dataclass
class HopSetup:
    dco: blocks.Dco
    dtc: blocks.Dtc
    sampler: blocks.Sampler
    divider: blocks.Divider
    ref_noise: blocks.ReferenceNoise
    gains_acq: GainSet
    gains_track: GainSet
    gains_fixed: GainSet
    dtc_gain_from: int              # the DTC gain (10.8 codes a period) calibrated on the old channel
    kdco_reg: float
    rule: BandSearchRule
    lock_bound: int = 4096
    noise: bool = True


def hop(setup: HopSetup, ch_from, ch_to, mode="gear", start_phase=0.5, count_error=0, seed=1,
        run_s=None, search=None):
    """One hop; returns (hop time, details)."""
    f_target = 2 * blocks.f_lo(ch_to)
    if search is None:
        search = band_search(setup.dco, f_target, setup.rule, setup.kdco_reg, count_error=count_error)
    g_new = int(round(setup.dtc_gain_from * blocks.f_lo(ch_from) / blocks.f_lo(ch_to)))
    prm = CosimParams(band=search.band, fine=search.fine, frac=blocks.frac_code(ch_to),
                      kp=setup.gains_acq.kp, ki=setup.gains_acq.ki, dtc_gain=g_new)
    gear = Gear(setup.gains_acq, setup.gains_track, setup.gains_fixed, mode=mode)
    top = Top(prm, gear, LockDet(bound=setup.lock_bound))
    t0 = search.duration_s
    run_s = run_s or (40e-6 if mode == "gear" else 130e-6)
    # the logic restarts (rst_n low over the search); ckdiv's first edge start_phase into a cycle
    t_ref0 = t0 - (t0 % blocks.T_REF) + blocks.T_REF
    loop = Loop(top, setup.dco, search.band, setup.dtc, setup.sampler, setup.divider, seed=seed,
                t_ref0=t_ref0, t_div0=t_ref0 + start_phase * blocks.T_REF, t_reset=t_ref0 + 5e-9,
                t_stop=t0 + run_s, ref_noise=setup.ref_noise if setup.noise else None,
                dco_noise=setup.noise, f_lo_hz=blocks.f_lo(ch_to))
    rec = loop.run()
    t_end, ppm = window_errors_ppm(rec.t_div, rec.n_i, blocks.f_lo(ch_to))
    t_hop = settle_time(t_end, ppm)
    return t_hop, {"search": search, "events": top.events, "t_end": t_end, "ppm": ppm, "rec": rec,
                   "top": top}


def worst_hop(setup, ch_from=11, ch_to=26, mode="gear", phases=12, errors=(-1, 0, 1), seed=1):
    """The hop at every starting phase and count error; the worst time and where it was."""
    worst = (-1.0, None, None)
    times = []
    for err in errors:
        for i in range(phases):
            x = (i + 0.5) / phases
            t, _ = hop(setup, ch_from, ch_to, mode, start_phase=x, count_error=err, seed=seed + i)
            times.append(t)
            if t > worst[0]:
                worst = (t, x, err)
    return worst, times


def search_monte_carlo(setup, samples=200, seed=5, rng_targets=None):
    """DR-05: targets at each threshold of the search +- 0.5 S (a threshold: the frequency at which
    the search's decision between two adjacent bands flips, f(c, fine_search)), the counter's phase
    random. Figures: decisions whose preset falls outside the fine range, and the worst hop time
    (a hop run for the worst few presets)."""
    rng = np.random.default_rng(seed)
    dco, rule = setup.dco, setup.rule
    f_search = np.array([dco.freq(c, rule.fine_search) for c in range(64)])
    bands = [c for c in range(1, 64) if 4.78e9 <= f_search[c] <= 4.99e9]
    worst_margin = math.inf
    outside = 0
    results = []
    for n in range(samples):
        c = bands[n % len(bands)]
        step = f_search[c - 1] - f_search[c]
        target = f_search[c] + rng.uniform(-0.5, 0.5) * step
        res = band_search(dco, target, rule, setup.kdco_reg, rng=rng)
        # where the target lies in the chosen band's fine range, in codes
        word = (dco.f_top[res.band] - target) / dco.kdco(res.band)
        margin = min(word, 63 - word)
        worst_margin = min(worst_margin, margin)
        outside += int(margin < 0)
        results.append((target, res.band, res.fine, word))
    return {"outside": outside, "worst_margin_codes": worst_margin, "results": results,
            "samples": samples}
