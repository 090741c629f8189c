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
T {MRV: reset to VRST copy, 24u gives a time
constant near 2 ns with the hold joined} 1030 -450 0 0 0.2 0.2 {}
T {CI: integrator, 0.965 pF, with the hold
and 0.30 pF of switch and buffer load C0
= 4.2 pF at 2.3 V} 230 40 0 0 0.2 0.2 {}
T {MIAP, MIAN: inverter for the
NMOS half of the hold A switch} 1500 -650 0 0 0.2 0.2 {}
T {MNA: NMOS half of the hold A switch, 5u
carries the hold current near 1.4 V
where the PMOS fades and balances its
charge} 1520 280 0 0 0.2 0.2 {}
T {MTA: PMOS half of the hold A switch, 40u
keeps the hold lag near 0.1% of the ramp
at 2.3 V} 1520 370 0 0 0.2 0.2 {}
T {MDA: dummy at 70% of MTA, the hold
share of its channel charge, taken
back as SR_N falls at 200 ns} 1900 280 0 0 0.2 0.2 {}
T {CHA: hold A, 2.94 pF is
70% of C0 for a small
sampling kTC} 2275 280 0 0 0.2 0.2 {}
T {MHA: hold A reset, 8u settles the buffer's
input charge within 12.5 ns of the swap} 2400 280 0 0 0.2 0.2 {}
T {MBA: hold A to buffer,
carries only the input
charge of SEL} 2620 280 0 0 0.2 0.2 {}
T {MIBP, MIBN: inverter for the
NMOS half of the hold B switch} 2950 -650 0 0 0.2 0.2 {}
T {MNB: NMOS half of the hold B switch, 5u
carries the hold current near 1.4 V
where the PMOS fades and balances its
charge} 2970 280 0 0 0.2 0.2 {}
T {MTB: PMOS half of the hold B switch, 40u
keeps the hold lag near 0.1% of the ramp
at 2.3 V} 2970 370 0 0 0.2 0.2 {}
T {MDB: dummy at 70% of MTB, the hold
share of its channel charge, taken
back as SR_N falls at 200 ns} 3350 280 0 0 0.2 0.2 {}
T {CHB: hold B, 2.94 pF is
70% of C0 for a small
sampling kTC} 3725 280 0 0 0.2 0.2 {}
T {MHB: hold B reset, 8u settles the buffer's
input charge within 12.5 ns of the swap} 3850 280 0 0 0.2 0.2 {}
T {MBB: hold B to buffer,
carries only the input
charge of SEL} 4070 280 0 0 0.2 0.2 {}
T {ESTIMATED WIRE LOADS} -880 580 0 0 0.25 0.25 {}
T {Estimates of routing at 0.15 fF per um, from the route length that each net will have in a compact
layout of the cell (below each capacitor). CW_CAS is the part of the cascode drain route inside the cell.
They are dropped once the cell is drawn.} -880 600 0 0 0.18 0.18 {}
T {100 um} -855 755 0 0 0.18 0.18 {}
T {40 um} -705 755 0 0 0.18 0.18 {}
T {40 um} -555 755 0 0 0.18 0.18 {}
T {25 um} -405 755 0 0 0.18 0.18 {}
T {10 um} -255 755 0 0 0.18 0.18 {}
T {10 um} -105 755 0 0 0.18 0.18 {}
L 4 -900 570 40 570 {dash=5}
L 4 40 570 40 830 {dash=5}
L 4 40 830 -900 830 {dash=5}
L 4 -900 830 -900 570 {dash=5}
C {ipin.sym} -900 -620 0 0 {name=p1 lab=CAS}
C {iopin.sym} -900 -500 0 1 {name=p2 lab=RAIL}
C {ipin.sym} -900 -680 0 0 {name=p3 lab=VRSTC}
C {ipin.sym} -900 -380 0 0 {name=p4 lab=HREF}
C {opin.sym} 4410 240 0 0 {name=p5 lab=SEL}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -560 0 0 {name=MSR l=0.45u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 -460 0 0 {name=MSI l=0.45u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -420 2 1 {name=MRV l=0.45u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -560 0 0 {name=l1 lab=SR_N}
C {lab_pin.sym} 20 -560 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 430 -460 0 0 {name=l5 lab=SI_N}
C {lab_pin.sym} 470 -460 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 880 -420 0 0 {name=l7 lab=RV_N}
C {lab_pin.sym} 920 -420 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 200 -60 0 0 {name=CI model=cap_cmim w=25.36e-6 l=25.36e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 -620 0 0 {name=MIAP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 -500 0 0 {name=MIAN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -440 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 1320 -560 0 0 {name=l10 lab=TA_N}
C {lab_pin.sym} 1500 -560 0 1 {name=l11 lab=TA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 -80 0 0 {name=MNA l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 -80 2 1 {name=MTA l=0.45u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 -80 0 0 {name=l12 lab=TA}
C {lab_pin.sym} 1740 -80 0 0 {name=l13 lab=TA_N}
C {lab_pin.sym} 1580 -80 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 1780 -80 0 1 {name=l15 lab=VDD}
C {lab_wire.sym} 1860 0 0 0 {name=l16 lab=HA}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 100 0 0 {name=MDA l=0.45u w=28u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 100 0 0 {name=l17 lab=SR_N}
C {lab_pin.sym} 2040 100 0 1 {name=l18 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 2260 100 0 0 {name=CHA model=cap_cmim w=44.27e-6 l=44.27e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2460 100 0 0 {name=MHA l=0.45u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 170 0 1 {name=l19 lab=HREF}
C {lab_pin.sym} 2440 100 0 0 {name=l20 lab=HA_N}
C {lab_pin.sym} 2480 100 0 1 {name=l21 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2660 100 0 0 {name=MBA l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2640 100 0 0 {name=l22 lab=BA_N}
C {lab_pin.sym} 2680 100 0 1 {name=l23 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2810 -620 0 0 {name=MIBP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2810 -500 0 0 {name=MIBN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2830 -440 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 2770 -560 0 0 {name=l25 lab=TB_N}
C {lab_pin.sym} 2950 -560 0 1 {name=l26 lab=TB}
C {sg13g2_pr/sg13_hv_nmos.sym} 3010 -80 0 0 {name=MNB l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3210 -80 2 1 {name=MTB l=0.45u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2990 -80 0 0 {name=l27 lab=TB}
C {lab_pin.sym} 3190 -80 0 0 {name=l28 lab=TB_N}
C {lab_pin.sym} 3030 -80 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 3230 -80 0 1 {name=l30 lab=VDD}
C {lab_wire.sym} 3310 0 0 0 {name=l31 lab=HB}
C {sg13g2_pr/sg13_hv_pmos.sym} 3470 100 0 0 {name=MDB l=0.45u w=28u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3450 100 0 0 {name=l32 lab=SR_N}
C {lab_pin.sym} 3490 100 0 1 {name=l33 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 3710 100 0 0 {name=CHB model=cap_cmim w=44.27e-6 l=44.27e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3910 100 0 0 {name=MHB l=0.45u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3930 170 0 1 {name=l34 lab=HREF}
C {lab_pin.sym} 3890 100 0 0 {name=l35 lab=HB_N}
C {lab_pin.sym} 3930 100 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 4110 100 0 0 {name=MBB l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4090 100 0 0 {name=l37 lab=BB_N}
C {lab_pin.sym} 4130 100 0 1 {name=l38 lab=VDD}
C {lab_wire.sym} 120 -160 0 0 {name=l39 lab=INT}
C {iopin.sym} -900 -760 0 1 {name=p16 lab=VDD}
C {iopin.sym} -900 460 0 1 {name=p17 lab=VSS}
C {capa.sym} -840 710 0 0 {name=CW_INT value=15f m=1}
C {lab_pin.sym} -840 680 0 0 {name=l40 lab=INT}
C {lab_pin.sym} -840 740 0 0 {name=l41 lab=VSS}
C {capa.sym} -690 710 0 0 {name=CW_HA value=6f m=1}
C {lab_pin.sym} -690 680 0 0 {name=l42 lab=HA}
C {lab_pin.sym} -690 740 0 0 {name=l43 lab=VSS}
C {capa.sym} -540 710 0 0 {name=CW_HB value=6f m=1}
C {lab_pin.sym} -540 680 0 0 {name=l44 lab=HB}
C {lab_pin.sym} -540 740 0 0 {name=l45 lab=VSS}
C {capa.sym} -390 710 0 0 {name=CW_CAS value=3.75f m=1}
C {lab_pin.sym} -390 680 0 0 {name=l46 lab=CAS}
C {lab_pin.sym} -390 740 0 0 {name=l47 lab=VSS}
C {capa.sym} -240 710 0 0 {name=CW_TA value=1.5f m=1}
C {lab_pin.sym} -240 680 0 0 {name=l48 lab=TA}
C {lab_pin.sym} -240 740 0 0 {name=l49 lab=VSS}
C {capa.sym} -90 710 0 0 {name=CW_TB value=1.5f m=1}
C {lab_pin.sym} -90 680 0 0 {name=l50 lab=TB}
C {lab_pin.sym} -90 740 0 0 {name=l51 lab=VSS}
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
N 1380 -650 1380 -620 {}
N 1380 -760 1380 -650 {}
N 1380 -500 1380 -470 {}
N 1380 -470 1380 -440 {}
N 1320 -620 1340 -620 {}
N 1320 -620 1320 -560 {}
N 1320 -560 1320 -500 {}
N 1320 -500 1340 -500 {}
N 1380 -590 1380 -560 {}
N 1380 -560 1380 -530 {}
N 1380 -560 1500 -560 {}
N 1580 -160 1580 -110 {}
N 1780 -160 1780 -110 {}
N 1580 -50 1580 0 {}
N 1580 0 1780 0 {}
N 1780 0 1860 0 {}
N 1860 0 1920 0 {}
N 1920 0 2040 0 {}
N 2040 0 2260 0 {}
N 2260 0 2480 0 {}
N 2480 0 2680 0 {}
N 1780 -50 1780 0 {}
N 2040 0 2040 70 {}
N 2040 130 2040 160 {}
N 1920 160 2040 160 {}
N 1920 0 1920 160 {}
N 2260 0 2260 70 {}
N 2260 130 2260 460 {}
N 2480 0 2480 70 {}
N 2480 130 2480 170 {}
N 2680 0 2680 70 {}
N 2680 130 2680 240 {}
N 2830 -650 2830 -620 {}
N 2830 -760 2830 -650 {}
N 2830 -500 2830 -470 {}
N 2830 -470 2830 -440 {}
N 2770 -620 2790 -620 {}
N 2770 -620 2770 -560 {}
N 2770 -560 2770 -500 {}
N 2770 -500 2790 -500 {}
N 2830 -590 2830 -560 {}
N 2830 -560 2830 -530 {}
N 2830 -560 2950 -560 {}
N 3030 -160 3030 -110 {}
N 3230 -160 3230 -110 {}
N 3030 -50 3030 0 {}
N 3030 0 3230 0 {}
N 3230 0 3310 0 {}
N 3310 0 3370 0 {}
N 3370 0 3490 0 {}
N 3490 0 3710 0 {}
N 3710 0 3930 0 {}
N 3930 0 4130 0 {}
N 3230 -50 3230 0 {}
N 3490 0 3490 70 {}
N 3490 130 3490 160 {}
N 3370 160 3490 160 {}
N 3370 0 3370 160 {}
N 3710 0 3710 70 {}
N 3710 130 3710 460 {}
N 3930 0 3930 70 {}
N 3930 130 3930 170 {}
N 4130 0 4130 70 {}
N 4130 130 4130 240 {}
N 2680 240 4130 240 {}
N 4130 240 4410 240 {}
N 120 -160 200 -160 {}
N 200 -160 470 -160 {}
N 470 -160 920 -160 {}
N 920 -160 1580 -160 {}
N 1580 -160 1780 -160 {}
N 1780 -160 3030 -160 {}
N 3030 -160 3230 -160 {}
N -900 -760 1380 -760 {}
N 1380 -760 2830 -760 {}
N -900 460 200 460 {}
N 200 460 2260 460 {}
N 2260 460 3710 460 {}
N 3710 460 4130 460 {}
T {MRR: reset to rail, 4u settles 0.9 V in 125 ns
from the lowest level} 130 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -420 2 1 {name=MRR l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -420 0 0 {name=l3 lab=RR_N}
C {lab_pin.sym} 20 -420 0 1 {name=l4 lab=VDD}
N 20 -500 20 -450 {}
N 20 -390 20 -160 {}
N 20 -160 120 -160 {}
