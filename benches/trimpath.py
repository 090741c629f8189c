import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import trim, wholepath  # noqa: E402
from benches.points import MACRO_CELLS, check_netlist  # noqa: E402


def main():
    check_netlist(MACRO_CELLS)

    # Trimmed on the deck whose integrators draw the macro's mismatch, so the codes fit this chip
    codes = trim.trim_step(Path(os.environ.get("SIGNOFF_DIR", ".")), aligned=True)

    records, starts, levels, decomposed = wholepath.simulate(codes, withstep=False)
    wholepath.log(records, starts, levels[0][-1]["vout"])
    wholepath.gaps(levels, decomposed)
    wholepath.diagnose(levels, starts, records, decomposed)


if __name__ == "__main__":
    wholepath.run_bench("trimpath", main)
