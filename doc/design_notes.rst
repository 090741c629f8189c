Design notes
============

These notes record what was run on the first transistor cut of KHORAM, what failed on the
way and how it was fixed. Figures name the bench and corner that produced them. Runs made
with ``signoff sim`` leave their decks and logs in ``build/signoff/khoram.sim.BENCH``.

Circuit overview
----------------

The macro is ``spice/khoram.spice``. It contains the bias cell, the front end
(``spice/frontend.spice``: splitter, input amplifier, cascode replica, two limit
amplifiers), one range level per range (``spice/range.spice``: three reference followers,
two decoupling cells, the integrator with its holds, the comparator and the buffer) and the
control level (``spice/control.spice``: bridges, d_cosim on Icarus, kit cells and level
shifters).

Bias and references
-------------------

IREF lands on an NMOS diode (0.78 V at 10 uA) and is mirrored into a PMOS master of ten
1 uA units. A 10 uA copy feeds a string of rppd segments tapped for VX (0.256 V), VSW
(1.449 V), VTH (1.535 V) and VREF (2.301 V), each decoupled with cap_cmim. Figures are from
an operating point at tt and 3.3 V.

* rhigh was tried first and moved 35% from -40 to 125 C. rppd moves 3% over the same range,
  so the string is rppd.
* With 4 um long mirror devices, VREF moved 3% from 2.7 to 3.6 V through channel-length
  modulation. Lengths of 8 um (PMOS) and 4 um (NMOS) bring this to 1.8%; a cascoded
  mirror is still wanted.
* rppd spreads by about 10% between the wcs and bcs corners. VREF is IREF times a resistor,
  so it reaches about 2.58 V at the slow corner, too close to a 2.7 V supply for the
  followers and switches. A ratio-based reference (a bandgap scaled by a resistor ratio)
  is needed before the corners can close.

Reference followers
-------------------

Every range has its own steering rail, VRST copy and hold reference, each a ``vbuf``
(NMOS pair, PMOS common-source output, Miller compensation) so that no start level is
shared between ranges (R1). Both holds of a range reset from the same hold reference.

* The first sizing (1 uA a side, 2 uA output sink, 2.4 pF Miller) gave 13 to 36 degrees of
  phase margin into 20 pF at no load, because the output pole at 2 uA sat below the
  crossover. A 2 um by 4 um pair (about 10 uS), 5.4 pF of Miller capacitance with a 2.6 kohm
  zero resistor and a 4 uA sink give 61 to 89 degrees from 2 to 20 pF and from no load to
  35 uA (scratch AC run at tt). Each follower draws 7 uA, 63 uA for nine, against 24 uA in
  the plan's power table.
* The VRST copy is the largest term of the noise estimate (see Noise).

Front end
---------

First-cut figures at tt, from ``loop`` and ``limit`` and from scratch DC sweeps with the
cascode drains at 2.0 V: input loop margin 85.8 degrees at 50 nA and 88 to 89.5 degrees up to
9 mA with a 63 to 65 kHz crossover; limit loops 76.7 degrees worst; incremental ratios 15.99
below the clamps at tt, slow and cold; collector-base voltage 0.28 V at 50 nA and 0.14 V at
9 mA (Range 0); dump current under 0.001% of the cascode current below the clamps.
Scratch runs of the same benches gave an input-loop margin of 86.5 degrees at slow and 86.3
at cold (with the earlier, smaller dump cascodes, which the input loop hardly sees) and limit
margins of 76.0 degrees at slow and 89.3 at cold; ``signoff sim`` at fast gave 85.1 and 73.1,
and the limit loops 88.9 at cold. With the final dump cascodes the loop bench at slow spent
15 CPU-minutes on its first two operating points in gmin stepping, so it has no figure at
slow yet.

* The dump collector saturated at cold and 2.7 V (0.25 V, 146 uA of base drive at 9 mA),
  because of body effect on its cascode with the gate pinned at VDD. The dump 0 cascode was
  widened to 2000 um (dump 1 to 200 um): 0.31 V and 40 uA.
* The limit level sat 10% high (25.9 uA of cascode current at tt) because the replica
  carried more than its 3 uA. The replica was resized against the cascode fingers: 22.6 to
  24.2 uA.
* The limit bench found no crossover for dump 1 at 400 uA at the slow corner, where
  Range 1's share sits on the limit and the dump hardly conducts. The bench measures at
  500 uA.
* Limit-bench operating points hung for tens of minutes in gmin stepping. The bench gives
  ``.nodeset`` guesses near the 20 uA levels and the loop bench raises itl1.
* A resistor body left at the symbol's default net floats in ngspice. Every resistor has
  its body on VSS.
* Still open: cascode 0 carries 1.29 times its clamp current at tt and 1.32 times at slow
  at the onset of the clamp (plan: about 1.25), from the low limit-loop gain while the dump
  current is small.

Integrators and holds
---------------------

C0 is 4.200 pF at 2.3 V (hold 2.94 pF, fixed 0.965 pF and the switch and buffer loads),
Range 2 11.54 pF. Trim units are 10.5 fF and 126 fF (Range 1) and 28.9 fF and 693 fF
(Range 2).

* Opening a PMOS hold switch put 27 mV on the hold. A dummy switch on SR_N at 70% of its
  width brings the step to a nearly constant -3.3 to -5.4 mV.
* A PMOS-only hold switch has 8.4 kohm at 1.4 V, and the hold lagged 10.8 mV at 18 uA. A
  5 um NMOS half with its own inverter brings the lag below 1 mV.
* Switch channels made the trim steps 10 to 30% large. Switch widths now scale with the bit
  weight and the unit capacitors were reduced.
* Switch and buffer load added 0.3 to 0.6 pF; the fixed capacitors were reduced to land on
  the nominal C0.
* Unused trim capacitors floated behind open switches, and the whole macro had no
  operating point. Each trim bit now has an NMOS that parks its capacitor at VSS while the
  bit is clear.

Buffer
------

The buffer is a folded-cascode rail-to-rail stage whose PMOS pair's tail comes from VSW,
with a class-B push and pull boost; it is not yet the class-AB stage of the plan. Figures
from ``buffer`` at each corner: phase margin 75 to 77 degrees, error change 1.3 to 2.8 uV,
settling 93 to 122 ns, and 171 ns at the slow corner (still failing).

* A 60 um input pair returned 62 fC into the hold during integration (about 2%
  nonlinearity). The pair is 20 um by 0.5 um.
* After the hold swap at 375 ns the first cut was still slewing at 0 ns, and its input
  charge moved the next start level by 334 uV at 18 uA. A push clamp and a pull boost,
  and cascodes on the input pair biased from the tail, bring the dependence of an 18 uA
  reading on a previous 47 nA one to 375 uV (0.045%) and of a 47 nA reading on a previous
  18 uA one to 119 uV.
* Larger top sources drove FP2 into triode at the slow corner (31 to 63 uV of error
  change). They stayed at 28 uA and a cascode removes the pair's output conductance.
* A strong pull device made the output beat while tracking an 18 uA ramp. It was weakened
  to ten units.

Comparator and level shifters
-----------------------------

* A mirror-loaded comparator with 1 uA a stage took 46 to 70 ns, because its first stage
  sat at the rail. A 400 kohm rhigh across the load holds it near balance; with a 4 um by
  0.5 um pair and a 2 uA second stage it decides in 12 to 20 ns at every corner with 5 mV
  of overdrive (scratch runs).
* The 17 static trim bits first passed a kit buffer and the full 12-device level shifter.
  Those quiet devices doubled the control level's simulation time (108 s against 26 s for
  1.4 us). Static bits now drive a 6-device shifter directly; the control level alone takes
  56 s for the same run.

Control and the operating point
-------------------------------

* d_cosim holds its outputs at 0 through the operating point, before the control has been
  reset, so every switch was open and the cascode drains and integrators floated. The five
  lines that are on in reset (RV, SR, BA, HA, HB) now cross the bridge inverted and pass a
  kit inverter, so the operating point sees the reset state.
* With the level-shifter latches in the loop, gmin and source stepping still failed on the
  splitter's self-heating nodes. The benches hold the latch and gate nodes at their reset
  values with ``.ic`` while the first point is solved, then release them.
* At the slow and fast corners with zero input the operating point hung in gmin stepping for
  more than 8 minutes (only the 0.3 uA bias sink flows, 1 nA a unit, and the splitter's
  self-heating nodes start from NaN). The same deck at 50 nA converged in 27 s. With
  ``rshunt=1e12`` it converges in 26 s; the shunts leak about 2 pA from a 2.3 V node, 0.005%
  of Range 0's current at 50 nA and the same in the zero reading. Set for every bench, the
  same option sent the front end's operating points (ratio, trim) into minutes of gmin
  stepping, so only the whole-macro benches carry it, in their common sources.
* At the fast corner (-40 C) with zero input the transient stopped at 0.783 us with a time
  step of 6e-21 s in a splitter unit, at the 200 ns exchange of SI and SR. The level
  shifters break before they make, so the cascode drain floated for a few ns with about
  1 nA a unit. SI now opens at 225 ns, a cycle after SR closes; the same deck then ran
  cleanly to 1.4 us. trap integration, a larger gmin and a larger abstol did not help.
  This did not remove the cause: in the CI run the fast corner still stopped the same way,
  200 ns into a conversion (when the hold opens and SR closes), at 100 nA in convert
  (2.78 us) and at 7 mA in linearity (1.18 us). It is open under the function row.
* ngspice cuts trtol to 1 whenever XSPICE devices are present, which doubled the time
  points. The project runs with ``xtrtol=7``; the tolerance study below must confirm it.
* A deck that ran several transients with ``alterparam`` and ``reset`` lost its control on the
  third load of the circuit: d_cosim then reports 0 inputs and 0 outputs from Icarus and the
  switches freeze. Rows that need several runs (linearity, both step rows, start-up, power)
  are therefore command benches that start one ngspice process per run
  (``benches/points.py``), each a plain single-run deck.
* The Makefile first took PDK from the environment (sky130A) and netlisted every cell with
  missing symbols without failing. It now pins the kit and fails on a missing symbol.

First whole-macro results
-------------------------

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


Waveforms of the whole macro
----------------------------

We looked at the whole macro at tt over conversions 1 and 2 at 50 nA and at 5 mA (``waves``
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

Simulator tolerance (R7)
------------------------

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

Simulation rate and CPU plan (R8)
---------------------------------

The whole macro at tt, with the clock running, runs at about 50 s per simulated microsecond
at a 0.5 ns print step (3200 time points a microsecond, 77% of it in device evaluation) and at
about 25 s at the 5 ns print step that the whole-macro benches use, plus 10 to 30 s for the
operating point. trap instead of gear, reltol 2e-3 or trtol 10 changed the rate by less than
5%. The times below are wall time a run in the CI run started at 22:33, where eight runs shared
eight cores, so they are close to CPU time.

.. list-table::
   :header-rows: 1

   * - row (bench)
     - simulation a corner
     - minutes a corner
   * - function (convert)
     - one run of 19.4 us
     - 19 to 22
   * - nonlinearity (linearity)
     - 16 runs of 1.8 us, each from its operating point
     - 28 at tt and 29 at cold; one point at slow stalled in its operating point
   * - ratio_flatness (ratio)
     - 20 front-end operating points
     - 1 to 9
   * - trim (trim, 10 samples at tt)
     - 10 front-end decks a sample, each with an AC run and 4 operating points
     - 4 to 7 a sample; sample 3 stalled 30 minutes at -40 C
   * - step_high (two directions)
     - three runs of 1.8, 1.8 and 3.8 us
     - 6 to 7 a direction
   * - step_low (two directions), startup
     - three runs, the last 42 us
     - about 20 to 25 a run by the rate above; not finished when this was written
   * - loop, limit, buffer, noise, power
     - AC, .noise, DC, or two 2.6 us runs
     - 1 to 5 (runs on their own)

This adds to about 750 CPU-minutes for the whole configuration, about 95 minutes on 8 cores
with the planted fault's rerun of convert at tt: under the 120-minute limit, far from the
30-minute aim. Nearly half of it is step_low and start-up, whose 40 us can't be cut, and the
linearity points, whose operating points dominate. Reaching the aim needs a faster macro
(fewer PSP devices in the control and the references, or the model for the long records).
The slow corner's transients ran about 30 times slower than tt in the CI run (a 1.8 us
step_high run took 28 minutes). So that CI stays within two hours, every bench has a time
limit (``minutes`` in signoff/khoram.toml: convert 30, linearity 40, trim 30 a sample,
step_high 25, step_low and start-up 15, power 20), and a run that stalls in its operating
point is stopped after 20 minutes (linearity and power points), 45 minutes (step runs) or 15
minutes (trim decks). A bench stopped that way prints no figure. step_low and start-up, whose
42 us run takes about 20 minutes even at tt, therefore print none in CI until the macro
simulates faster.
