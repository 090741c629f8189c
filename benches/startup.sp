* KHORAM start-up: supplies and IREF ramped from zero with 50 nA applied
.include spice/khoram.spice
.include benches/common/sources.inc

* The command bench runs zero input and 50 nA from their operating points, then the ramp:
* 2 us to full supply (90% at 1.8 us) with RST_N released at 3 us, read from 41.8 us on.
.param iinv=50n tlen={1.8u+40u+4*400n}
Iin iin_s 0 {iinv}
.csparam tstop={tlen}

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
