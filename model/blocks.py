"""The analog blocks as the loop sees them, from the figures the model bench measured at one corner.

No number of a block is typed here: every constructor takes the bench's measured values. The
reference's noise is the architecture's model input (section 1), not a block's figure.
"""
import math
from dataclasses import dataclass

import numpy as np

F_REF = 100e6
T_REF = 1 / F_REF
N_INT = 24


def f_lo(channel):
    """IEEE 802.15.4 channel k = 11..26: f_LO = 2405 + 5 (k - 11) MHz at I and Q."""
    return (2405 + 5 * (channel - 11)) * 1e6


def frac_code(channel):
    """The modulator's 16-bit fraction, round(frac 2^16), N = 24 + frac."""
    return round((f_lo(channel) / F_REF - N_INT) * 2 ** 16)


# --- noise as one-sided spectra ------------------------------------------------------------------

def colored(n, psd, fs, rng):
    """n samples at rate fs of a stationary sequence whose one-sided PSD is psd(f) (unit^2/Hz)."""
    white = rng.standard_normal(n)
    spec = np.fft.rfft(white)
    f = np.fft.rfftfreq(n, 1 / fs)
    gain = np.zeros_like(f)
    gain[1:] = np.sqrt(psd(f[1:]) * fs / 2)
    return np.fft.irfft(spec * gain, n)


@dataclass
class ReferenceNoise:
    """The 100 MHz reference's phase noise (architecture section 1): -135 dBc/Hz at 1 kHz, -150
    at 10 kHz, -158 floor; log-log straight lines between, the floor beyond its meeting point."""
    points: tuple = ((1e3, -135.0), (10e3, -150.0))
    floor_dbc: float = -158.0

    def l_dbc(self, f):
        f = np.asarray(f, dtype=float)
        (f1, l1), (f2, l2) = self.points
        slope = (l2 - l1) / math.log10(f2 / f1)
        line = l1 + slope * np.log10(np.maximum(f, 1e-3) / f1)
        return np.maximum(line, self.floor_dbc)

    def timing_psd(self, f):
        """One-sided PSD of the reference edges' timing (s^2/Hz): 2 L / (2 pi f_ref)^2."""
        return 2 * 10 ** (self.l_dbc(f) / 10) / (2 * math.pi * F_REF) ** 2


@dataclass
class DcoNoise:
    """The free-running DCO's phase noise at I and Q: L(f) = white_c / f^2 + flicker_c / f^3
    (white_c in Hz^2 x 1/Hz, from the impulse sensitivity and the white part of the device noise;
    flicker_c from its 1/f part), measured at one offset."""
    white_c: float
    flicker_c: float

    def l_lin(self, f):
        f = np.asarray(f, dtype=float)
        return self.white_c / f ** 2 + self.flicker_c / f ** 3

    def frac_freq_psd(self, f, f_lo_hz):
        """One-sided PSD of the fractional frequency y = df / f (1/Hz): f^2 2 L(f) / f_LO^2."""
        return np.asarray(f, dtype=float) ** 2 * 2 * self.l_lin(f) / f_lo_hz ** 2


class LogTable:
    """A measured spectrum: straight on log-log axes between its points, flat beyond its ends."""

    def __init__(self, f_hz, values):
        f, v = np.asarray(f_hz, dtype=float), np.asarray(values, dtype=float)
        if (f.ndim != 1 or f.size < 2 or f.shape != v.shape or not np.all(np.isfinite(f))
                or not np.all(np.isfinite(v)) or np.any(f <= 0) or np.any(np.diff(f) <= 0) or np.any(v <= 0)):
            raise ValueError("a spectrum needs two or more points, rising positive frequencies and positive values")
        self.f, self.v = f, v

    def __call__(self, f):
        x = np.log(np.clip(np.asarray(f, dtype=float), self.f[0], self.f[-1]))
        return np.exp(np.interp(x, np.log(self.f), np.log(self.v)))


@dataclass
class DcoNoiseWithBias:
    """The DCO's own noise and the bias block's current noise through its tail (l_bias, L at I
    and Q), as the time-domain loop takes them."""
    own: DcoNoise
    l_bias: LogTable

    def l_lin(self, f):
        return self.own.l_lin(f) + self.l_bias(f)

    def frac_freq_psd(self, f, f_lo_hz):
        return np.asarray(f, dtype=float) ** 2 * 2 * self.l_lin(f) / f_lo_hz ** 2


class Dco:
    """The DCO's frequency from its measured band table: f(c, 0) and f(c, 63) for each band c,
    straight between (the fine bank's codes, one LSB each)."""

    def __init__(self, f_top, f_bot, noise: DcoNoise = None):
        self.f_top = np.asarray(f_top, dtype=float)      # f(c, fine 0), Hz
        self.f_bot = np.asarray(f_bot, dtype=float)      # f(c, fine 63), Hz
        self.noise = noise

    def kdco(self, c):
        """Fine LSB of band c, Hz at the DCO."""
        return (self.f_top[c] - self.f_bot[c]) / 63

    def freq(self, c, fine):
        return self.f_top[c] - self.kdco(c) * fine


class LinearDco(Dco):
    """A DCO known only near one setting: f(fine) = f_preset - kdco (fine - fine_preset)."""

    def __init__(self, f_preset, kdco_hz, fine_preset, band=0):
        top = f_preset + kdco_hz * fine_preset
        f_top = np.full(64, top)
        super().__init__(f_top, f_top - 63 * kdco_hz)


class Dtc:
    """The DTC's measured delay for each code (INL included) and its jitter, rms, at each code
    (thermal noise on the ramp grows with the ramp's length: sigma = jitter_fs at full scale times
    sqrt(delay / delay at full scale))."""

    def __init__(self, delay_s, jitter_fs_s=0.0):
        self.delay_s = np.asarray(delay_s, dtype=float)
        self.jitter_fs_s = jitter_fs_s

    @classmethod
    def linear(cls, lsb_s, delay0_s=0.0, jitter_fs_s=0.0):
        return cls(delay0_s + lsb_s * np.arange(1024), jitter_fs_s)

    @property
    def lsb_s(self):
        return (self.delay_s[-1] - self.delay_s[0]) / 1023

    def sigma(self, code):
        if self.jitter_fs_s == 0:
            return 0.0
        return self.jitter_fs_s * math.sqrt(max(self.delay_s[code], 0) / self.delay_s[-1])

    def inl_s(self):
        """Deviation from the end-point line, per code."""
        line = self.delay_s[0] + self.lsb_s * np.arange(len(self.delay_s))
        return self.delay_s - line


@dataclass
class Sampler:
    """The bang-bang sampler: early = 1 when ckdiv's rising edge leads ref_d by more than its
    offset (bench bbpd's convention), with Gaussian input noise of sigma noise_s."""
    offset_s: float = 0.0
    noise_s: float = 0.0


@dataclass
class Divider:
    """The mmd: ckdiv rises N periods of I after its last rise, is high for high_periods periods of
    I; jitter_s rms added to each edge (not accumulated); delay_ratio_s[n] an extra delay of an
    edge after a division by n, or pair_delay_s[(n_prev, n)] one of the edge that ends a division
    by n after one by n_prev (RV-16; every pair must be there)."""
    high_periods: int = 12
    jitter_s: float = 0.0
    delay_ratio_s: dict = None
    pair_delay_s: dict = None

    def delay(self, n, n_prev=None):
        if self.pair_delay_s:
            return 0.0 if n_prev is None else self.pair_delay_s[(n_prev, n)]
        return 0.0 if not self.delay_ratio_s else self.delay_ratio_s.get(n, 0.0)
