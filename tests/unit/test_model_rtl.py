"""The model's logic (model/logic.py) against the RTL (rtl/*.sv), bit for bit, on the shared vectors
of tests/cases/model_vectors/: Icarus runs each module's harness (tests/unit/model_vectors_tb.sv)
on a vector file, the model replays the same file, and every line must agree. Every module of the
model's part 1 that exists in rtl/ is checked; a missing Icarus is a failure, not a skip."""
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import vectors  # noqa: E402

TB = Path(__file__).resolve().parent / "model_vectors_tb.sv"
TOPS = {"mash11": "tbv_mash", "pi_filter": "tbv_pi", "detector": "tbv_det",
        "phase_align": "tbv_align", "dtc_code": "tbv_dtc", "belfry_cosim": "tbv_cosim",
        "gear": "tbv_gear", "lms_dtc": "tbv_lms", "band_search": "tbv_search", "seq": "tbv_seq",
        "regs": "tbv_regs"}


def rtl_lines(name, vec, work):
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        raise AssertionError("iverilog/vvp missing: the model's bit-true check cannot run")
    defines = []
    if name == "belfry_cosim":
        head = vec.read_text().splitlines()[0].split()[1:]
        keys = ("BAND", "FINE", "FRAC", "KP", "KI", "DTC_GAIN", "DTC_OFFSET")
        defines = [f"-D{k}={v}" for k, v in zip(keys, head)]
    exe = work / f"{name}.vvp"
    sources = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv")) + [str(ROOT / "benches" / "belfry_cosim.sv")]
    subprocess.run(["iverilog", "-g2012", "-s", TOPS[name], "-o", str(exe), *defines, *sources,
                    str(TB)], check=True, capture_output=True, text=True)
    out = work / f"{name}.out"
    subprocess.run(["vvp", "-n", str(exe), f"+vec={vec}", f"+out={out}"], check=True,
                   capture_output=True, text=True, cwd=work)
    return out.read_text().split("\n")[:-1]


# Listed misses (they run, and fail, without failing the suite), each with its reason; a copy comes
# off this list once it agrees with the RTL.
MISSES = set()


def listed_miss(name):
    return unittest.expectedFailure if name in MISSES else (lambda test: test)


class BitTrue(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.tmp = tempfile.TemporaryDirectory()
        cls.work = Path(cls.tmp.name)

    @classmethod
    def tearDownClass(cls):
        cls.tmp.cleanup()

    def check(self, name):
        folder = ROOT / ("benches" if name == "belfry_cosim" else "rtl")
        if not (folder / f"{name}.sv").exists():
            self.fail(f"{name}.sv is gone: the model's copy has nothing to be checked against")
        vec = vectors.CASES / f"{name}.vec"
        rtl = rtl_lines(name, vec, self.work)
        model = vectors.replay(name, vec)
        self.assertEqual(len(rtl), len(model), f"{name}: line counts differ")
        for i, (a, b) in enumerate(zip(rtl, model)):
            self.assertEqual(a.strip(), b.strip(), f"{name}: vector line {i + 1}: rtl {a!r}, model {b!r}")

    def test_mash11(self):
        self.check("mash11")

    def test_pi_filter(self):
        self.check("pi_filter")

    def test_detector(self):
        self.check("detector")

    @listed_miss("phase_align")
    def test_phase_align(self):
        self.check("phase_align")

    @listed_miss("dtc_code")
    def test_dtc_code(self):
        self.check("dtc_code")

    @listed_miss("belfry_cosim")
    def test_belfry_cosim(self):
        self.check("belfry_cosim")

    def test_gear(self):
        self.check("gear")

    def test_lms_dtc(self):
        self.check("lms_dtc")

    def test_band_search(self):
        self.check("band_search")

    def test_seq(self):
        self.check("seq")

    def test_regs(self):
        self.check("regs")

    def test_vectors_are_the_writers(self):
        """The committed vector files are what model/vectors.py writes (fixed seeds)."""
        fresh = self.work / "fresh"
        vectors.write_all(fresh)
        for name in vectors.MODULES:
            self.assertEqual((fresh / f"{name}.vec").read_text(),
                             (vectors.CASES / f"{name}.vec").read_text(), name)


if __name__ == "__main__":
    unittest.main()
