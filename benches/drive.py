import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import figures  # noqa: E402
from meas.waves import MeasureError, load  # noqa: E402

CURRENT = 9e-3
DRIVES = {
    "base": ("base drive of the input amplifier", "i(vbase)", ("i(vlb6)", "i(vlb10)")),
    "dump0": ("dump 0 drive", "i(vdump0)", ("i(vl06)", "i(vl010)")),
    "dump1": ("dump 1 drive", "i(vdump1)", ("i(vl16)", "i(vl110)")),
}
BUDGETS = {"base": 45.0, "dump0": 70.0}  # uA
SWEEP = ["i(vemit)", "i(vo0)", *(name for _, output, limits in DRIVES.values() for name in (output, *limits))]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures.converged((folder / "run.log").read_text())
    except OSError as error:
        raise MeasureError(f"run.log: {error.strerror}") from None
    data = load(folder / "drive", ["v-sweep", *SWEEP])

    def at_9ma(name):
        return figures.at_current(data["i(vemit)"], data[name], CURRENT)

    drives = {}
    for name, (words, output, limits) in DRIVES.items():
        overdriven = [at_9ma(limit) * 1e6 for limit in limits]
        drives[name] = (at_9ma(output) * 1e6, max(overdriven))
        print(f"{words}: {drives[name][0]:.2f} uA, limit {overdriven[0]:.1f} uA at 0.6 V and "
              f"{overdriven[1]:.1f} uA at 1 V of overdrive")
        if name in BUDGETS:
            print(f"{words}: {BUDGETS[name] - drives[name][0]:.1f} uA left of its {BUDGETS[name]:.0f} uA budget")
        print(f"{name}_ua = {drives[name][0]:.3f}")
        print(f"{name}_limit_ua = {drives[name][1]:.1f}")
    margins = figures.drive_margins(drives)
    print(f"cascode0_ua = {abs(at_9ma('i(vo0)')) * 1e6:.3f}")
    print(f"margin_ua = {figures.worst(margins.values(), 'min'):.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"drive: {error}")
        sys.exit(1)
