* KHORAM references: levels, follower loop margins and power
* Two copies of the bias cell: one for the levels and the loop margins, one feeding the
* nine followers of the macro for the power.

.param vrst=2.35

* LEVELS AND LOOPS
Vdd vdd 0 {vdd}
Iref 0 iref 10u
XBIAS iref vx vth vref vsw iba ibc ibl0 ibl1 ibb0 ibb1 ibb2 ibk0 ibk1 ibk2
+ ibv0 ibv1 ibv2 ibv3 ibv4 ibv5 ibv6 ibv7 ibv8 vrefq tmr tap base vdd 0 bias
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
Vtv0 ibv0 0 0.8
Vtv1 ibv1 0 0.8
Vtv2 ibv2 0 0.8
Vtv3 ibv3 0 0.8
Vtv4 ibv4 0 0.8
Vtv5 ibv5 0 0.8
Vtv6 ibv6 0 0.8
Vtv7 ibv7 0 0.8
Vtv8 ibv8 0 0.8

* bandgap loop broken between the divider tap and the bases
Lbg tap base 1g
Cbg base ibg 1
Vbg ibg 0 dc 0 ac 1

* Follower loops, each broken at its feedback gate and fed from an ideal level and bias,
* so that no loop reaches another. Each drives 0.2 pF of route, the node that it reaches
* through its switches and a DC load from none to its peak.
Vrst rst 0 {vrst}
* name  cell    load  through  joined
* r1    vrail   0     -        -        rail alone
* r2    vrail   0     1.5k     1.3p     rail with the integrator on SI and SR
* r3    vrail   3u    1.5k     1.3p
* r4    vrail   10u   1.5k     1.3p
* r5    vrail   30u   1.5k     1.3p
* s1    vrail2  0     -        -        Range 2 rail alone
* s2    vrail2  0     1.5k     8.6p     with the Range 2 integrator
* s3    vrail2  3u    1.5k     8.6p
* s4    vrail2  10u   1.5k     8.6p
* s5    vrail2  33u   1.5k     8.6p
* h1    vbuf    0     4.6k     2.94p    hold reference with a hold in reset
* h2    vbuf    20u   4.6k     2.94p    while the hold recharges
* c1    vcopy   0     400      4.2p     VRST copy on 150 pF, C0 on its switch
* c2    vcopy   1u    400      4.2p
Ibr1 0 br1 0.5u
XR1 rst fr1 or1 br1 vdd 0 vrail
Lr1 or1 fr1 1g
Cr1 fr1 ir1 1
Vr1 ir1 0 dc 0 ac 1
Cwr1 or1 0 0.2p
Ibr2 0 br2 0.5u
XR2 rst fr2 or2 br2 vdd 0 vrail
Lr2 or2 fr2 1g
Cr2 fr2 ir2 1
Vr2 ir2 0 dc 0 ac 1
Cwr2 or2 0 0.2p
Rsr2 or2 jr2 1.5k
Cjr2 jr2 0 1.3p
Ibr3 0 br3 0.5u
XR3 rst fr3 or3 br3 vdd 0 vrail
Lr3 or3 fr3 1g
Cr3 fr3 ir3 1
Vr3 ir3 0 dc 0 ac 1
Cwr3 or3 0 0.2p
Rsr3 or3 jr3 1.5k
Cjr3 jr3 0 1.3p
Ilr3 or3 0 3u
Ibr4 0 br4 0.5u
XR4 rst fr4 or4 br4 vdd 0 vrail
Lr4 or4 fr4 1g
Cr4 fr4 ir4 1
Vr4 ir4 0 dc 0 ac 1
Cwr4 or4 0 0.2p
Rsr4 or4 jr4 1.5k
Cjr4 jr4 0 1.3p
Ilr4 or4 0 10u
Ibr5 0 br5 0.5u
XR5 rst fr5 or5 br5 vdd 0 vrail
Lr5 or5 fr5 1g
Cr5 fr5 ir5 1
Vr5 ir5 0 dc 0 ac 1
Cwr5 or5 0 0.2p
Rsr5 or5 jr5 1.5k
Cjr5 jr5 0 1.3p
Ilr5 or5 0 30u
Ibs1 0 bs1 0.5u
XS1 rst fs1 os1 bs1 vdd 0 vrail2
Ls1 os1 fs1 1g
Cs1 fs1 is1 1
Vs1 is1 0 dc 0 ac 1
Cws1 os1 0 0.2p
Ibs2 0 bs2 0.5u
XS2 rst fs2 os2 bs2 vdd 0 vrail2
Ls2 os2 fs2 1g
Cs2 fs2 is2 1
Vs2 is2 0 dc 0 ac 1
Cws2 os2 0 0.2p
Rss2 os2 js2 1.5k
Cjs2 js2 0 8.6p
Ibs3 0 bs3 0.5u
XS3 rst fs3 os3 bs3 vdd 0 vrail2
Ls3 os3 fs3 1g
Cs3 fs3 is3 1
Vs3 is3 0 dc 0 ac 1
Cws3 os3 0 0.2p
Rss3 os3 js3 1.5k
Cjs3 js3 0 8.6p
Ils3 os3 0 3u
Ibs4 0 bs4 0.5u
XS4 rst fs4 os4 bs4 vdd 0 vrail2
Ls4 os4 fs4 1g
Cs4 fs4 is4 1
Vs4 is4 0 dc 0 ac 1
Cws4 os4 0 0.2p
Rss4 os4 js4 1.5k
Cjs4 js4 0 8.6p
Ils4 os4 0 10u
Ibs5 0 bs5 0.5u
XS5 rst fs5 os5 bs5 vdd 0 vrail2
Ls5 os5 fs5 1g
Cs5 fs5 is5 1
Vs5 is5 0 dc 0 ac 1
Cws5 os5 0 0.2p
Rss5 os5 js5 1.5k
Cjs5 js5 0 8.6p
Ils5 os5 0 33u
Ibh1 0 bh1 0.5u
XH1 rst fh1 oh1 bh1 vdd 0 vbuf
Lh1 oh1 fh1 1g
Ch1 fh1 ih1 1
Vh1 ih1 0 dc 0 ac 1
Cwh1 oh1 0 0.2p
Rsh1 oh1 jh1 4.6k
Cjh1 jh1 0 2.94p
Ibh2 0 bh2 0.5u
XH2 rst fh2 oh2 bh2 vdd 0 vbuf
Lh2 oh2 fh2 1g
Ch2 fh2 ih2 1
Vh2 ih2 0 dc 0 ac 1
Cwh2 oh2 0 0.2p
Rsh2 oh2 jh2 4.6k
Cjh2 jh2 0 2.94p
Ilh2 oh2 0 20u
Ibc1 0 bc1 0.5u
XC1 rst fc1 oc1 bc1 vdd rst vdd 0 vcopy
Lc1 oc1 fc1 1g
Cc1 fc1 ic1 1
Vc1 ic1 0 dc 0 ac 1
XDC1A oc1 0 decap
XDC1B oc1 0 decap
XDC1C oc1 0 decap
Rsc1 oc1 jc1 400
Cjc1 jc1 0 4.2p
Ibc2 0 bc2 0.5u
XC2 rst fc2 oc2 bc2 vdd rst vdd 0 vcopy
Lc2 oc2 fc2 1g
Cc2 fc2 ic2 1
Vc2 ic2 0 dc 0 ac 1
XDC2A oc2 0 decap
XDC2B oc2 0 decap
XDC2C oc2 0 decap
Rsc2 oc2 jc2 400
Cjc2 jc2 0 4.2p
Ilc2 oc2 0 1u

* POWER: the bias cell with the nine followers of the macro, outputs for other blocks into 1 V
Vdp vdp 0 {vdd}
Irp 0 irp 10u
XBP irp pvx pvth pvref pvsw pba pbc pbl0 pbl1 pbb0 pbb1 pbb2 pbk0 pbk1 pbk2
+ pbv0 pbv1 pbv2 pbv3 pbv4 pbv5 pbv6 pbv7 pbv8 pvrefq ptmr ptap ptap vdp 0 bias
Vpa pba 0 1
Vpc pbc 0 1
Vpl0 pbl0 0 1
Vpl1 pbl1 0 1
Vpb0 pbb0 0 1
Vpb1 pbb1 0 1
Vpb2 pbb2 0 1
Vpk0 pbk0 0 1
Vpk1 pbk1 0 1
Vpk2 pbk2 0 1
XPC0 pvrefq pc0 pc0 pbv1 ptmr ph0 vdp 0 vcopy
XPR0 pc0 pr0 pr0 pbv0 vdp 0 vrail
XPH0 pvrefq ph0 ph0 pbv2 vdp 0 vbuf
XPC1 pvrefq pc1 pc1 pbv4 ptmr ph1 vdp 0 vcopy
XPR1 pc1 pr1 pr1 pbv3 vdp 0 vrail
XPH1 pvrefq ph1 ph1 pbv5 vdp 0 vbuf
XPC2 pvrefq pc2 pc2 pbv7 ptmr ph2 vdp 0 vcopy
XPR2 pc2 pr2 pr2 pbv6 vdp 0 vrail2
XPH2 pvrefq ph2 ph2 pbv8 vdp 0 vbuf
XPD0A pc0 0 decap
XPD0B pc0 0 decap
XPD0C pc0 0 decap
XPD1A pc1 0 decap
XPD1B pc1 0 decap
XPD1C pc1 0 decap
XPD2A pc2 0 decap
XPD2B pc2 0 decap
XPD2C pc2 0 decap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
echo "vrst_v = $&v(vref)"
echo "vrefq_v = $&v(vrefq)"
echo "vx_v = $&v(vx)"
echo "vth_v = $&v(vth)"
echo "vsw_v = $&v(vsw)"
let vthr = v(vth)/v(vref)
let vswr = v(vsw)/v(vref)
echo "vth_ratio = $&vthr"
echo "vsw_ratio = $&vswr"
let idd = -i(vdp)*1e6
echo "power_ua = $&idd"
let iother = (i(vpa)+i(vpc)+i(vpl0)+i(vpl1)+i(vpb0)+i(vpb1)+i(vpb2)+i(vpk0)+i(vpk1)+i(vpk2))*1e6
echo "other_blocks_ua = $&iother"
echo "vrstc_v = $&v(pc0)"
let rail = (v(pr0)-v(pc0))*1e3
let href = (v(ph0)-v(pc0))*1e3
let rail2 = (v(pr2)-v(pc2))*1e3
echo "rail_offset_mv = $&rail"
echo "href_offset_mv = $&href"
echo "rail2_offset_mv = $&rail2"
dc vdd 2.7 3.6 0.05
wrdata supply.dat v(vref) v(vx)
ac dec 40 10 1g
let t_bg = -v(tap)/v(base)
let t_r1 = -v(or1)/v(fr1)
let t_r2 = -v(or2)/v(fr2)
let t_r3 = -v(or3)/v(fr3)
let t_r4 = -v(or4)/v(fr4)
let t_r5 = -v(or5)/v(fr5)
let t_s1 = -v(os1)/v(fs1)
let t_s2 = -v(os2)/v(fs2)
let t_s3 = -v(os3)/v(fs3)
let t_s4 = -v(os4)/v(fs4)
let t_s5 = -v(os5)/v(fs5)
let t_h1 = -v(oh1)/v(fh1)
let t_h2 = -v(oh2)/v(fh2)
let t_c1 = -v(oc1)/v(fc1)
let t_c2 = -v(oc2)/v(fc2)
wrdata loops.dat t_bg t_r1 t_r2 t_r3 t_r4 t_r5 t_s1 t_s2 t_s3 t_s4 t_s5 t_h1 t_h2 t_c1 t_c2
.endc
.end
