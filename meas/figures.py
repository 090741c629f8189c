import itertools
import re
from pathlib import Path

import numpy as np

from meas.waves import MeasureError, at, edges, finite

# Read point lies 350 ns into a conversion, integration is its first 200 ns
READ_NS = 350.0
INTEGRATION_NS = 200.0
PERIOD_NS = 400.0

# Input currents where the comparators of Ranges 0 and 1 trip (90% of the swing below the clamps)
TRIP_AMPS = (18e-6, 288e-6)


def ratios(package=Path(__file__).resolve().parent.parent / "rtl" / "khoram_pkg.sv"):
    """Nominal gain ratios from the control's package, the one place that holds them."""
    text = Path(package).read_text()
    found = [re.search(rf"localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", text) for name in ("RATIO01", "RATIO12")]
    if not all(found):
        raise MeasureError(f"{package}: RATIO01 or RATIO12 missing")
    return tuple(int(match[1]) for match in found)


# WORST OF
def worst(values, sense):
    """The least (sense 'min') or largest ('max') of finite values; an empty or non-numeric set fails."""
    values = [finite(value, "a point") for value in values]
    if not values:
        raise MeasureError("no value to judge")
    if sense == "min":
        return min(values)
    if sense == "max":
        return max(values)
    raise MeasureError(f"unknown sense {sense}")


# CONVERSIONS
def read_times(time, valid, vddd):
    """The ADC read points: rising edges of VALID."""
    return edges(time, valid, vddd / 2, rising=True)


def logic_level(value, vddd):
    if value > 0.8 * vddd:
        return 1
    if value < 0.2 * vddd:
        return 0
    raise MeasureError(f"logic level {value:.3f} V is neither 0 nor 1 at VDDD {vddd} V")


def expected_range(current):
    """The range that must hold a current; currents within 1.3 times of a trip point are not judged."""
    for index, trip in enumerate(TRIP_AMPS):
        if trip / 1.3 < current < trip * 1.3:
            raise MeasureError(f"{current:.3g} A is too near the trip point {trip:.3g} A to be judged")
        if current < trip:
            return index
    return 2


def conversions(time, signals, vddd):
    """One record per read point: its time, the input over its integration, RANGE, OVR and VOUT0..2.

    signals holds arrays iin, range0, range1, ovr, valid, vout0, vout1, vout2.
    """
    records = []
    for read in read_times(time, signals["valid"], vddd):
        start = read - READ_NS * 1e-9
        if start + 0.05 * INTEGRATION_NS * 1e-9 < time[0]:
            continue
        inputs = [at(time, signals["iin"], start + share * INTEGRATION_NS * 1e-9) for share in (0.05, 0.5, 0.95)]
        records.append({
            "read": read,
            "start": start,
            "iin": inputs[1],
            "steady": max(inputs) - min(inputs) <= 0.01 * max(abs(inputs[1]), 1e-9),
            "range": logic_level(at(time, signals["range0"], read), vddd) + 2 * logic_level(at(time, signals["range1"], read), vddd),
            "ovr": logic_level(at(time, signals["ovr"], read), vddd),
            "vout": [at(time, signals[f"vout{k}"], read) for k in range(3)],
        })
    return records


def levels(records):
    """Group conversions into runs of the same steady input; a changing input ends a run."""
    runs, current = [], []
    for record in records:
        if not record["steady"]:
            if current:
                runs.append(current)
            current = []
            continue
        if current and abs(record["iin"] - current[0]["iin"]) > 0.01 * max(abs(current[0]["iin"]), 1e-9):
            runs.append(current)
            current = []
        current.append(record)
    if current:
        runs.append(current)
    return runs


def range_errors(runs, first=2, planned=None):
    """Conversions with a wrong RANGE, from the third of each level (index first) on.

    Returns (errors, judged). Fewer judged conversions than planned is a failure of the bench.
    """
    errors = judged = 0
    for run in runs:
        if run[0]["iin"] < 1e-12:
            continue
        want = expected_range(run[0]["iin"])
        for record in run[first:]:
            judged += 1
            errors += record["range"] != want
    if planned is not None and judged < planned:
        raise MeasureError(f"judged {judged} conversions, {planned} were planned")
    return errors, judged


def readings(records, zero):
    """Each range's reading: VOUT at zero input less VOUT, per record."""
    return [[zero[k] - record["vout"][k] for k in range(3)] for record in records]


# FITS
def minimax_fit(currents, values):
    """Gain and offset mapping readings to currents with the least worst error in % of reading.

    Returns (gain, offset, worst_pct). One or two points fit exactly.
    """
    x = np.asarray(currents, dtype=float)
    y = np.asarray(values, dtype=float)
    if x.size == 0 or x.size != y.size or not np.all(np.isfinite(x)) or not np.all(np.isfinite(y)):
        raise MeasureError("a fit needs equal, finite lists of currents and readings")
    if np.any(x <= 0):
        raise MeasureError("a fit needs positive currents")
    if x.size == 1:
        return float(x[0] / y[0]) if y[0] else 0.0, 0.0, 0.0
    # Error of point i is a_i g + b_i o - 1 with a = y/x, b = 1/x; the optimum has three points active.
    a, b = y / x, 1.0 / x
    if x.size == 2:
        gain, offset = np.linalg.solve(np.array([[a[0], b[0]], [a[1], b[1]]]), np.ones(2))
        return float(gain), float(offset), 0.0
    best = None
    for i, j, k in itertools.combinations(range(x.size), 3):
        for signs in itertools.product((1.0, -1.0), repeat=3):
            matrix = np.array([[a[n], b[n], -s] for n, s in zip((i, j, k), signs)])
            if abs(np.linalg.det(matrix)) < 1e-30:
                continue
            gain, offset, _ = np.linalg.solve(matrix, np.ones(3))
            error = float(np.max(np.abs(a * gain + b * offset - 1.0)))
            if best is None or error < best[2]:
                best = (float(gain), float(offset), error)
    if best is None:
        raise MeasureError("the readings are degenerate")
    return best[0], best[1], 100.0 * best[2]


def nonlinearity(points):
    """Worst residual in % of reading, each point fitted in the range the macro picked.

    points: (current, picked_range, readings of the three ranges).
    """
    if not points:
        raise MeasureError("no linearity point")
    worst_pct, fits = 0.0, {}
    for index in range(3):
        chosen = [(current, values[index]) for current, picked, values in points if picked == index]
        if not chosen:
            continue
        gain, offset, pct = minimax_fit([c for c, _ in chosen], [v for _, v in chosen])
        fits[index] = (gain, offset, pct, len(chosen))
        worst_pct = max(worst_pct, pct)
    return worst_pct, fits


# RATIOS
def incremental_ratio(lower, upper):
    """Ratio of the lower range's increment to the upper range's, each a pair (at a, at b)."""
    rise_lower = finite(lower[1] - lower[0], "lower increment")
    rise_upper = finite(upper[1] - upper[0], "upper increment")
    if rise_upper == 0 or rise_lower == 0:
        raise MeasureError("a zero increment has no ratio")
    if (rise_lower > 0) != (rise_upper > 0):
        raise MeasureError("the two ranges moved in opposite directions")
    return rise_lower / rise_upper


def flatness(ratio_list):
    """Worst deviation in % of the incremental ratios from the middle one (odd count)."""
    if len(ratio_list) < 3 or len(ratio_list) % 2 == 0:
        raise MeasureError("flatness needs an odd number of at least three ratios")
    middle = finite(ratio_list[len(ratio_list) // 2], "middle ratio")
    return max(abs(finite(r, "a ratio") / middle - 1.0) * 100.0 for r in ratio_list)


# SETTLING
def settling_error(values, final):
    """Worst deviation in % of the final value."""
    final = finite(final, "final value")
    if final == 0:
        raise MeasureError("a final value of zero has no relative error")
    return worst([abs(finite(v, "a reading") - final) / abs(final) * 100.0 for v in values], "max")


# NOISE
BOLTZMANN = 1.380649e-23


def ktc_charge(temp_c, capacitance):
    """Charge noise of a capacitor reset through a switch, in coulomb rms."""
    if capacitance <= 0:
        raise MeasureError("a capacitance must be positive")
    return float(np.sqrt(BOLTZMANN * (temp_c + 273.15) * capacitance))


def band_rms(freq, density):
    """rms of a one-sided density (unit per root hertz) over the whole record."""
    freq, density = np.asarray(freq, float), np.asarray(density, float)
    if freq.size < 2 or np.any(np.diff(freq) <= 0) or np.any(density < 0):
        raise MeasureError("a spectrum needs rising frequencies and non-negative densities")
    return float(np.sqrt(np.trapezoid(density ** 2, freq)))


def window_charge(freq, density, window):
    """Charge noise of a current density (A per root hertz) integrated over a window of that length."""
    freq, density = np.asarray(freq, float), np.asarray(density, float)
    if freq.size < 2 or np.any(np.diff(freq) <= 0) or np.any(density < 0):
        raise MeasureError("a spectrum needs rising frequencies and non-negative densities")
    weight = (window * np.sinc(freq * window)) ** 2
    return float(np.sqrt(np.trapezoid(density ** 2 * weight, freq)))
