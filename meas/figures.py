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


def first_range_errors(runs):
    """Levels whose first conversion (VALID high) reports a wrong RANGE, zero input aside."""
    errors = 0
    for run in runs:
        if run[0]["iin"] < 1e-12:
            continue
        errors += run[0]["range"] != expected_range(run[0]["iin"])
    return errors


def edge_errors(runs, plan, first=2, count=10):
    """Wrong RANGE or OVR at planned levels, from the conversion of index first in each.

    plan holds (current, range, ovr) per level. A range or OVR of None is not fixed in
    advance, and the level must hold the value of its first judged conversion. Zero-input
    runs are skipped. A level that is missing, planned twice, found twice, or judged over
    fewer than count conversions fails, as does a run at an input not in the plan.
    Returns (errors, summaries), a summary (current, judged, held range, held OVR) per level.
    """
    found = {}
    for run in runs:
        current = finite(run[0]["iin"], "an input current")
        if abs(current) < 1e-12:
            continue
        matches = [index for index, (planned, _, _) in enumerate(plan) if abs(current - planned) <= 0.01 * planned]
        if len(matches) != 1:
            raise MeasureError(f"a level at {current:.4g} A matches {len(matches)} planned levels")
        if matches[0] in found:
            raise MeasureError(f"the level at {current:.4g} A is broken into two runs")
        found[matches[0]] = run

    errors, summaries = 0, []
    for index, (planned, want_range, want_ovr) in enumerate(plan):
        if index not in found:
            raise MeasureError(f"no conversion at the planned {planned:.4g} A")
        judged = found[index][first:]
        if len(judged) < count:
            raise MeasureError(f"{len(judged)} conversions judged at {planned:.4g} A, {count} were planned")
        held_range = judged[0]["range"] if want_range is None else want_range
        held_ovr = judged[0]["ovr"] if want_ovr is None else want_ovr
        errors += sum(record["range"] != held_range or record["ovr"] != held_ovr for record in judged)
        summaries.append((planned, len(judged), held_range, held_ovr))
    return errors, summaries


def readings(records, zero):
    """Each range's reading: VOUT at zero input less VOUT, per record."""
    return [[zero[k] - record["vout"][k] for k in range(3)] for record in records]


# HOLD ALTERNATION
def mark_holds(records, time, select, vdd):
    """Tag each record with the hold on the buffer at its read point, from its select line.

    The line is low for hold A, which takes the first conversion after reset, so hold A
    reads the odd conversions and hold B the even ones. Conversions 400 ns apart must
    alternate.
    """
    for record in records:
        record["hold"] = "even" if logic_level(at(time, select, record["read"]), vdd) else "odd"
    for before, after in zip(records, records[1:]):
        adjacent = abs(after["read"] - before["read"] - PERIOD_NS * 1e-9) < 0.1 * PERIOD_NS * 1e-9
        if adjacent and after["hold"] == before["hold"]:
            raise MeasureError(f"conversions at {before['read'] * 1e6:.3f} and {after['read'] * 1e6:.3f} us "
                               f"read the same hold")
    return records


def zero_level(run):
    """VOUT of each range in a zero-input run, the mean of its last odd and last even conversion,
    so that neither hold's offset is taken as the zero alone."""
    last = {}
    for record in run:
        last[record["hold"]] = record["vout"]
    if set(last) != {"odd", "even"}:
        raise MeasureError("a zero-input level needs a conversion on each hold")
    return [(finite(last["odd"][k], "zero level") + finite(last["even"][k], "zero level")) / 2 for k in range(3)]


def is_zero(run):
    return abs(run[0]["iin"]) < 1e-12


def level_zero(runs, index):
    """Zero-input VOUT for the level runs[index]: the mean of the zero-input runs just before and
    just after it where both exist, so that a start level drifting linearly cancels, otherwise
    the last one before it."""
    before = [run for run in runs[:index] if is_zero(run)]
    if not before:
        raise MeasureError(f"no zero-input level before {runs[index][0]['iin']:.3g} A")
    zero = zero_level(before[-1])
    if index + 1 < len(runs) and is_zero(runs[index + 1]):
        zero = [(old + new) / 2 for old, new in zip(zero, zero_level(runs[index + 1]))]
    return zero


def hold_gaps(runs, first=2, least=2):
    """Odd against even readings of every non-zero level, in the range that its current judges.

    Conversions from index first of each level on are used, at least least on each hold.
    Returns one (current, range, odd readings, even readings, gap_pct) a level, the gap being
    the difference of the two holds' means in % of their mean.
    """
    found = []
    for number, run in enumerate(runs):
        if is_zero(run):
            continue
        current = run[0]["iin"]
        index = expected_range(current)
        zero = level_zero(runs, number)
        split = {"odd": [], "even": []}
        for record in run[first:]:
            split[record["hold"]].append(finite(zero[index] - record["vout"][index], "a reading"))
        if min(len(split["odd"]), len(split["even"])) < least:
            raise MeasureError(f"{current:.3g} A: {len(split['odd'])} odd and {len(split['even'])} even "
                               f"conversions, {least} of each needed")
        odd = float(np.mean(split["odd"]))
        even = float(np.mean(split["even"]))
        reading = (odd + even) / 2
        if reading <= 0:
            raise MeasureError(f"{current:.3g} A reads {reading * 1e3:.4f} mV in Range {index}, not above zero")
        found.append((current, index, split["odd"], split["even"], abs(odd - even) / reading * 100.0))
    return found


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


def ratio_gap_pct(measured, decomposed):
    """Distance of a ratio read on the buffered path from the decomposed one, in % of the latter, either sign."""
    measured = finite(measured, "measured ratio")
    decomposed = finite(decomposed, "decomposed ratio")
    if measured <= 0 or decomposed <= 0:
        raise MeasureError(f"gain ratios must be positive, not {measured:.5g} and {decomposed:.5g}")
    return abs(measured / decomposed - 1.0) * 100.0


def ratio_gaps(measured, decomposed):
    """Gap in % for each overlap, from equal lists of measured and decomposed ratios."""
    if not measured or len(measured) != len(decomposed):
        raise MeasureError(f"{len(measured)} measured ratios against {len(decomposed)} decomposed")
    return [ratio_gap_pct(m, d) for m, d in zip(measured, decomposed)]


def level_reading(run, zero, index, skip=2):
    """A range's reading on one level: VOUT at zero input less VOUT at the level's last conversion.

    The first skip conversions after a step only settle, so a level needs more than skip.
    """
    if len(run) <= skip:
        raise MeasureError(f"a level of {len(run)} conversions leaves none after the first {skip}")
    return finite(zero[index], "VOUT at zero input") - finite(run[-1]["vout"][index], "VOUT")


# START LEVELS
def start_levels(time, gate, threshold, nodes, starts, window=50e-9):
    """Each node's level where the integrator reset opens, for each conversion start.

    The reset opens where its gate line rises through threshold; the rising edge nearest each
    start must lie within window of it. Returns one list of node levels per start.
    """
    opening = edges(time, gate, threshold, rising=True)
    levels = []
    for start in starts:
        near = min(opening, key=lambda edge: abs(edge - start), default=None)
        if near is None or abs(near - start) > window:
            raise MeasureError(f"no reset opens within {window * 1e9:.0f} ns of {start * 1e6:.4f} us")
        levels.append([at(time, values, near) for values in nodes])
    return levels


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


# FRONT-END DC FIGURES
def leak_pct(dump, cascode):
    """A dump's current in % of its range's cascode current, either sign."""
    dump = finite(dump, "dump current")
    cascode = finite(cascode, "cascode current")
    if cascode == 0:
        raise MeasureError("a cascode carrying no current has no leak ratio")
    return abs(dump) / abs(cascode) * 100.0


def alpha(collectors, emitter):
    """Share of the emitter current that leaves by the collector groups."""
    total = sum(finite(value, "a collector current") for value in collectors)
    emitter = finite(emitter, "emitter current")
    if emitter == 0 or not collectors:
        raise MeasureError("alpha needs collector currents and a nonzero emitter current")
    return total / emitter


def fit_residuals(currents, values):
    """Error of each point in % of reading after the minimax gain and offset fit."""
    gain, offset, _ = minimax_fit(currents, values)
    return [((gain * value + offset) / current - 1.0) * 100.0 for current, value in zip(currents, values)]


def drive_margins(drives):
    """Limit less output for each drive, {name: (output, limit)}, in the unit given."""
    margins = {}
    for name, (output, limit) in drives.items():
        output = finite(output, f"{name} output")
        limit = finite(limit, f"{name} limit")
        if limit <= 0:
            raise MeasureError(f"{name}: an overdriven drive that delivers {limit:.3g} is no limit")
        margins[name] = limit - output
    if not margins:
        raise MeasureError("no drive to judge")
    return margins


# SPLITTER NETLIST
def npn_devices(text, subckt="splitter"):
    """Pins of a subcircuit and every npn13G2 in it as (name, collector, base, emitter), upper case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    pins, devices, inside = None, [], False
    for line in lines:
        words = line.upper().split()
        if words[0] == ".SUBCKT" and len(words) > 1 and words[1] == subckt.upper():
            if pins is not None:
                raise MeasureError(f"{subckt} is defined twice")
            pins, inside = [word for word in words[2:] if "=" not in word], True
        elif words[0] == ".ENDS" and inside:
            inside = False
        elif inside and words[0].startswith("X"):
            plain = [word for word in words[1:] if "=" not in word]
            if plain and plain[-1] == "NPN13G2":
                if len(plain) != 5:
                    raise MeasureError(f"{words[0]}: an npn13G2 has four terminals")
                devices.append((words[0], *plain[:3]))
    if pins is None:
        raise MeasureError(f"the netlist defines no {subckt}")
    return pins, devices


def vce_worst(units, voltages):
    """Lowest collector-emitter voltage of the units, and the unit, from the voltages of their nets."""
    found = []
    for name, collector, _, emitter in units:
        if collector not in voltages or emitter not in voltages:
            raise MeasureError(f"{name}: no voltage for net {collector if collector not in voltages else emitter}")
        found.append((finite(voltages[collector], collector) - finite(voltages[emitter], emitter), name))
    if not found:
        raise MeasureError("no unit to judge")
    return min(found)


# INTEGRATOR FLOOR
def drain_floor(drain, node, current, slope=0.1, drop=1e-3, window=5):
    """Drain level at which a cascode leaves saturation, from a sweep with the drain falling.

    The cascode is out of saturation once the node below it follows the drain at the given
    slope (measured over window points each side), or once its current has fallen by the
    given share of its value at the top of the sweep. The crossing is interpolated.
    """
    drain, node, current = (np.asarray(values, dtype=float) for values in (drain, node, current))
    if not drain.size == node.size == current.size or drain.size < 2 * window + 2:
        raise MeasureError("a drain sweep needs equal records of more than twice the window")
    if not (np.all(np.isfinite(drain)) and np.all(np.isfinite(node)) and np.all(np.isfinite(current))):
        raise MeasureError("a drain sweep holds a value that is not a number")
    if np.any(np.diff(drain) >= 0):
        raise MeasureError("the drain must fall through the sweep")
    if current[0] == 0:
        raise MeasureError("a cascode without current has no floor")
    centre = drain[window:-window]
    follow = (node[:-2 * window] - node[2 * window:]) / (drain[:-2 * window] - drain[2 * window:])
    kept = current[window:-window] / current[0]
    excess = np.maximum((follow - slope) / slope, ((1.0 - drop) - kept) / drop)
    out = np.nonzero(excess >= 0)[0]
    if out.size == 0:
        raise MeasureError(f"the cascode stays in saturation down to {drain[-1]:.3f} V")
    first = out[0]
    if first == 0:
        raise MeasureError(f"the cascode is out of saturation at the top of the sweep, {centre[0]:.3f} V")
    share = -excess[first - 1] / (excess[first] - excess[first - 1])
    return float(centre[first - 1] + share * (centre[first] - centre[first - 1]))


# SWEEPS OF THE BASES
def at_current(emitter, values, current):
    """A value of a base sweep at the given emitter current, interpolated in the log of that current."""
    emitter, values = np.asarray(emitter, dtype=float), np.asarray(values, dtype=float)
    if emitter.size < 2 or emitter.size != values.size:
        raise MeasureError("a base sweep needs equal records of at least two points")
    if not (np.all(np.isfinite(emitter)) and np.all(np.isfinite(values))):
        raise MeasureError("a base sweep holds a value that is not a number")
    if np.any(emitter <= 0) or np.any(np.diff(emitter) <= 0):
        raise MeasureError("the emitter current must be positive and rise through the sweep")
    if not emitter[0] <= current <= emitter[-1]:
        raise MeasureError(f"the sweep does not reach {current:.4g} A ({emitter[0]:.3g} to {emitter[-1]:.3g} A)")
    return float(np.interp(np.log(current), np.log(emitter), values))


# SIMULATOR LOGS
def converged(log):
    """Refuse an ngspice log whose operating point fell back to a transient or whose analysis stopped."""
    for sign in ("Transient op started", "simulation(s) aborted", "Timestep too small"):
        if sign.lower() in log.lower():
            raise MeasureError(f"ngspice: {sign}")
    return log
