.subckt control CLK RST_N CMP0 CMP1 CMP2 CL0 CL1 RR_N RV_N SI_N SR_N TA_N TB_N BA_N BB_N HA_N HB_N
+ RANGE0 RANGE1 VALID OVR VDD VDDD VSS

* INPUTS
* CLK enters the control's logic directly. Each comparator and clamp flag reaches it through
* a kit AND gate that the control opens only around the capture at 225 ns.
xin_rst_n rst_n_b RST_N VDDD VSS sg13g2_buf_1
xin_cmp2 cmp2_b CMP2 window_a VDDD VSS sg13g2_and2_1
xin_cmp1 cmp1_b CMP1 window_a VDDD VSS sg13g2_and2_1
xin_cmp0 cmp0_b CMP0 window_a VDDD VSS sg13g2_and2_1
xin_cl1 cl1_b CL1 window_a VDDD VSS sg13g2_and2_1
xin_cl0 cl0_b CL0 window_a VDDD VSS sg13g2_and2_1
ain [CLK rst_n_b cmp2_b cmp1_b cmp0_b cl1_b cl0_b] [clk_d rst_n_d cmp2_d cmp1_d cmp0_d cl1_d cl0_d] control_in
.model control_in adc_bridge in_low=0.55 in_high=0.55

* SEQUENCER
* Vectors are MSB first, matching din and dout of khoram_cosim.
acosim [clk_d rst_n_d cmp2_d cmp1_d cmp0_d cl1_d cl0_d]
+ [window_d rr_d rv_d si_d sr_d ta_d tb_d ba_d bb_d ha_d hb_d range1_d range0_d valid_d ovr_d] khoram_ctl
.model khoram_ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/khoram_ctl.vvp"]

aout [window_d rr_d rv_d si_d sr_d ta_d tb_d ba_d bb_d ha_d hb_d range1_d range0_d valid_d ovr_d]
+ [window_a rr_a rv_a si_a sr_a ta_a tb_a ba_a bb_a ha_a hb_a range1_a range0_a valid_a ovr_a] control_out
.model control_out dac_bridge out_low=0 out_high={vddd} t_rise=1n t_fall=1n

* SWITCH CONTROLS
* Every line passes one kit inverter and one level shifter, so the lines that change
* together switch together. The shifter's latch nodes are its outputs: OUTB for the five
* lines that are on in reset (RV, SR, BA, HA, HB, which cross the bridge inverted, see
* khoram_cosim), OUT for the others, so that the reset state holds while the bridges still
* read 0 in the operating point. A gate line is low while its switches are on.
xinv_rr rr_l rr_a VDDD VSS sg13g2_inv_1
xls_rr rr_l RR_N rr_x VDD VDDD VSS lshift
xinv_rv rv_l rv_a VDDD VSS sg13g2_inv_1
xls_rv rv_l rv_x RV_N VDD VDDD VSS lshift
xinv_si si_l si_a VDDD VSS sg13g2_inv_1
xls_si si_l SI_N si_x VDD VDDD VSS lshift
xinv_sr sr_l sr_a VDDD VSS sg13g2_inv_1
xls_sr sr_l sr_x SR_N VDD VDDD VSS lshift
xinv_ta ta_l ta_a VDDD VSS sg13g2_inv_1
xls_ta ta_l TA_N ta_x VDD VDDD VSS lshift
xinv_tb tb_l tb_a VDDD VSS sg13g2_inv_1
xls_tb tb_l TB_N tb_x VDD VDDD VSS lshift
xinv_ba ba_l ba_a VDDD VSS sg13g2_inv_1
xls_ba ba_l ba_x BA_N VDD VDDD VSS lshift
xinv_bb bb_l bb_a VDDD VSS sg13g2_inv_1
xls_bb bb_l BB_N bb_x VDD VDDD VSS lshift
xinv_ha ha_l ha_a VDDD VSS sg13g2_inv_1
xls_ha ha_l ha_x HA_N VDD VDDD VSS lshift
xinv_hb hb_l hb_a VDDD VSS sg13g2_inv_1
xls_hb hb_l hb_x HB_N VDD VDDD VSS lshift

* GATE LINES
* Each line runs along the three ranges, about 600 um of Metal2 (estimate).
Cw_rr RR_N VSS 60f
Cw_rv RV_N VSS 60f
Cw_si SI_N VSS 60f
Cw_sr SR_N VSS 60f
Cw_ta TA_N VSS 60f
Cw_tb TB_N VSS 60f
Cw_ba BA_N VSS 60f
Cw_bb BB_N VSS 60f
Cw_ha HA_N VSS 60f
Cw_hb HB_N VSS 60f

* STATUS OUTPUTS
xout_range0 RANGE0 range0_a VDDD VSS sg13g2_buf_2
xout_range1 RANGE1 range1_a VDDD VSS sg13g2_buf_2
xout_valid VALID valid_a VDDD VSS sg13g2_buf_2
xout_ovr OVR ovr_a VDDD VSS sg13g2_buf_2
.ends control
