import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import figures  # noqa: E402
from meas.waves import MeasureError  # noqa: E402

POINT = re.compile(r"^ratio point (\S+) (\S+) (\S+) (\S+) (\S+)\s*$")
OVERLAPS = (("2u", "4u", "6u", "8u", "10u"), ("32u", "64u", "96u", "128u", "160u"))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        text = (folder / "run.log").read_text()
    except OSError as error:
        raise MeasureError(f"run.log: {error.strerror}") from None
    found = {}
    for line in text.splitlines():
        match = POINT.match(line.strip())
        if match:
            try:
                found[(match[1], match[2])] = [float(value) for value in match.groups()[2:]]
            except ValueError:
                raise MeasureError(f"unparsed point line: {line.strip()}") from None
    worst = []
    for index, currents in enumerate(OVERLAPS):
        values = []
        for current in currents:
            low, high = found.get((current, "0.98")), found.get((current, "1.02"))
            if low is None or high is None:
                raise MeasureError(f"no operating point at {current}")
            ratio = figures.incremental_ratio((low[index], high[index]), (low[index + 1], high[index + 1]))
            values.append(ratio)
            print(f"overlap {index}-{index + 1} at {current}A: incremental ratio {ratio:.5f}")
        pct = figures.flatness(values)
        print(f"overlap {index}-{index + 1}: flatness {pct:.4f} %")
        worst.append(pct)
    print(f"flatness_pct = {figures.worst(worst, 'max'):.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"ratio: {error}")
        sys.exit(1)
