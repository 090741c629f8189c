v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {IREF MIRROR} -20 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNR l=4u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {IREF diode, 0.8 V at 10 uA} 40 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=IREF}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 0 0 0 {name=MNM l=4u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {copies IREF into the PMOS master} 290 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 270 -30 0 0 {name=l5 lab=PD}
C {lab_pin.sym} 230 0 0 0 {name=l6 lab=IREF}
C {lab_pin.sym} 270 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 270 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 0 0 0 {name=MPD[9:0] l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {master, ten 1 uA units} 540 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 480 0 0 0 {name=l10 lab=PD}
C {lab_pin.sym} 520 30 0 0 {name=l11 lab=PD}
C {lab_pin.sym} 520 0 0 0 {name=l12 lab=VDD}
T {REFERENCE STRING} -20 170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 250 0 0 {name=MPS[9:0] l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {10 uA into the string; W/L 1 keeps 0.2 V of saturation} 40 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 220 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} -20 250 0 0 {name=l14 lab=PD}
C {lab_pin.sym} 20 280 0 0 {name=l15 lab=VREF}
C {lab_pin.sym} 20 250 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/rppd.sym} 250 250 0 0 {name=RS0 w=1e-6 l=96.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {one 0.256 V segment, rppd for its low drift} 290 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 250 220 0 0 {name=l17 lab=VX}
C {lab_pin.sym} 250 280 0 0 {name=l18 lab=VSS}
C {sg13g2_pr/rppd.sym} 500 250 0 0 {name=RS1 w=1e-6 l=96.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {one 0.256 V segment, rppd for its low drift} 540 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 220 0 0 {name=l19 lab=N2}
C {lab_pin.sym} 500 280 0 0 {name=l20 lab=VX}
C {sg13g2_pr/rppd.sym} 750 250 0 0 {name=RS2 w=1e-6 l=96.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {one 0.256 V segment, rppd for its low drift} 790 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 750 220 0 0 {name=l21 lab=N3}
C {lab_pin.sym} 750 280 0 0 {name=l22 lab=N2}
C {sg13g2_pr/rppd.sym} 1000 250 0 0 {name=RS3 w=1e-6 l=96.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {one 0.256 V segment, rppd for its low drift} 1040 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 220 0 0 {name=l23 lab=N4}
C {lab_pin.sym} 1000 280 0 0 {name=l24 lab=N3}
C {sg13g2_pr/rppd.sym} 1250 250 0 0 {name=RS4 w=1e-6 l=96.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {one 0.256 V segment, rppd for its low drift} 1290 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1250 220 0 0 {name=l25 lab=N5}
C {lab_pin.sym} 1250 280 0 0 {name=l26 lab=N4}
C {sg13g2_pr/rppd.sym} 0 500 0 0 {name=RS5A w=1e-6 l=64.27e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {two thirds of a segment puts VSW at 1.45 V} 40 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 470 0 0 {name=l27 lab=VSW}
C {lab_pin.sym} 0 530 0 0 {name=l28 lab=N5}
C {sg13g2_pr/rppd.sym} 250 500 0 0 {name=RS5B w=1e-6 l=32.13e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {the last third of that segment} 290 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 250 470 0 0 {name=l29 lab=VTH}
C {lab_pin.sym} 250 530 0 0 {name=l30 lab=VSW}
C {sg13g2_pr/rppd.sym} 500 500 0 0 {name=RS6 w=1e-6 l=96.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {one 0.256 V segment, rppd for its low drift} 540 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 470 0 0 {name=l31 lab=N7}
C {lab_pin.sym} 500 530 0 0 {name=l32 lab=VTH}
C {sg13g2_pr/rppd.sym} 750 500 0 0 {name=RS7 w=1e-6 l=96.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {one 0.256 V segment, rppd for its low drift} 790 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 750 470 0 0 {name=l33 lab=N8}
C {lab_pin.sym} 750 530 0 0 {name=l34 lab=N7}
C {sg13g2_pr/rppd.sym} 1000 500 0 0 {name=RS8 w=1e-6 l=96.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {one 0.256 V segment, rppd for its low drift} 1040 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 470 0 0 {name=l35 lab=VREF}
C {lab_pin.sym} 1000 530 0 0 {name=l36 lab=N8}
T {TAPS AND DECOUPLING} -20 670 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 750 0 0 {name=CX model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
T {5 pF filters the string noise on VX} 40 730 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 720 0 0 {name=l37 lab=VX}
C {lab_pin.sym} 0 780 0 0 {name=l38 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 250 750 0 0 {name=CT model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
T {5 pF against comparator kick-back} 290 730 0 0 0.2 0.2 {}
C {lab_pin.sym} 250 720 0 0 {name=l39 lab=VTH}
C {lab_pin.sym} 250 780 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 500 750 0 0 {name=CW model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
T {5 pF on the buffer tail reference} 540 730 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 720 0 0 {name=l41 lab=VSW}
C {lab_pin.sym} 500 780 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 750 750 0 0 {name=CR[1:0] model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
T {10 pF: VREF feeds nine followers} 790 730 0 0 0.2 0.2 {}
C {lab_pin.sym} 750 720 0 0 {name=l43 lab=VREF}
C {lab_pin.sym} 750 780 0 0 {name=l44 lab=VSS}
T {BIAS OUTPUTS, 1 uA UNITS} -20 920 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=MOIBA[1:0] l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {input amplifier, 2 uA} 40 980 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 970 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} -20 1000 0 0 {name=l46 lab=PD}
C {lab_pin.sym} 20 1030 0 0 {name=l47 lab=IBA}
C {lab_pin.sym} 20 1000 0 0 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 1000 0 0 {name=MOIBC[1:0] l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cascode replica, 2 uA} 290 980 0 0 0.2 0.2 {}
C {lab_pin.sym} 270 970 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 230 1000 0 0 {name=l50 lab=PD}
C {lab_pin.sym} 270 1030 0 0 {name=l51 lab=IBC}
C {lab_pin.sym} 270 1000 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 1000 0 0 {name=MOIBL0[1:0] l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {limit amplifier 0, 2 uA} 540 980 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 970 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 480 1000 0 0 {name=l54 lab=PD}
C {lab_pin.sym} 520 1030 0 0 {name=l55 lab=IBL0}
C {lab_pin.sym} 520 1000 0 0 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 1000 0 0 {name=MOIBL1[1:0] l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {limit amplifier 1, 2 uA} 790 980 0 0 0.2 0.2 {}
C {lab_pin.sym} 770 970 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 730 1000 0 0 {name=l58 lab=PD}
C {lab_pin.sym} 770 1030 0 0 {name=l59 lab=IBL1}
C {lab_pin.sym} 770 1000 0 0 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1000 0 0 {name=MOIBB0[4:0] l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {buffer 0, 5 uA} 1040 980 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 970 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 980 1000 0 0 {name=l62 lab=PD}
C {lab_pin.sym} 1020 1030 0 0 {name=l63 lab=IBB0}
C {lab_pin.sym} 1020 1000 0 0 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1250 0 0 {name=MOIBB1[4:0] l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {buffer 1, 5 uA} 40 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1220 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} -20 1250 0 0 {name=l66 lab=PD}
C {lab_pin.sym} 20 1280 0 0 {name=l67 lab=IBB1}
C {lab_pin.sym} 20 1250 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 1250 0 0 {name=MOIBB2[4:0] l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {buffer 2, 5 uA} 290 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 270 1220 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 230 1250 0 0 {name=l70 lab=PD}
C {lab_pin.sym} 270 1280 0 0 {name=l71 lab=IBB2}
C {lab_pin.sym} 270 1250 0 0 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 1250 0 0 {name=MOIBK0 l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {comparator 0, 1 uA} 540 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 1220 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 480 1250 0 0 {name=l74 lab=PD}
C {lab_pin.sym} 520 1280 0 0 {name=l75 lab=IBK0}
C {lab_pin.sym} 520 1250 0 0 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 1250 0 0 {name=MOIBK1 l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {comparator 1, 1 uA} 790 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 770 1220 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 730 1250 0 0 {name=l78 lab=PD}
C {lab_pin.sym} 770 1280 0 0 {name=l79 lab=IBK1}
C {lab_pin.sym} 770 1250 0 0 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1250 0 0 {name=MOIBK2 l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {comparator 2, 1 uA} 1040 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 1220 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 980 1250 0 0 {name=l82 lab=PD}
C {lab_pin.sym} 1020 1280 0 0 {name=l83 lab=IBK2}
C {lab_pin.sym} 1020 1250 0 0 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1500 0 0 {name=MOIBV0 l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {reference follower, 1 uA} 40 1480 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1470 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} -20 1500 0 0 {name=l86 lab=PD}
C {lab_pin.sym} 20 1530 0 0 {name=l87 lab=IBV0}
C {lab_pin.sym} 20 1500 0 0 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 1500 0 0 {name=MOIBV1 l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {reference follower, 1 uA} 290 1480 0 0 0.2 0.2 {}
C {lab_pin.sym} 270 1470 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 230 1500 0 0 {name=l90 lab=PD}
C {lab_pin.sym} 270 1530 0 0 {name=l91 lab=IBV1}
C {lab_pin.sym} 270 1500 0 0 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 1500 0 0 {name=MOIBV2 l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {reference follower, 1 uA} 540 1480 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 1470 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 480 1500 0 0 {name=l94 lab=PD}
C {lab_pin.sym} 520 1530 0 0 {name=l95 lab=IBV2}
C {lab_pin.sym} 520 1500 0 0 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 1500 0 0 {name=MOIBV3 l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {reference follower, 1 uA} 790 1480 0 0 0.2 0.2 {}
C {lab_pin.sym} 770 1470 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 730 1500 0 0 {name=l98 lab=PD}
C {lab_pin.sym} 770 1530 0 0 {name=l99 lab=IBV3}
C {lab_pin.sym} 770 1500 0 0 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1500 0 0 {name=MOIBV4 l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {reference follower, 1 uA} 1040 1480 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 1470 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 980 1500 0 0 {name=l102 lab=PD}
C {lab_pin.sym} 1020 1530 0 0 {name=l103 lab=IBV4}
C {lab_pin.sym} 1020 1500 0 0 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1750 0 0 {name=MOIBV5 l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {reference follower, 1 uA} 40 1730 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1720 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} -20 1750 0 0 {name=l106 lab=PD}
C {lab_pin.sym} 20 1780 0 0 {name=l107 lab=IBV5}
C {lab_pin.sym} 20 1750 0 0 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 1750 0 0 {name=MOIBV6 l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {reference follower, 1 uA} 290 1730 0 0 0.2 0.2 {}
C {lab_pin.sym} 270 1720 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 230 1750 0 0 {name=l110 lab=PD}
C {lab_pin.sym} 270 1780 0 0 {name=l111 lab=IBV6}
C {lab_pin.sym} 270 1750 0 0 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 1750 0 0 {name=MOIBV7 l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {reference follower, 1 uA} 540 1730 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 1720 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 480 1750 0 0 {name=l114 lab=PD}
C {lab_pin.sym} 520 1780 0 0 {name=l115 lab=IBV7}
C {lab_pin.sym} 520 1750 0 0 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 1750 0 0 {name=MOIBV8 l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {reference follower, 1 uA} 790 1730 0 0 0.2 0.2 {}
C {lab_pin.sym} 770 1720 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} 730 1750 0 0 {name=l118 lab=PD}
C {lab_pin.sym} 770 1780 0 0 {name=l119 lab=IBV8}
C {lab_pin.sym} 770 1750 0 0 {name=l120 lab=VDD}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=IREF}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=VX}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=VTH}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=VREF}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=VSW}
C {iopin.sym} -300 -150 0 0 {name=p6 lab=IBA}
C {iopin.sym} -300 -120 0 0 {name=p7 lab=IBC}
C {iopin.sym} -300 -90 0 0 {name=p8 lab=IBL0}
C {iopin.sym} -300 -60 0 0 {name=p9 lab=IBL1}
C {iopin.sym} -300 -30 0 0 {name=p10 lab=IBB0}
C {iopin.sym} -300 0 0 0 {name=p11 lab=IBB1}
C {iopin.sym} -300 30 0 0 {name=p12 lab=IBB2}
C {iopin.sym} -300 60 0 0 {name=p13 lab=IBK0}
C {iopin.sym} -300 90 0 0 {name=p14 lab=IBK1}
C {iopin.sym} -300 120 0 0 {name=p15 lab=IBK2}
C {iopin.sym} -300 150 0 0 {name=p16 lab=IBV0}
C {iopin.sym} -300 180 0 0 {name=p17 lab=IBV1}
C {iopin.sym} -300 210 0 0 {name=p18 lab=IBV2}
C {iopin.sym} -300 240 0 0 {name=p19 lab=IBV3}
C {iopin.sym} -300 270 0 0 {name=p20 lab=IBV4}
C {iopin.sym} -300 300 0 0 {name=p21 lab=IBV5}
C {iopin.sym} -300 330 0 0 {name=p22 lab=IBV6}
C {iopin.sym} -300 360 0 0 {name=p23 lab=IBV7}
C {iopin.sym} -300 390 0 0 {name=p24 lab=IBV8}
C {iopin.sym} -300 420 0 0 {name=p25 lab=VDD}
C {iopin.sym} -300 450 0 0 {name=p26 lab=VSS}

