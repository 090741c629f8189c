import argparse
import os  # noqa: F401
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import figures  # noqa: E402
from meas.waves import MeasureError, load  # noqa: E402
from benches import points as bench_points  # noqa: E402


NAMES = ["time", "v(vout0)", "v(vout1)", "v(vout2)", "v(range0)", "v(range1)", "v(valid)", "v(ovr)", "i(vsense)"]


def records_of(path, vddd):
    data = load(path, NAMES)
    signals = {"iin": data["i(vsense)"], "range0": data["v(range0)"], "range1": data["v(range1)"],
               "ovr": data["v(ovr)"], "valid": data["v(valid)"],
               "vout0": data["v(vout0)"], "vout1": data["v(vout1)"], "vout2": data["v(vout2)"]}
    return figures.conversions(data["time"], signals, vddd)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--after-us", type=float, required=True, help="judge readings this long after the step")
    parser.add_argument("--first", type=int, default=0, help="and from this conversion after the step on")
    parser.add_argument("--least", type=int, default=3, help="fewest readings judged")
    parser.add_argument("--since-us", type=float, help="count from this time instead of from the input step")
    parser.add_argument("--deck", required=True, help="the deck, run for zero input, the final current and the step")
    parser.add_argument("--startup", action="store_true", help="the third run ramps the supplies instead of stepping")
    options = parser.parse_args()
    vddd = float(os.environ.get("SIGNOFF_VDDD", "1.2"))
    bench_points.check_netlist(bench_points.MACRO_CELLS)

    # References over four conversions from their operating points, then the step or the ramp
    short = {"tlen": "{tfirst+4*400n}"}
    if options.startup:
        runs = {"zero": {"iinv": "0", **short}, "final": {"iinv": "50n", **short},
                "step": {"ramp0": "0", "tramp": "2u", "trel": "3u"}}
    else:
        runs = {"zero": {"ia": "0", "ib": "0", **short}, "final": {"ia": "{ito}", "ib": "{ito}", **short}, "step": {}}
    # the step run is 42 us long on step_low and startup
    folders = bench_points.run(options.deck, runs)
    zero, final, run = (records_of(folder / "out.dat", vddd) for folder in folders)
    if not zero or not final:
        raise MeasureError("a reference run gave no conversion")
    picked = final[-1]["range"]
    target = zero[-1]["vout"][picked] - final[-1]["vout"][picked]
    print(f"final reading {target * 1e3:.5f} mV in range {picked}")

    # The step is the first conversion whose input differs from the first one's
    if options.since_us is not None:
        step = options.since_us * 1e-6
    else:
        if not run:
            raise MeasureError("the step run gave no conversion")
        changed = [r for r in run if abs(r["iin"] - run[0]["iin"]) > 0.05 * abs(run[0]["iin"]) or not r["steady"]]
        if not changed:
            raise MeasureError("the step run never changed its input")
        step = changed[0]["start"]
    after = [r for r in run if r["start"] >= step]
    judged = [r for k, r in enumerate(after) if k >= options.first and r["read"] - step >= options.after_us * 1e-6]
    if len(judged) < options.least:
        raise MeasureError(f"{len(judged)} readings judged, at least {options.least} expected")
    values = []
    for record in judged:
        value = zero[-1]["vout"][picked] - record["vout"][picked]
        values.append(value)
        print(f"reading at {record['read'] * 1e6:8.3f} us: {value * 1e3:.5f} mV, RANGE {record['range']}")
    print(f"error_pct = {figures.settling_error(values, target):.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"step: {error}")
        sys.exit(1)
