v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -960 -400 -400 -400 {}
N -400 -400 -160 -400 {}
N -160 -400 320 -400 {}
N 320 -400 580 -400 {}
N 580 -400 1100 -400 {}
N -960 440 -660 440 {}
N -660 440 -280 440 {}
N -280 440 -100 440 {}
N -100 440 320 440 {}
N 320 440 580 440 {}
N 580 440 800 440 {}
N 800 440 1040 440 {}
N 1040 440 1100 440 {}
N -960 340 -900 340 {}
N -960 240 -700 240 {}
N -700 240 -660 240 {}
N -660 240 -660 270 {}
N -700 240 -700 300 {}
N -660 330 -660 440 {}
N -660 300 -640 300 {}
N -960 60 -440 60 {}
N -120 60 -100 60 {}
N -400 60 -380 60 {}
N -180 60 -160 60 {}
N -400 90 -400 120 {}
N -400 120 -280 120 {}
N -280 120 -160 120 {}
N -160 90 -160 120 {}
N -280 120 -280 150 {}
N -660 240 -320 240 {}
N -320 180 -320 240 {}
N -280 210 -280 440 {}
N -280 180 -260 180 {}
N -400 -400 -400 -250 {}
N -160 -400 -160 -250 {}
N -420 -220 -400 -220 {}
N -160 -220 -140 -220 {}
N -360 -220 -280 -220 {}
N -280 -220 -200 -220 {}
N -280 -220 -280 -120 {}
N -400 -190 -400 -120 {}
N -400 -120 -400 -20 {}
N -400 -20 -400 30 {}
N -400 -120 -370 -120 {}
N -310 -120 -280 -120 {}
N -280 -120 -250 -120 {}
N -190 -120 -160 -120 {}
N -160 -190 -160 -120 {}
N -160 -120 -160 -60 {}
N -160 -60 -160 30 {}
N -100 140 -100 170 {}
N -100 230 -100 260 {}
N -100 260 -100 290 {}
N -100 260 -80 260 {}
N -160 320 -140 320 {}
N -100 350 -100 440 {}
N -100 320 -80 320 {}
N -160 -60 200 -60 {}
N 200 -220 200 -60 {}
N 200 -220 280 -220 {}
N 320 -400 320 -250 {}
N 320 -190 320 -130 {}
N 260 -100 280 -100 {}
N 320 -220 340 -220 {}
N 320 -100 340 -100 {}
N 320 -70 320 60 {}
N 320 60 320 90 {}
N 280 60 280 120 {}
N 280 60 320 60 {}
N 320 150 320 180 {}
N 320 180 320 210 {}
N 280 180 280 240 {}
N 280 180 320 180 {}
N 320 270 320 440 {}
N 320 120 340 120 {}
N 320 240 340 240 {}
N -400 -20 480 -20 {}
N 480 -220 480 -20 {}
N 480 -220 540 -220 {}
N 580 -400 580 -250 {}
N 580 -190 580 -130 {}
N 520 -100 540 -100 {}
N 580 -220 600 -220 {}
N 580 -100 600 -100 {}
N 580 -70 580 20 {}
N 580 20 580 90 {}
N 320 60 540 60 {}
N 540 60 540 120 {}
N 580 150 580 180 {}
N 580 180 580 210 {}
N 320 180 540 180 {}
N 540 180 540 240 {}
N 580 270 580 440 {}
N 580 120 600 120 {}
N 580 240 600 240 {}
N 580 20 1040 20 {}
N 1040 20 1180 20 {}
N 1040 20 1040 70 {}
N 1040 130 1040 440 {}
N 740 40 740 60 {}
N 680 90 700 90 {}
N 740 90 760 90 {}
N 740 120 740 160 {}
N 740 160 800 160 {}
N 800 160 860 160 {}
N 800 160 800 280 {}
N 800 340 800 440 {}
N 740 310 760 310 {}
N 680 190 700 190 {}
N 900 190 920 190 {}
N 740 220 740 240 {}
N 860 220 860 240 {}
N 740 190 760 190 {}
N 840 190 860 190 {}
N 800 310 820 310 {}
T {diode for the 5 uA from IB} -880 370 0 0 0.2 0.2 {}
T {MN1, MN2: NMOS pair, 30 uA each in weak inversion.
32 um gives 0.42 mS at 125 C, which sets settling
and noise, and takes 24 fF from the hold, flat
within 1 fF over the span} -880 -40 0 0 0.15 0.15 {}
T {NMOS tail, 60 uA (12 times MNB)} -620 150 0 0 0.2 0.2 {}
T {MPA, MPB: loads, 33 uA each, wide so that
DRIVEUP holds MPO in weak inversion} -880 -330 0 0 0.15 0.15 {}
T {RA, RB: 27 kohm each. The pair swings DRIVEUP
and DRIVEDOWN 0.4 V for the class-AB boost,
while the loads hold the common mode} -880 -200 0 0 0.15 0.15 {}
T {MNS, RC: 3.8 uA through RA and RB lifts DRIVEUP
and DRIVEDOWN 50 mV above LOADGATE, so the
output's quiescent current falls at cold and its
transconductance holds over temperature.
RC (46 kohm) sets VCP 0.16 to 0.19 V below LOADGATE} -60 140 0 0 0.15 0.15 {}
T {MPX: copy of MPO from DRIVEDOWN.
MPXC gives it MPO's drain voltage, so that
the error holds within 2 uV near VRST} 330 -330 0 0 0.15 0.15 {}
T {MNDC, MND: stacked diodes that
MNOC and MNO mirror one to one,
so the cascode gate follows the
current of a falling step} 340 290 0 0 0.15 0.15 {}
T {MPO: pull-up, 1.7 to 2.7 uA quiescent, up to 80 uA in a step.
MPOC: cascode on VCP, wide so that it passes 60 to 80 uA
and still leaves MPO 0.17 V at 2.35 V from 2.7 V} 620 -330 0 0 0.15 0.15 {}
T {MNOC, MNO: pull-down,
1 um long for the
output resistance} 600 290 0 0 0.15 0.15 {}
T {COUT: 6 pF. With the 2 pF load the output
node sets the bandwidth, which keeps
the noise of the buffer at its output} 1070 60 0 0 0.15 0.15 {}
T {MP1, MP2: PMOS pair on a 1 uA tail
(MPT), which carries the buffer below
1 V. MSW takes the tail once IN passes
VSW, so the hand-over sits near 1.5 V
at every supply} 830 335 0 0 0.15 0.15 {}
T {ESTIMATED WIRE LOADS
Internal nets at about 0.15 fF per um of Metal2, from the route length estimated for a compact
floorplan (below each). They are removed once the cell is drawn and extracted.} -880 520 0 0 0.2 0.2 {}
T {15 um} -830 700 0 0 0.15 0.15 {}
T {40 um} -680 700 0 0 0.15 0.15 {}
T {40 um} -530 700 0 0 0.15 0.15 {}
T {30 um} -380 700 0 0 0.15 0.15 {}
T {50 um} -230 700 0 0 0.15 0.15 {}
T {10 um} -80 700 0 0 0.15 0.15 {}
T {10 um} 70 700 0 0 0.15 0.15 {}
T {30 um} 220 700 0 0 0.15 0.15 {}
T {40 um} 370 700 0 0 0.15 0.15 {}
T {30 um} 520 700 0 0 0.15 0.15 {}
T {15 um} 670 700 0 0 0.15 0.15 {}
L 4 -900 510 810 510 {dash=5}
L 4 810 510 810 740 {dash=5}
L 4 810 740 -900 740 {dash=5}
L 4 -900 740 -900 510 {dash=5}
C {ipin.sym} -960 60 0 0 {name=p1 lab=IN}
C {opin.sym} 1180 20 0 0 {name=p2 lab=OUT}
C {ipin.sym} -960 240 0 0 {name=p3 lab=IB}
C {ipin.sym} -960 340 0 0 {name=p4 lab=VSW}
C {iopin.sym} -960 -400 0 0 {name=p5 lab=VDD}
C {iopin.sym} -960 440 0 0 {name=p6 lab=VSS}
C {lab_pin.sym} -900 340 0 1 {name=l1 lab=VSW}
C {sg13g2_pr/sg13_hv_nmos.sym} -680 300 0 0 {name=MNB l=2u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -640 300 0 1 {name=l2 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -420 60 0 0 {name=MN1 l=0.5u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -140 60 0 1 {name=MN2 l=0.5u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -100 60 0 1 {name=l3 lab=OUT}
C {lab_pin.sym} -380 60 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} -180 60 0 0 {name=l5 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 180 0 0 {name=MNT l=2u w=72u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -260 180 0 1 {name=l6 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -380 -220 0 1 {name=MPA l=0.5u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -180 -220 0 0 {name=MPB l=0.5u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -420 -220 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} -140 -220 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/rppd.sym} -340 -120 1 0 {name=RA w=0.5e-6 l=52e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -220 -120 1 0 {name=RB w=0.5e-6 l=52e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -100 200 0 0 {name=RC w=0.5e-6 l=89e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} -120 320 0 0 {name=MNS l=2u w=4.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -100 140 0 0 {name=l9 lab=LOADGATE}
C {lab_pin.sym} -80 260 0 1 {name=l10 lab=VCP}
C {lab_pin.sym} -160 320 0 0 {name=l11 lab=IB}
C {lab_pin.sym} -80 320 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -220 0 0 {name=MPX l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -100 0 0 {name=MPXC l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -100 0 0 {name=l13 lab=VCP}
C {lab_pin.sym} 340 -220 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 340 -100 0 1 {name=l15 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 120 0 0 {name=MNDC l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 240 0 0 {name=MND l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 120 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 340 240 0 1 {name=l17 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -220 0 0 {name=MPO l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -100 0 0 {name=MPOC l=1u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -100 0 0 {name=l18 lab=VCP}
C {lab_pin.sym} 600 -220 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 600 -100 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 120 0 0 {name=MNOC l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 240 0 0 {name=MNO l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 600 120 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 600 240 0 1 {name=l22 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1040 100 0 0 {name=COUT model=cap_cmim w=63.2e-6 l=63.2e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 90 0 0 {name=MPT l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 190 0 0 {name=MP1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 190 0 1 {name=MP2 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 310 0 0 {name=MSW l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 40 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 680 90 0 0 {name=l24 lab=VCP}
C {lab_pin.sym} 760 90 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 740 310 0 0 {name=l26 lab=VSW}
C {lab_pin.sym} 680 190 0 0 {name=l27 lab=IN}
C {lab_pin.sym} 920 190 0 1 {name=l28 lab=OUT}
C {lab_pin.sym} 740 240 0 0 {name=l29 lab=MIRROR}
C {lab_pin.sym} 860 240 0 1 {name=l30 lab=SINKMID}
C {lab_pin.sym} 760 190 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 840 190 0 0 {name=l32 lab=VDD}
C {lab_pin.sym} 820 310 0 1 {name=l33 lab=VDD}
C {capa.sym} -840 660 0 0 {name=CWTN value=2f m=1}
C {lab_pin.sym} -840 630 0 0 {name=l34 lab=TN}
C {lab_pin.sym} -840 690 0 0 {name=l35 lab=VSS}
C {capa.sym} -690 660 0 0 {name=CWDRIVEUP value=6f m=1}
C {lab_pin.sym} -690 630 0 0 {name=l36 lab=DRIVEUP}
C {lab_pin.sym} -690 690 0 0 {name=l37 lab=VSS}
C {capa.sym} -540 660 0 0 {name=CWDRIVEDOWN value=6f m=1}
C {lab_pin.sym} -540 630 0 0 {name=l38 lab=DRIVEDOWN}
C {lab_pin.sym} -540 690 0 0 {name=l39 lab=VSS}
C {capa.sym} -390 660 0 0 {name=CWLOADGATE value=4f m=1}
C {lab_pin.sym} -390 630 0 0 {name=l40 lab=LOADGATE}
C {lab_pin.sym} -390 690 0 0 {name=l41 lab=VSS}
C {capa.sym} -240 660 0 0 {name=CWVCP value=7f m=1}
C {lab_pin.sym} -240 630 0 0 {name=l42 lab=VCP}
C {lab_pin.sym} -240 690 0 0 {name=l43 lab=VSS}
C {capa.sym} -90 660 0 0 {name=CWUPMID value=1.5f m=1}
C {lab_pin.sym} -90 630 0 0 {name=l44 lab=UPMID}
C {lab_pin.sym} -90 690 0 0 {name=l45 lab=VSS}
C {capa.sym} 60 660 0 0 {name=CWDOWNMID value=1.5f m=1}
C {lab_pin.sym} 60 630 0 0 {name=l46 lab=DOWNMID}
C {lab_pin.sym} 60 690 0 0 {name=l47 lab=VSS}
C {capa.sym} 210 660 0 0 {name=CWMIRRORCAS value=4f m=1}
C {lab_pin.sym} 210 630 0 0 {name=l48 lab=MIRRORCAS}
C {lab_pin.sym} 210 690 0 0 {name=l49 lab=VSS}
C {capa.sym} 360 660 0 0 {name=CWMIRROR value=6f m=1}
C {lab_pin.sym} 360 630 0 0 {name=l50 lab=MIRROR}
C {lab_pin.sym} 360 690 0 0 {name=l51 lab=VSS}
C {capa.sym} 510 660 0 0 {name=CWSINKMID value=4f m=1}
C {lab_pin.sym} 510 630 0 0 {name=l52 lab=SINKMID}
C {lab_pin.sym} 510 690 0 0 {name=l53 lab=VSS}
C {capa.sym} 660 660 0 0 {name=CWTP value=2f m=1}
C {lab_pin.sym} 660 630 0 0 {name=l54 lab=TP}
C {lab_pin.sym} 660 690 0 0 {name=l55 lab=VSS}
C {lab_wire.sym} -400 -20 0 0 {name=w_driveup lab=DRIVEUP}
C {lab_wire.sym} -160 -60 0 0 {name=w_drivedown lab=DRIVEDOWN}
C {lab_wire.sym} -280 -220 0 0 {name=w_loadgate lab=LOADGATE}
C {lab_wire.sym} -280 120 0 0 {name=w_tn lab=TN}
C {lab_wire.sym} 580 -160 0 0 {name=w_upmid lab=UPMID}
C {lab_wire.sym} 320 -160 0 0 {name=w_downmid lab=DOWNMID}
C {lab_wire.sym} 320 60 0 0 {name=w_mirrorcas lab=MIRRORCAS}
C {lab_wire.sym} 320 180 0 0 {name=w_mirror lab=MIRROR}
C {lab_wire.sym} 580 180 0 0 {name=w_sinkmid lab=SINKMID}
C {lab_wire.sym} 800 160 0 0 {name=w_tp lab=TP}
