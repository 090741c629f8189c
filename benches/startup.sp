* KHORAM start-up: supplies and IREF ramped from zero with 50 nA applied
.include spice/khoram.spice
.include benches/common/sources.inc

* Runs: zero input and 50 nA held from their operating points (the references), then
* the ramp, 2 us to full supply (90% at 1.8 us) with RST_N released at 3 us.
.param iinv=0
Iin iin_s 0 {iinv}
.csparam tshort={tfirst+4*400n}
.csparam tstop={1.8u+40u+4*400n}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout0) v(vout1) v(vout2) v(range0) v(range1) v(valid) v(ovr) i(vsense)
alterparam iinv=0
reset
tran 0.5n $&tshort
wrdata step_zero.dat v(vout0) v(vout1) v(vout2) v(range0) v(range1) v(valid) v(ovr) i(vsense)
alterparam iinv=50n
reset
tran 0.5n $&tshort
wrdata step_final.dat v(vout0) v(vout1) v(vout2) v(range0) v(range1) v(valid) v(ovr) i(vsense)
alterparam ramp0=0
alterparam tramp=2u
alterparam trel=3u
reset
tran 0.5n $&tstop
wrdata step_run.dat v(vout0) v(vout1) v(vout2) v(range0) v(range1) v(valid) v(ovr) i(vsense)
.endc
.end
