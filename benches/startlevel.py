import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import trim, wholepath  # noqa: E402

# Conversions after the 5 mA to 500 uA step whose start levels are compared with the run's last
AFTER_STEP = (2, 3)


def main():
    records, starts, levels, decomposed = wholepath.simulate(trim.CENTRE, withstep=True)
    wholepath.log(records, starts, levels[0][-1]["vout"])
    wholepath.gaps(levels, decomposed)
    wholepath.diagnose(levels, starts, records, decomposed)

    # Start levels after the step, against the last one of the run
    tail = levels[-1]
    first = records.index(tail[0])
    last = starts[first + len(tail) - 1]
    for offset in AFTER_STEP:
        start = starts[first + offset]
        print(f"conversion {offset + 1} after the 5 mA to 500 uA step: start levels "
              + ", ".join(f"Range {k} {(start[k] - last[k]) * 1e3:+.4f} mV" for k in range(3))
              + " from the run's last")


if __name__ == "__main__":
    wholepath.run_bench("startlevel", main)
