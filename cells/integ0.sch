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
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MRR l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {reset to rail, 4u settles 0.9 V in 125 ns from the lowest level} 740 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=INT}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=RR_N}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=RAIL}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MRV l=0.45u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {reset to VRST copy, 24u gives a time constant near 2 ns with the hold joined} 1140 50 0 0 0.2 0.2 {}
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
C {sg13g2_pr/cap_cmim.sym} 1600 600 0 0 {name=CI model=cap_cmim w=25.36e-6 l=25.36e-6 m=1 spiceprefix=X}
T {integrator, 0.965 pF, with the hold and 0.30 pF of switch and buffer load C0 = 4.2 pF at 2.3 V} 1540 650 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 570 0 0 {name=l77 lab=INT}
C {lab_pin.sym} 1600 630 0 0 {name=l78 lab=VSS}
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
C {iopin.sym} -400 600 0 0 {name=p16 lab=VDD}
C {iopin.sym} -400 640 0 0 {name=p17 lab=VSS}
