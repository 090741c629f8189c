* KHORAM whole-macro conversion staircase through all three ranges
.include spice/khoram.spice
.include benches/common/sources.inc

* STAIRCASE
* Zero, then 100 nA, 5 uA, 50 uA, 200 uA, 1 mA, 5 mA and back down, 4 conversions a level.
* Steps land 50 ns before a conversion starts, with 10 ns edges.
* tour=1 (make convert) is a shorter staircase through every range, up and back down, with
* three conversions a level
.param tour=0
.param tc0={tfirst} tl={tour ? 3*400n : 4*400n}
.param i2={tour ? 50u : 5u} i3={tour ? 5m : 50u} i4={tour ? 50u : 200u} i5={tour ? 100n : 1m}
Iin iin_s 0 pwl(0 0
+ {tc0+1*tl-50n} 0     {tc0+1*tl-40n} 100n
+ {tc0+2*tl-50n} 100n  {tc0+2*tl-40n} {i2}
+ {tc0+3*tl-50n} {i2}  {tc0+3*tl-40n} {i3}
+ {tc0+4*tl-50n} {i3}  {tc0+4*tl-40n} {i4}
+ {tc0+5*tl-50n} {i4}  {tc0+5*tl-40n} {i5}
+ {tc0+6*tl-50n} {i5}  {tc0+6*tl-40n} 5m
+ {tc0+7*tl-50n} 5m    {tc0+7*tl-40n} 1m
+ {tc0+8*tl-50n} 1m    {tc0+8*tl-40n} 200u
+ {tc0+9*tl-50n} 200u  {tc0+9*tl-40n} 50u
+ {tc0+10*tl-50n} 50u  {tc0+10*tl-40n} 5u
+ {tc0+11*tl-50n} 5u   {tc0+11*tl-40n} 100n)

.csparam tstop={tfirst+(tour ? 6 : 12)*tl}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout0) v(vout1) v(vout2) v(range0) v(range1) v(valid) v(ovr) i(vsense)
* A 5 ns print step lets ngspice stretch its steps between clock edges, which halves
* the time points; the design notes record what it costs in accuracy.
tran 5n $&tstop
wrdata convert.dat v(vout0) v(vout1) v(vout2) v(range0) v(range1) v(valid) v(ovr) i(vsense)
.endc
.end
