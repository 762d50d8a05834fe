"""The hop on the model's belfry_logic: its measurement, its band counter and search against the
RTL cases' known answers."""
import math
import sys
import unittest
from pathlib import Path
from types import SimpleNamespace

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import blocks, hop  # noqa: E402
from model.top import BelfryLogic  # noqa: E402

F_I = 2.48e9


def record(error_ppm, held=None, period=10e-9):
    """ckdiv edges every period, each division's I periods at F_I (1 + error_ppm(t) 1e-6)."""
    t = np.arange(0.0, 60e-6, period)
    n_i = np.concatenate([[0.0], np.cumsum(F_I * (1 + error_ppm(t[:-1]) * 1e-6) * period)])
    held = np.zeros(len(t), int) if held is None else held(t)
    return SimpleNamespace(rec=SimpleNamespace(t_div=list(t), n_i=list(n_i)), held=list(held))


class Measurement(unittest.TestCase):
    def test_settles_after_the_last_bad_window(self):
        # a window is within 40 ppm once less than 40/300 of it lies before 20 us
        loop = record(lambda t: np.where(t < 20e-6, 300.0, 0.0))
        t_hop, _, _ = hop.settled_after(loop, 10e-6, F_I)
        self.assertAlmostEqual(t_hop * 1e6, 10.0 + 1.0 - 40 / 300, delta=0.02)

    def test_error_of_either_sign(self):
        for sign in (1, -1):
            loop = record(lambda t: np.where(t < 30e-6, sign * 41.0, sign * 39.0))
            self.assertAlmostEqual(hop.settled_after(loop, 10e-6, F_I)[0] * 1e6, 20.5, delta=0.02)

    def test_held_loop_counts_as_outside(self):
        loop = record(lambda t: 0.0 * t, held=lambda t: (t < 25e-6).astype(int))
        self.assertAlmostEqual(hop.settled_after(loop, 10e-6, F_I)[0] * 1e6, 15.0, delta=0.05)

    def test_never_settled_is_infinite(self):
        loop = record(lambda t: np.where(t > 50e-6, 100.0, 0.0))
        self.assertTrue(math.isinf(hop.settled_after(loop, 10e-6, F_I)[0]))

    def test_no_window_after_the_start_is_refused(self):
        with self.assertRaises(ValueError):
            hop.settled_after(record(lambda t: 0.0 * t), 70e-6, F_I)


class OnTheRtlPlant(unittest.TestCase):
    """tests/rtl/tb_logic.sv with -DCNT_DCO=1 (cases 2 and 4) searched band 36, preset 39 at
    channel 11 and band 20, preset 39 at channel 26; case 2 hopped in 7.39 us, and case 4 from
    channel 11 with -DKP_FIX=3686 -DKI_FIX=88 in 7.07 us."""

    def search(self, ch):
        plant = hop.rtl_case_plant()
        logic = BelfryLogic(**hop.RTL_CASE_SETTINGS)
        loop = hop.PlantLoop(logic, plant.dco, plant.dtc, plant.sampler, plant.divider,
                             retime=False, t_ref0=hop.REF0_S, t_div0=hop.DIV0_S,
                             t_reset=hop.RESET_S, t_stop=20e-6, ref_noise=None, dco_noise=False,
                             f_lo_hz=blocks.f_lo(ch))
        loop.run(until=29e-9)
        logic.write(0, ch)
        loop.run(until=10e-6)
        return logic

    def test_search_at_both_ends(self):
        for ch, band in ((11, 36), (26, 20)):
            logic = self.search(ch)
            self.assertIn(logic.seq.state, (6, 7, 8), ch)          # past the search
            self.assertEqual((logic.c, logic.preset >> 14), (band, 39), ch)

    def test_counter_counts_a_quarter_of_the_dco(self):
        plant = hop.rtl_case_plant()
        loop = hop.PlantLoop(BelfryLogic(), plant.dco, plant.dtc, plant.sampler, plant.divider,
                             t_ref0=hop.REF0_S, t_div0=hop.DIV0_S, t_reset=hop.RESET_S,
                             t_stop=3e-6, ref_noise=None, dco_noise=False)
        loop.run(until=0.5e-6)                           # the bias wait: N = 24, band and fine 32
        t_on = loop.t_ref_next
        loop.counting, loop.k_base = 1, 0
        loop.ck_on = math.floor(loop.periods_i(t_on) / 2)
        loop.run(until=t_on + 1.6e-6)
        off = (loop.k(t_on + 1.6e-6) - plant.dco.freq(32, 32) / 4 * 1.6e-6) % 256
        self.assertLess(min(off, 256 - off), 1.0)

    def test_gear_hop_as_the_rtl_case(self):
        times, locked, _ = hop.logic_hops(hop.rtl_case_plant(), 11, 26, "gear",
                                          hop.RTL_CASE_SETTINGS, [None], 40e-6)
        self.assertTrue(locked)
        self.assertAlmostEqual(times[0] * 1e6, 7.39, delta=0.5)

    def test_fixed_hop_as_the_rtl_case(self):
        settings = dict(hop.RTL_CASE_SETTINGS, KP_FIX_RESET=3686, KI_FIX_RESET=88)
        times, locked, _ = hop.logic_hops(hop.rtl_case_plant(), 11, 26, "fixed", settings,
                                          [None], 130e-6)
        self.assertTrue(locked)
        self.assertAlmostEqual(times[0] * 1e6, 7.07, delta=0.5)

    def test_calibrated_lead_in_carries_the_dtc_gain(self):
        # an ideal 0.91 ps DTC against regs' 1.2 ps gain: the lead-in waits until the LMS has moved
        # g to about 410 ps / 0.91 ps (a probe run read 456.9 codes after 368.6 us), and the hop
        # from there settles as with a matched gain
        plant = hop.rtl_case_plant()
        plant.dtc = blocks.Dtc.linear(0.91e-12, 100e-12)
        times, locked, (_, loop, _) = hop.logic_hops(plant, 11, 26, "gear", hop.RTL_CASE_SETTINGS,
                                                     [0.25, 0.75], 40e-6, calibrate=True)
        self.assertTrue(locked)
        self.assertTrue(math.isfinite(loop.cal_s))
        self.assertAlmostEqual(loop.cal_g, 1 / blocks.f_lo(11) / 0.91e-12, delta=0.02 * 450)
        self.assertLess(max(times) * 1e6, 20.0)


if __name__ == "__main__":
    unittest.main()
