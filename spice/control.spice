.subckt control CLK RST_N CMP0 CMP1 CMP2 TRIM1_4 TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0 COARSE1_2 COARSE1_1
+ COARSE1_0 TRIM2_4 TRIM2_3 TRIM2_2 TRIM2_1 TRIM2_0 COARSE2_3 COARSE2_2 COARSE2_1 COARSE2_0 RR_N
+ RV_N SI_N SR_N TA_N TB_N BA_N BB_N HA_N HB_N T1_N4 T1_N3 T1_N2 T1_N1 T1_N0 K1_N2 K1_N1 K1_N0 T2_N4
+ T2_N3 T2_N2 T2_N1 T2_N0 K2_N3 K2_N2 K2_N1 K2_N0 RANGE0 RANGE1 VALID OVR VDD VDDD VSS

* INPUTS
* Kit buffers give every input pin a real gate load ahead of its bridge.
xin_clk clk_b CLK VDDD VSS sg13g2_buf_1
xin_rst_n rst_n_b RST_N VDDD VSS sg13g2_buf_1
xin_cmp2 cmp2_b CMP2 VDDD VSS sg13g2_buf_1
xin_cmp1 cmp1_b CMP1 VDDD VSS sg13g2_buf_1
xin_cmp0 cmp0_b CMP0 VDDD VSS sg13g2_buf_1
ain [clk_b rst_n_b cmp2_b cmp1_b cmp0_b] [clk_d rst_n_d cmp2_d cmp1_d cmp0_d] control_in
.model control_in adc_bridge in_low=0.55 in_high=0.55

* SEQUENCER
* Vectors are MSB first, matching din and dout of khoram_cosim.
acosim [clk_d rst_n_d cmp2_d cmp1_d cmp0_d]
+ [rr_d rv_d si_d sr_d ta_d tb_d ba_d bb_d ha_d hb_d range1_d range0_d valid_d ovr_d] khoram_ctl
.model khoram_ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/khoram_ctl.vvp"]

aout [rr_d rv_d si_d sr_d ta_d tb_d ba_d bb_d ha_d hb_d range1_d range0_d valid_d ovr_d]
+ [rr_a rv_a si_a sr_a ta_a tb_a ba_a bb_a ha_a hb_a range1_a range0_a valid_a ovr_a] control_out
.model control_out dac_bridge out_low=0 out_high={vddd} t_rise=1n t_fall=1n

* SWITCH CONTROLS
* A kit buffer sits between each bridge and its level shifter, and the shifter's
* OUTB drives the switch gates of the three ranges (low while the switch is on).
* RV, SR, BA, HA and HB cross the bridge inverted (see khoram_cosim) and pass a kit
* inverter instead.
xbuf_rr rr_l rr_a VDDD VSS sg13g2_buf_1
xls_rr rr_l rr_p RR_N VDD VDDD VSS lshift
xinv_rv rv_l rv_a VDDD VSS sg13g2_inv_1
xls_rv rv_l rv_p RV_N VDD VDDD VSS lshift
xbuf_si si_l si_a VDDD VSS sg13g2_buf_1
xls_si si_l si_p SI_N VDD VDDD VSS lshift
xinv_sr sr_l sr_a VDDD VSS sg13g2_inv_1
xls_sr sr_l sr_p SR_N VDD VDDD VSS lshift
xbuf_ta ta_l ta_a VDDD VSS sg13g2_buf_1
xls_ta ta_l ta_p TA_N VDD VDDD VSS lshift
xbuf_tb tb_l tb_a VDDD VSS sg13g2_buf_1
xls_tb tb_l tb_p TB_N VDD VDDD VSS lshift
xinv_ba ba_l ba_a VDDD VSS sg13g2_inv_1
xls_ba ba_l ba_p BA_N VDD VDDD VSS lshift
xbuf_bb bb_l bb_a VDDD VSS sg13g2_buf_1
xls_bb bb_l bb_p BB_N VDD VDDD VSS lshift
xinv_ha ha_l ha_a VDDD VSS sg13g2_inv_1
xls_ha ha_l ha_p HA_N VDD VDDD VSS lshift
xinv_hb hb_l hb_a VDDD VSS sg13g2_inv_1
xls_hb hb_l hb_p HB_N VDD VDDD VSS lshift

* TRIM BITS
* Static pins: each bit drives its own small level shifter directly, and the shifter's
* complement node holds the cap switch gates (low while the bit is set).
xls_t1_n4 TRIM1_4 T1_N4 VDD VDDD VSS lshift_s
xls_t1_n3 TRIM1_3 T1_N3 VDD VDDD VSS lshift_s
xls_t1_n2 TRIM1_2 T1_N2 VDD VDDD VSS lshift_s
xls_t1_n1 TRIM1_1 T1_N1 VDD VDDD VSS lshift_s
xls_t1_n0 TRIM1_0 T1_N0 VDD VDDD VSS lshift_s
xls_k1_n2 COARSE1_2 K1_N2 VDD VDDD VSS lshift_s
xls_k1_n1 COARSE1_1 K1_N1 VDD VDDD VSS lshift_s
xls_k1_n0 COARSE1_0 K1_N0 VDD VDDD VSS lshift_s
xls_t2_n4 TRIM2_4 T2_N4 VDD VDDD VSS lshift_s
xls_t2_n3 TRIM2_3 T2_N3 VDD VDDD VSS lshift_s
xls_t2_n2 TRIM2_2 T2_N2 VDD VDDD VSS lshift_s
xls_t2_n1 TRIM2_1 T2_N1 VDD VDDD VSS lshift_s
xls_t2_n0 TRIM2_0 T2_N0 VDD VDDD VSS lshift_s
xls_k2_n3 COARSE2_3 K2_N3 VDD VDDD VSS lshift_s
xls_k2_n2 COARSE2_2 K2_N2 VDD VDDD VSS lshift_s
xls_k2_n1 COARSE2_1 K2_N1 VDD VDDD VSS lshift_s
xls_k2_n0 COARSE2_0 K2_N0 VDD VDDD VSS lshift_s

* STATUS OUTPUTS
xout_range0 RANGE0 range0_a VDDD VSS sg13g2_buf_2
xout_range1 RANGE1 range1_a VDDD VSS sg13g2_buf_2
xout_valid VALID valid_a VDDD VSS sg13g2_buf_2
xout_ovr OVR ovr_a VDDD VSS sg13g2_buf_2
.ends control
