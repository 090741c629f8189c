import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import points  # noqa: E402
from meas.waves import MeasureError  # noqa: E402

CELLS = ("bias", "vbuf", "vrail", "vrail2", "vcopy", "decap")
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$", re.M)

LOOPS = {
    "bg": "bandgap",
    "r1": "rail alone", "r2": "rail with integrator", "r3": "rail at 3 uA", "r4": "rail at 10 uA", "r5": "rail at 30 uA",
    "s1": "Range 2 rail alone", "s2": "Range 2 rail with integrator", "s3": "Range 2 rail at 3 uA",
    "s4": "Range 2 rail at 10 uA", "s5": "Range 2 rail at 33 uA",
    "h1": "hold reference", "h2": "hold reference at 20 uA",
    "c1": "VRST copy", "c2": "VRST copy at 1 uA",
}
START_FROM = 1.8e-6  # VDD at 90% of the ramp
READ_AT = 41.8e-6  # the first reading of the start-up row


def table(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    if len(lines) < 2 or any(len(line) != len(lines[0]) for line in lines):
        raise MeasureError(f"{path}: no table of equal rows")
    header = [name.lower() for name in lines[0]]
    try:
        data = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    return header, data


def margins(freq, loop):
    """Phase margin at every unity crossing of the loop gain, worst first."""
    gain = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    found = []
    for i in np.nonzero((gain[:-1] >= 1) & (gain[1:] < 1))[0]:
        share = np.log(gain[i]) / (np.log(gain[i]) - np.log(gain[i + 1]))
        margin = 180 + phase[i] + share * (phase[i + 1] - phase[i])
        margin = (margin + 180) % 360 - 180
        fu = freq[i] * (freq[i + 1] / freq[i]) ** share
        found.append((margin, fu))
    return sorted(found)


def simulate(deck):
    folder = points.run(deck, {Path(deck).stem: {}})[0]
    log = (folder / "run.log").read_text()
    # a failed operating point silently becomes a transient one, which leaves these loops unsettled
    if "Transient op started" in log:
        raise MeasureError(f"{Path(deck).name}: the operating point did not converge")
    return folder, log


def main():
    points.check_netlist(CELLS)
    with ThreadPoolExecutor(max_workers=2) as pool:
        (folder, log), (start, _) = pool.map(simulate, ["benches/refs_levels.sp", "benches/refs_startup.sp"])
    for name, value in FIGURE.findall(log):
        print(f"{name} = {value}")

    # supply sweep
    header, data = table(folder / "supply.dat")
    vdd, vref = data[:, 0], data[:, header.index("v(vref)")]
    print(f"vrst_lo_v = {vref.min():.5f}")
    print(f"vrst_hi_v = {vref.max():.5f}")
    print(f"vrst_supply_pct = {100 * (vref.max() - vref.min()) / vref.mean():.4f}")
    print(f"headroom_v = {vdd[0] - vref[0]:.4f}")

    # loop margins
    header, data = table(folder / "loops.dat")
    freq = data[:, 0]
    worst = None
    for key, what in LOOPS.items():
        column = header.index(f"t_{key}")
        loop = data[:, column] + 1j * data[:, column + 1]
        found = margins(freq, loop)
        if not found:
            raise MeasureError(f"loop {what} never crosses unity gain")
        margin, fu = found[0]
        print(f"loop {what}: {margin:.1f} degrees at {fu / 1e6:.3f} MHz, dc gain {abs(loop[0]):.0f}")
        if worst is None or margin < worst[0]:
            worst = (margin, what)
    print(f"worst margin in the {worst[1]} loop")
    print(f"pm_deg = {worst[0]:.2f}")

    # start-up
    header, data = table(start / "startup.dat")
    time = data[:, 0]
    vref = data[:, header.index("svref")]
    vrefq = data[:, header.index("svrefq")]
    copy = data[:, header.index("sc")]
    final = vref[-1]
    outside = np.nonzero((np.abs(vref - final) > 1e-3 * final) & (time >= START_FROM))[0]
    settled = time[outside[-1] + 1] if outside.size else START_FROM
    print(f"VRST at 60 us {final:.6f} V, VRST copy {copy[-1]:.6f} V")
    print(f"startup_us = {(settled - START_FROM) * 1e6:.3f}")
    print(f"startup_vrefq_uv = {1e6 * (np.interp(READ_AT, time, vrefq) - vrefq[-1]):.2f}")
    print(f"startup_copy_uv = {1e6 * (np.interp(READ_AT, time, copy) - copy[-1]):.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"refs: {error}")
        sys.exit(1)
