import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import figures  # noqa: E402
from meas.waves import MeasureError, load  # noqa: E402

# LEVELS: current, RANGE, OVR (None: the level must hold its first judged value)
# 15.8 uA and 281 uA sit just below the trip points of Ranges 0 and 1, where either range
# may be right, so only a change within the level counts. At 9.5 mA Range 2 may be flagged.
PLAN = ((15.8e-6, None, 0), (281e-6, None, 0), (8.5e-3, 2, 0), (9.0e-3, 2, 0), (9.5e-3, 2, None))
JUDGED = 10

NAMES = ["time", "v(vout0)", "v(vout1)", "v(vout2)", "v(range0)", "v(range1)", "v(valid)", "v(ovr)", "i(vsense)"]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vddd = float(os.environ.get("SIGNOFF_VDDD", "1.2"))

    # A failed operating point leaves the latches metastable, and a stopped run is short
    try:
        figures.converged((folder / "run.log").read_text())
    except OSError as error:
        raise MeasureError(f"run.log: {error.strerror}") from None

    data = load(folder / "edges.dat", NAMES)
    signals = {"iin": data["i(vsense)"], "range0": data["v(range0)"], "range1": data["v(range1)"],
               "ovr": data["v(ovr)"], "valid": data["v(valid)"],
               "vout0": data["v(vout0)"], "vout1": data["v(vout1)"], "vout2": data["v(vout2)"]}
    records = figures.conversions(data["time"], signals, vddd)
    for number, record in enumerate(records):
        print(f"conversion {number:2d} at {record['read'] * 1e6:7.3f} us: input {record['iin']:.4e} A, "
              f"RANGE {record['range']}, OVR {record['ovr']}, VOUT2 {record['vout'][2]:.4f} V")

    errors, summaries = figures.edge_errors(figures.levels(records), PLAN, count=JUDGED)
    for current, judged, held_range, held_ovr in summaries:
        print(f"level {current:.4g} A: {judged} conversions judged, RANGE {held_range}, OVR {held_ovr}")
    print(f"range_errors = {errors}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"edges: {error}")
        sys.exit(1)
