import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import edges  # noqa: E402
from meas import figures  # noqa: E402
from meas.waves import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
LEVELS = [15.8e-6, 281e-6, 8.5e-3, 9.0e-3, 9.5e-3]
RIGHT = {15.8e-6: 0, 281e-6: 1, 8.5e-3: 2, 9.0e-3: 2, 9.5e-3: 2}


def staircase(changes=None, per_level=12, zeros=2):
    """Conversions as (current, RANGE, OVR): zero input, then each level with a right RANGE
    and OVR low, except where changes maps (level, conversion) to a (RANGE, OVR) pair."""
    changes = changes or {}
    plan = [(0.0, 0, 0)] * zeros
    for current in LEVELS:
        for number in range(per_level):
            plan.append((current, *changes.get((current, number), (RIGHT[current], 0))))
    return plan


def waveforms(plan, vddd=1.2, period=400e-9, step=5e-9):
    """A record of the bench's nets: VALID high from 350 to 375 ns, RANGE and OVR set at 250 ns."""
    time = np.arange(0.0, len(plan) * period, step)
    names = ("iin", "valid", "range0", "range1", "ovr")
    signals = {name: np.zeros_like(time) for name in names}
    for k, (current, picked, flagged) in enumerate(plan):
        inside = (time >= k * period - 1e-12) & (time < (k + 1) * period - 1e-12)
        signals["iin"][inside] = current
        window = (time >= k * period + 350e-9 - 1e-12) & (time < k * period + 375e-9 - 1e-12)
        signals["valid"][window] = vddd
        held = time >= k * period + 250e-9 - 1e-12
        signals["range0"][held] = vddd * (picked & 1)
        signals["range1"][held] = vddd * (picked >> 1)
        signals["ovr"][held] = vddd * flagged
    for k in range(3):
        signals[f"vout{k}"] = np.full_like(time, 2.3)
    return time, signals


def judge(plan, count=10):
    time, signals = waveforms(plan)
    runs = figures.levels(figures.conversions(time, signals, 1.2))
    return figures.edge_errors(runs, edges.PLAN, count=count)


class EdgeErrors(unittest.TestCase):
    def test_right_staircase_has_no_error(self):
        errors, summaries = judge(staircase())
        self.assertEqual(errors, 0)
        self.assertEqual([summary[1] for summary in summaries], [10] * 5)
        self.assertEqual([summary[2] for summary in summaries], [0, 1, 2, 2, 2])
        self.assertEqual(summaries[4][3], 0)

    def test_edge_levels_may_hold_either_range(self):
        changes = {(15.8e-6, number): (1, 0) for number in range(12)}
        changes.update({(281e-6, number): (2, 0) for number in range(12)})
        errors, summaries = judge(staircase(changes))
        self.assertEqual(errors, 0)
        self.assertEqual([summary[2] for summary in summaries[:2]], [1, 2])

    def test_a_range_that_flips_once_counts_every_changed_conversion(self):
        # judged conversions are numbers 2 to 11, so a flip at number 8 changes four of them
        up = {(15.8e-6, number): (1, 0) for number in range(8, 12)}
        self.assertEqual(judge(staircase(up))[0], 4)
        down = {(15.8e-6, number): (1, 0) for number in range(8)}
        self.assertEqual(judge(staircase(down))[0], 4)
        # the first judged conversion sets what the level holds, so an odd one counts against the rest
        self.assertEqual(judge(staircase({(281e-6, 2): (2, 0)}))[0], 9)

    def test_the_first_two_conversions_are_not_judged(self):
        changes = {(281e-6, 0): (2, 1), (8.5e-3, 1): (1, 1)}
        self.assertEqual(judge(staircase(changes))[0], 0)

    def test_ovr_at_9ma_is_an_error(self):
        self.assertEqual(judge(staircase({(9.0e-3, 5): (2, 1)}))[0], 1)
        self.assertEqual(judge(staircase({(8.5e-3, 11): (2, 1)}))[0], 1)
        self.assertEqual(judge(staircase({(15.8e-6, 4): (0, 1)}))[0], 1)

    def test_wrong_range_at_8_5ma_is_an_error(self):
        self.assertEqual(judge(staircase({(8.5e-3, 6): (1, 0)}))[0], 1)

    def test_ovr_at_9_5ma_must_hold_one_value(self):
        flagged = {(9.5e-3, number): (2, 1) for number in range(12)}
        errors, summaries = judge(staircase(flagged))
        self.assertEqual((errors, summaries[4][3]), (0, 1))
        flagged[(9.5e-3, 7)] = (2, 0)
        self.assertEqual(judge(staircase(flagged))[0], 1)
        self.assertEqual(judge(staircase({(9.5e-3, 7): (2, 1)}))[0], 1)

    def test_fewer_conversions_than_planned_fails(self):
        with self.assertRaises(MeasureError):
            judge(staircase(per_level=11))
        with self.assertRaises(MeasureError):
            judge(staircase()[:-1])

    def test_missing_or_unplanned_level_fails(self):
        plan = staircase()
        with self.assertRaises(MeasureError):
            judge([entry for entry in plan if entry[0] != 9.0e-3])
        with self.assertRaises(MeasureError):
            judge([(9.2e-3, 2, 0) if entry[0] == 9.0e-3 else entry for entry in plan])

    def test_level_broken_in_two_fails(self):
        plan = staircase()
        broken = plan[:20] + [(0.0, 0, 0)] + plan[20:]
        with self.assertRaises(MeasureError):
            judge(broken, count=1)

    def test_garbled_input_current_fails(self):
        record = {"iin": float("nan"), "range": 0, "ovr": 0}
        with self.assertRaises(MeasureError):
            figures.edge_errors([[record] * 12], edges.PLAN)


class EdgesBench(unittest.TestCase):
    def run_post(self, folder):
        env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDDD="1.2")
        return subprocess.run([sys.executable, str(ROOT / "benches" / "edges.py")], env=env,
                              capture_output=True, text=True)

    def write_record(self, folder, plan):
        time, signals = waveforms(plan)
        columns = [time] + [signals[name] for name in ("vout0", "vout1", "vout2", "range0", "range1", "valid", "ovr", "iin")]
        np.savetxt(Path(folder) / "edges.dat", np.column_stack(columns), fmt="%.8e", header=" ".join(edges.NAMES), comments="")
        (Path(folder) / "run.log").write_text("No. of Data Rows : 5000\n")

    def test_known_answer_through_the_script(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_record(folder, staircase({(9.0e-3, 4): (2, 1), (281e-6, 9): (0, 0)}))
            result = self.run_post(folder)
            self.assertEqual(result.returncode, 0, result.stdout)
            self.assertIn("range_errors = 2", result.stdout)
            self.assertIn("level 0.0095 A: 10 conversions judged, RANGE 2, OVR 0", result.stdout)

    def test_garbled_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            shutil.copy(CASES / "edges_garbled.dat", Path(folder) / "edges.dat")
            (Path(folder) / "run.log").write_text("No. of Data Rows : 4\n")
            result = self.run_post(folder)
            self.assertEqual(result.returncode, 1)
            self.assertNotIn("range_errors =", result.stdout)

    def test_missing_record_or_stopped_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(self.run_post(folder).returncode, 1)
            self.write_record(folder, staircase())
            (Path(folder) / "run.log").write_text("Error: Timestep too small\n")
            result = self.run_post(folder)
            self.assertEqual(result.returncode, 1)
            self.assertNotIn("range_errors =", result.stdout)


if __name__ == "__main__":
    unittest.main()
