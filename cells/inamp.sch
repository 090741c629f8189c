v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MN0: bias input, 2 uA} -1240 470 0 0 0.2 0.2 {}
T {MN1: 0.5 uA to the
PMOS reference MP0} -1010 470 0 0 0.2 0.2 {}
T {MPC: cascode bias feed. MNCB: long
diode puts the fold nodes near 0.3 V} -800 470 0 0 0.2 0.2 {}
T {MPT: 0.5 uA tail
sets gm near 7 uS} -140 -420 0 0 0.2 0.2 {}
T {M1, M2: matched pair in weak
inversion, gate at 0.25 V} -250 -40 0 0 0.2 0.2 {}
T {MNS: 0.3 uA sink on IIN
keeps the loop alive
at zero input} -440 170 0 0 0.2 0.2 {}
T {ML1, ML2: long loads for gain} 360 -420 0 0 0.2 0.2 {}
T {MC1, MC2:
fold cascodes} 120 0 0 0 0.2 0.2 {}
T {MB1, MB2:
fold sinks, 1 uA} 120 240 0 0 0.2 0.2 {}
T {CY: 10 pF, crossover near 100 kHz
below the emitter pole} 780 90 0 0 0.2 0.2 {}
T {MF: follower, sources 45 uA of base
current with Y below VDD - 0.3 V} 1150 -210 0 0 0.2 0.2 {}
T {MSK: 2 uA follower bias} 1150 220 0 0 0.2 0.2 {}
T {ESTIMATED WIRE LOADS} -1280 560 0 0 0.25 0.25 {}
T {Estimates of routing at 0.15 fF per um, from the route length that each net will have
in a compact layout of the cell (below each capacitor). They are dropped once the cell is drawn.} -1280 580 0 0 0.18 0.18 {}
T {30 um} -1255 735 0 0 0.18 0.18 {}
T {30 um} -1105 735 0 0 0.18 0.18 {}
T {10 um} -955 735 0 0 0.18 0.18 {}
T {15 um} -805 735 0 0 0.18 0.18 {}
T {15 um} -655 735 0 0 0.18 0.18 {}
T {15 um} -505 735 0 0 0.18 0.18 {}
T {40 um} -355 735 0 0 0.18 0.18 {}
L 4 -1300 550 -210 550 {dash=5}
L 4 -210 550 -210 810 {dash=5}
L 4 -210 810 -1300 810 {dash=5}
L 4 -1300 810 -1300 550 {dash=5}
C {ipin.sym} -1300 -260 0 0 {name=p1 lab=VX}
C {ipin.sym} -1300 -150 0 0 {name=p2 lab=IIN}
C {opin.sym} 1500 0 0 0 {name=p3 lab=BASE}
C {ipin.sym} -1300 300 0 0 {name=p4 lab=IB}
C {iopin.sym} -1300 -500 0 1 {name=p5 lab=VDD}
C {iopin.sym} -1300 450 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -1100 380 0 0 {name=MN0 l=4u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -900 380 0 0 {name=MN1 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -900 200 0 0 {name=MP0 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 200 0 0 {name=MPC l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -700 380 0 0 {name=MNCB l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -880 130 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -680 130 0 1 {name=l2 lab=VDD}
C {lab_wire.sym} -880 320 0 1 {name=l3 lab=PD}
C {lab_wire.sym} -680 280 0 0 {name=l4 lab=VCN}
C {sg13g2_pr/sg13_hv_pmos.sym} -190 -330 0 0 {name=MPT l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -150 0 0 {name=M2 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -40 -150 0 1 {name=M1 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -210 -330 0 0 {name=l5 lab=PD}
C {lab_wire.sym} -120 -220 0 0 {name=l6 lab=TAIL}
C {sg13g2_pr/sg13_hv_nmos.sym} -480 100 0 0 {name=MNS l=7u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -500 100 0 0 {name=l7 lab=IB}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -300 0 1 {name=ML1 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 60 0 0 {name=MC1 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 300 0 0 {name=MB1 l=4u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 -300 0 0 {name=ML2 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 60 0 0 {name=MC2 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 300 0 0 {name=MB2 l=4u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 60 0 0 {name=l8 lab=VCN}
C {lab_pin.sym} 300 60 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 660 60 0 0 {name=l10 lab=VCN}
C {lab_pin.sym} 700 60 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 260 300 0 0 {name=l12 lab=IB}
C {lab_pin.sym} 660 300 0 0 {name=l13 lab=IB}
C {lab_wire.sym} -60 100 0 0 {name=l14 lab=F1}
C {lab_wire.sym} -280 100 0 0 {name=l15 lab=F2}
C {lab_wire.sym} 300 -120 0 0 {name=l16 lab=G1}
C {sg13g2_pr/cap_cmim.sym} 880 0 0 0 {name=CY model=cap_cmim w=81.6e-6 l=81.6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -100 0 0 {name=MF l=0.5u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 150 0 0 {name=MSK l=4u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -100 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 1080 150 0 0 {name=l18 lab=IB}
C {lab_wire.sym} 780 -100 0 0 {name=l19 lab=Y}
C {capa.sym} -1240 690 0 0 {name=CW_PD value=4.5f m=1}
C {lab_pin.sym} -1240 660 0 0 {name=l20 lab=PD}
C {lab_pin.sym} -1240 720 0 0 {name=l21 lab=VSS}
C {capa.sym} -1090 690 0 0 {name=CW_VCN value=4.5f m=1}
C {lab_pin.sym} -1090 660 0 0 {name=l22 lab=VCN}
C {lab_pin.sym} -1090 720 0 0 {name=l23 lab=VSS}
C {capa.sym} -940 690 0 0 {name=CW_TAIL value=1.5f m=1}
C {lab_pin.sym} -940 660 0 0 {name=l24 lab=TAIL}
C {lab_pin.sym} -940 720 0 0 {name=l25 lab=VSS}
C {capa.sym} -790 690 0 0 {name=CW_F1 value=2.25f m=1}
C {lab_pin.sym} -790 660 0 0 {name=l26 lab=F1}
C {lab_pin.sym} -790 720 0 0 {name=l27 lab=VSS}
C {capa.sym} -640 690 0 0 {name=CW_F2 value=2.25f m=1}
C {lab_pin.sym} -640 660 0 0 {name=l28 lab=F2}
C {lab_pin.sym} -640 720 0 0 {name=l29 lab=VSS}
C {capa.sym} -490 690 0 0 {name=CW_G1 value=2.25f m=1}
C {lab_pin.sym} -490 660 0 0 {name=l30 lab=G1}
C {lab_pin.sym} -490 720 0 0 {name=l31 lab=VSS}
C {capa.sym} -340 690 0 0 {name=CW_Y value=6f m=1}
C {lab_pin.sym} -340 660 0 0 {name=l32 lab=Y}
C {lab_pin.sym} -340 720 0 0 {name=l33 lab=VSS}
N -1300 -500 -170 -500 {}
N -170 -500 300 -500 {}
N 300 -500 700 -500 {}
N 700 -500 1120 -500 {}
N -1300 450 -1080 450 {}
N -1080 450 -880 450 {}
N -880 450 -680 450 {}
N -680 450 -460 450 {}
N -460 450 300 450 {}
N 300 450 700 450 {}
N 700 450 880 450 {}
N 880 450 1120 450 {}
N -1080 380 -1080 410 {}
N -1080 410 -1080 450 {}
N -880 380 -880 410 {}
N -880 410 -880 450 {}
N -680 380 -680 410 {}
N -680 410 -680 450 {}
N -880 170 -880 200 {}
N -880 130 -880 170 {}
N -680 170 -680 200 {}
N -680 130 -680 170 {}
N -1300 300 -1140 300 {}
N -1140 300 -1080 300 {}
N -1080 300 -1080 350 {}
N -1140 380 -1120 380 {}
N -1140 300 -1140 380 {}
N -1080 300 -960 300 {}
N -960 300 -960 380 {}
N -960 380 -920 380 {}
N -880 230 -880 260 {}
N -880 260 -880 300 {}
N -880 300 -880 320 {}
N -880 320 -880 350 {}
N -940 200 -920 200 {}
N -940 200 -940 260 {}
N -940 260 -880 260 {}
N -880 300 -760 300 {}
N -760 200 -760 300 {}
N -760 200 -720 200 {}
N -680 230 -680 280 {}
N -680 280 -680 320 {}
N -680 320 -680 350 {}
N -740 380 -720 380 {}
N -740 320 -740 380 {}
N -740 320 -680 320 {}
N -170 -360 -170 -330 {}
N -170 -500 -170 -360 {}
N -60 -180 -60 -150 {}
N -280 -180 -280 -150 {}
N -280 -220 -280 -180 {}
N -280 -220 -170 -220 {}
N -170 -220 -120 -220 {}
N -120 -220 -60 -220 {}
N -60 -220 -60 -180 {}
N -170 -300 -170 -220 {}
N -1300 -260 20 -260 {}
N 20 -260 20 -150 {}
N -20 -150 20 -150 {}
N -1300 -150 -460 -150 {}
N -460 -150 -320 -150 {}
N -460 100 -460 130 {}
N -460 130 -460 450 {}
N -460 -150 -460 70 {}
N 300 -330 300 -300 {}
N 300 -500 300 -330 {}
N 700 -330 700 -300 {}
N 700 -500 700 -330 {}
N 300 300 300 330 {}
N 300 330 300 450 {}
N 700 300 700 330 {}
N 700 330 700 450 {}
N 340 -300 380 -300 {}
N 380 -300 660 -300 {}
N 300 -270 300 -240 {}
N 300 -240 300 -120 {}
N 300 -120 300 30 {}
N 300 -240 380 -240 {}
N 380 -300 380 -240 {}
N -60 -120 -60 100 {}
N -60 100 -60 150 {}
N -60 150 300 150 {}
N 300 90 300 150 {}
N 300 150 300 270 {}
N -280 -120 -280 100 {}
N -280 100 -280 200 {}
N -280 200 700 200 {}
N 700 90 700 200 {}
N 700 200 700 270 {}
N 700 -270 700 -100 {}
N 700 -100 700 30 {}
N 1120 150 1120 180 {}
N 1120 180 1120 450 {}
N 700 -100 780 -100 {}
N 780 -100 880 -100 {}
N 880 -100 1080 -100 {}
N 880 -100 880 -30 {}
N 880 30 880 450 {}
N 1120 -500 1120 -130 {}
N 1120 -70 1120 0 {}
N 1120 0 1120 120 {}
N 1120 0 1500 0 {}
