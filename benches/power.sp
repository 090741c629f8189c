* KHORAM power from every supply and IREF over 4 conversions at one current
.include spice/khoram.spice
.include benches/common/sources.inc

.param iinv=50n
Iin iin_s 0 {iinv}
.csparam tstop={tfirst+6*400n}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vdd) i(vddd) v(iref) i(vsense) v(valid)
* A 5 ns print step lets ngspice stretch its steps between clock edges, which halves
* the time points; the design notes record what it costs in accuracy.
tran 5n $&tstop
wrdata out.dat i(vdd) i(vddd) v(iref) i(vsense) v(valid)
.endc
.end
