* KHORAM Range 0 input-referred noise per conversion at 50 nA: an estimate from .noise plus kTC
.include spice/frontend.spice

* KLU breaks .noise, so this bench factors with SPARSE
.option sparse
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Iref 0 iref 10u
Ciref iref 0 1p
XBIAS iref vx vth vref vsw iba ibc ibl0 ibl1 ibb0 ibb1 ibb2 ibk0 ibk1 ibk2
+ ibv0 ibv1 ibv2 ibv3 ibv4 ibv5 ibv6 ibv7 ibv8 vrefq tmr tap tap vdd 0 bias

* FRONT END at 50 nA, the Range 0 cascode current read as a voltage (1 V per A)
Iin iin 0 50n
Cin iin 0 2p
XFE iin vx out0 out1 out2 vdd 0 iba ibc ibl0 ibl1 vddd cl0 cl1 frontend
Vo0 out0 0 1.9
Vo1 out1 0 1.9
Vo2 out2 0 1.9
Hsense cur 0 Vo0 1

* INTEGRATOR 0 frozen in integration with hold A joined, probed by a test current
.param ta=0
XINT cas rail vrstc href sel rr_n rv_n si_n sr_n ta_n tb_n ba_n bb_n ha_n hb_n vdd 0 integ0
Vrail rail 0 2.3
Vrstc vrstc 0 2.3
Vhref href 0 2.3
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
* dc path so the frozen node has an operating point; 1 Gohm is open at 1 MHz
Rdc cas vrstc 1G

* BUFFER 0 on a held input, into the 2 pF ADC load
XBUF held vout ibb0 vsw vdd 0 obuf
Vheld held 0 2.2
Cl vout 0 2p

* VRST COPY 0 with its decoupling; the rail and the hold reference load it and VREFQ
* with their inputs, as in the range
XRAILN vcopy railn railn ibv0 vdd 0 vrail
XCOPY vrefq vcopy vcopy ibv1 tmr hrefn vdd 0 vcopy
XHREFN vrefq hrefn hrefn ibv2 vdd 0 vbuf
XDC0 vcopy 0 decap
XDC1 vcopy 0 decap
XDC2 vcopy 0 decap

* unused bias outputs held where their blocks would hold them
Vbb1 ibb1 0 1.5
Vbb2 ibb2 0 1.5
Vbk0 ibk0 0 1
Vbk1 ibk1 0 1
Vbk2 ibk2 0 1
Vbv3 ibv3 0 2
Vbv4 ibv4 0 2
Vbv5 ibv5 0 2
Vbv6 ibv6 0 2
Vbv7 ibv7 0 2
Vbv8 ibv8 0 2

.csparam vddc={vdd}

* .noise wants an input source with an AC value; this one is isolated, since only the
* output densities are used
Vnin nin 0 dc 0 ac 1
Rnin nin 0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* front end current noise, buffer output noise, VRST copy noise; each .noise leaves a
* spectrum plot and a totals plot, named in order
noise v(cur) Vnin dec 20 100 10g
setplot noise1
wrdata noise_frontend.dat onoise_spectrum
noise v(vout) Vnin dec 20 100 10g
setplot noise3
wrdata noise_buffer.dat onoise_spectrum
noise v(vcopy) Vnin dec 20 1 10g
setplot noise5
wrdata noise_vrst.dat onoise_spectrum
* capacitance of the integrator node with hold A joined, then without it
ac lin 1 1meg 1meg
let c0 = 1/(2*pi*1e6*mag(v(cas)))
echo noise capacitance joined $&c0
alterparam ta=$&vddc
reset
ac lin 1 1meg 1meg
let ci = 1/(2*pi*1e6*mag(v(cas)))
echo noise capacitance alone $&ci
.endc
.end
