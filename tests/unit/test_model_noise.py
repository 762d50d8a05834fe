"""The noise sources that bench model measures and the model carries: the arithmetic from
simulated spectra and slopes to figures, the divider's pair delays, the bias block's noise and the
drift over temperature."""
import importlib.util
import math
import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.append(str(ROOT / "benches"))

from model import bench as mb  # noqa: E402
from model import blocks, noise, spur  # noqa: E402
import run as runner  # noqa: E402

# benches/model.py, under a name of its own (the package model/ holds the name model)
_spec = importlib.util.spec_from_file_location("bench_model_driver", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)


def all_pairs(value):
    return {(a, b): value(a, b) for a in range(23, 27) for b in range(23, 27)}


class Slopes(unittest.TestCase):
    def test_sine_slope_at_its_crossings(self):
        t = np.arange(0, 4e-9, 0.5e-12)
        v = 0.3 * np.sin(2 * math.pi * 2.44e9 * t)
        want = 2 * math.pi * 2.44e9 * 0.3
        for rising in (True, False):
            self.assertAlmostEqual(bench.crossing_slope(t, v, 0.0, rising) / want, 1.0, places=3)

    def test_a_line_that_never_crosses_fails(self):
        t = np.arange(0, 1e-9, 1e-12)
        with self.assertRaises(runner.BenchError):
            bench.crossing_slope(t, np.full_like(t, 0.2), 0.6)

    def test_switching_point_and_a_missing_one(self):
        t = np.linspace(0, 1e-9, 101)
        v = 1e9 * t
        self.assertAlmostEqual(bench.value_at(t, v, [0.2e-9, 0.4e-9]), 0.3)
        with self.assertRaises(runner.BenchError):
            bench.value_at(t, v, [])


class Spectra(unittest.TestCase):
    def test_flat_density(self):
        f = np.linspace(0, 1e6, 11)
        self.assertAlmostEqual(bench.integrated_rms(f, np.full(11, 1e-9)), 1e-6)

    def test_unordered_or_garbled_spectra_fail(self):
        for f, a in (([2.0, 1.0], [1.0, 1.0]), ([1.0, 2.0], [1.0, float("nan")]), ([1.0], [1.0]),
                     ([1.0, 2.0, 3.0], [1.0, 1.0])):
            with self.assertRaises(runner.BenchError):
                bench.integrated_rms(f, a)

    def test_echoed_spectrum_and_a_missing_one(self):
        fig = {"onf0": 1e3, "onn0": 2e-9, "onf1": 1e4, "onn1": 1e-9}
        f, a = bench.spectrum(fig, "on")
        self.assertEqual(list(f), [1e3, 1e4])
        self.assertEqual(list(a), [2e-9, 1e-9])
        with self.assertRaises(runner.BenchError):
            bench.spectrum(fig, "odco")

    def test_floor_of_edge_jitter(self):
        # (2 pi 2.44 GHz 0.1 ps)^2 / 2.44 GHz = 9.63e-16: -150.16 dBc/Hz; twice the jitter, 6 dB more
        self.assertAlmostEqual(bench.floor_dbc(0.1e-12, 2.44e9), -150.16, places=2)
        self.assertAlmostEqual(bench.floor_dbc(0.2e-12, 2.44e9) - bench.floor_dbc(0.1e-12, 2.44e9),
                               20 * math.log10(2), places=6)
        with self.assertRaises(runner.BenchError):
            bench.floor_dbc(0.0, 2.44e9)

    def test_dco_period_missing(self):
        self.assertAlmostEqual(bench.dco_frequency({"tp_base": 100 / 4.9e9}, "base"), 4.9e9)
        with self.assertRaises(runner.BenchError):
            bench.dco_frequency({}, "base")


class Edges(unittest.TestCase):
    def test_white_current_noise_over_the_edge(self):
        # int S (sin(pi f T) / (pi f))^2 df = S T / 2: 1e-22 A^2/Hz over 50 ps, 100 uA: 0.5 ps
        f = np.linspace(1.0, 2e13, 2_000_001)
        got = bench.edge_jitter(f, np.full(f.size, 1e-11), 50e-12, -100e-6)
        self.assertAlmostEqual(got / math.sqrt(1e-22 * 50e-12 / 2) * 100e-6, 1.0, places=2)
        # twice the current, half the jitter; four times the window, twice
        self.assertAlmostEqual(bench.edge_jitter(f, np.full(f.size, 1e-11), 50e-12, 200e-6) / got, 0.5, places=3)
        self.assertAlmostEqual(bench.edge_jitter(f, np.full(f.size, 1e-11), 200e-12, 100e-6) / got, 2.0, places=2)

    def test_no_current_or_no_window_fails(self):
        f = np.linspace(1.0, 1e9, 11)
        for window, current in ((0.0, 1e-4), (50e-12, 0.0)):
            with self.assertRaises(runner.BenchError):
                bench.edge_jitter(f, np.full(11, 1e-11), window, current)

    def test_stage_devices_from_the_netlist(self):
        text = """.subckt mmd vdd vss a b
xfp fo1 cgn vdd vdd sg13_lv_pmos w=8u l=0.13u
xfn fo1 cgn vss vss sg13_lv_nmos w=4u l=0.13u
.ends
.subckt mmd_s23 vdd vss ck y z
xn3 z ck n3 vss sg13_lv_nmos w={wn3} l=0.13u
.ends"""
        got = bench.mmd_devices(text, "mmd", ("xfp", "xfn"), {"fo1": "out", "cgn": "cgn", "vss": "0"})
        self.assertEqual(got, ["xfp out cgn vdd vdd sg13_lv_pmos w=8u l=0.13u",
                               "xfn out cgn 0 0 sg13_lv_nmos w=4u l=0.13u"])
        got = bench.mmd_devices(text, "mmd_s23", ("xn3",), {"z": "out", "ck": "ck", "n3": "n3", "vss": "0"},
                                {"wn3": "0.6u"})
        self.assertEqual(got, ["xn3 out ck n3 0 sg13_lv_nmos w=0.6u l=0.13u"])
        with self.assertRaises(runner.BenchError):                   # a device not in that subcircuit
            bench.mmd_devices(text, "mmd", ("xn3",), {"z": "out", "vss": "0"})
        with self.assertRaises(runner.BenchError):                   # a terminal left floating
            bench.mmd_devices(text, "mmd", ("xfp",), {"fo1": "out", "vss": "0"})


class BiasBlock(unittest.TestCase):
    def test_current_noise_through_the_tail(self):
        f = np.array([1e3, 1e6, 1e7])
        # 1e-22 A^2/Hz, 1e11 Hz/A: S_f = 1e0 Hz^2/Hz, L = 1 / (2 f^2) / 4 at I and Q
        got = bench.bias_into_dco(f, np.full(3, 1e-22), 1e11, [30.0, 30.0, 15.0])
        self.assertAlmostEqual(got[1] / (1 / (8 * 1e12)), 1.0)
        # the tail's filter at half its low-frequency transfer: a quarter of the noise
        self.assertAlmostEqual(got[2] / (1 / (8 * 1e14)), 0.25)
        # the sensitivity's sign does not matter, its size does
        self.assertTrue(np.allclose(bench.bias_into_dco(f, np.full(3, 1e-22), -2e11, [30.0] * 3),
                                    4 * bench.bias_into_dco(f, np.full(3, 1e-22), 1e11, [30.0] * 3),
                                    rtol=1e-9, atol=0))

    def test_log_table(self):
        table = blocks.LogTable([1e3, 1e5], [1e-20, 1e-24])         # 1/f^2
        self.assertAlmostEqual(table(1e4) / 1e-22, 1.0)
        self.assertAlmostEqual(table(1e7) / 1e-24, 1.0)              # flat beyond the ends
        for f, v in (([1e3], [1.0]), ([1e5, 1e3], [1.0, 1.0]), ([1e3, 1e5], [1.0, 0.0]),
                     ([1e3, 1e5], [1.0, float("nan")])):
            with self.assertRaises(ValueError):
                blocks.LogTable(f, v)

    def test_budget_carries_the_bias_sources(self):
        dn = blocks.DcoNoise(white_c=1e-12 * 3.5e6 ** 2, flicker_c=0.0)
        sigma = 0.3e-12
        white = blocks.LogTable([1.0, 1e9], [2 * sigma ** 2 / blocks.F_REF] * 2)
        b = noise.Budget(f_lo=2.44e9, kdco_hz=340e3, dco=dn, ref=blocks.ReferenceNoise(), dtc_lsb_s=1.2e-12,
                         mmd_jitter_s=sigma, bias_dtc=white,
                         bias_dco=lambda f: 1e-13 * (3.5e6 / np.asarray(f)) ** 2)
        beta, alpha, s = b.gains_for(500e3)
        db = b.by_source(np.array([3.5e6]), beta, alpha, s)
        # a white timing source is the same through the DTC as at the divider
        self.assertAlmostEqual(float(db["bias_dtc"][0]), float(db["mmd"][0]), places=6)
        # the tail's part is DCO-side, as the DCO's own is: the same ratio at the same L
        self.assertAlmostEqual(float(db["bias_dco"][0] - db["dco"][0]), -10.0, places=3)


class PairDelays(unittest.TestCase):
    def test_less_their_mean_and_the_spread(self):
        pairs = all_pairs(lambda a, b: 1e-12 * (a - 23) + 0.1e-12 * (b - 23))
        rel, spread = bench.pair_delays(pairs)
        self.assertAlmostEqual(sum(rel.values()), 0.0, places=20)
        self.assertAlmostEqual(spread, 3.3e-12)
        # the same values the other way round: the same spread
        rev = all_pairs(lambda a, b: pairs[(49 - a, 49 - b)])
        self.assertAlmostEqual(bench.pair_delays(rev)[1], 3.3e-12)

    def test_a_missing_pair_fails(self):
        pairs = all_pairs(lambda a, b: 0.0)
        del pairs[(26, 23)]
        with self.assertRaises(runner.BenchError):
            bench.pair_delays(pairs)
        with self.assertRaises(KeyError):
            blocks.Divider(pair_delay_s=pairs).delay(23, 26)

    def test_each_edge_takes_the_pair_of_the_divisions_before_it(self):
        div = blocks.Divider(pair_delay_s=all_pairs(lambda a, b: 1e-12 * (10 * a + b)))
        y = np.array([0, 1, -1, 2])                 # ratios 24, 25, 23, 26
        got = spur.divider_delays(div, y)
        # edge k ends the division by 24 + y[k-1], after one by 24 + y[k-2]
        want = [div.delay(26, 23), div.delay(24, 26), div.delay(25, 24), div.delay(23, 25)]
        self.assertTrue(np.allclose(got, want, rtol=1e-9, atol=0))
        swapped = [div.delay(23, 26), div.delay(26, 24), div.delay(24, 25), div.delay(25, 23)]
        self.assertFalse(np.allclose(got, swapped, rtol=1e-9, atol=0))


class Drift(unittest.TestCase):
    def test_schedule_from_three_temperatures(self):
        # -100 kHz/K then -200 kHz/K: the steepest at 5 kHz/us is 25 K/ms, 125 K in 5 ms
        freqs = [4.9e9, 4.9e9 - 6.7e6, 4.9e9 - 6.7e6 - 11.6e6]
        times, shifts = mb.drift_schedule([-40, 27, 85], freqs, 5e9)
        self.assertAlmostEqual(times[-1], 5e-3)
        self.assertAlmostEqual(shifts[-1], -18.3e6)
        # the steeper part first: the same warming rate
        other = [4.9e9, 4.9e9 - 13.4e6, 4.9e9 - 13.4e6 - 5.8e6]
        self.assertAlmostEqual(mb.drift_schedule([-40, 27, 85], other, 5e9)[0][-1], 5e-3)

    def test_unordered_or_flat_fails(self):
        with self.assertRaises(ValueError):
            mb.drift_schedule([27, -40, 85], [1.0, 2.0, 3.0], 5e9)
        with self.assertRaises(ValueError):
            mb.drift_schedule([-40, 85], [4.9e9, 4.9e9], 5e9)
        with self.assertRaises(ValueError):
            mb.drift_schedule([-40], [4.9e9], 5e9)


if __name__ == "__main__":
    unittest.main()
