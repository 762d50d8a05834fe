"""The phase-domain model's behaviour: the linearised loop, the band search, the spur's residue,
the rules of the modules not in rtl/ yet, and the event loop's response (the figures of bench
model stand on these)."""
import math
import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import blocks, hop, noise, spur  # noqa: E402
from model.logic import BandSearchRule, LmsDtc, LockDet  # noqa: E402


def synthetic_dco(noise_c=None):
    c = np.arange(64)
    f_top = 5.19e9 - 9.5e6 * c - 0.02e6 * c ** 2
    kd = 390e3 - 1.5e3 * c
    return blocks.Dco(f_top, f_top - 63 * kd, noise_c)


def budget(white_db=-116.0):
    dn = blocks.DcoNoise(white_c=10 ** (white_db / 10) * 3.5e6 ** 2, flicker_c=0.0)
    return noise.Budget(f_lo=2.44e9, kdco_hz=340e3, dco=dn, ref=blocks.ReferenceNoise(),
                        dtc_lsb_s=1.2e-12, dtc_residue_s=0.5e-12, bbpd_noise_s=0.3e-12)


class Linearised(unittest.TestCase):
    def test_bandwidth_formula_matches_the_closed_loop(self):
        b = budget()
        beta, alpha, sigma = b.gains_for(500e3)
        f = np.logspace(4, 7, 3000)
        lg = b.loop_gain(f, noise.k_bb(sigma), beta, alpha)
        # the open loop falls through unity near the bandwidth the formula gives
        f_unity = f[np.argmin(np.abs(np.abs(lg) - 1))]
        self.assertGreater(f_unity, 500e3 / 2)
        self.assertLess(f_unity, 500e3 * 2)

    def test_sigma_is_a_fixed_point(self):
        b = budget()
        beta, alpha, sigma = b.gains_for(500e3)
        self.assertAlmostEqual(b.sigma_detector(sigma, beta, alpha) / sigma, 1.0, delta=0.01)

    def test_a_noisier_dco_raises_sigma_and_phase_noise(self):
        quiet, loud = budget(-120.0), budget(-110.0)
        bq, aq, sq = quiet.gains_for(500e3)
        bl, al, sl = loud.gains_for(500e3)
        self.assertGreater(sl, sq)
        self.assertGreater(loud.by_source([3.5e6], bl, al, sl)["total"][0],
                           quiet.by_source([3.5e6], bq, aq, sq)["total"][0] + 5)

    def test_dco_noise_passes_unfiltered_far_out(self):
        b = budget()
        beta, alpha, sigma = b.gains_for(500e3)
        l = b.by_source([20e6], beta, alpha, sigma)["dco"][0]
        free = 10 * math.log10(b.dco.l_lin(20e6))
        self.assertAlmostEqual(l, free, delta=1.0)


class BandSearch(unittest.TestCase):
    def rule(self):
        return BandSearchRule(s_hz=10.5e6, h_hz=5.25e6, kf=2.5e6 / 340e3)

    def test_the_chosen_band_holds_every_channel(self):
        dco = synthetic_dco()
        for ch in range(11, 27):
            target = 2 * blocks.f_lo(ch)
            res = hop.band_search(dco, target, self.rule(), 340e3)
            word = (dco.f_top[res.band] - target) / dco.kdco(res.band)
            self.assertTrue(0 <= word <= 63, f"channel {ch}: word {word:.1f} in band {res.band}")
            self.assertLess(abs(res.fine_exact - word), 6, f"channel {ch}")

    def test_a_count_error_moves_the_preset_by_its_weight(self):
        dco = synthetic_dco()
        target = 2 * blocks.f_lo(26)
        a = hop.band_search(dco, target, self.rule(), 340e3, count_error=0)
        b = hop.band_search(dco, target, self.rule(), 340e3, count_error=1)
        self.assertAlmostEqual(b.fine_exact - a.fine_exact, 4 / (160 * 10e-9) / 340e3, places=6)

    def test_search_fits_its_budget(self):
        res = hop.band_search(synthetic_dco(), 2 * blocks.f_lo(18), self.rule(), 340e3)
        self.assertLessEqual(res.duration_s, 5e-6)

    def test_targets_near_every_threshold(self):
        """DR-05: targets at each band's frequency +- half a step land inside the chosen band's
        fine range, whatever the counter's phase."""
        dco = synthetic_dco()
        rng = np.random.default_rng(3)
        for c in range(20, 40):
            for u in (-0.5, -0.25, 0.0, 0.25, 0.5):
                target = dco.freq(c, 32) + u * (dco.freq(c - 1, 32) - dco.freq(c, 32))
                res = hop.band_search(dco, target, self.rule(), 340e3, rng=rng)
                word = (dco.f_top[res.band] - target) / dco.kdco(res.band)
                self.assertTrue(0 <= word <= 63, f"band {c}, {u:+.2f} S: word {word:.1f}")


class Rules(unittest.TestCase):
    def test_lock_window(self):
        lock = LockDet()
        alternating = [1, -1] * 32
        self.assertTrue(any(lock.clock_acquire(s, 0) for s in alternating))
        lock = LockDet()
        run = [1] * 13 + [-1] * 13 + [1, -1] * 19
        self.assertFalse(any(lock.clock_acquire(s, 0) for s in run))     # a run of 13
        lock = LockDet()
        self.assertFalse(any(lock.clock_acquire(s, int(i == 5)) for i, s in enumerate(alternating)))

    def test_loss_of_lock_on_the_long_window(self):
        lock = LockDet(bound=100)
        lost = [lock.clock_track(1 if i % 3 else -1, 0, 0) for i in range(4096)]
        self.assertTrue(lost[-1])           # sum 1364 > 100
        lock = LockDet(bound=100)
        self.assertFalse(any(lock.clock_track(1 if i % 2 else -1, 0, 0) for i in range(4096)))

    def test_lms_hop_preset_scales_with_the_period(self):
        lms = LmsDtc(87432)
        lms.hop(2.405e9, 2.48e9)
        self.assertEqual(lms.g, round(87432 * 2.405 / 2.48))


class Spur(unittest.TestCase):
    def closed_loop(self, ch):
        b = budget()
        beta, alpha, sigma = b.gains_for(500e3)
        return lambda f: (lambda lg: lg / (1 + lg))(b.loop_gain(f, noise.k_bb(sigma), beta, alpha))

    def test_lms_finds_the_gain_of_a_linear_dtc(self):
        dtc = blocks.Dtc.linear(1.2e-12, 1.1e-9)
        t_i = 1 / blocks.f_lo(18)
        e, y = spur.mash_residues(blocks.frac_code(18), 4096)
        g = spur.lms_gain(dtc, e, y, t_i)
        self.assertAlmostEqual(g / (t_i / 1.2e-12 * 256), 1.0, delta=0.003)

    def test_inl_makes_a_spur(self):
        codes = np.arange(1024)
        flat = blocks.Dtc.linear(1.2e-12, 1.1e-9)
        bowed = blocks.Dtc(1.1e-9 + 1.2e-12 * codes + 4e-12 * np.sin(np.pi * codes / 1023))
        a = spur.sweep(flat, self.closed_loop, channels=[18], n=4096)[18]["dbc"]
        b = spur.sweep(bowed, self.closed_loop, channels=[18], n=4096)[18]["dbc"]
        self.assertGreater(b, a + 6)


if __name__ == "__main__":
    unittest.main()
