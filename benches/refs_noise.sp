* KHORAM VRST copy noise: bias cell, quiet copy of VREF, Range 0 copy on its decoupling
Vdd vdd 0 dc {vdd} ac 0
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

* the range's references; the rail and the hold reference load VRSTC and VREFQ with their inputs
XRAIL vrstc rail rail ibv0 vdd 0 vrail
XCOPY vrefq vrstc vrstc ibv1 tmr href vdd 0 vcopy
XHREF vrefq href href ibv2 vdd 0 vbuf
XDC0 vrstc 0 decap
XDC1 vrstc 0 decap
XDC2 vrstc 0 decap

* integrator 0 frozen in integration with hold A joined, probed for C0 as the noise row does
.param ta=0
XINT cas railf vrstcf hreff sel rr_n rv_n si_n sr_n ta_n tb_n ba_n bb_n ha_n hb_n vdd 0 integ0
Vrailf railf 0 2.3
Vrstcf vrstcf 0 2.3
Vhreff hreff 0 2.3
Vrr rr_n 0 {vdd}
Vrv rv_n 0 {vdd}
Vsi si_n 0 0
Vsr sr_n 0 {vdd}
Vta ta_n 0 {ta}
Vtb tb_n 0 {vdd}
Vba ba_n 0 0
Vbb bb_n 0 {vdd}
Vha ha_n 0 {vdd}
Vhb hb_n 0 0
Iprobe 0 cas dc 0 ac 1
Rdc cas vrstcf 1G
Csel sel 0 22f

* isolated input source for .noise
Vnin nin 0 dc 0 ac 1
Rnin nin 0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(vrstc) Vnin dec 20 1 10g
setplot noise1
wrdata noise_vrstc.dat onoise_spectrum
ac lin 1 1meg 1meg
let c0 = 1/(2*pi*1e6*mag(v(cas)))
echo "noise capacitance joined $&c0"
.endc
.end
