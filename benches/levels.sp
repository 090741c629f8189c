* KHORAM front-end levels, collector-emitter voltages and integrator floors at 20 uA, 5 mA and 9 mA
* The blocks of the front end are placed one by one, without the input amplifier, so that
* the bases can be driven directly.

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Ibc vdd ibc 2u
Ibl0 vdd ibl0 2u
Ibl1 vdd ibl1 2u
Vx vx 0 0.25

* VRST
* The bias cell runs beside the front end from the bench's 10 uA reference. Its VREFQ, which
* every range's VRST copy follows, is taken as VRST. Its current outputs run into fixed levels.
Iref 0 iref 10u
XBIAS iref bvx bvth vref bvsw bba bbc bbl0 bbl1 bbb0 bbb1 bbb2 bbk0 bbk1 bbk2
+ bbv0 bbv1 bbv2 bbv3 bbv4 bbv5 bbv6 bbv7 bbv8 vrefq btmr btap btap vdd 0 bias
Vba bba 0 1
Vbc bbc 0 1
Vbl0 bbl0 0 1
Vbl1 bbl1 0 1
Vbb0 bbb0 0 1
Vbb1 bbb1 0 1
Vbb2 bbb2 0 1
Vbk0 bbk0 0 1
Vbk1 bbk1 0 1
Vbk2 bbk2 0 1
Vbv0 bbv0 0 0.8
Vbv1 bbv1 0 0.8
Vbv2 bbv2 0 0.8
Vbv3 bbv3 0 0.8
Vbv4 bbv4 0 0.8
Vbv5 bbv5 0 0.8
Vbv6 bbv6 0 0.8
Vbv7 bbv7 0 0.8
Vbv8 bbv8 0 0.8

* BASE DRIVE
* Newton finds no operating point with the input current forced into the emitters through
* the input loop, so the bases are driven open loop. A diode-connected unit outside the
* splitter carries a 273rd of the sweep's current, from 10 uA to 11 mA in 2.3% steps, and
* sets the bases above VX. The emitters sit at VX, and the post script reads every level at
* the measured emitter current.
Vpoint point 0 0
Bunit 0 unit i={10u / 273} * pow(10, v(point) / 100)
Xunit unit unit 0 0 npn13G2 Nx=1
Ebase base vx unit 0 1
Vemit iin vx 0

* CASCODE DRAINS
Vdrain vd 0 1.9
Vo0 vd out0 0
Vo1 vd out1 0
Vo2 vd out2 0

* FRONT END
Xsplit iin base out0 out1 out2 vg vgd d0 d1 na nb nc vdd 0 splitter
Xrep base vg vgd vl ibc vdd 0 casbias
Xlim0 na vl d0 ibl0 vdd 0 limamp
Xlim1 nb vl d1 ibl1 vdd 0 limamp
Xdet0 d0 cl0 vdd vddd 0 clampdet
Xdet1 d1 cl1 vdd vddd 0 clampdet

.nodeset v(unit)=0.7 v(na)=1.0 v(nb)=1.0 v(nc)=1.0 v(vg)=1.85 v(vl)=0.99 v(d0)=0 v(d1)=0
.option itl1=400 itl2=400

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save all @q.xsplit.xqd0.qnpn13g2[ie] @q.xsplit.xqd1.qnpn13g2[ie]

* LEVELS FROM 10 uA TO 11 mA, DRAINS AT MID-SWING
dc vpoint 0 305 1
wrdata levels i(vemit) v(iin) v(base) v(na) v(nb) v(nc) v(vrefq) i(vo0) i(vo1) i(vo2)
meas dc at9m find v(point) when i(vemit)=9m
meas dc at20u find v(point) when i(vemit)=20u

* DRAINS FALLING FROM 2.4 TO 0.9 V AT 9 mA AND AT 20 uA
alter vpoint dc = $&at9m
dc vdrain 2.4 0.9 -2m
wrdata drain9m i(vemit) v(vd) v(na) v(nb) v(nc) i(vo0) i(vo1) i(vo2)
+ @q.xsplit.xqd0.qnpn13g2[ie] @q.xsplit.xqd1.qnpn13g2[ie]
setplot dc1
alter vpoint dc = $&at20u
dc vdrain 2.4 0.9 -2m
wrdata drain20u i(vemit) v(vd) v(na) v(nb) v(nc) i(vo0) i(vo1) i(vo2)
+ @q.xsplit.xqd0.qnpn13g2[ie] @q.xsplit.xqd1.qnpn13g2[ie]
.endc
.end
