* KHORAM decade step between 50 nA and 500 nA, up (stepdir 1) or down (-1)
.include spice/khoram.spice
.include benches/common/sources.inc

* Runs: zero input, the final current held from its operating point (both over 6
* conversions), then the step itself, read from 40 us after it.

.param stepdir=1
.param ifrom={stepdir > 0 ? 50n : 500n} ito={stepdir > 0 ? 500n : 50n}
.param ia=0 ib=0 tstep={tfirst+2*400n-50n}
Iin iin_s 0 pwl(0 {ia} {tstep} {ia} {tstep+10n} {ib})
.csparam tstop={tstep+40u+3*400n+100n}
.csparam tshort={tfirst+4*400n}
.csparam ifrom={ifrom}
.csparam ito={ito}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout0) v(vout1) v(vout2) v(range0) v(range1) v(valid) v(ovr) i(vsense)
alterparam ia=0
alterparam ib=0
reset
tran 0.5n $&tshort
wrdata step_zero.dat v(vout0) v(vout1) v(vout2) v(range0) v(range1) v(valid) v(ovr) i(vsense)
alterparam ia=$&ito
alterparam ib=$&ito
reset
tran 0.5n $&tshort
wrdata step_final.dat v(vout0) v(vout1) v(vout2) v(range0) v(range1) v(valid) v(ovr) i(vsense)
alterparam ia=$&ifrom
alterparam ib=$&ito
reset
tran 0.5n $&tstop
wrdata step_run.dat v(vout0) v(vout1) v(vout2) v(range0) v(range1) v(valid) v(ovr) i(vsense)
.endc
.end
