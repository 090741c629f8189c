import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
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

# the leaf cells that a whole-macro deck instantiates
MACRO_CELLS = ("bias", "splitter", "inamp", "casbias", "limamp", "clampdet", "integ0", "integ1", "integ2", "obuf",
               "cmp", "vbuf", "vrail", "vrail2", "vcopy", "decap", "lshift")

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


def workers(count):
    """Points run side by side, one ngspice process and one folder each, on half the cores."""
    return max(1, min(count, (os.cpu_count() or 1) // 2))


def run(deck, points, options=""):
    """Simulate the deck once for each point, each in a folder of its own.

    points maps a folder name to the .param values that the point sets; options, where given,
    is an .option line read after the kit's header. Returns the folders, in order.
    """
    folders = run_many({name: (deck, values) for name, values in points.items()}, options)
    return [folders[name] for name in points]


def run_many(runs, options=""):
    """Simulate several decks, each run a fresh ngspice process in a folder of its own.

    Every run is its own process because d_cosim does not survive a second reset in one
    process. runs maps a folder name to a deck and the .param values that the run sets. The
    runs go side by side as parallel workers. Returns the folders by name, or raises the
    first failure in the order given.
    """
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    params = {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in PARAMETERS if f"SIGNOFF_{name.upper()}" in os.environ}

    def prepare(name, deck, values):
        body = flatten(ROOT / deck)
        lines = body.split("\n")
        title, body = lines[0], "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")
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
                          *([f".option {options}"] if options else []),
                          COSIM.sub(link, body),
                          *(f".param {key}={value}" for key, value in params.items()),
                          *(f".param {key}={value}" for key, value in values.items()), ".end", ""])
        (place / "run.sp").write_text(text)
        return place

    def simulate(place):
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=place, capture_output=True, text=True)
        log = result.stdout + result.stderr
        (place / "run.log").write_text(log)
        if result.returncode != 0:
            return f"{place.name}: ngspice exited with {result.returncode}"
        if failed := re.search(r"(?im)^.*(error|mismatched xspice).*$", log):
            return f"{place.name}: {failed[0].strip()}"
        return None

    places = {name: prepare(name, deck, values) for name, (deck, values) in runs.items()}
    with ThreadPoolExecutor(max_workers=workers(len(places))) as pool:
        failures = list(pool.map(simulate, places.values()))
    for failure in failures:
        if failure:
            raise MeasureError(failure)
    return places
