v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q0[255:0] model=npn13G2 spiceprefix=X Nx=1}
T {Range 0, 256 units} 60 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=NA}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=BASE}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=IIN}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 500 0 0 0 {name=Q1[15:0] model=npn13G2 spiceprefix=X Nx=1}
T {Range 1, 16 units} 560 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=NB}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=BASE}
C {lab_pin.sym} 520 30 0 0 {name=l7 lab=IIN}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
T {Range 2, one unit} 1060 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -30 0 0 {name=l9 lab=NC}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=BASE}
C {lab_pin.sym} 1020 30 0 0 {name=l11 lab=IIN}
C {lab_pin.sym} 1020 0 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=MC0 l=0.5u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
T {8 fingers of 5 um, weak inversion to 23 uA so Vdsat stays near 0.1 V} 1560 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 -30 0 0 {name=l13 lab=OUT0}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=VG}
C {lab_pin.sym} 1520 30 0 0 {name=l15 lab=NA}
C {lab_pin.sym} 1520 0 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=MC1 l=0.5u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
T {same as MC0, the replica matches one finger} 2060 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -30 0 0 {name=l17 lab=OUT1}
C {lab_pin.sym} 1980 0 0 0 {name=l18 lab=VG}
C {lab_pin.sym} 2020 30 0 0 {name=l19 lab=NB}
C {lab_pin.sym} 2020 0 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 0 0 0 {name=MC2 l=0.5u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
T {same as MC0, 33 uA at 9 mA} 2560 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 2520 -30 0 0 {name=l21 lab=OUT2}
C {lab_pin.sym} 2480 0 0 0 {name=l22 lab=VG}
C {lab_pin.sym} 2520 30 0 0 {name=l23 lab=NC}
C {lab_pin.sym} 2520 0 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 400 0 0 {name=QD0 model=npn13G2 spiceprefix=X Nx=4}
T {Nx=4 keeps 8.4 mA below the knee of 2.25 mA per Nx} 60 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 370 0 0 {name=l25 lab=DC0}
C {lab_pin.sym} -20 400 0 0 {name=l26 lab=D0}
C {lab_pin.sym} 20 430 0 0 {name=l27 lab=NA}
C {lab_pin.sym} 20 400 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 500 400 0 0 {name=QD1 model=npn13G2 spiceprefix=X Nx=1}
T {0.5 mA at 9 mA input} 560 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 370 0 0 {name=l29 lab=DC1}
C {lab_pin.sym} 480 400 0 0 {name=l30 lab=D1}
C {lab_pin.sym} 520 430 0 0 {name=l31 lab=NB}
C {lab_pin.sym} 520 400 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 400 0 0 {name=MD0 l=0.45u w=2000u ng=200 m=1 model=sg13_hv_nmos spiceprefix=X}
T {wide so the dump keeps VCE near 0.3 V at 9 mA, cold and 2.7 V, where VGD sits at VDD} 1060 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 370 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 980 400 0 0 {name=l34 lab=VGD}
C {lab_pin.sym} 1020 430 0 0 {name=l35 lab=DC0}
C {lab_pin.sym} 1020 400 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 400 0 0 {name=MD1 l=0.45u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
T {a tenth of MD0 for a tenth of the current} 1560 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 370 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 1480 400 0 0 {name=l38 lab=VGD}
C {lab_pin.sym} 1520 430 0 0 {name=l39 lab=DC1}
C {lab_pin.sym} 1520 400 0 0 {name=l40 lab=VSS}
T {Substrate of every HBT on VSS. Dump cascodes hold each dump VCE below 1.5 V.} 0 1200 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=IIN}
C {iopin.sym} -400 40 0 0 {name=p2 lab=BASE}
C {iopin.sym} -400 80 0 0 {name=p3 lab=OUT0}
C {iopin.sym} -400 120 0 0 {name=p4 lab=OUT1}
C {iopin.sym} -400 160 0 0 {name=p5 lab=OUT2}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VG}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VGD}
C {iopin.sym} -400 280 0 0 {name=p8 lab=D0}
C {iopin.sym} -400 320 0 0 {name=p9 lab=D1}
C {iopin.sym} -400 360 0 0 {name=p10 lab=NA}
C {iopin.sym} -400 400 0 0 {name=p11 lab=NB}
C {iopin.sym} -400 440 0 0 {name=p12 lab=NC}
C {iopin.sym} -400 480 0 0 {name=p13 lab=VDD}
C {iopin.sym} -400 520 0 0 {name=p14 lab=VSS}
