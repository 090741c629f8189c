* KHORAM dump current against cascode current from 50 nA to 20 uA
* The blocks of the front end are placed one by one, without the input amplifier, so that
* the bases can be driven directly and each dump's emitter current probed.

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Ibc vdd ibc 2u
Ibl0 vdd ibl0 2u
Ibl1 vdd ibl1 2u
Vx vx 0 0.25

* BASE DRIVE
* Newton finds no operating point with the input current forced into the emitters through
* the input loop, so the bases are driven open loop. A diode-connected unit outside the
* splitter carries a 273rd of the sweep's current, from 0.2 to 22 uA in 2.3% steps, and sets
* the bases above VX. The emitters sit at VX, and the post script judges every point from
* 50 nA to 20 uA of input, with the 0.3 uA bias sink, by its measured emitter current.
Vpoint point 0 0
Bunit 0 unit i={0.2u / 273} * pow(10, v(point) / 100)
Xunit unit unit 0 0 npn13G2 Nx=1
Ebase base vx unit 0 1
Vemit iin vx 0

* CASCODE DRAINS, at the integrators' mid-swing
Vo0 out0 0 1.9
Vo1 out1 0 1.9
Vo2 out2 0 1.9

* FRONT END
Xsplit iin base out0 out1 out2 vg vgd d0 d1 na nb nc vdd 0 splitter
Xrep base vg vgd vl ibc vdd 0 casbias
Xlim0 na vl d0 ibl0 vdd 0 limamp
Xlim1 nb vl d1 ibl1 vdd 0 limamp
Xdet0 d0 cl0 vdd vddd 0 clampdet
Xdet1 d1 cl1 vdd vddd 0 clampdet

.nodeset v(unit)=0.6 v(na)=0.95 v(nb)=0.95 v(nc)=0.95 v(vg)=1.8 v(vl)=0.9 v(d0)=0 v(d1)=0
.nodeset v(xlim0.x)=3.29 v(xlim0.x1)=2.13 v(xlim0.tail)=0.26 v(xlim1.x)=3.30 v(xlim1.x1)=2.12 v(xlim1.tail)=0.31

* gmin stays at its default 1e-12 S, because below it the dummy units on VSS leave the matrix
* singular. Across the off dump's reverse-biased base-emitter junction it adds about 1 pA to
* the dump current, which is counted as leakage.
.option reltol=1e-5 abstol=1e-14 itl1=400 itl2=400

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save all @q.xsplit.xqd0.qnpn13g2[ie] @q.xsplit.xqd1.qnpn13g2[ie]
dc vpoint 0 205 1
wrdata sweep i(vemit) i(vo0) i(vo1) @q.xsplit.xqd0.qnpn13g2[ie] @q.xsplit.xqd1.qnpn13g2[ie]
.endc
.end
