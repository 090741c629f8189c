* KHORAM splitter current gain over the seven Range 0 currents
* The splitter runs alone with its cascode replica. The dump bases sit at VSS, where the
* limit amplifiers hold them below the clamps.

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibc vdd ibc 2u
Vx vx 0 0.25

* BASE DRIVE
* Newton finds no operating point with the input current forced into the emitters, so the
* bases are driven open loop. A diode-connected unit outside the splitter carries a 273rd of
* the sweep's current, from 0.3 to 24 uA in 2.3% steps, and sets the bases above VX. The
* emitters sit at VX, and the post script reads every figure at the measured emitter current.
Vpoint point 0 0
Bunit 0 unit i={0.3u / 273} * pow(10, v(point) / 100)
Xunit unit unit 0 0 npn13G2 Nx=1
Ebase base vx unit 0 1
Vemit iin vx 0

* COLLECTOR GROUPS, at the integrators' mid-swing
Vo0 out0 0 1.9
Vo1 out1 0 1.9
Vo2 out2 0 1.9

* SPLITTER AND CASCODE REPLICA
Xsplit iin base out0 out1 out2 vg vgd 0 0 na nb nc vdd 0 splitter
Xrep base vg vgd vl ibc vdd 0 casbias

.nodeset v(unit)=0.6 v(na)=0.95 v(nb)=0.95 v(nc)=0.95 v(vg)=1.8 v(vl)=0.9

* gmin stays at its default 1e-12 S, because below it the dummy units on VSS leave the matrix
* singular. Its current in the collector groups, gmin times a collector-base voltage that the
* replica holds nearly constant, lands mostly in the fit's offset.
.option reltol=1e-6 abstol=1e-15 itl1=400 itl2=400

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vpoint 0 190 1
wrdata sweep i(vemit) i(vo0) i(vo1) i(vo2) v(base) v(na) v(nb) v(nc)
.endc
.end
