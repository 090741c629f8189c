import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import figures  # noqa: E402
from meas.waves import MeasureError, load  # noqa: E402

# Ranges that the deck's levels judge, in order
PLANNED = [0, 1, 2]

NAMES = ["time", "v(vout0)", "v(vout1)", "v(vout2)", "v(range0)", "v(range1)", "v(valid)", "v(ovr)",
         "v(xdut.ba_n)", "i(vsense)"]


def measure(data, vdd, vddd):
    """Print every conversion and each level's odd and even readings; return the worst gap in %."""
    signals = {"iin": data["i(vsense)"], "range0": data["v(range0)"], "range1": data["v(range1)"],
               "ovr": data["v(ovr)"], "valid": data["v(valid)"],
               "vout0": data["v(vout0)"], "vout1": data["v(vout1)"], "vout2": data["v(vout2)"]}
    records = figures.conversions(data["time"], signals, vddd)
    figures.mark_holds(records, data["time"], data["v(xdut.ba_n)"], vdd)
    runs = figures.levels(records)

    # CONVERSIONS
    # A zero-input line gives each VOUT and its change from the conversion before, to show the
    # start level settling; a level's line gives the readings against that level's zero.
    for number, run in enumerate(runs):
        zero = None if figures.is_zero(run) else figures.level_zero(runs, number)
        before = None
        for record in run:
            head = f"read at {record['read'] * 1e6:7.3f} us, {record['hold']:4s}: input {record['iin']:.3e} A, RANGE {record['range']}, "
            if zero is None:
                line = head + "VOUT " + " ".join(f"{value:.6f}" for value in record["vout"]) + " V"
                if before is not None:
                    line += ", change " + " ".join(f"{(now - old) * 1e3:+.4f}" for now, old in zip(record["vout"], before)) + " mV"
                before = record["vout"]
            else:
                line = head + "readings " + " ".join(f"{(z - v) * 1e3:9.4f}" for z, v in zip(zero, record["vout"])) + " mV"
            print(line)

    # LEVELS
    gaps = figures.hold_gaps(runs)
    if [index for _, index, _, _, _ in gaps] != PLANNED:
        raise MeasureError(f"levels judge Ranges {[index for _, index, _, _, _ in gaps]}, planned {PLANNED}")
    for current, index, odd, even, gap in gaps:
        print(f"level {current:.3e} A, Range {index}: "
              f"odd {sum(odd) / len(odd) * 1e3:.4f} mV ({', '.join(f'{v * 1e3:.4f}' for v in odd)}), "
              f"even {sum(even) / len(even) * 1e3:.4f} mV ({', '.join(f'{v * 1e3:.4f}' for v in even)}), "
              f"gap {gap:.4f} %")
    return figures.worst([gap for *_, gap in gaps], "max")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "3.3"))
    vddd = float(os.environ.get("SIGNOFF_VDDD", "1.2"))
    data = load(folder / "alternation.dat", NAMES)
    print(f"gap_pct = {measure(data, vdd, vddd):.5f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"alternation: {error}")
        sys.exit(1)
