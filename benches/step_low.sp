* KHORAM decade step between 50 nA and 500 nA, up (stepdir 1) or down (-1)
.include spice/khoram.spice
.include benches/common/sources.inc

* The command bench runs zero input, the final current held from its operating point,
* and the step itself, read from 40 us after it.
.param stepdir=1
.param ifrom={stepdir > 0 ? 50n : 500n} ito={stepdir > 0 ? 500n : 50n}
.param ia={ifrom} ib={ito} tstep={tfirst+2*400n-50n} tlen={tstep+40u+3*400n+100n}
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
