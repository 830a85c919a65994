# ----------------------------------------------------------------------------
# test_chain_model.py  tests of the chain model's measurements
# ----------------------------------------------------------------------------

import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))

import chain_model as model  # noqa: E402

CSA = {"feedback_resistance": 18e6, "feedback_tau": 2.5e-6, "rise_tau": 1.5e-9}
SHAPER = {"shaper_dc_gain": 0.12, "zero_tau": 2.45e-6, "shaping_tau": 36e-9,
          "shaping_q": 0.6, "ota_tau": 3e-9, "ota_q": 0.55}


def pwl_points(text):
    values = [float(word.rstrip("n")) * (1e-9 if word.endswith("n") else 1)
              for word in text.split()]
    return np.array(values[0::2]), np.array(values[1::2])


class PulseTrain(unittest.TestCase):

    def test_charge_of_each_triangle(self):
        times, current = pwl_points(model.pulse_train([1e-6, 2e-6], [2.0, 16.0]))
        first = times < 1.5e-6
        self.assertAlmostEqual(np.trapezoid(current[first], times[first]) / 1e-15, 2.0, 6)
        self.assertAlmostEqual(np.trapezoid(current[~first], times[~first]) / 1e-15, 16.0, 6)

    def test_overlapping_triangles_add(self):
        times, current = pwl_points(model.pulse_train([1e-6, 1.000002e-6], [4.0, 4.0]))
        self.assertAlmostEqual(np.trapezoid(current, times) / 1e-15, 8.0, 6)
        self.assertTrue(np.all(np.diff(times) > 0))

    def test_bad_trains_fail(self):
        with self.assertRaises(model.ModelError):
            model.pulse_train([2e-6, 1e-6], [1.0, 1.0])
        with self.assertRaises(model.ModelError):
            model.pulse_train([1e-6], [1.0, 2.0])
        with self.assertRaises(model.ModelError):
            model.pulse_train([], [])


class LevelSteps(unittest.TestCase):

    def test_each_level_held_until_the_next(self):
        text = model.level_steps([1.0, 3.0], [1.1, 1.0], start=1.2)
        self.assertEqual(text.split(), ["0", "1.2",
                                        "1.0000u", "1.2000000", "1.0100u", "1.1000000",
                                        "3.0000u", "1.1000000", "3.0100u", "1.0000000"])


class TransferFits(unittest.TestCase):

    def setUp(self):
        self.f = np.logspace(3, 9, 241)
        params = dict(CSA, **SHAPER)
        self.csa = model.csa_transfer(self.f, params)
        self.chain = self.csa * model.shaper_transfer(self.f, params)

    def test_csa_known_answer(self):
        fitted = model.fit_csa(self.f, self.csa)
        self.assertAlmostEqual(fitted["feedback_resistance"] / 18e6, 1, 3)
        self.assertAlmostEqual(fitted["feedback_tau"] / 2.5e-6, 1, 2)
        self.assertAlmostEqual(fitted["rise_tau"] / 1.5e-9, 1, 1)

    def test_shaper_known_answer(self):
        fitted = model.fit_shaper(self.f, self.chain, dict(CSA))
        self.assertAlmostEqual(fitted["shaper_dc_gain"] / 0.12, 1, 2)
        self.assertAlmostEqual(fitted["zero_tau"] / 2.45e-6, 1, 2)
        self.assertAlmostEqual(fitted["shaping_tau"] / 36e-9, 1, 1)
        self.assertAlmostEqual(fitted["shaping_q"] / 0.6, 1, 1)
        self.assertAlmostEqual(fitted["ota_tau"] / 3e-9, 1, 1)

    def test_sign_of_the_shaper(self):
        low = model.shaper_transfer(np.array([1.0]), SHAPER)[0]
        self.assertLess(low.real, 0)

    def test_short_sweep_fails(self):
        band = self.f >= 1e5
        with self.assertRaises(model.ModelError):
            model.fit_csa(self.f[band], self.csa[band])


class DoubleCounts(unittest.TestCase):

    def test_each_event_has_its_arrival(self):
        self.assertEqual(model.double_counts([1.0, 2.0, 3.0], [1.1, 2.1, 3.1]), 0)

    def test_event_without_arrival(self):
        self.assertEqual(model.double_counts([1.0, 3.0], [1.1, 1.6, 3.1]), 1)

    def test_order_of_inputs(self):
        self.assertEqual(model.double_counts([3.0, 1.0], [3.1, 1.6, 1.1]), 1)

    def test_merged_arrivals_are_no_double(self):
        self.assertEqual(model.double_counts([1.0, 1.05, 2.0], [1.1, 2.1]), 0)


class Binning(unittest.TestCase):

    def hits(self, windows):
        time = np.arange(0, 2e-6, 1e-9)
        levels = np.zeros((4, time.size))
        for threshold, start, stop in windows:
            levels[threshold - 1, (time >= start) & (time < stop)] = 1.8
        return time, levels

    def test_highest_threshold_wins(self):
        time, levels = self.hits([(1, 100e-9, 400e-9), (2, 120e-9, 380e-9),
                                  (3, 150e-9, 300e-9),
                                  (1, 1e-6, 1.2e-6)])
        starts, bins = model.bin_events(time, levels, 0.9)
        self.assertEqual(bins, [3, 1])
        np.testing.assert_allclose(starts, [100e-9, 1e-6], atol=10e-9)

    def test_event_open_at_the_end_is_not_counted(self):
        time, levels = self.hits([(1, 1.9e-6, 2.1e-6)])
        starts, bins = model.bin_events(time, levels, 0.9)
        self.assertEqual((list(starts), bins), ([], []))


class DeadTime(unittest.TestCase):

    rates = np.array([0.5e6, 1e6, 2e6, 5e6, 10e6])

    def test_paralysable_known_answer(self):
        counted = self.rates * np.exp(-self.rates * 200e-9)
        tau, spread = model.dead_time_fit(self.rates, counted, True)
        self.assertAlmostEqual(tau / 200e-9, 1, 4)
        self.assertLess(spread, 1e-6)

    def test_non_paralysable_known_answer(self):
        counted = self.rates / (1 + self.rates * 100e-9)
        tau, _ = model.dead_time_fit(self.rates, counted, False)
        self.assertAlmostEqual(tau / 100e-9, 1, 4)

    def test_bad_rates_fail(self):
        with self.assertRaises(model.ModelError):
            model.dead_time_fit([1e6], [1e6], True)
        with self.assertRaises(model.ModelError):
            model.dead_time_fit([1e6, 2e6], [1e6, 0.0], True)


def shaper_waveform(bumps, baseline=0.7, step=0.2e-9):
    """A 100 mV pulse at 10.1 us, going down from the baseline, with extra
    dips of (time, volts) as narrow triangles."""
    time = np.arange(9e-6, 12e-6, step)
    value = baseline - 0.1 * np.clip(1 - np.abs(time - 10.1e-6) / 50e-9, 0, None)
    for at, depth in bumps:
        value = value - depth * np.clip(1 - np.abs(time - at) / 5e-9, 0, None)
    return time, value


class PileupGap(unittest.TestCase):

    def test_same_waveform_has_no_gap(self):
        gap, _ = model.waveform_gap(shaper_waveform([]), shaper_waveform([]), 10e-6, 11e-6)
        self.assertAlmostEqual(gap, 0, 9)

    def test_gap_known_answer(self):
        gap, at = model.waveform_gap(shaper_waveform([]), shaper_waveform([(10.5e-6, 3e-3)]),
                                     10e-6, 11e-6)
        self.assertAlmostEqual(gap, 3.0, 6)
        self.assertAlmostEqual(at, 10.5e-6, 12)

    def test_own_baselines(self):
        other = shaper_waveform([(10.5e-6, 3e-3)], baseline=0.72)
        gap, _ = model.waveform_gap(shaper_waveform([]), other, 10e-6, 11e-6)
        self.assertAlmostEqual(gap, 3.0, 6)

    def test_worst_gap_first_or_last(self):
        early = shaper_waveform([(10.3e-6, 4e-3), (10.7e-6, 1e-3)])
        late = shaper_waveform([(10.3e-6, 1e-3), (10.7e-6, 4e-3)])
        for other, time in ((early, 10.3e-6), (late, 10.7e-6)):
            gap, at = model.waveform_gap(shaper_waveform([]), other, 10e-6, 11e-6)
            self.assertAlmostEqual(gap, 4.0, 6)
            self.assertAlmostEqual(at, time, 12)

    def test_share_of_the_reference_depth(self):
        reference = shaper_waveform([])
        deeper = (reference[0], 0.7 - 2 * (0.7 - reference[1]))
        gap, _ = model.waveform_gap(reference, deeper, 10e-6, 11e-6)
        self.assertAlmostEqual(gap, 100.0, 6)
        gap, _ = model.waveform_gap(deeper, reference, 10e-6, 11e-6)
        self.assertAlmostEqual(gap, 50.0, 6)

    def test_bad_waveforms_fail(self):
        time, value = shaper_waveform([])
        with self.assertRaises(model.ModelError):
            model.waveform_gap((time, value), (time[:-1], value), 10e-6, 11e-6)
        with self.assertRaises(model.ModelError):
            model.waveform_gap((time, value), (time, value), 10e-6, 12.5e-6)
        with self.assertRaises(model.ModelError):
            model.waveform_gap((time, 0 * value + 0.7), (time, value), 10e-6, 11e-6)

    def test_pileup_train_pairs(self):
        times, charges = model.pileup_arrivals()
        self.assertEqual(len(times), 2 * len(model.PILEUP_PAIRS))
        delays = np.diff(times)[0::2]
        self.assertTrue(np.all((delays >= 100e-9 - 1e-15) & (delays <= 300e-9 + 1e-15)))
        self.assertTrue(all(charges[k] > charges[k + 1] for k in range(0, len(charges), 2)))


class ScanPieces(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def test_hit_words_pack_channel_zero_lowest(self):
        path = Path(self.folder.name) / "words.txt"
        path.write_text(" 0.0 1.0 0.0\n 1e-08 15.0 3.0\n 2e-08 0.0 8.0\n")
        self.assertEqual(model.hit_words(path, 2), "01\n3f\n80\n")

    def test_hit_words_off_the_clock_fail(self):
        path = Path(self.folder.name) / "words.txt"
        path.write_text(" 0.0 1.0\n 1.5e-08 1.0\n")
        with self.assertRaisesRegex(model.ModelError, "once a clock cycle"):
            model.hit_words(path, 1)
        path.write_text(" 0.0 16.0\n")
        with self.assertRaisesRegex(model.ModelError, "outside 0 to 15"):
            model.hit_words(path, 1)

    def test_strobe_pattern_checked_edge_by_edge(self):
        spacing = model.CLOCK_NS * model.SCURVE_SPACING
        width = model.CLOCK_NS * model.SCURVE_WIDTH
        period = model.CLOCK_NS * model.scurve_period(2)
        edges = []
        for step in range(3):
            for pulse in range(2):
                rise = 305 + step * period + pulse * spacing
                edges += [(rise, 1), (rise + width, 0)]
        self.assertEqual(model.strobe_pattern(edges, 3, 2), 305)
        edges[5] = (edges[5][0] + 10, 0)
        with self.assertRaisesRegex(model.ModelError, "periodic pattern"):
            model.strobe_pattern(edges, 3, 2)

    def test_padded_plans_repeat_their_last_charge(self):
        self.assertEqual(model.padded([[1.0, 2.0], [3.0]]), [[1.0, 2.0], [3.0, 3.0]])

    def test_offsets_seeded_and_referred_through_the_gain(self):
        params = dict(CSA, **SHAPER)
        first, drawn = model.model_channels(params, count=3, seed=5)
        again, _ = model.model_channels(params, count=3, seed=5)
        self.assertEqual(first, again)
        gain = model.sensor_gain(params)
        for channel, offsets in zip(first, drawn):
            for k, offset in enumerate(offsets, 1):
                self.assertAlmostEqual(channel[f"offset{k}"], -offset * gain, 12)
        spread = np.std([offsets for offsets in
                         model.model_channels(params, count=400, seed=5)[1]], axis=0)
        for got, want in zip(spread, model.OFFSET_SIGMA_FC):
            self.assertAlmostEqual(got / want, 1.0, delta=0.15)

    def test_codes_reach_the_model_through_the_register(self):
        env = {"data": self.folder.name}
        codes = [[0, 31, 16, 5], [23, 8, 12, 19]]
        channels = model.load_codes(env, [{"name": 0}, {"name": 1}], codes)
        for channel, row in zip(channels, codes):
            self.assertEqual([channel[f"trim{k}"] for k in range(1, 5)], row)
        self.assertEqual([channel["name"] for channel in channels], [0, 1])


class Logs(unittest.TestCase):

    def test_last_printed_value(self):
        log = "peak1 = 1.0\npeak1 = 2.5e-02\nother = 3\n"
        self.assertEqual(model.printed(log, ["peak1"]), {"peak1": 0.025})

    def test_missing_value_fails(self):
        with self.assertRaises(model.ModelError):
            model.printed("peak1 = 1.0\n", ["peak2"])

    def test_garbled_value_fails(self):
        with self.assertRaises(ValueError):
            model.printed("peak1 = nan-ish\n", ["peak1"])

    def test_noise_source_keeps_the_rms(self):
        params = {"noise_tau": 40e-9, "noise_rms": 1e-3}
        sigma = float(model.noise_source(params, 1).split()[-2])
        hold = math.exp(-model.NOISE_SAMPLE_NS / 40)
        self.assertAlmostEqual(sigma * math.sqrt((1 - hold) / (1 + hold)), 1e-3, 6)


if __name__ == "__main__":
    unittest.main()
