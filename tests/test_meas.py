import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import convert  # noqa: E402
from meas import figures, waves  # noqa: E402
from meas.waves import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


class Waves(unittest.TestCase):
    def test_load_reads_named_columns(self):
        columns = waves.load(CASES / "wrdata_good.txt", ["time", "v(valid)"])
        self.assertEqual(len(columns["time"]), 4)
        self.assertAlmostEqual(columns["v(valid)"][2], 1.2)

    def test_load_fails_on_garbled_line(self):
        with self.assertRaises(MeasureError):
            waves.load(CASES / "wrdata_garbled.txt", ["time"])

    def test_load_fails_on_missing_column_and_file(self):
        with self.assertRaises(MeasureError):
            waves.load(CASES / "wrdata_good.txt", ["v(vout3)"])
        with self.assertRaises(MeasureError):
            waves.load(CASES / "no_such_file.txt", ["time"])

    def test_edges_tell_rising_from_falling(self):
        time = np.array([0.0, 1.0, 2.0, 3.0])
        values = np.array([0.0, 1.0, 1.0, 0.0])
        self.assertEqual(waves.edges(time, values, 0.5, rising=True), [0.5])
        self.assertEqual(waves.edges(time, values, 0.5, rising=False), [2.5])

    def test_mean_of_a_ramp_and_a_pulse(self):
        time = np.array([0.0, 1.0, 2.0, 4.0])
        self.assertAlmostEqual(waves.mean(time, np.array([0.0, 1.0, 2.0, 4.0]), 0.0, 4.0), 2.0)
        self.assertAlmostEqual(waves.mean(time, np.array([0.0, 0.0, 3.0, 3.0]), 2.0, 4.0), 3.0)
        with self.assertRaises(MeasureError):
            waves.mean(time, np.array([0.0, 0.0, 3.0, 3.0]), 3.0, 5.0)

    def test_at_refuses_outside_record(self):
        time = np.array([0.0, 1.0])
        self.assertAlmostEqual(waves.at(time, np.array([0.0, 2.0]), 0.25), 0.5)
        with self.assertRaises(MeasureError):
            waves.at(time, np.array([0.0, 2.0]), 1.5)


class Worst(unittest.TestCase):
    def test_both_orders(self):
        self.assertEqual(figures.worst([1.0, 3.0], "max"), 3.0)
        self.assertEqual(figures.worst([3.0, 1.0], "max"), 3.0)
        self.assertEqual(figures.worst([1.0, 3.0], "min"), 1.0)
        self.assertEqual(figures.worst([3.0, 1.0], "min"), 1.0)

    def test_empty_and_nan_fail(self):
        with self.assertRaises(MeasureError):
            figures.worst([], "min")
        with self.assertRaises(MeasureError):
            figures.worst([1.0, float("nan")], "max")


class Fit(unittest.TestCase):
    def test_straight_line_with_offset_fits_exactly(self):
        currents = [50e-9, 500e-9, 5e-6, 15e-6]
        values = [2.0 * c + 3e-9 for c in currents]
        gain, offset, pct = figures.minimax_fit(currents, values)
        self.assertAlmostEqual(gain, 0.5, places=6)
        self.assertLess(pct, 1e-6)

    def test_alternating_one_percent_is_one_percent(self):
        currents = [1.0, 2.0, 4.0]
        values = [1.01, 2.0 * 0.99, 4.0 * 1.01]
        gain, offset, pct = figures.minimax_fit(currents, values)
        self.assertAlmostEqual(pct, 1.0, delta=0.01)
        self.assertAlmostEqual(gain, 1.0, delta=1e-6)

    def test_nonlinearity_fits_each_picked_range(self):
        points = [(1.0, 0, [1.01, 9.0, 9.0]), (2.0, 0, [1.98, 9.0, 9.0]), (4.0, 0, [4.04, 9.0, 9.0]),
                  (10.0, 1, [0.0, 5.0, 1.0]), (20.0, 1, [0.0, 10.0, 2.0])]
        worst, fits = figures.nonlinearity(points)
        self.assertAlmostEqual(worst, 1.0, delta=0.01)
        self.assertEqual(fits[1][3], 2)

    def test_garbled_fit_fails(self):
        with self.assertRaises(MeasureError):
            figures.minimax_fit([1.0, 2.0], [1.0])
        with self.assertRaises(MeasureError):
            figures.minimax_fit([1.0, -2.0, 3.0], [1.0, 2.0, 3.0])
        with self.assertRaises(MeasureError):
            figures.minimax_fit([1.0, 2.0, 3.0], [1.0, float("nan"), 3.0])


class Ratio(unittest.TestCase):
    def test_known_ratio_and_sign(self):
        self.assertAlmostEqual(figures.incremental_ratio((1.0, 17.0), (1.0, 2.0)), 16.0)
        self.assertAlmostEqual(figures.incremental_ratio((17.0, 1.0), (2.0, 1.0)), 16.0)
        with self.assertRaises(MeasureError):
            figures.incremental_ratio((1.0, 17.0), (2.0, 1.0))
        with self.assertRaises(MeasureError):
            figures.incremental_ratio((1.0, 17.0), (1.0, 1.0))

    def test_flatness_from_middle(self):
        self.assertAlmostEqual(figures.flatness([16.0, 16.16, 16.0, 15.84, 16.0]), 1.0)
        self.assertAlmostEqual(figures.flatness([16.0, 15.84, 16.0, 16.16, 16.0]), 1.0)
        with self.assertRaises(MeasureError):
            figures.flatness([16.0, 16.0])

    def test_ratios_come_from_the_package(self):
        with tempfile.TemporaryDirectory() as folder:
            package = Path(folder) / "pkg.sv"
            package.write_text("localparam int RATIO01 = 16;\nlocalparam int RATIO12 = 44;\n")
            self.assertEqual(figures.ratios(package), (16, 44))
            package.write_text("localparam int RATIO01 = 16;\n")
            with self.assertRaises(MeasureError):
                figures.ratios(package)


class Settling(unittest.TestCase):
    def test_worst_relative_error(self):
        self.assertAlmostEqual(figures.settling_error([1.01, 0.995], 1.0), 1.0)
        self.assertAlmostEqual(figures.settling_error([0.995, 1.01], 1.0), 1.0)
        self.assertAlmostEqual(figures.settling_error([-1.01], -1.0), 1.0)
        with self.assertRaises(MeasureError):
            figures.settling_error([1.0], 0.0)


class Noise(unittest.TestCase):
    def test_ktc_of_range0_at_125c(self):
        self.assertAlmostEqual(figures.ktc_charge(125.0, 4.2e-12) * 1e15, 0.1518, delta=0.001)

    def test_shot_noise_over_a_window_counts_electrons(self):
        # 2qI white noise over 200 ns gives a variance of q times the charge collected
        freq = np.linspace(0.0, 5e9, 2000001)
        density = np.full_like(freq, np.sqrt(2 * 1.602e-19 * 50e-9))
        charge = figures.window_charge(freq, density, 200e-9)
        self.assertAlmostEqual(charge, np.sqrt(1.602e-19 * 50e-9 * 200e-9), delta=0.01 * charge)

    def test_band_rms_of_flat_noise(self):
        freq = np.array([0.0, 1e6])
        self.assertAlmostEqual(figures.band_rms(freq, np.array([1e-6, 1e-6])), 1e-3)

    def test_bad_spectrum_fails(self):
        with self.assertRaises(MeasureError):
            figures.band_rms(np.array([2.0, 1.0]), np.array([1.0, 1.0]))
        with self.assertRaises(MeasureError):
            figures.ktc_charge(27.0, 0.0)


def conversion_record(steps, ranges, vddd=1.2, period=400e-9):
    """A synthetic record: VALID high from 350 to 375 ns of each conversion, RANGE set at 250 ns."""
    time = np.arange(0.0, len(steps) * period, 1e-9)
    iin = np.zeros_like(time)
    valid = np.zeros_like(time)
    range0 = np.zeros_like(time)
    range1 = np.zeros_like(time)
    for k, (current, picked) in enumerate(zip(steps, ranges)):
        inside = (time >= k * period) & (time < (k + 1) * period)
        iin[inside] = current
        window = (time >= k * period + 350e-9) & (time < k * period + 375e-9)
        valid[window] = vddd
        held = time >= k * period + 250e-9
        range0[held] = vddd * (picked & 1)
        range1[held] = vddd * (picked >> 1)
    signals = {"iin": iin, "valid": valid, "range0": range0, "range1": range1,
               "ovr": np.zeros_like(time), "vout0": np.full_like(time, 2.3),
               "vout1": np.full_like(time, 2.3), "vout2": np.full_like(time, 2.3)}
    return time, signals


class Conversions(unittest.TestCase):
    def test_expected_range(self):
        self.assertEqual(figures.expected_range(100e-9), 0)
        self.assertEqual(figures.expected_range(50e-6), 1)
        self.assertEqual(figures.expected_range(5e-3), 2)
        self.assertEqual(figures.expected_range(200e-6), 1)
        with self.assertRaises(MeasureError):
            figures.expected_range(20e-6)
        with self.assertRaises(MeasureError):
            figures.expected_range(300e-6)

    def test_counts_wrong_ranges_from_third_conversion(self):
        steps = [100e-9] * 4 + [50e-6] * 4
        picked = [0, 0, 0, 0, 0, 0, 1, 0]
        time, signals = conversion_record(steps, picked)
        records = figures.conversions(time, signals, 1.2)
        self.assertEqual(len(records), 8)
        errors, judged = figures.range_errors(figures.levels(records))
        self.assertEqual((errors, judged), (1, 4))

    def test_first_conversion_after_each_step(self):
        # Range 0 is wrong in the first 50 uA conversion only, and the first 5 mA one is right
        steps = [0.0] * 2 + [100e-9] * 3 + [50e-6] * 3 + [5e-3] * 3
        picked = [0, 0, 0, 0, 0, 0, 1, 1, 2, 2, 2]
        time, signals = conversion_record(steps, picked)
        runs = figures.levels(figures.conversions(time, signals, 1.2))
        self.assertEqual(figures.first_range_errors(runs), 1)
        self.assertEqual(figures.range_errors(runs)[0], 0)
        # a wrong range later in a level is not a first-conversion error
        picked = [0, 0, 0, 0, 2, 1, 1, 1, 2, 2, 2]
        time, signals = conversion_record(steps, picked)
        runs = figures.levels(figures.conversions(time, signals, 1.2))
        self.assertEqual(figures.first_range_errors(runs), 0)

    def test_first_conversion_near_a_trip_point_fails(self):
        time, signals = conversion_record([16e-6] * 3, [1] * 3)
        runs = figures.levels(figures.conversions(time, signals, 1.2))
        with self.assertRaises(MeasureError):
            figures.first_range_errors(runs)

    def test_fewer_judged_than_planned_fails(self):
        time, signals = conversion_record([100e-9] * 4, [0] * 4)
        records = figures.conversions(time, signals, 1.2)
        with self.assertRaises(MeasureError):
            figures.range_errors(figures.levels(records), planned=3)

    def test_undecided_logic_level_fails(self):
        with self.assertRaises(MeasureError):
            figures.logic_level(0.6, 1.2)


class ConvertBench(unittest.TestCase):
    def run_post(self, tour):
        env = dict(os.environ, SIGNOFF_DIR=tempfile.mkdtemp(), SIGNOFF_TOUR=tour)
        return subprocess.run([sys.executable, str(ROOT / "benches" / "convert.py")], env=env,
                              capture_output=True, text=True)

    def test_tour_plans_one_judged_conversion_a_level(self):
        self.assertEqual(convert.PLANNED[0], 22)
        self.assertEqual(convert.PLANNED[1], 5)

    def test_unknown_staircase_fails(self):
        result = self.run_post("2")
        self.assertEqual(result.returncode, 1)
        self.assertIn("not a staircase", result.stdout)

    def test_missing_waveforms_fail(self):
        self.assertEqual(self.run_post("1.0").returncode, 1)


if __name__ == "__main__":
    unittest.main()
