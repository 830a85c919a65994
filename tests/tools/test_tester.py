# ----------------------------------------------------------------------------
# test_tester.py  tests of the production test plan, fit and comparison
# ----------------------------------------------------------------------------

import contextlib
import importlib.util
import io
import json
import math
import re
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "tester"
sys.path.insert(0, str(ROOT / "tools"))
import tester  # noqa: E402

# known answer of the generated cases, from make_cases.py
DEPTHS = [30.0, 90.0, 160.0, 250.0]
MU = [(depth + 2.0) / 19.0 for depth in DEPTHS]
SIGMA = [0.025, 0.028, 0.030, 0.034]
E_PER_FC = 6241.509074


def run_main(*argv):
    with contextlib.redirect_stdout(io.StringIO()) as output, \
            contextlib.redirect_stderr(io.StringIO()) as error:
        status = tester.main(["tester.py", *argv])
    return status, output.getvalue(), error.getvalue()


def phi(z):
    return 0.5 * (1.0 + math.erf(z / math.sqrt(2.0)))


class Plan(unittest.TestCase):

    def test_test_lo_known(self):
        # 1.2 V - 1.5 fC / 53.05 fF, and the testmode bench's 2.9 fC level
        self.assertAlmostEqual(tester.test_lo_v(1.5), 1.171725, places=6)
        self.assertAlmostEqual(tester.test_lo_v(2.9), 1.145335, places=6)
        self.assertAlmostEqual(tester.test_lo_v(15.0), 0.917248, places=6)

    def test_depths_from_taps(self):
        for got, want in zip(tester.depths_mv(), [30.0, 90.0, 160.0, 250.0]):
            self.assertAlmostEqual(got, want, places=9)

    def test_known_steps(self):
        rows = tester.plan([30, 90, 160, 250], gain=20, injections=50, step=0.01,
                           span=0.02)
        charges = [row[0] for row in rows]
        self.assertEqual(charges, [1.48, 1.49, 1.5, 1.51, 1.52, 4.48, 4.49, 4.5, 4.51,
                                   4.52, 7.98, 7.99, 8.0, 8.01, 8.02, 12.48, 12.49,
                                   12.5, 12.51, 12.52])
        self.assertAlmostEqual(rows[2][1], 1.171725, places=6)
        self.assertTrue(all(row[2] == 50 for row in rows))

    def test_overlapping_spans_share_steps(self):
        rows = tester.plan([30, 40, 160, 250], gain=20, step=0.01, span=0.5)
        charges = [row[0] for row in rows]
        self.assertEqual(charges, sorted(set(charges)))
        self.assertEqual(charges[0], 1.0)
        self.assertEqual(charges[100], 2.0)
        self.assertEqual(charges[150], 2.5)
        self.assertEqual(len(charges), 151 + 2 * 101)
        self.assertEqual(charges[151], 7.5)

    def test_first_step_above_zero(self):
        rows = tester.plan([30, 90, 160, 250], gain=20, step=0.01, span=1.5)
        self.assertEqual(rows[0][0], 0.01)

    def test_step_coarser_than_noise_fails(self):
        with self.assertRaisesRegex(ValueError, "coarser than the noise"):
            tester.plan(DEPTHS, step=0.03, noise_e=170)

    def test_test_lo_below_ground_fails(self):
        with self.assertRaisesRegex(ValueError, "below ground"):
            tester.plan(DEPTHS, gain=2.0, span=0.05)

    def test_bad_depths_fail(self):
        for depths in ([30, 90, 160], [30, 160, 90, 250], [0, 90, 160, 250],
                       [30, 90, 160, math.nan]):
            with self.subTest(depths=depths), self.assertRaises(ValueError):
                tester.plan(depths)

    def test_bad_taps_fail(self):
        for taps in ([3, 9, 16], [3, 9, 16, 32], [3, 9.5, 16, 25]):
            with self.subTest(taps=taps), self.assertRaises(ValueError):
                tester.depths_mv(taps)
        with self.assertRaisesRegex(ValueError, "above vth_lo"):
            tester.depths_mv(vth_hi=0.38, vth_lo=0.70)

    def test_bad_settings_fail(self):
        for settings in ({"step": 0}, {"span": -1}, {"gain": 0}, {"injections": 0},
                         {"gain": math.inf}):
            with self.subTest(settings=settings), self.assertRaises(ValueError):
                tester.plan(DEPTHS, **settings)

    def test_main_writes_csv(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "plan.csv"
            status, _, _ = run_main("plan", "--gain", "20", "--span", "0.1",
                                    "--output", str(path))
            self.assertEqual(status, 0)
            lines = path.read_text().splitlines()
        self.assertTrue(lines[0].startswith("# C_inj 53.05 fF"))
        self.assertEqual(lines[1], "charge_fc,test_lo_v,injections")
        self.assertEqual(len(lines), 2 + 4 * 21)
        self.assertIn("1.5,1.171725,100", lines)


class TwoPasses(unittest.TestCase):
    """Coarse pass from nominal, fine pass from its counts, on seeded channels."""

    # thresholds 0.3 to 0.5 fC from nominal, a two-sigma offset and more
    NOMINAL = [depth / tester.GAIN_MV_FC for depth in tester.depths_mv()]
    OFFSETS = [0.45, -0.38, 0.31, -0.5]

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.mus = [centre + offset for centre, offset in zip(self.NOMINAL, self.OFFSETS)]

    def tearDown(self):
        self.folder.cleanup()

    def counts(self, rows, rng, sigma=0.027):
        lines = [",".join(tester.HEADER)]
        for charge, _, injections in rows:
            hits = [rng.binomial(injections, phi((charge - mu) / sigma))
                    for mu in self.mus] + [0]
            for k in range(1, 4):
                hits[k] = min(hits[k], hits[k - 1])
            counts = [hits[k] - hits[k + 1] for k in range(4)]
            lines.append(f"{charge:.10g},{injections}," + ",".join(map(str, counts)))
        return lines

    def write(self, name, lines):
        path = Path(self.folder.name) / name
        path.write_text("\n".join(lines) + "\n")
        return path

    def test_coarse_steps(self):
        rows = tester.coarse_plan(tester.depths_mv())
        charges = [row[0] for row in rows]
        self.assertEqual(charges, sorted(set(charges)))
        self.assertEqual(charges[0], 0.1)
        self.assertTrue(all(row[2] == tester.COARSE_INJECTIONS for row in rows))
        for centre in self.NOMINAL:
            near = [c for c in charges if abs(c - centre) <= tester.SPAN_FC + 1e-9]
            self.assertLessEqual(near[0], max(0.1, centre - tester.SPAN_FC + 0.1))
            self.assertGreaterEqual(near[-1], centre + tester.SPAN_FC - 0.1)
            self.assertTrue(all(abs(b - a - 0.1) < 1e-9 for a, b in zip(near, near[1:])))

    def test_coarse_step_is_not_held_to_the_noise(self):
        with self.assertRaisesRegex(ValueError, "coarser than the noise"):
            tester.fine_plan(self.NOMINAL, step=0.1)
        self.assertTrue(tester.coarse_plan(tester.depths_mv(), step=0.1))

    def test_fine_steps_around_each_point(self):
        rows = tester.fine_plan([1.234, 4.0, 8.006, 12.5], injections=25, span=0.05)
        charges = [row[0] for row in rows]
        self.assertEqual(charges[:11], [1.18, 1.19, 1.2, 1.21, 1.22, 1.23, 1.24, 1.25,
                                        1.26, 1.27, 1.28])
        self.assertEqual(len(charges), 4 * 11)
        self.assertEqual(charges[22], 7.96)
        self.assertEqual(charges[32], 8.06)
        self.assertTrue(all(row[2] == 25 for row in rows))

    def test_coarse_edge_of_a_step(self):
        charges = np.array([1.0, 1.1, 1.2, 1.3])
        injections = np.full(4, 5.0)
        self.assertAlmostEqual(tester.coarse_edge(charges, np.array([0, 0, 5, 5.0]),
                                                  injections), 1.15)
        self.assertAlmostEqual(tester.coarse_edge(charges, np.array([0, 1, 4, 5.0]),
                                                  injections), 1.15)
        self.assertAlmostEqual(tester.coarse_edge(charges[::-1], np.array([5, 5, 0, 0.0]),
                                                  injections), 1.15)

    def test_curve_that_never_crosses_fails(self):
        charges = np.array([1.0, 1.1, 1.2])
        with self.assertRaisesRegex(ValueError, "never reaches 50 %"):
            tester.coarse_edge(charges, np.array([0, 1, 2.0]), np.full(3, 5.0))

    def test_curve_full_everywhere_fails(self):
        charges = np.array([1.0, 1.1, 1.2])
        with self.assertRaisesRegex(ValueError, "at 100 % at its lowest charge"):
            tester.coarse_edge(charges, np.full(3, 5.0), np.full(3, 5.0))

    def test_threshold_outside_its_span_fails(self):
        self.mus[2] = self.NOMINAL[2] + 1.7
        rng = np.random.default_rng(3)
        path = self.write("coarse.csv", self.counts(tester.coarse_plan(tester.depths_mv()),
                                                    rng))
        with self.assertRaisesRegex(ValueError, "threshold 3: the curve never reaches"):
            tester.coarse_analyse(path, tester.depths_mv())
        self.mus[2] = self.NOMINAL[2] - 1.7
        path = self.write("coarse.csv", self.counts(tester.coarse_plan(tester.depths_mv()),
                                                    rng))
        with self.assertRaisesRegex(ValueError, "threshold 3: the curve is at 100 %"):
            tester.coarse_analyse(path, tester.depths_mv())

    def test_both_passes_find_offset_thresholds(self):
        rng = np.random.default_rng(11)
        depths = tester.depths_mv()
        coarse = self.write("coarse.csv", self.counts(tester.coarse_plan(depths), rng))
        edges = tester.coarse_analyse(coarse, depths)
        for edge, mu in zip(edges, self.mus):
            self.assertLess(abs(edge - mu), 0.06)
        fine = self.write("fine.csv", self.counts(tester.fine_plan(edges), rng))
        results = tester.analyse(fine, depths)
        for k, mu in enumerate(self.mus, 1):
            self.assertAlmostEqual(results[f"th{k}_fc"], mu, delta=0.01)

    def test_main_plans_both_passes(self):
        coarse = Path(self.folder.name) / "coarse_plan.csv"
        status, _, _ = run_main("coarse", "--output", str(coarse))
        self.assertEqual(status, 0)
        rows = [line.split(",") for line in coarse.read_text().splitlines()[2:]]
        plan = [(float(charge), float(level), int(count)) for charge, level, count in rows]
        counts = self.write("coarse.csv", self.counts(plan, np.random.default_rng(5)))
        status, output, error = run_main("fine", str(counts))
        self.assertEqual((status, error), (0, ""))
        self.assertTrue(output.startswith("# C_inj 53.05 fF, test_hi 1.2 V, coarse 50 % "))
        self.assertEqual(len(output.splitlines()), 2 + 4 * 21)
        status, _, error = run_main("fine", str(coarse))
        self.assertEqual(status, 1)
        self.assertIn("header", error)


class Trim(unittest.TestCase):

    def test_targets_are_the_channel_means(self):
        targets = tester.trim_targets([[1.0, 4.0, 8.0, 12.0], [1.2, 4.4, 7.8, 12.6]])
        for got, want in zip(targets, [1.1, 4.2, 7.9, 12.3]):
            self.assertAlmostEqual(got, want, 12)

    def test_targets_need_two_channels(self):
        with self.assertRaises(ValueError):
            tester.trim_targets([[1.0, 4.0, 8.0, 12.0]])
        with self.assertRaises(ValueError):
            tester.trim_targets([[1.0, 4.0, 8.0], [1.0, 4.0, 8.0]])

    def test_codes_from_each_channel_slope(self):
        # -0.05 fC a code on channel 0, +0.04 on channel 1
        before = [[1.2, 4.0, 8.0, 12.0], [1.41, 4.21, 7.6, 12.3]]
        after = [[value - 0.4 for value in before[0]], [value + 0.32 for value in before[1]]]
        targets = [1.3, 4.1, 7.8, 12.15]
        codes, ends = tester.trim_codes(before, after, targets)
        self.assertEqual(codes, [[14, 14, 20, 13], [13, 13, 21, 12]])
        self.assertEqual(ends, [])

    def test_codes_at_either_end_flagged(self):
        before = [[1.2, 4.0, 8.0, 12.0]]
        after = [[value - 0.4 for value in before[0]]]
        codes, ends = tester.trim_codes(before, after, [0.2, 4.0, 9.0, 12.0])
        self.assertEqual(codes, [[31, 16, 0, 16]])
        self.assertEqual(ends, [(0, 1, 36), (0, 3, -4)])

    def test_a_trim_that_does_not_move_fails(self):
        with self.assertRaisesRegex(ValueError, "channel 0, threshold 2: the trim does not"):
            tester.trim_codes([[1.0, 4.0, 8.0, 12.0]], [[0.6, 4.0, 7.6, 11.6]],
                              [1.0, 4.0, 8.0, 12.0])

    def test_frame_most_significant_first(self):
        self.assertEqual(tester.config_frame([16, 16, 16, 16]), 0x084210)
        self.assertEqual(tester.config_frame([1, 2, 3, 31], fast=1), 0x1F8C41)
        for codes in ([16, 16, 16], [32, 0, 0, 0], [-1, 0, 0, 0], [1.5, 0, 0, 0]):
            with self.subTest(codes=codes), self.assertRaises(ValueError):
                tester.config_frame(codes)


class Analyse(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "scurve.csv"
        self.known = (CASES / "scurve_known.csv").read_text().splitlines()

    def tearDown(self):
        self.folder.cleanup()

    def analyse(self, lines):
        self.path.write_text("\n".join(lines) + "\n")
        return tester.analyse(self.path, DEPTHS)

    def edit(self, charge, text):
        """The known lines with the data line at this charge replaced."""
        lines = list(self.known)
        index = next(i for i, line in enumerate(lines) if line.startswith(charge + ","))
        lines[index] = text
        return lines

    def assert_known(self, results, sigmas):
        for k in range(4):
            self.assertAlmostEqual(results[f"th{k + 1}_fc"], MU[k], delta=1e-4)
            self.assertAlmostEqual(results[f"noise{k + 1}_e"], sigmas[k] * E_PER_FC,
                                   delta=0.05)
        self.assertAlmostEqual(results["noise_worst_e"], 0.034 * E_PER_FC, delta=0.05)
        self.assertAlmostEqual(results["gain_mv_fc"], 19.0, delta=1e-3)
        self.assertAlmostEqual(results["offset_mv"], -2.0, delta=0.01)

    # ---------------------------------------------------------------- known answers

    def test_known_worst_last(self):
        results = tester.analyse(CASES / "scurve_known.csv", DEPTHS)
        self.assert_known(results, SIGMA)
        self.assertEqual(results["noise_worst_e"], results["noise4_e"])

    def test_known_worst_first(self):
        results = tester.analyse(CASES / "scurve_worst_first.csv", DEPTHS)
        self.assert_known(results, list(reversed(SIGMA)))
        self.assertEqual(results["noise_worst_e"], results["noise1_e"])

    def test_row_order_does_not_matter(self):
        header = self.known.index(",".join(tester.HEADER))
        lines = self.known[:header + 1] + list(reversed(self.known[header + 1:]))
        forward = tester.analyse(CASES / "scurve_known.csv", DEPTHS)
        for name, value in self.analyse(lines).items():
            self.assertAlmostEqual(value, forward[name], places=6, msg=name)

    def test_gain_from_other_depths(self):
        # the same thresholds against depths twice as deep give twice the gain
        results = tester.analyse(CASES / "scurve_known.csv", [2 * d for d in DEPTHS])
        self.assertAlmostEqual(results["gain_mv_fc"], 38.0, delta=2e-3)
        self.assertAlmostEqual(results["offset_mv"], -4.0, delta=0.02)

    def test_seeded_binomial(self):
        # N = 100 at 0.01 fC steps and sigma 0.03 fC gives standard errors of
        # 0.0013 fC on the 50 % point and 4 % on the width (Fisher information),
        # so each limit below is about five of them.
        rng = np.random.default_rng(7)
        mus = [1.47, 4.42, 7.85, 12.27]
        charges = np.round(np.arange(0.8, 13.0, 0.01), 9)
        lines = [",".join(tester.HEADER)]
        for charge in charges:
            hits = [rng.binomial(100, phi((charge - mu) / 0.03)) for mu in mus] + [0]
            for k in range(1, 4):
                hits[k] = min(hits[k], hits[k - 1])
            counts = [hits[k] - hits[k + 1] for k in range(4)]
            lines.append(f"{charge:.10g},100," + ",".join(map(str, counts)))
        results = self.analyse(lines)
        for k in range(4):
            self.assertAlmostEqual(results[f"th{k + 1}_fc"], mus[k], delta=0.007)
            self.assertAlmostEqual(results[f"noise{k + 1}_e"] / (0.03 * E_PER_FC), 1.0,
                                   delta=0.2)

    def test_main_prints_every_name(self):
        status, output, _ = run_main("analyse", str(CASES / "scurve_known.csv"))
        self.assertEqual(status, 0)
        names = [line.split(" = ")[0] for line in output.splitlines()]
        self.assertEqual(names, tester.RESULT_NAMES)
        self.assertIn("gain_mv_fc = 19\n", output)

    # ---------------------------------------------------------------- undecided curves

    def test_falling_curve_fails(self):
        with self.assertRaisesRegex(ValueError, "threshold 1: .*falls with charge"):
            tester.analyse(CASES / "scurve_falling.csv", DEPTHS)

    def test_coarse_step_fails(self):
        with self.assertRaisesRegex(ValueError, "threshold 1: .*too coarse"):
            tester.analyse(CASES / "scurve_coarse.csv", DEPTHS)

    def test_no_crossing_fails(self):
        with self.assertRaisesRegex(ValueError, "threshold 4: .*never crosses 50 %"):
            tester.analyse(CASES / "scurve_no_crossing.csv", DEPTHS)

    def test_one_point_inside_edge_fails(self):
        lines = [",".join(tester.HEADER), "1.0,100,0,0,0,0", "1.5,100,40,0,0,0",
                 "2.0,100,100,0,0,0"]
        with self.assertRaisesRegex(ValueError, "1 of the charges .* too coarse"):
            self.analyse(lines)

    def test_flat_curve_fails(self):
        lines = [",".join(tester.HEADER), "1.0,100,0,0,0,0", "2.0,100,0,0,0,0"]
        with self.assertRaisesRegex(ValueError, "threshold 1: .*never crosses"):
            self.analyse(lines)

    # ---------------------------------------------------------------- garbled files

    def test_missing_file_fails(self):
        status, output, error = run_main("analyse", str(self.path))
        self.assertEqual(status, 1)
        self.assertEqual(output, "")
        self.assertIn("error:", error)

    def test_missing_column_fails(self):
        lines = [line.rsplit(",", 1)[0] if not line.startswith("#") else line
                 for line in self.known]
        with self.assertRaisesRegex(ValueError, "header must be"):
            self.analyse(lines)

    def test_extra_column_fails(self):
        lines = [line + ",count5" if line.startswith("charge_fc") else line
                 for line in self.known]
        with self.assertRaisesRegex(ValueError, "header must be"):
            self.analyse(lines)

    def test_short_data_line_fails(self):
        with self.assertRaisesRegex(ValueError, "5 fields"):
            self.analyse(self.edit("1.5", "1.5,100000,0,0,0"))

    def test_long_data_line_fails(self):
        with self.assertRaisesRegex(ValueError, "7 fields"):
            self.analyse(self.edit("1.5", "1.5,100000,0,0,0,0,0"))

    def test_non_numeric_fails(self):
        for text in ("1.5,100000,x,0,0,0", "abc,100000,0,0,0,0", "1.5,1e5,0,0,0,0",
                     "1.5,100000,2.5,0,0,0", "1.5,100000,,0,0,0"):
            with self.subTest(text=text), self.assertRaisesRegex(ValueError, "non-numeric"):
                self.analyse(self.edit("1.5", text))

    def test_bad_charge_fails(self):
        for text in ("nan,100000,0,0,0,0", "-0.5,100000,0,0,0,0", "inf,100000,0,0,0,0"):
            with self.subTest(text=text), self.assertRaisesRegex(ValueError, "charge"):
                self.analyse(self.edit("1.5", text))

    def test_count_above_injections_fails(self):
        with self.assertRaisesRegex(ValueError, "above the 100000 injections"):
            self.analyse(self.edit("1.5", "1.5,100000,100001,0,0,0"))

    def test_counts_adding_above_injections_fail(self):
        with self.assertRaisesRegex(ValueError, "add up to more"):
            self.analyse(self.edit("1.5", "1.5,100000,60000,0,0,50000"))

    def test_negative_count_fails(self):
        with self.assertRaisesRegex(ValueError, "negative count"):
            self.analyse(self.edit("1.5", "1.5,100000,0,-1,0,0"))

    def test_no_injections_fails(self):
        with self.assertRaisesRegex(ValueError, "injections must be at least 1"):
            self.analyse(self.edit("1.5", "1.5,0,0,0,0,0"))

    def test_no_header_fails(self):
        lines = [line for line in self.known if not line.startswith("charge_fc")]
        with self.assertRaisesRegex(ValueError, "header must be"):
            self.analyse(lines)

    def test_comments_only_fail(self):
        with self.assertRaisesRegex(ValueError, "no header line"):
            self.analyse(["# nothing"])

    def test_no_data_fails(self):
        with self.assertRaisesRegex(ValueError, "no data lines"):
            self.analyse([",".join(tester.HEADER)])


class Compare(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.results = Path(self.folder.name) / "results.txt"
        self.expected = Path(self.folder.name) / "expected.json"
        self.known = tester.analyse(CASES / "scurve_known.csv", DEPTHS)
        self.results.write_text(tester.results_text(self.known))

    def tearDown(self):
        self.folder.cleanup()

    def compare(self, expected, *options):
        self.expected.write_text(json.dumps(expected))
        return run_main("compare", str(self.results), "--expected", str(self.expected),
                        *options)

    def test_known_values_pass(self):
        expected = {f"th{k + 1}_fc": MU[k] for k in range(4)}
        expected.update({f"noise{k + 1}_e": SIGMA[k] * E_PER_FC for k in range(4)})
        expected.update(noise_worst_e=212.2, gain_mv_fc=19.0)
        status, output, _ = self.compare(expected)
        self.assertEqual(status, 0, output)
        self.assertIn("compare: 0 of 10 outside tolerance", output)

    def test_threshold_limit_both_signs(self):
        for shift, status in ((0.049, 0), (-0.049, 0), (0.051, 1), (-0.051, 1)):
            with self.subTest(shift=shift):
                self.assertEqual(self.compare({"th2_fc": MU[1] + shift})[0], status)

    def test_gain_limit_both_signs(self):
        for factor, status in ((1.019, 0), (0.981, 0), (1.021, 1), (0.979, 1),
                               (2.0, 1), (0.5, 1)):
            with self.subTest(factor=factor):
                self.assertEqual(self.compare({"gain_mv_fc": 19.0 / factor})[0], status)

    def test_noise_limit_both_signs(self):
        noise = SIGMA[2] * E_PER_FC
        for factor, status in ((1.19, 0), (0.81, 0), (1.21, 1), (0.79, 1), (2.0, 1),
                               (0.5, 1)):
            with self.subTest(factor=factor):
                # measured over expected is the factor
                self.assertEqual(self.compare({"noise3_e": noise / factor})[0], status)

    def test_difference_printed(self):
        status, output, _ = self.compare({"th1_fc": 1.5})
        self.assertEqual(status, 1)
        self.assertRegex(output, r"th1_fc +1\.6842 +1\.5000 +\+0\.1842 fC +0\.0500 fC +OUTSIDE")

    def test_tolerance_option(self):
        self.assertEqual(self.compare({"th1_fc": 1.5}, "--threshold-tolerance", "0.2")[0], 0)
        self.assertEqual(self.compare({"gain_mv_fc": 20}, "--gain-tolerance", "6")[0], 0)
        self.assertEqual(self.compare({"gain_mv_fc": 20}, "--gain-tolerance", "4")[0], 1)

    def test_command_line_value_overrides_file(self):
        status, output, _ = self.compare({"gain_mv_fc": 38.0}, "--expect", "gain_mv_fc=19.1")
        self.assertEqual(status, 0, output)

    def test_command_line_only(self):
        status, _, _ = run_main("compare", str(self.results), "--expect", "th4_fc=13.0")
        self.assertEqual(status, 1)

    def test_nothing_expected_fails(self):
        status, _, error = run_main("compare", str(self.results))
        self.assertEqual(status, 1)
        self.assertIn("no expected value", error)

    def test_unknown_expected_name_fails(self):
        for expected in ({"th1_fC": 1.5}, {"offset_mv": 0.0}):
            with self.subTest(expected=expected):
                status, _, error = self.compare(expected)
                self.assertEqual(status, 1)
                self.assertIn("cannot be compared", error)

    def test_garbled_expected_fails(self):
        for text in ('{"th1_fc": "1.5"}', '{"th1_fc": true}', '[1.5]', '{"th1_fc": 1.5',
                     '{"gain_mv_fc": 0}', '{"noise1_e": -170}'):
            with self.subTest(text=text):
                self.expected.write_text(text)
                status, _, error = run_main("compare", str(self.results),
                                            "--expected", str(self.expected))
                self.assertEqual(status, 1)
                self.assertIn("error:", error)

    def test_missing_expected_file_fails(self):
        status, _, error = run_main("compare", str(self.results), "--expected",
                                    str(self.expected))
        self.assertEqual(status, 1)
        self.assertIn("error:", error)

    def test_missing_result_fails(self):
        lines = self.results.read_text().splitlines()
        self.results.write_text("\n".join(lines[:-1]) + "\n")
        status, _, error = self.compare({"th1_fc": MU[0]})
        self.assertEqual(status, 1)
        self.assertIn("missing offset_mv", error)

    def test_garbled_result_fails(self):
        text = self.results.read_text()
        for garbled, message in ((text.replace("th2_fc = ", "th2_fc= "), "unreadable"),
                                 (text.replace("th2_fc = ", "th2_fc = x"), "not a number"),
                                 (re.sub(r"(?m)^gain_mv_fc = .*$", "gain_mv_fc = nan", text),
                                  "not a number"),
                                 (text + "th1_fc = 1.5\n", "given twice"),
                                 (text + "count5 = 3\n", "unknown result")):
            with self.subTest(message=message):
                self.results.write_text(garbled)
                status, _, error = self.compare({"th1_fc": MU[0]})
                self.assertEqual(status, 1)
                self.assertIn(message, error)

    def test_missing_results_file_fails(self):
        self.results.unlink()
        status, _, error = self.compare({"th1_fc": MU[0]})
        self.assertEqual(status, 1)
        self.assertIn("error:", error)


class Procedure(unittest.TestCase):

    def test_plan_analyse_compare(self):
        # exact Phi counts on the plan's own steps, at 20 mV/fC and 0.03 fC
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            status, _, _ = run_main("plan", "--gain", "20", "--span", "0.3",
                                    "--injections", "100000",
                                    "--output", str(folder / "plan.csv"))
            self.assertEqual(status, 0)
            rows = [line.split(",") for line in (folder / "plan.csv").read_text().splitlines()
                    if line[0].isdigit()]
            mus = [depth / 20.0 for depth in DEPTHS]
            lines = [",".join(tester.HEADER)]
            for charge, level, injections in rows:
                self.assertAlmostEqual(float(charge), 53.05 * (1.2 - float(level)), delta=1e-4)
                hits = [round(int(injections) * phi((float(charge) - mu) / 0.03))
                        for mu in mus] + [0]
                counts = [hits[k] - hits[k + 1] for k in range(4)]
                lines.append(f"{charge},{injections}," + ",".join(map(str, counts)))
            (folder / "scurve.csv").write_text("\n".join(lines) + "\n")

            status, output, _ = run_main("analyse", str(folder / "scurve.csv"))
            self.assertEqual(status, 0)
            (folder / "results.txt").write_text(output)
            status, output, _ = run_main(
                "compare", str(folder / "results.txt"),
                *[f"--expect=th{k + 1}_fc={mu}" for k, mu in enumerate(mus)],
                "--expect", "gain_mv_fc=20", "--expect", f"noise_worst_e={0.03 * E_PER_FC}",
                "--threshold-tolerance", "0.001", "--gain-tolerance", "0.01",
                "--noise-tolerance", "0.1")
            self.assertEqual(status, 0, output)


class Generated(unittest.TestCase):

    def test_cases_match_their_generator(self):
        spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
        make_cases = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(make_cases)
        cases = make_cases.cases()
        self.assertEqual(sorted(cases), sorted(path.name for path in CASES.glob("*.csv")))
        for name, text in cases.items():
            with self.subTest(name=name):
                self.assertEqual((CASES / name).read_text(), text)

    def test_generator_answer_matches_tests(self):
        spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
        make_cases = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(make_cases)
        self.assertEqual(list(make_cases.DEPTHS_MV), DEPTHS)
        self.assertEqual(list(make_cases.SIGMA_FC), SIGMA)
        for got, want in zip(make_cases.MU_FC, MU):
            self.assertAlmostEqual(got, want, places=12)


if __name__ == "__main__":
    unittest.main()
