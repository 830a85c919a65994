# ----------------------------------------------------------------------------
# test_logic_bench.py  tests of the logic bench script
# ----------------------------------------------------------------------------

import contextlib
import io
import os
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))
import logic_bench  # noqa: E402

NAMES = ["failures", "checks"]

# a bench that prints its figures and then dies
FATAL_BENCH = """\
module fatal_tb;
    initial begin
        $display("failures = 0");
        $display("checks = 20");
        $fatal(1, "stopped");
    end
endmodule
"""


class Figures(unittest.TestCase):

    def test_known_figures(self):
        text = ("FAIL at 10.0 ns: bin 2 holds 3, expected 4\n"
                "failures = 1\nchecks = 281\n")
        self.assertEqual(logic_bench.figures(text, NAMES),
                         {"failures": 1, "checks": 281})

    def test_figures_in_either_order(self):
        text = "checks = 7\nfailures = 12\n"
        self.assertEqual(logic_bench.figures(text, NAMES),
                         {"failures": 12, "checks": 7})

    def test_missing_figure(self):
        with self.assertRaises(logic_bench.BenchError):
            logic_bench.figures("failures = 0\n", NAMES)

    def test_empty_output(self):
        with self.assertRaises(logic_bench.BenchError):
            logic_bench.figures("", NAMES)

    def test_garbled_figure(self):
        for line in ["failures = 0x1", "failures =", "failures = -1",
                     "failures: 0", "failures = 2 3"]:
            with self.subTest(line=line):
                with self.assertRaises(logic_bench.BenchError):
                    logic_bench.figures(line + "\nchecks = 20\n", NAMES)

    def test_figure_twice(self):
        with self.assertRaises(logic_bench.BenchError):
            logic_bench.figures("failures = 0\nchecks = 20\nfailures = 0\n",
                                NAMES)


class Benches(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def test_reset_count_known(self):
        figures = logic_bench.run_bench(
            "reset_tb", ["tests/logic/reset_tb.sv"], ["reset_unknowns"],
            self.path, rtl=["tests/logic/unknown_outputs.sv"])
        self.assertEqual(figures, {"reset_unknowns": 17})

    def test_bench_that_dies(self):
        source = self.path / "fatal_tb.sv"
        source.write_text(FATAL_BENCH)
        with self.assertRaises(logic_bench.BenchError):
            logic_bench.run_bench("fatal_tb", [str(source)], NAMES,
                                  self.path, rtl=[])

    def test_missing_source(self):
        with self.assertRaises(logic_bench.BenchError):
            logic_bench.run_bench("reset_tb", ["tests/logic/absent.sv"],
                                  ["reset_unknowns"], self.path)

    def test_missing_tool(self):
        stdout = io.StringIO()
        environment = {"SIGNOFF_DIR": str(self.path),
                       "IVERILOG": str(self.path / "absent")}
        with mock.patch.dict(os.environ, environment):
            with contextlib.redirect_stdout(stdout), \
                    contextlib.redirect_stderr(io.StringIO()):
                self.assertEqual(logic_bench.main(), 1)
        self.assertEqual(stdout.getvalue(), "")


if __name__ == "__main__":
    unittest.main()
