* KHORAM decade step between 500 uA and 5 mA, up (stepdir 1) or down (-1)
.include spice/khoram.spice
.include benches/common/sources.inc

* Runs: zero input, the final current held from its operating point, then the step
* itself, which lands 50 ns before conversion 2 starts.
.param stepdir=1
.param ifrom={stepdir > 0 ? 500u : 5m} ito={stepdir > 0 ? 5m : 500u}
.param ia=0 ib=0 tstep={tfirst+2*400n-50n}
Iin iin_s 0 pwl(0 {ia} {tstep} {ia} {tstep+10n} {ib})
.csparam tstop={tfirst+9*400n}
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
tran 0.5n $&tstop
wrdata step_zero.dat v(vout0) v(vout1) v(vout2) v(range0) v(range1) v(valid) v(ovr) i(vsense)
alterparam ia=$&ito
alterparam ib=$&ito
reset
tran 0.5n $&tstop
wrdata step_final.dat v(vout0) v(vout1) v(vout2) v(range0) v(range1) v(valid) v(ovr) i(vsense)
alterparam ia=$&ifrom
alterparam ib=$&ito
reset
tran 0.5n $&tstop
wrdata step_run.dat v(vout0) v(vout1) v(vout2) v(range0) v(range1) v(valid) v(ovr) i(vsense)
.endc
.end
