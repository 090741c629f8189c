import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import figures, waves  # noqa: E402
from meas.waves import MeasureError, load  # noqa: E402
from benches import points as bench_points  # noqa: E402


NAMES = ["time", "i(vdd)", "i(vddd)", "v(iref)", "i(vsense)", "v(valid)"]
IREF = 10e-6


def power_mw(path, vdd, vddd):
    """Every supply and IREF over the four conversions after the first read, less the measured current."""
    data = load(path, NAMES)
    reads = figures.read_times(data["time"], data["v(valid)"], vddd)
    if not reads:
        raise MeasureError(f"{path.parent.name}: VALID never rose")
    start = reads[0] - figures.READ_NS * 1e-9
    stop = start + 4 * figures.PERIOD_NS * 1e-9
    analog = -waves.mean(data["time"], data["i(vdd)"], start, stop) - waves.mean(data["time"], data["i(vsense)"], start, stop)
    logic = -waves.mean(data["time"], data["i(vddd)"], start, stop)
    reference = IREF * waves.mean(data["time"], data["v(iref)"], start, stop)
    total = vdd * analog + vddd * logic + reference
    print(f"{path.parent.name}: VDD {analog * 1e6:.2f} uA, VDDD {logic * 1e6:.2f} uA, IREF {reference * 1e6:.3f} uW, total {total * 1e3:.4f} mW")
    return total * 1e3


def main():
    vdd = float(os.environ.get("SIGNOFF_VDD", "3.3"))
    vddd = float(os.environ.get("SIGNOFF_VDDD", "1.2"))
    bench_points.check_netlist(bench_points.MACRO_CELLS)
    folders = bench_points.run("benches/power.sp", {"current_50n": {"iinv": "50n"}, "current_5m": {"iinv": "5m"}})
    totals = [power_mw(folder / "out.dat", vdd, vddd) for folder in folders]
    print(f"total_mw = {figures.worst(totals, 'max'):.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"power: {error}")
        sys.exit(1)
