.subckt frontend IIN VX OUT0 OUT1 OUT2 VDD VSS IBA IBC IBL0 IBL1 VDDD CL0 CL1
* every IB pin takes 2 uA
Xsplit IIN BASE OUT0 OUT1 OUT2 VG VGD D0 D1 NA NB NC VDD VSS splitter
Xamp VX IIN BASE IBA VDD VSS inamp
Xrep BASE VG VGD VL IBC VDD VSS casbias
* Cascodes 0 and 1 are equal, so both limit loops share one level
Xlim0 NA VL D0 IBL0 VDD VSS limamp
Xlim1 NB VL D1 IBL1 VDD VSS limamp
* A range whose dump conducts is clamped; CL0 and CL1 tell the control so
Xdet0 D0 CL0 VDD VDDD VSS clampdet
Xdet1 D1 CL1 VDD VDDD VSS clampdet
.ends
