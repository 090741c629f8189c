import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import figures  # noqa: E402
from meas.waves import MeasureError  # noqa: E402

NAN = float("nan")

SPLITTER = """* splitter, extracted
.subckt splitter IIN BASE NA NB NC D0 VSS
X0 NA BASE IIN VSS npn13g2 nx=1
X1 NB BASE
+ IIN VSS npn13g2 nx=1
XQD0 dc0 D0 NA VSS npn13g2 nx=4
X2 VSS VSS VSS VSS npn13g2 nx=1
X3 NC VG NA VSS sg13_hv_nmos w=5u l=0.5u
.ends splitter
.subckt other A B
X9 A B A B npn13g2
.ends
"""


class Leak(unittest.TestCase):
    def test_ratio_in_percent_either_sign(self):
        self.assertAlmostEqual(figures.leak_pct(2e-12, -20e-9), 0.01)
        self.assertAlmostEqual(figures.leak_pct(-2e-12, 20e-9), 0.01)

    def test_garbled_fails(self):
        with self.assertRaises(MeasureError):
            figures.leak_pct(1e-12, 0.0)
        with self.assertRaises(MeasureError):
            figures.leak_pct(NAN, 1e-9)


class Alpha(unittest.TestCase):
    def test_share_of_the_emitter(self):
        self.assertAlmostEqual(figures.alpha([0.9, 0.06, 0.02], 1.0), 0.98)
        self.assertAlmostEqual(figures.alpha([1.8, 0.12, 0.04], 2.0), 0.98)

    def test_garbled_fails(self):
        with self.assertRaises(MeasureError):
            figures.alpha([], 1.0)
        with self.assertRaises(MeasureError):
            figures.alpha([0.9], 0.0)
        with self.assertRaises(MeasureError):
            figures.alpha([0.9, NAN], 1.0)


class Residuals(unittest.TestCase):
    def test_exact_line_leaves_nothing(self):
        currents = [1.0, 2.0, 4.0, 8.0]
        residuals = figures.fit_residuals(currents, [0.5 * c - 0.1 for c in currents])
        self.assertLess(max(abs(r) for r in residuals), 1e-9)

    def test_signs_of_one_percent_alternation(self):
        residuals = figures.fit_residuals([1.0, 2.0, 4.0], [1.01, 1.98, 4.04])
        self.assertAlmostEqual(residuals[0], 1.0, delta=0.01)
        self.assertAlmostEqual(residuals[1], -1.0, delta=0.01)
        self.assertAlmostEqual(residuals[2], 1.0, delta=0.01)

    def test_garbled_fails(self):
        with self.assertRaises(MeasureError):
            figures.fit_residuals([1.0, 2.0, 4.0], [1.0, NAN, 4.0])
        with self.assertRaises(MeasureError):
            figures.fit_residuals([1.0, 2.0], [1.0])


class Drives(unittest.TestCase):
    def test_limit_less_output(self):
        margins = figures.drive_margins({"base": (34.0, 45.0), "dump0": (53.7, 70.0)})
        self.assertAlmostEqual(margins["base"], 11.0)
        self.assertAlmostEqual(margins["dump0"], 16.3)
        self.assertAlmostEqual(figures.drive_margins({"dump0": (80.0, 70.0)})["dump0"], -10.0)

    def test_garbled_fails(self):
        with self.assertRaises(MeasureError):
            figures.drive_margins({})
        with self.assertRaises(MeasureError):
            figures.drive_margins({"base": (34.0, 0.0)})
        with self.assertRaises(MeasureError):
            figures.drive_margins({"base": (NAN, 45.0)})


class Devices(unittest.TestCase):
    def test_units_of_the_splitter_only(self):
        pins, devices = figures.npn_devices(SPLITTER)
        self.assertEqual(pins, ["IIN", "BASE", "NA", "NB", "NC", "D0", "VSS"])
        self.assertEqual(devices, [("X0", "NA", "BASE", "IIN"), ("X1", "NB", "BASE", "IIN"),
                                   ("XQD0", "DC0", "D0", "NA"), ("X2", "VSS", "VSS", "VSS")])

    def test_missing_or_twice_defined_fails(self):
        with self.assertRaises(MeasureError):
            figures.npn_devices(SPLITTER.replace("splitter", "divider"))
        with self.assertRaises(MeasureError):
            figures.npn_devices(SPLITTER + SPLITTER)
        with self.assertRaises(MeasureError):
            figures.npn_devices(SPLITTER.replace("X0 NA BASE IIN VSS", "X0 NA BASE IIN"))


class CollectorEmitter(unittest.TestCase):
    UNITS = [("X0", "NA", "BASE", "IIN"), ("X1", "NB", "BASE", "IIN")]

    def test_lowest_in_both_orders(self):
        self.assertEqual(figures.vce_worst(self.UNITS, {"NA": 1.1, "NB": 0.9, "IIN": 0.25}), (0.65, "X1"))
        self.assertEqual(figures.vce_worst(self.UNITS, {"NA": 0.9, "NB": 1.1, "IIN": 0.25}), (0.65, "X0"))

    def test_missing_net_fails(self):
        with self.assertRaises(MeasureError):
            figures.vce_worst(self.UNITS, {"NA": 1.1, "IIN": 0.25})
        with self.assertRaises(MeasureError):
            figures.vce_worst([], {"IIN": 0.25})
        with self.assertRaises(MeasureError):
            figures.vce_worst(self.UNITS, {"NA": 1.1, "NB": NAN, "IIN": 0.25})


class Floor(unittest.TestCase):
    DRAIN = np.linspace(2.4, 0.9, 751)

    def test_node_that_starts_to_follow(self):
        node = 1.0 - np.maximum(1.5 - self.DRAIN, 0.0) ** 2 / 0.2
        floor = figures.drain_floor(self.DRAIN, node, np.full(self.DRAIN.size, 1e-3))
        self.assertAlmostEqual(floor, 1.49, delta=0.005)

    def test_falling_current(self):
        current = 1e-3 * (1.0 - 0.01 * np.maximum(1.7 - self.DRAIN, 0.0))
        floor = figures.drain_floor(self.DRAIN, np.full(self.DRAIN.size, 1.0), current)
        self.assertAlmostEqual(floor, 1.6, delta=0.005)

    def test_garbled_fails(self):
        flat = np.full(self.DRAIN.size, 1.0)
        with self.assertRaises(MeasureError):
            figures.drain_floor(self.DRAIN[::-1], flat, flat)
        with self.assertRaises(MeasureError):
            figures.drain_floor(self.DRAIN, flat, flat)
        with self.assertRaises(MeasureError):
            figures.drain_floor(self.DRAIN, flat[:-1], flat)
        with self.assertRaises(MeasureError):
            figures.drain_floor(self.DRAIN, np.where(self.DRAIN < 1.0, NAN, 1.0), flat)


class AtCurrent(unittest.TestCase):
    def test_log_interpolation(self):
        emitter = np.array([1e-6, 1e-5, 1e-4])
        self.assertAlmostEqual(figures.at_current(emitter, np.array([0.0, 1.0, 2.0]), np.sqrt(1e-5 * 1e-4)), 1.5)
        self.assertAlmostEqual(figures.at_current(emitter, np.array([2.0, 1.0, 0.0]), 1e-6), 2.0)

    def test_garbled_fails(self):
        values = np.array([0.0, 1.0, 2.0])
        with self.assertRaises(MeasureError):
            figures.at_current(np.array([1e-6, 1e-5, 1e-4]), values, 2e-4)
        with self.assertRaises(MeasureError):
            figures.at_current(np.array([1e-6, 1e-4, 1e-5]), values, 2e-5)
        with self.assertRaises(MeasureError):
            figures.at_current(np.array([1e-6, 1e-5, 1e-4]), np.array([0.0, NAN, 2.0]), 2e-5)
        with self.assertRaises(MeasureError):
            figures.at_current(np.array([1e-6, 1e-5]), values, 2e-6)


class Log(unittest.TestCase):
    def test_clean_log_passes(self):
        log = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
        self.assertEqual(figures.converged(log), log)

    def test_fallback_and_abort_fail(self):
        with self.assertRaises(MeasureError):
            figures.converged("Warning: source stepping failed\nNote: Transient op started\n")
        with self.assertRaises(MeasureError):
            figures.converged("dc simulation(s) aborted\n")


if __name__ == "__main__":
    unittest.main()
