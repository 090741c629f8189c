import contextlib
import io
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import alternation  # noqa: E402
from meas import figures  # noqa: E402
from meas.waves import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD, VDDD, PERIOD, ZERO = 3.3, 1.2, 400e-9, 2.35


def record(conversions, holds=None):
    """Synthetic wrdata columns, one conversion a (current, [VOUT0, VOUT1, VOUT2]) entry.

    VALID is high from 350 to 375 ns of every conversion but the first, and the hold select
    is low (hold A, odd) in conversions 0, 2, 4 ... unless holds gives 0 or 1 for each.
    """
    time = np.arange(0.0, len(conversions) * PERIOD, 1e-9)
    columns = {name: np.zeros_like(time) for name in alternation.NAMES}
    columns["time"] = time
    for k, (current, vout) in enumerate(conversions):
        inside = (time >= k * PERIOD) & (time < (k + 1) * PERIOD)
        columns["i(vsense)"][inside] = current
        for index in range(3):
            columns[f"v(vout{index})"][inside] = vout[index]
        hold = k % 2 if holds is None else holds[k]
        columns["v(xdut.ba_n)"][inside] = VDD * hold
        if k > 0:
            columns["v(valid)"][(time >= k * PERIOD + 350e-9) & (time < k * PERIOD + 375e-9)] = VDDD
    return columns


def staircase(readings, before=ZERO, after=ZERO):
    """Four zero conversions at before, 50 nA, three zero conversions at after, then 24 uA and
    380 uA, seven conversions a level.

    readings gives each level an (odd, even) pair in volts below the zero-input level, applied
    to the range that it judges.
    """
    conversions = [(0.0, [before] * 3)] * 4
    for current, index, (odd, even) in zip((50e-9, 24e-6, 380e-6), (0, 1, 2), readings):
        zero = (before + after) / 2 if index == 0 else after
        for k in range(7):
            vout = [zero - 0.5] * 3
            vout[index] = zero - (odd if (len(conversions) % 2 == 0) else even)
            conversions.append((current, vout))
        if index == 0:
            conversions += [(0.0, [after] * 3)] * 3
    return conversions


def quiet(function, *args):
    with contextlib.redirect_stdout(io.StringIO()):
        return function(*args)


class Gap(unittest.TestCase):
    def test_known_gap(self):
        # 2.002 mV against 1.998 mV is 0.2% of their 2 mV mean
        data = record(staircase([(2.002e-3, 1.998e-3), (65e-3, 65e-3), (24e-3, 24e-3)]))
        self.assertAlmostEqual(quiet(alternation.measure, data, VDD, VDDD), 0.2, delta=1e-4)

    def test_worst_level_in_both_orders(self):
        high_odd = record(staircase([(2.002e-3, 1.998e-3), (65.195e-3, 64.805e-3), (24e-3, 24e-3)]))
        high_even = record(staircase([(1.998e-3, 2.002e-3), (64.805e-3, 65.195e-3), (24e-3, 24e-3)]))
        self.assertAlmostEqual(quiet(alternation.measure, high_odd, VDD, VDDD), 0.6, delta=1e-4)
        self.assertAlmostEqual(quiet(alternation.measure, high_even, VDD, VDDD), 0.6, delta=1e-4)

    def test_gap_is_positive_either_way(self):
        def run(odd, even):
            zeros = [{"iin": 0.0, "hold": hold, "vout": [ZERO] * 3} for hold in ("odd", "even")]
            records = [{"iin": 50e-9, "hold": "odd" if k % 2 == 0 else "even",
                        "vout": [ZERO - (odd if k % 2 == 0 else even), ZERO, ZERO]} for k in range(7)]
            return figures.hold_gaps([zeros, records])[0][4]
        self.assertAlmostEqual(run(1.006e-3, 0.994e-3), 1.2, delta=1e-6)
        self.assertAlmostEqual(run(0.994e-3, 1.006e-3), 1.2, delta=1e-6)

    def test_zero_from_both_holds(self):
        run = [{"iin": 0.0, "hold": hold, "vout": [ZERO + shift] * 3}
               for hold, shift in (("even", 5e-3), ("odd", 1e-3), ("even", -1e-3))]
        self.assertAlmostEqual(figures.zero_level(run)[0], ZERO, places=9)
        with self.assertRaises(MeasureError):
            figures.zero_level(run[:1])

    def test_zero_on_both_sides_of_a_level(self):
        # 50 nA takes the mean of the zero levels around it, 24 uA the last one before it
        data = record(staircase([(2.002e-3, 1.998e-3), (65e-3, 65e-3), (24e-3, 24e-3)],
                                before=ZERO + 1e-3, after=ZERO - 1e-3))
        self.assertAlmostEqual(quiet(alternation.measure, data, VDD, VDDD), 0.2, delta=1e-4)
        data = record(staircase([(2e-3, 2e-3), (65e-3, 65e-3), (24e-3, 24e-3)], before=ZERO + 1e-3))
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            alternation.measure(data, VDD, VDDD)
        self.assertIn("Range 0: odd 2.0000 mV", output.getvalue())
        self.assertIn("Range 1: odd 65.0000 mV", output.getvalue())


class Refusals(unittest.TestCase):
    def test_too_few_conversions_fail(self):
        conversions = staircase([(2e-3, 2e-3), (65e-3, 65e-3), (24e-3, 24e-3)])
        # five 380 uA conversions leave two odd and one even after the first two
        with self.assertRaises(MeasureError):
            quiet(alternation.measure, record(conversions[:-2]), VDD, VDDD)
        with self.assertRaises(MeasureError):
            quiet(alternation.measure, record(conversions[:-3]), VDD, VDDD)

    def test_missing_level_fails(self):
        conversions = staircase([(2e-3, 2e-3), (65e-3, 65e-3), (24e-3, 24e-3)])
        with self.assertRaises(MeasureError):
            quiet(alternation.measure, record(conversions[:-7]), VDD, VDDD)

    def test_undecided_or_repeated_hold_fails(self):
        conversions = staircase([(2e-3, 2e-3), (65e-3, 65e-3), (24e-3, 24e-3)])
        data = record(conversions)
        data["v(xdut.ba_n)"][(data["time"] > 16 * PERIOD) & (data["time"] < 17 * PERIOD)] = VDD / 2
        with self.assertRaises(MeasureError):
            quiet(alternation.measure, data, VDD, VDDD)
        holds = [k % 2 for k in range(len(conversions))]
        holds[15] = holds[14]
        with self.assertRaises(MeasureError):
            quiet(alternation.measure, record(conversions, holds), VDD, VDDD)

    def test_reading_below_zero_fails(self):
        with self.assertRaises(MeasureError):
            quiet(alternation.measure, record(staircase([(-2e-3, -2e-3), (65e-3, 65e-3), (24e-3, 24e-3)])),
                  VDD, VDDD)

    def run_post(self, folder):
        env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="3.3", SIGNOFF_VDDD="1.2")
        return subprocess.run([sys.executable, str(ROOT / "benches" / "alternation.py")], env=env,
                              capture_output=True, text=True)

    def test_missing_waveforms_fail(self):
        result = self.run_post(tempfile.mkdtemp())
        self.assertEqual(result.returncode, 1)
        self.assertNotIn("gap_pct", result.stdout)

    def test_garbled_waveforms_fail(self):
        folder = Path(tempfile.mkdtemp())
        (folder / "alternation.dat").write_text((CASES / "alternation_garbled.dat").read_text())
        result = self.run_post(folder)
        self.assertEqual(result.returncode, 1)
        self.assertIn("not numeric", result.stdout)


if __name__ == "__main__":
    unittest.main()
