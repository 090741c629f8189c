* CONVERGENCE
* 1 Tohm from every node lets the zero-input operating point converge at slow and fast.
.option rshunt=1e12

* SUPPLIES, steady unless a bench ramps them from zero (ramp0=0) over tramp
.param ramp0=1 tramp=1n trel=100n
Vdd vdd 0 pwl(0 {vdd*ramp0} {tramp} {vdd})
Vddd vddd 0 pwl(0 {vddd*ramp0} {tramp} {vddd})

* IREF, 10 uA sourced into the pin, with its own capacitance
Iref 0 iref pwl(0 {10u*ramp0} {tramp} 10u)
Ciref iref 0 1p

* CLK at 40 MHz through 50 ohm with 1 ns edges; RST_N released at trel.
* The control starts its first conversion (tfirst) on the fourth clock edge after release.
.param tfirst={trel+82n}
Vclk clk_s 0 pulse(0 {vddd} 5n 1n 1n 11.5n 25n)
Rclk clk_s clk 50
Vrst rst_s 0 pwl(0 0 {trel} 0 {trel+1n} {vddd})
Rrst rst_s rst_n 50

* SENSE FET: a current source sinking from IIN with 2 pF, measured by vsense
Vsense iin iin_s 0
Csense iin 0 2p

* TRIM CODES, centre by default
.param t1code=16 k1code=4 t2code=16 k2code=8
.func bit(code, k) {vddd*(floor(code/2**k) - 2*floor(code/2**(k+1)))}
Vt14 t14 0 {bit(t1code,4)}
Vt13 t13 0 {bit(t1code,3)}
Vt12 t12 0 {bit(t1code,2)}
Vt11 t11 0 {bit(t1code,1)}
Vt10 t10 0 {bit(t1code,0)}
Vk12 k12 0 {bit(k1code,2)}
Vk11 k11 0 {bit(k1code,1)}
Vk10 k10 0 {bit(k1code,0)}
Vt24 t24 0 {bit(t2code,4)}
Vt23 t23 0 {bit(t2code,3)}
Vt22 t22 0 {bit(t2code,2)}
Vt21 t21 0 {bit(t2code,1)}
Vt20 t20 0 {bit(t2code,0)}
Vk23 k23 0 {bit(k2code,3)}
Vk22 k22 0 {bit(k2code,2)}
Vk21 k21 0 {bit(k2code,1)}
Vk20 k20 0 {bit(k2code,0)}

* MACRO, each VOUT into the 2 pF ADC load
XDUT vdd vddd 0 iin iref clk rst_n t14 t13 t12 t11 t10 k12 k11 k10 t24 t23 t22 t21 t20 k23 k22 k21 k20
+ vout0 vout1 vout2 range0 range1 valid ovr khoram
Cl0 vout0 0 2p
Cl1 vout1 0 2p
Cl2 vout2 0 2p

* LOGIC OUTPUTS into a gate load each
Crange0 range0 0 20f
Crange1 range1 0 20f
Cvalid valid 0 20f
Covr ovr 0 20f

* INITIAL SOLUTION
* The control's bridges only settle once the transient runs, and the operating point does
* not converge while its level-shifter latches float. These nodes are held at the reset
* state while the first point is solved, then released.
.ic v(xdut.xctl.xls_rr.x)=0 v(xdut.xctl.xls_rr.xb)={vdd*ramp0} v(xdut.xctl.xls_rr.n1)={vdd*ramp0} v(xdut.xctl.rr_p)=0 v(xdut.rr_n)={vdd*ramp0}
.ic v(xdut.xctl.xls_rv.x)={vdd*ramp0} v(xdut.xctl.xls_rv.xb)=0 v(xdut.xctl.xls_rv.n1)=0 v(xdut.xctl.rv_p)={vdd*ramp0} v(xdut.rv_n)=0
.ic v(xdut.xctl.xls_si.x)=0 v(xdut.xctl.xls_si.xb)={vdd*ramp0} v(xdut.xctl.xls_si.n1)={vdd*ramp0} v(xdut.xctl.si_p)=0 v(xdut.si_n)={vdd*ramp0}
.ic v(xdut.xctl.xls_sr.x)={vdd*ramp0} v(xdut.xctl.xls_sr.xb)=0 v(xdut.xctl.xls_sr.n1)=0 v(xdut.xctl.sr_p)={vdd*ramp0} v(xdut.sr_n)=0
.ic v(xdut.xctl.xls_ta.x)=0 v(xdut.xctl.xls_ta.xb)={vdd*ramp0} v(xdut.xctl.xls_ta.n1)={vdd*ramp0} v(xdut.xctl.ta_p)=0 v(xdut.ta_n)={vdd*ramp0}
.ic v(xdut.xctl.xls_tb.x)=0 v(xdut.xctl.xls_tb.xb)={vdd*ramp0} v(xdut.xctl.xls_tb.n1)={vdd*ramp0} v(xdut.xctl.tb_p)=0 v(xdut.tb_n)={vdd*ramp0}
.ic v(xdut.xctl.xls_ba.x)={vdd*ramp0} v(xdut.xctl.xls_ba.xb)=0 v(xdut.xctl.xls_ba.n1)=0 v(xdut.xctl.ba_p)={vdd*ramp0} v(xdut.ba_n)=0
.ic v(xdut.xctl.xls_bb.x)=0 v(xdut.xctl.xls_bb.xb)={vdd*ramp0} v(xdut.xctl.xls_bb.n1)={vdd*ramp0} v(xdut.xctl.bb_p)=0 v(xdut.bb_n)={vdd*ramp0}
.ic v(xdut.xctl.xls_ha.x)={vdd*ramp0} v(xdut.xctl.xls_ha.xb)=0 v(xdut.xctl.xls_ha.n1)=0 v(xdut.xctl.ha_p)={vdd*ramp0} v(xdut.ha_n)=0
.ic v(xdut.xctl.xls_hb.x)={vdd*ramp0} v(xdut.xctl.xls_hb.xb)=0 v(xdut.xctl.xls_hb.n1)=0 v(xdut.xctl.hb_p)={vdd*ramp0} v(xdut.hb_n)=0
