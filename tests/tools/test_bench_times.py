# ----------------------------------------------------------------------------
# test_bench_times.py  tests of the bench time table
# ----------------------------------------------------------------------------

import contextlib
import io
import os
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))
import bench_times  # noqa: E402


class BenchTimes(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.spec = Path(self.folder.name) / "spec"

    def tearDown(self):
        self.folder.cleanup()

    def add_run(self, bench, run, seconds, log=True):
        folder = self.spec / bench / run
        folder.mkdir(parents=True)
        start = 1_000_000.0
        (folder / "run.sp").write_text("* deck\n")
        os.utime(folder / "run.sp", (start, start))
        if log:
            (folder / "run.log").write_text("done\n")
            os.utime(folder / "run.log", (start + seconds, start + seconds))

    def test_known_times(self):
        self.add_run("sort", "tt", 120)
        self.add_run("sort", "ss_cold", 40)
        self.add_run("noise", "tt", 5)
        runs = bench_times.run_times(self.spec)
        self.assertEqual(sorted(runs["sort"]), [40, 120])
        self.assertEqual(runs["noise"], [5])

    def test_longest_total_first(self):
        self.add_run("alpha", "tt", 10)
        self.add_run("beta", "tt", 30)
        lines = bench_times.table(bench_times.run_times(self.spec))
        self.assertTrue(lines[1].startswith("beta"))
        self.assertIn(" 30 ", lines[1])

    def test_longest_total_first_reversed(self):
        self.add_run("alpha", "tt", 30)
        self.add_run("beta", "tt", 10)
        lines = bench_times.table(bench_times.run_times(self.spec))
        self.assertTrue(lines[1].startswith("alpha"))

    def test_total_and_longest(self):
        self.add_run("testmode", "tt", 600)
        self.add_run("testmode", "ff_cold", 300)
        line = bench_times.table(bench_times.run_times(self.spec))[1]
        self.assertEqual(line.split(), ["testmode", "2", "900", "600"])

    def test_missing_log(self):
        self.add_run("sort", "tt", 10, log=False)
        with self.assertRaises(ValueError):
            bench_times.run_times(self.spec)

    def test_log_before_deck(self):
        self.add_run("sort", "tt", -5)
        with self.assertRaises(ValueError):
            bench_times.run_times(self.spec)

    def test_no_runs(self):
        self.spec.mkdir(parents=True)
        with self.assertRaises(ValueError):
            bench_times.run_times(self.spec)

    def test_missing_folder_fails_main(self):
        message = io.StringIO()
        with contextlib.redirect_stderr(message):
            status = bench_times.main(["bench_times.py", self.folder.name])
        self.assertEqual(status, 1)
        self.assertIn("no run folders", message.getvalue())


if __name__ == "__main__":
    unittest.main()
