* KHORAM clamp and threshold margins: one current from its operating point
.include spice/khoram.spice
.include benches/common/sources.inc

* The command bench sets iinv for each point; the third conversion's capture is judged
.param iinv=12u
Iin iin_s 0 {iinv}
.csparam tstop={tfirst+3*400n}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.sel0) v(xdut.sel1) v(xdut.sel2) v(xdut.vth) v(xdut.xfe.d0) v(xdut.xfe.d1) v(valid)
tran 5n $&tstop
wrdata out.dat v(xdut.sel0) v(xdut.sel1) v(xdut.sel2) v(xdut.vth) v(xdut.xfe.d0) v(xdut.xfe.d1) v(valid)
.endc
.end
