import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas.waves import MeasureError, at, load  # noqa: E402

PERIOD = 400e-9
HOLD = 2.94e-12  # a hold capacitor, from the design notes
DECOUPLING = 150e-12  # three decap cells on the VRST copy
FIRST = 25e-9  # start of conversion 0
NAMES = ["time", "vrstc", "rail", "href", "xint.int", "xint.ha", "xint.hb"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--c0", type=float, default=4.2e-12, help="integrator with its hold joined, from the design notes")
    options = parser.parse_args()
    global C0
    C0 = options.c0
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        text = (folder / "run.log").read_text()
    except OSError as error:
        raise MeasureError(f"run.log: {error.strerror}") from None
    match = re.search(r"^levels at (\S+) (\S+) (\S+) currents (\S+) (\S+)\s*$", text, re.M)
    if not match:
        raise MeasureError("run.log gives no level times")
    edges = [float(value) for value in match.groups()[:3]]
    global LEVELS
    LEVELS = [f"{round(float(value) * 1e6)}u" for value in match.groups()[3:]]
    data = load(folder / "range.dat", NAMES)
    judge(data, edges)


def judge(data, edges):
    time, copy = data["time"], data["vrstc"]
    count = int((time[-1] - FIRST) / PERIOD) - 1

    # per conversion: the kick of its final reset step, the levels that the rail and the
    # incoming hold bring to it, and the start level that it leaves for the next one
    rows = []
    for k in range(count):
        start = FIRST + k * PERIOD
        level = 0 if start < edges[0] - 1e-9 else 1 if start < edges[1] - 1e-9 else 2 if start < edges[2] - 1e-9 else 3
        before, closing = start + 374e-9, start + 399.5e-9
        incoming = data["xint.hb"] if k % 2 == 0 else data["xint.ha"]
        rows.append({
            "k": k, "level": level, "start": start,
            "kick": at(time, copy, closing) - at(time, copy, before),
            "rail": at(time, data["rail"], before) - at(time, copy, before),
            "int": at(time, data["xint.int"], before) - at(time, copy, before),
            "href": at(time, data["href"], before) - at(time, copy, before),
            "hold": at(time, incoming, before) - at(time, copy, before),
            "next": at(time, data["xint.int"], start + PERIOD + 1e-9),
            "points": int(np.count_nonzero((time >= start) & (time < start + PERIOD))),
        })
    names = ["47 nA", LEVELS[0].replace("u", " uA"), LEVELS[1].replace("u", " uA"), "47 nA after"]
    print(" conv  cascode      kick uV  rail-copy mV  int-copy mV  href-copy mV  hold-copy mV  next start V  points")
    for r in rows:
        print(f"{r['k']:5d}  {names[r['level']]:11s} {r['kick'] * 1e6:9.2f}  {r['rail'] * 1e3:11.4f}  "
              f"{r['int'] * 1e3:10.4f}  {r['href'] * 1e3:11.4f}  {r['hold'] * 1e3:11.4f}  {r['next']:.7f}  {r['points']:6d}")

    def last(level, key, n=2):
        chosen = [r[key] for r in rows if r["level"] == level]
        if len(chosen) < n:
            raise MeasureError(f"fewer than {n} conversions at {names[level]}")
        return float(np.mean(chosen[-n:]))

    # the conversions just before a level change are the settled ones of that level;
    # the rail and hold levels that a reading moves are judged on the same conversions
    base = {key: float(np.mean([r[key] for r in rows if r["level"] == 0][-2:])) for key in ("kick", "rail", "int", "href", "hold")}
    for level, tag in ((1, LEVELS[0]), (2, LEVELS[1])):
        print(f"kick_{tag}_uv = {last(level, 'kick') * 1e6:.3f}")
        print(f"kick_dep_{tag}_uv = {(last(level, 'kick') - base['kick']) * 1e6:.3f}")
        print(f"rail_dep_{tag}_mv = {(last(level, 'rail') - base['rail']) * 1e3:.4f}")
        print(f"int_dep_{tag}_mv = {(last(level, 'int') - base['int']) * 1e3:.4f}")
        print(f"hold_dep_{tag}_mv = {(last(level, 'hold') - base['hold']) * 1e3:.4f}")
        print(f"href_dep_{tag}_mv = {(last(level, 'href') - base['href']) * 1e3:.4f}")
        # what the followers themselves leave, from the levels of the rail and the hold
        # reference; the integrator arrives at the rail less the drop of its SR switch, and
        # the incoming hold at its reference less what its switch has not yet settled
        own = ((C0 - HOLD) * (last(level, 'rail') - base['rail']) + HOLD * (last(level, 'href') - base['href'])) / (DECOUPLING + C0)
        print(f"own_kick_dep_{tag}_uv = {own * 1e6:.3f}")
        arrival = ((C0 - HOLD) * (last(level, 'int') - base['int']) + HOLD * (last(level, 'hold') - base['hold'])) / (DECOUPLING + C0)
        print(f"arrival_kick_dep_{tag}_uv = {arrival * 1e6:.3f}")
    print(f"kick_47n_uv = {base['kick'] * 1e6:.3f}")
    print(f"rail_offset_mv = {base['rail'] * 1e3:.4f}")
    print(f"hold_offset_mv = {base['hold'] * 1e3:.4f}")

    # start levels after the return to 47 nA, against the settled value before the excursion
    before = [r for r in rows if r["level"] == 0]
    # the last one's 'next' already starts at 18 uA
    settled = float(np.mean([r["next"] for r in before[-5:-2]]))
    drift = (before[-3]["next"] - before[-6]["next"]) / 3
    after = [r for r in rows if r["level"] == 3]
    # 'next' of the conversion before a start is that start, so after[1] starts the third conversion
    third = after[1]["next"]
    later = [r for r in after if r["start"] + PERIOD >= edges[2] + 20e-6]
    if not later:
        raise MeasureError("the record ends before 20 us after the return")
    print(f"start level before the excursion {settled:.7f} V, drifting {drift * 1e6:.3f} uV a conversion")
    print(f"start_third_uv = {(third - settled) * 1e6:.3f}")
    print(f"start_20us_uv = {(later[0]['next'] - settled) * 1e6:.3f}")
    steady = [r["points"] for r in rows[1:]]
    print(f"points_max = {max(steady)}")
    print(f"points_mean = {np.mean(steady):.1f}")




if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"refs_range: {error}")
        sys.exit(1)
