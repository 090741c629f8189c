Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it:
headroom, range, stability and start-up at the worst corner with real loads, the control's
sequences, and the CPU time of the longest run. Each finding below comes with its failing
case, the fix taken into the plan and the test or run that covers it. A second reading of the
plan and the specification added the last two cases. Figures that the tests produce are in
``spec/table.md`` after a run and in the README's table of results.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 32

   * - 
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A shared reset reference takes 1.07 pC and 7.5 uA more at 10 uA than at 2 uA, so the
       0 to 1 trim increment reads a ratio of 11.1 instead of 16, and a 5 mA to 500 uA step
       leaves 3 mV in the third conversion.
     - fatal
     - No start-level node is shared between ranges or carries cascode current. Each range has
       its own steering rail, VRST copy and hold reference (followers in ``range.spice``), the
       integrator resets to the rail and then to its copy for the last 25 ns, and the two
       holds alternate.
     - Row ``start_level`` from ``startlevel``: whole macro at the trim currents and through
       the 5 mA to 500 uA step, start levels logged at every conversion. Missed at tt (6.0%
       against 0.05%, pending). Covered in part by ``trim`` and ``step_high``.
   * - R2
     - A dump base fixed where it catches node A under 8.44 mA leaves the dump taking 3.5% to
       46% of Range 0's current in normal operation.
     - fatal
     - A limit amplifier per dump (``limamp``) compares its node with a replica level in every
       phase and drives the dump fully off below about 1.25 times the clamp current.
     - ``limit`` bench (phase margin of each limit loop); row ``dump_leakage`` (pending): DC
       bench from 50 nA to 20 uA printing dump over cascode current.
   * - R3
     - A complementary buffer input with VRST fixed near 2.3 V hands over among the small
       readings at 3.1 to 3.4 V, leaving 1.7% to 10% after the Range 0 fit.
     - fatal
     - The PMOS pair's tail comes from the fixed VSW reference (1.45 V), so only the NMOS pair
       works above 1.7 V.
     - ``buffer`` bench prints ``err_change_uv`` over 2.15 to 2.3 V at each corner's supply;
       the trim bench checks 3.0 V.
   * - R4
     - Latching at 225 ns on a ramping node moves the switch points, and 9 mA sets OVR at the
       fast corner.
     - serious
     - Comparators judge the hold frozen at 200 ns, the cascode is steered to its rail at
       200 ns, and C2 is 2.75 times C0.
     - ``convert`` staircase; ``edges`` staircase at the fast corner at 15.8 uA, 281 uA, 8.5,
       9.0 and 9.5 mA, row ``range_edges``.
   * - R5
     - At 9 mA and the slow corner the splitter needs 34 uA of base current and the dump 39 to
       53 uA, against 30 uA taken at cold.
     - serious
     - 45 uA of base drive and 70 uA of dump 0 drive, from follower outputs.
     - ``loop`` at 9 mA at every corner; row ``drive_9ma`` (pending): operating point at 9 mA
       printing each drive's output current.
   * - R6
     - Alpha drift and avalanche at 1.1 V of collector-base voltage leave 1.5% at 50 nA after a
       least-squares fit.
     - serious
     - Minimax fit of the worst % of reading, cascode replica referenced to the bases.
     - ``linearity`` bench (minimax fit in ``meas/figures.py``); row ``splitter_alpha``
       (pending).
   * - R7
     - ngspice's default reltol allows 2.3 mV against a 22 uV requirement at 50 nA.
     - serious
     - Benches that judge a 50 nA reading or a trim increment run at tolerances that a
       tenfold tighter run moves by less than 2 uV.
     - Tolerance study recorded in the design notes (pending until run).
   * - R8
     - At a guessed 15 s/us the rows need about 260 CPU-minutes.
     - serious
     - Measure the macro's rate, keep a CPU table per row, start long runs from the operating
       point.
     - Rate and CPU table in the design notes; CI prints each configuration's wall time.
   * - R9
     - Sampling kTC needs a hold near 70% of C0, and the buffer's noise on 2 pF exceeds the
       line budgeted for it.
     - serious
     - Holds that track the whole integration, a 0.29 fC buffer line, 20 pF on each VRST copy.
     - ``noise`` bench prints each term.
   * - R10
     - At 9 mA, cascode 1 carries 28 times its clamp current and node B falls 0.3 to 0.45 V.
     - minor
     - Range 1 gets its own dump and limit amplifier.
     - ``limit`` bench; row ``node_b_9ma`` (pending).
   * - R11
     - Collectors 0.5 V above the bases leave 0.4 V of Range 2 swing at cold and 9 mA.
     - serious
     - VX 0.25 V, collector-base 0.1 to 0.3 V, cascode saturation at most 0.15 V, C2 = 2.75 C0.
     - Row ``levels`` (pending): operating point at 9 mA and 20 uA printing nodes and swing.
   * - R12
     - A folded cascode strong enough for the base current crosses over at tens of MHz with
       the bare base node.
     - serious
     - A first stage of a few uS into about 10 pF, then a follower for the base current.
     - ``loop`` bench at seven currents.
   * - R13
     - A two-stage Miller buffer driving 2 pF gives about 0.5 fC alone.
     - serious
     - Bandwidth set at the buffer output.
     - ``noise`` bench, buffer term at 125 C; ``buffer`` bench settling.
   * - R14
     - 10 milliohm of emitter wiring or a 0.05 K gradient from the dumps moves Range 2's share
       by 0.2% to 0.5% at 5 mA; a capacitance-only extraction can't show it.
     - serious
     - Emitters strapped from the centre, dumps outside the array.
     - The drawn core (``layout/splitter.tcl``): hand estimates in the design notes (Range 2's
       unit 0.94 milliohm below the array mean, -4.7 uV at 5 mA; the dumps' heat 0.002 to
       0.009%), and the ``splitter`` configuration's ratio_flatness row on the extraction.
   * - S1
     - Two hold references 3 mV apart make alternate Range 0 readings at 50 nA differ by 16%.
     - serious
     - Both holds of a range reset from one shared reference (``HREF`` of ``range.spice``).
     - Row ``hold_alternation`` from ``alternation`` (pending, 5.58% at tt, sample 1):
       fixed-seed mismatch run comparing odd and even readings at the bottom of each range.
   * - S2
     - VALID held high until its next update covers the time after 375 ns, when the buffer
       follows the next integration.
     - serious
     - VALID is high only in cycle 14, and stays low after reset until a hold has had its full
       reset and a conversion.
     - Row ``valid_window``: the Icarus reset test checks VALID at every cycle of five
       conversions, both edges and the first conversion after reset. The analog benches
       read at VALID's rising edge.
   * - R15
     - The clean CI run took 6578 s of 7200; slow ran about 30 times slower than tt; the fast
       corner stopped with a 6e-21 s step 200 ns into a conversion.
     - fatal
     - Rate work (clock, level shifters, held nodes, merged devices), the limit amplifier's slew
       fixed at the fast stop's cause, starting values for the reference; the slow corner's
       cost traced to the self-heating nodes' factorisation.
     - Rate table and CPU table in the design notes; the Makefile prints each configuration's wall
       time and .ci/run the CPU time; row function at every corner.
   * - R16
     - Followers with a 4 uA class-A sink: the rail spikes to 2.68 V at each exchange, the VRST
       copy recovers over 0.6 us, step_high misses by 31%.
     - fatal
     - Rail, VRST copy and hold reference per range that sink and source their peak step
       (``vrail``, ``vrail2``, ``vcopy``, ``vbuf``), the copy slow onto 150 pF.
     - Row ``reference_margin`` (``refs`` bench, every corner); start-level recovery figures of
       ``benches/refs_range.py`` (block run, pending as a row); step_high (not in CI).
   * - R17
     - At cold the Range 0 limit holds the cascode so low that a clamped range does not trip its
       comparator: 8 wrong conversions.
     - serious
     - Clamp flagged from the dump base (``clampdet``) and read in the comparators' window; the
       control moves past a tripped or clamped range.
     - Row ``clamp_margins`` (``margins`` bench, every corner); function; row
       ``first_conversions``.
   * - R18
     - VREF is IREF times rppd: 2.58 V at slow against a 2.7 V supply.
     - serious
     - Brokaw bandgap of npn13G2 scaled by rppd ratios for VRST, VX, VTH and VSW.
     - Rows ``vrst_low``, ``vrst_high``, ``vrst_headroom`` and ``reference_startup`` (``refs``
       bench).
   * - R19
     - The buffer's class-B boost settles in 171 ns at slow.
     - serious
     - Class-AB buffer with a defined quiescent current and its bandwidth set at its output.
     - Rows buffer_settling and buffer_margin at every corner; the planted fault
       ``obuf_cout_digit``.
   * - R20
     - Noise estimate 1.14 fC against 0.5 fC.
     - serious
     - A slow, quiet VRST copy; the buffer's bandwidth set at its output; the front end's term
       still open.
     - Row noise, each term printed (0.830 fC: front end 0.762).
   * - R21
     - Cascode 0 carries 1.29 to 1.32 times its clamp current at the onset.
     - minor
     - Open; the clamp flag (R17) keeps the range decision independent of it.
     - Rows clamp_margins and limit_margin.
   * - R22
     - The trim bench's readings are decomposed, not taken on the path the tester reads.
     - serious
     - A whole-macro transient at the trim currents with the task's codes.
     - Row ``trim_path`` from ``trimpath``: the trim task's codes for a mismatch sample, then
       the whole macro at the trim currents. Missed at tt (pending).
   * - R23
     - The first conversion after a step carries a wrong range with VALID high.
     - serious
     - The clamp flag (R17).
     - Row ``first_conversions`` from ``convert`` (2 at tt, pending); row ``hold_alternation``
       from ``alternation`` (5.58% at tt, pending).
   * - R24
     - Leaf cells drawn as device grids without wires.
     - minor
     - Cells redrawn with wires as reworked: inamp, cmp, the three integrators, lshift, clampdet,
       and the new reference cells and buffer. limamp and casbias remain (pending).
     - None in CI; read at review.
   * - R25
     - At 25 s/us the configuration needs about 595 CPU-minutes.
     - fatal
     - Rate first (R15); rows that do not fit stay out of CI and on the pending list with the CPU
       table.
     - Rate and CPU table in the design notes; CPU time printed by .ci/run.
   * - R26
     - With a level threshold alone the window at -40 C is about 5 mV.
     - serious
     - Clamp flag from the dump base, so the threshold only catches the floor.
     - Row clamp_margins at every corner.
   * - R27
     - Range 2 sets OVR at 9 mA at fast.
     - serious
     - Range 2's margin below its threshold at 9 mA is part of the margins bench.
     - Row clamp_margins; row range_edges (OVR low at 8.5 and 9.0 mA at fast).
   * - R28
     - The VRST copy can't be both fast and quiet.
     - serious
     - The rail takes the reading-dependent charge; the copy sees only the final step and is slow
       onto 150 pF. The incoming hold joins the integrator at 325 ns, while the integrator is
       still on its rail, so the charge its switch takes no longer comes from the copy.
     - Noise row's VRST term (0.063 fC); final-step kick in ``benches/refs_range.py`` (block run)
       and whole-macro start levels (design notes, *Start levels and the final step*), pending
       as a row.
   * - R29
     - The first revision's noise lines add to 0.506 fC.
     - serious
     - Lines rebalanced: buffer 0.27, emitter node 0.15, copy 0.10 fC.
     - Row noise, each term printed against its line.
