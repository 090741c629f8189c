import contextlib
import io
import math
import re
import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import wholepath  # noqa: E402
from meas import figures  # noqa: E402
from meas.waves import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def levels_from(path, count=4):
    """Levels of count conversions each, every conversion carrying the table's VOUT for its current."""
    rows = [line.split() for line in path.read_text().splitlines()[1:] if line.strip()]
    return [[{"iin": float(row[0]), "vout": [float(value) for value in row[1:]]} for _ in range(count)] for row in rows]


def printed_gaps(levels, decomposed):
    out = io.StringIO()
    with contextlib.redirect_stdout(out):
        wholepath.gaps(levels, decomposed)
    return dict(re.findall(r"^(\w+) = (\S+)$", out.getvalue(), re.M))


class RatioGap(unittest.TestCase):
    def test_known_gap(self):
        self.assertAlmostEqual(figures.ratio_gap_pct(16.016, 16.0), 0.1, places=9)
        self.assertAlmostEqual(figures.ratio_gap_pct(44.088, 44.0), 0.2, places=9)

    def test_either_sign_gives_its_magnitude(self):
        self.assertAlmostEqual(figures.ratio_gap_pct(15.984, 16.0), 0.1, places=9)
        self.assertAlmostEqual(figures.ratio_gap_pct(16.016, 16.0), figures.ratio_gap_pct(15.984, 16.0), places=9)

    def test_worst_of_two_overlaps_in_both_orders(self):
        first = figures.ratio_gaps([16.016, 44.088], [16.0, 44.0])
        second = figures.ratio_gaps([44.088, 16.016], [44.0, 16.0])
        self.assertAlmostEqual(figures.worst(first, "max"), 0.2, places=9)
        self.assertAlmostEqual(figures.worst(second, "max"), 0.2, places=9)

    def test_missing_or_garbled_ratio_fails(self):
        for measured, decomposed in [(None, 16.0), (math.nan, 16.0), (16.0, math.inf), (16.0, 0.0), (-16.0, 16.0)]:
            with self.assertRaises(MeasureError):
                figures.ratio_gap_pct(measured, decomposed)
        with self.assertRaises(MeasureError):
            figures.ratio_gaps([16.0, 44.0], [16.0])
        with self.assertRaises(MeasureError):
            figures.ratio_gaps([], [])


class LevelReading(unittest.TestCase):
    def test_last_conversion_below_zero(self):
        run = [{"vout": [2.0, 2.1, 2.2]}, {"vout": [2.0, 2.1, 2.2]}, {"vout": [1.9, 2.25, 2.2]}]
        self.assertAlmostEqual(figures.level_reading(run, [2.3, 2.3, 2.3], 0), 0.4)
        self.assertAlmostEqual(figures.level_reading(run, [2.3, 2.3, 2.3], 1), 0.05)

    def test_short_level_or_garbled_value_fails(self):
        with self.assertRaises(MeasureError):
            figures.level_reading([{"vout": [2.0]}, {"vout": [2.0]}], [2.3], 0)
        with self.assertRaises(MeasureError):
            figures.level_reading([{"vout": [math.nan]}] * 3, [2.3], 0)


class StartLevels(unittest.TestCase):
    def setUp(self):
        self.time = np.arange(0.0, 1001e-9, 1e-9)
        self.gate = np.where(self.time < 400e-9, 0.0, 3.3)
        self.node = 2.3 + 1e3 * self.time

    def test_level_at_the_opening_nearest_each_start(self):
        (level,), = figures.start_levels(self.time, self.gate, 0.33, [self.node], [405e-9])
        self.assertAlmostEqual(level, 2.3 + 1e3 * 399.1e-9, places=9)

    def test_start_far_from_any_opening_fails(self):
        with self.assertRaises(MeasureError):
            figures.start_levels(self.time, self.gate, 0.33, [self.node], [800e-9])
        with self.assertRaises(MeasureError):
            figures.start_levels(self.time, np.zeros_like(self.time), 0.33, [self.node], [405e-9])


class OverlapGaps(unittest.TestCase):
    def test_gap_of_one_overlap_is_the_worst(self):
        found = printed_gaps(levels_from(CASES / "wholepath_levels.txt"), (16.0, 48.0))
        self.assertAlmostEqual(float(found["vout_ratio01"]), 16.016, places=4)
        self.assertAlmostEqual(float(found["vout_ratio12"]), 48.0, places=4)
        self.assertAlmostEqual(float(found["gap_pct"]), 0.1, places=4)

    def test_worst_gap_in_the_other_overlap(self):
        found = printed_gaps(levels_from(CASES / "wholepath_levels.txt"), (16.016, 48.048))
        self.assertAlmostEqual(float(found["gap01_pct"]), 0.0, places=4)
        self.assertAlmostEqual(float(found["gap_pct"]), 0.1, delta=2e-4)

    def test_missing_level_or_short_level_fails(self):
        with self.assertRaises(MeasureError):
            printed_gaps(levels_from(CASES / "wholepath_levels_short.txt"), (16.0, 48.0))
        with self.assertRaises(MeasureError):
            printed_gaps(levels_from(CASES / "wholepath_levels.txt", count=2), (16.0, 48.0))


if __name__ == "__main__":
    unittest.main()
