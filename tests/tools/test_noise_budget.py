# ----------------------------------------------------------------------------
# test_noise_budget.py  tests of the ENC split by device group
# ----------------------------------------------------------------------------

import contextlib
import io
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))
import noise_budget  # noqa: E402

# input device 5 uV (3 uV of it 1/f), R_s 12 uV, total 13 uV, 0.5 uV/e-
INPUT = "onoise_total.m.xch.xcsa.xmin.msky130_fd_pr__nfet_01v8"
RS = "onoise_total_r.xch.xshaper.xrs.rbody"
KNOWN = [
    "onoise_total = 1.3e-05",
    "inoise_total = 2.6e-17",
    f"{INPUT} = 5e-06",
    f"{INPUT}.1overf = 3e-06",
    f"{INPUT}.id = 4e-06",
    f"{RS} = 1.2e-05",
    f"{RS}_thermal = 1.2e-05",
    f"{RS}_1overf = 0",
    "gain_uv_e 0.5",
]


class NoiseBudget(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "device_noise.txt"

    def tearDown(self):
        self.folder.cleanup()

    def split(self, lines):
        self.path.write_text("\n".join(lines) + "\n")
        rows, enc = noise_budget.split(*noise_budget.read(self.path))
        return dict(rows), enc

    def test_known_split(self):
        rows, enc = self.split(KNOWN)
        self.assertAlmostEqual(rows["input device, 1/f"], 6.0)
        self.assertAlmostEqual(rows["input device, white"], 8.0)
        self.assertAlmostEqual(rows["R_s"], 24.0)
        self.assertAlmostEqual(rows["shaper OTA pair"], 0.0)
        self.assertAlmostEqual(enc, 26.0)

    def test_order_does_not_matter(self):
        self.assertEqual(self.split(KNOWN), self.split(list(reversed(KNOWN))))

    def test_missing_total_fails(self):
        with self.assertRaisesRegex(ValueError, "onoise_total or gain_uv_e"):
            self.split([line for line in KNOWN if not line.startswith("onoise_total =")])

    def test_missing_gain_fails(self):
        with self.assertRaisesRegex(ValueError, "onoise_total or gain_uv_e"):
            self.split(KNOWN[:-1])

    def test_zero_gain_fails(self):
        with self.assertRaisesRegex(ValueError, "positive"):
            self.split(KNOWN[:-1] + ["gain_uv_e 0"])

    def test_garbled_line_fails(self):
        with self.assertRaisesRegex(ValueError, "unreadable line"):
            self.split(KNOWN + ["onoise_total.m.xch = "])

    def test_unknown_vector_fails(self):
        with self.assertRaisesRegex(ValueError, "unknown noise vector"):
            self.split(KNOWN + ["onoise_total.q.xch.xq1 = 1e-06"])

    def test_groups_short_of_total_fail(self):
        lines = ["onoise_total = 2e-05" if line.startswith("onoise_total =")
                 else line for line in KNOWN]
        with self.assertRaisesRegex(ValueError, "differs from onoise_total"):
            self.split(lines)

    def test_missing_file_fails(self):
        with contextlib.redirect_stderr(io.StringIO()) as error:
            status = noise_budget.main(["noise_budget.py", str(self.path)])
        self.assertEqual(status, 1)
        self.assertIn("error:", error.getvalue())

    def test_prints_total(self):
        self.path.write_text("\n".join(KNOWN) + "\n")
        with contextlib.redirect_stdout(io.StringIO()) as output:
            status = noise_budget.main(["noise_budget.py", str(self.path)])
        self.assertEqual(status, 0)
        self.assertRegex(output.getvalue(), r"total\s+26\.0 e-")


if __name__ == "__main__":
    unittest.main()
