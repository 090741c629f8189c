"""Tests of the reference bench's phase-margin and start-up arithmetic."""
import unittest
from pathlib import Path
import sys

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import refs  # noqa: E402
from meas.waves import MeasureError  # noqa: E402


def two_poles(gain, first, second, freq):
    """Loop gain of a two-pole amplifier, negative feedback taken out as refs does."""
    s = 1j * freq
    return gain / ((1 + s / first) * (1 + s / second))


class Margins(unittest.TestCase):
    freq = np.logspace(0, 10, 2001)

    def test_known_margin(self):
        # A second pole at the crossover gives 45 degrees; at twice it, about 63.4.
        loop = two_poles(1e4, 100.0, 1e6, self.freq)
        margin, fu = refs.margins(self.freq, loop)[0]
        self.assertAlmostEqual(fu, 786e3, delta=10e3)
        self.assertAlmostEqual(margin, 180 - 90 - np.degrees(np.arctan(fu / 1e6)), delta=0.3)

    def test_worst_first(self):
        loops = [two_poles(1e4, 100.0, 10e6, self.freq), two_poles(1e4, 100.0, 1e6, self.freq)]
        found = sorted(refs.margins(self.freq, loop)[0] for loop in loops)
        self.assertLess(found[0][0], found[1][0])
        both = refs.margins(self.freq, loops[0] * (self.freq < 1e5) + loops[1] * (self.freq >= 1e5))
        self.assertEqual(both, sorted(both))

    def test_no_crossing(self):
        self.assertEqual(refs.margins(self.freq, 0.5 * np.ones_like(self.freq)), [])

    def test_positive_feedback_reads_negative(self):
        loop = -two_poles(1e4, 100.0, 1e6, self.freq)
        margin, _ = refs.margins(self.freq, loop)[0]
        self.assertLess(margin, 0)


class Table(unittest.TestCase):
    def test_missing_file(self):
        with self.assertRaises(MeasureError):
            refs.table(Path("/nonexistent/supply.dat"))

    def test_garbled_file(self):
        path = Path(__file__).resolve().parent / "cases" / "refs_garbled.dat"
        with self.assertRaises(MeasureError):
            refs.table(path)

    def test_reads_columns(self):
        path = Path(__file__).resolve().parent / "cases" / "refs_table.dat"
        header, data = refs.table(path)
        self.assertEqual(header, ["time", "svref"])
        self.assertEqual(data.shape, (2, 2))


if __name__ == "__main__":
    unittest.main()
