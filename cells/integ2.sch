v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CONTROL} -1020 -320 0 0 0.25 0.25 {}
T {MSR: steer to rail, 1 k at 2.3 V holds CAS
within 35 mV of RAIL} 130 -590 0 0 0.2 0.2 {}
T {MSI: steer to integrator, 20u keeps the drop
near 0.1 V at 35 uA and 1.4 V} 580 -490 0 0 0.2 0.2 {}
T {MRV: reset to VRST copy, 64u gives a time
constant near 2 ns with the hold joined} 1030 -450 0 0 0.2 0.2 {}
T {CI: fixed part, 2.256 pF, with the hold,
208 trim steps and the switch load 2.75
C0 at centre code} 230 40 0 0 0.2 0.2 {}
T {MF0 to MF4: width in step with the bit, so its channel adds the same share to every unit.
CF0 to CF4: 1, 2, 4, 8 and 16 fine units, each with its share of the switch one step of
0.25% of the nominal.} 1400 -330 0 0 0.2 0.2 {}
T {FINE TRIM} 1400 -360 0 0 0.25 0.25 {}
T {COARSE TRIM} 2800 -360 0 0 0.25 0.25 {}
T {MC0 to MC3: width in step with the bit, RC below 1 ns at 2.3 V. CC0 to CC3: 1, 2, 4 and 8
coarse units, each with its share of the switch 24 fine steps (6%).} 2800 -330 0 0 0.2 0.2 {}
T {MPF0 to MPF4 and MPC0 to MPC3 park the unused plate at VSS. Minimum size, because the
plate each parks is static.} 1400 -260 0 0 0.2 0.2 {}
T {MIAP, MIAN: inverter for the
NMOS half of the hold A switch} 4440 -650 0 0 0.2 0.2 {}
T {MNA: NMOS half of the hold A switch, 5u
carries the hold current near 1.4 V
where the PMOS fades and balances its
charge} 4460 280 0 0 0.2 0.2 {}
T {MTA: PMOS half of the hold A switch, 40u
keeps the hold lag near 0.1% of the ramp
at 2.3 V} 4460 370 0 0 0.2 0.2 {}
T {MDA: dummy at 70% of MTA, the hold
share of its channel charge, taken
back as SR_N falls at 200 ns} 4840 280 0 0 0.2 0.2 {}
T {CHA: hold A, 2.94 pF is
70% of C0 for a small
sampling kTC} 5215 280 0 0 0.2 0.2 {}
T {MHA: hold A reset, 8u settles the buffer's
input charge within 12.5 ns of the swap} 5340 280 0 0 0.2 0.2 {}
T {MBA: hold A to buffer,
carries only the input
charge of SEL} 5560 280 0 0 0.2 0.2 {}
T {MIBP, MIBN: inverter for the
NMOS half of the hold B switch} 5890 -650 0 0 0.2 0.2 {}
T {MNB: NMOS half of the hold B switch, 5u
carries the hold current near 1.4 V
where the PMOS fades and balances its
charge} 5910 280 0 0 0.2 0.2 {}
T {MTB: PMOS half of the hold B switch, 40u
keeps the hold lag near 0.1% of the ramp
at 2.3 V} 5910 370 0 0 0.2 0.2 {}
T {MDB: dummy at 70% of MTB, the hold
share of its channel charge, taken
back as SR_N falls at 200 ns} 6290 280 0 0 0.2 0.2 {}
T {CHB: hold B, 2.94 pF is
70% of C0 for a small
sampling kTC} 6665 280 0 0 0.2 0.2 {}
T {MHB: hold B reset, 8u settles the buffer's
input charge within 12.5 ns of the swap} 6790 280 0 0 0.2 0.2 {}
T {MBB: hold B to buffer,
carries only the input
charge of SEL} 7010 280 0 0 0.2 0.2 {}
T {ESTIMATED WIRE LOADS} -880 580 0 0 0.25 0.25 {}
T {Estimates of routing at 0.15 fF per um, from the route length that each net will have in a compact
layout of the cell (below each capacitor). CW_CAS is the part of the cascode drain route inside the cell.
A trim plate route is a 6 um feed plus 6 um per fine unit or 23 um per coarse unit.
They are dropped once the cell is drawn.} -880 600 0 0 0.18 0.18 {}
T {250 um} -855 755 0 0 0.18 0.18 {}
T {40 um} -705 755 0 0 0.18 0.18 {}
T {40 um} -555 755 0 0 0.18 0.18 {}
T {25 um} -405 755 0 0 0.18 0.18 {}
T {10 um} -255 755 0 0 0.18 0.18 {}
T {10 um} -105 755 0 0 0.18 0.18 {}
T {12 um} 45 755 0 0 0.18 0.18 {}
T {18 um} 195 755 0 0 0.18 0.18 {}
T {30 um} 345 755 0 0 0.18 0.18 {}
T {54 um} 495 755 0 0 0.18 0.18 {}
T {102 um} 645 755 0 0 0.18 0.18 {}
T {29 um} 795 755 0 0 0.18 0.18 {}
T {52 um} 945 755 0 0 0.18 0.18 {}
T {98 um} 1095 755 0 0 0.18 0.18 {}
T {190 um} 1245 755 0 0 0.18 0.18 {}
L 4 -900 570 1390 570 {dash=5}
L 4 1390 570 1390 830 {dash=5}
L 4 1390 830 -900 830 {dash=5}
L 4 -900 830 -900 570 {dash=5}
C {ipin.sym} -900 -620 0 0 {name=p1 lab=CAS}
C {iopin.sym} -900 -500 0 1 {name=p2 lab=RAIL}
C {ipin.sym} -900 -680 0 0 {name=p3 lab=VRSTC}
C {ipin.sym} -900 -380 0 0 {name=p4 lab=HREF}
C {opin.sym} 7350 240 0 0 {name=p5 lab=SEL}
C {ipin.sym} -900 -260 0 0 {name=p6 lab=RR_N}
C {ipin.sym} -900 -210 0 0 {name=p7 lab=RV_N}
C {ipin.sym} -900 -160 0 0 {name=p8 lab=SI_N}
C {ipin.sym} -900 -110 0 0 {name=p9 lab=SR_N}
C {ipin.sym} -900 -60 0 0 {name=p10 lab=TA_N}
C {ipin.sym} -900 -10 0 0 {name=p11 lab=TB_N}
C {ipin.sym} -900 40 0 0 {name=p12 lab=BA_N}
C {ipin.sym} -900 90 0 0 {name=p13 lab=BB_N}
C {ipin.sym} -900 140 0 0 {name=p14 lab=HA_N}
C {ipin.sym} -900 190 0 0 {name=p15 lab=HB_N}
C {ipin.sym} -900 240 0 0 {name=p16 lab=T_N[4:0]}
C {ipin.sym} -900 290 0 0 {name=p17 lab=K_N[3:0]}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -560 0 0 {name=MSR l=0.45u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 -460 0 0 {name=MSI l=0.45u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -420 2 1 {name=MRV l=0.45u w=64u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -560 0 0 {name=l1 lab=SR_N}
C {lab_pin.sym} 20 -560 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 430 -460 0 0 {name=l5 lab=SI_N}
C {lab_pin.sym} 470 -460 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 880 -420 0 0 {name=l7 lab=RV_N}
C {lab_pin.sym} 920 -420 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 200 -60 0 0 {name=CI model=cap_cmim w=38.73e-6 l=38.73e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -80 2 1 {name=MF0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 120 0 0 {name=MPF0 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 880 120 0 0 {name=CF0 model=cap_cmim w=4.220e-6 l=4.220e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 -80 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 660 20 0 0 {name=l10 lab=T_N[0]}
C {lab_wire.sym} 800 20 0 0 {name=l11 lab=TF0}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -80 2 1 {name=MF1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 120 0 0 {name=MPF1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1280 120 0 0 {name=CF1[1:0] model=cap_cmim w=4.220e-6 l=4.220e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1120 -80 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 1060 20 0 0 {name=l13 lab=T_N[1]}
C {lab_wire.sym} 1200 20 0 0 {name=l14 lab=TF1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -80 2 1 {name=MF2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 120 0 0 {name=MPF2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1680 120 0 0 {name=CF2[3:0] model=cap_cmim w=4.220e-6 l=4.220e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 -80 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 1460 20 0 0 {name=l16 lab=T_N[2]}
C {lab_wire.sym} 1600 20 0 0 {name=l17 lab=TF2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -80 2 1 {name=MF3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 120 0 0 {name=MPF3 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2080 120 0 0 {name=CF3[7:0] model=cap_cmim w=4.220e-6 l=4.220e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 -80 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 1860 20 0 0 {name=l19 lab=T_N[3]}
C {lab_wire.sym} 2000 20 0 0 {name=l20 lab=TF3}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -80 2 1 {name=MF4 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 120 0 0 {name=MPF4 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2480 120 0 0 {name=CF4[15:0] model=cap_cmim w=4.220e-6 l=4.220e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2320 -80 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 2260 20 0 0 {name=l22 lab=T_N[4]}
C {lab_wire.sym} 2400 20 0 0 {name=l23 lab=TF4}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 -80 2 1 {name=MC0 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 120 0 0 {name=MPC0 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2880 120 0 0 {name=CC0 model=cap_cmim w=21.080e-6 l=21.080e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2720 -80 0 1 {name=l24 lab=VDD}
C {lab_pin.sym} 2660 20 0 0 {name=l25 lab=K_N[0]}
C {lab_wire.sym} 2800 20 0 0 {name=l26 lab=TC0}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 -80 2 1 {name=MC1 l=0.45u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 120 0 0 {name=MPC1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3280 120 0 0 {name=CC1[1:0] model=cap_cmim w=21.080e-6 l=21.080e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3120 -80 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 3060 20 0 0 {name=l28 lab=K_N[1]}
C {lab_wire.sym} 3200 20 0 0 {name=l29 lab=TC1}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 -80 2 1 {name=MC2 l=0.45u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 120 0 0 {name=MPC2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3680 120 0 0 {name=CC2[3:0] model=cap_cmim w=21.080e-6 l=21.080e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3520 -80 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 3460 20 0 0 {name=l31 lab=K_N[2]}
C {lab_wire.sym} 3600 20 0 0 {name=l32 lab=TC2}
C {sg13g2_pr/sg13_hv_pmos.sym} 3900 -80 2 1 {name=MC3 l=0.45u w=64u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 120 0 0 {name=MPC3 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4080 120 0 0 {name=CC3[7:0] model=cap_cmim w=21.080e-6 l=21.080e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3920 -80 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 3860 20 0 0 {name=l34 lab=K_N[3]}
C {lab_wire.sym} 4000 20 0 0 {name=l35 lab=TC3}
C {sg13g2_pr/sg13_hv_pmos.sym} 4300 -620 0 0 {name=MIAP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4300 -500 0 0 {name=MIAN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4320 -440 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 4260 -560 0 0 {name=l37 lab=TA_N}
C {lab_pin.sym} 4440 -560 0 1 {name=l38 lab=TA}
C {sg13g2_pr/sg13_hv_nmos.sym} 4500 -80 0 0 {name=MNA l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4700 -80 2 1 {name=MTA l=0.45u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4480 -80 0 0 {name=l39 lab=TA}
C {lab_pin.sym} 4680 -80 0 0 {name=l40 lab=TA_N}
C {lab_pin.sym} 4520 -80 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 4720 -80 0 1 {name=l42 lab=VDD}
C {lab_wire.sym} 4800 0 0 0 {name=l43 lab=HA}
C {sg13g2_pr/sg13_hv_pmos.sym} 4960 100 0 0 {name=MDA l=0.45u w=28u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4940 100 0 0 {name=l44 lab=SR_N}
C {lab_pin.sym} 4980 100 0 1 {name=l45 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 5200 100 0 0 {name=CHA model=cap_cmim w=44.27e-6 l=44.27e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 5400 100 0 0 {name=MHA l=0.45u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 170 0 1 {name=l46 lab=HREF}
C {lab_pin.sym} 5380 100 0 0 {name=l47 lab=HA_N}
C {lab_pin.sym} 5420 100 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 100 0 0 {name=MBA l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5580 100 0 0 {name=l49 lab=BA_N}
C {lab_pin.sym} 5620 100 0 1 {name=l50 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 5750 -620 0 0 {name=MIBP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5750 -500 0 0 {name=MIBN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5770 -440 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 5710 -560 0 0 {name=l52 lab=TB_N}
C {lab_pin.sym} 5890 -560 0 1 {name=l53 lab=TB}
C {sg13g2_pr/sg13_hv_nmos.sym} 5950 -80 0 0 {name=MNB l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 6150 -80 2 1 {name=MTB l=0.45u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5930 -80 0 0 {name=l54 lab=TB}
C {lab_pin.sym} 6130 -80 0 0 {name=l55 lab=TB_N}
C {lab_pin.sym} 5970 -80 0 1 {name=l56 lab=VSS}
C {lab_pin.sym} 6170 -80 0 1 {name=l57 lab=VDD}
C {lab_wire.sym} 6250 0 0 0 {name=l58 lab=HB}
C {sg13g2_pr/sg13_hv_pmos.sym} 6410 100 0 0 {name=MDB l=0.45u w=28u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6390 100 0 0 {name=l59 lab=SR_N}
C {lab_pin.sym} 6430 100 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 6650 100 0 0 {name=CHB model=cap_cmim w=44.27e-6 l=44.27e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 6850 100 0 0 {name=MHB l=0.45u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6870 170 0 1 {name=l61 lab=HREF}
C {lab_pin.sym} 6830 100 0 0 {name=l62 lab=HB_N}
C {lab_pin.sym} 6870 100 0 1 {name=l63 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 7050 100 0 0 {name=MBB l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 7030 100 0 0 {name=l64 lab=BB_N}
C {lab_pin.sym} 7070 100 0 1 {name=l65 lab=VDD}
C {lab_wire.sym} 120 -160 0 0 {name=l66 lab=INT}
C {iopin.sym} -900 -760 0 1 {name=p18 lab=VDD}
C {iopin.sym} -900 460 0 1 {name=p19 lab=VSS}
C {capa.sym} -840 710 0 0 {name=CW_INT value=37.5f m=1}
C {lab_pin.sym} -840 680 0 0 {name=l67 lab=INT}
C {lab_pin.sym} -840 740 0 0 {name=l68 lab=VSS}
C {capa.sym} -690 710 0 0 {name=CW_HA value=6f m=1}
C {lab_pin.sym} -690 680 0 0 {name=l69 lab=HA}
C {lab_pin.sym} -690 740 0 0 {name=l70 lab=VSS}
C {capa.sym} -540 710 0 0 {name=CW_HB value=6f m=1}
C {lab_pin.sym} -540 680 0 0 {name=l71 lab=HB}
C {lab_pin.sym} -540 740 0 0 {name=l72 lab=VSS}
C {capa.sym} -390 710 0 0 {name=CW_CAS value=3.75f m=1}
C {lab_pin.sym} -390 680 0 0 {name=l73 lab=CAS}
C {lab_pin.sym} -390 740 0 0 {name=l74 lab=VSS}
C {capa.sym} -240 710 0 0 {name=CW_TA value=1.5f m=1}
C {lab_pin.sym} -240 680 0 0 {name=l75 lab=TA}
C {lab_pin.sym} -240 740 0 0 {name=l76 lab=VSS}
C {capa.sym} -90 710 0 0 {name=CW_TB value=1.5f m=1}
C {lab_pin.sym} -90 680 0 0 {name=l77 lab=TB}
C {lab_pin.sym} -90 740 0 0 {name=l78 lab=VSS}
C {capa.sym} 60 710 0 0 {name=CW_TF0 value=1.8f m=1}
C {lab_pin.sym} 60 680 0 0 {name=l79 lab=TF0}
C {lab_pin.sym} 60 740 0 0 {name=l80 lab=VSS}
C {capa.sym} 210 710 0 0 {name=CW_TF1 value=2.7f m=1}
C {lab_pin.sym} 210 680 0 0 {name=l81 lab=TF1}
C {lab_pin.sym} 210 740 0 0 {name=l82 lab=VSS}
C {capa.sym} 360 710 0 0 {name=CW_TF2 value=4.5f m=1}
C {lab_pin.sym} 360 680 0 0 {name=l83 lab=TF2}
C {lab_pin.sym} 360 740 0 0 {name=l84 lab=VSS}
C {capa.sym} 510 710 0 0 {name=CW_TF3 value=8.1f m=1}
C {lab_pin.sym} 510 680 0 0 {name=l85 lab=TF3}
C {lab_pin.sym} 510 740 0 0 {name=l86 lab=VSS}
C {capa.sym} 660 710 0 0 {name=CW_TF4 value=15.3f m=1}
C {lab_pin.sym} 660 680 0 0 {name=l87 lab=TF4}
C {lab_pin.sym} 660 740 0 0 {name=l88 lab=VSS}
C {capa.sym} 810 710 0 0 {name=CW_TC0 value=4.35f m=1}
C {lab_pin.sym} 810 680 0 0 {name=l89 lab=TC0}
C {lab_pin.sym} 810 740 0 0 {name=l90 lab=VSS}
C {capa.sym} 960 710 0 0 {name=CW_TC1 value=7.8f m=1}
C {lab_pin.sym} 960 680 0 0 {name=l91 lab=TC1}
C {lab_pin.sym} 960 740 0 0 {name=l92 lab=VSS}
C {capa.sym} 1110 710 0 0 {name=CW_TC2 value=14.7f m=1}
C {lab_pin.sym} 1110 680 0 0 {name=l93 lab=TC2}
C {lab_pin.sym} 1110 740 0 0 {name=l94 lab=VSS}
C {capa.sym} 1260 710 0 0 {name=CW_TC3 value=28.5f m=1}
C {lab_pin.sym} 1260 680 0 0 {name=l95 lab=TC3}
C {lab_pin.sym} 1260 740 0 0 {name=l96 lab=VSS}
N -900 -620 20 -620 {}
N 20 -620 470 -620 {}
N 470 -620 470 -490 {}
N 20 -620 20 -590 {}
N -900 -500 20 -500 {}
N 20 -530 20 -500 {}
N 470 -430 470 -160 {}
N -900 -680 920 -680 {}
N 920 -680 920 -450 {}
N 920 -390 920 -160 {}
N 200 -160 200 -90 {}
N 200 -30 200 460 {}
N 720 -160 720 -110 {}
N 720 -50 720 20 {}
N 720 20 720 90 {}
N 720 20 800 20 {}
N 800 20 880 20 {}
N 880 20 880 90 {}
N 880 150 880 460 {}
N 720 120 720 150 {}
N 720 150 720 460 {}
N 660 -80 680 -80 {}
N 660 -80 660 20 {}
N 660 20 660 120 {}
N 660 120 680 120 {}
N 1120 -160 1120 -110 {}
N 1120 -50 1120 20 {}
N 1120 20 1120 90 {}
N 1120 20 1200 20 {}
N 1200 20 1280 20 {}
N 1280 20 1280 90 {}
N 1280 150 1280 460 {}
N 1120 120 1120 150 {}
N 1120 150 1120 460 {}
N 1060 -80 1080 -80 {}
N 1060 -80 1060 20 {}
N 1060 20 1060 120 {}
N 1060 120 1080 120 {}
N 1520 -160 1520 -110 {}
N 1520 -50 1520 20 {}
N 1520 20 1520 90 {}
N 1520 20 1600 20 {}
N 1600 20 1680 20 {}
N 1680 20 1680 90 {}
N 1680 150 1680 460 {}
N 1520 120 1520 150 {}
N 1520 150 1520 460 {}
N 1460 -80 1480 -80 {}
N 1460 -80 1460 20 {}
N 1460 20 1460 120 {}
N 1460 120 1480 120 {}
N 1920 -160 1920 -110 {}
N 1920 -50 1920 20 {}
N 1920 20 1920 90 {}
N 1920 20 2000 20 {}
N 2000 20 2080 20 {}
N 2080 20 2080 90 {}
N 2080 150 2080 460 {}
N 1920 120 1920 150 {}
N 1920 150 1920 460 {}
N 1860 -80 1880 -80 {}
N 1860 -80 1860 20 {}
N 1860 20 1860 120 {}
N 1860 120 1880 120 {}
N 2320 -160 2320 -110 {}
N 2320 -50 2320 20 {}
N 2320 20 2320 90 {}
N 2320 20 2400 20 {}
N 2400 20 2480 20 {}
N 2480 20 2480 90 {}
N 2480 150 2480 460 {}
N 2320 120 2320 150 {}
N 2320 150 2320 460 {}
N 2260 -80 2280 -80 {}
N 2260 -80 2260 20 {}
N 2260 20 2260 120 {}
N 2260 120 2280 120 {}
N 2720 -160 2720 -110 {}
N 2720 -50 2720 20 {}
N 2720 20 2720 90 {}
N 2720 20 2800 20 {}
N 2800 20 2880 20 {}
N 2880 20 2880 90 {}
N 2880 150 2880 460 {}
N 2720 120 2720 150 {}
N 2720 150 2720 460 {}
N 2660 -80 2680 -80 {}
N 2660 -80 2660 20 {}
N 2660 20 2660 120 {}
N 2660 120 2680 120 {}
N 3120 -160 3120 -110 {}
N 3120 -50 3120 20 {}
N 3120 20 3120 90 {}
N 3120 20 3200 20 {}
N 3200 20 3280 20 {}
N 3280 20 3280 90 {}
N 3280 150 3280 460 {}
N 3120 120 3120 150 {}
N 3120 150 3120 460 {}
N 3060 -80 3080 -80 {}
N 3060 -80 3060 20 {}
N 3060 20 3060 120 {}
N 3060 120 3080 120 {}
N 3520 -160 3520 -110 {}
N 3520 -50 3520 20 {}
N 3520 20 3520 90 {}
N 3520 20 3600 20 {}
N 3600 20 3680 20 {}
N 3680 20 3680 90 {}
N 3680 150 3680 460 {}
N 3520 120 3520 150 {}
N 3520 150 3520 460 {}
N 3460 -80 3480 -80 {}
N 3460 -80 3460 20 {}
N 3460 20 3460 120 {}
N 3460 120 3480 120 {}
N 3920 -160 3920 -110 {}
N 3920 -50 3920 20 {}
N 3920 20 3920 90 {}
N 3920 20 4000 20 {}
N 4000 20 4080 20 {}
N 4080 20 4080 90 {}
N 4080 150 4080 460 {}
N 3920 120 3920 150 {}
N 3920 150 3920 460 {}
N 3860 -80 3880 -80 {}
N 3860 -80 3860 20 {}
N 3860 20 3860 120 {}
N 3860 120 3880 120 {}
N 4320 -650 4320 -620 {}
N 4320 -760 4320 -650 {}
N 4320 -500 4320 -470 {}
N 4320 -470 4320 -440 {}
N 4260 -620 4280 -620 {}
N 4260 -620 4260 -560 {}
N 4260 -560 4260 -500 {}
N 4260 -500 4280 -500 {}
N 4320 -590 4320 -560 {}
N 4320 -560 4320 -530 {}
N 4320 -560 4440 -560 {}
N 4520 -160 4520 -110 {}
N 4720 -160 4720 -110 {}
N 4520 -50 4520 0 {}
N 4520 0 4720 0 {}
N 4720 0 4800 0 {}
N 4800 0 4860 0 {}
N 4860 0 4980 0 {}
N 4980 0 5200 0 {}
N 5200 0 5420 0 {}
N 5420 0 5620 0 {}
N 4720 -50 4720 0 {}
N 4980 0 4980 70 {}
N 4980 130 4980 160 {}
N 4860 160 4980 160 {}
N 4860 0 4860 160 {}
N 5200 0 5200 70 {}
N 5200 130 5200 460 {}
N 5420 0 5420 70 {}
N 5420 130 5420 170 {}
N 5620 0 5620 70 {}
N 5620 130 5620 240 {}
N 5770 -650 5770 -620 {}
N 5770 -760 5770 -650 {}
N 5770 -500 5770 -470 {}
N 5770 -470 5770 -440 {}
N 5710 -620 5730 -620 {}
N 5710 -620 5710 -560 {}
N 5710 -560 5710 -500 {}
N 5710 -500 5730 -500 {}
N 5770 -590 5770 -560 {}
N 5770 -560 5770 -530 {}
N 5770 -560 5890 -560 {}
N 5970 -160 5970 -110 {}
N 6170 -160 6170 -110 {}
N 5970 -50 5970 0 {}
N 5970 0 6170 0 {}
N 6170 0 6250 0 {}
N 6250 0 6310 0 {}
N 6310 0 6430 0 {}
N 6430 0 6650 0 {}
N 6650 0 6870 0 {}
N 6870 0 7070 0 {}
N 6170 -50 6170 0 {}
N 6430 0 6430 70 {}
N 6430 130 6430 160 {}
N 6310 160 6430 160 {}
N 6310 0 6310 160 {}
N 6650 0 6650 70 {}
N 6650 130 6650 460 {}
N 6870 0 6870 70 {}
N 6870 130 6870 170 {}
N 7070 0 7070 70 {}
N 7070 130 7070 240 {}
N 5620 240 7070 240 {}
N 7070 240 7350 240 {}
N 120 -160 200 -160 {}
N 200 -160 470 -160 {}
N 470 -160 720 -160 {}
N 720 -160 920 -160 {}
N 920 -160 1120 -160 {}
N 1120 -160 1520 -160 {}
N 1520 -160 1920 -160 {}
N 1920 -160 2320 -160 {}
N 2320 -160 2720 -160 {}
N 2720 -160 3120 -160 {}
N 3120 -160 3520 -160 {}
N 3520 -160 3920 -160 {}
N 3920 -160 4520 -160 {}
N 4520 -160 4720 -160 {}
N 4720 -160 5970 -160 {}
N 5970 -160 6170 -160 {}
N -900 -760 4320 -760 {}
N 4320 -760 5770 -760 {}
N -900 460 200 460 {}
N 200 460 720 460 {}
N 720 460 880 460 {}
N 880 460 1120 460 {}
N 1120 460 1280 460 {}
N 1280 460 1520 460 {}
N 1520 460 1680 460 {}
N 1680 460 1920 460 {}
N 1920 460 2080 460 {}
N 2080 460 2320 460 {}
N 2320 460 2480 460 {}
N 2480 460 2720 460 {}
N 2720 460 2880 460 {}
N 2880 460 3120 460 {}
N 3120 460 3280 460 {}
N 3280 460 3520 460 {}
N 3520 460 3680 460 {}
N 3680 460 3920 460 {}
N 3920 460 4080 460 {}
N 4080 460 5200 460 {}
N 5200 460 6650 460 {}
N 6650 460 7070 460 {}
T {MRR: reset to rail, 16u settles 0.9 V in 125 ns
from the lowest level} 130 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -420 2 1 {name=MRR l=0.45u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -420 0 0 {name=l3 lab=RR_N}
C {lab_pin.sym} 20 -420 0 1 {name=l4 lab=VDD}
N 20 -500 20 -450 {}
N 20 -390 20 -160 {}
N 20 -160 120 -160 {}
