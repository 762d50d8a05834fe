"""Unit tests of the bench runner's parsing (benches/run.py) and the raw-file reader."""
import struct
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import rawfile  # noqa: E402
import run  # noqa: E402


class ParseFigures(unittest.TestCase):
    def test_echo_lines_are_figures(self):
        text = "noise\nrange_ns = 1.21\nlsb_ps = 1.18e+00\n"
        self.assertEqual(run.parse_figures(text), {"range_ns": 1.21, "lsb_ps": 1.18})

    def test_meas_lines_are_not_figures(self):
        # ngspice pads a measure's name and puts two spaces after '='
        text = "t1                  =  2.945098e-09\nf_ghz = 4.9\n"
        self.assertEqual(run.parse_figures(text), {"f_ghz": 4.9})

    def test_later_line_wins_and_nan_is_kept(self):
        figures = run.parse_figures("a = 1\na = 2\nb = nan\n")
        self.assertEqual(figures["a"], 2.0)
        self.assertTrue(np.isnan(figures["b"]))

    def test_empty_value_is_no_figure(self):
        self.assertEqual(run.parse_figures("f_ghz = \n"), {})


class CheckLog(unittest.TestCase):
    def test_error_line_fails(self):
        with self.assertRaises(run.BenchError):
            run.check_log("Error: measure  t1  when(WHEN) : out of interval\n", set())

    def test_failed_measure_fails_unless_allowed(self):
        line = " meas tran tnever when v(a)=5 failed!\nError: measure  tnever  when(WHEN) : out of interval\n"
        with self.assertRaises(run.BenchError):
            run.check_log(line, set())
        run.check_log(line, {"tnever"})

    def test_allowed_measure_is_matched_by_its_whole_name(self):
        # 'ta' on the may_fail line must not excuse a failed 'ta2' or 'xta' (RV-14)
        for name in ("ta2", "xta"):
            line = f" meas tran {name} when v(a)=5 failed!\nError: measure  {name}  when(WHEN) : out of interval\n"
            with self.assertRaises(run.BenchError):
                run.check_log(line, {"ta"})

    def test_timestep_too_small_fails(self):
        with self.assertRaises(run.BenchError):
            run.check_log("doAnalyses: TRAN:  Timestep too small; initial timepoint\n", set())

    def test_gmin_note_passes(self):
        run.check_log("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n", set())

    def test_may_fail_lines(self):
        deck = "title\n* may_fail: ta tb\nr1 a 0 1k\n"
        self.assertEqual(run.may_fail(deck), {"ta", "tb"})


class RawFile(unittest.TestCase):
    def write_raw(self, path, names, rows):
        header = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
                  f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
        header += [f"\t{i}\t{name}\tvoltage" for i, name in enumerate(names)]
        with open(path, "wb") as handle:
            handle.write(("\n".join(header) + "\nBinary:\n").encode())
            for row in rows:
                handle.write(struct.pack(f"<{len(row)}d", *row))

    def test_reads_vectors_and_strips_v(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "x.raw"
            rows = [(0.0, -1.0), (1.0, 1.0), (2.0, -1.0), (3.0, 1.0)]
            self.write_raw(path, ["time", "v(a)"], rows)
            data = rawfile.read(path)
            self.assertEqual(sorted(data), ["a", "time"])
            crossings = rawfile.rising_crossings(data["time"], data["a"], 0.0)
            np.testing.assert_allclose(crossings, [0.5, 2.5])

    def test_short_file_is_refused(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "x.raw"
            self.write_raw(path, ["time", "v(a)"], [(0.0, 1.0)])
            data = path.read_bytes().replace(b"No. Points: 1", b"No. Points: 5")
            path.write_bytes(data)
            with self.assertRaises(ValueError):
                rawfile.read(path)


if __name__ == "__main__":
    unittest.main()
