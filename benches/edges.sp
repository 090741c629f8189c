* KHORAM whole-macro staircase at the range edges and at the top of Range 2
.include spice/khoram.spice
.include benches/common/sources.inc

* STAIRCASE
* Zero for two conversions, then 15.8 uA, 281 uA, 8.5 mA, 9.0 mA and 9.5 mA, 12 conversions
* a level, so that ten are judged from the third. Steps land 50 ns before a conversion starts,
* with 10 ns edges.
* The run starts from the zero-input operating point, the one that converges at every corner,
* while whole-macro points at 12 uA and 9 mA have failed at slow and cold. The levels only rise,
* because a stop of the convert staircase at the fast corner (single runs of 2026-12-22) came after a downward step
* (1 mA to 200 uA), and a falling step is also where a clamp flag is slow to clear. Rising,
* the staircase crosses Range 0's clamp once, by the smallest step that can (15.8 to 281 uA).
.param tc0={tfirst+2*400n} tl={12*400n}
Iin iin_s 0 pwl(0 0
+ {tc0+0*tl-50n} 0      {tc0+0*tl-40n} 15.8u
+ {tc0+1*tl-50n} 15.8u  {tc0+1*tl-40n} 281u
+ {tc0+2*tl-50n} 281u   {tc0+2*tl-40n} 8.5m
+ {tc0+3*tl-50n} 8.5m   {tc0+3*tl-40n} 9m
+ {tc0+4*tl-50n} 9m     {tc0+4*tl-40n} 9.5m)

.csparam tstop={tc0+5*tl}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout0) v(vout1) v(vout2) v(range0) v(range1) v(valid) v(ovr) i(vsense)
tran 5n $&tstop
wrdata edges.dat v(vout0) v(vout1) v(vout2) v(range0) v(range1) v(valid) v(ovr) i(vsense)
.endc
.end
