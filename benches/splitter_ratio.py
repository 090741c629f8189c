import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import figures  # noqa: E402
from meas.waves import MeasureError  # noqa: E402

POINT = re.compile(r"^ratio point (\S+) (\S+) (\S+) (\S+) (\S+)\s*$")
OVERLAPS = (("2u", "4u", "6u", "8u", "10u"), ("32u", "64u", "96u", "128u", "160u"))


def read_points(text):
    """{(current, side): [i0, i1, i2]} from the deck's echo lines."""
    found = {}
    for line in text.splitlines():
        match = POINT.match(line.strip())
        if not match:
            continue
        try:
            found[match[1], match[2]] = [float(value) for value in match.groups()[2:]]
        except ValueError:
            raise MeasureError(f"unparsed point line: {line.strip()}") from None
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        found = read_points((folder / "run.log").read_text())
    except OSError as error:
        raise MeasureError(f"run.log: {error.strerror}") from None
    worst = []
    for lower, currents in enumerate(OVERLAPS):
        ratios = []
        for current in currents:
            low, high = found.get((current, "0.98")), found.get((current, "1.02"))
            if low is None or high is None:
                raise MeasureError(f"no operating point at {current}")
            ratios.append(figures.incremental_ratio((low[lower], high[lower]), (low[lower + 1], high[lower + 1])))
            print(f"overlap {lower}-{lower + 1} at {current}A: incremental ratio {ratios[-1]:.5f}")
        worst.append(figures.flatness(ratios))
        print(f"overlap {lower}-{lower + 1}: flatness {worst[-1]:.4f} %")
    print(f"flatness_pct = {figures.worst(worst, 'max'):.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"splitter_ratio: {error}")
        sys.exit(1)
