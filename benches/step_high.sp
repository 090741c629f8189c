* KHORAM decade step between 500 uA and 5 mA, up (stepdir 1) or down (-1)
.include spice/khoram.spice
.include benches/common/sources.inc

* The command bench runs zero input, the final current held from its operating point,
* and the step itself, which lands 50 ns before conversion 2 starts.
.param stepdir=1
.param ifrom={stepdir > 0 ? 500u : 5m} ito={stepdir > 0 ? 5m : 500u}
.param ia={ifrom} ib={ito} tstep={tfirst+2*400n-50n} tlen={tfirst+9*400n}
Iin iin_s 0 pwl(0 {ia} {tstep} {ia} {tstep+10n} {ib})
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
