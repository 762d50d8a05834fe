"""Unit tests of the loop bench's arithmetic (benches/loop_full.py): windows, per-cycle phase and slips,
the reference's edges, the deck's cost by count, gains, the deck's bit order."""
import math
import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import loop_full as loop  # noqa: E402


class Windows(unittest.TestCase):
    def crossings(self, freq, t_end, start=0.0):
        return np.arange(start, t_end, 1.0 / freq)

    def test_exact_frequency_gives_zero_error(self):
        t = self.crossings(loop.F_LO, 3e-6)
        errors = loop.window_errors(t, 3e-6)
        self.assertLess(np.max(np.abs(errors)), 0.5)

    def test_offset_is_seen_in_ppm(self):
        t = self.crossings(loop.F_LO * (1 + 50e-6), 3e-6)
        errors = loop.window_errors(t, 3e-6)
        np.testing.assert_allclose(errors, 50.0, atol=0.5)

    def test_windows_lie_in_the_last_two_microseconds(self):
        # a large error before t_end - 2 us is not seen; one inside is
        early = self.crossings(loop.F_LO * 1.001, 1.0e-6)
        late = self.crossings(loop.F_LO, 3e-6, start=early[-1] + 1 / loop.F_LO)
        errors = loop.window_errors(np.concatenate([early, late]), 3e-6)
        self.assertLess(np.max(np.abs(errors)), 0.5)

    def test_too_few_cycles_is_an_error(self):
        with self.assertRaises(RuntimeError):
            loop.window_errors(np.array([0.0, 1e-6, 2e-6]), 3e-6)


class PerCycle(unittest.TestCase):
    """ckdiv - ref_d on every reference cycle of the last 2 us (the lock row's second half)."""

    def edges(self, t_end=2.2e-6, offset=3e-12):
        t_refd = np.arange(5e-9, t_end, loop.T_REF)
        return t_refd, t_refd + offset

    def test_aligned_edges_have_no_slip(self):
        t_refd, t_ckdiv = self.edges()
        fig = loop.cycle_figures(t_refd, t_ckdiv, 2.2e-6)
        self.assertEqual(fig["slips"], 0)
        self.assertAlmostEqual(fig["max_phase_err_ps"], 3.0, places=3)
        self.assertAlmostEqual(fig["spread_ps"], 0.0, places=3)

    def test_one_cycle_off_by_150_ps_is_a_slip(self):
        t_refd, t_ckdiv = self.edges()
        t_ckdiv = t_ckdiv.copy()
        t_ckdiv[150] += 150e-12
        self.assertEqual(loop.cycle_figures(t_refd, t_ckdiv, 2.2e-6)["slips"], 1)

    def test_a_missing_ckdiv_edge_is_a_slip(self):
        t_refd, t_ckdiv = self.edges()
        t_ckdiv = np.delete(t_ckdiv, 120)
        self.assertGreaterEqual(loop.cycle_figures(t_refd, t_ckdiv, 2.2e-6)["slips"], 1)

    def test_errors_before_the_judged_span_are_not_seen(self):
        t_refd, t_ckdiv = self.edges()
        t_ckdiv = t_ckdiv.copy()
        t_ckdiv[5] += 2e-9                        # at 55 ns, before the last 2 us of 2.2 us
        self.assertEqual(loop.cycle_figures(t_refd, t_ckdiv, 2.2e-6)["slips"], 0)

    def test_spread_leaves_out_the_step_but_not_the_rest(self):
        t_refd, t_ckdiv = self.edges()
        t_ckdiv = t_ckdiv.copy()
        inside_step = (t_refd > loop.T_STEP) & (t_refd < loop.T_STEP + 0.2e-6)
        t_ckdiv[inside_step] += 20e-12
        self.assertAlmostEqual(loop.cycle_figures(t_refd, t_ckdiv, 2.2e-6)["spread_ps"], 0.0, places=3)
        t_ckdiv[(t_refd > 0.5e-6) & (t_refd < 0.6e-6)] += 7e-12   # before the step, in the span
        self.assertAlmostEqual(loop.cycle_figures(t_refd, t_ckdiv, 2.2e-6)["spread_ps"], 7.0, places=3)


class Reference(unittest.TestCase):
    def test_edges_every_10_ns_through_the_first_and_the_step(self):
        edges = loop.reference_edges(20.3e-9, 2.2e-6)
        self.assertTrue(np.any(np.isclose(edges, 20.3e-9, atol=1e-15)))
        before = edges[edges < loop.T_STEP]
        after = edges[edges >= loop.T_STEP]
        np.testing.assert_allclose(np.diff(before), loop.T_REF, atol=1e-15)
        np.testing.assert_allclose(np.diff(after), loop.T_REF, atol=1e-15)
        self.assertAlmostEqual(after[0] - before[-1], loop.T_REF + loop.STEP_S, delta=1e-16)
        self.assertGreater(edges[0], 1e-9)

    def test_pwl_rises_at_each_edge(self):
        pwl = loop.reference_pwl([2e-9, 12e-9], 1.2)
        values = [float(x) for x in pwl[4:-1].split()]
        times, levels = values[0::2], values[1::2]
        self.assertEqual(levels[:3], [0.0, 0.0, 1.2])
        self.assertAlmostEqual(times[1], 2e-9)
        self.assertTrue(all(b > a for a, b in zip(times, times[1:])))


class Cost(unittest.TestCase):
    NETLIST = """* cells
.subckt inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u m=4
xn y a vss vss sg13_lv_nmos w=1u l=0.13u ng=2
.ends inv
.subckt buf a y vdd vss
x1 a b vdd vss inv
x2 b y vdd vss inv
xr b vss vss rppd w=1u l=2u
xc b vss cap_cmim w=5u l=5u
.ends buf
"""

    def test_instances_are_counted_through_the_hierarchy(self):
        deck = "title\nxa in out vdd 0 buf\nxb out o2 vdd 0 inv\nxm o2 in 0 0 sg13_hv_nmos w=1u l=0.5u\n"
        self.assertEqual(loop.psp_instances(self.NETLIST, deck), 4 + 2 + 1)

    def test_rusage_figures_are_read_and_missing_ones_fail(self):
        log = "Transient iterations = 1234\nTransient timepoints = 567\n"
        self.assertEqual(loop.rusage(log), {"timepoints": 567, "newton_iterations": 1234})
        with self.assertRaises(loop.runner.BenchError):
            loop.rusage("Transient timepoints = 567\n")

    def test_fine_start_is_ten_codes_off_inside_the_bank(self):
        for word in (0, 20, 31, 32, 50, 63):
            start = loop.fine_start(word)
            self.assertEqual(abs(start - word), loop.START_CODES)
            self.assertTrue(0 <= start <= 63)


class Gains(unittest.TestCase):
    def test_gains_follow_the_measured_kdco(self):
        kp, ki, beta_lsb, alpha_lsb = loop.loop_gains(340e3)
        self.assertAlmostEqual(beta_lsb * 340e3, loop.BETA_ACQ_HZ)
        self.assertAlmostEqual(alpha_lsb / beta_lsb, 2 * math.pi * loop.ZERO_ACQ_HZ / loop.F_REF)
        self.assertEqual(kp, round(beta_lsb * 2 ** 14))
        self.assertGreaterEqual(ki, 1)

    def test_fraction_of_channel_18(self):
        self.assertEqual(loop.FRAC_CODE, round(0.4 * 2 ** 16))


class Deck(unittest.TestCase):
    def test_dout_is_listed_msb_first(self):
        self.assertEqual(loop.DOUT[0], "c0")
        self.assertEqual(loop.DOUT[26], "cnt_en")
        self.assertEqual(len(loop.DOUT), 27)


if __name__ == "__main__":
    unittest.main()
