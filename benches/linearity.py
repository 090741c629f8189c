import os  # noqa: F401
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import figures  # noqa: E402
from meas.waves import MeasureError, load  # noqa: E402
from benches import points as bench_points  # noqa: E402

NAMES = ["time", "v(vout0)", "v(vout1)", "v(vout2)", "v(range0)", "v(range1)", "v(valid)", "v(ovr)", "i(vsense)"]

# Zero, the 13 specified currents 50 nA times 10^(5k/12), then the stretch points at 7 and 9 mA
CURRENTS = [0.0] + [50e-9 * 10 ** (5 * k / 12) for k in range(13)] + [7e-3, 9e-3]
SPECIFIED = range(1, 14)


def last_conversion(path, vddd):
    data = load(path, NAMES)
    signals = {"iin": data["i(vsense)"], "range0": data["v(range0)"], "range1": data["v(range1)"],
               "ovr": data["v(ovr)"], "valid": data["v(valid)"],
               "vout0": data["v(vout0)"], "vout1": data["v(vout1)"], "vout2": data["v(vout2)"]}
    records = figures.conversions(data["time"], signals, vddd)
    if len(records) < 3:
        raise MeasureError(f"{path.name}: {len(records)} conversions read, at least 3 expected")
    return records[-1]


def main():
    vddd = float(os.environ.get("SIGNOFF_VDDD", "1.2"))
    bench_points.check_netlist(bench_points.MACRO_CELLS)
    folders = bench_points.run("benches/linearity.sp", {f"point{k:02d}": {"iinv": f"{current:.6g}"} for k, current in enumerate(CURRENTS)})
    records = [last_conversion(folder / "out.dat", vddd) for folder in folders]
    zero = records[0]["vout"]
    points = []
    for record, values in zip(records, figures.readings(records, zero)):
        points.append((record["iin"], record["range"], values))
    for current, picked, values in points[1:]:
        print(f"point {current:.4e} A: RANGE {picked}, reading {values[picked] * 1e3:.5f} mV")
    worst, fits = figures.nonlinearity([points[k] for k in SPECIFIED])
    for index, (gain, offset, pct, count) in sorted(fits.items()):
        print(f"range {index}: {count} points, worst {pct:.4f} % of reading")
    worst_stretch, _ = figures.nonlinearity(points[1:])
    print(f"nonlin_pct = {worst:.4f}")
    print(f"nonlin_9ma_pct = {worst_stretch:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"linearity: {error}")
        sys.exit(1)
