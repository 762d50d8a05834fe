"""The behaviour of the model's copies of phase_align, gear and lms_dtc (model/logic.py part 1):
what each must do, on small scenarios; their bit-for-bit agreement with rtl/ is in
test_model_rtl.py."""
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model.logic import GearRtl, LmsDtcRtl, PhaseAlign  # noqa: E402

G, W = 341, 339                       # tt: codes a period, the trim's window


def align_run(target, drift=0.0, edges=300, y_next=0):
    """phase_align against a ref_d that lags ckdiv by target + trim - periods g codes, early when
    that is positive. Rising edge k: the step (for ckdiv's edge k+1) and the two trims, with
    early_q of reference edge k-1; falling edge after k: early of reference edge k picks the trim
    of reference edge k+1, which meets ckdiv's edge k+1. Returns the aligner and the lags."""
    a = PhaseAlign()
    periods, early_q, early_r, lags = 0, 0, 0, []
    for _ in range(edges):
        a.clock(early_q, y_next, G, W, 0, 0)
        periods += a.step
        trim = a.lo_q if early_r else a.hi_q
        early_q = early_r
        target += drift
        lag = target + trim - periods * G
        lags.append(lag)
        early_r = int(lag > 0)
    return a, lags


class Align(unittest.TestCase):
    def test_finds_a_phase_two_periods_away(self):
        a, lags = align_run(2.5 * G)
        self.assertTrue(a.acq)
        self.assertLess(max(abs(v) for v in lags[-50:]), 2 * a.tf + 1)

    def test_finds_a_phase_behind(self):
        a, lags = align_run(-1.3 * G)
        self.assertTrue(a.acq)
        self.assertLess(max(abs(v) for v in lags[-50:]), 2 * a.tf + 1)

    def test_follows_a_drift_with_its_tracking_step(self):
        a, lags = align_run(40.0, drift=3.0, edges=200)
        self.assertTrue(a.acq)
        self.assertFalse(a.settled)                # a drift left: the trim does not freeze
        self.assertLess(max(abs(v) for v in lags[-50:]), 2 * a.tf)

    def test_freezes_once_no_drift_is_left(self):
        a, lags = align_run(2.5 * G)
        self.assertTrue(a.settled)
        self.assertEqual(a.ki_shift, 0)             # Ki's octaves all taken off
        self.assertLess(max(abs(v) for v in lags[-50:]), 2)

    def test_a_step_waits_while_the_ratio_would_leave_its_range(self):
        a, _ = align_run(2.5 * G, edges=100, y_next=2)     # y_next = 2: no step of +1 or +2
        self.assertNotIn(a.step, (1, 2))
        self.assertEqual(a.taken, 0)

    def test_no_step_while_reset(self):
        a = PhaseAlign()
        self.assertEqual((a.step, a.acq, a.settled, a.ki_shift), (0, 0, 0, a.ks0))


class GearCopy(unittest.TestCase):
    def test_sets_follow_lock_and_fixed(self):
        g = GearRtl()
        sets = (100, 10, 50, 5, 70, 7)
        g.clock(0, 0, *sets)
        self.assertEqual((g.kp(), g.ki(0), g.tracking), (100, 10, 0))
        g.clock(0, 1, *sets)
        self.assertEqual((g.kp(), g.ki(0), g.tracking), (50, 5, 1))
        g.clock(1, 1, *sets)                      # fixed: two flops before it counts
        g.clock(1, 1, *sets)
        self.assertEqual(g.kp(), 50)
        g.clock(1, 1, *sets)
        self.assertEqual((g.kp(), g.ki(0), g.tracking), (70, 7, 0))

    def test_ki_octaves_saturate_at_the_word_top(self):
        g = GearRtl()
        g.clock(0, 0, 0, 617, 0, 0, 0, 0)
        self.assertEqual(g.ki(6), 617 << 6)
        g.clock(0, 0, 0, 65535, 0, 0, 0, 0)
        self.assertEqual(g.ki(7), (1 << 20) - 1)


class LmsCopy(unittest.TestCase):
    def loaded(self, g_load=21858):
        m = LmsDtcRtl()
        m.clock(0, 0, 0, 256, 1, g_load, 0, 0, 0)
        return m

    def test_hop_scales_g_by_the_ratios(self):
        m = self.loaded()
        f11, f26 = 3277, 52429                    # channels 11 and 26
        m.clock(0, 0, 0, 256, 0, 0, 1, f11, f26)
        edges = 0
        while m.busy and edges < 100:
            m.clock(0, 0, 0, 256, 0, 0, 0, f11, f26)
            edges += 1
        self.assertEqual(edges, 48)
        want = 21858 / 64 * (24 + f11 / 65536) / (24 + f26 / 65536)
        self.assertAlmostEqual(m.g_out / 256, want, delta=1 / 256)

    def test_sign_sign_update(self):
        m = self.loaded()
        g0 = m.g_out
        for _ in range(11):                       # s = +1 with e > 0: g too large, it falls
            m.clock(1, 1, 1000, 256, 0, 0, 0, 0, 0)
        self.assertEqual(m.g_out, g0 - 10)        # e_d is e one edge late: 10 updates
        for _ in range(10):
            m.clock(1, 1, -1000, 256, 0, 0, 0, 0, 0)
        self.assertEqual(m.g_out, g0 - 10 - 1 + 9)   # the first pairs with the last e > 0

    def test_no_update_without_run(self):
        m = self.loaded()
        g0 = m.g_out
        for _ in range(20):
            m.clock(0, 1, 1000, 256, 0, 0, 0, 0, 0)
        self.assertEqual(m.g_out, g0)


if __name__ == "__main__":
    unittest.main()
