import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import figures  # noqa: E402
from meas.waves import MeasureError, load  # noqa: E402

# 50 nA to 20 uA of input, each with the 0.3 uA bias sink
LOWEST = 50e-9 + 0.3e-6
HIGHEST = 20e-6 + 0.3e-6
DUMPS = {"XQD0": ("NA", "D0"), "XQD1": ("NB", "D1")}
SWEEP = ["i(vemit)", "i(vo0)", "i(vo1)", "@q.xsplit.xqd0.qnpn13g2[ie]", "@q.xsplit.xqd1.qnpn13g2[ie]"]


def check_dumps(netlist):
    """The probed devices must be the dumps, emitter on the range's node and base on its drive."""
    _, devices = figures.npn_devices(netlist)
    found = {device[0]: device for device in devices}
    for name, (emitter, base) in DUMPS.items():
        if name not in found or found[name][2:] != (base, emitter):
            raise MeasureError(f"the splitter has no {name} with its base on {base} and emitter on {emitter}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures.converged((folder / "run.log").read_text())
    except OSError as error:
        raise MeasureError(f"run.log: {error.strerror}") from None
    try:
        check_dumps((folder / "cells.spice").read_text())
    except OSError as error:
        raise MeasureError(f"cells.spice: {error.strerror}") from None
    data = load(folder / "sweep", ["v-sweep", *SWEEP])
    emitter = data["i(vemit)"]
    if emitter.min() > LOWEST or emitter.max() < HIGHEST:
        raise MeasureError(f"the sweep spans {emitter.min():.3g} to {emitter.max():.3g} A, short of the range")
    inside = (emitter >= LOWEST) & (emitter <= HIGHEST)
    worst = []
    for index in range(2):
        dump, cascode = data[SWEEP[3 + index]][inside], data[f"i(vo{index})"][inside]
        leaks = [figures.leak_pct(d, c) for d, c in zip(dump, cascode)]
        top = max(range(len(leaks)), key=leaks.__getitem__)
        print(f"dump {index}: at most {leaks[top]:.5f} % of cascode {index}, at {emitter[inside][top] * 1e9:.1f} nA "
              f"over {len(leaks)} points")
        print(f"leak{index}_pct = {leaks[top]:.6f}")
        worst.append(leaks[top])
    print(f"leak_pct = {figures.worst(worst, 'max'):.6f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"dump: {error}")
        sys.exit(1)
