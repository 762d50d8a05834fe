"""The ten transistor cycles: the model's two runs (model/cycles.py) and the bench's judging."""
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

from model import cycles  # noqa: E402
import loop_cycles  # noqa: E402
import run as runner  # noqa: E402

T_REF = 10e-9
KDCO = 400e3
F0 = 4.8e9                      # 24 periods of I in 10 ns at code 32
LSB = 1.2e-12
DELAY0 = 0.3e-9
FLIP = 25e-12
D = 50e-12


def lock_state(acc_code=32, kp=1 << 14, ki=0, d=300):
    """Registers of belfry_logic locked in acquisition at frac 0 (N = 24 on every division)."""
    state = {name: 0 for name in cycles.STATE_MAP}
    state.update({
        "kp_acq": kp, "ki_acq": ki, "mu": 256, "dtc_gain": 21858, "lol_run": 200,
        "u_pi.live": 1, "u_pi.acc_q": acc_code << 14, "u_pi.word_q": acc_code << 14,
        "u_pi.f_q": acc_code, "u_align.state": 3, "u_align.acq": 1, "u_align.integrate": 1,
        "u_align.hist": 0x55, "u_gear.kp_set": kp, "u_gear.ki_set": ki,
        "u_det.active": 1, "u_det.n_ref": 5, "u_det.g_ref": 5 ^ 2, "u_det.g_s1": 5 ^ 2,
        "u_det.g_s2": 4 ^ 2, "u_det.n_div": 10, "u_det.dn": 6, "u_det.dn_prev": 6,
        "u_dtc.d_lo": d, "u_dtc.d_hi": d, "u_dtc.code_q": d, "u_dtc.code_lo_q": d,
        "u_align.lo_q": d, "u_align.hi_q": d,
        "u_lms.g": 87432 << 8, "u_lms.den": 1, "g_codes": 341, "w_codes": 300,
    })
    return state


def setup(gain=1.0):
    table = F0 - KDCO * (np.arange(64) - 32)
    return {"fine_table_hz": table, "pair_delays_s": {(a, b): 150e-12 for a in range(23, 27)
                                                      for b in range(23, 27)},
            "dtc_lsb_s": LSB, "dtc_delay0_s": DELAY0, "flip_s": FLIP, "t_div0_s": 40e-9,
            "dtc_offset": 0, "centre_code": 32, "gain": gain}


def references(state, prm, step, cycles_after=12):
    c0 = prm["t_div0_s"]
    r0 = c0 - FLIP - DELAY0
    origin = r0 - LSB * cycles.dtc_code_of(state)
    return [r0] + [origin + j * T_REF + step for j in range(1, cycles_after + 2)]


class ModelRuns(unittest.TestCase):
    def runs(self, gain=1.0, **kw):
        state, prm = lock_state(**kw), setup(gain)
        return cycles.step_pair(state, prm, references(state, prm, D),
                                references(state, prm, -D), 1)

    def test_stays_at_the_flip_point_without_a_step(self):
        state, prm = lock_state(), setup()
        out = cycles.run(state, prm, references(state, prm, 0.0), 1)
        # s alternates, f 33, 31, 33 ...: ckdiv moves about a fraction of a ps each way
        self.assertLess(float(np.max(np.abs(out["err"] - FLIP))), 3e-12)
        self.assertTrue(np.all(out["n"] == 24))

    def test_difference_follows_the_one_code_steps(self):
        plus, minus, diff = self.runs()
        # decisions: ckdiv leads in the +D run (early 1), lags in the -D run
        self.assertTrue(np.all(plus["early"][1:] == 1))
        self.assertTrue(np.all(minus["early"][1:] == 0))
        # the fine code: 33 in the +D run (a higher code lowers the frequency), 31 in the other,
        # from the rise after the first stepped decision's capture (rise 2)
        self.assertTrue(np.all(plus["f"][2:] == 33))
        self.assertTrue(np.all(minus["f"][2:] == 31))
        # known answer: -2 D at cycles 1 and 2, then 24 periods of I at the two codes apart a
        # division
        shift = 48 * (1 / (F0 - KDCO) - 1 / (F0 + KDCO))
        expect = np.array([-2 * D] * 2 + [-2 * D + shift * k for k in range(1, len(diff) - 2)])
        np.testing.assert_allclose(diff[1:], expect, atol=1e-15)
        self.assertGreater(shift, 0.8e-12)

    def test_gain_scales_the_change(self):
        _, _, full = self.runs()
        _, _, less = self.runs(gain=0.8)
        self.assertAlmostEqual((less[-1] - less[1]) / (full[-1] - full[1]), 0.8, places=6)
        pct = loop_cycles.step_error_pct(full[1:], less[1:])
        self.assertAlmostEqual(pct, 20.0, places=3)

    def test_missing_register_is_refused(self):
        state, prm = lock_state(), setup()
        del state["u_pi.acc_q"]
        with self.assertRaises(ValueError):
            cycles.run(state, prm, references(lock_state(), prm, D), 1)

    def test_filter_in_reset_is_refused(self):
        state, prm = lock_state(), setup()
        state["u_pi.live"] = 0
        with self.assertRaises(ValueError):
            cycles.run(state, prm, references(state, prm, D), 1)

    def test_short_table_is_refused(self):
        state, prm = lock_state(), setup()
        prm["fine_table_hz"] = prm["fine_table_hz"][:32]
        with self.assertRaises(ValueError):
            cycles.run(state, prm, references(state, prm, D), 1)


class LogicAgainstRtl(unittest.TestCase):
    """model/cycles.py's LogicTop against belfry_logic itself: belfry_cosim dumps its registers
    around the RTL plant (tests/cycles_standin/standin_tb.sv); the model starts from the row where
    acquisition proper begins and must agree with every register of every later row, through
    lock_det's lock, the shift to the tracking gains and the LMS."""

    def test_every_register_of_every_row(self):
        if not shutil.which("iverilog") or not shutil.which("vvp"):
            raise AssertionError("iverilog/vvp missing: the check cannot run")
        import logic
        import state_list
        with tempfile.TemporaryDirectory() as folder:
            work = Path(folder)
            state_list.write(work)
            subprocess.run(["iverilog", "-g2012", "-DBELFRY_STATE", f"-I{work}", "-s", "standin_tb",
                            "-o", str(work / "tb.vvp"),
                            str(ROOT / "tests" / "cycles_standin" / "standin_tb.sv"),
                            str(ROOT / "tests" / "rtl" / "plant.sv"), *logic.sources()],
                           check=True, capture_output=True, text=True)
            subprocess.run(["vvp", "-n", str(work / "tb.vvp")], check=True, capture_output=True,
                           text=True, cwd=work)
            rows = cycles.read_rows(work / "state.log")
        first = next(i for i, (r, _) in enumerate(rows) if r["u_align.state"] == 3)
        window = [r for r, _ in rows[first:first + 300]]
        self.assertTrue(any(r["u_lock.locked"] for r in window))
        self.assertGreater(len({r["u_lms.g"] for r in window}), 10)
        top = cycles.LogicTop(rows[first][0], 65536)
        # the plant's reference falls at 6 ns + k 10 ns; rows are written 1 ps after ckdiv rises
        t_fall = 6e-9 + np.ceil((rows[first][1] - 6e-9) / T_REF) * T_REF
        compared = 0
        for (row, t_row), (now, _) in zip(rows[first + 1:first + 301], rows[first:first + 300]):
            t_rise = t_row - 1e-12
            while t_fall < t_rise:
                top.ref_fall(t_fall)
                t_fall += T_REF
            top.div_fall(row["early_q"])
            top.div_rise(t_rise)
            for name, (part, attr, width) in cycles.STATE_MAP.items():
                value = getattr(getattr(top, part), attr)
                want = cycles.signed(row[name], width) if width else row[name]
                self.assertEqual(value, want, f"{name} at {t_rise * 1e9:.3f} ns")
                compared += 1
        self.assertGreater(compared, 300 * 100)


class LockDetector(unittest.TestCase):
    def window(self, signs, ups=0):
        """locked after the decisions signs, the LMS asking up on the first `ups` of them."""
        lock = cycles.LockDetRtl()
        for k, s in enumerate(signs):
            lock.clock(1, 1, s, 0, 0, lms_dir=int(k < ups))
        return lock.locked

    def test_locks_on_four_even_windows(self):
        self.assertEqual(self.window([1, -1] * 128), 1)
        self.assertEqual(self.window([1, -1] * 96), 0)

    def test_long_run_spoils_the_window(self):
        # 13 equal decisions in a row, early or late in one of the four windows
        even = [1, -1] * 32
        self.assertEqual(self.window(even * 2 + [1] * 13 + [-1] * 13 + [1, -1] * 19 + even), 0)
        self.assertEqual(self.window(even + [1, -1] * 19 + [1] * 13 + [-1] * 13 + even * 2), 0)
        self.assertEqual(self.window(([1] * 12 + [-1] * 12 + [1, -1] * 20) * 4), 1)

    def test_a_bad_window_is_left_out(self):
        even, slipped = [1, -1] * 32, [1] * 13 + [-1] * 13 + [1, -1] * 19
        self.assertEqual(self.window(even * 3 + slipped), 0)
        self.assertEqual(self.window(even * 3 + slipped + even), 1)

    def test_the_lms_updates_must_balance(self):
        self.assertEqual(self.window([1, -1] * 128, ups=48), 1)
        self.assertEqual(self.window([1, -1] * 128, ups=49), 0)

    def test_the_last_four_good_windows_are_judged(self):
        # an unbalanced first window delays lock by one window, not by four
        self.assertEqual(self.window([1, -1] * 160, ups=49), 1)


class LossOfLockRun(unittest.TestCase):
    def tracking(self):
        lock = cycles.LockDetRtl()
        for k in range(256):
            lock.clock(1, 1, 1 if k % 2 else -1, 0, 0)
        self.assertEqual(lock.locked, 1)
        return lock

    def test_run_of_the_bound_is_lost(self):
        lock = self.tracking()
        for k in range(199):
            lock.clock(1, 1, 1, 0, 0, 200)
        self.assertEqual(lock.lol, 0)
        lock.clock(1, 1, 1, 0, 0, 200)
        self.assertEqual(lock.lol, 1)

    def test_bound_zero_turns_the_rule_off(self):
        lock = self.tracking()
        for k in range(1000):
            lock.clock(1, 1, 1, 0, 0, 0)
        self.assertEqual(lock.lol, 0)


class Calibration(unittest.TestCase):
    def test_gain_stops_at_the_cap_and_fails(self):
        lms = cycles.LmsCalRtl()
        lms.clock(0, 0, 0, 0, 1, 32000, 0, 0, 0)             # 500 codes
        for k in range(600):
            lms.clock(1, 1, -1000, 8192, 0, 0, 0, 0, 0)      # s against sign(e): g too small
        self.assertEqual(lms.g, cycles.LmsCalRtl.G_CAP)
        self.assertEqual(lms.cal_fail, 1)
        lms.clock(0, 0, 0, 0, 1, 21858, 0, 0, 0)
        self.assertEqual(lms.cal_fail, 0)

    def test_clamped_codes_fail_past_a_window_share(self):
        lms = cycles.LmsCalRtl()
        lms.clock(0, 0, 0, 0, 1, 21858, 0, 0, 0)
        for k in range(1024):
            lms.clock(1, 0, 0, 256, 0, 0, 0, 0, 0, int(k % 256 < 32))
        self.assertEqual(lms.cal_fail, 0)
        for k in range(512):
            lms.clock(1, 0, 0, 256, 0, 0, 0, 0, 0, int(k % 256 < 33))
        self.assertEqual(lms.cal_fail, 1)


class RegisterWords(unittest.TestCase):
    def test_a_word_arrives_whole_three_edges_after_its_toggle(self):
        state = lock_state()
        top = cycles.LogicTop(state, 0)
        top.regs.cfg_req, top.regs.cfg_index, top.regs.cfg_data = 1, 2, 1638
        for k in range(3):
            self.assertEqual(top.top.kp_trk, 0)
            top.div_fall(1)
            top.div_rise((k + 1) * T_REF)
        self.assertEqual((top.top.kp_trk, top.top.cfg_ack), (1638, 1))


class StateFiles(unittest.TestCase):
    def test_round_trip(self):
        state = lock_state()
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "state.in"
            cycles.write_state(path, state, 1.5e-6)
            back, t = cycles.read_state(path)
        self.assertEqual(back, state)
        self.assertAlmostEqual(t, 1.5e-6, delta=1e-15)

    def test_garbled_row_is_refused(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "state.log"
            path.write_text("# t_fs u_pi.acc_q u_pi.f_q\n1000 524288\n")
            with self.assertRaises(ValueError):
                cycles.read_state(path)
            path.write_text("# t_fs u_pi.acc_q u_pi.f_q\n1000 52x288 32\n")
            with self.assertRaises(ValueError):
                cycles.read_state(path)
            path.write_text("")
            with self.assertRaises(ValueError):
                cycles.read_state(path)


class Judging(unittest.TestCase):
    def test_worst_disagreement_in_either_order(self):
        diff = np.array([-100, -100, -98, -95, -90]) * 1e-12
        early = diff + np.array([0, 0, 0.5, 0, 0]) * 1e-12
        late = diff + np.array([0, 0, 0, 0, 1.0]) * 1e-12
        self.assertAlmostEqual(loop_cycles.step_error_pct(diff, early), 5.0)
        self.assertAlmostEqual(loop_cycles.step_error_pct(diff, late), 10.0)
        both = diff + np.array([0, 0, 1.0, 0, -0.5]) * 1e-12
        self.assertAlmostEqual(loop_cycles.step_error_pct(diff, both), 10.0)
        both = diff + np.array([0, 0, 0.5, 0, -1.0]) * 1e-12
        self.assertAlmostEqual(loop_cycles.step_error_pct(diff, both), 10.0)

    def test_no_change_cannot_be_judged(self):
        flat = np.full(5, -100e-12)
        with self.assertRaises(runner.BenchError):
            loop_cycles.step_error_pct(flat, flat)

    def test_channel_at_the_lo_or_the_dco(self):
        table = setup()["fine_table_hz"]
        handover = {"f_channel_hz": 2.4e9}
        self.assertEqual(loop_cycles.dco_target(handover, table), 4.8e9)
        handover = {"f_channel_hz": 4.8e9}
        self.assertEqual(loop_cycles.dco_target(handover, table), 4.8e9)
        handover = {"f_channel_hz": 2.5e9}
        with self.assertRaises(runner.BenchError):
            loop_cycles.dco_target(handover, table)

    def test_ratio_asked(self):
        self.assertEqual(loop_cycles.ratio({"u_mash.y": 7, "u_align.step": 0}), 23)   # y = -1
        self.assertEqual(loop_cycles.ratio({"u_mash.y": 2, "u_align.step": 0}), 26)
        self.assertEqual(loop_cycles.ratio({"u_mash.y": 1, "u_align.step": 7}), 24)   # step -1

    def test_handover_without_a_key_fails(self):
        handover = {"fine_table_hz": setup()["fine_table_hz"]}
        with self.assertRaises(runner.BenchError):
            loop_cycles.check_handover(handover)

    def test_rising_table_fails(self):
        handover = {k: None for k in loop_cycles.HANDOVER_KEYS}
        handover["fine_table_hz"] = np.arange(64) * 1e6 + 4.8e9
        with self.assertRaises(runner.BenchError):
            loop_cycles.check_handover(handover)


if __name__ == "__main__":
    unittest.main()
