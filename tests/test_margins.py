import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import margins  # noqa: E402
from meas.waves import MeasureError  # noqa: E402


class Threshold(unittest.TestCase):
    def test_rising_crossing_of_a_step(self):
        sweep = np.array([0.0, 0.5, 1.0, 1.5])
        output = np.array([0.0, 0.0, 1.2, 1.2])
        self.assertAlmostEqual(margins.threshold(sweep, output, 0.6), 0.75)

    def test_falling_output_has_no_threshold(self):
        with self.assertRaises(MeasureError):
            margins.threshold(np.array([0.0, 1.0]), np.array([1.2, 0.0]), 0.6)


class RangeMargin(unittest.TestCase):
    def test_short_takes_the_lesser_in_both_orders(self):
        # comparator 0.2 V short, flag 0.05 V short
        self.assertAlmostEqual(margins.range_margin("short", 1.7, 1.5, 0.75, 0.8), 0.05)
        # comparator 0.05 V short, flag 0.2 V short
        self.assertAlmostEqual(margins.range_margin("short", 1.55, 1.5, 0.6, 0.8), 0.05)

    def test_clamped_takes_the_flag_that_fires(self):
        # integrator above the trip, dump base 1 V above the flag threshold
        self.assertAlmostEqual(margins.range_margin("clamped", 1.7, 1.5, 1.8, 0.8), 1.0)
        # comparator tripped by 0.3 V, dump off
        self.assertAlmostEqual(margins.range_margin("clamped", 1.2, 1.5, 0.0, 0.8), 0.3)

    def test_sign_of_a_missed_flag(self):
        # a clamped range whose comparator and flag both stay quiet has a negative margin
        self.assertLess(margins.range_margin("clamped", 1.7, 1.5, 0.5, 0.8), 0)

    def test_range_without_a_dump(self):
        self.assertAlmostEqual(margins.range_margin("short", 1.6, 1.5), 0.1)

    def test_garbled_values_fail(self):
        with self.assertRaises(MeasureError):
            margins.range_margin("short", float("nan"), 1.5)
        with self.assertRaises(MeasureError):
            margins.range_margin("sideways", 1.6, 1.5)
        with self.assertRaises(MeasureError):
            margins.range_margin("short", 1.6, 1.5, 0.5, None)


if __name__ == "__main__":
    unittest.main()
