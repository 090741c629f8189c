"""The README's staircase plot, from the waveforms of a convert run at tt.

Run from the project's root after `make convert` (or name another run's folder):

    python3 doc/plots.py [build/signoff/khoram.sim.convert]
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas.waves import load  # noqa: E402

RUNS = ROOT / "build" / "signoff"


def convert(run):
    path = run / "spec" / "convert" / "tt" / "convert.dat"
    names = ["time", "v(vout0)", "v(vout1)", "v(vout2)", "v(range0)", "v(range1)", "i(vsense)"]
    data = load(path, names)
    time = data["time"] * 1e6
    figure, axes = plt.subplots(3, 1, figsize=(7, 5.5), sharex=True)
    axes[0].semilogy(time, data["i(vsense)"].clip(1e-9), color="k")
    axes[0].set_ylabel("IIN (A)")
    for k in range(3):
        axes[1].plot(time, data[f"v(vout{k})"], label=f"VOUT{k}")
    axes[1].set_ylabel("V")
    axes[1].legend(loc="lower left", fontsize=7, ncol=3)
    code = (data["v(range0)"] > 0.6).astype(int) + 2 * (data["v(range1)"] > 0.6).astype(int)
    axes[2].plot(time, code, color="k")
    axes[2].set_ylabel("RANGE")
    axes[2].set_yticks([0, 1, 2])
    axes[2].set_xlabel("time (us)")
    figure.suptitle("convert at tt: staircase through the three ranges", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "convert_tt.png", dpi=80)


if __name__ == "__main__":
    convert(Path(sys.argv[1]) if len(sys.argv) > 1 else RUNS / "khoram.sim.convert")
