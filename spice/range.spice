* One range: references, integrator with holds, comparator and buffer

.subckt range0 CAS VREFQ TMR VTH VSW SEL VOUT CMP IBR IBC IBH IBB IBK
+ RR_N RV_N SI_N SR_N TA_N TB_N BA_N BB_N HA_N HB_N VDD VDDD VSS
* own steering rail, VRST copy and hold reference, so no start level is shared (R1). The
* rail follows the copy, so the integrator reaches the final step close to the copy's level.
XRAIL VRSTC RAIL RAIL IBR VDD VSS vrail
XCOPY VREFQ VRSTC VRSTC IBC TMR HREF VDD VSS vcopy
XHREF VREFQ HREF HREF IBH VDD VSS vbuf
* 150 pF keep the slow copy quiet; the hold reference has none, for its margin
XDC0 VRSTC VSS decap
XDC1 VRSTC VSS decap
XDC2 VRSTC VSS decap
XINT CAS RAIL VRSTC HREF SEL RR_N RV_N SI_N SR_N TA_N TB_N BA_N BB_N HA_N HB_N VDD VSS integ0
XCMP SEL VTH CMP IBK VDD VDDD VSS cmp
XBUF SEL VOUT IBB VSW VDD VSS obuf
.ends range0

.subckt range1 CAS VREFQ TMR VTH VSW SEL VOUT CMP IBR IBC IBH IBB IBK
+ RR_N RV_N SI_N SR_N TA_N TB_N BA_N BB_N HA_N HB_N
+ T_N4 T_N3 T_N2 T_N1 T_N0 K_N2 K_N1 K_N0 VDD VDDD VSS
XRAIL VRSTC RAIL RAIL IBR VDD VSS vrail
XCOPY VREFQ VRSTC VRSTC IBC TMR HREF VDD VSS vcopy
XHREF VREFQ HREF HREF IBH VDD VSS vbuf
XDC0 VRSTC VSS decap
XDC1 VRSTC VSS decap
XDC2 VRSTC VSS decap
XINT CAS RAIL VRSTC HREF SEL RR_N RV_N SI_N SR_N TA_N TB_N BA_N BB_N HA_N HB_N
+ T_N4 T_N3 T_N2 T_N1 T_N0 K_N2 K_N1 K_N0 VDD VSS integ1
XCMP SEL VTH CMP IBK VDD VDDD VSS cmp
XBUF SEL VOUT IBB VSW VDD VSS obuf
.ends range1

.subckt range2 CAS VREFQ TMR VTH VSW SEL VOUT CMP IBR IBC IBH IBB IBK
+ RR_N RV_N SI_N SR_N TA_N TB_N BA_N BB_N HA_N HB_N
+ T_N4 T_N3 T_N2 T_N1 T_N0 K_N3 K_N2 K_N1 K_N0 VDD VDDD VSS
* the rail of Range 2 is sized for its 11.5 pF integrator
XRAIL VRSTC RAIL RAIL IBR VDD VSS vrail2
XCOPY VREFQ VRSTC VRSTC IBC TMR HREF VDD VSS vcopy
XHREF VREFQ HREF HREF IBH VDD VSS vbuf
XDC0 VRSTC VSS decap
XDC1 VRSTC VSS decap
XDC2 VRSTC VSS decap
XINT CAS RAIL VRSTC HREF SEL RR_N RV_N SI_N SR_N TA_N TB_N BA_N BB_N HA_N HB_N
+ T_N4 T_N3 T_N2 T_N1 T_N0 K_N3 K_N2 K_N1 K_N0 VDD VSS integ2
XCMP SEL VTH CMP IBK VDD VDDD VSS cmp
XBUF SEL VOUT IBB VSW VDD VSS obuf
.ends range2
