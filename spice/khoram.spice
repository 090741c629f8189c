* KHORAM load-current telemetry macro
.include spice/frontend.spice
.include spice/range.spice
.include spice/control.spice

.subckt khoram VDD VDDD VSS IIN IREF CLK RST_N
+ TRIM1_4 TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0 COARSE1_2 COARSE1_1 COARSE1_0
+ TRIM2_4 TRIM2_3 TRIM2_2 TRIM2_1 TRIM2_0 COARSE2_3 COARSE2_2 COARSE2_1 COARSE2_0
+ VOUT0 VOUT1 VOUT2 RANGE0 RANGE1 VALID OVR

* BIAS AND REFERENCES
XBIAS IREF VX VTH VREF VSW IBA IBC IBL0 IBL1
+ IBB0 IBB1 IBB2 IBK0 IBK1 IBK2
+ IBV0 IBV1 IBV2 IBV3 IBV4 IBV5 IBV6 IBV7 IBV8
+ VDD VSS bias

* SPLITTER, INPUT LOOP, CASCODES AND LIMITS
XFE IIN VX OUT0 OUT1 OUT2 VDD VSS IBA IBC IBL0 IBL1 frontend

* RANGES
XR0 OUT0 VREF VTH VSW SEL0 VOUT0 CMP0 IBV0 IBV1 IBV2 IBB0 IBK0
+ RR_N RV_N SI_N SR_N TA_N TB_N BA_N BB_N HA_N HB_N VDD VDDD VSS range0
XR1 OUT1 VREF VTH VSW SEL1 VOUT1 CMP1 IBV3 IBV4 IBV5 IBB1 IBK1
+ RR_N RV_N SI_N SR_N TA_N TB_N BA_N BB_N HA_N HB_N
+ T1_N4 T1_N3 T1_N2 T1_N1 T1_N0 K1_N2 K1_N1 K1_N0 VDD VDDD VSS range1
XR2 OUT2 VREF VTH VSW SEL2 VOUT2 CMP2 IBV6 IBV7 IBV8 IBB2 IBK2
+ RR_N RV_N SI_N SR_N TA_N TB_N BA_N BB_N HA_N HB_N
+ T2_N4 T2_N3 T2_N2 T2_N1 T2_N0 K2_N3 K2_N2 K2_N1 K2_N0 VDD VDDD VSS range2

* CONTROL
XCTL CLK RST_N CMP0 CMP1 CMP2
+ TRIM1_4 TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0 COARSE1_2 COARSE1_1 COARSE1_0
+ TRIM2_4 TRIM2_3 TRIM2_2 TRIM2_1 TRIM2_0 COARSE2_3 COARSE2_2 COARSE2_1 COARSE2_0
+ RR_N RV_N SI_N SR_N TA_N TB_N BA_N BB_N HA_N HB_N
+ T1_N4 T1_N3 T1_N2 T1_N1 T1_N0 K1_N2 K1_N1 K1_N0
+ T2_N4 T2_N3 T2_N2 T2_N1 T2_N0 K2_N3 K2_N2 K2_N1 K2_N0
+ RANGE0 RANGE1 VALID OVR VDD VDDD VSS control
.ends khoram
