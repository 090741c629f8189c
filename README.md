# KHORAM

KHORAM is a load-current telemetry macro for an IHP SG13G2 power-management chip. It measures
the current that a sense FET sinks from pin IIN, from 50 nA to 5 mA, for fuel gauging, from a
2.7 to 3.6 V supply and from -40 to 125 C. A 273-unit npn13G2 current splitter (collectors
ganged 256:16:1) divides the input into three ranges while a folded-cascode loop holds the
emitters at a virtual ground. Each range integrates its share on a cascoded passive cap_cmim
integrator, holds it on one of two alternating hold capacitors and drives a 2 pF ADC load
through its own buffer. SystemVerilog control sequences 2.5 MHz conversions from a 40 MHz
clock and reports the valid range.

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

First transistor cut, simulated from schematic netlists with the kit's models. The column
"run" names where each figure comes from: "CI" is one run of `signoff run signoff/khoram.toml`
on a clean clone of this project (started 2026-12-21 22:33 UTC, the command that CI runs),
read from its logs before it had finished; "sim" is `signoff sim signoff/khoram.toml BENCH
--corner CORNER` run on its own, and "block run" a bench or scratch run of one block recorded in
doc/design_notes.rst.
The worst value over the corners (tt, slow, cold, fast) and, for trim, over the fixed-seed
mismatch samples is shown with where it occurred. A row is met only where every corner gave a
value within its limit; every other row stands in signoff/pending with its reason. The noise
figure is an estimate from .noise plus kTC, not a transient noise run.

| row | limit | worst figure | where | run | status |
|---|---|---|---|---|---|
| function_typical | 0 wrong RANGE | 0 | tt | CI | met |
| function | 0 wrong RANGE | 8 | cold (3 at slow, none at fast) | CI | missed |
| nonlinearity | 1 % of reading | 1.15 | tt (cold 99, wrong ranges picked) | CI | missed |
| nonlinearity_9ma (stretch) | 1 % of reading | 1.33 | tt | CI | missed |
| ratio_flatness | 0.3 % | 0.0151 | tt (0.0116 to 0.0151 at all four) | CI | met |
| trim | 0.5 % | 0.321 | sample 5, tt (nine of ten samples; sample 3 gave no figure at -40 C) | CI | missed |
| step_high | 1 % of final | 31.3 | tt, step down (2.23 up; 16.3 down at fast; about 5 both ways at cold) | CI | missed |
| step_low | 1 % of final | no figure | | stopped at its 15-minute limit in CI (see design notes, R8) | open |
| loop_margin | 45 degrees | 85.1 | fast, 50 nA (85.8 tt; no figure at slow, where the operating points take minutes each) | sim at fast and slow, block run at tt | missed |
| buffer_margin | 55 degrees | 75.3 | fast (75.3 to 77.0 at all four) | block run, sim at each corner | met |
| limit_margin | 45 degrees | 73.1 | fast, dump 0 at 1 mA (76.8 tt, 76.0 slow, 88.9 cold) | sim at slow, cold and fast, block run at tt | met |
| startup | 1 % of final | no figure | | stopped at its 15-minute limit in CI (see design notes, R8) | open |
| noise (estimate) | 0.5 fC rms | 1.14 | tt at 125 C | sim, first-cut buffer | missed |
| power | 1.8 mW | 1.46 | tt, 5 mA (1.31 at 50 nA) | sim, before SI moved to 225 ns | met |
| logic_reset | 0 unknown outputs | 0 | Icarus | benches/logic.sh | met |
| valid_window | 0 cycles | 0 | Icarus | benches/logic.sh | met |
| buffer_error_change (R3) | 5 uV | 2.82 | fast (1.27 to 2.82 at all four) | block run, sim at each corner | met |
| buffer_settling (R13) | 150 ns | 171.4 | slow (93 to 122 elsewhere) | block run, sim at each corner | missed |
| model_agreement, logic_bench, flow rows | | not built | | | open |
| start_level, dump_leakage, range_edges, drive_9ma, splitter_alpha, node_b_9ma, swing, hold_alternation | | benches not built | | | open |

![Conversion staircase at tt](doc/convert_tt.png)

The staircase above is the convert bench at tt from that run. doc/design_notes.rst shows the
waveforms at 50 nA and 5 mA from an earlier `waves` run (doc/waveforms_tt.png). Both plots are
made by doc/plots.py.

## Use

The project needs these tools on the path: ngspice 45 with XSPICE and the Icarus d_cosim
model (ivlng), xschem, Icarus Verilog, GNU make, Python 3 with NumPy, and `signoff`, the
sign-off command installed on the machine. The IHP SG13G2 kit is read from `$PDK_ROOT`
(default /opt/pdk).

Main job, a whole-macro conversion staircase through all three ranges at the typical corner,
printing each conversion's readings and RANGE:

    make convert

Tests, what CI runs (measurement-code tests, the trim task's test in Icarus, and `signoff run`
on every configuration in signoff/, then the pending list):

    make test

`signoff` is the project's sign-off: only a last line of SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is on signoff/pending, with its reason.

## Layout of the project

| folder | contents |
|---|---|
| cells/ | leaf cells, xschem schematics netlisted by the Makefile |
| spice/ | the hand-written levels above them: frontend, range, control, khoram |
| rtl/ | SystemVerilog control, the trim task and the d_cosim wrapper |
| benches/ | ngspice decks, one per row, and the scripts that read their waveforms |
| meas/ | measurement code: conversions, fits, ratios, settling, noise |
| tests/ | tests of the measurement code and the trim task, and the planted fault |
| signoff/ | the locked limits, the project's configuration and the pending list |
| doc/ | design review, design notes, and the plots with their generator |
