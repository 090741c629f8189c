Design notes
============

These notes record what was run on KHORAM, what failed on the way and how it was fixed.
Figures name the bench, the corner and the run that produced them. ``signoff sim`` leaves
each run's deck and log in ``build/signoff/``; the CI run is one ``make test`` on a clean
clone. The first half describes each block as it stands; the sections from *Operating point
and solver* on record the revision for the corners (findings R15 to R29 of the design
review) with the runs behind it.

Circuit overview
----------------

The macro is ``spice/khoram.spice``. It contains the bias cell, the front end
(``spice/frontend.spice``: splitter, input amplifier, cascode replica, two limit amplifiers
and their clamp detectors), one range level per range (``spice/range.spice``: steering
rail, VRST copy and hold reference, three decoupling cells on the copy, the integrator with
its holds, the comparator and the buffer) and the control level (``spice/control.spice``:
bridges, d_cosim on Icarus, kit cells and level shifters). The splitter is drawn
(``layout/splitter.tcl``) and every bench simulates its extraction.

Bias and references (R16, R18, R28)
-----------------------------------

The first cut made VREF as 10 uA times an rppd string, which moved about 10% with the
resistor corner (2.58 V at slow, against a 2.7 V supply). The bias cell is now a Brokaw
bandgap of two npn13G2 (1 and 8 emitters, self-heating off because they carry microamps),
scaled by rppd ratios: VREF and VRST 2.350 V at tt, VX 0.25 V, VTH and VSW from the same
string, and VREFQ behind a 16 Mohm rhigh and 50 pF filter that a start-up timer bypasses
until the reference has settled. The ``refs`` bench (``benches/refs.py``) prints the worst
loop margin of the bandgap and of every follower, VRST over the supply, the headroom below
VDD and the start-up time.

* ``refs`` at tt and slow (``signoff sim``, this revision): worst margin 57.5 and
  55.1 degrees, VRST 2.3502 and 2.3665 V, 0.350 and 0.334 V below a 2.7 V supply, start-up
  4.9 and 8.6 us. A block run of all four corners gave VRST 2.3415 (fast) to 2.3665 V (slow),
  margins 55.1 to 68 degrees and start-up 2.9 to 8.6 us.
* Each range has a steering rail (``vrail``; ``vrail2`` for Range 2, which carries 30 times
  less current), a VRST copy (``vcopy``, a slow single-stage follower onto 150 pF of
  decoupling, three ``decap`` cells) and a hold reference (``vbuf``). The rail takes the
  reading-dependent charge of the first reset step, and the copy only the final 25 ns step
  (R28). Block runs gave a Range 2 rail error of about 1 mV and a copy noise of 0.062 to
  0.064 fC; the references draw 134 uA, 20.7 uA more than the first cut's.
* The first follower sizing (1 uA a side, 2 uA class-A sink) gave 13 to 36 degrees into
  20 pF and recovered over 0.6 us from each kick (R16). Every follower now sinks and sources
  its peak step, and the ``refs`` bench holds each one's margin from no load to peak load.

Front end
---------

First-cut figures at tt, from ``loop`` and ``limit`` and from scratch DC sweeps with the
cascode drains at 2.0 V: input loop margin 85.8 degrees at 50 nA and 88 to 89.5 degrees up to
9 mA with a 63 to 65 kHz crossover; limit loops 76.7 degrees worst; incremental ratios 15.99
below the clamps at tt, slow and cold; collector-base voltage 0.28 V at 50 nA and 0.14 V at
9 mA (Range 0).

* The dump collector saturated at cold and 2.7 V (0.25 V, 146 uA of base drive at 9 mA),
  because of body effect on its cascode with the gate pinned at VDD. The dump 0 cascode was
  widened to 2000 um (dump 1 to 200 um): 0.31 V and 40 uA.
* The limit level sat 10% high (25.9 uA of cascode current at tt) because the replica
  carried more than its 3 uA. The replica was resized against the cascode fingers: 22.6 to
  24.2 uA.
* The limit bench found no crossover for dump 1 at 400 uA at the slow corner, where
  Range 1's share sits on the limit and the dump hardly conducts. The bench measures at
  500 uA.
* A resistor body left at the symbol's default net floats in ngspice. Every resistor has
  its body on VSS.
* The fast corner stopped with a 6e-21 s step 200 ns into a conversion at 1 mA (R15). The
  Range 1 limit amplifier slewed at 0.55 V/us (2 uA output sink into 1 pF of Miller
  capacitance) while its input sat about 30 mV below the clamp, so the dump stayed off, the
  integrator reached its floor, the cascode drain fell to 0.17 V and the Range 1 units
  saturated. The limit amplifier now has a 4 uA tail, a 20 uA output sink and 0.25 pF of
  Miller capacitance: the dump base recovers at about 3.4 V/us, and the limit margin stays
  at 80.6 to 81.5 degrees at tt.
* ``limit`` at slow (``signoff sim``, this revision): 78.3 degrees.
* A clamped range is flagged from its dump base (R17, R26): a ``clampdet`` cell (a thick-oxide
  NMOS on the dump base against an always-on 0.3 by 20 um PMOS, then an inverter on the
  1.2 V supply) tells the control that the dump conducts, and the control reads the flag
  through a kit AND gate in the same window as the comparators. RANGE now moves past a range
  whose comparator tripped or whose clamp was flagged, so the level threshold only has to
  catch the floor. ``margins`` prints the least of these margins (row clamp_margins).
* Still open: cascode 0 carries 1.29 times its clamp current at tt and 1.32 times at slow
  at the onset of the clamp (R21; the first cut's figures, not rerun).
* The limit amplifier and the cascode replica are drawn with wires (R24), and they, the
  level shifter and the clamp detector carry wire-load estimates (``CW_`` capacitors at
  0.15 fF per um of route). Their netlists are otherwise unchanged (sorted device lines
  compared with the earlier netlists). ``limit`` at tt gives 80.42 degrees worst against
  80.59 without the loads, and 78.12 against 78.34 at slow; ``dump``, ``drive`` and
  ``levels`` at tt print the same figures.
* With the loads, the first operating point of ``dump`` at tt took five minutes of gmin
  stepping (329 s with ngspice alone, 14 to 19 s with the loads of any one or two cells), and
  ``limit`` at slow took 13.7 minutes against 2.7. The capacitors are open at DC, so only the
  solver's path changed (see *Operating point and solver*), and at cold the old netlist was
  the slow one (272 s against 52 s). Starting values on the limit amplifiers' X, X1 and TAIL
  nodes in both decks brought the two runs to 14 s and 3.7 minutes with the same figures.

Review benches of the front end (R2, R5, R6, R10, R11)
------------------------------------------------------

Four DC decks hold the emitters at VX with a diode-connected npn13G2 setting the bases: with
the input current forced into the emitters ngspice found no operating point, even for the
splitter alone. Scripts read each figure at the measured emitter current by log interpolation.
Runs of ``build/scratch/review.toml`` with ``signoff sim``, one a corner:

* ``dump`` (dump over cascode current from 50 nA to 20 uA of input plus the 0.3 uA bias
  sink): 0.0087 (slow) to 0.0117% (cold). The dump current sits at 2.0 to 2.4 pA at every
  corner: that is gmin across the off dump's junctions, so the figure bounds the real leak
  from above.
* ``drive`` (least margin of the base and dump drives at 9 mA, the limit being what a copy
  of each amplifier delivers overdriven by 0.6 and 1 V with its output at the real drive's
  voltage): 1903 uA at cold, 2239 at slow. Against the plan's budgets instead (45 uA base,
  70 uA dump 0) the slow corner keeps 11.5 and 16.2 uA (drives of 33.5 and 53.8 uA).
* ``alpha`` (residual at 50 nA after the minimax fit over Range 0): 0.0106 (fast) to 0.0393%
  (slow). At slow the collectors carry a nearly constant 21 nA more than the emitters at low
  current; the fit's offset takes it.
* ``levels`` (lowest collector-emitter voltage over the units at 5 and 9 mA, and the swing
  left between VRST and the cascode's saturation at 9 mA and 20 uA): 0.880 and 0.901 V at
  tt, 0.767 and 1.148 V at slow. At cold and fast the sweep stalled for 30 minutes in gmin
  stepping at the two dump onsets (about 20 uA and 330 uA).
* What holds ``levels`` back at -40 C (copies of its decks run with ngspice alone): the bias
  cell. Without it, the 9 mA drain sweep at cold took 43 s against 389 s, and the 20 uA sweep
  97 s against more than 10 minutes; gmin stepping failed at its bandgap transistor. Each DC
  analysis's first point took 12000 to 15000 Newton iterations (35 to 45 s). The bias cell
  alone solves in 0.1 s, and the front end uses only VREFQ from it, as VRST.
* The part of the bias cell that does it is its two start-up timers, not the bandgap. TMR
  and TMRQ (0.2 uA from the PD mirror into 1.35 and 2.9 pF) had no DC level of their own:
  each node was set only by its PMOS source collapsing at VDD. When a point of a front-end DC
  sweep fell back to gmin stepping, the stepping stalled where gmin times VDD equals the
  source current, and each stalled step used the whole iteration limit. The first 41 points
  of the cold ``levels`` sweep had not finished after 35 minutes with ngspice alone; with both
  timers tied to VDD they took 87 s. Charging the timers from VREF through rhigh gave them a
  level but not their ramp: an RC charges fastest at the start, so TMR shut the VRST copies'
  precharge before the hold reference had settled, and the copy was 0.3 to 6 mV off at the
  first reading.
* A detector and two holds gave the timers a DC level in a trial: a small PMOS on TMRQ
  against a 40 nA sink from IREF pulls DONE_N low once TMRQ passes about 0.75 VDD, and DONE_N
  closes two PMOS that hold TMRQ and TMR at VDD with no current. The 1.6 V crossings moved by
  less than 0.1% at every corner and ``refs`` gave the same figures. A plain ratioed-inverter
  latch was worse (594 s, and the sweep stopped at point 35), because gmin stepping starts
  from zero node voltages and met its fold on the way up, so the detector's pull-up is made
  several times weaker than the holds. With it the 41 cold points took 118 s and ``ratio`` at
  fast finished in 52 s (0.0204%), but the cold ``levels`` bench still took 380 s against its
  6 minutes. It is not in this revision: with the finer gmin steps below, the whole-macro
  operating point at slow and 30 uA failed with the latch while the timers were held by
  ``.ic``, and converged without that ``.ic``, and ``ratio`` at fast then ran past its
  10 minutes again. Every whole-macro bench would need rerunning with it. Its cold ``levels``
  run with ngspice alone printed a swing of 0.564 V against 0.7 (Range 0's cascode leaves
  saturation at 1.79 V in the 20 uA drain sweep, under a VRST of 2.358 V) and node B at
  0.988 V against 0.4.
* ``loop`` contains no bias cell. At the fast corner every one of its operating points goes
  through gmin stepping in the front end itself, about 3.5 minutes an input current.
* At cold 20 uA of input sits at dump 0's onset (node A 3.3 mV above VL; the dump base goes
  from 5e-8 V at 19.97 uA to 1.83 V at 21.4 uA), and a raw reading of the cold 20 uA drain
  sweep puts the dump's takeover at a drain of about 1.79 V, about 0.56 V below VRST, under
  the swing row's 0.7 V. That reading needs the bench's own measurement to confirm it.
* Node C's collector-base voltage reaches 0.51 V at slow, against the plan's 0.1 to 0.3 V.
* gmin below its default of 1e-12 makes the 72 dummy devices singular, and the first
  operating point fails.

Integrators and holds
---------------------

C0 is 4.200 pF at 2.3 V (hold 2.94 pF, fixed 0.965 pF and the switch and buffer loads),
Range 2 11.54 pF. Trim units are 10.5 fF and 126 fF (Range 1) and 28.9 fF and 693 fF
(Range 2). The integrators are drawn with wires and carry their wire-load estimates
(``CW_`` capacitors at 0.15 fF/um of route, written once per cell).

* Opening a PMOS hold switch put 27 mV on the hold. A dummy switch on SR_N at 70% of its
  width brings the step to a nearly constant -3.3 to -5.4 mV.
* A PMOS-only hold switch has 8.4 kohm at 1.4 V, and the hold lagged 10.8 mV at 18 uA. A
  5 um NMOS half with its own inverter brings the lag below 1 mV.
* Switch channels made the trim steps 10 to 30% large. Switch widths now scale with the bit
  weight and the unit capacitors were reduced.
* Unused trim capacitors floated behind open switches, and the whole macro had no
  operating point. Each trim bit now has an NMOS that parks its capacitor at VSS while the
  bit is clear.
* RR now closes at 225 ns as SI opens (one event instead of two) and opens at 375 ns as RV
  closes; SR is on from 200 to 400 ns. Removing the RR and SI events altogether cut the
  iterations by 20%, but the integrator then reset through SI and SR in series, which
  carried cascode current: 13 to 27 mV of reading-dependent start level. That was undone.
* The hold reset switches (MHA, MHB) are 8 um with two fingers, so a hold returns to its
  reference within the conversion it spends in reset.

Start levels and the final step (R1, R16, R28)
----------------------------------------------

What failed: whole-macro runs at tt showed each VRST copy falling about 0.6 to 0.8 mV a
conversion for six conversions after the operating point, and step_high reading 8.1% high
(5 mA to 500 uA) and 2.8% (500 uA to 5 mA) at tt (``signoff sim``, 2026-12-23, 12 CPU-minutes
for both directions). A copy of the step deck that saved each range's copy, rail, hold
reference, integrator and holds (ngspice alone, tt, 5 mA to 500 uA and zero input,
2026-12-23) gave the cause:

* At the final step (375 ns) each copy fell 1.2 to 1.5 mV (Ranges 0 and 1) and 1.8 to 2.0 mV
  (Range 2), about 180 fC on its 150 pF, even when the integrator and the incoming hold
  stood above it. The charge was the gate charge of the incoming hold's switch (a 40 um
  PMOS with a 5 um NMOS, gates swinging the whole supply), which closed in the same event as
  RV and so drew on the copy. The slow copy (about 1 us) then took several conversions to
  reach the level at which it restores that charge each conversion, and every reading in
  those conversions moved with it.
* The reading-dependent part, 0.1 to 0.2 mV a conversion, came from the incoming hold,
  whose reference had not recovered from the outgoing hold's reset, and from the buffer's
  input moving onto the incoming hold.

Fix: the incoming hold now joins the integrator two cycles early, at 325 ns (JOIN_CYCLE in
the control), while the integrator still sits on its rail; the rail and the hold reference
take the switch's charge and have 50 ns to restore it before RR opens. The hold's reset
still opens at 375 ns, so it resets for 350 ns instead of 400. Two earlier trials joined the
hold later. At 362.5 ns, with the buffer, the rail (which recovers with about 9 ns) left the
integrator 26 mV low at 370 ns and the Range 0 kick fell only to 0.8 mV; at 350 ns it was
13 mV low and the kick 0.5 mV.

What it gave (the same decks, ngspice alone, tt): the kick at the final step is now 0.25 mV
(Ranges 0 and 1) and 0.86 to 1.0 mV (Range 2), the copies drift 0.03 to 0.07 mV a conversion
after the operating point instead of 0.6 to 0.8, and VOUT0 at zero input moved 0.36 mV over
seven conversions instead of 4.9 mV. What remains is RV's own channel charge (about 57 fC) and
the buffer's input at 362.5 ns, whose charge is still 4 to 7 mV of integrator level at
375 ns and depends on the reading: the R28 kick is still 25 to 100 times its 10 uV, and stays
open on the pending list. ``convert`` at tt with the change (``signoff sim``, 2026-12-23):
0 wrong ranges, 2 wrong first conversions, as before. ``step_high`` at tt: 1.83% from 5 mA
to 500 uA (8.12% before); from 500 uA to 5 mA the run stopped with a 6.25e-21 s step in
Range 0 unit X332 of the splitter at 2.958 us, at the final step of a 5 mA conversion (the
same kind of stop as convert's at fast; see *Operating point and solver*). At slow the two
step_high runs that start from the 5 mA operating point were still in it after 24 minutes
(``signoff sim``, 2026-12-23); why that point stalls at slow was not looked into.

Waveforms with the revised control (2026-12-23)
-----------------------------------------------

Two whole-macro runs at tt, 50 nA and 5 mA each held from its operating point for six
conversions (copies of the step_high deck with the present control and circuit, run with
ngspice alone; the deck predates the breakpoints at the integration edges), read over
conversions 3 and 4:

* 50 nA: VX (IIN) stays at 0.2505 to 0.2507 V, the bases at 0.738 V, nodes A, B and C at
  1.033, 1.107 and 1.18 V, both dump bases at 0 V (off). Integrator 0 steps up about 16 mV
  when integration starts (the switch steps at 0 ns, the same in every conversion) and then
  falls about 7 mV in 100 ns, mostly the bias sink's share. The active hold follows it; the
  sampled hold steps -6.9 mV as its switch opens, and VOUT0 reads 2.3514 V in both
  conversions, within 0.1 mV of its hold. The resetting hold dips about 27 mV at 210 ns as
  the switching at 200 ns disturbs the hold reference, and is back by 260 ns. After the
  incoming hold joins at 325 ns the integrator is 19 mV below VRST at 340 ns and 8 mV below
  at 350 ns, and the final step brings it to VRST by 390 ns.
* 5 mA: VX stays at 0.2502 V through integration and moves by +5 and -2 mV at the 200 and
  250 ns events; the bases sit at 0.993 V; nodes A and B fall from 1.137 to 1.113 V during
  integration and rise to 1.19 V while their cascodes are steered to the rails; dump bases
  at 2.02 and 1.96 V (Ranges 0 and 1 clamped). Integrator 0 falls 0.94 V to its floor,
  integrator 2 falls 0.304 V (0.318 V expected from 18.3 uA for 200 ns on 11.5 pF, less the
  12 mV start step). VOUT2 reads 2.0379 and 2.0387 V, its held value; the buffer, moved onto
  the incoming hold at 362.5 ns, tracks the integrating hold through the next integration and
  is back on the held value by 260 ns, 90 ns before the read point.
* The sampled hold of Range 2 steps -19.5 mV at 5 mA against -9.9 mV at 50 nA, so the step
  when the hold's switch opens depends on the level by about 3% of the reading. A linear part
  of that is a gain error that calibration removes; how much is not linear has not been
  measured, and the linearity bench has not been run since.

A second look on the same circuit (2026-12-23 16:26 UTC): 50 nA and 5 mA each held from its
operating point for five conversions at tt, 3.3 V and 27 C, through the bench sources, at a
0.5 ns print step (a scratch deck in the convert bench's form run with ``signoff sim``, not
kept), read over conversions 3 and 4, which agree to 0.2 mV:

* IREF sits at 0.784 V at both levels. VX, the level that the input amplifier holds the
  emitters to, is 0.2500 V. IIN (the emitters) stays at 0.2505 to 0.2507 V at 50 nA and
  moves from -2.4 to +9.7 mV at the 200 and 250 ns events at 5 mA. The finer print step
  shows a larger swing than the +5 mV read above.
* The bases, nodes A to C and the dump bases are as above: 0.738 V, 1.033, 1.107 and 1.18 V
  and off at 50 nA; 0.990 to 1.002 V, 1.11 to 1.24 V and 1.93 to 2.09 V at 5 mA, with RANGE
  at 2.
* The two holds alternate from one conversion to the next. At 50 nA, VOUT0 reads 2.3511 and
  2.3512 V at 260 to 340 ns, the value of the hold that it sampled. At 5 mA, integrator 2
  falls 0.289 V from 2.3492 V by 195 ns and VOUT2 reads 2.0413 and 2.0411 V, its hold's
  value. The run above read 2.0379 to 2.0387 V, at a 5 ns print step and before the
  breakpoints at the integration edges. The two runs differ by about 3 mV, 1% of the swing,
  and this look does not separate the print step from the breakpoints as the cause. The
  convert bench reads only RANGE. The step and linearity benches, which read levels, print at
  5 ns and have not been checked against this.

Buffer (R3, R13, R19)
---------------------

The buffer is now a class-AB rail-to-rail stage (19 devices): a PMOS pair whose tail comes
from VSW so that the hand-over sits near 1.5 V, an NMOS pair, and a push-pull output whose
quiescent current (about 71 uA) is set by the resistor-loaded first stage. Its bandwidth is
set by 6 pF at its output (``COUT``), as the noise line asks. ``buffer`` at tt (``signoff sim``,
this revision): 68.9 degrees, error change 1.10 uV, settling 78.7 ns, quiescent 71.6 uA.
Block runs at every corner gave 65.9 to 72.3 degrees, settling 67 to 94 ns, error change 0.8
to 2.0 uV, a noise term of 0.239 to 0.246 fC and 28 to 33 fC of input charge.

* The first cut's class-B push and pull boost settled in 171 ns at slow against 150 (R19).
* A 60 um input pair returned 62 fC into the hold during integration (about 2%
  nonlinearity). The pair is 20 um by 0.5 um.
* The buffer's hold select (BA, BB) now changes on the clock's falling edge at 362.5 ns,
  after the 350 ns read, so the charge the buffer input returns lands on the hold reference
  and not on the next reading.

Comparator and level shifters
-----------------------------

* A mirror-loaded comparator with 1 uA a stage took 46 to 70 ns, because its first stage
  sat at the rail. A 400 kohm rhigh across the load holds it near balance; with a 4 um by
  0.5 um pair and a 2 uA second stage it decides in 12 to 20 ns at every corner with 5 mV
  of overdrive (scratch runs).
* The first level shifter (12 devices behind a kit buffer) cost 27 time points per edge. The
  ``lshift`` cell is a 6-device latch whose latch nodes drive the gate lines (20 um pull-downs,
  4 um cross-coupled PMOS), each behind one kit inverter: 9 time points per edge in a
  two-shifter run. The gate lines carry a 60 fF route estimate each.
* The first conversion after a step from 1 mA down to 200 uA reports Range 2 with VALID high
  at every corner (row first_conversions). In a 1.4 us tt run the dump 1 base falls from
  1.85 V at about 3.6 V/us once the limit amplifier releases it, and the clamp detector,
  whose thick-oxide NMOS switches near 0.65 V, keeps CL1 high until 330 ns after the step,
  past the capture at 225 ns. The dump itself stops conducting near 1.6 V, some 60 ns after
  the step. A detector threshold that follows the dump's turn-on, or a faster release, is the
  fix to try; an NMOS with its source on node B loses it to body effect.
* The whole-macro staircase stopped at the cold corner with a 6e-21 s step, 228 ns into a
  conversion of the 5 mA level (the event where RR closes and SI opens). A 2.6 us deck at
  cold, 1 mA from the operating point and then 5 mA, stopped at the same phase (1.21 us),
  naming the bandgap's Q1, whose nodes were steady. Saving every node for the last 0.8 ns
  showed the shifters' unloaded latch nodes (the one that feeds only the other pull-up's gate)
  at -0.47 V: the kit inverter's falling edge couples through the 20 um pull-down's
  gate-drain capacitance into a node that nothing else holds at that moment. The cell had no
  wire loads. With the estimated routing of the latch nodes and INB (20 um each, 3 fF) the same
  deck ran to its end, as it did with 2 fF and with 5 fF on OUTB alone; 15 fF on OUT alone
  moved the stop to the 375 ns event.
* The 17 static trim bits first passed a kit buffer and a shifter each. The trim pins are
  now VDD-level inputs, active low (TRIM1_N4..0, COARSE1_N2..0, TRIM2_N4..0, COARSE2_N3..0),
  which a tester or fuses drive directly.

Control
-------

* d_cosim reported time reversals ("XSPICE time is behind vtime") when a comparator or clamp
  flag changed during a switching event and the analog step was then rejected, which voided
  runs. The control opens a window (WINDOW, 212.5 to 237.5 ns on falling clock edges around
  the 225 ns capture) and every comparator and clamp flag reaches it through a kit AND gate
  held shut outside the window. The control's time unit is 1 ns. A full staircase at tt still
  printed the message 30 times in a run outside signoff (``XSPICE 2.556448 us`` against a
  cosim time 0.15 ns later in one signoff run); ngspice carries on after it.
* d_cosim holds its outputs at 0 through the operating point, so the five lines that are on
  in reset (RV, SR, BA, HA, HB) cross the bridge inverted and pass a kit inverter, and the
  operating point sees the reset state. The switch lines and the bias timers are held at
  their reset values with ``.ic`` while the first point is solved.
* A deck that ran several transients with ``alterparam`` and ``reset`` lost its control on the
  third load of the circuit. Rows that need several runs are command benches that start one
  ngspice process per run (``benches/points.py``), each a plain single-run deck, as parallel
  workers of one thread each.

Operating point and solver (R15)
--------------------------------

The whole macro's first point is the hardest step of every run. What was found, with the
runs behind it (decks copied from ``signoff sim`` runs and run with ngspice alone, one
thread each, on a machine carrying about eight such runs):

* ``op`` alone says nothing about a bench: ``.ic`` only acts in a transient, so every
  whole-macro experiment here ran ``tran`` for 0.2 ns to reach its first point.
* "The temperature limiting function received NaN" is printed once by every deck. It comes
  from any npn13G2 that is off (the 72 grounded dummies, an off dump): a single grounded
  npn13G2 prints it and still converges. It is not itself a failure.
* KLU (``klu`` in the options) solved the whole macro's transient factor and solve in 0.7 ms
  an iteration against 2.1 ms for the default sparse solver, but its operating point failed
  at zero input at all four corners (singular matrices in MOS internal nodes during gmin
  stepping), and with starting values it converged at tt and cold and failed at slow and fast,
  or the other way round with another set. The project is back on the sparse solver.
* With the sparse solver and no starting values, the zero-input point converged at tt, cold
  and fast (47 to 74 s) and failed at slow; 50 nA failed at cold. The reference's loop has a
  dead state at zero current, and the bias cell's nodes decide where Newton goes. Starting
  values (``.nodeset``) for the bias cell and IIN, taken from the tt operating point with their
  slope over the supply, gave a zero-input point at all four corners (44 to 73 s) and at 50 nA
  at slow (102 s) and cold (about 8 minutes, through gmin and then source stepping). Starting
  values for the front end's nodes as well, or a larger itl1 and a finer gmin factor, each
  mended one case and broke another, so only the bias cell's are kept.
* At 125 C the dummies' internal nodes are reported singular. Taking the dummies out of a copy
  of the extracted netlist did not change the transient's cost at slow (below), and they stay.
* Tying the dummies' collectors to VDD in a copy did not remove the singular reports.
* The same front-end operating point in the trim bench's check at -40 C and 2.7 V did not
  converge in 12 minutes, with or without the starting values, while the other seven checks
  took 20 s to 2.5 minutes. That check is why the trim bench is not in CI.
* Every whole-macro deck, at every corner, reaches its first point through dynamic gmin
  stepping. Two npn13G2 with every terminal grounded do as well, at 27 and 125 C, with or
  without self-heating, while one biased at 0.7 V converges at once; with self-heating on, the
  grounded pair also prints the NaN message. The 72 dummies and the off dumps thus put every
  operating point through gmin stepping, whatever its starting values.
* The sparse solver orders its pivots from the matrix values at the moment it reorders,
  during gmin stepping, and keeps that order for the transient. The fill-in of that order
  ranged from 6 400 to 156 000 entries over about twenty decks of 2026-12-22 that differ only
  in corner, input or starting values (``rusage``), and the factorisation time follows it:
  1.6 to 2.2 ms an iteration at 23 000 (tt), 16.5 ms at 62 000 (slow at zero input, the transient at
  85 s/us). The slow corner's cost is therefore the order that its operating point happens to
  give; self-heating adds the thermal rows that make a poor order expensive. Tried on the slow
  deck, none kept: a larger ``tran`` first step reorders nothing (same fill-in, same cost);
  ``pivrel`` 1e-6 and 1e-4 made the operating point fail; ``pivtol`` 1e-18 left the same
  singular pivots; ngspice's operating point by transient (``optran``, 100 ns steps for
  10 us) gave 6 500 and a transient at 33 s/us, but its end state was not the operating point
  (the loop's base at 0.03 V against 0.54 V), and with 200 ns steps it failed. Supplies ramped
  from zero order the matrix at the all-zero point (9 300 with KLU, 12 700 sparse; transient
  21 and 28 s/us), but the references take 3 to 9 us to start, which costs more than the
  operating point. The order is still left to chance.
* Adding the wire-load capacitors of four cells (open at DC) changed the solver's path
  enough that the zero-input operating point at slow failed outright (gmin, source stepping
  and the transient fallback), while tt, cold and fast still converged. Dynamic gmin stepping
  with a factor of 3 between steps in place of ngspice's 10 (``gminfactor=3`` in the
  project's simulator options) found it at all four corners in 29 to 33 s, and it ends at the
  same gmin of zero, so the operating point is the same. On 1.5 us zero-input decks of
  2026-12-22 (eight runs on eight cores) the transient then ran at 30.7 s/us at tt, 32.7 at
  slow (fill-in 24 700 against 62 000 before), 27.8 at cold and 28.3 at fast.

Simulation rate (R7, R8, R15, R25)
----------------------------------

The first cut ran at about 100 s per simulated microsecond at tt with 0.5 ns printing: 2050
time points a microsecond, 4.1 Newton iterations a point and 8.9 ms an iteration, of which the
PSP devices took about 8 us each an iteration whatever their activity and the 273 VBIC units
about 2 ms. The changes below brought the time points and the work per iteration down.

* The pulse clock put four breakpoints in every period, about 26 time points a period on
  their own, and the kit buffer on CLK added 25. CLK is now a smooth source,
  VDDD/2 (1 + tanh(8.74 sin(2 pi 40 MHz t))), 1 ns from 10 to 90% with the same mid-edges at
  5.5 and 18 ns, through 50 ohm straight into the bridge.
* The level shifters went from 27 to 9 time points an edge (``lshift``, above), and the static
  trim shifters were removed.
* Unit devices merged into multi-finger devices in the input amplifier, cascode replica,
  limit amplifiers and comparator: 789 MOS devices became 556, before the new references and
  buffer were added.
* Held nodes (``.ic``) cost a search of their matrix row in every operating-point iteration:
  with 50 of them an iteration took 40 ms against 11 ms. Only the ten switch lines and the two
  timers are held.
* The sparse solver's first factorisation of the front end's operating point took 75 of 90 s
  in one case; KLU took 0.75 s, but see above.
* tmax of 12.5 ns saved only 4% of the iterations and was not taken.

Rate of the whole macro now, from a 2.5 us transient (zero input, then 100 nA from 1.78 us),
one thread each, four such runs and four others sharing eight cores:

.. list-table::
   :header-rows: 1

   * - corner
     - first point
     - transient
     - time points
     - iterations
     - load / factor an iteration
   * - tt
     - 31 s
     - 62 s (24.8 s/us)
     - 2245
     - 9347
     - 4.3 / 1.6 ms
   * - cold
     - 32 s
     - 60 s (23.8 s/us)
     - 2279
     - 9703
     - 4.4 / 1.1 ms
   * - fast
     - 33 s
     - 69 s (27.6 s/us)
     - 2274
     - 9979
     - 4.6 / 1.6 ms
   * - slow
     - 60 s
     - 207 s (82.8 s/us)
     - 2144
     - 8900
     - 5.3 / 15.9 ms

At tt with 50 uA and with 5 mA held from the first point, the same 2.5 us took 2515 and 2505
time points and 90 to 98 s (36 to 39 s/us, eight runs sharing the cores). The whole staircase
of ``convert`` (19.4 us) took 858 s at tt run alone with ngspice, 60 to 75 s a level, so about
44 s/us with its steps. The first ``signoff sim`` of convert at tt after the solver change did
not finish in 30 minutes; the deck differed only in its starting values, which took that run's
first point through gmin stepping.

The slow corner is slow in one place: the factorisation takes ten times as long an iteration,
with the same number of time points and iterations as tt. A copy of the extracted netlist with
self-heating switched off in every npn13G2 (``selft=0``) brought the factorisation at slow
back to 1.6 ms an iteration and the transient to 36 s a microsecond, but the pivot order
behind it is chance (see *Operating point and solver*), and the extracted netlist carries no
such parameter, so the rate at slow is open.

Where the time goes at tt (a 1.5 us zero-input run, 2026-12-22): about 300 time points a
conversion, of which a quiet clock cycle takes 6.6 (its two edges) and the four switching
events (0, 200, 225 and 350 to 387 ns) about 230, each about 50 points within 8 ns and up to
13 a nanosecond around the kit cells' and shifters' edges. A ``perf`` profile of the slow deck
(KLU, supplies ramped) put 45% of the CPU in the PSP model and 16% in the maths library: the
macro has 710 MOS devices, of which 220 are the extracted fingers of the two dump cascodes
(each 10 um finger extracts as its own device, where the schematic has one device of 200
fingers). Wider fingers in the drawn dump cascodes would remove about 180 device evaluations
an iteration; the drawn core was not changed. The tt rate is itself above the 15 s/us that the revision asks for. What
is left to try: fewer time points at each switching event (35 to 55 a conversion event against
5 in a quiet clock cycle), the model for long records, and a solver ordering that keeps the
thermal nodes on the diagonal.

The tolerance study of R7 was run on the whole macro at tt (ngspice alone on copies of the
``convert`` deck, 2026-12-22, up to eight runs sharing eight cores), with zero input for the
first three conversions and the test current from 1.332 us, 2.95 us in all. A reading is the
range's VOUT at the fourth read point with current below its VOUT at the last zero-input
read point of the same run; 130.6 nA is the linearity point.

.. list-table::
   :header-rows: 1

   * - reading (uV)
     - reltol 1e-3
     - 1e-5
     - 1e-6
     - 1e-3, xtrtol 1
     - 1e-5, xtrtol 1
   * - 50 nA, Range 0
     - 4647.6
     - 4670.0
     - 4718.1
     - 4638.4
     - 4793.5
   * - 130.6 nA, Range 0
     - 8344.2
     - 8402.7
     - 8414.8
     - 8701.5
     - 8526.6
   * - 32 uA, Range 1
     - 86349.6
     - 84864.0
     - 84791.3
     - 84091.4
     - 84871.0
   * - 32 uA, Range 2
     - 4603.1
     - 4540.3
     - 4538.3
     - 4532.7
     - 4546.9
   * - 160 uA, Range 1
     - 435862.3
     - 436552.6
     - stopped
     - 441765.0
     - stopped
   * - 160 uA, Range 2
     - 13515.3
     - 13459.3
     - stopped
     - 13654.6
     - stopped
   * - transient (s/us)
     - 29 to 43
     - 110 to 148
     - 585 to 690
     - 59 to 67
     - 157 to 193

No tolerance set meets the rule that a tenfold tighter run moves a reading by less than
2 uV. From reltol 1e-5 to 1e-6 the 50 nA reading moved 48 uV, the 130 nA reading 12 uV and
Range 1 at 32 uA 73 uV; only Range 2 at 32 uA stayed within 2 uV. At reltol 1e-5, xtrtol 1
against 7 moved the 50 and 130 nA readings by 124 uV, more than the step to 1e-6. The
zero-input VOUT0 itself moved 116 uV from 1e-5 to 1e-6, so most of the sensitivity lies in the
start level, which is still settling (below). At 1e-6 the time points grew only 1.8 times over
1e-5, but the sparse factorisation took 17 ms an iteration against 2 ms. The 160 uA runs at
reltol 1e-6 and at 1e-5 with xtrtol 1 stopped with "timestep too small" at 1.455 us in Range 1
unit X244 of the splitter, 113 ns after the step. R7 stays open; a reltol 1e-7 run and xtrtol 1
at 1e-6, both from a settled start level, were not run.

The same runs show two faults of the circuit, open:

* At zero input VOUT0 falls 0.6 to 0.8 mV a conversion through the first six conversions
  (2.3520 to 2.3489 V at reltol 1e-5), and VOUT1 and VOUT2 follow. Range 0's VRSTC falls from
  2.3499 to 2.3463 V over 2.9 us while VREFQ stays at 2.3498 V, so the VRST copies and their
  150 pF are still settling onto the load that the conversions put on them. By the third
  conversion the level is at least 1.6 mV from its final value, against R16's 0.1 mV. A faster
  copy, or a start-up precharge of VRSTC to its loaded level, is the fix to try.
* After a step from zero to 32 uA, Range 1 reads 125, 54, 106 and 85 mV over four conversions,
  odd conversions high and even ones low, the same within 2% at every tolerance, so the
  circuit does it. After a step to 160 uA the first conversion reports Range 2 and reads
  1.11 V in Range 1. The cause has not been found.

Hold alternation (R23, S1)
--------------------------

The ``alternation`` bench runs the whole macro at tt for 30 conversions (12.2 us): zero
input, 50 nA, zero again, then 24 uA and 380 uA, seven conversions a level. Each level is read
in the range its current judges, against the zero-input VOUT next to it, and the mean of its
odd conversions (hold A) is compared with the mean of its even ones (hold B), from the third
conversion of the level on. The figure is the worst gap in % of the reading. Runs of
2026-12-23 (``signoff sim ... alternation --corner tt``, one ngspice thread each):

.. list-table::
   :header-rows: 1

   * - run
     - 50 nA, Range 0
     - 24 uA, Range 1
     - 380 uA, Range 2
     - CPU
   * - no mismatch
     - 2.43%
     - 0.122%
     - 0.062%
     - 7.4 minutes
   * - sample 1
     - 5.58%
     - 0.221%
     - 0.680%
     - 6.3 minutes
   * - sample 2
     - 0.885%
     - 0.248%
     - 1.218%
     - 6.3 minutes

These runs were made before the incoming hold was moved to join at 325 ns (*Start levels
and the final step*). Every level misses the row's 0.1%. Three effects were found in the waveforms of the
references, integrators and holds (``--at probe=1`` writes them):

* The control's bridge sees a clock edge only at the next time point, and before a switching
  event the steps stretch to the 5 ns print step. The integration window therefore came out as
  196.5 or 201.4 ns, varying from conversion to conversion and often alternating, which put
  0.4 mV between odd and even 50 nA readings (a 10% gap) with no mismatch at all. A
  breakpoint 2 ps after the clock's threshold crossing at cycles 0 and 8 of every conversion
  holds the window to about 30 ps. It was first placed in this bench; it is now in the
  sources that every whole-macro bench includes (``benches/common/sources.inc``), since
  ``convert`` and the decks built like it carried up to 2.5% of each conversion's integrated
  charge from the same cause (the 20 mV spread of Range 2 readings at 8.5 to 9.5 mA in the
  first ``edges`` runs is of that size).
* With mismatch, the two holds of a range differ by 0.1 to 0.4 mV, at zero input as well.
  The difference comes from the two switching events that a hold sees on the integrator: the
  step when integration starts (20 to 24 mV, in which the hold's own dummy on SR_N is the one
  device that differs by hold; 0.1 to 0.3 mV apart) and the opening of its transmission gate
  against that dummy at 200 ns (5 to 10 mV, up to 0.54 mV apart). At 50 nA the 2.3 mV reading would need the two holds to agree to
  about 2 uV.
* The start level still drifts. In sample 1, Range 0's VRSTC falls from 1.2 mV below VREFQ at
  the first conversion to 8.5 mV below it at 12 us, still 0.05 mV a conversion at the end, and
  in every run the zero-input VOUT falls 0.4 to 1.0 mV a conversion through the first five
  conversions. The
  mean of three odd against two even conversions cancels a linear drift, but the curvature
  left at 50 nA is the 2.43% of the run without mismatch.

After the step from zero to 24 uA, Range 1 read 2% to 4% high in the first conversion and then
steadily, so the 125, 54, 106 and 85 mV pattern seen at 32 uA was not repeated at 24 uA. The
first conversion after the step from 24 to 380 uA reported Range 2 with VALID high and read
0.99 to 1.15 V in Range 2 against 25 mV. A first run of the deck before the breakpoints were
added stopped at its 25-minute limit for sample 1 (its operating point took about 8 minutes),
while sample 2 took 5.9 minutes.

CPU table and what CI runs (R8, R25)
------------------------------------

CPU-minutes a run, from single ``signoff sim`` runs on 2026-12-22 (one ngspice thread each,
with four to eight other runs on the eight cores), estimates marked "est." from the rate table
above:

.. list-table::
   :header-rows: 1

   * - bench (rows)
     - tt
     - slow
     - cold
     - fast
     - in CI
   * - convert (function, function_typical, first_conversions)
     - 12.1
     - about 30 est., stopped at 25
     - 13 est.
     - 15 est.
     - yes
   * - alternation, a sample (hold_alternation, five samples at tt)
     - 6.3 to 7.4, one earlier run over 25
     -
     -
     -
     - no (benches/records.toml)
   * - margins, 5 whole-macro points and a DC sweep (clamp_margins)
     - 14.3
     - 35 est.
     - 15 est.
     - 16 est.
     - yes
   * - power, 2 whole-macro runs (power, tt only)
     - 3.6
     -
     -
     -
     - yes
   * - loop
     - not timed
     - 6.0
     - 2.5
     - over 22, stopped at 15
     - yes
   * - limit
     - 2.2
     - 3.0
     - 1.7
     - 1.6
     - yes
   * - ratio (one DC sweep)
     - not timed
     - 0.3
     - 1.2
     - over 24, stopped at 10
     - yes
   * - noise (at 125 C), buffer, refs
     - 0.8, 0.4, 0.15
     - 0.8, 0.4, 0.2
     - 0.8, 0.4, 0.2
     - 0.8, 0.4, 0.2
     - yes
   * - dump, drive, alpha
     - 0.3 to 0.4
     - 0.3 to 0.5
     - 0.5 to 4.7
     - 0.4 to 1.1
     - yes
   * - levels
     - 2.4
     - 1.7
     - over 30
     - over 30
     - see below
   * - linearity, 15 points from their operating points
     - 25 to 40 est.
     - 60 est.
     - 25 to 40 est.
     - 25 to 40 est.
     - no
   * - trim, a sample (before, range 1, eight checks)
     - 3 to 4, but the -40 C, 2.7 V check over 12
     -
     -
     -
     - no
   * - startlevel, 13 us and one trim deck (start_level, tt only, 2026-12-23)
     - 6.8
     -
     -
     -
     - no (benches/records.toml)
   * - trimpath, a sample: two trim decks, 9 us and one trim deck (trim_path, tt only, 2026-12-23)
     - 5; sample 2 stopped at 20
     -
     -
     -
     - no (benches/records.toml)
   * - step_high, two directions
     - 11.9 (2026-12-23)
     - over 48: two runs still in the 5 mA operating point after 24 minutes (2026-12-23)
     - 10 est.
     - 11 est.
     - no
   * - edges, 25 us (range_edges, fast only)
     - stopped at 5.88 us after 3.6 (2026-12-23)
     -
     -
     - 14.3 (2026-12-23)
     - no (benches/records.toml)
   * - step_low (two directions) and startup, 42 us a run
     - 18 a run est.
     - 60 a run est.
     - 17 a run est.
     - 20 a run est.
     - no

The benches in CI were estimated at about 220 CPU-minutes with the splitter's configuration
and the planted fault. The clean-clone run of ``.ci/run`` with an empty HOME (started
2026-12-22 18:55 UTC, eight cores shared with one other job) took 2477 s and 169 CPU-minutes of
user time; ``signoff/khoram.toml`` took 2444 s and ``signoff/splitter.toml`` 30 s. In it the
convert runs at cold and fast stopped with 6e-21 s steps (cold at 10.41 us in the 5 mA level,
in dump 0; fast at 14.55 us in the 200 uA level, in the bandgap's Q1), slow met its
25-minute limit, and the margins bench at cold met its 25 minutes; these are open under the
function and clamp_margins rows. That run ended in SIGNOFF FAIL only because clamp_margins at
cold was not yet on the pending list. The second clean-clone run (started 19:57 UTC, with that
row added) printed the same figures and stops, took 2443 s and 164 CPU-minutes, and ended with
SIGNOFF OPEN for khoram (2419 s) and SIGNOFF PASS for the splitter (21 s). Linearity,
trim, both step rows and startup would add about 350 more, so they are left out of the
configuration and their rows stand in signoff/pending until the rate closes. Two decks were
made cheaper without changing what they measure: ``ratio`` and ``trim`` now step through
their currents in one DC sweep by index, each point starting from the last (``ratio`` at slow
went from over 335 s to 20 s; a trim deck from about 4 minutes to 20 to 40 s).

The clean-clone run of 2026-12-23 (started 03:30 UTC on the commit that added ``edges``,
``alternation``, ``startlevel`` and ``trimpath`` to the configuration, with the incoming hold
joining at 325 ns and the breakpoints at the integration edges) took 3063 s and 291
CPU-minutes of user time and ended in SIGNOFF FAIL for khoram (3033 s) and SIGNOFF PASS for
the splitter (25 s). Every row under the pending list failed as listed, except one:
``edges`` ran out of its 20 minutes at fast, with every other bench sharing the eight cores,
where it had taken 14.3 CPU-minutes alone. In the same run convert at slow ran out of its 25
minutes, convert at fast and the margins bench's 12 uA point at fast stopped with
6.25e-21 s steps, ``startlevel`` stopped at 2.98 us, alternation samples 1 and 5 stopped 100 ns
after the 24 to 380 uA step and sample 3 ran out of its 25 minutes, and trimpath sample 2
stayed in its operating point for 20 minutes. Those four review benches spent about 110 of the
291 CPU-minutes, mostly in runs that gave no figure, so they are now left out of the
configuration (``benches/records.toml`` keeps them for ``signoff sim``) and their rows stand
in signoff/pending. The next clean-clone run (started 04:25 UTC, without them) took 2124 s
and 205 CPU-minutes and ended with SIGNOFF OPEN for khoram (2092 s) and SIGNOFF PASS for the
splitter (27 s), with the same figures as the 03:30 run for every row both ran; convert at
slow again ran out of its 25 minutes there. ``edges`` run alone at fast from
``benches/records.toml`` on the committed circuit (``signoff sim``, 2026-12-23 05:08 UTC) met
range_edges, 0 wrong in 50 conversions, in 17.3 CPU-minutes; with the breakpoints at the
integration edges the Range 2 readings at 8.5, 9.0 and 9.5 mA spread by 2.4, 1.6 and 1.8 mV
over ten conversions, against about 20 mV in the first run without them.

The clean-clone run of 2026-12-23 started 13:48 UTC, on a commit that changed the README
alone, ran on a slower machine (eight cores of an AMD EPYC of family 23 at about 2.0 GHz) and
took 3082 s and 276 CPU-minutes, ending in SIGNOFF FAIL for khoram and SIGNOFF PASS for the
splitter. The 15 rows that it met gave the same worst figures as the 04:25 run. What failed:
convert at tt ran out of its 25 minutes at 15.6 of its 19.4 us, and loop at slow and cold ran
out of its 15 minutes, so function_typical and loop_margin had no figure; levels at all four
corners, margins at tt and ratio at fast ran out of time as well, under rows already open. The
cause is the rate, not the circuit: convert at tt run alone on that machine (``signoff sim``,
14:45 UTC) met function_typical, 0 wrong RANGE, in 18.5 CPU-minutes against 12.1 on the
machine of 2026-12-22, and runs that share the eight cores take longer again. Loop at cold,
2.5 CPU-minutes in a single run on 2026-12-22, did not finish in 15, so the operating-point
time also changes with the machine more than in proportion to its speed. The fix taken: none
in the circuits or the time limits; both rows stand in signoff/pending with that run named,
and the simulation rate stays the open item. Where a faster machine meets them again, their
rows must come off the list, because signoff fails a pending row under which nothing fails.
The clean-clone run started 15:27 UTC on the same machine, with the two rows on the list,
failed the same items with the same figures and ended SIGNOFF OPEN for khoram (3008 s) and
SIGNOFF PASS for the splitter, exit 0, in 3088 s and 275 CPU-minutes of user time.

Most of the stops come at one event. After a large upward input step from a low current
(15.8 to 281 uA, 24 to 380 uA, and the steps of the trim currents), the emitter node leaves
its virtual ground: the sense capacitance and the emitters supply the new current until the
bases rise, VX falls to about -0.17 V for about 130 ns, every unit saturates and the
integrators fall to their floors (seen in an ``edges`` run at fast that saved the inner nets).
ngspice stops there with a 6.25e-21 s step in a splitter unit or in the bandgap's Q1, or
carries on and reports the first conversion in Range 2. A catch on the emitter node, or a base
drive that slews faster, is the fix to try; it has not been tried.

Whole macro at the trim currents (R1, R22)
------------------------------------------

``startlevel`` and ``trimpath`` run the whole macro at 2 and 10 uA and at 32 and 160 uA,
four conversions a level after six at zero input, and compare the VOUT incremental ratios
with the trim bench's decomposed ratios at the same codes. ``startlevel`` also steps from
5 mA to 500 uA. A reading is the level's last conversion, so every level is read on the same
hold. Both missed at tt on 2026-12-23, in runs made before the incoming hold joined at 325 ns
(*Start levels and the final step*) and before the breakpoints at the integration edges
(*Hold alternation*):

.. list-table::
   :header-rows: 1

   * - run
     - VOUT ratios
     - decomposed ratios
     - gap
   * - startlevel, centre codes
     - 15.121 and 41.368
     - 16.086 and 43.923
     - 6.00%
   * - trimpath, sample 1 (Range 1 fine 15 coarse 4, Range 2 fine 26 coarse 7)
     - 15.079 and 42.793
     - 16.007 and 44.073
     - 5.80%

* The start levels are still settling from the operating point. At zero input they fall
  0.8 mV a conversion at first, Range 0 falls 7.6 mV over the 13 us run and still moves
  0.03 mV a conversion at its end. Readings taken from each conversion's own start level
  leave gaps of 2.8% and 1.7% (startlevel) and 2.6% and 0.7% (trimpath, sample 1).
* The readings of one level alternate with the holds: Range 0 at 10 uA reads 430 to 447 mV,
  and Range 1 after the step to 32 uA reads 56 to 127 mV (55 to 175 mV in sample 1). The
  third conversion of each level (the other hold) gives gaps of 6.5% and 7.6%.
* After the 5 mA to 500 uA step the third and fourth start levels lie within 0.07 mV of the
  run's last, against the 3 mV and 0.9 mV of the first plan.
* Mismatch is drawn in the order in which ngspice expands the instances, so the trim deck
  and the whole macro drew different integrator capacitors for the same seed (the splitter,
  which comes first in both, drew the same). The trim deck therefore places idle copies of
  the references, comparator and buffer (every pin grounded) where the macro has them, when
  called with ``aligned=True``. Both benches use it and check that the capacitor draws agree.
  For sample 1 the unaligned deck read ratios of 16.025 and 44.053 against 16.007 and 44.073
  aligned. The trim row still runs unaligned.
* Sample 2 of ``trimpath`` did not finish its whole-macro transient within 20 minutes, in
  two runs (Range 2 fine code 25 from an unaligned trim deck, then 24). A 1 us copy of the
  first run's deck printed no finished operating point in 20 minutes, while an operating
  point of the same deck without the transient's held nodes took 42 s.

Corner crossings
----------------

The four locked corners pair slow transistors with slow passives and fast with fast. Each
block's shortest bench was run once outside CI at the crossings that the supply (2.7 to 3.6 V)
and temperature (-40 to 125 C) ranges allow. The crossings are extra corners of a scratch
configuration, ``build/scratch/cross.toml``, which includes the locked limits and uses the
project's simulator options (``method=gear xtrtol=7 gminfactor=3``). Every run is one
``signoff sim`` of one bench at one corner into ``build/signoff/cross.BENCH.CORNER``
(2026-12-22, two runs at a time on a shared machine). The whole macro ran its tour
(``convert`` with ``tour=1``).

.. list-table::
   :header-rows: 1

   * - corner
     - MOS
     - resistors, capacitors
     - hbt
     - temperature (C)
     - VDD (V)
     - VDDD (V)
   * - ``fasthot``
     - ff
     - bcs
     - bcs
     - 125
     - 2.7
     - 1.08
   * - ``ssbcs``
     - ss
     - bcs
     - wcs
     - 125
     - 2.7
     - 1.08
   * - ``ffwcs``
     - ff
     - wcs
     - bcs
     - -40
     - 3.6
     - 1.32

The diodes follow the MOS corner. Slow and cold is the locked ``cold`` corner, so it was not
run again here. ``loop``, ``ratio`` and ``levels`` were left out.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - ``fasthot``
     - ``ssbcs``
     - ``ffwcs``
   * - ``refs.pm_deg`` (degrees)
     - at least 45
     - 45.72
     - 45.95
     - 68.22
   * - ``refs.vrst_lo_v`` (V)
     - at least 2.28
     - 2.3346
     - 2.3827
     - 2.3325
   * - ``refs.vrst_hi_v`` (V)
     - at most 2.42
     - 2.3346
     - 2.3827
     - 2.3325
   * - ``refs.headroom_v`` (V)
     - at least 0.3
     - 0.3654
     - 0.3173
     - 0.3675
   * - ``refs.startup_us`` (us)
     - at most 40
     - 5.65
     - 6.69
     - 3.45
   * - ``limit.pm_deg`` (degrees)
     - at least 45
     - 69.71
     - no value (time-out)
     - 85.68
   * - ``buffer.pm_deg`` (degrees)
     - at least 55
     - 71.98
     - 72.43
     - 67.92
   * - ``buffer.err_change_uv`` (uV)
     - at most 5
     - 2.63
     - 2.10
     - 0.93
   * - ``buffer.settle_ns`` (ns)
     - at most 150
     - 86.2
     - 93.9
     - 75.2
   * - ``dump.leak_pct`` (%)
     - at most 0.03
     - 0.0082
     - 0.0083
     - 0.0118
   * - ``convert.range_errors``
     - at most 0
     - 0
     - 0
     - 0
   * - ``convert.first_range_errors``
     - at most 0
     - 0
     - 0
     - 0

Every figure that was measured meets its row. What the crossings show:

* ``limit`` at ``ssbcs`` gave no figure. It measured 78.1 degrees for dump 0 at 30 uA, then
  stayed in dynamic gmin stepping at the operating point of the second AC analysis at 1 mA
  until the 30-minute time-out. The same bench took 151 s at ``slow`` and 101 to 124 s at the
  other crossings. ``slow`` differs from ``ssbcs`` only in its resistors and capacitors.
* The hold reference with no load sets the ``refs`` margin at the two hot crossings: 45.7
  degrees at ``fasthot`` and 45.9 at ``ssbcs``, 0.7 and 0.9 degrees above the row. Runs of the
  same revision gave 55.1 at ``slow``, 57.5 at ``tt``, 58.0 at ``fast`` and 68.2 at
  ``ffwcs``. ``slow`` and ``ssbcs`` differ only in their resistors and capacitors, so the bcs
  passives take 9.2 degrees from this loop.
* At ``ssbcs`` VRST is 2.3827 V, which leaves 0.317 V of headroom at 2.7 V, 17 mV above the
  row.
* The tour repeats at every crossing what tt runs showed after a step into Range 1. The first
  conversion after 100 nA to 50 uA read 776, 745 and 632 mV (``fasthot``, ``ssbcs``,
  ``ffwcs``), where later conversions at 50 uA read about 155, 154 and 129 mV, and the second
  reading was 14 to 25% below the third. Neither is judged by a row of the tour.
* The buffer's hold swap, which has no row, settled in 212.6 ns at ``fasthot`` and 200.9 ns at
  ``ssbcs``, against 195.4 ns at ``slow`` and 179.1 ns at ``tt``.

The drawn core (R14)
--------------------

``layout/splitter.tcl`` draws the splitter in Magic from the kit's npn13G2 cell: a 21 by 13
array with Range 2's unit at the centre, Range 1's sixteen units at four mirrored pairs of
positions whose centroid is the array's and whose second moments (36.75 and 13.5 pitches
squared) are close to the array's (36.7 and 14), 72 grounded dummies around it, emitters
strapped from the centre on the top metals, and the dumps with their cascodes outside the
array, symmetric about it. ``make layout`` builds it; signoff's DRC is clean and its LVS
matches, and ``signoff/splitter.toml`` holds the ratio flatness of the extracted splitter
alone at every corner (0.0062 to 0.0196%). The planted layout fault
(``tests/faults/range2_on_nb.patch``) straps Range 2's unit to the NB bus and fails LVS.

Hand estimates from the drawing: Range 2's unit sees 0.94 milliohm less emitter wiring than
the array's mean, which moves its share by -4.7 uV at 5 mA; the dumps' heat leaves Range 2's
unit 0.5 to 2.2 mK cooler than the mean, -0.002 to -0.009% of its share. The extraction is of
capacitance only, so neither shows in simulation.

First cut
---------

The sections below are the first cut's record, kept for the failures they found. The
``waves`` deck they name has since been removed; the rate and operating-point sections above
replace the first cut's CPU plan.

First cut: whole-macro results
------------------------------

* ``convert`` at tt (the first run, at a 0.5 ns print step): no wrong RANGE in the 22
  judged conversions. The first conversion after each step is often wrong (RANGE 0 at
  1 mA, 200 uA and 50 uA on the way down, RANGE 2 at 50 uA on the way up), which the row
  does not judge. Range 0 reads 221 mV at 5 uA against 223 mV expected, but Range 1 reads
  389 mV at 50 uA in the two conversions after the step up from 5 uA, against 139 mV: the
  Range 0 limit loop takes that long to catch node A, and meanwhile the emitter current
  moves into the unclamped ranges. Readings at 100 nA move by millivolts after the high
  currents, as the rails and references recover.
* The first post-processing of that run refused the 200 uA level: the measurement code
  would not judge a current within 1.5 times of a trip point, and Range 1 trips near 274 to
  288 uA. The guard band is now 1.3 times, and a test holds 200 uA in Range 1.
* ``step_high`` at tt (0.5 ns print step): 2.26% up and 29.6% down. Both directions creep
  towards the final value over microseconds, which is the reference followers again.
* ``power`` at tt: 1.464 mW at 5 mA and 1.309 mW at 50 nA, against 1.8 mW.
* ``trim`` at tt, samples 1 and 2: 0.155% and 0.316% after trim.

* ``convert`` in the CI run (5 ns print step): no wrong RANGE at tt, 3 at slow and 8 at cold,
  and no figure at fast, where the transient stops at 2.78 us (200 ns into a 100 nA
  conversion) with a 6e-21 s step in a splitter unit. At cold the Range 0 limit holds the
  cascode so far below its clamp current in overload that the integrator falls only about
  0.59 V at 1 mA, short of the comparator's trip at 0.77 V below VRST, so RANGE stays 0 at
  1 mA and at 5 mA. Slow does the same at 1 mA in half of its conversions. The limit level
  and the comparator threshold must be set together, so that a clamped range always trips.
* ``ratio`` in the CI run: flatness 0.0151% at tt, 0.0116% at slow and 0.0134% at cold.


Waveforms of the first cut
--------------------------

The first cut was read at tt over conversions 1 and 2 at 50 nA and at 5 mA (``waves``
at iinv of 50 nA and 5 mA, 1.4 us each, at a 0.5 ns print step, before SI was moved to open
at 225 ns and before the benches carried ``rshunt``): IIN, the bases, nodes A to C, the dump bases, each
integrator, both Range 0 holds, the active hold, VOUT, the Range 0 rail, VRST copy and hold
reference, and the switch controls.

* At 50 nA IIN sits at 0.2561 V, 0.5 mV above VX, the bases at 0.743 V and nodes A, B and C
  at 1.04, 1.11 and 1.19 V. The dump bases stay at 0 V. Range 0's integrator starts at
  2.2943 V, steps up about 12 mV as RV opens and SI closes, and falls from there; the hold
  follows it until 200 ns.
* When SI opens at 200 ns the integrator alone (about 1 pF) takes 95 mV of channel charge.
  The hold is already frozen, so the reading does not see it, but the first reset step then
  dumps it on the rail, which rises 55 mV.
* The VRST copy is kicked by about 8 mV in each 25 ns VRST step and recovers with a time
  constant near 0.6 us, so the start level still moves by about 1 mV from conversion to
  conversion after 1 us. At 50 nA that is half the reading. The benches read late
  conversions, and the follower needs more bandwidth or a smaller kick.
* At 5 mA Ranges 0 and 1 clamp at 1.48 V, their dumps are on (bases 2.04 and 1.97 V), and
  Range 2 falls 0.32 V in 200 ns, as 18.3 uA into 11.5 pF should. RANGE reads 2.
* At 5 mA the Range 0 rail swings from 2.10 to 2.44 V as its load steps by 23 uA, and the
  next start level lands 3.3 mV below its 50 nA value. A rail that carries cascode current
  still reaches the start level through the VRST copy: this is the R1 dependence, and the
  start-level row stays open until the rail and copy are stiffer.

* The rail spikes from 2.07 to 2.68 V at every exchange of SI and SR, even at 50 nA: the
  cascode drain is briefly left without a path (break before make) and the rail's follower,
  with about 250 kHz of bandwidth, only recovers over about 100 ns.
* At 5 mA the Range 0 hold reference sags to 2.22 V after taking the read hold's charge and
  needs the whole conversion to come back to 2.31 V (``doc/waveforms_tt.png``).

What changed because of this look: the first attempt to take these waveforms stopped at the
operating point, which led to the trim parking switches, the inverted reset lines through the
bridge and the ``.ic`` hold on the level shifters (see above). What the waveforms then showed
is not yet changed in the circuits: the stiffness of the rails, the bandwidth of the VRST
copies and the channel charge of SI stay open, under the start-level, nonlinearity and
step rows of the pending list.

First cut: simulator tolerance (R7)
-----------------------------------

The design review asks that every bench judging a 50 nA reading or a trim increment runs at
tolerances that a tenfold tighter run moves by less than 2 uV. What was run so far:

* The ``waves`` deck at 50 nA and tt over 0.5 us at a 0.5 ns and a 5 ns print step (default
  reltol, ``xtrtol=7``): held values differ by up to 40 uV (VOUT0 39 uV, Range 0's active
  hold 38 uV). Most of it is common to the zero reading: the linearity points at zero and
  50 nA from the CI run (5 ns) and the same decks rerun at 0.5 ns read 2168.8, 2174.6 and
  2168.9 uV against 2166.0, 2174.5 and 2168.0 uV over conversions 1 to 3, so the print step
  moves the 50 nA reading by at most 2.8 uV (0.13%) and by 0.9 uV at the conversion read.
* The first linearity points (0.5 ns print step, default reltol, before the SI change) read 2294, 2301 and
  2300 uV at 50 nA and 5960, 5973 and 5959 uV at 130.5 nA over conversions 1 to 3, so the
  conversion-to-conversion spread (up to 14 uV) is itself above the 2 uV target.
* Runs of the same points at reltol 1e-5 and vntol 1e-8 did not finish a 2.2 us point in
  8 minutes of CPU, against about 2 minutes at the default, and were stopped.

The study of the design review (50 and 130 nA and the trim's 32 and 160 uA points at reltol
1e-3, 1e-5 and 1e-6, and ``xtrtol`` 1 against 7) has not been completed; it is on the pending
list.

