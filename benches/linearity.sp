* KHORAM nonlinearity at 13 log-spaced currents from 50 nA to 5 mA, and at 7 and 9 mA
.include spice/khoram.spice
.include benches/common/sources.inc

* Each current from its own operating point; the fourth conversion is read
.param iinv=0
Iin iin_s 0 {iinv}
.csparam tstop={tfirst+5*400n}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout0) v(vout1) v(vout2) v(range0) v(range1) v(valid) v(ovr) i(vsense)
let k = 0
foreach current 0 50n 130.5n 340.6n 889.1n 2.321u 6.058u 15.81u 41.27u 107.7u 281.2u 734.1u 1.916m 5m 7m 9m
  alterparam iinv=$current
  reset
  tran 0.5n $&tstop
  set file = linearity_{$&k}.dat
  wrdata $file v(vout0) v(vout1) v(vout2) v(range0) v(range1) v(valid) v(ovr) i(vsense)
  let k = k + 1
end
.endc
.end
