* KHORAM waveforms over two conversions at one current, for the design notes and plots
.include spice/khoram.spice
.include benches/common/sources.inc
.param iinv=5u
Iin iin_s 0 {iinv}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(iin) v(xdut.xfe.base) v(xdut.xfe.na) v(xdut.xfe.nb) v(xdut.xfe.nc) v(xdut.xfe.d0) v(xdut.xfe.d1)
+ v(xdut.xr0.xint.int) v(xdut.xr1.xint.int) v(xdut.xr2.xint.int) v(xdut.xr0.xint.ha) v(xdut.xr0.xint.hb)
+ v(xdut.sel0) v(vout0) v(vout1) v(vout2) v(range0) v(range1) v(valid) v(ovr) i(vsense) i(vdd)
+ v(xdut.xr0.rail) v(xdut.xr0.vrstc) v(xdut.xr0.href) v(xdut.si_n) v(xdut.rv_n)
tran 0.5n 1.4u
wrdata waves.dat v(iin) v(xdut.xfe.base) v(xdut.xfe.na) v(xdut.xfe.nb) v(xdut.xfe.nc) v(xdut.xfe.d0) v(xdut.xfe.d1)
+ v(xdut.xr0.xint.int) v(xdut.xr1.xint.int) v(xdut.xr2.xint.int) v(xdut.xr0.xint.ha) v(xdut.xr0.xint.hb)
+ v(xdut.sel0) v(vout0) v(vout1) v(vout2) v(range0) v(range1) v(valid) v(ovr) i(vsense) i(vdd)
+ v(xdut.xr0.rail) v(xdut.xr0.vrstc) v(xdut.xr0.href) v(xdut.si_n) v(xdut.rv_n)

.endc
.end
