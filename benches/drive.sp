* KHORAM base and dump drives at 9 mA against the most that each can deliver
* The blocks of the front end are placed one by one, so that each drive has its own ammeter.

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
* splitter carries a 273rd of the sweep's current, from 1 to 11 mA in 2.3% steps, and sets
* the bases above VX. Vbase carries what the input amplifier must deliver, and the post
* script reads every current at 9 mA of measured emitter current.
Vpoint point 0 0
Bunit 0 unit i={1m / 273} * pow(10, v(point) / 100)
Xunit unit unit 0 0 npn13G2 Nx=1
Ebase drive vx unit 0 1
Vbase drive base 0
Vemit iin vx 0

* INTEGRATOR LOADS, at mid-swing
Vo0 out0 0 1.9
Vo1 out1 0 1.9
Vo2 out2 0 1.9

* FRONT END
Xsplit iin base out0 out1 out2 vg vgd d0 d1 na nb nc vdd 0 splitter
Xrep base vg vgd vl ibc vdd 0 casbias
Xlim0 na vl d0drive ibl0 vdd 0 limamp
Xlim1 nb vl d1drive ibl1 vdd 0 limamp
Xdet0 d0 cl0 vdd vddd 0 clampdet
Xdet1 d1 cl1 vdd vddd 0 clampdet
Vdump0 d0drive d0 0
Vdump1 d1drive d1 0

* LIMITS
* A copy of each amplifier has its output held where the real drive's output is and its
* input overdriven by 0.6 V and by 1 V, since the limit amplifiers reach their full output
* only beyond 0.5 V. The copies load nothing in the front end.
Ebh baseheld 0 base 0 1
Ed0 d0held 0 d0 0 1
Ed1 d1held 0 d1 0 1
Vbo6 vxo6 vx 0.6
Vbo10 vxo10 vx 1
Xab6 vxo6 vx ab6 iba6 vdd 0 inamp
Xab10 vxo10 vx ab10 iba10 vdd 0 inamp
Iba6 vdd iba6 2u
Iba10 vdd iba10 2u
Vlb6 ab6 baseheld 0
Vlb10 ab10 baseheld 0
Vlo6 vlo6 vl -0.6
Vlo10 vlo10 vl -1
Xa06 vlo6 vl a06 ib06 vdd 0 limamp
Xa010 vlo10 vl a010 ib010 vdd 0 limamp
Xa16 vlo6 vl a16 ib16 vdd 0 limamp
Xa110 vlo10 vl a110 ib110 vdd 0 limamp
Ib06 vdd ib06 2u
Ib010 vdd ib010 2u
Ib16 vdd ib16 2u
Ib110 vdd ib110 2u
Vl06 a06 d0held 0
Vl010 a010 d0held 0
Vl16 a16 d1held 0
Vl110 a110 d1held 0

.nodeset v(unit)=0.7 v(na)=1.0 v(nb)=1.0 v(nc)=1.0 v(vg)=1.85 v(vl)=0.99
.option itl1=400 itl2=400

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vpoint 0 105 1
wrdata drive i(vemit) i(vo0) i(vbase) i(vdump0) i(vdump1) i(vlb6) i(vlb10) i(vl06) i(vl010) i(vl16) i(vl110)
.endc
.end
