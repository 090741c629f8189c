import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import figures  # noqa: E402
from meas.waves import MeasureError, load  # noqa: E402

INTEGRATION = figures.INTEGRATION_NS * 1e-9

# Slower wander is offset drift, which the per-range offset calibration removes
LOWEST_HZ = 1e3


def capacitance(text, which):
    match = re.search(rf"^noise capacitance {which} (\S+)\s*$", text, re.M)
    if not match:
        raise MeasureError(f"run.log has no capacitance '{which}'")
    try:
        return float(match[1])
    except ValueError:
        raise MeasureError(f"unparsed capacitance '{match[1]}'") from None


def spectrum(path):
    data = load(path, ["frequency", "onoise_spectrum"])
    inside = data["frequency"] >= LOWEST_HZ
    return data["frequency"][inside], data["onoise_spectrum"][inside]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    temp = float(os.environ.get("SIGNOFF_TEMP", "125"))
    try:
        text = (folder / "run.log").read_text()
    except OSError as error:
        raise MeasureError(f"run.log: {error.strerror}") from None
    joined, alone = capacitance(text, "joined"), capacitance(text, "alone")
    hold = joined - alone
    if hold <= 0:
        raise MeasureError("the hold adds no capacitance")

    # Every term is charge at the input of Range 0, in fC rms
    terms = {
        "reset": figures.ktc_charge(temp, joined),
        "sampling": joined / hold * figures.ktc_charge(temp, hold * alone / (hold + alone)),
        "frontend": figures.window_charge(*spectrum(folder / "noise_frontend.dat"), INTEGRATION),
        "buffer": joined * figures.band_rms(*spectrum(folder / "noise_buffer.dat")),
        "vrst_copy": joined * figures.band_rms(*spectrum(folder / "noise_vrst.dat")),
    }
    print(f"C0 {joined * 1e12:.3f} pF, hold {hold * 1e12:.3f} pF, at {temp:g} C")
    for name, value in terms.items():
        print(f"noise_{name}_fc = {value * 1e15:.4f}")
    total = sum(value ** 2 for value in terms.values()) ** 0.5
    print(f"estimate from .noise above {LOWEST_HZ:g} Hz plus reset and sampling kTC, not a transient noise run")
    print(f"estimate_fc = {total * 1e15:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"noise: {error}")
        sys.exit(1)
