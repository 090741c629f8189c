import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import figures  # noqa: E402
from meas.waves import MeasureError, load  # noqa: E402

# 11 non-zero levels of 4 conversions judged from the third, or the tour's 5 levels of 3
PLANNED = {0: 11 * 2, 1: 5 * 1}

NAMES = ["time", "v(vout0)", "v(vout1)", "v(vout2)", "v(range0)", "v(range1)", "v(valid)", "v(ovr)", "i(vsense)"]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vddd = float(os.environ.get("SIGNOFF_VDDD", "1.2"))
    tour = float(os.environ.get("SIGNOFF_TOUR", "0"))
    if tour not in PLANNED:
        raise MeasureError(f"tour={tour} is not a staircase of this bench")
    data = load(folder / "convert.dat", NAMES)
    signals = {"iin": data["i(vsense)"], "range0": data["v(range0)"], "range1": data["v(range1)"],
               "ovr": data["v(ovr)"], "valid": data["v(valid)"],
               "vout0": data["v(vout0)"], "vout1": data["v(vout1)"], "vout2": data["v(vout2)"]}
    records = figures.conversions(data["time"], signals, vddd)
    runs = figures.levels(records)
    zeros = [run for run in runs if abs(run[0]["iin"]) < 1e-12]
    if not zeros:
        raise MeasureError("no conversion at zero input")
    zero = zeros[0][-1]["vout"]
    for number, (record, values) in enumerate(zip(records, figures.readings(records, zero))):
        print(f"conversion {number:2d} at {record['read'] * 1e6:7.3f} us: input {record['iin']:.3e} A, "
              f"RANGE {record['range']}, OVR {record['ovr']}, readings "
              + " ".join(f"{value * 1e3:9.4f}" for value in values) + " mV")
    errors, judged = figures.range_errors(runs, planned=PLANNED[tour])
    print(f"judged {judged} conversions")
    print(f"range_errors = {errors}")
    print(f"first_range_errors = {figures.first_range_errors(runs)}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"convert: {error}")
        sys.exit(1)
