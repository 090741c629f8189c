v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -400 -400 3300 -400 {}
N -400 -150 -180 -150 {}
N -180 -150 -140 -150 {}
N -180 -120 -180 -150 {}
N -140 -90 -140 -40 {}
N -180 -120 -180 -70 {}
N -180 -70 20 -70 {}
N 20 -70 20 -120 {}
N 60 -90 60 -40 {}
N 60 -330 60 -400 {}
N 200 -330 200 -400 {}
N 160 -300 160 -240 {}
N 200 -270 200 -150 {}
N 320 -330 320 -400 {}
N 280 -300 280 -240 {}
N 320 -270 320 -150 {}
N 440 -330 440 -400 {}
N 400 -300 400 -240 {}
N 440 -270 440 -150 {}
N 560 -330 560 -400 {}
N 520 -300 520 -240 {}
N 560 -270 560 -150 {}
N 680 -330 680 -400 {}
N 640 -300 640 -240 {}
N 680 -270 680 -150 {}
N 800 -330 800 -400 {}
N 760 -300 760 -240 {}
N 800 -270 800 -150 {}
N 920 -330 920 -400 {}
N 880 -300 880 -240 {}
N 920 -270 920 -150 {}
N 1040 -330 1040 -400 {}
N 1000 -300 1000 -240 {}
N 1040 -270 1040 -150 {}
N 1160 -330 1160 -400 {}
N 1120 -300 1120 -240 {}
N 1160 -270 1160 -150 {}
N 1280 -330 1280 -400 {}
N 1240 -300 1240 -240 {}
N 1280 -270 1280 -150 {}
N 1400 -330 1400 -400 {}
N 1360 -300 1360 -240 {}
N 1400 -270 1400 -150 {}
N 1520 -330 1520 -400 {}
N 1480 -300 1480 -240 {}
N 1520 -270 1520 -150 {}
N 1640 -330 1640 -400 {}
N 1600 -300 1600 -240 {}
N 1640 -270 1640 -150 {}
N 1760 -330 1760 -400 {}
N 1720 -300 1720 -240 {}
N 1760 -270 1760 -150 {}
N 1880 -330 1880 -400 {}
N 1840 -300 1840 -240 {}
N 1880 -270 1880 -150 {}
N 2000 -330 2000 -400 {}
N 1960 -300 1960 -240 {}
N 2000 -270 2000 -150 {}
N 2120 -330 2120 -400 {}
N 2080 -300 2080 -240 {}
N 2120 -270 2120 -150 {}
N 2240 -330 2240 -400 {}
N 2200 -300 2200 -240 {}
N 2240 -270 2240 -150 {}
N 2360 -330 2360 -400 {}
N 2320 -300 2320 -240 {}
N 2360 -270 2360 -150 {}
N 2480 -330 2480 -400 {}
N 2440 -300 2440 -240 {}
N 2480 -270 2480 -150 {}
N 2600 -330 2600 -400 {}
N 2560 -300 2560 -240 {}
N 2600 -270 2600 -150 {}
N 2720 -330 2720 -400 {}
N 2680 -300 2680 -240 {}
N 2720 -270 2720 -150 {}
N 20 -300 20 -240 {}
N 20 -240 60 -240 {}
N 60 -240 160 -240 {}
N 160 -240 280 -240 {}
N 280 -240 400 -240 {}
N 400 -240 520 -240 {}
N 520 -240 640 -240 {}
N 640 -240 760 -240 {}
N 760 -240 880 -240 {}
N 880 -240 1000 -240 {}
N 1000 -240 1120 -240 {}
N 1120 -240 1240 -240 {}
N 1240 -240 1360 -240 {}
N 1360 -240 1480 -240 {}
N 1480 -240 1600 -240 {}
N 1600 -240 1720 -240 {}
N 1720 -240 1840 -240 {}
N 1840 -240 1960 -240 {}
N 1960 -240 2080 -240 {}
N 2080 -240 2200 -240 {}
N 2200 -240 2320 -240 {}
N 2320 -240 2440 -240 {}
N 2440 -240 2560 -240 {}
N 2560 -240 2680 -240 {}
N 60 -270 60 -240 {}
N 60 -240 60 -200 {}
N 60 -200 60 -150 {}
N 200 0 2500 0 {}
N 200 700 2500 700 {}
N 380 30 380 0 {}
N 620 30 620 0 {}
N 420 60 500 60 {}
N 500 60 580 60 {}
N 380 90 380 110 {}
N 380 110 380 170 {}
N 380 110 450 110 {}
N 450 110 500 110 {}
N 500 110 500 60 {}
N 620 90 620 130 {}
N 620 130 620 170 {}
N 340 200 340 250 {}
N 340 250 580 250 {}
N 580 250 720 250 {}
N 720 250 820 250 {}
N 820 250 900 250 {}
N 900 250 1150 250 {}
N 1150 250 1300 250 {}
N 1300 250 1700 250 {}
N 1700 250 2080 250 {}
N 2080 250 2120 250 {}
N 1150 250 1150 220 {}
N 580 200 580 250 {}
N 380 230 380 290 {}
N 380 290 380 320 {}
N 620 230 620 290 {}
N 620 290 620 320 {}
N 200 300 340 300 {}
N 340 300 580 300 {}
N 580 300 1080 300 {}
N 340 350 340 300 {}
N 580 350 580 300 {}
N 620 380 620 400 {}
N 620 400 620 420 {}
N 380 380 380 520 {}
N 380 520 380 550 {}
N 620 480 620 520 {}
N 620 520 500 520 {}
N 500 520 380 520 {}
N 380 610 380 700 {}
N 820 30 820 0 {}
N 620 130 700 130 {}
N 700 130 720 130 {}
N 720 130 780 130 {}
N 780 130 1020 130 {}
N 780 130 780 60 {}
N 820 90 820 250 {}
N 720 130 720 160 {}
N 720 220 720 250 {}
N 900 250 900 290 {}
N 900 350 900 700 {}
N 1020 190 1020 220 {}
N 980 160 940 160 {}
N 1080 300 1080 400 {}
N 1120 370 1120 340 {}
N 1120 430 1120 700 {}
N 1300 250 1300 290 {}
N 1300 350 1300 385 {}
N 1300 385 1300 420 {}
N 1300 385 1500 385 {}
N 1300 480 1300 515 {}
N 1300 515 1300 550 {}
N 1300 610 1300 700 {}
N 1300 515 1450 515 {}
N 1450 515 1550 515 {}
N 1450 515 1450 570 {}
N 1450 630 1450 700 {}
N 1700 250 1700 290 {}
N 1700 350 1700 385 {}
N 1700 385 1700 420 {}
N 1700 480 1700 515 {}
N 1700 515 1700 550 {}
N 1700 610 1700 700 {}
N 1700 385 1850 385 {}
N 1850 385 1950 385 {}
N 1850 385 1850 420 {}
N 1700 515 1780 515 {}
N 1780 515 1780 560 {}
N 1780 560 1850 560 {}
N 1850 560 1850 590 {}
N 1850 560 1950 560 {}
N 1850 650 1850 700 {}
N 2180 250 2220 250 {}
N 2220 250 2400 250 {}
N 2400 250 2600 250 {}
N 2400 250 2400 320 {}
N 2400 380 2400 700 {}
N 2120 130 2080 130 {}
N 2080 130 2080 250 {}
N 2180 130 2220 130 {}
N 2220 130 2220 250 {}
N 2150 170 2150 200 {}
N -400 700 200 700 {}
T {300 um} 270 920 0 0 0.15 0.15 {}
T {40 um} 390 920 0 0 0.15 0.15 {}
T {30 um} 510 920 0 0 0.15 0.15 {}
T {15 um} 630 920 0 0 0.15 0.15 {}
T {15 um} 750 920 0 0 0.15 0.15 {}
T {20 um} 870 920 0 0 0.15 0.15 {}
T {15 um} 990 920 0 0 0.15 0.15 {}
T {60 um} 1110 920 0 0 0.15 0.15 {}
T {50 um} 1230 920 0 0 0.15 0.15 {}
T {ESTIMATED WIRE LOADS
Internal nets at about 0.15 fF per um of Metal2, from the route length of a compact floorplan
(below each). They go once the cell is drawn and extracted.} 200 760 0 0 0.2 0.2 {}
T {IREF MIRROR} -400 -560 0 0 0.3 0.3 {}
T {MNR: IREF diode, 0.8 V at 10 uA (five 4 um fingers).
MNM: one finger, 2 uA into the PMOS master} -400 -40 0 0 0.15 0.15 {}
T {MPD and the outputs: 8/8 fingers of 1 uA each, one device a pin:
IBA, IBC, IBL0, IBL1 2 uA, IBB0-2 5 uA, IBK0-2 1 uA, IBV0-8 0.5 uA (one follower's diode each).
MSS, MTS, MTQ: 0.2 uA for the start-up pull and the two timers} 200 -520 0 0 0.15 0.15 {}
T {TMR: 0.2 uA into 1.35 pF, past 1.6 V some 10 us after the supply.
TMRQ: 0.2 uA into 2.9 pF, about 25 us} 2720 -200 0 0 0.15 0.15 {}
T {BANDGAP} 200 -60 0 0 0.3 0.3 {}
T {Q1 (Nx 1), Q2 (Nx 8): UT ln 8 across R1 (27 kohm) sets 2 uA each.
R2 (87 kohm) puts BASE near 1.04 V, where VRST is flattest from -40 to 125 C
for this HBT. Self-heating is off: 2 uW each, and its node stalls the
operating point at zero current} 200 620 0 0 0.15 0.15 {}
T {MC1, MC2: cascodes on VREF hold the collectors near 1.3 V,
so VCE stays well below 1.6 V up to a 3.6 V supply} 660 190 0 0 0.15 0.15 {}
T {MP1, MP2: mirror that forces equal collector currents} 660 40 0 0 0.15 0.15 {}
T {MO: output, 8/1, 6 uA into both strings. CC, CR: 0.5 pF each,
73 degrees at 0.6 MHz} 850 20 0 0 0.15 0.15 {}
T {MSU, MSD: start-up. MSS holds SU high until BASE passes about 0.5 V,
and MSU (0.5/4) pulls Y down weakly, so VREF overshoots little} 960 80 0 0 0.15 0.15 {}
T {RA, RB1, RB0: feedback divider, 4 uA. VRST = 2.26 BASE, VX = 0.106 VRST.
TAP joins BASE outside the cell; the loop bench breaks it there.
CX (10 pF) sits below the tap, so VX's decoupling adds no pole to the loop} 1160 640 0 0 0.15 0.15 {}
T {RS2, RS1, RS0: 2 uA tap string, VTH = 0.667 VRST and VSW = 0.630 VRST,
the ratios of the first cut. CT, CW: 5 pF against kick-back} 1560 640 0 0 0.15 0.15 {}
T {QUIET COPY OF VREF} 2040 -60 0 0 0.3 0.3 {}
T {RF (16 Mohm rhigh, 0.5 um wide) and CF (50 pF):
a 200 Hz corner for the three VRST copies, 5 uV above 1 kHz.
MBY (1/1, well on VREF) bypasses RF until TMRQ rises,
so VREFQ settles with VREF at start-up} 2240 400 0 0 0.15 0.15 {}
L 4 190 750 1300 750 {dash=5}
L 4 1300 750 1300 960 {dash=5}
L 4 1300 960 190 960 {dash=5}
L 4 190 960 190 750 {dash=5}
C {ipin.sym} -400 -150 0 0 {name=p1 lab=IREF}
C {opin.sym} 1550 515 0 0 {name=p2 lab=VX}
C {opin.sym} 1950 385 0 0 {name=p3 lab=VTH}
C {opin.sym} 1150 220 0 0 {name=p4 lab=VREF}
C {opin.sym} 1950 560 0 0 {name=p5 lab=VSW}
C {opin.sym} 200 -150 0 0 {name=p6 lab=IBA}
C {opin.sym} 320 -150 0 0 {name=p7 lab=IBC}
C {opin.sym} 440 -150 0 0 {name=p8 lab=IBL0}
C {opin.sym} 560 -150 0 0 {name=p9 lab=IBL1}
C {opin.sym} 680 -150 0 0 {name=p10 lab=IBB0}
C {opin.sym} 800 -150 0 0 {name=p11 lab=IBB1}
C {opin.sym} 920 -150 0 0 {name=p12 lab=IBB2}
C {opin.sym} 1040 -150 0 0 {name=p13 lab=IBK0}
C {opin.sym} 1160 -150 0 0 {name=p14 lab=IBK1}
C {opin.sym} 1280 -150 0 0 {name=p15 lab=IBK2}
C {opin.sym} 1400 -150 0 0 {name=p16 lab=IBV0}
C {opin.sym} 1520 -150 0 0 {name=p17 lab=IBV1}
C {opin.sym} 1640 -150 0 0 {name=p18 lab=IBV2}
C {opin.sym} 1760 -150 0 0 {name=p19 lab=IBV3}
C {opin.sym} 1880 -150 0 0 {name=p20 lab=IBV4}
C {opin.sym} 2000 -150 0 0 {name=p21 lab=IBV5}
C {opin.sym} 2120 -150 0 0 {name=p22 lab=IBV6}
C {opin.sym} 2240 -150 0 0 {name=p23 lab=IBV7}
C {opin.sym} 2360 -150 0 0 {name=p24 lab=IBV8}
C {opin.sym} 2600 250 0 0 {name=p25 lab=VREFQ}
C {opin.sym} 2600 -150 0 0 {name=p26 lab=TMR}
C {opin.sym} 1500 385 0 0 {name=p27 lab=TAP}
C {ipin.sym} 200 300 0 0 {name=p28 lab=BASE}
C {iopin.sym} -400 -400 0 0 {name=p29 lab=VDD}
C {iopin.sym} -400 700 0 0 {name=p30 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -160 -120 0 0 {name=MNR l=4u w=20u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 -120 0 0 {name=MNM l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -300 0 0 {name=MPD l=8u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 -300 0 0 {name=MOIBA l=8u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -300 0 0 {name=MOIBC l=8u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -300 0 0 {name=MOIBL0 l=8u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 -300 0 0 {name=MOIBL1 l=8u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 -300 0 0 {name=MOIBB0 l=8u w=40u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -300 0 0 {name=MOIBB1 l=8u w=40u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -300 0 0 {name=MOIBB2 l=8u w=40u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 -300 0 0 {name=MOIBK0 l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 -300 0 0 {name=MOIBK1 l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 -300 0 0 {name=MOIBK2 l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 -300 0 0 {name=MOIBV0 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -300 0 0 {name=MOIBV1 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1620 -300 0 0 {name=MOIBV2 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1740 -300 0 0 {name=MOIBV3 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1860 -300 0 0 {name=MOIBV4 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1980 -300 0 0 {name=MOIBV5 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -300 0 0 {name=MOIBV6 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2220 -300 0 0 {name=MOIBV7 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2340 -300 0 0 {name=MOIBV8 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2460 -300 0 0 {name=MSS l=8u w=1.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2580 -300 0 0 {name=MTS l=8u w=1.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2600 -120 0 0 {name=CTM model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 -300 0 0 {name=MTQ l=8u w=1.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2720 -120 0 0 {name=CTQ model=cap_cmim w=44e-6 l=44e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 60 0 1 {name=MP1 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 60 0 0 {name=MP2 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 200 0 0 {name=MC1 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MC2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 360 350 0 0 {name=Q1 model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 600 350 0 0 {name=Q2 model="npn13G2 selft=0" spiceprefix=X Nx=8}
C {sg13g2_pr/rppd.sym} 620 450 0 0 {name=R1 w=1e-6 l=103.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 380 580 0 0 {name=R2 w=1e-6 l=334.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 60 0 0 {name=MO l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 720 190 0 0 {name=CC model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 900 320 0 0 {name=CR model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 160 0 0 {name=MSU l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 400 0 0 {name=MSD l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1300 320 0 0 {name=RA w=1e-6 l=1259.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1300 450 0 0 {name=RB1 w=1e-6 l=759.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1300 580 0 0 {name=RB0 w=1e-6 l=240.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1450 600 0 0 {name=CX model=cap_cmim w=58e-6 l=58e-6 m=2 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1700 320 0 0 {name=RS2 w=1e-6 l=1504.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1700 450 0 0 {name=RS1 w=1e-6 l=169e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1700 580 0 0 {name=RS0 w=1e-6 l=2846e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1850 450 0 0 {name=CT model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1850 620 0 0 {name=CW model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 2150 250 1 0 {name=RF w=0.5e-6 l=5880e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 2400 350 0 0 {name=CF model=cap_cmim w=58e-6 l=58e-6 m=10 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2150 150 3 0 {name=MBY l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {capa.sym} 260 880 0 0 {name=CWPD value=45f m=1}
C {capa.sym} 380 880 0 0 {name=CWY value=6f m=1}
C {capa.sym} 500 880 0 0 {name=CWP1 value=5f m=1}
C {capa.sym} 620 880 0 0 {name=CWC1 value=2f m=1}
C {capa.sym} 740 880 0 0 {name=CWC2 value=2f m=1}
C {capa.sym} 860 880 0 0 {name=CWE value=3f m=1}
C {capa.sym} 980 880 0 0 {name=CWE2 value=2f m=1}
C {capa.sym} 1100 880 0 0 {name=CWSU value=9f m=1}
C {capa.sym} 1220 880 0 0 {name=CWTMRQ value=8f m=1}
C {lab_pin.sym} -140 -40 0 0 {name=l1 lab=VSS}
C {lab_pin.sym} -140 -120 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 60 -40 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 60 -120 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 60 -300 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 200 -300 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 320 -300 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 440 -300 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} 560 -300 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 680 -300 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 800 -300 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 920 -300 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 1040 -300 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 1160 -300 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 1280 -300 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 1400 -300 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 1520 -300 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 1640 -300 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 1760 -300 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 1880 -300 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 2000 -300 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 2120 -300 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 2240 -300 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 2360 -300 0 1 {name=l24 lab=VDD}
C {lab_pin.sym} 2480 -300 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 2480 -150 0 0 {name=l26 lab=SU}
C {lab_pin.sym} 2600 -300 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 2600 -90 0 0 {name=l28 lab=VSS}
C {lab_pin.sym} 2720 -300 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 2720 -150 0 0 {name=l30 lab=TMRQ}
C {lab_pin.sym} 2720 -90 0 0 {name=l31 lab=VSS}
C {lab_wire.sym} 60 -200 0 0 {name=l32 lab=PD}
C {lab_pin.sym} 200 0 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 200 700 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 380 60 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 620 60 0 1 {name=l36 lab=VDD}
C {lab_wire.sym} 450 110 0 0 {name=l37 lab=P1}
C {lab_pin.sym} 380 200 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 620 200 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 380 350 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 620 350 0 1 {name=l41 lab=VSS}
C {lab_wire.sym} 380 290 0 0 {name=l42 lab=C1}
C {lab_wire.sym} 620 290 0 0 {name=l43 lab=C2}
C {lab_wire.sym} 620 400 0 0 {name=l44 lab=E2}
C {lab_wire.sym} 500 520 0 0 {name=l45 lab=E}
C {lab_pin.sym} 820 60 0 1 {name=l46 lab=VDD}
C {lab_wire.sym} 700 130 0 0 {name=l47 lab=Y}
C {lab_pin.sym} 1020 160 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 1020 220 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 940 160 0 0 {name=l50 lab=SU}
C {lab_pin.sym} 1120 400 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1120 340 0 0 {name=l52 lab=SU}
C {lab_pin.sym} 1850 480 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 2150 130 0 0 {name=l54 lab=VREF}
C {lab_pin.sym} 2150 200 0 0 {name=l55 lab=TMRQ}
C {lab_pin.sym} 260 850 0 0 {name=l56 lab=PD}
C {lab_pin.sym} 260 910 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 380 850 0 0 {name=l58 lab=Y}
C {lab_pin.sym} 380 910 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 500 850 0 0 {name=l60 lab=P1}
C {lab_pin.sym} 500 910 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 620 850 0 0 {name=l62 lab=C1}
C {lab_pin.sym} 620 910 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 740 850 0 0 {name=l64 lab=C2}
C {lab_pin.sym} 740 910 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 860 850 0 0 {name=l66 lab=E}
C {lab_pin.sym} 860 910 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 980 850 0 0 {name=l68 lab=E2}
C {lab_pin.sym} 980 910 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 1100 850 0 0 {name=l70 lab=SU}
C {lab_pin.sym} 1100 910 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1220 850 0 0 {name=l72 lab=TMRQ}
C {lab_pin.sym} 1220 910 0 0 {name=l73 lab=VSS}
