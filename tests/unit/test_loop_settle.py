"""Unit tests of the settling run's arithmetic (benches/loop_settle.py) and its Verilog plant."""
import math
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import loop_settle as settle  # noqa: E402
import run as runner  # noqa: E402


def division_log(times_s, ratios):
    return "# t_ps n\n" + "".join(f"{t * 1e12:.4f} {n}\n" for t, n in zip(times_s, ratios))


def divisions(freq_i, t_end, pattern=(24, 25, 24, 25, 25)):
    """Counted edges of divisions cycling through pattern at a constant frequency of I."""
    times, ratios, t, k = [], [], 0.0, 0
    while t < t_end:
        n = pattern[k % len(pattern)]
        t += n / freq_i
        times.append(t)
        ratios.append(n)
        k += 1
    return np.array(times), np.array(ratios)


class Windows(unittest.TestCase):
    def test_channel_frequency_reads_zero(self):
        times, ratios = divisions(settle.F_LO, 6e-6)
        errors = settle.division_windows(times, ratios, 6e-6)
        self.assertLess(np.max(np.abs(errors)), 0.01)

    def test_offset_reads_in_ppm(self):
        times, ratios = divisions(settle.F_LO * (1 + 30e-6), 6e-6)
        errors = settle.division_windows(times, ratios, 6e-6)
        np.testing.assert_allclose(errors, 30.0, atol=0.01)

    def test_a_wrong_ratio_is_seen(self):
        # the log says 24 where the time is that of 25: one period of I in a window's 2440
        times, ratios = divisions(settle.F_LO, 6e-6)
        ratios = ratios.copy()
        ratios[ratios.size // 2 + 100] = 24 if ratios[ratios.size // 2 + 100] == 25 else 25
        errors = settle.division_windows(times, ratios, 6e-6)
        self.assertGreater(np.max(np.abs(errors)), 300.0)

    def test_only_the_last_two_microseconds_count(self):
        early_t, early_n = divisions(settle.F_LO * 1.001, 3.9e-6)
        late_t, late_n = divisions(settle.F_LO, 2.2e-6)
        times = np.concatenate([early_t, early_t[-1] + late_t])
        ratios = np.concatenate([early_n, late_n])
        errors = settle.division_windows(times, ratios, times[-1])
        self.assertLess(np.max(np.abs(errors)), 0.01)

    def test_too_few_divisions_fail(self):
        with self.assertRaises(runner.BenchError):
            settle.division_windows(np.array([1e-6, 2e-6, 3e-6]), np.array([24, 24, 24]), 3e-6)


class DivisionLog(unittest.TestCase):
    def write(self, text):
        folder = Path(tempfile.mkdtemp())
        path = folder / "divisions.log"
        path.write_text(text)
        return path

    def test_reads_times_and_ratios(self):
        t, n = settle.read_divisions(self.write(division_log([9.8e-9, 19.8e-9], [24, 25])))
        np.testing.assert_allclose(t, [9.8e-9, 19.8e-9])
        self.assertEqual(n.tolist(), [24, 25])

    def test_missing_file_fails(self):
        with self.assertRaises(runner.BenchError):
            settle.read_divisions(Path(tempfile.mkdtemp()) / "divisions.log")

    def test_garbled_line_fails(self):
        with self.assertRaises(runner.BenchError):
            settle.read_divisions(self.write("# t_ps n\n9800.0 24\n19800.0\n"))
        with self.assertRaises(ValueError):
            settle.read_divisions(self.write("# t_ps n\n9800.0 24\nabc 25\n"))

    def test_plant_error_fails(self):
        with self.assertRaises(runner.BenchError):
            settle.read_divisions(self.write("# t_ps n\n9800.0 24\n# error: band 3 outside the fit\n"))

    def test_times_out_of_order_fail(self):
        with self.assertRaises(runner.BenchError):
            settle.read_divisions(self.write(division_log([19.8e-9, 9.8e-9], [24, 25])))


class FineTable(unittest.TestCase):
    codes = settle.FINE_CODES

    def test_interpolation_between_measured_codes(self):
        # a bent table: the interpolation follows its points, not a line from the LSB
        freqs = [4.9e9 - 3e5 * c - 2e3 * c * c for c in self.codes]
        table = settle.interpolate_table(self.codes, freqs)
        self.assertEqual(table.size, 64)
        self.assertAlmostEqual(table[8], freqs[1], delta=1e-3)
        self.assertAlmostEqual(table[4], 0.5 * (freqs[0] + freqs[1]), delta=1e-3)
        self.assertAlmostEqual(table[63], freqs[-1], delta=1e-3)

    def test_a_rising_table_fails(self):
        with self.assertRaises(ValueError):
            settle.interpolate_table(self.codes, [4.8e9 + 3e5 * c for c in self.codes])

    def test_codes_must_span_the_bank(self):
        with self.assertRaises(ValueError):
            settle.interpolate_table((8, 16, 63), [4.9e9, 4.899e9, 4.88e9])

    def test_band_nearest_its_middle_is_picked_in_either_order(self):
        line = np.arange(64.0)
        low = 4.890e9 - 3e5 * line          # the target at code 33.3
        high = 4.900e9 - 3e5 * line         # the target at code 66.7: outside
        third = 4.885e9 - 3e5 * line        # the target at code 16.7
        for tables in ({5: low, 6: third}, {6: third, 5: low}):
            band, word = settle.pick_band(tables, 4.88e9)
            self.assertEqual(band, 5)
            self.assertAlmostEqual(word, 33.333, places=2)
        with self.assertRaises(runner.BenchError):
            settle.pick_band({4: high[::-1] * 0 + 5.0e9 - 3e5 * line}, 4.88e9)


class Resistance(unittest.TestCase):
    def test_a_resistor_reads_its_value(self):
        v = np.linspace(0.6, 1.2, 41)
        self.assertAlmostEqual(settle.switching_resistance(v, v / 1500.0), 1500.0, delta=1.0)
        self.assertAlmostEqual(settle.switching_resistance(v[::-1], -v[::-1] / 1500.0), 1500.0,
                               delta=1.0)

    def test_no_current_fails(self):
        v = np.linspace(0.6, 1.2, 41)
        with self.assertRaises(runner.BenchError):
            settle.switching_resistance(v, np.zeros_like(v))


class MmdAnalysis(unittest.TestCase):
    """ckdiv's edges built from known pair delays: each pair must get its own."""

    def waveform(self, ratios, delays, high):
        t_i = settle.T_I
        start = 9e-9 - (9e-9 % t_i)
        counted = start + t_i * np.cumsum([0] + list(ratios[1:]))
        rises = [c + delays[(ratios[k - 1], ratios[k]) if k else (24, 24)]
                 for k, c in enumerate(counted)]
        points = [(0.0, 0.0, 0.0)]
        for c, r in zip(counted, rises):
            for edge, level_ck, level_fo in ((c + 20e-12, None, 1.0), (c + 0.8e-9, None, 0.0)):
                points.append((edge - 1e-12, None, 1.0 - level_fo))
                points.append((edge + 1e-12, None, level_fo))
            points += [(r - 1e-12, 0.0, None), (r + 1e-12, 1.2, None),
                       (r + high - 1e-12, 1.2, None), (r + high + 1e-12, 0.0, None)]
        points.sort()
        t = np.array([p[0] for p in points])
        ck = np.array([p[1] if p[1] is not None else np.nan for p in points])
        fo = np.array([p[2] if p[2] is not None else np.nan for p in points])
        ck = np.interp(t, t[~np.isnan(ck)], ck[~np.isnan(ck)])
        fo = np.interp(t, t[~np.isnan(fo)], fo[~np.isnan(fo)]) * 1.2
        return t, ck, fo

    def test_each_pair_reads_its_delay(self):
        ratios, second = settle.mmd_sequence()
        delays = {(a, b): 300e-12 + 1e-12 * (4 * (a - 23) + (b - 23))
                  for a in settle.RATIOS for b in settle.RATIOS}
        t, ck, fo = self.waveform(ratios, delays, 12 * settle.T_I)
        fit = settle.mmd_analyse(t, ck, fo, 1.2, ratios, second)
        self.assertEqual(fit["ratio_errors"], 0)
        for key, value in delays.items():
            self.assertAlmostEqual(fit["pairs"][key] * 1e12, value * 1e12, places=3, msg=str(key))
        self.assertAlmostEqual(fit["pairs"][(23, 26)] - fit["pairs"][(26, 23)], -9e-12, places=15)
        self.assertAlmostEqual(fit["high_s"] / settle.T_I, 12.0, places=3)

    def test_a_missing_edge_fails(self):
        ratios, second = settle.mmd_sequence()
        delays = {(a, b): 300e-12 for a in settle.RATIOS for b in settle.RATIOS}
        t, ck, fo = self.waveform(ratios, delays, 12 * settle.T_I)
        cut = t < t[-1] - 60 * settle.T_I
        with self.assertRaises(runner.BenchError):
            settle.mmd_analyse(t[cut], ck[cut], fo[cut], 1.2, ratios, second)


class FitFile(unittest.TestCase):
    def test_layout(self):
        table = 4.9e9 - 3e5 * np.arange(64)
        pairs = {(a, b): (300 + 4 * (a - 23) + (b - 23)) * 1e-12
                 for a in settle.RATIOS for b in settle.RATIOS}
        lines = settle.fit_text(20, table, {19: 4.91e9, 21: 4.89e9}, pairs, 4.9e-9,
                                shift_s=20e-12).split()
        self.assertEqual(len(lines), 1 + 64 + 2 + 16 + 2)
        self.assertEqual(lines[0], "20")
        self.assertAlmostEqual(float(lines[1 + 63]), table[63], delta=1)
        self.assertAlmostEqual(float(lines[65]), 4.91e9, delta=1)
        self.assertAlmostEqual(float(lines[67 + 1]), 281.0, places=3)       # (23, 24) less 20 ps
        self.assertAlmostEqual(float(lines[67 + 4]), 284.0, places=3)       # (24, 23)

    def test_a_delay_shifted_below_zero_fails(self):
        pairs = {(a, b): 10e-12 for a in settle.RATIOS for b in settle.RATIOS}
        with self.assertRaises(ValueError):
            settle.fit_text(20, np.linspace(4.9e9, 4.88e9, 64), {19: 1, 21: 1}, pairs, 4.9e-9,
                            shift_s=20e-12)


class Offsets(unittest.TestCase):
    def test_bridge_offset_reads_the_lag(self):
        counted = 9.8e-9 + 24 * settle.T_I * np.arange(5)
        pairs = {(24, 24): 300e-12}
        edges = counted + 300e-12 + 17e-12
        offset = settle.bridge_offset(edges, counted, np.full(5, 24), pairs)
        self.assertAlmostEqual(offset * 1e12, 17.0, places=6)

    def test_an_edge_far_from_its_time_fails(self):
        counted = 9.8e-9 + 24 * settle.T_I * np.arange(5)
        with self.assertRaises(runner.BenchError):
            settle.bridge_offset(counted + 150e-12, counted, np.full(5, 24), {(24, 24): 300e-12})

    def test_edges_that_wander_fail(self):
        counted = 9.8e-9 + 24 * settle.T_I * np.arange(5)
        edges = counted + 310e-12 + np.array([0, 0, 3e-12, 0, 0])
        with self.assertRaises(runner.BenchError):
            settle.bridge_offset(edges, counted, np.full(5, 24), {(24, 24): 300e-12})

    def test_a_ratio_other_than_24_fails(self):
        counted = 9.8e-9 + 24 * settle.T_I * np.arange(5)
        with self.assertRaises(runner.BenchError):
            settle.bridge_offset(counted + 310e-12, counted, np.array([24, 24, 25, 24, 24]),
                                 {(24, 24): 300e-12})

    def test_ramp_is_kept_when_the_edge_matches(self):
        self.assertAlmostEqual(settle.settled_edge(50e-12, 30e-12, 30e-12), 50e-12, places=15)
        self.assertLess(settle.settled_edge(50e-12, 40e-12, 30e-12), 50e-12)
        self.assertGreater(settle.settled_edge(50e-12, 35e-12, 40e-12), 50e-12)

    def test_newton_budget(self):
        # 85 PSP: 600 s / (0.561 + 0.4) ms; fewer instances, more iterations
        self.assertEqual(settle.newton_budget(85), 624349)
        self.assertGreater(settle.newton_budget(59), settle.newton_budget(85))
        with self.assertRaises(ValueError):
            settle.newton_budget(0)


class Reversals(unittest.TestCase):
    LOG = ("Reference value : 1.0e-08\n"
           "Error: time reversal (1.9911298e-08->1.988523022e-08) in Icarus Shim VPI!\n"
           "Error: time reversal (6.0514081e-08->6.049725806e-08) in Icarus Shim VPI!\n"
           "Transient timepoints = 1949\n")

    def test_sizes_are_read_and_the_lines_taken_out(self):
        sizes, rest = settle.reversals(self.LOG)
        np.testing.assert_allclose(sizes * 1e12, [26.06776, 16.82294], atol=1e-3)
        self.assertNotIn("reversal", rest)
        self.assertIn("Transient timepoints = 1949", rest)
        runner.check_log(rest, set())

    def test_other_errors_are_kept(self):
        sizes, rest = settle.reversals(self.LOG + "Error: no such vector ckdiv\n")
        with self.assertRaises(runner.BenchError):
            runner.check_log(rest, set())


class Placement(unittest.TestCase):
    def test_the_edge_a_division_after_the_release(self):
        edges = 10.1e-9 + 24 * settle.T_I * np.arange(20)
        release = edges[13] - 40e-12                      # the logic's own edge, before the bbpd's
        ck, t_ref = settle.place_reference(edges, release, 0.834e-9)
        self.assertEqual(ck, edges[14])
        self.assertAlmostEqual(t_ref, edges[14] - 0.834e-9, places=15)

    def test_no_edge_after_the_release_fails(self):
        edges = 10.1e-9 + 24 * settle.T_I * np.arange(5)
        with self.assertRaises(runner.BenchError):
            settle.place_reference(edges, edges[-1], 0.834e-9)


class EndState(unittest.TestCase):
    def write(self, text):
        folder = Path(tempfile.mkdtemp())
        (folder / "state.log").write_text(text)
        return folder

    def test_last_row_is_kept_with_its_header(self):
        folder = self.write("# t_fs a u_pi.acc\n1000 1 5\n2000 0 -7\n")
        t = settle.end_state(folder / "state.log", folder / "end.log")
        self.assertAlmostEqual(t, 2e-12, places=20)
        self.assertEqual((folder / "end.log").read_text(), "# t_fs a u_pi.acc\n2000 0 -7\n")

    def test_a_short_or_missing_state_fails(self):
        folder = self.write("# t_fs a u_pi.acc\n1000 1 5\n2000 0\n")
        with self.assertRaises(runner.BenchError):
            settle.end_state(folder / "state.log", folder / "end.log")
        with self.assertRaises(runner.BenchError):
            settle.end_state(folder / "none.log", folder / "end.log")
        folder = self.write("# t_fs a u_pi.acc\n")
        with self.assertRaises(runner.BenchError):
            settle.end_state(folder / "state.log", folder / "end.log")


@unittest.skipIf(shutil.which("iverilog") is None, "iverilog is not installed")
class Plant(unittest.TestCase):
    """analog/behavioural/dco_mmd_b.v in Icarus: counted edges, pair delays and a frequency step."""

    BENCH = """`timescale 1ps/1fs
module tb;
  reg [5:0] c = 20, f = 0;
  reg [3:0] p = 8;
  wire ckdiv;
  dco_mmd_b plant (.c(c), .f(f), .p(p), .ckdiv(ckdiv));
  always @(posedge ckdiv) begin
    $display("rise %.4f", $realtime);
    p <= 9;
  end
  always @(negedge ckdiv) $display("fall %.4f", $realtime);
  initial begin
    #15000 f = 10;
    #20000 $finish;
  end
endmodule
"""

    def run_plant(self, fit):
        folder = Path(tempfile.mkdtemp())
        (folder / "tb.v").write_text(self.BENCH)
        (folder / "settle_fit.txt").write_text(fit)
        plant = ROOT / "analog" / "behavioural" / "dco_mmd_b.v"
        subprocess.run(["iverilog", "-g2012", "-o", "tb.vvp", "tb.v", str(plant)], cwd=folder,
                       check=True)
        out = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=folder, check=True, text=True,
                             stdout=subprocess.PIPE).stdout
        return folder, out

    def fit(self):
        table = 4.9e9 - 3e5 * np.arange(64)
        pairs = {(a, b): (300 + 4 * (a - 23) + (b - 23)) * 1e-12
                 for a in settle.RATIOS for b in settle.RATIOS}
        return settle.fit_text(20, table, {19: 4.911e9, 21: 4.889e9}, pairs, 4.9e-9,
                               sample_s=3e-9)

    def test_edges_follow_the_phase(self):
        folder, out = self.run_plant(self.fit())
        rises = [float(line.split()[1]) for line in out.splitlines() if line.startswith("rise")]
        falls = [float(line.split()[1]) for line in out.splitlines() if line.startswith("fall")]
        t, n = settle.read_divisions(folder / "divisions.log")
        rate0 = 0.5 * 4.9e9 * 1e-12                      # periods of I a ps at fine code 0
        rate1 = 0.5 * (4.9e9 - 3e6) * 1e-12              # at fine code 10, from 15 ns
        first = 24 / rate0
        second = 15000 + (25 - (15000 - first) * rate0) / rate1
        self.assertEqual(n.tolist()[:2], [24, 25])
        self.assertAlmostEqual(t[0] * 1e12, first, places=2)
        self.assertAlmostEqual(t[1] * 1e12, second, places=2)
        # pair (24, 24) then (24, 25), and 4.9 ns high
        self.assertAlmostEqual(rises[0] - first, 305.0, places=2)
        self.assertAlmostEqual(rises[1] - second, 306.0, places=2)
        self.assertAlmostEqual(falls[0] - rises[0], 4900.0, places=2)

    def test_a_short_fit_file_is_an_error(self):
        folder, out = self.run_plant("20\n4.9e9\n")
        with self.assertRaises(runner.BenchError):
            settle.read_divisions(folder / "divisions.log")


if __name__ == "__main__":
    unittest.main()
