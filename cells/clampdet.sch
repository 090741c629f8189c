v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -100 60 0 0 {name=p1 lab=D}
C {opin.sym} 560 0 0 0 {name=p2 lab=FLAG}
C {iopin.sym} -100 -200 0 0 {name=p3 lab=VDD}
C {iopin.sym} -100 -140 0 0 {name=p4 lab=VDDD}
C {iopin.sym} -100 160 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -60 0 0 {name=MP1 l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 60 0 0 {name=MN1 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -100 -200 120 -200 {lab=VDD}
N 120 -200 140 -200 {lab=VDD}
N 120 -90 120 -200 {}
N 120 -60 140 -60 {}
N 140 -60 140 -200 {}
N -100 60 80 60 {lab=D}
N 120 -30 120 0 {lab=Y}
N 120 0 120 30 {lab=Y}
N 120 90 120 160 {}
N 120 60 140 60 {}
N 140 60 140 160 {}
N 80 -60 40 -60 {}
N 40 -60 40 160 {}
N -100 160 40 160 {lab=VSS}
N 40 160 120 160 {lab=VSS}
N 120 160 140 160 {lab=VSS}
N 140 160 340 160 {lab=VSS}
N 340 160 360 160 {lab=VSS}
T {always on, about 2 uA} 150 -110 0 0 0.25 0.25 {}
T {turns on near 0.8 V, far below a conducting dump (about 1.7 V)} 150 90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -60 0 0 {name=MP2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 60 0 0 {name=MN2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -100 -140 340 -140 {lab=VDDD}
N 340 -140 360 -140 {lab=VDDD}
N 340 -90 340 -140 {}
N 340 -60 360 -60 {}
N 360 -60 360 -140 {}
N 340 90 340 160 {}
N 340 60 360 60 {}
N 360 60 360 160 {}
N 120 0 260 0 {}
N 300 -60 260 -60 {}
N 260 -60 260 0 {}
N 260 0 260 60 {}
N 260 60 300 60 {}
N 340 -30 340 0 {}
N 340 0 340 30 {}
N 340 0 560 0 {lab=FLAG}
T {thick-oxide inverter on VDDD takes the 3.3 V swing} 380 -110 0 0 0.25 0.25 {}
C {lab_wire.sym} 200 0 0 0 {name=l30 lab=Y}
T {ESTIMATED WIRE LOADS} -80 240 0 0 0.25 0.25 {}
T {Estimates of routing at 0.15 fF per um, from the route length that each net will have
in a compact layout of the cell (below each capacitor). They are dropped once the cell is drawn.} -80 260 0 0 0.18 0.18 {}
T {12 um} -55 415 0 0 0.18 0.18 {}
C {capa.sym} -40 370 0 0 {name=CW_Y value=1.8f m=1}
C {lab_pin.sym} -40 340 0 0 {name=l40 lab=Y}
C {lab_pin.sym} -40 400 0 0 {name=l41 lab=VSS}
L 4 -120 230 560 230 {dash=5}
L 4 560 230 560 460 {dash=5}
L 4 560 460 -120 460 {dash=5}
L 4 -120 460 -120 230 {dash=5}
