* KHORAM whole macro at the trim currents, then through a 5 mA to 500 uA step
.include spice/khoram.spice
.include benches/common/sources.inc

* LEVELS
* Zero input for six conversions, then 2 and 10 uA (Range 0 to 1 overlap) and 32 and 160 uA
* (Range 1 to 2 overlap), four conversions each. With withstep=1 the run goes on to 5 mA for four
* conversions and 500 uA for six. The codes come in as t1code, k1code, t2code and k2code.
* Each step lands 30 ns before its conversion starts, after the last read point of the level
* before, so that no reading is taken while the input moves.
.param withstep=1 nzero=6 nlevel=4 ntail=6 tl=400n
.param ta={tfirst+nzero*tl} tb={ta+nlevel*tl} tc={tb+nlevel*tl} td={tc+nlevel*tl}
.param te={td+nlevel*tl} tf={te+nlevel*tl}
.param ihigh={withstep ? 5m : 160u} ilow={withstep ? 500u : 160u}
Iin iin_s 0 pwl(0 0 {ta-30n} 0 {ta-20n} 2u {tb-30n} 2u {tb-20n} 10u
+ {tc-30n} 10u {tc-20n} 32u {td-30n} 32u {td-20n} 160u
+ {te-30n} 160u {te-20n} {ihigh} {tf-30n} {ihigh} {tf-20n} {ilow})
.csparam tstop={withstep ? tf+ntail*tl : te}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout0) v(vout1) v(vout2) v(range0) v(range1) v(valid) v(ovr) i(vsense) v(xdut.rv_n) v(xdut.xr0.xint.int) v(xdut.xr1.xint.int) v(xdut.xr2.xint.int)
tran 5n $&tstop
* integrator and last hold capacitor draws, which the decomposed point must share
let draw0 = @c.xdut.xr0.xint.xci.c1[scale]
let draw1 = @c.xdut.xr1.xint.xci.c1[scale]
let draw2 = @c.xdut.xr2.xint.xci.c1[scale]
let draw3 = @c.xdut.xr2.xint.xchb.c1[scale]
echo macro draws $&draw0 $&draw1 $&draw2 $&draw3
wrdata out.dat v(vout0) v(vout1) v(vout2) v(range0) v(range1) v(valid) v(ovr) i(vsense) v(xdut.rv_n) v(xdut.xr0.xint.int) v(xdut.xr1.xint.int) v(xdut.xr2.xint.int)
.endc
.end
