# KHORAM

KHORAM is a load-current telemetry macro for an IHP SG13G2 power-management chip. It measures
the current that a sense FET sinks from pin IIN, from 50 nA to 5 mA, for fuel gauging, from a
2.7 to 3.6 V supply and from -40 to 125 C. A 273-unit npn13G2 current splitter (collectors
ganged 256:16:1) divides the input into three ranges while a folded-cascode loop holds the
emitters at a virtual ground. Each range integrates its share on a cascoded passive cap_cmim
integrator, holds it on one of two alternating hold capacitors and drives a 2 pF ADC load
through its own buffer. SystemVerilog control sequences 2.5 MHz conversions from a 40 MHz
clock and reports the valid range. Its bias comes from a 10 uA reference current that the bench
sources into pin IREF, where a diode-connected NMOS sinks it to VSS at about 0.8 V; every bias
current in the macro is mirrored from it.

```
  IIN ──┬── emitters (VX) ──┬─ 256 ─ A ─┬─ cascode 0 ─ integrator 0 ═ holds ─ buffer 0 ── VOUT0
 (2 pF) │                   │           └─ dump 0 ◄─ limit amplifier 0
        │                   ├──  16 ─ B ─┬─ cascode 1 ─ integrator 1 ═ holds ─ buffer 1 ── VOUT1
        │                   │           └─ dump 1 ◄─ limit amplifier 1
        │                   └───   1 ─ C ── cascode 2 ─ integrator 2 ═ holds ─ buffer 2 ── VOUT2
        │  bases ◄── input amplifier        each range: steering rail, VRST copy and hold
        └─ bias sink                        reference followers; a comparator on its holds
  CLK, RST_N, TRIM ── control (1.2 V cells, d_cosim in simulation) ── level shifters ── switches
                                  └── RANGE[1:0], VALID, OVR
```

## Results

Simulated from the schematic netlists with the kit's models, with the splitter extracted from
its drawn layout. The column "run" names where each figure comes from: "CI" is the clean-clone
run of `.ci/run` with an empty HOME started on 2026-12-23 at 04:25 UTC (2124 s, 205
CPU-minutes of user time on 8 cores, exit 0: SIGNOFF OPEN for khoram, SIGNOFF PASS for the
splitter; an earlier run at 03:30 UTC gave the same figures for these rows;
doc/design_notes.rst, CPU table and what CI runs). A later clean-clone run on a slower machine
(started 13:48 UTC, 3082 s, 276 CPU-minutes, SIGNOFF FAIL) gave the same worst figures for
the 15 rows that it met, but more runs ran out of time there: convert at tt and loop at slow
and cold, so function_typical and loop_margin are open with that run named in signoff/pending,
and runs of rows already open (signoff/pending says which). The next clean-clone run, with
those rows on the list (started 15:27 UTC, 3088 s, 275 CPU-minutes, exit 0), failed the same
items and ended SIGNOFF OPEN for khoram and SIGNOFF PASS for the splitter. "sim"
is `signoff sim signoff/khoram.toml BENCH --corner CORNER` run on its own on the date given,
"review" the same command on the scratch configuration of the design review's DC benches. The
worst value over the corners run is shown, with where it occurred. A row is met only where
every corner gave a value within its limit; every other row stands in signoff/pending with its
reason. Rows not run in CI (linearity, trim, both step rows, startup and four review benches)
keep their figures in doc/design_notes.rst; the CPU table there says why.

| row | limit | worst figure | where | run | status |
|---|---|---|---|---|---|
| function_typical | 0 wrong RANGE | 0 | tt (out of time in the 13:48 run; 0 in a sim run of 2026-12-23) | CI, sim | open |
| function | 0 wrong RANGE | 0 at tt and cold | slow out of time in CI (0 in a sim run of 2026-12-23); fast stops at 10.95 us with a 6e-21 s step | CI, sim | open |
| first_conversions (R23) | 0 | 2 | tt (1 at cold) | CI | missed |
| ratio_flatness (macro bench) | 0.3 % | 0.0204 | fast (0.0125 tt, 0.0144 slow; cold out of time) | CI | open |
| ratio_flatness (extracted splitter alone) | 0.3 % | 0.0196 | tt (0.0062 to 0.0196 at all four) | splitter configuration | met |
| loop_margin | 45 degrees | 84.7 | fast (84.7 to 86.2 over four; slow and cold out of time in the 13:48 run) | CI | open |
| limit_margin | 45 degrees | 78.1 | slow (78.1 to 83.8 over four) | CI | met |
| buffer_margin | 55 degrees | 65.9 | fast (65.9 to 72.3) | CI | met |
| buffer_settling (R13) | 150 ns | 94.2 | slow | CI | met |
| buffer_error_change (R3) | 5 uV | 1.97 | slow | CI | met |
| noise (estimate) | 0.5 fC rms | 0.827 | slow at 125 C (0.761 to 0.827 over four) | CI | missed |
| power | 1.8 mW | 1.717 | tt | CI | met |
| clamp_margins (R17, R26, R27) | 50 mV | 224 | tt (281 slow, 275 cold; fast stops at its 12 uA point) | CI | open |
| reference_margin (R16) | 45 degrees | 55.1 | slow (55.1 to 68.0) | CI | met |
| VRST level and headroom (R18) | 2.28 to 2.42 V, 0.3 V | 2.3415 to 2.3665 V, 0.334 V | fast to slow, slow | CI | met |
| reference_startup | 40 us | 8.55 | slow (2.89 to 8.55) | CI | met |
| dump_leakage (R2) | 0.03 % | 0.0117 | cold | CI | met |
| drive_9ma (R5) | 0 uA | 1903 | cold | CI | met |
| splitter_alpha (R6) | 0.1 % | 0.0393 | slow | CI | met |
| node_b_9ma (R10) | 0.4 V | 0.767 | slow (0.880 tt; cold and fast out of time) | CI | open |
| swing (R11) | 0.7 V | 0.901 | tt (1.148 slow; cold and fast out of time) | CI | open |
| logic_reset, valid_window | 0 | 0 | Icarus | CI | met |
| range_edges (R4, fast) | 0 wrong | 0 | fast | sim from benches/records.toml, 2026-12-23 05:08 UTC, 17.3 CPU-minutes (out of time in the 03:30 CI run) | open |
| hold_alternation | 0.1 % | 6.58 | tt, sample 4 (samples 1, 3 and 5 gave no figure) | CI at 03:30 UTC | missed |
| start_level (R1), trim_path (R22) | 0.05 % | 6.00, 5.80 | tt | sim, 2026-12-23 | missed |
| step_high | 1 % | 1.83 | tt, 5 mA to 500 uA (500 uA to 5 mA stopped) | sim, 2026-12-23 | missed |
| nonlinearity, trim, step_low, startup | | not run in CI | | | open |
| model_agreement, logic_bench, flow rows | | not built | | | open |

![Conversion staircase at tt](doc/convert_tt.png)

The staircase above is the convert bench at tt from the run named in the table
(`python3 doc/plots.py build/signoff/small.convert.tt`). The drawn splitter is in
doc/splitter_layout.png.

## Use

The project needs these tools on the path: ngspice 45 with XSPICE and the Icarus d_cosim
model (ivlng), xschem, Icarus Verilog, GNU make, Python 3 with NumPy, Magic for the drawn
splitter, and `signoff`, the sign-off command installed on the machine; doc/plots.py also needs
matplotlib. The IHP SG13G2 kit is read from `$PDK_ROOT` (default /opt/pdk).

Main job, a whole-macro tour of the three ranges at the typical corner (100 nA, 50 uA, 5 mA
and back down, three conversions a level), printing each conversion's readings and RANGE. It
took about 4 minutes on one core of a shared machine (`signoff sim ... --at tour=1` on
2026-12-22) and prints a line each minute while it simulates:

    make convert

Tests, what CI runs (measurement-code tests, the trim task's test in Icarus, and `signoff run`
on every configuration in signoff/, then the pending list):

    make test

`signoff` is the project's sign-off, a tool that the project needs: only a last line of SIGNOFF
PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending, with
its reason. The Makefile prints each configuration's wall time, and .ci/run its CPU time.

Benches that CI does not run (the design review's range_edges, hold_alternation, start_level
and trim_path benches, and step_high) are listed in benches/records.toml, which includes the
project's configuration; run one at a time with, for example,
`signoff sim benches/records.toml edges --corner fast` (about 15 CPU-minutes).

## Layout of the project

| folder | contents |
|---|---|
| cells/ | leaf cells, xschem schematics netlisted by the Makefile |
| spice/ | the hand-written levels above them: frontend, range, control, khoram |
| rtl/ | SystemVerilog control, the trim task and the d_cosim wrapper |
| benches/ | ngspice decks, one per row, and the scripts that read their waveforms |
| meas/ | measurement code: conversions, fits, ratios, settling, noise |
| tests/ | tests of the measurement code and the trim task, their inputs (tests/cases) and the planted faults |
| layout/ | the splitter core as a Magic Tcl script, built into build/layout by the Makefile |
| signoff/ | the locked limits, the project's configuration and the pending list |
| doc/ | design review, design notes, and the plots with their generator |
