"""The event-driven phase-domain loop: one function an event.

Events, in time order:
  on_ref_rise   reference edge j at j T_ref + its noise (+ an injected phase step): the DTC starts,
                ref_d is due at + delay(d) + the DTC's jitter
  on_ref_d      the sampler: early = 1 when ckdiv's last rising edge leads ref_d by more than the
                sampler's offset (plus its noise); the SR latch holds it
  on_ref_fall   the reference cycle count (detector, DR-07)
  on_div_rise   the logic's rising-edge registers; the DCO's new fine code; the next edges: the
                DCO runs N periods of I at f(c, f) (1 + y), y its fractional frequency noise
  on_div_fall   early captured, d loaded (DR-04)

The DCO's phase is exact between events: its frequency changes only on ckdiv's rising edge (the
fine code) or on a band change, so ckdiv's next rise lies N periods of I on.
"""
import math
from dataclasses import dataclass, field

import numpy as np

from . import blocks
from .logic import Cosim, CosimParams


@dataclass
class Record:
    """Per reference cycle (one row each ref_d edge): time, ckdiv - ref_d (nearest rising edge;
    > 0: ckdiv late), early, the fine code, and s as the logic takes it at the next rising edge."""
    t: list = field(default_factory=list)
    err: list = field(default_factory=list)
    early: list = field(default_factory=list)
    fine: list = field(default_factory=list)
    s: list = field(default_factory=list)
    # per ckdiv rising edge: time and periods of I since the start (for 1 us window frequencies)
    t_div: list = field(default_factory=list)
    n_i: list = field(default_factory=list)

    def arrays(self):
        n = min(len(self.t), len(self.s))
        return {"t_s": np.array(self.t[:n]), "ckdiv_minus_refd_s": np.array(self.err[:n]),
                "early": np.array(self.early[:n]), "fine": np.array(self.fine[:n]),
                "s": np.array(self.s[:n])}


class Loop:
    """The loop around a logic top (Cosim, or a richer top with the same methods)."""

    def __init__(self, logic, dco, band, dtc, sampler, divider, seed=1, t_ref0=0.0,
                 t_div0=0.0, t_reset=0.0, t_stop=2e-6, ref_noise=None, dco_noise=True,
                 ref_step=None, f_lo_hz=None):
        self.logic, self.dco, self.band = logic, dco, band
        self.dtc, self.sampler, self.divider = dtc, sampler, divider
        self.rng = np.random.default_rng(seed)
        self.t_stop = t_stop
        self.t_ref0 = t_ref0
        self.t_reset = t_reset
        self.ref_step = ref_step or (0.0, 0.0)            # (time, step in s)
        self.freq_offset = 0.0                            # Hz at the DCO, for injected steps and drift
        self.freq_drift = 0.0                             # Hz/s at the DCO
        n_ref = int(t_stop / blocks.T_REF) + 8
        # reference timing noise, one sample a reference edge
        self.ref_jit = (blocks.colored(n_ref, ref_noise.timing_psd, blocks.F_REF, self.rng)
                        if ref_noise is not None else np.zeros(n_ref))
        # DCO fractional frequency noise, one sample a ckdiv cycle (about a reference period)
        f_lo_hz = f_lo_hz or dco.freq(band, logic.f) / 2
        self.dco_y = (blocks.colored(n_ref + 64, lambda f: dco.noise.frac_freq_psd(f, f_lo_hz),
                                     blocks.F_REF, self.rng)
                      if (dco_noise and dco.noise is not None) else np.zeros(n_ref + 64))
        self.rec = Record()
        # state
        self.j_ref = 0
        self.k_div = 0
        self.n_prev = None                                # the last division's ratio (pair delays)
        self.n_i_total = 0
        self.early = 0
        self.level = 0                                    # ckdiv's level
        self.t_div_true = t_div0                          # the DCO's true time of the next rise
        self.t_rise_last = -1.0
        self.t_fall_next = math.inf
        self.t_rise_next = t_div0 + self._div_jitter()
        self.t_ref_next = t_ref0
        self.t_refd_next = math.inf
        self.t_reff_next = t_ref0 + blocks.T_REF / 2
        self.reset_released = False
        self.logic.set_reset(0)
        self.hooks = []                                   # callables(loop, t) on each ckdiv rise

    # --- helpers ---------------------------------------------------------------------------------
    def _div_jitter(self):
        return self.divider.jitter_s * self.rng.standard_normal() if self.divider.jitter_s else 0.0

    def f_dco(self, t):
        return (self.dco.freq(self.band, self.logic.f) + self.freq_offset
                + self.freq_drift * t)

    # --- events ----------------------------------------------------------------------------------
    def on_ref_rise(self, t):
        """Reference edge j: the DTC's ramp starts with the code loaded before it."""
        self.logic.ref_rise()
        code = self.logic.d
        jit = self.dtc.sigma(code) * self.rng.standard_normal() if self.dtc.jitter_fs_s else 0.0
        self.t_refd_next = t + self.dtc.delay_s[code] + jit
        self.j_ref += 1
        step_t, step = self.ref_step
        nxt = self.t_ref0 + self.j_ref * blocks.T_REF + self.ref_jit[self.j_ref]
        self.t_ref_next = nxt + (step if nxt >= step_t and step_t > 0 else 0.0)

    def on_ref_d(self, t):
        """The sampler decides; the SR latch holds early until the next ref_d."""
        noise = self.sampler.noise_s * self.rng.standard_normal() if self.sampler.noise_s else 0.0
        t_seen = t - self.sampler.offset_s - noise        # ckdiv's level at this instant
        if self.level:
            # ckdiv is high: early unless its rise is within the offset (or a fall was before)
            early = self.t_rise_last <= t_seen and t_seen < self.t_fall_next
        else:
            early = self.t_rise_next <= t_seen and t_seen < self.t_rise_next + 1e-9
        self.early = int(early)
        self.logic.sample(self.early)
        rise = self.t_rise_last if (t - self.t_rise_last) < (self.t_rise_next - t) else self.t_rise_next
        self.rec.t.append(t)
        self.rec.err.append(rise - t)
        self.rec.early.append(self.early)
        self.rec.fine.append(self.logic.f)
        self.t_refd_next = math.inf

    def on_ref_fall(self, t):
        self.logic.ref_fall(t)
        self.t_reff_next = t + blocks.T_REF

    def on_div_rise(self, t):
        self.level = 1
        self.t_rise_last = t
        for hook in self.hooks:
            hook(self, t)
        self.logic.div_rise(t)
        n = self.logic.n_div
        f = self.f_dco(t) * (1 + self.dco_y[min(self.k_div, len(self.dco_y) - 1)])
        t_i = 2 / f                                       # a period of I
        self.rec.t_div.append(t)
        self.rec.n_i.append(self.n_i_total)
        self.n_i_total += n
        self.k_div += 1
        start = self.t_div_true
        self.t_div_true = start + n * t_i
        self.t_fall_next = start + self.divider.high_periods * t_i + self._div_jitter()
        self.t_rise_next = self.t_div_true + self.divider.delay(n, self.n_prev) + self._div_jitter()
        self.n_prev = n

    def on_div_fall(self, t):
        self.level = 0
        self.logic.div_fall(self.early)
        if len(self.rec.s) < len(self.rec.t):
            self.rec.s.extend([self.logic.s()] * (len(self.rec.t) - len(self.rec.s)))
        self.t_fall_next = math.inf

    # --- the run ---------------------------------------------------------------------------------
    def run(self, until=None):
        handlers = (self.on_ref_rise, self.on_ref_d, self.on_ref_fall, self.on_div_rise,
                    self.on_div_fall)
        while True:
            times = (self.t_ref_next, self.t_refd_next, self.t_reff_next, self.t_rise_next,
                     self.t_fall_next)
            i = min(range(5), key=times.__getitem__)
            t = times[i]
            if t > (self.t_stop if until is None else until):     # a hook may end the run early
                break
            if not self.reset_released and t >= self.t_reset:
                self.logic.set_reset(1, self.t_reset)
                self.reset_released = True
            handlers[i](t)
        return self.rec


def window_errors_ppm(t_div, n_i, f_target, window=1e-6, step=None):
    """Frequency of I averaged over 1 us windows (DR-01), from ckdiv's rising edges and the periods
    of I between them; one window starting at each rising edge. Returns (window end times, ppm)."""
    t_div, n_i = np.asarray(t_div), np.asarray(n_i, dtype=float)
    ends = np.searchsorted(t_div, t_div + window)
    ok = ends < len(t_div)
    i0 = np.nonzero(ok)[0]
    i1 = ends[ok]
    freq = (n_i[i1] - n_i[i0]) / (t_div[i1] - t_div[i0])
    return t_div[i1], (freq / f_target - 1) * 1e6


def settle_time(t_end, err_ppm, limit_ppm=40.0):
    """End of the first 1 us window from which every later window is within the limit; inf if the
    last window is not."""
    bad = np.nonzero(np.abs(err_ppm) > limit_ppm)[0]
    if len(err_ppm) == 0 or (len(bad) and bad[-1] == len(err_ppm) - 1):
        return math.inf
    return float(t_end[bad[-1] + 1]) if len(bad) else float(t_end[0])
