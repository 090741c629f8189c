v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNB l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bias diode for the 5 uA from IB} -60 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MNP l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {2.5 uA into the PMOS bias diode} 340 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=VBP}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MPB l=1u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PMOS bias diode at 2.5 uA, weak inversion so the top sources need little headroom} 740 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=VBP}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=VBP}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MPC l=1u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {2.5 uA into the NMOS cascode bias} 1140 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=VBP}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=VCN}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MNCD l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {long diode puts VCN about 0.3 V above the mirror gates so MN3 and MN4 stay saturated} 1540 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=VCN}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=VCN}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=MNC l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {2.5 uA out of the PMOS cascode bias} 1940 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=VCP}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=IB}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=MPCD l=3u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {splits the 0.4 V above OUT (2.3 V at 2.7 V) between MP4 and MP6, width chosen for the least error change at the slow corner} 2340 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 -30 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 2380 0 0 0 {name=l26 lab=VCP}
C {lab_pin.sym} 2420 30 0 0 {name=l27 lab=VCP}
C {lab_pin.sym} 2420 0 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 0 0 0 {name=MN1 l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {NMOS pair, 21 uA, small because its gate charge lands in the integrator while the hold is joined} 2740 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 -30 0 0 {name=l29 lab=D1}
C {lab_pin.sym} 2780 0 0 0 {name=l30 lab=IN}
C {lab_pin.sym} 2820 30 0 0 {name=l31 lab=TN}
C {lab_pin.sym} 2820 0 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MN2 l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {NMOS pair, 21 uA, small because its gate charge lands in the integrator while the hold is joined} -60 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 0 {name=l33 lab=D2}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=OUT}
C {lab_pin.sym} 20 330 0 0 {name=l35 lab=TN}
C {lab_pin.sym} 20 300 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=MNC1 l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {holds the pair drain about 0.3 V above TN, so the FP1 swing of a boost does not reach IN through the gate-drain capacitance} 340 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 270 0 0 {name=l37 lab=FP1}
C {lab_pin.sym} 380 300 0 0 {name=l38 lab=VCB}
C {lab_pin.sym} 420 330 0 0 {name=l39 lab=D1}
C {lab_pin.sym} 420 300 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=MNC2 l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {matches MNC1 and keeps the pair output resistance off FP2} 740 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 270 0 0 {name=l41 lab=FP2}
C {lab_pin.sym} 780 300 0 0 {name=l42 lab=VCB}
C {lab_pin.sym} 820 330 0 0 {name=l43 lab=D2}
C {lab_pin.sym} 820 300 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 300 0 0 {name=MPCB l=1u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {2.5 uA into the cascode bias diode} 1140 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 270 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 1180 300 0 0 {name=l46 lab=VBP}
C {lab_pin.sym} 1220 330 0 0 {name=l47 lab=VCB}
C {lab_pin.sym} 1220 300 0 0 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 300 0 0 {name=MNCB l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {long diode on TN, so VCB follows the input common mode} 1540 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 270 0 0 {name=l49 lab=VCB}
C {lab_pin.sym} 1580 300 0 0 {name=l50 lab=VCB}
C {lab_pin.sym} 1620 330 0 0 {name=l51 lab=TN}
C {lab_pin.sym} 1620 300 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 300 0 0 {name=MNT l=2u w=36u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {NMOS tail, 45 uA (2.5 uA of it through MNCB), sets the transconductance that settles the output capacitance} 1940 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 270 0 0 {name=l53 lab=TN}
C {lab_pin.sym} 1980 300 0 0 {name=l54 lab=IB}
C {lab_pin.sym} 2020 330 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 2020 300 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 300 0 0 {name=MP1 l=0.5u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PMOS pair, small because it works only below 1.5 V} 2340 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 270 0 0 {name=l57 lab=TP}
C {lab_pin.sym} 2380 300 0 0 {name=l58 lab=IN}
C {lab_pin.sym} 2420 330 0 0 {name=l59 lab=FN1}
C {lab_pin.sym} 2420 300 0 0 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 300 0 0 {name=MP2 l=0.5u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PMOS pair, small because it works only below 1.5 V} 2740 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 270 0 0 {name=l61 lab=TP}
C {lab_pin.sym} 2780 300 0 0 {name=l62 lab=OUT}
C {lab_pin.sym} 2820 330 0 0 {name=l63 lab=FN2}
C {lab_pin.sym} 2820 300 0 0 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MPT l=1u w=38.4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PMOS tail, 6 uA} -60 650 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l66 lab=VBP}
C {lab_pin.sym} 20 630 0 0 {name=l67 lab=TP}
C {lab_pin.sym} 20 600 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=MSW l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {takes the PMOS tail once IN passes VSW, so the hand-over does not follow VDD} 340 650 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 570 0 0 {name=l69 lab=TP}
C {lab_pin.sym} 380 600 0 0 {name=l70 lab=VSW}
C {lab_pin.sym} 420 630 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 420 600 0 0 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 600 0 0 {name=MP3 l=1u w=179.2u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
T {top source, 28 uA in weak inversion, 0.15 V saturation voltage} 740 650 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 570 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 780 600 0 0 {name=l74 lab=VBP}
C {lab_pin.sym} 820 630 0 0 {name=l75 lab=FP1}
C {lab_pin.sym} 820 600 0 0 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 600 0 0 {name=MP4 l=1u w=179.2u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
T {top source, 28 uA in weak inversion, 0.15 V saturation voltage} 1140 650 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 570 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 1180 600 0 0 {name=l78 lab=VBP}
C {lab_pin.sym} 1220 630 0 0 {name=l79 lab=FP2}
C {lab_pin.sym} 1220 600 0 0 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 600 0 0 {name=MP5 l=2u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PMOS cascode, 8 uA, kept smaller than MP6 so FP1 moves fast when MPO turns on} 1540 650 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 570 0 0 {name=l81 lab=FP1}
C {lab_pin.sym} 1580 600 0 0 {name=l82 lab=VCP}
C {lab_pin.sym} 1620 630 0 0 {name=l83 lab=N1}
C {lab_pin.sym} 1620 600 0 0 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 600 0 0 {name=MP6 l=3u w=110u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PMOS cascode, 8 uA, 3u long for output resistance with 0.2 V across it at the slow corner} 1940 650 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 570 0 0 {name=l85 lab=FP2}
C {lab_pin.sym} 1980 600 0 0 {name=l86 lab=VCP}
C {lab_pin.sym} 2020 630 0 0 {name=l87 lab=OUT}
C {lab_pin.sym} 2020 600 0 0 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 600 0 0 {name=MN5 l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {NMOS cascode, 8 uA, L of 2u for output resistance} 2340 650 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 570 0 0 {name=l89 lab=N1}
C {lab_pin.sym} 2380 600 0 0 {name=l90 lab=VCN}
C {lab_pin.sym} 2420 630 0 0 {name=l91 lab=FN1}
C {lab_pin.sym} 2420 600 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 600 0 0 {name=MN6 l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {NMOS cascode, 8 uA, L of 2u for output resistance} 2740 650 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 570 0 0 {name=l93 lab=OUT}
C {lab_pin.sym} 2780 600 0 0 {name=l94 lab=VCN}
C {lab_pin.sym} 2820 630 0 0 {name=l95 lab=FN2}
C {lab_pin.sym} 2820 600 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=MN3 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {mirror, 8 uA above the hand-over and 12 uA below} -60 950 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 870 0 0 {name=l97 lab=FN1}
C {lab_pin.sym} -20 900 0 0 {name=l98 lab=N1}
C {lab_pin.sym} 20 930 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 20 900 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 900 0 0 {name=MN4 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {mirror, 8 uA above the hand-over and 12 uA below} 340 950 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 870 0 0 {name=l101 lab=FN2}
C {lab_pin.sym} 380 900 0 0 {name=l102 lab=N1}
C {lab_pin.sym} 420 930 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 420 900 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 900 0 0 {name=MCP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {clamps FP1 about 1 V below VDD once the NMOS pair draws more than MP3 gives, and feeds that excess to MPO} 740 950 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 870 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 780 900 0 0 {name=l106 lab=FP1}
C {lab_pin.sym} 820 930 0 0 {name=l107 lab=FP1}
C {lab_pin.sym} 820 900 0 0 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 900 0 0 {name=MPO l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {push device, 40 times MCP, off within 20 mV of balance so it adds no error at DC} 1140 950 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 870 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 1180 900 0 0 {name=l110 lab=FP1}
C {lab_pin.sym} 1220 930 0 0 {name=l111 lab=OUT}
C {lab_pin.sym} 1220 900 0 0 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 900 0 0 {name=MCN l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {clamps FP2 on a falling step, same role as MCP} 1540 950 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 870 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 1580 900 0 0 {name=l114 lab=FP2}
C {lab_pin.sym} 1620 930 0 0 {name=l115 lab=FP2}
C {lab_pin.sym} 1620 900 0 0 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 900 0 0 {name=MPM l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {copies the FP2 clamp current twice into SK} 1940 950 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 870 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} 1980 900 0 0 {name=l118 lab=FP2}
C {lab_pin.sym} 2020 930 0 0 {name=l119 lab=SK}
C {lab_pin.sym} 2020 900 0 0 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 900 0 0 {name=MNK l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {diode for MNO} 2340 950 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 870 0 0 {name=l121 lab=SK}
C {lab_pin.sym} 2380 900 0 0 {name=l122 lab=SK}
C {lab_pin.sym} 2420 930 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 2420 900 0 0 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 900 0 0 {name=MNO l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {pull device, 10 times MNK, weak so that it cannot beat against MPO while the output tracks a fast integrator ramp} 2740 950 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 870 0 0 {name=l125 lab=OUT}
C {lab_pin.sym} 2780 900 0 0 {name=l126 lab=SK}
C {lab_pin.sym} 2820 930 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 2820 900 0 0 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=MNS l=4u w=1.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {sinks up to 1 uA from SK so that MPM leakage at 125 C cannot turn MNO on} -60 1250 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1170 0 0 {name=l129 lab=SK}
C {lab_pin.sym} -20 1200 0 0 {name=l130 lab=IB}
C {lab_pin.sym} 20 1230 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 20 1200 0 0 {name=l132 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 1200 0 0 {name=COUT model=cap_cmim w=63.2e-6 l=63.2e-6 m=1 spiceprefix=X}
T {6 pF, with the 2 pF load, sets the bandwidth for the noise line; more gives less noise and slower settling at the slow corner} 340 1250 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 1170 0 0 {name=l133 lab=OUT}
C {lab_pin.sym} 400 1230 0 0 {name=l134 lab=VSS}
C {iopin.sym} -400 0 0 0 {name=p1 lab=IN}
C {iopin.sym} -400 40 0 0 {name=p2 lab=OUT}
C {iopin.sym} -400 80 0 0 {name=p3 lab=IB}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VSW}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
