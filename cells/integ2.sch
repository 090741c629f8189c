v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MSI l=0.45u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {steer to integrator, 20u keeps the drop near 0.1 V at 35 uA and 1.4 V} -60 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=CAS}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=SI_N}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=INT}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MSR l=0.45u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {steer to rail, 1 k at 2.3 V holds CAS within 35 mV of RAIL} 340 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=CAS}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=SR_N}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=RAIL}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MRR l=0.45u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {reset to rail, 16u settles 0.9 V in 125 ns from the lowest level} 740 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=INT}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=RR_N}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=RAIL}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MRV l=0.45u w=64u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {reset to VRST copy, 64u gives a time constant near 2 ns with the hold joined} 1140 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=INT}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=RV_N}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=VRSTC}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MTA l=0.45u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PMOS half of the hold A switch, 40u keeps the hold lag near 0.1% of the ramp at 2.3 V} 1540 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=HA}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=TA_N}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=INT}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MIAP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {inverter for the NMOS half of the hold A switch} 1940 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=TA_N}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=TA}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 0 0 0 {name=MIAN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {inverter for the NMOS half of the hold A switch} 2340 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 -30 0 0 {name=l25 lab=TA}
C {lab_pin.sym} 2380 0 0 0 {name=l26 lab=TA_N}
C {lab_pin.sym} 2420 30 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 2420 0 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 0 0 0 {name=MNA l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {NMOS half of the hold A switch, 5u carries the hold current near 1.4 V where the PMOS fades and balances its charge} 2740 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 -30 0 0 {name=l29 lab=INT}
C {lab_pin.sym} 2780 0 0 0 {name=l30 lab=TA}
C {lab_pin.sym} 2820 30 0 0 {name=l31 lab=HA}
C {lab_pin.sym} 2820 0 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MDA l=0.45u w=28u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {dummy at 70% of MTA, the hold share of its channel charge, taken back as SR_N falls at 200 ns} -60 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 0 {name=l33 lab=HA}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=SR_N}
C {lab_pin.sym} 20 330 0 0 {name=l35 lab=HA}
C {lab_pin.sym} 20 300 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 300 0 0 {name=MBA l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {hold A to buffer, carries only the input charge of SEL} 340 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 270 0 0 {name=l37 lab=HA}
C {lab_pin.sym} 380 300 0 0 {name=l38 lab=BA_N}
C {lab_pin.sym} 420 330 0 0 {name=l39 lab=SEL}
C {lab_pin.sym} 420 300 0 0 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 300 0 0 {name=MHA l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {hold A reset, 400 ns to settle 2.94 pF from 1.3 V} 740 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 270 0 0 {name=l41 lab=HA}
C {lab_pin.sym} 780 300 0 0 {name=l42 lab=HA_N}
C {lab_pin.sym} 820 330 0 0 {name=l43 lab=HREF}
C {lab_pin.sym} 820 300 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1200 300 0 0 {name=CHA model=cap_cmim w=44.27e-6 l=44.27e-6 m=1 spiceprefix=X}
T {hold A, 2.94 pF is 70% of C0 for a small sampling kTC} 1140 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 270 0 0 {name=l45 lab=HA}
C {lab_pin.sym} 1200 330 0 0 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 300 0 0 {name=MTB l=0.45u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PMOS half of the hold B switch, 40u keeps the hold lag near 0.1% of the ramp at 2.3 V} 1540 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 270 0 0 {name=l47 lab=HB}
C {lab_pin.sym} 1580 300 0 0 {name=l48 lab=TB_N}
C {lab_pin.sym} 1620 330 0 0 {name=l49 lab=INT}
C {lab_pin.sym} 1620 300 0 0 {name=l50 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 300 0 0 {name=MIBP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {inverter for the NMOS half of the hold B switch} 1940 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 270 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 1980 300 0 0 {name=l52 lab=TB_N}
C {lab_pin.sym} 2020 330 0 0 {name=l53 lab=TB}
C {lab_pin.sym} 2020 300 0 0 {name=l54 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 300 0 0 {name=MIBN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {inverter for the NMOS half of the hold B switch} 2340 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 270 0 0 {name=l55 lab=TB}
C {lab_pin.sym} 2380 300 0 0 {name=l56 lab=TB_N}
C {lab_pin.sym} 2420 330 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 2420 300 0 0 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 300 0 0 {name=MNB l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {NMOS half of the hold B switch, 5u carries the hold current near 1.4 V where the PMOS fades and balances its charge} 2740 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 270 0 0 {name=l59 lab=INT}
C {lab_pin.sym} 2780 300 0 0 {name=l60 lab=TB}
C {lab_pin.sym} 2820 330 0 0 {name=l61 lab=HB}
C {lab_pin.sym} 2820 300 0 0 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MDB l=0.45u w=28u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {dummy at 70% of MTB, the hold share of its channel charge, taken back as SR_N falls at 200 ns} -60 650 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 0 {name=l63 lab=HB}
C {lab_pin.sym} -20 600 0 0 {name=l64 lab=SR_N}
C {lab_pin.sym} 20 630 0 0 {name=l65 lab=HB}
C {lab_pin.sym} 20 600 0 0 {name=l66 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=MBB l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {hold B to buffer, carries only the input charge of SEL} 340 650 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 570 0 0 {name=l67 lab=HB}
C {lab_pin.sym} 380 600 0 0 {name=l68 lab=BB_N}
C {lab_pin.sym} 420 630 0 0 {name=l69 lab=SEL}
C {lab_pin.sym} 420 600 0 0 {name=l70 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 600 0 0 {name=MHB l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {hold B reset, 400 ns to settle 2.94 pF from 1.3 V} 740 650 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 570 0 0 {name=l71 lab=HB}
C {lab_pin.sym} 780 600 0 0 {name=l72 lab=HB_N}
C {lab_pin.sym} 820 630 0 0 {name=l73 lab=HREF}
C {lab_pin.sym} 820 600 0 0 {name=l74 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=CHB model=cap_cmim w=44.27e-6 l=44.27e-6 m=1 spiceprefix=X}
T {hold B, 2.94 pF is 70% of C0 for a small sampling kTC} 1140 650 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 570 0 0 {name=l75 lab=HB}
C {lab_pin.sym} 1200 630 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1600 600 0 0 {name=CI model=cap_cmim w=38.73e-6 l=38.73e-6 m=1 spiceprefix=X}
T {fixed part, 2.256 pF, with the hold, 208 trim steps and the switch load 2.75 C0 at centre code} 1540 650 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 570 0 0 {name=l77 lab=INT}
C {lab_pin.sym} 1600 630 0 0 {name=l78 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 600 0 0 {name=MF0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {fine bit 0, width in step with the bit so its channel adds the same share to every unit} 1940 650 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 570 0 0 {name=l79 lab=TF0}
C {lab_pin.sym} 1980 600 0 0 {name=l80 lab=T_N[0]}
C {lab_pin.sym} 2020 630 0 0 {name=l81 lab=INT}
C {lab_pin.sym} 2020 600 0 0 {name=l82 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 2400 600 0 0 {name=CF0 model=cap_cmim w=4.220e-6 l=4.220e-6 m=1 spiceprefix=X}
T {1 fine units, each with its share of the switch one step of 0.25% of the nominal} 2340 650 0 0 0.2 0.2 {}
C {lab_pin.sym} 2400 570 0 0 {name=l83 lab=TF0}
C {lab_pin.sym} 2400 630 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 600 0 0 {name=MF1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {fine bit 1, width in step with the bit so its channel adds the same share to every unit} 2740 650 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 570 0 0 {name=l85 lab=TF1}
C {lab_pin.sym} 2780 600 0 0 {name=l86 lab=T_N[1]}
C {lab_pin.sym} 2820 630 0 0 {name=l87 lab=INT}
C {lab_pin.sym} 2820 600 0 0 {name=l88 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=CF1[1:0] model=cap_cmim w=4.220e-6 l=4.220e-6 m=1 spiceprefix=X}
T {2 fine units, each with its share of the switch one step of 0.25% of the nominal} -60 950 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 870 0 0 {name=l89 lab=TF1}
C {lab_pin.sym} 0 930 0 0 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 900 0 0 {name=MF2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {fine bit 2, width in step with the bit so its channel adds the same share to every unit} 340 950 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 870 0 0 {name=l91 lab=TF2}
C {lab_pin.sym} 380 900 0 0 {name=l92 lab=T_N[2]}
C {lab_pin.sym} 420 930 0 0 {name=l93 lab=INT}
C {lab_pin.sym} 420 900 0 0 {name=l94 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 800 900 0 0 {name=CF2[3:0] model=cap_cmim w=4.220e-6 l=4.220e-6 m=1 spiceprefix=X}
T {4 fine units, each with its share of the switch one step of 0.25% of the nominal} 740 950 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 870 0 0 {name=l95 lab=TF2}
C {lab_pin.sym} 800 930 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 900 0 0 {name=MF3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {fine bit 3, width in step with the bit so its channel adds the same share to every unit} 1140 950 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 870 0 0 {name=l97 lab=TF3}
C {lab_pin.sym} 1180 900 0 0 {name=l98 lab=T_N[3]}
C {lab_pin.sym} 1220 930 0 0 {name=l99 lab=INT}
C {lab_pin.sym} 1220 900 0 0 {name=l100 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1600 900 0 0 {name=CF3[7:0] model=cap_cmim w=4.220e-6 l=4.220e-6 m=1 spiceprefix=X}
T {8 fine units, each with its share of the switch one step of 0.25% of the nominal} 1540 950 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 870 0 0 {name=l101 lab=TF3}
C {lab_pin.sym} 1600 930 0 0 {name=l102 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 900 0 0 {name=MF4 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {fine bit 4, width in step with the bit so its channel adds the same share to every unit} 1940 950 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 870 0 0 {name=l103 lab=TF4}
C {lab_pin.sym} 1980 900 0 0 {name=l104 lab=T_N[4]}
C {lab_pin.sym} 2020 930 0 0 {name=l105 lab=INT}
C {lab_pin.sym} 2020 900 0 0 {name=l106 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 2400 900 0 0 {name=CF4[15:0] model=cap_cmim w=4.220e-6 l=4.220e-6 m=1 spiceprefix=X}
T {16 fine units, each with its share of the switch one step of 0.25% of the nominal} 2340 950 0 0 0.2 0.2 {}
C {lab_pin.sym} 2400 870 0 0 {name=l107 lab=TF4}
C {lab_pin.sym} 2400 930 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 900 0 0 {name=MC0 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {coarse bit 0, width in step with the bit, RC below 1 ns at 2.3 V} 2740 950 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 870 0 0 {name=l109 lab=TC0}
C {lab_pin.sym} 2780 900 0 0 {name=l110 lab=K_N[0]}
C {lab_pin.sym} 2820 930 0 0 {name=l111 lab=INT}
C {lab_pin.sym} 2820 900 0 0 {name=l112 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=CC0 model=cap_cmim w=21.080e-6 l=21.080e-6 m=1 spiceprefix=X}
T {1 coarse units, each with its share of the switch 24 fine steps (6%)} -60 1250 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1170 0 0 {name=l113 lab=TC0}
C {lab_pin.sym} 0 1230 0 0 {name=l114 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1200 0 0 {name=MC1 l=0.45u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {coarse bit 1, width in step with the bit, RC below 1 ns at 2.3 V} 340 1250 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1170 0 0 {name=l115 lab=TC1}
C {lab_pin.sym} 380 1200 0 0 {name=l116 lab=K_N[1]}
C {lab_pin.sym} 420 1230 0 0 {name=l117 lab=INT}
C {lab_pin.sym} 420 1200 0 0 {name=l118 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 800 1200 0 0 {name=CC1[1:0] model=cap_cmim w=21.080e-6 l=21.080e-6 m=1 spiceprefix=X}
T {2 coarse units, each with its share of the switch 24 fine steps (6%)} 740 1250 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 1170 0 0 {name=l119 lab=TC1}
C {lab_pin.sym} 800 1230 0 0 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1200 0 0 {name=MC2 l=0.45u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {coarse bit 2, width in step with the bit, RC below 1 ns at 2.3 V} 1140 1250 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1170 0 0 {name=l121 lab=TC2}
C {lab_pin.sym} 1180 1200 0 0 {name=l122 lab=K_N[2]}
C {lab_pin.sym} 1220 1230 0 0 {name=l123 lab=INT}
C {lab_pin.sym} 1220 1200 0 0 {name=l124 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1600 1200 0 0 {name=CC2[3:0] model=cap_cmim w=21.080e-6 l=21.080e-6 m=1 spiceprefix=X}
T {4 coarse units, each with its share of the switch 24 fine steps (6%)} 1540 1250 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 1170 0 0 {name=l125 lab=TC2}
C {lab_pin.sym} 1600 1230 0 0 {name=l126 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1200 0 0 {name=MC3 l=0.45u w=64u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {coarse bit 3, width in step with the bit, RC below 1 ns at 2.3 V} 1940 1250 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 1170 0 0 {name=l127 lab=TC3}
C {lab_pin.sym} 1980 1200 0 0 {name=l128 lab=K_N[3]}
C {lab_pin.sym} 2020 1230 0 0 {name=l129 lab=INT}
C {lab_pin.sym} 2020 1200 0 0 {name=l130 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 2400 1200 0 0 {name=CC3[7:0] model=cap_cmim w=21.080e-6 l=21.080e-6 m=1 spiceprefix=X}
T {8 coarse units, each with its share of the switch 24 fine steps (6%)} 2340 1250 0 0 0.2 0.2 {}
C {lab_pin.sym} 2400 1170 0 0 {name=l131 lab=TC3}
C {lab_pin.sym} 2400 1230 0 0 {name=l132 lab=VSS}
C {iopin.sym} -400 0 0 0 {name=p1 lab=CAS}
C {iopin.sym} -400 40 0 0 {name=p2 lab=RAIL}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VRSTC}
C {iopin.sym} -400 120 0 0 {name=p4 lab=HREF}
C {iopin.sym} -400 160 0 0 {name=p5 lab=SEL}
C {iopin.sym} -400 200 0 0 {name=p6 lab=RR_N}
C {iopin.sym} -400 240 0 0 {name=p7 lab=RV_N}
C {iopin.sym} -400 280 0 0 {name=p8 lab=SI_N}
C {iopin.sym} -400 320 0 0 {name=p9 lab=SR_N}
C {iopin.sym} -400 360 0 0 {name=p10 lab=TA_N}
C {iopin.sym} -400 400 0 0 {name=p11 lab=TB_N}
C {iopin.sym} -400 440 0 0 {name=p12 lab=BA_N}
C {iopin.sym} -400 480 0 0 {name=p13 lab=BB_N}
C {iopin.sym} -400 520 0 0 {name=p14 lab=HA_N}
C {iopin.sym} -400 560 0 0 {name=p15 lab=HB_N}
C {iopin.sym} -400 600 0 0 {name=p16 lab=T_N[4:0]}
C {iopin.sym} -400 640 0 0 {name=p17 lab=K_N[3:0]}
C {iopin.sym} -400 680 0 0 {name=p18 lab=VDD}
C {iopin.sym} -400 720 0 0 {name=p19 lab=VSS}
T {TRIM PARKING} 1980 2320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 2400 0 0 {name=MPF0 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {parks the unused plate at VSS} 2040 2380 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 2370 0 0 {name=l133 lab=TF0}
C {lab_pin.sym} 1980 2400 0 0 {name=l134 lab=T_N[0]}
C {lab_pin.sym} 2020 2430 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 2020 2400 0 0 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2250 2400 0 0 {name=MPF1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {minimum: the plate it parks is static} 2290 2380 0 0 0.2 0.2 {}
C {lab_pin.sym} 2270 2370 0 0 {name=l137 lab=TF1}
C {lab_pin.sym} 2230 2400 0 0 {name=l138 lab=T_N[1]}
C {lab_pin.sym} 2270 2430 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 2270 2400 0 0 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 2400 0 0 {name=MPF2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {minimum: the plate it parks is static} 2540 2380 0 0 0.2 0.2 {}
C {lab_pin.sym} 2520 2370 0 0 {name=l141 lab=TF2}
C {lab_pin.sym} 2480 2400 0 0 {name=l142 lab=T_N[2]}
C {lab_pin.sym} 2520 2430 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 2520 2400 0 0 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2750 2400 0 0 {name=MPF3 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {minimum: the plate it parks is static} 2790 2380 0 0 0.2 0.2 {}
C {lab_pin.sym} 2770 2370 0 0 {name=l145 lab=TF3}
C {lab_pin.sym} 2730 2400 0 0 {name=l146 lab=T_N[3]}
C {lab_pin.sym} 2770 2430 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 2770 2400 0 0 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 2400 0 0 {name=MPF4 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {minimum: the plate it parks is static} 3040 2380 0 0 0.2 0.2 {}
C {lab_pin.sym} 3020 2370 0 0 {name=l149 lab=TF4}
C {lab_pin.sym} 2980 2400 0 0 {name=l150 lab=T_N[4]}
C {lab_pin.sym} 3020 2430 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 3020 2400 0 0 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3250 2400 0 0 {name=MPC0 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {minimum: the plate it parks is static} 3290 2380 0 0 0.2 0.2 {}
C {lab_pin.sym} 3270 2370 0 0 {name=l153 lab=TC0}
C {lab_pin.sym} 3230 2400 0 0 {name=l154 lab=K_N[0]}
C {lab_pin.sym} 3270 2430 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 3270 2400 0 0 {name=l156 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 2400 0 0 {name=MPC1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {minimum: the plate it parks is static} 3540 2380 0 0 0.2 0.2 {}
C {lab_pin.sym} 3520 2370 0 0 {name=l157 lab=TC1}
C {lab_pin.sym} 3480 2400 0 0 {name=l158 lab=K_N[1]}
C {lab_pin.sym} 3520 2430 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 3520 2400 0 0 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3750 2400 0 0 {name=MPC2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {minimum: the plate it parks is static} 3790 2380 0 0 0.2 0.2 {}
C {lab_pin.sym} 3770 2370 0 0 {name=l161 lab=TC2}
C {lab_pin.sym} 3730 2400 0 0 {name=l162 lab=K_N[2]}
C {lab_pin.sym} 3770 2430 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} 3770 2400 0 0 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 2400 0 0 {name=MPC3 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {minimum: the plate it parks is static} 4040 2380 0 0 0.2 0.2 {}
C {lab_pin.sym} 4020 2370 0 0 {name=l165 lab=TC3}
C {lab_pin.sym} 3980 2400 0 0 {name=l166 lab=K_N[3]}
C {lab_pin.sym} 4020 2430 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 4020 2400 0 0 {name=l168 lab=VSS}
