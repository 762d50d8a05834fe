"""benches/logic_bench.py: the RTL bench's counts and the reset test's unknowns as figures."""
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import logic_bench as lb  # noqa: E402

RTL = """PASS mash                 frac=0.05
FAIL slips                figure
MISS logic_lol_relock     ppm=155
PASS deposit              edges=600
misses: 1
2 passed, 1 failed
"""

RESET = "\n".join(f"UNKNOWN {name} {n}" for name, n in zip(lb.OUTPUTS, range(9))) + \
    "\nSAMPLES 100\nRESULT FAIL unknown=36 lock_us=13.29 samples=100\n"


class RtlBench(unittest.TestCase):
    def test_counts(self):
        counts, misses = lb.read_rtl_bench(RTL)
        self.assertEqual(counts, {"PASS": 2, "FAIL": 1, "MISS": 1})
        self.assertEqual(misses, ["logic_lol_relock"])

    def test_total_disagrees(self):
        with self.assertRaises(lb.LogicBenchError):
            lb.read_rtl_bench(RTL.replace("2 passed, 1 failed", "3 passed, 0 failed"))

    def test_no_total(self):
        with self.assertRaises(lb.LogicBenchError):
            lb.read_rtl_bench(RTL.replace("2 passed, 1 failed", ""))

    def test_empty(self):
        with self.assertRaises(lb.LogicBenchError):
            lb.read_rtl_bench("0 passed, 0 failed\n")


class ResetTest(unittest.TestCase):
    def test_counts(self):
        unknown, lock_us = lb.read_reset_test(RESET)
        self.assertEqual(sum(unknown.values()), 36)
        self.assertEqual(unknown["lock"], 8)
        self.assertAlmostEqual(lock_us, 13.29)

    def test_output_missing(self):
        with self.assertRaises(lb.LogicBenchError):
            lb.read_reset_test(RESET.replace("UNKNOWN d 4\n", ""))

    def test_no_lock(self):
        text = RESET.replace("RESULT FAIL unknown=36 lock_us=13.29", "RESULT FAIL no lock within 60 us,")
        with self.assertRaises(lb.LogicBenchError):
            lb.read_reset_test(text)

    def test_garbled(self):
        with self.assertRaises(lb.LogicBenchError):
            lb.read_reset_test("UNKNOWN rdata\n")


if __name__ == "__main__":
    unittest.main()
