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


class Totals(unittest.TestCase):

    def test_sums_over_benches(self):
        found = [{"failures": 1, "checks": 300}, {"failures": 4, "checks": 20},
                 {"reset_unknowns": 2}]
        self.assertEqual(logic_bench.totals(found),
                         {"failures": 5, "checks": 320, "reset_unknowns": 2})

    def test_first_seen_order(self):
        found = [{"checks": 3, "failures": 0}, {"failures": 2, "checks": 9}]
        self.assertEqual(list(logic_bench.totals(found)), ["checks", "failures"])


class SourceList(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "list.f"

    def tearDown(self):
        self.folder.cleanup()

    def test_project_list(self):
        sources = logic_bench.rtl_sources()
        self.assertIn("rtl/luzbin_channel.sv", sources)
        self.assertLess(sources.index("rtl/luzbin_clock_gate.sv"),
                        sources.index("rtl/luzbin_channel.sv"))
        for source in sources:
            self.assertTrue((logic_bench.ROOT / source).is_file(), source)

    def test_comments_and_blank_lines(self):
        self.path.write_text("# logic\n\nrtl/b.sv\n  rtl/a.sv  \n")
        self.assertEqual(logic_bench.rtl_sources(self.path), ["rtl/b.sv", "rtl/a.sv"])

    def test_option_line(self):
        for line in ["+incdir+benches", "-y rtl", "rtl/a.sv rtl/b.sv"]:
            with self.subTest(line=line):
                self.path.write_text(f"rtl/a.sv\n{line}\n")
                with self.assertRaisesRegex(logic_bench.BenchError, "line 2"):
                    logic_bench.rtl_sources(self.path)

    def test_empty_list(self):
        self.path.write_text("# nothing\n")
        with self.assertRaises(logic_bench.BenchError):
            logic_bench.rtl_sources(self.path)

    def test_missing_list(self):
        with self.assertRaises(logic_bench.BenchError):
            logic_bench.rtl_sources(self.path)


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
        self.assertEqual(figures, {"reset_unknowns": 23})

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
