* KHORAM power from every supply and IREF over 4 conversions at 50 nA and at 5 mA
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
let k = 0
foreach current 50n 5m
  alterparam iinv=$current
  reset
  tran 0.5n $&tstop
  set file = power_{$&k}.dat
  wrdata $file i(vdd) i(vddd) v(iref) i(vsense) v(valid)
  let k = k + 1
end
.endc
.end
