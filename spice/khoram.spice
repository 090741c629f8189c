* KHORAM load-current telemetry macro
.include spice/frontend.spice
.include spice/range.spice
.include spice/control.spice

.subckt khoram VDD VDDD VSS IIN IREF CLK RST_N
+ TRIM1_N4 TRIM1_N3 TRIM1_N2 TRIM1_N1 TRIM1_N0 COARSE1_N2 COARSE1_N1 COARSE1_N0
+ TRIM2_N4 TRIM2_N3 TRIM2_N2 TRIM2_N1 TRIM2_N0 COARSE2_N3 COARSE2_N2 COARSE2_N1 COARSE2_N0
+ VOUT0 VOUT1 VOUT2 RANGE0 RANGE1 VALID OVR

* BIAS AND REFERENCES
* The bandgap's feedback tap and the base level are one net here; the stability bench
* breaks the loop between them.
XBIAS IREF VX VTH VREF VSW IBA IBC IBL0 IBL1
+ IBB0 IBB1 IBB2 IBK0 IBK1 IBK2
+ IBV0 IBV1 IBV2 IBV3 IBV4 IBV5 IBV6 IBV7 IBV8
+ VREFQ TMR TAP TAP VDD VSS bias

* SPLITTER, INPUT LOOP, CASCODES AND LIMITS
XFE IIN VX OUT0 OUT1 OUT2 VDD VSS IBA IBC IBL0 IBL1 VDDD CL0 CL1 frontend

* RANGES
* The trim pins are static VDD-level lines, low for a capacitor that is switched in, and
* drive the trim switches of Ranges 1 and 2 directly.
XR0 OUT0 VREFQ TMR VTH VSW SEL0 VOUT0 CMP0 IBV0 IBV1 IBV2 IBB0 IBK0
+ RR_N RV_N SI_N SR_N TA_N TB_N BA_N BB_N HA_N HB_N VDD VDDD VSS range0
XR1 OUT1 VREFQ TMR VTH VSW SEL1 VOUT1 CMP1 IBV3 IBV4 IBV5 IBB1 IBK1
+ RR_N RV_N SI_N SR_N TA_N TB_N BA_N BB_N HA_N HB_N
+ TRIM1_N4 TRIM1_N3 TRIM1_N2 TRIM1_N1 TRIM1_N0 COARSE1_N2 COARSE1_N1 COARSE1_N0 VDD VDDD VSS range1
XR2 OUT2 VREFQ TMR VTH VSW SEL2 VOUT2 CMP2 IBV6 IBV7 IBV8 IBB2 IBK2
+ RR_N RV_N SI_N SR_N TA_N TB_N BA_N BB_N HA_N HB_N
+ TRIM2_N4 TRIM2_N3 TRIM2_N2 TRIM2_N1 TRIM2_N0 COARSE2_N3 COARSE2_N2 COARSE2_N1 COARSE2_N0 VDD VDDD VSS range2

* CONTROL
XCTL CLK RST_N CMP0 CMP1 CMP2 CL0 CL1 RR_N RV_N SI_N SR_N TA_N TB_N BA_N BB_N HA_N HB_N
+ RANGE0 RANGE1 VALID OVR VDD VDDD VSS control
.ends khoram
