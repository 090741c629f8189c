import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import figures  # noqa: E402
from meas.waves import MeasureError, load  # noqa: E402

LOWEST_HZ = 1e3  # slower wander is offset drift, which the per-range calibration removes


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        text = (folder / "run.log").read_text()
    except OSError as error:
        raise MeasureError(f"run.log: {error.strerror}") from None
    match = re.search(r"^noise capacitance joined (\S+)\s*$", text, re.M)
    if not match:
        raise MeasureError("run.log has no capacitance")
    joined = float(match[1])
    data = load(folder / "noise_vrstc.dat", ["frequency", "onoise_spectrum"])
    inside = data["frequency"] >= LOWEST_HZ
    rms = figures.band_rms(data["frequency"][inside], data["onoise_spectrum"][inside])
    print(f"C0 {joined * 1e12:.3f} pF")
    print(f"copy_uv = {rms * 1e6:.3f}")
    print(f"copy_fc = {joined * rms * 1e15:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"refs_noise: {error}")
        sys.exit(1)
