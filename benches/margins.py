import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import figures, margins  # noqa: E402
from meas.waves import MeasureError, at, load  # noqa: E402
from benches import points as bench_points  # noqa: E402

CURRENTS = {"12u": "12u", "30u": "30u", "192u": "192u", "1m": "1m", "9m": "9m"}
NAMES = ["time", "v(xdut.sel0)", "v(xdut.sel1)", "v(xdut.sel2)", "v(xdut.vth)", "v(xdut.xfe.d0)", "v(xdut.xfe.d1)",
         "v(valid)"]


def main():
    vddd = float(os.environ.get("SIGNOFF_VDDD", "1.2"))
    bench_points.check_netlist(bench_points.MACRO_CELLS)

    # The clamp detector's trip, then every point, side by side
    runs = {"detector": ("benches/clampdet_dc.sp", {})}
    runs.update({f"point_{name}": ("benches/margins.sp", {"iinv": value}) for name, value in CURRENTS.items()})
    folders = bench_points.run_many(runs)
    sweep = load(folders["detector"] / "out.dat", ["v-sweep", "v(flag)"])
    flag_trip = margins.threshold(sweep["v-sweep"], sweep["v(flag)"], vddd / 2)
    print(f"clamp flag trips at a dump base of {flag_trip * 1e3:.1f} mV")

    worst = []
    for name, roles in margins.ROLES.items():
        data = load(folders[f"point_{name}"] / "out.dat", NAMES)
        reads = figures.read_times(data["time"], data["v(valid)"], vddd)
        if len(reads) < 2:
            raise MeasureError(f"{name}: {len(reads)} read points, at least 2 expected")
        capture = reads[-1] - margins.CAPTURE_BEFORE_READ_NS * 1e-9
        trip = at(data["time"], data["v(xdut.vth)"], capture)
        for index, role in sorted(roles.items()):
            hold = at(data["time"], data[f"v(xdut.sel{index})"], capture)
            dump = at(data["time"], data[f"v(xdut.xfe.d{index})"], capture) if index < 2 else None
            margin = margins.range_margin(role, hold, trip, dump, flag_trip if index < 2 else None)
            print(f"{name}: range {index} {role}, hold {hold:.4f} V against {trip:.4f} V"
                  + (f", dump base {dump:.4f} V" if dump is not None else "") + f": margin {margin * 1e3:.1f} mV")
            worst.append(margin)
    print(f"worst_mv = {figures.worst(worst, 'min') * 1e3:.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"margins: {error}")
        sys.exit(1)
