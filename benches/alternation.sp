* KHORAM whole-macro hold alternation at the bottom of each range
.include spice/khoram.spice
.include benches/common/sources.inc

* LEVELS
* Zero for nzero conversions, 50 nA (Range 0), zero again for nmid, then 24 uA (Range 1) and
* 380 uA (Range 2), each just above 1.3 times the trip point below it, for nlevel conversions.
* Seven a level leave five judged after the first two, three on one hold and two on the other,
* so a start level that still moves linearly shifts the two means alike. The zero-input level
* on both sides of 50 nA takes the start level's drift out of that small reading. Steps land
* 50 ns before a conversion starts, with 10 ns edges.
.param nzero=6 nmid=3 nlevel=7 tl=400n
.param t1={tfirst+nzero*tl} t2={t1+nlevel*tl} t3={t2+nmid*tl} t4={t3+nlevel*tl}
Iin iin_s 0 pwl(0 0
+ {t1-50n} 0     {t1-40n} 50n
+ {t2-50n} 50n   {t2-40n} 0
+ {t3-50n} 0     {t3-40n} 24u
+ {t4-50n} 24u   {t4-40n} 380u)

.csparam tstop={t4+nlevel*tl}

* probe=1 also writes each range's references, integrator and holds to probe.dat
.param probe=0
.csparam probe={probe}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout0) v(vout1) v(vout2) v(range0) v(range1) v(valid) v(ovr) v(xdut.ba_n) i(vsense)
if probe > 0
  save v(xdut.vrefq)
  save v(xdut.xr0.vrstc) v(xdut.xr0.href) v(xdut.xr0.rail) v(xdut.xr0.xint.int) v(xdut.xr0.xint.ha) v(xdut.xr0.xint.hb)
  save v(xdut.xr1.vrstc) v(xdut.xr1.href) v(xdut.xr1.rail) v(xdut.xr1.xint.int) v(xdut.xr1.xint.ha) v(xdut.xr1.xint.hb)
  save v(xdut.xr2.vrstc) v(xdut.xr2.href) v(xdut.xr2.rail) v(xdut.xr2.xint.int) v(xdut.xr2.xint.ha) v(xdut.xr2.xint.hb)
end
* A 5 ns print step, as in the conversion staircase
tran 5n $&tstop
wrdata alternation.dat v(vout0) v(vout1) v(vout2) v(range0) v(range1) v(valid) v(ovr) v(xdut.ba_n) i(vsense)
if probe > 0
  wrdata probe.dat v(xdut.vrefq) v(xdut.xr0.vrstc) v(xdut.xr0.href) v(xdut.xr0.rail) v(xdut.xr0.xint.int) v(xdut.xr0.xint.ha) v(xdut.xr0.xint.hb) v(xdut.xr1.vrstc) v(xdut.xr1.href) v(xdut.xr1.rail) v(xdut.xr1.xint.int) v(xdut.xr1.xint.ha) v(xdut.xr1.xint.hb) v(xdut.xr2.vrstc) v(xdut.xr2.href) v(xdut.xr2.rail) v(xdut.xr2.xint.int) v(xdut.xr2.xint.ha) v(xdut.xr2.xint.hb)
end
.endc
.end
