"""The RTL pull-in case (tests/rtl/tb_pullin.sv) runs at the gains that the loop bench makes from a
fine LSB of 280 and of 400 kHz; if benches/loop_full.py's loop_gains() changes, the case must follow."""
import re
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import loop_full as loop  # noqa: E402


def bench_gains():
    text = (ROOT / "tests" / "rtl" / "tb_pullin.sv").read_text()
    kp = re.search(r"localparam int\s+KP\s*=\s*\(LSB_KHZ == 280\) \? (\d+) : (\d+);", text)
    ki = re.search(r"localparam int\s+KI\s*=\s*\(LSB_KHZ == 280\) \? (\d+) : (\d+);", text)
    if not kp or not ki:
        raise AssertionError("tb_pullin.sv: KP or KI line not found")
    return {280e3: (int(kp.group(1)), int(ki.group(1))), 400e3: (int(kp.group(2)), int(ki.group(2)))}


class PullinGains(unittest.TestCase):
    def test_pullin_case_runs_at_the_loop_benchs_gains(self):
        for lsb, (kp, ki) in bench_gains().items():
            want_kp, want_ki, _, _ = loop.loop_gains(lsb)
            self.assertEqual((kp, ki), (want_kp, want_ki), f"fine LSB {lsb / 1e3:.0f} kHz")

    def test_a_coarser_lsb_gets_the_smaller_gains(self):
        gains = bench_gains()
        self.assertLess(gains[400e3][0], gains[280e3][0])
        self.assertLess(gains[400e3][1], gains[280e3][1])


if __name__ == "__main__":
    unittest.main()
