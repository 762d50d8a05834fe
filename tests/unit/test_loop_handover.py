"""The loop bench's choice of the settling run's state for the ten transistor cycles
(benches/loop.py acquisition_row)."""
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
import run as runner  # noqa: E402

HEADER = "# t_fs u_pi.acc_q u_seq.state u_align.state u_gear.tracking u_lock.locked"


def log_text(rows):
    return HEADER + "\n" + "\n".join(" ".join(str(v) for v in r) for r in rows) + "\n"


def rows_locking_at(k, n=60):
    """Rows 1 ns apart, acquiring with the alignment done, lock_det locked from row k on."""
    out = []
    for i in range(n):
        locked = int(i >= k)
        out.append([1000000 * (i + 1), 500 + i, 6, 3, int(i > k), locked])
    return out


class AcquisitionRow(unittest.TestCase):
    def choose(self, text, margin=loop.LOCK_MARGIN):
        with tempfile.TemporaryDirectory() as folder:
            log, out = Path(folder) / "state.log", Path(folder) / "row.log"
            log.write_text(text)
            t = loop.acquisition_row(log, out, margin)
            return t, out.read_text().splitlines()

    def test_the_row_margin_edges_before_lock(self):
        t, lines = self.choose(log_text(rows_locking_at(45)), margin=32)
        self.assertEqual(lines[0], HEADER)
        self.assertEqual(lines[1].split()[1], str(500 + 13))      # row 45 - 32
        self.assertAlmostEqual(t, 14e-9)

    def test_a_later_lock_gives_a_later_row(self):
        t_early, _ = self.choose(log_text(rows_locking_at(40)), margin=32)
        t_late, _ = self.choose(log_text(rows_locking_at(50)), margin=32)
        self.assertAlmostEqual(t_late - t_early, 10e-9)

    def test_no_lock_fails(self):
        with self.assertRaises(runner.BenchError):
            self.choose(log_text(rows_locking_at(1000)))

    def test_lock_too_early_fails(self):
        with self.assertRaises(runner.BenchError):
            self.choose(log_text(rows_locking_at(10)), margin=32)

    def test_a_row_outside_acquisition_fails(self):
        rows = rows_locking_at(45)
        rows[13][2] = 8                                           # seq already tracking
        with self.assertRaises(runner.BenchError):
            self.choose(log_text(rows), margin=32)

    def test_garbled_or_missing_input_fails(self):
        with self.assertRaises(runner.BenchError):
            self.choose(HEADER + "\n")
        with self.assertRaises(runner.BenchError):
            self.choose("t_fs a b\n1 2 3\n")
        rows = rows_locking_at(45)
        text = log_text(rows).replace(" 6 3 0 0\n", " 6 3 0\n", 1)
        with self.assertRaises(runner.BenchError):
            self.choose(text)
        with self.assertRaises(runner.BenchError):
            self.choose(log_text(rows).replace("u_lock.locked", "u_lock.other"))


if __name__ == "__main__":
    unittest.main()
