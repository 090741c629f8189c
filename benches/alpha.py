import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import figures  # noqa: E402
from meas.waves import MeasureError, load  # noqa: E402

# The linearity points, 50 nA times 10^(5k/12) for k = 0 to 6
CURRENTS = [50e-9 * 10 ** (5 * k / 12) for k in range(7)]
SINK = 0.3e-6
SWEEP = ["i(vemit)", "i(vo0)", "i(vo1)", "i(vo2)", "v(base)", "v(na)", "v(nb)", "v(nc)"]


def readings(data, currents=CURRENTS, sink=SINK):
    """Collector currents and node levels at each input current, read from the base sweep.

    The emitters carry the input and the bias sink. The collector currents are interpolated as
    shares of the emitter current.
    """
    # the bottom of the sweep, below the least current, is left out
    kept = data["i(vemit)"] > 0.5 * (min(currents) + sink)
    data = {name: values[kept] for name, values in data.items()}
    emitter = data["i(vemit)"]
    found = []
    for current in currents:
        total = current + sink

        def pick(values):
            return figures.at_current(emitter, values, total)

        collectors = [pick(-data[f"i(vo{index})"] / emitter) * total for index in range(3)]
        if min(collectors) <= 0:
            raise MeasureError(f"a collector group carries no current at {current:.4g} A")
        found.append({
            "input": current,
            "emitter": total,
            "collectors": collectors,
            "base": pick(data["v(base)"]),
            "nodes": [pick(data[f"v({node})"]) for node in ("na", "nb", "nc")],
        })
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures.converged((folder / "run.log").read_text())
    except OSError as error:
        raise MeasureError(f"run.log: {error.strerror}") from None
    points = readings(load(folder / "sweep", ["v-sweep", *SWEEP]))
    for point in points:
        gain = figures.alpha(point["collectors"], point["emitter"])
        vcb = [node - point["base"] for node in point["nodes"]]
        print(f"at {point['input'] * 1e9:.1f} nA: alpha {gain:.5f}, collector-base "
              + ", ".join(f"{name} {value:.3f} V" for name, value in zip("ABC", vcb)))
    inputs = [point["input"] for point in points]
    residuals = figures.fit_residuals(inputs, [point["collectors"][0] for point in points])
    for current, residual in zip(inputs, residuals):
        print(f"residual at {current * 1e9:.1f} nA: {residual:+.4f} %")
    gains = [figures.alpha(point["collectors"], point["emitter"]) for point in points]
    print(f"alpha_min = {min(gains):.6f}")
    print(f"alpha_max = {max(gains):.6f}")
    print(f"residual_pct = {abs(residuals[0]):.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"alpha: {error}")
        sys.exit(1)
