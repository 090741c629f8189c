import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import figures  # noqa: E402
from meas.waves import MeasureError  # noqa: E402
from benches.points import SPICEINIT, check_netlist, workers  # noqa: E402

# Overlap currents: a tenth and half of the lower range's clamp
OVERLAP01 = ("2u", "10u")
OVERLAP12 = ("32u", "160u")
CURRENTS = OVERLAP01 + OVERLAP12
# One DC sweep climbs through these by index, each point starting from the last; steps of at
# most 1.6 times keep Newton near its previous point, and every overlap current is a point
SWEEP = ("2u", "3u", "4.5u", "6.5u", "10u", "15u", "22u", "32u", "50u", "75u", "110u", "160u")
INTEGRATION = figures.INTEGRATION_NS * 1e-9

TRIM_POINT = (27.0, 3.3)
CHECKS = [(27.0, 2.7), (27.0, 3.0), (27.0, 3.3), (27.0, 3.6),
          (-40.0, 2.7), (-40.0, 3.6), (125.0, 2.7), (125.0, 3.6)]
CENTRE = {"fine1": 16, "coarse1": 4, "fine2": 16, "coarse2": 8}


DECK = """* trim point at {temp} C and {vdd} V
.include {header}
.include {netlist}
.include {root}/spice/frontend.spice
.temp {temp}
.param vdd={vdd}

Vdd vdd 0 {vdd}
Vddd vddd 0 {{vddd}}
Iref 0 iref 10u
Ciref iref 0 1p
XBIAS iref vx vth vref vsw iba ibc ibl0 ibl1 ibb0 ibb1 ibb2 ibk0 ibk1 ibk2
+ ibv0 ibv1 ibv2 ibv3 ibv4 ibv5 ibv6 ibv7 ibv8 vrefq tmr tap tap vdd 0 bias
{loads}

* splitter with its loop, cascode drains held at mid-swing of the integrators
Vpoint point 0 0
Biin iin 0 i=pwl(v(point), {sweep})
Cin iin 0 2p
XFE iin vx out0 out1 out2 vdd 0 iba ibc ibl0 ibl1 vddd cl0 cl1 frontend
Vo0 out0 0 1.9
Vo1 out1 0 1.9
Vo2 out2 0 1.9

* integrators frozen in integration with hold A joined, each probed at 1 MHz
Vrefs ref 0 2.3
Von on 0 0
{pads0}
XI0 c0 ref ref ref s0 off off on off on off on off off on vdd 0 integ0
{pads1}
XI1 c1 ref ref ref s1 off off on off on off on off off on {bits1} vdd 0 integ1
{pads2}
XI2 c2 ref ref ref s2 off off on off on off on off off on {bits2} vdd 0 integ2
Voff off 0 {vdd}
Ip0 0 c0 dc 0 ac 1
Ip1 0 c1 dc 0 ac 1
Ip2 0 c2 dc 0 ac 1
* dc paths so the frozen nodes have an operating point; 1 Gohm is open at 1 MHz
Rd0 c0 ref 1G
Rd1 c1 ref 1G
Rd2 c2 ref 1G

.control
set num_threads=1
ac lin 1 1meg 1meg
let draw0 = @c.xi0.xci.c1[scale]
let draw1 = @c.xi1.xci.c1[scale]
let draw2 = @c.xi2.xci.c1[scale]
let draw3 = @c.xi2.xchb.c1[scale]
echo trim draws $&draw0 $&draw1 $&draw2 $&draw3
let k0 = 1/(2*pi*1e6*mag(v(c0)))
let k1 = 1/(2*pi*1e6*mag(v(c1)))
let k2 = 1/(2*pi*1e6*mag(v(c2)))
echo trim cap $&k0 $&k1 $&k2
* one DC sweep through the overlap currents, each point starting from the last
dc Vpoint 0 {last} 1
{picks}
.endc
.end
"""

# bias outputs that this bench leaves unused, held where their blocks would hold them
LOADS = "\n".join([f"Vl{n} {n} 0 {v}" for n, v in
                   [("ibb0", 1.5), ("ibb1", 1.5), ("ibb2", 1.5), ("ibk0", 1), ("ibk1", 1), ("ibk2", 1)]
                   + [(f"ibv{k}", 2) for k in range(9)]])

# The readings at the overlap currents, picked from the sweep by index
def picks():
    lines = []
    for current in CURRENTS:
        index = SWEEP.index(current)
        lines += [f"let i{k}_{index} = -i(vo{k})[{index}]" for k in range(3)]
        lines.append(f"echo trim point {current} $&i0_{index} $&i1_{index} $&i2_{index}")
    return "\n".join(lines)


PICKS = picks()
POINT = re.compile(r"^trim point (\S+) (\S+) (\S+) (\S+)\s*$")
CAPS = re.compile(r"^trim cap (\S+) (\S+) (\S+)\s*$")


def bits(code, count):
    """Trim gate nodes, most significant first: 'on' (0 V) where the bit is set."""
    return " ".join("on" if code >> k & 1 else "off" for k in reversed(range(count)))


# Mismatch draws follow the order in which ngspice expands the instances. In the whole macro
# each range's references come before its integrator and its comparator and buffer after it,
# so aligned=True puts idle copies of those cells (every pin grounded) in the same places, and
# each integrator then draws what it draws in the macro.
def pads(aligned):
    if not aligned:
        return {f"pads{k}": "" for k in range(3)}
    found = {}
    for k, rail in enumerate(("vrail", "vrail", "vrail2")):
        cells = ([("cmp", 7), ("obuf", 6)] if k else []) + [(rail, 6), ("vcopy", 8), ("vbuf", 6)] + [("decap", 2)] * 3
        found[f"pads{k}"] = "\n".join(f"Xpad{k}_{n} {' '.join(['0'] * pins)} {cell}" for n, (cell, pins) in enumerate(cells))
    return found


def simulate(folder, name, temp, vdd, codes, aligned=False):
    deck = DECK.format(**pads(aligned), temp=temp, vdd=vdd, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                       root=ROOT, loads=LOADS, sweep=", ".join(f"{k},{value}" for k, value in enumerate(SWEEP)),
                       last=len(SWEEP) - 1, picks=PICKS,
                       bits1=bits(codes["fine1"], 5) + " " + bits(codes["coarse1"], 3),
                       bits2=bits(codes["fine2"], 5) + " " + bits(codes["coarse2"], 4))
    place = folder / name
    place.mkdir(parents=True, exist_ok=True)
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    (place / ".spiceinit").write_text(SPICEINIT.format(pdk=pdk))
    (place / "run.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=place, capture_output=True, text=True)
    (place / "run.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise MeasureError(f"{name}: ngspice exited with {run.returncode}")
    caps, points = None, {}
    for line in run.stdout.splitlines():
        line = line.strip()
        if match := CAPS.match(line):
            caps = [float(value) for value in match.groups()]
        elif match := POINT.match(line):
            points[match[1]] = [float(value) for value in match.groups()[1:]]
    if caps is None or set(points) != set(CURRENTS):
        raise MeasureError(f"{name}: the run printed {len(points)} of {len(CURRENTS)} points and {'no' if caps is None else 'its'} capacitances")
    return caps, points


def reading(points, caps, current, index):
    """A range's reading in volts: its collector current integrated onto its capacitance."""
    return points[current][index] * INTEGRATION / caps[index]


def ratios(caps, points):
    """Incremental ratios in the 0 to 1 and 1 to 2 overlaps."""
    low, high = OVERLAP01
    r01 = figures.incremental_ratio((reading(points, caps, low, 0), reading(points, caps, high, 0)),
                                    (reading(points, caps, low, 1), reading(points, caps, high, 1)))
    low, high = OVERLAP12
    r12 = figures.incremental_ratio((reading(points, caps, low, 1), reading(points, caps, high, 1)),
                                    (reading(points, caps, low, 2), reading(points, caps, high, 2)))
    return r01, r12


def trim(folder, caps, points, upper, codes):
    """The control's trim task, run through vvp, for Range 1 or 2."""
    overlap, lower = (OVERLAP01, 0) if upper == 1 else (OVERLAP12, 1)
    values = [reading(points, caps, current, index) for index in (lower, upper) for current in overlap]
    args = [f"+lo_a={values[0]:.9e}", f"+lo_b={values[1]:.9e}", f"+hi_a={values[2]:.9e}", f"+hi_b={values[3]:.9e}",
            f"+range={upper}", f"+fine={codes[f'fine{upper}']}", f"+coarse={codes[f'coarse{upper}']}"]
    run = subprocess.run(["vvp", "-n", str(ROOT / "build/rtl/trim_calc.vvp"), *args], capture_output=True, text=True)
    found = dict(re.findall(r"^(fine|coarse|ok) = (-?\d+)$", run.stdout, re.M))
    if run.returncode != 0 or found.get("ok") != "1" or "fine" not in found or "coarse" not in found:
        raise MeasureError(f"the trim task refused Range {upper}: {run.stdout.strip()}")
    return int(found["fine"]), int(found["coarse"])


NEEDED = ("bias", "splitter", "inamp", "casbias", "limamp", "integ0", "integ1", "integ2", "clampdet")


def trim_step(folder, aligned=False):
    """Codes from the trim task at the trim point: measured at centre codes, Range 1 set, then
    Range 2 from the corrected Range 1."""
    nominal = figures.ratios()
    codes = dict(CENTRE)
    caps, points = simulate(folder, "before", *TRIM_POINT, codes, aligned)
    before = ratios(caps, points)
    print(f"before trim: ratios {before[0]:.4f} and {before[1]:.4f}, errors "
          f"{(before[0] / nominal[0] - 1) * 100:.3f} % and {(before[1] / nominal[1] - 1) * 100:.3f} %")
    codes["fine1"], codes["coarse1"] = trim(folder, caps, points, 1, codes)
    caps, points = simulate(folder, "range1", *TRIM_POINT, codes, aligned)
    codes["fine2"], codes["coarse2"] = trim(folder, caps, points, 2, codes)
    print("codes: Range 1 fine {fine1} coarse {coarse1}, Range 2 fine {fine2} coarse {coarse2}".format(**codes))
    return codes


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    check_netlist(NEEDED)
    nominal = figures.ratios()
    codes = trim_step(folder)

    # The checks run side by side
    with ThreadPoolExecutor(max_workers=workers(len(CHECKS))) as pool:
        runs = [pool.submit(simulate, folder, f"check_{temp:g}C_{vdd:g}V", temp, vdd, codes) for temp, vdd in CHECKS]
    errors = []
    for (temp, vdd), done in zip(CHECKS, runs):
        caps, points = done.result()
        r01, r12 = ratios(caps, points)
        e01, e12 = (r01 / nominal[0] - 1) * 100, (r12 / nominal[1] - 1) * 100
        print(f"after trim at {temp:g} C, {vdd:g} V: ratio errors {e01:+.4f} % and {e12:+.4f} %")
        errors += [abs(e01), abs(e12)]
    print(f"ratio_error_pct = {figures.worst(errors, 'max'):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError) as error:
        print(f"trim: {error}")
        sys.exit(1)
