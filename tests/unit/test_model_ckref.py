"""The model reads belfry_logic's parameters and seq's channel table from the RTL source."""
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import ckref  # noqa: E402

HEAD = """module demo #(
  parameter int  T_WAIT      = 200,     // cycles
  parameter logic [15:0] KP_RESET = 16'd1229,
  parameter logic [15:0] OVR      = 16'h00f3,
  parameter logic [4:0]  CHAN     = 5'd18
) (
  input logic clk
);
endmodule
"""


class Parameters(unittest.TestCase):
    def test_known_values(self):
        self.assertEqual(ckref.parse_parameters(HEAD, "demo"),
                         {"T_WAIT": 200, "KP_RESET": 1229, "OVR": 0xF3, "CHAN": 18})

    def test_garbled_value_is_refused(self):
        for bad in ("16'd12x9", "16'd70000", "KP + 1", ""):
            text = HEAD.replace("16'd1229", bad)
            with self.assertRaises(ValueError, msg=bad):
                ckref.parse_parameters(text, "demo")

    def test_missing_file_list_or_parameter_is_refused(self):
        with self.assertRaises(ValueError):
            ckref.parse_parameters(HEAD, "other")
        with self.assertRaises(OSError):
            ckref.rtl_parameters(ROOT / "tests")           # no belfry_logic.sv there
        with tempfile.TemporaryDirectory() as folder:
            text = (ckref.RTL / "belfry_logic.sv").read_text()
            text = "\n".join(line for line in text.splitlines() if "parameter int KF" not in line)
            (Path(folder) / "belfry_logic.sv").write_text(text)
            with self.assertRaises(ValueError):
                ckref.rtl_parameters(folder)

    def test_the_products_reset_values(self):
        values = ckref.rtl_parameters()
        regs = ckref.parse_parameters((ckref.RTL / "regs.sv").read_text(), "regs")
        for name, value in regs.items():
            self.assertEqual(values[name], value, f"{name}: belfry_logic and regs disagree")
        self.assertEqual(values["CHAN_RESET"], 18)
        self.assertEqual(ckref.RegsRtl(values).kp_fix, values["KP_FIX_RESET"])

    def test_channel_table(self):
        table = ckref.channel_table()
        for k, frac in table.items():
            self.assertEqual(frac, round(0.05 * (k - 10) * 65536), k)
        text = (ckref.RTL / "seq.sv").read_text().replace("5'd26: return", "5'd25: return")
        with self.assertRaises(ValueError):
            ckref.parse_channel_table(text)


if __name__ == "__main__":
    unittest.main()
