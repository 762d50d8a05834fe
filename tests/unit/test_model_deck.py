"""The model's run of the loop deck's scenario (model/deck.py): it pulls in and follows the step."""
import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import deck  # noqa: E402

F_LO = 2.44e9


def params(kdco=300e3, codes_off=10, offset=0.0):
    return dict(kdco_hz=kdco, f_dco_hz=2 * F_LO + codes_off * kdco, fine_preset=22,
                dtc_lsb_s=1.2e-12, dtc_gain=round(1 / F_LO / 1.2e-12 * 256), bbpd_offset_s=offset,
                kp=round(200e3 / kdco * 2 ** 14),
                ki=round(200e3 / kdco * 2 * np.pi * 1e6 / 1e8 * 2 ** 14), dtc_delay0_s=1.1e-9)


class Deck(unittest.TestCase):
    def test_missing_parameter_is_refused(self):
        p = params()
        del p["kdco_hz"]
        with self.assertRaises(ValueError):
            deck.simulate(p)

    def test_one_row_a_reference_cycle(self):
        out = deck.simulate(params())
        self.assertEqual(len(out["t_s"]), len(out["s"]))
        self.assertAlmostEqual(float(np.median(np.diff(out["t_s"]))), 10e-9, delta=0.5e-9)
        self.assertGreater(len(out["t_s"]), 215)

    def test_pulls_in_to_the_channel(self):
        out = deck.simulate(params())
        # the fine word that cancels 10 codes of error is the preset + 10
        late = out["t_s"] > 1.5e-6
        self.assertAlmostEqual(float(np.mean(out["fine"][late])), 32.0, delta=1.0)
        self.assertLess(abs(out["f_i_end_hz"] / F_LO - 1), 40e-6)
        self.assertLess(float(np.max(np.abs(out["ckdiv_minus_refd_s"][late]))), 20e-12)

    def test_follows_the_reference_step(self):
        out = deck.simulate(params(codes_off=0))   # settled well before the step
        t, e = deck.step_response(out)
        # the reference (and ref_d) moves 10 ps later: ckdiv - ref_d jumps by -10 ps, then returns
        self.assertLess(e[0], -7e-12)
        self.assertLess(abs(float(np.mean(e[-20:]))), 3e-12)

    def test_mean_response_is_the_mean_of_its_runs(self):
        p = params(codes_off=0)
        t, mean, each = deck.mean_step_response(p, members=4, spacing_s=0.5e-12)
        self.assertEqual(len(each), 4)
        self.assertTrue(all(len(r) == len(t) for r in each))
        np.testing.assert_allclose(mean, np.mean(each, axis=0))
        # run 2 of 4 is the one at params' own placement
        own = dict(p, t_div0_s=2e-9 + p["dtc_delay0_s"])   # simulate's default placement
        t2, e2 = deck.step_response(deck.simulate(own))
        np.testing.assert_allclose(each[2], e2[:len(t)])
        self.assertLess(mean[0], -7e-12)

    def test_mean_response_moves_only_the_reference(self):
        p = params(codes_off=0)
        _, _, each = deck.mean_step_response(p, members=2, spacing_s=3e-12)
        # 3 ps between the two starts: the dither at the step differs, the step does not
        self.assertGreater(float(np.max(np.abs(each[0] - each[1]))), 0.1e-12)
        self.assertLess(abs(float(np.mean(each[0][:5]) - np.mean(each[1][:5]))), 3e-12)

    def test_mean_response_needs_a_member(self):
        with self.assertRaises(ValueError):
            deck.mean_step_response(params(), members=0)

    def test_offset_moves_the_lock_point(self):
        a = deck.simulate(params(offset=0.0))
        b = deck.simulate(params(offset=5e-12))
        late = a["t_s"] > 1.5e-6
        shift = np.mean(b["ckdiv_minus_refd_s"][late]) - np.mean(a["ckdiv_minus_refd_s"][late])
        # early needs a lead of 5 ps more: ckdiv settles 5 ps earlier
        self.assertAlmostEqual(float(shift), -5e-12, delta=1.5e-12)


if __name__ == "__main__":
    unittest.main()
