"""Plots for the README and the design notes, from the waveforms of signoff sim runs.

Run from the project's root after `make convert` and
`signoff sim signoff/khoram.toml waves --corner tt --at iinv=50e-9,5e-3`:

    python3 doc/plots.py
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


def convert():
    path = RUNS / "khoram.sim.convert" / "spec" / "convert" / "tt" / "convert.dat"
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


def waveforms():
    figure, axes = plt.subplots(2, 2, figsize=(8, 5), sharex=True)
    for column, (folder, title) in enumerate((("tt_iinv_5e-08", "50 nA"), ("tt_iinv_0.005", "5 mA"))):
        path = RUNS / "khoram.sim.waves" / "spec" / "waves" / folder / "waves.dat"
        header = path.read_text().split("\n", 1)[0].split()
        data = load(path, header)
        time = data["time"] * 1e9
        window = (time > 582) & (time < 1382)
        for name, label in (("v(xdut.xr0.xint.int)", "integrator 0"), ("v(xdut.sel0)", "active hold 0"),
                            ("v(vout0)", "VOUT0"), ("v(xdut.xr2.xint.int)", "integrator 2")):
            axes[0][column].plot(time[window], data[name][window], label=label, linewidth=0.8)
        for name, label in (("v(xdut.xr0.rail)", "rail 0"), ("v(xdut.xr0.vrstc)", "VRST copy 0"),
                            ("v(xdut.xr0.href)", "hold reference 0")):
            axes[1][column].plot(time[window], data[name][window], label=label, linewidth=0.8)
        axes[0][column].set_title(f"tt, {title}", fontsize=9)
        axes[1][column].set_xlabel("time (ns)")
    axes[0][0].set_ylabel("V")
    axes[1][0].set_ylabel("V")
    axes[0][1].legend(fontsize=6)
    axes[1][1].legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "waveforms_tt.png", dpi=80)


if __name__ == "__main__":
    waveforms()
    convert()
