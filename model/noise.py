"""The linearised loop and its noise budget.

The bang-bang detector, seen through the jitter sigma_s at its input, is a gain
    k_bb = sqrt(2/pi) / sigma_s                         (s = +-1 per second of timing error)
plus a white quantisation noise of variance 1 - 2/pi (input-referred: (pi/2 - 1) sigma_s^2).
Per reference cycle the PI filter moves the DCO by beta s (proportional) and alpha sum(s)
(integral), one cycle after the decision (DR-04), and a frequency step df shifts ckdiv's next edge by
T_ref df / f_dco. So, with z = exp(j 2 pi f / f_ref) and x the timing error at the detector,
    L(z) = k_bb (T_ref / f_dco) (beta + alpha / (1 - z^-1)) z^-2 / (1 - z^-1)
    bandwidth_hz ~= k_bb * beta_hz / (2 * pi * f_dco)
    alpha_hz = beta_hz * 2 * pi * (bandwidth_hz / 4) / f_ref          (integral zero at a quarter)
Sources on the DCO's side (its own noise, the fine word's dither, the bias block's current noise
through the tail) reach the output through 1 / (1 + L); sources in the reference path (reference,
DTC, the bias block's current noise through the DTC's delay, sampler, divider, bang-bang
quantisation) through L / (1 + L); the quad's floor adds at the output. The detector sees
(dco side - reference path) / (1 + L), and sigma_s is the rms of that (its quantisation aside): it
sets k_bb, which sets L, so sigma_s is found self-consistently.
All spectra are one-sided timing PSDs (s^2/Hz); at I and Q, L(f) = (2 pi f_LO)^2 S(f) / 2.
"""
import math
from dataclasses import dataclass

import numpy as np

from . import blocks

F_REF = blocks.F_REF
T_REF = blocks.T_REF


def k_bb(sigma_s):
    return math.sqrt(2 / math.pi) / sigma_s


def bandwidth_hz(k, beta_hz, f_dco):
    return k * beta_hz / (2 * math.pi * f_dco)


def alpha_for(beta_hz, bw_hz, zero=0.25):
    """alpha with the PI zero at `zero` times the bandwidth (a quarter in the plan)."""
    return beta_hz * 2 * math.pi * (bw_hz * zero) / F_REF


@dataclass
class Budget:
    f_lo: float                    # Hz at I and Q
    kdco_hz: float                 # fine LSB at the channel
    dco: blocks.DcoNoise           # free-running DCO at I and Q
    ref: blocks.ReferenceNoise
    dtc_lsb_s: float
    dtc_jitter_s: float = 0.0      # rms at the loop's codes (thermal)
    dtc_residue_s: float = 0.0     # rms of the DTC's INL and gain error left over the loop's codes
    bbpd_noise_s: float = 0.0
    mmd_jitter_s: float = 0.0
    quad_floor_dbc: float = -math.inf
    bias_dco: object = None        # L(f) at I and Q of the bias block's noise through the DCO's tail
    bias_dtc: object = None        # timing PSD (s^2/Hz) of the bias block's noise through the DTC

    @property
    def f_dco(self):
        return 2 * self.f_lo

    # --- the loop --------------------------------------------------------------------------------
    def loop_gain(self, f, k, beta, alpha):
        zi = np.exp(-2j * math.pi * np.asarray(f) / F_REF)
        return k * (T_REF / self.f_dco) * (beta + alpha / (1 - zi)) * zi ** 2 / (1 - zi)

    # --- the sources, as timing PSDs -------------------------------------------------------------
    def dco_side(self, f):
        f = np.asarray(f, dtype=float)
        c = T_REF / self.f_dco
        return {
            "dco": 2 * self.dco.l_lin(f) / (2 * math.pi * self.f_lo) ** 2,
            "dither": (c * self.kdco_hz) ** 2 * (2 * np.sin(math.pi * f / F_REF)) ** 2 / 12 * 2 / F_REF,
            "bias_dco": (2 * self.bias_dco(f) / (2 * math.pi * self.f_lo) ** 2 if self.bias_dco is not None
                         else np.zeros_like(f)),
        }

    def ref_side(self, f, sigma_s):
        f = np.asarray(f, dtype=float)
        white = lambda var: np.full_like(f, 2 * var / F_REF)
        return {
            "reference": self.ref.timing_psd(f),
            "dtc_thermal": white(self.dtc_jitter_s ** 2),
            "dtc_quantisation": white(self.dtc_lsb_s ** 2 / 12),
            "dtc_residue": white(self.dtc_residue_s ** 2),
            "bbpd": white(self.bbpd_noise_s ** 2),
            "mmd": white(self.mmd_jitter_s ** 2),
            "bias_dtc": self.bias_dtc(f) if self.bias_dtc is not None else np.zeros_like(f),
            "bb_quantisation": white((math.pi / 2 - 1) * sigma_s ** 2),
        }

    # --- sigma at the detector -------------------------------------------------------------------
    GRID = np.logspace(1, math.log10(F_REF / 2), 4000)

    def sigma_detector(self, sigma_s, beta, alpha):
        f = self.GRID
        lg = self.loop_gain(f, k_bb(sigma_s), beta, alpha)
        e = 1 / np.abs(1 + lg) ** 2
        total = sum(self.dco_side(f).values())
        ref = self.ref_side(f, sigma_s)
        total = total + sum(v for k, v in ref.items() if k != "bb_quantisation")
        return math.sqrt(np.trapezoid(total * e, f))

    def self_consistent(self, beta, alpha, sigma0=2e-12, iterations=60):
        """sigma_s such that sigma_detector(sigma_s) = sigma_s (damped fixed point, bounded count)."""
        s = sigma0
        for _ in range(iterations):
            new = self.sigma_detector(s, beta, alpha)
            if abs(new - s) < 1e-4 * s:
                return new
            s = math.sqrt(s * new)
        return s

    def gains_for(self, bw_hz, zero=0.25, iterations=40):
        """beta and alpha (Hz at the DCO a cycle) that give bw_hz with the self-consistent sigma,
        the PI zero at `zero` times the bandwidth."""
        sigma = 2e-12
        beta = alpha = 0.0
        for _ in range(iterations):
            beta = bw_hz * 2 * math.pi * self.f_dco / k_bb(sigma)
            alpha = alpha_for(beta, bw_hz, zero)
            new = self.self_consistent(beta, alpha, sigma)
            if abs(new - sigma) < 1e-4 * sigma:
                sigma = new
                break
            sigma = new
        beta = bw_hz * 2 * math.pi * self.f_dco / k_bb(sigma)
        return beta, alpha_for(beta, bw_hz, zero), sigma

    # --- phase noise at I and Q ------------------------------------------------------------------
    def by_source(self, f, beta, alpha, sigma_s):
        """L(f) at I and Q of each source, dBc/Hz, and the total."""
        f = np.asarray(f, dtype=float)
        lg = self.loop_gain(f, k_bb(sigma_s), beta, alpha)
        hp = 1 / np.abs(1 + lg) ** 2
        lp = np.abs(lg / (1 + lg)) ** 2
        to_l = (2 * math.pi * self.f_lo) ** 2 / 2
        out = {k: v * hp * to_l for k, v in self.dco_side(f).items()}
        out.update({k: v * lp * to_l for k, v in self.ref_side(f, sigma_s).items()})
        out["quad"] = np.full_like(f, 10 ** (self.quad_floor_dbc / 10))
        total = sum(out.values())
        db = {k: 10 * np.log10(np.maximum(v, 1e-30)) for k, v in out.items()}
        db["total"] = 10 * np.log10(total)
        return db

    def jitter_s(self, beta, alpha, sigma_s, f1=1e3, f2=10e6, by_source=False):
        """rms jitter at I and Q from f1 to f2: sqrt(2 int L df) / (2 pi f_LO)."""
        f = np.logspace(math.log10(f1), math.log10(f2), 3000)
        db = self.by_source(f, beta, alpha, sigma_s)
        conv = lambda l_db: math.sqrt(2 * np.trapezoid(10 ** (l_db / 10), f)) / (2 * math.pi * self.f_lo)
        if by_source:
            return {k: conv(v) for k, v in db.items()}
        return conv(db["total"])

    def step_response(self, beta, alpha, sigma_s, cycles=3000):
        """The linearised loop's output (ckdiv's timing) after a unit step of the reference's phase,
        one value a reference cycle: y(k+2) = y(k+1) + c (beta s(k) + alpha sum s), s = -k_bb (y - r)."""
        c, k = T_REF / self.f_dco, k_bb(sigma_s)
        y = np.zeros(cycles + 2)
        acc = 0.0
        for n in range(cycles):
            s = -k * (y[n] - 1.0)
            acc += alpha * s
            y[n + 2] = y[n + 1] + c * (beta * s + acc)
        return y[:cycles]


def bandwidth_from_step(y, t_ref=T_REF):
    """1 / (2 pi tau), tau the first time the step response reaches 1 - 1/e."""
    above = np.nonzero(np.asarray(y) >= 1 - math.exp(-1))[0]
    return 1 / (2 * math.pi * (above[0] + 1) * t_ref) if len(above) else 0.0
