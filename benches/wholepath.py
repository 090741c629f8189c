import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import figures  # noqa: E402
from meas.waves import MeasureError, load  # noqa: E402
from benches import points as bench_points  # noqa: E402
from benches import trim  # noqa: E402

DECK = "benches/wholepath.sp"
INTEGRATORS = [f"v(xdut.xr{k}.xint.int)" for k in range(3)]
NAMES = ["time", "v(vout0)", "v(vout1)", "v(vout2)", "v(range0)", "v(range1)", "v(valid)", "v(ovr)", "i(vsense)",
         "v(xdut.rv_n)", *INTEGRATORS]

# Input levels of the deck in order; the step follows only with withstep=1
TRIM_LEVELS = [0.0, 2e-6, 10e-6, 32e-6, 160e-6]
STEP_LEVELS = [5e-3, 500e-6]
OVERLAPS = {"01": (1, (2e-6, 10e-6)), "12": (2, (32e-6, 160e-6))}

# The reset gate line is low while the integrator sits on its VRST copy; a tenth of VDD on
# its way up is before the switch starts to turn off, so the level taken there is the one
# that integration starts from.
GATE_SHARE = 0.1


def codes_params(codes):
    return {"t1code": codes["fine1"], "k1code": codes["coarse1"], "t2code": codes["fine2"], "k2code": codes["coarse2"]}


def draws(log, name):
    """Capacitor mismatch draws that a run echoed, as floats."""
    try:
        found = re.findall(rf"(?m)^{name} draws (\S+) (\S+) (\S+) (\S+)\s*$", Path(log).read_text())
    except OSError as error:
        raise MeasureError(f"{log}: {error.strerror}") from None
    if len(found) != 1:
        raise MeasureError(f"{log}: {len(found)} lines of {name} draws")
    return [float(value) for value in found[0]]


def simulate(codes, withstep):
    """The whole-macro transient and the trim bench's decomposed point, side by side.

    Returns (records, start levels, levels, decomposed ratios), each level a list of records.
    """
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    temp, vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    vddd = float(os.environ["SIGNOFF_VDDD"])
    bench_points.check_netlist(bench_points.MACRO_CELLS)
    with ThreadPoolExecutor(max_workers=2) as pool:
        macro = pool.submit(bench_points.run, DECK, {"macro": {"withstep": int(withstep), **codes_params(codes)}})
        decomposed = pool.submit(trim.simulate, folder, "decomposed", temp, vdd, codes, True)
        (place,), (caps, points) = macro.result(), decomposed.result()
    print(f"decomposed capacitances {' '.join(f'{value * 1e12:.5f}' for value in caps)} pF")
    ours, theirs = draws(place / "run.log", "macro"), draws(folder / "decomposed" / "run.log", "trim")
    print("capacitor draws " + " ".join(f"{value:.6f}" for value in ours))
    if any(abs(a - b) > 1e-9 for a, b in zip(ours, theirs)):
        raise MeasureError("the decomposed point drew other capacitor mismatch than the macro: "
                           + " ".join(f"{value:.6f}" for value in theirs))

    data = load(place / "out.dat", NAMES)
    signals = {"iin": data["i(vsense)"], "range0": data["v(range0)"], "range1": data["v(range1)"],
               "ovr": data["v(ovr)"], "valid": data["v(valid)"],
               "vout0": data["v(vout0)"], "vout1": data["v(vout1)"], "vout2": data["v(vout2)"]}
    records = figures.conversions(data["time"], signals, vddd)
    starts = figures.start_levels(data["time"], data["v(xdut.rv_n)"], GATE_SHARE * vdd,
                                  [data[name] for name in INTEGRATORS], [record["start"] for record in records])
    levels = figures.levels(records)
    wanted = TRIM_LEVELS + STEP_LEVELS * bool(withstep)
    found = [run[0]["iin"] for run in levels]
    if len(found) != len(wanted) or any(abs(a - b) > 0.01 * b + 1e-12 for a, b in zip(found, wanted)):
        raise MeasureError("the levels read " + ", ".join(f"{value:.3g}" for value in found) + " A, not "
                           + ", ".join(f"{value:.3g}" for value in wanted))
    return records, starts, levels, trim.ratios(caps, points)


def log(records, starts, zero):
    for number, (record, values, start) in enumerate(zip(records, figures.readings(records, zero), starts)):
        print(f"conversion {number:2d} at {record['read'] * 1e6:7.3f} us: input {record['iin']:.3e} A, "
              f"RANGE {record['range']}, readings " + " ".join(f"{value * 1e3:9.4f}" for value in values)
              + " mV, start levels " + " ".join(f"{value:.5f}" for value in start) + " V")


def overlap_ratios(levels, show=True):
    """The buffered path's incremental ratio in each overlap, from each level's last conversion."""
    zero = levels[0][-1]["vout"]
    by_current = {round(run[0]["iin"] * 1e9): run for run in levels}
    measured = []
    for name, (upper, (low, high)) in OVERLAPS.items():
        if missing := [current for current in (low, high) if round(current * 1e9) not in by_current]:
            raise MeasureError(f"no level at {missing[0] * 1e6:g} uA")
        runs = [by_current[round(current * 1e9)] for current in (low, high)]
        lower = [figures.level_reading(run, zero, upper - 1) for run in runs]
        higher = [figures.level_reading(run, zero, upper) for run in runs]
        measured.append(figures.incremental_ratio(lower, higher))
        if show:
            print(f"overlap {name[0]} to {name[1]} at {low * 1e6:g} and {high * 1e6:g} uA: Range {upper - 1} "
                  + " ".join(f"{value * 1e3:.4f}" for value in lower) + f" mV, Range {upper} "
                  + " ".join(f"{value * 1e3:.4f}" for value in higher) + " mV")
    return measured


def gaps(levels, decomposed):
    """Both overlaps' ratios on the buffered path against the decomposed ones; prints them and the worst gap."""
    measured = overlap_ratios(levels)
    found = figures.ratio_gaps(measured, decomposed)
    for name, vout, split, gap in zip(OVERLAPS, measured, decomposed, found):
        print(f"vout_ratio{name} = {vout:.5f}")
        print(f"decomposed_ratio{name} = {split:.5f}")
        print(f"gap{name}_pct = {gap:.4f}")
    print(f"gap_pct = {figures.worst(found, 'max'):.4f}")


def diagnose(levels, starts, records, decomposed):
    """The same ratios from the other hold, and with each reading taken from its own start level.

    Printed without a figure, to tell hold alternation and start-level drift from gain.
    """
    other = [run[:-1] for run in levels]
    place = {id(record): number for number, record in enumerate(records)}
    shifted = [[{**record, "vout": [v - s for v, s in zip(record["vout"], starts[place[id(record)]])]} for record in run]
               for run in levels]
    for what, chosen in (("third conversion of each level (other hold)", other),
                         ("readings from each conversion's own start level", shifted)):
        measured = overlap_ratios(chosen, show=False)
        print(f"{what}: ratios " + " and ".join(f"{value:.5f}" for value in measured) + ", gaps "
              + " and ".join(f"{gap:.4f}" for gap in figures.ratio_gaps(measured, decomposed)) + " %")


def run_bench(name, body):
    try:
        body()
    except (MeasureError, KeyError) as error:
        print(f"{name}: {error}")
        sys.exit(1)
