"""The band search and the hop (rows hop_gear and hop_fixed, DR-05, second review case 1).

The hop rows run on the product's logic (model.top.BelfryLogic, at belfry_logic's own parameters
and regs' reset gains) in PlantLoop, where the logic's band sets the DCO and the band counter
counts the DCO's own phase, so the band search is the RTL's, bit for bit. The hop is run as the
RTL's fixed-mode case runs it: lock at channel 11 from reset, 5 us on, then the channel written;
the rows' hop waits after lock until the LMS has calibrated the DTC's gain (lead_in's calibrate),
since the hop's preset g f_old / f_new (DR-10) carries a calibrated gain to the new channel;
hop time = end of the first 1 us window from which every window is within 40 ppm, from the write.
A loop held in reset (the search) counts as outside. The DCO's phase at the write is swept over
a reference period, since the channel before and the search leave it anywhere.

The rules below (BandSearchRule, hop(), worst_hop()) are the earlier model's, which the start-up,
DR-05 and drift runs still use. The band search (model.logic.BandSearchRule): N held at 24, the counter counts f_DCO/4 over a window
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
import copy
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


# ------------------------------------------------------------------------------------------------
# The hop on the product's logic (model.top.BelfryLogic)
# ------------------------------------------------------------------------------------------------

REF0_S, DIV0_S, RESET_S = 1e-9, 2.1e-9, 25e-9    # as the RTL's cases: ckref's and ckdiv's first
                                                  # rising edges, rst_n's release


class PlantLoop(Loop):
    """The event loop around BelfryLogic: the DCO's band is the logic's c, and bandcnt counts ckc
    (f_I / 2, the mmd's first cell with N held at 24) into k while cnt_en is high. The DCO runs
    from reset (the sequencer's DCO wait is no part of a hop). A band change between two ckdiv
    edges retimes the rest of the division at the new frequency."""

    def __init__(self, logic, dco, dtc, sampler, divider, retime=True, **kwargs):
        super().__init__(logic, dco, logic.c, dtc, sampler, divider, **kwargs)
        self.retime_bands = retime
        self.seg_t, self.seg_i, self.seg_rate = 0.0, 0.0, 0.0       # I periods = seg_i + rate dt
        self.div_y = 0.0
        self.counting, self.k_hold, self.k_base, self.ck_on = 0, 0, 0, 0
        self.held = []                                              # loop held, per ckdiv edge
        self.phase_shift_s = 0.0

    def f_dco(self, t):
        return (self.dco.freq(self.logic.c, self.logic.f) + self.freq_offset
                + self.freq_drift * t)

    def periods_i(self, t):
        return self.seg_i + (t - self.seg_t) * self.seg_rate

    def k(self, t):
        if not self.counting:
            return self.k_hold
        return (self.k_base + math.floor(self.periods_i(t) / 2) - self.ck_on) & 255

    def on_ref_rise(self, t):
        k = self.k(t)
        band, cnt_en = self.logic.c, self.logic.cnt_en
        self.logic.ref_rise(t, k)
        if self.logic.cnt_en and not cnt_en:
            self.counting, self.k_base, self.ck_on = 1, k, math.floor(self.periods_i(t) / 2)
        elif cnt_en and not self.logic.cnt_en:
            self.counting, self.k_hold = 0, k
        if self.logic.c != band and self.retime_bands:
            self.retime(t)
        if self.phase_shift_s:
            self.shift(t, self.phase_shift_s)
            self.phase_shift_s = 0.0
        code = self.logic.d
        jit = self.dtc.sigma(code) * self.rng.standard_normal() if self.dtc.jitter_fs_s else 0.0
        self.t_refd_next = t + self.dtc.delay_s[code] + jit
        self.j_ref += 1
        step_t, step = self.ref_step
        nxt = self.t_ref0 + self.j_ref * blocks.T_REF + self.ref_jit[self.j_ref]
        self.t_ref_next = nxt + (step if nxt >= step_t and step_t > 0 else 0.0)

    def retime(self, t):
        """The rest of this division at the new band's frequency."""
        left = self.t_div_true - t
        if left <= 0 or self.seg_rate <= 0:
            return
        rest = left * self.seg_rate                      # periods of I still to run
        self.seg_i, self.seg_t = self.periods_i(t), t
        self.seg_rate = self.f_dco(t) * (1 + self.div_y) / 2
        move = t + rest / self.seg_rate - self.t_div_true
        self.t_div_true += move
        self.t_rise_next += move

    def shift(self, t, delay_s):
        """The DCO's phase set back by delay_s at t (the hop's starting phase)."""
        self.seg_i, self.seg_t = self.periods_i(t), t + delay_s
        self.t_div_true += delay_s
        self.t_rise_next += delay_s
        if self.t_fall_next > t and math.isfinite(self.t_fall_next):
            self.t_fall_next += delay_s

    def on_div_rise(self, t):
        start, n_i = self.t_div_true, self.n_i_total
        super().on_div_rise(t)
        n = self.n_i_total - n_i
        self.seg_t, self.seg_i = start, n_i
        self.seg_rate = n / (self.t_div_true - start)
        self.div_y = self.dco_y[min(self.k_div - 1, len(self.dco_y) - 1)]
        self.held.append(self.logic.loop_held)


@dataclass
class Plant:
    """The blocks a hop runs on."""
    dco: blocks.Dco
    dtc: blocks.Dtc
    sampler: blocks.Sampler
    divider: blocks.Divider
    ref_noise: blocks.ReferenceNoise = None
    noise: bool = True
    retime: bool = True             # a band change takes effect at once (False: at ckdiv's rise)


RTL_CASE_SETTINGS = dict(KF=118, H_KHZ=4600, S_KHZ=9200)   # tests/rtl/tb_logic.sv's band search


def rtl_case_plant():
    """tests/rtl/plant_bands.sv at its defaults: an LC tank's bands, 340 kHz a fine code, an ideal
    1.2 ps DTC 100 ps after the reference, an ideal sampler, no noise, and a new band taken at
    ckdiv's next rising edge."""
    c = np.arange(64)
    f_top = 5.18e9 / np.sqrt(1 + 0.00425 * c)
    return Plant(blocks.Dco(f_top, f_top - 63 * 340e3), blocks.Dtc.linear(1.2e-12, 100e-12),
                 blocks.Sampler(0.0, 0.0), blocks.Divider(), None, False, False)


def settled_after(loop, t0, f_target):
    """The end of the first 1 us window after t0 from which every window is within 40 ppm (a
    window ending while the loop is held counts as outside), less t0; inf if none."""
    t_div, n_i, held = (np.asarray(v) for v in (loop.rec.t_div, loop.rec.n_i, loop.held))
    keep = t_div >= t0 - 1.1e-6
    t_end, ppm = window_errors_ppm(t_div[keep], n_i[keep], f_target)
    held_end = held[keep][np.searchsorted(t_div[keep], t_end)]
    ppm = np.where(held_end == 1, np.inf, ppm)
    after = t_end > t0
    if not after.any():
        raise ValueError("no 1 us window ends after the hop's start")
    return settle_time(t_end[after], ppm[after]) - t0, t_end[after], ppm[after]


CAL_WINDOW = 2048          # ckref cycles: the DTC gain is calibrated once a window moves g by
CAL_TOL = 0.005            # at most 0.5 % (the architecture's gain error after calibration); at
                           # 1/256 code an update a gain still converging moves 8 codes a window
CAL_MAX = 60000            # ckref cycles of calibration at most (600 us; the CI run of a38e049
                           # took 8,192 / 20,480 / 32,768 at tt / ss / ff)


def lead_in(plant, ch_from, mode, settings, seed=1, run_s=130e-6, lead_max=100e-6,
            calibrate=False):
    """As the RTL's fixed-mode case runs (tests/rtl/tb_logic.sv, case 4): the logic from reset
    with CHAN (and MODE for the fixed set) written as the reset ends, lock waited for at most
    lead_max, then 5 us on. With calibrate, the loop runs on after lock until the LMS has
    calibrated the DTC's gain (g moves by at most CAL_TOL over CAL_WINDOW cycles in lock;
    CAL_MAX at most) before the 5 us: the hop of the rows starts from a loop locked and
    calibrated at channel 11, as the architecture's hop preset g f_old / f_new assumes. Returns
    the loop stopped just before the ckref edge that will take the hop's CHAN write, the hop's
    start t0 (the edge before it, as the case counts) and whether the lead-in locked; the loop's cal_s is
    the time from lock to calibration (inf if CAL_MAX ran out, 0 without calibrate) and cal_g
    the gain then in codes."""
    from .top import BelfryLogic
    edge = lambda j: REF0_S + j * blocks.T_REF
    cal_max_s = CAL_MAX * blocks.T_REF if calibrate else 0.0
    logic = BelfryLogic(**settings)
    loop = PlantLoop(logic, plant.dco, plant.dtc, plant.sampler, plant.divider, seed=seed,
                     t_ref0=REF0_S, t_div0=DIV0_S, t_reset=RESET_S,
                     t_stop=(lead_max + cal_max_s + CAL_WINDOW * blocks.T_REF + 6e-6 + run_s
                             + 2e-6),
                     ref_noise=plant.ref_noise if plant.noise else None, dco_noise=plant.noise,
                     f_lo_hz=blocks.f_lo(ch_from), retime=plant.retime)
    j = 3
    loop.run(until=edge(j) - 1e-9)
    logic.write(0, ch_from)
    if mode == "fixed":
        logic.write(1, 1)
    while not logic.lock and edge(j) - edge(6) < lead_max:
        j += 1
        loop.run(until=edge(j) + 0.5e-9)
    locked = logic.lock
    loop.cal_s = 0.0
    if calibrate:
        # a window counts only with lock read high at every 256th edge of it (the LMS adapts in
        # tracking alone, and an uncalibrated gain can drop lock for a while)
        j_lock, g0, quiet = j, logic.div.lms.g, True
        loop.cal_s = math.inf
        while j - j_lock < CAL_MAX:
            for _ in range(CAL_WINDOW // 256):
                j += 256
                loop.run(until=edge(j) + 0.5e-9)
                quiet = quiet and bool(logic.lock)
            g = logic.div.lms.g
            if quiet and abs(g - g0) <= CAL_TOL * g:
                loop.cal_s = (j - j_lock) * blocks.T_REF
                break
            g0, quiet = g, True
    loop.cal_g = logic.div.lms.g / 65536
    # the case reads lock (or its time out) an edge late, waits 5 us and writes on the edge after
    j_write = j + 502
    loop.run(until=edge(j_write) - 1e-9)
    return loop, edge(j_write - 1), locked


def hop_from(loop, t0, ch_to, run_s, start_phase=None):
    """The hop on a copy of a loop stopped by lead_in: CHAN written, the DCO's phase set back by
    start_phase reference periods as the write lands (None: as it runs). Returns the hop time
    from t0 (inf if it never settles within run_s) and the loop."""
    loop = copy.deepcopy(loop)
    loop.logic.write(0, ch_to)
    if start_phase is not None:
        loop.phase_shift_s = start_phase * blocks.T_REF
    loop.run(until=t0 + run_s)
    t_hop, _, _ = settled_after(loop, t0, blocks.f_lo(ch_to))
    return t_hop, loop


def logic_hops(plant, ch_from, ch_to, mode, settings, phases, run_s, seed=1, calibrate=False):
    """The hop ch_from -> ch_to at each starting phase (None: one hop as the loop runs). Returns
    the hop times in s (inf for a hop that did not settle within run_s), whether the lead-in
    locked, and the worst hop's (phase, loop, t0)."""
    loop, t0, locked = lead_in(plant, ch_from, mode, settings, seed=seed, run_s=run_s,
                               calibrate=calibrate)
    times, worst = [], None
    for x in phases:
        t_hop, done = hop_from(loop, t0, ch_to, run_s, x)
        times.append(t_hop)
        if worst is None or t_hop > max(times[:-1]):
            worst = (x, done, t0)
    return times, locked, worst
