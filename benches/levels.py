import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import figures  # noqa: E402
from meas.waves import MeasureError, load  # noqa: E402

LEVELS = ["i(vemit)", "v(iin)", "v(base)", "v(na)", "v(nb)", "v(nc)", "v(vrefq)"]
DRAIN = ["i(vemit)", "v(vd)", "v(na)", "v(nb)", "v(nc)", "i(vo0)", "i(vo1)", "i(vo2)",
         "@q.xsplit.xqd0.qnpn13g2[ie]", "@q.xsplit.xqd1.qnpn13g2[ie]"]
NETS = {"IIN": "v(iin)", "BASE": "v(base)", "NA": "v(na)", "NB": "v(nb)", "NC": "v(nc)"}
NODES = ("v(na)", "v(nb)", "v(nc)")
CURRENTS = {"20u": 20e-6, "5m": 5e-3, "9m": 9e-3}
UNITS = {"NA": 256, "NB": 16, "NC": 1}

# A range whose dump carries 1% of its cascode current at the top of a sweep is clamped
CLAMPED = 0.01


def units(netlist):
    """The splitter's units, those with their bases on BASE, checked against the 256:16:1 split."""
    _, devices = figures.npn_devices(netlist)
    found = [device for device in devices if device[2] == "BASE"]
    for collector, count in UNITS.items():
        if sum(device[1] == collector and device[3] == "IIN" for device in found) != count:
            raise MeasureError(f"the splitter has no {count} units from {collector} to IIN")
    if len(found) != sum(UNITS.values()):
        raise MeasureError(f"the splitter has {len(found)} units on BASE, {sum(UNITS.values())} expected")
    return found


def floors(sweep, label, current):
    """Drain level where each unclamped range's cascode leaves saturation, from a falling sweep."""
    top = sweep["i(vemit)"][0]
    if abs(top / current - 1) > 0.01:
        raise MeasureError(f"the {label}A drain sweep runs at {top:.4g} A")
    found = []
    for index in range(3):
        cascode = sweep[f"i(vo{index})"]
        if index < 2 and abs(sweep[DRAIN[8 + index]][0]) >= CLAMPED * abs(cascode[0]):
            print(f"range {index} at {label}A: clamped at the top of the sweep, no swing to judge")
            continue
        floor = figures.drain_floor(sweep["v(vd)"], sweep[NODES[index]], cascode)
        print(f"floor{index}_{label}_v = {floor:.4f}")
        found.append(floor)
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures.converged((folder / "run.log").read_text())
    except OSError as error:
        raise MeasureError(f"run.log: {error.strerror}") from None
    try:
        found = units((folder / "cells.spice").read_text())
    except OSError as error:
        raise MeasureError(f"cells.spice: {error.strerror}") from None
    data = load(folder / "levels", ["v-sweep", *LEVELS])

    # LEVELS AND COLLECTOR-EMITTER VOLTAGES
    points = {label: {net: figures.at_current(data["i(vemit)"], data[name], amps) for net, name in NETS.items()}
              for label, amps in CURRENTS.items()}
    for label, values in points.items():
        print(f"at {label}A: VX {values['IIN']:.4f} V, bases {values['BASE']:.4f} V, "
              f"nodes A {values['NA']:.4f} V, B {values['NB']:.4f} V, C {values['NC']:.4f} V")
        for node in ("NA", "NB", "NC"):
            print(f"node_{node[1].lower()}_{label}_v = {values[node]:.4f}")
    worst = []
    for label in ("5m", "9m"):
        values = points[label]
        print(f"node_b_above_vx_{label}_v = {values['NB'] - values['IIN']:.4f}")
        vce, unit = figures.vce_worst(found, values)
        print(f"at {label}A the lowest collector-emitter voltage is {vce:.4f} V ({unit})")
        print(f"vce_min_{label}_v = {vce:.4f}")
        worst.append(vce)
    print(f"vce_min_v = {figures.worst(worst, 'min'):.4f}")

    # INTEGRATOR FLOORS AND SWING
    reference = data["v(vrefq)"]
    if np.ptp(reference) > 1e-3:
        raise MeasureError("VRST moved during the sweep")
    vrst = float(np.mean(reference))
    highest = []
    for label in ("9m", "20u"):
        highest += floors(load(folder / f"drain{label}", ["v-sweep", *DRAIN]), label, CURRENTS[label])
    print(f"vrst_v = {vrst:.4f}")
    print(f"swing_v = {vrst - figures.worst(highest, 'max'):.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"levels: {error}")
        sys.exit(1)
