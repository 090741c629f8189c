* KHORAM nonlinearity point: one current from its operating point
.include spice/khoram.spice
.include benches/common/sources.inc

* The command bench sets iinv for each of 13 log-spaced currents, zero, 7 and 9 mA
.param iinv=50n
Iin iin_s 0 {iinv}
.csparam tstop={tfirst+4*400n}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout0) v(vout1) v(vout2) v(range0) v(range1) v(valid) v(ovr) i(vsense)
* A 5 ns print step lets ngspice stretch its steps between clock edges, which halves
* the time points; the design notes record what it costs in accuracy.
tran 5n $&tstop
wrdata out.dat v(vout0) v(vout1) v(vout2) v(range0) v(range1) v(valid) v(ovr) i(vsense)
.endc
.end
