import os
import re
import subprocess
from pathlib import Path

from meas.waves import MeasureError

ROOT = Path(__file__).resolve().parent.parent

SPICEINIT = """set num_threads=1
set ng_nomodcheck
osdi {pdk}/libs.tech/ngspice/osdi/psp103.osdi
osdi {pdk}/libs.tech/ngspice/osdi/psp103_nqs.osdi
osdi {pdk}/libs.tech/ngspice/osdi/r3_cmc.osdi
osdi {pdk}/libs.tech/ngspice/osdi/mosvar.osdi
"""

# the corner's and the rows' parameters that the decks read
PARAMETERS = ("vddd", "stepdir")

INCLUDE = re.compile(r"""^\.include\s+['"]?([^'"\s]+)['"]?\s*$""", re.I | re.M)
COSIM = re.compile(r'(sim_args\s*=\s*\[\s*")([^"]+)(")')


def flatten(path, seen=()):
    """A deck with its project includes read in and $ROOT replaced, as signoff reads a deck."""
    path = Path(path)
    if path in seen:
        raise MeasureError(f"{path} includes itself")
    text = path.read_text().replace("$ROOT", str(ROOT))

    def inline(match):
        name = match[1]
        for place in (path.parent / name, ROOT / name):
            if place.exists():
                return flatten(place, (*seen, path))
        raise MeasureError(f"{path.name}: no file {name} to include")

    return INCLUDE.sub(inline, text)


def check_netlist(needed):
    """The cells that the decks instantiate must come from the netlist under test."""
    path = Path(os.environ["SIGNOFF_NETLIST"])
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}
    if missing := [cell for cell in needed if cell.lower() not in defined]:
        raise MeasureError(f"the netlist defines no {', '.join(missing)}")


def run(deck, points, timeout_minutes=20):
    """Simulate the deck once for each point, each in a folder of its own.

    Every point is a fresh ngspice process, because d_cosim does not survive a second reset
    in one process. points maps a folder name to the .param values that the point sets.
    Returns the folders, in order.
    """
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    body = flatten(ROOT / deck)
    lines = body.split("\n")
    title, body = lines[0], "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")
    params = {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in PARAMETERS if f"SIGNOFF_{name.upper()}" in os.environ}
    done = []
    for name, values in points.items():
        place = folder / name
        place.mkdir(parents=True, exist_ok=True)
        (place / ".spiceinit").write_text(SPICEINIT.format(pdk=pdk))

        # ngspice lowers the case of a sim_args path, so the model is linked beside the deck
        def link(match):
            target = place / Path(match[2]).name
            target.unlink(missing_ok=True)
            target.symlink_to(match[2])
            return f"{match[1]}./{target.name}{match[3]}"

        text = "\n".join([title, f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
                          COSIM.sub(link, body),
                          *(f".param {key}={value}" for key, value in params.items()),
                          *(f".param {key}={value}" for key, value in values.items()), ".end", ""])
        (place / "run.sp").write_text(text)
        try:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=place, capture_output=True, text=True,
                                    timeout=60 * timeout_minutes)
        except subprocess.TimeoutExpired:
            raise MeasureError(f"{name}: ngspice ran past {timeout_minutes} minutes") from None
        log = result.stdout + result.stderr
        (place / "run.log").write_text(log)
        if result.returncode != 0:
            raise MeasureError(f"{name}: ngspice exited with {result.returncode}")
        if failed := re.search(r"(?im)^.*(error|mismatched xspice).*$", log):
            raise MeasureError(f"{name}: {failed[0].strip()}")
        done.append(place)
    return done
