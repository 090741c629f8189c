* KHORAM Range 2 references: integrator, steering rail, VRST copy and hold reference
* Conversion k starts at 25 ns + k * 400 ns. The deck starts in the last 25 ns of a
* conversion (VRST step on, cascode on its rail, hold A joined), so that every node of the
* integrator has an operating point.

* SUPPLY, IREF AND BIAS
Vdd vdd 0 {vdd}
Iref 0 iref 10u
XBIAS iref vx vth vref vsw iba ibc ibl0 ibl1 ibb0 ibb1 ibb2 ibk0 ibk1 ibk2
+ ibv0 ibv1 ibv2 ibv3 ibv4 ibv5 ibv6 ibv7 ibv8 vrefq tmr tap tap vdd 0 bias
Vtba iba 0 1
Vtbc ibc 0 1
Vtl0 ibl0 0 1
Vtl1 ibl1 0 1
Vtb0 ibb0 0 1
Vtb1 ibb1 0 1
Vtb2 ibb2 0 1
Vtk0 ibk0 0 1
Vtk1 ibk1 0 1
Vtk2 ibk2 0 1
Vtv3 ibv3 0 0.8
Vtv4 ibv4 0 0.8
Vtv5 ibv5 0 0.8
Vtv6 ibv6 0 0.8
Vtv7 ibv7 0 0.8
Vtv8 ibv8 0 0.8

* REFERENCES OF THE RANGE, as they would sit in spice/range.spice
XRAIL vrstc rail rail ibv0 vdd 0 vrail2
XCOPY vrefq vrstc vrstc ibv1 tmr href vdd 0 vcopy
XHREF vrefq href href ibv2 vdd 0 vbuf
XDC0 vrstc 0 decap
XDC1 vrstc 0 decap
XDC2 vrstc 0 decap
* The operating point has no switching, so the copy would start without the average switch
* charge of the final step (about 0.9 uA on Range 2) and take tens of microseconds to settle. This
* source carries it through the operating point and leaves as the switching takes over.
Iop vrstc 0 pwl(0 0.9u 1n 0)

* INTEGRATOR, with the buffer and comparator inputs on SEL (22 fF from an AC run at tt)
* trim at its centre codes (fine 16, coarse 8): the MSB lines low, the others high
Vt4 t4 0 0
Vk3 k3 0 0
XINT cas rail vrstc href sel rr_n rv_n si_n sr_n ta_n tb_n ba_n bb_n ha_n hb_n t4 vdd vdd vdd vdd k3 vdd vdd vdd vdd 0 integ2
Csel sel 0 22f

* CASCODE: a current sink that leaves saturation near 1.4 V, as the cascode does at its
* clamp. Each level starts with a conversion.
.param tpre=16u nstep=3 imid=18u itop=33u
.param t1={tpre+25n} t2={t1+nstep*400n} t3={t2+nstep*400n}
Bcas cas 0 I=pwl(time, 0, 47n, {t1-1n}, 47n, {t1}, {imid}, {t2-1n}, {imid}, {t2}, {itop}, {t3-1n}, {itop}, {t3}, 47n, 1, 47n)
+ *0.5*(1+tanh((v(cas)-1.35)/0.05))
Ccas cas 0 100f

* SWITCH GATES, active low, between 0 and VDD with 1 ns edges, at the cycles of the control:
* SI open only for the final step, SR from 200 ns, RV from 375 ns, the buffer moved to the
* incoming hold at 362.5 ns and RR held open, as the range ties it
Vsi si_n 0 pulse({vdd} 0 25n 1n 1n 374n 400n)
Vsr sr_n 0 pulse(0 {vdd} 25n 1n 1n 199n 400n)
Vrr rr_n 0 {vdd}
Vrv rv_n 0 pulse(0 {vdd} 25n 1n 1n 374n 400n)
Vta ta_n 0 pulse(0 {vdd} 225n 1n 1n 574n 800n)
Vtb tb_n 0 pulse({vdd} 0 400n 1n 1n 224n 800n)
Vba ba_n 0 pulse(0 {vdd} 387.5n 1n 1n 399n 800n)
Vbb bb_n 0 pulse({vdd} 0 387.5n 1n 1n 399n 800n)
Vha ha_n 0 pulse({vdd} 0 400n 1n 1n 399n 800n)
Vhb hb_n 0 pulse(0 {vdd} 400n 1n 1n 399n 800n)

.csparam tstop={t3+20u+2*400n}
.csparam tlevel1={t1}
.csparam tlevel2={t2}
.csparam tlevel3={t3}
.csparam imid={imid}
.csparam itop={itop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vrstc rail href xint.int xint.ha xint.hb
* A 5 ns print step lets ngspice choose its own steps between the exchanges.
tran 5n $&tstop
echo "levels at $&tlevel1 $&tlevel2 $&tlevel3 currents $&imid $&itop"
wrdata range.dat vrstc rail href xint.int xint.ha xint.hb
.endc
.end
