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

* CLK at 40 MHz through 50 ohm, rising at 5.5 ns and every 25 ns after, with 1 ns edges
* (10 to 90%) whose corners are rounded as a real generator's are. A pulse source's sharp
* corners would each restart ngspice's time step, four times a clock period.
* RST_N released at trel; the control starts its first conversion (tfirst) on the fourth
* clock edge after release.
.param tfirst={trel+82n} kedge=8.74
Bclk clk_s 0 v={vddd*0.5*(1+tanh(kedge*sin(2*pi*40e6*(time-5.5n))))}
Rclk clk_s clk 50
Vrst rst_s 0 pwl(0 0 {trel} 0 {trel+1n} {vddd})
Rrst rst_s rst_n 50

* TIME POINTS AT THE INTEGRATION EDGES
* The control's bridge sees a clock edge only at the next time point, and steps stretch to
* 5 ns before a switching event, so the 200 ns window would open and close up to 5 ns late,
* differently in each conversion (2.5% of the integrated charge, bias current included). A
* breakpoint just past the clock's crossing of the bridge threshold (0.55 V) at cycles 0 and 8
* of every conversion holds the window to within picoseconds (design notes, hold
* alternation). The first conversion starts on the fourth rising edge after release; an
* arcsine is written as an arctangent for numparam.
.param xclk={0.55/(vddd/2) - 1}
.param yclk={0.5*ln((1+xclk)/(1-xclk))/kedge}
.param tcross={5.5n + arctan(yclk/sqrt(1-yclk*yclk))/(2*3.141592653589793*40e6)}
.param tedge={25n*floor((trel+1n-5.5n)/25n + 1) + 75n + tcross}
Vmark mark 0 pwl(0 0 200n 1 400n 0) r=0 td={tedge+2p}

* SENSE FET: a current source sinking from IIN with 2 pF, measured by vsense
Vsense iin iin_s 0
Csense iin 0 2p

* TRIM CODES, centre by default, on VDD-level pins that are low for a set bit
.param t1code=16 k1code=4 t2code=16 k2code=8
.func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k+1))}
Et14 t14 0 vdd 0 {1-bit(t1code,4)}
Et13 t13 0 vdd 0 {1-bit(t1code,3)}
Et12 t12 0 vdd 0 {1-bit(t1code,2)}
Et11 t11 0 vdd 0 {1-bit(t1code,1)}
Et10 t10 0 vdd 0 {1-bit(t1code,0)}
Ek12 k12 0 vdd 0 {1-bit(k1code,2)}
Ek11 k11 0 vdd 0 {1-bit(k1code,1)}
Ek10 k10 0 vdd 0 {1-bit(k1code,0)}
Et24 t24 0 vdd 0 {1-bit(t2code,4)}
Et23 t23 0 vdd 0 {1-bit(t2code,3)}
Et22 t22 0 vdd 0 {1-bit(t2code,2)}
Et21 t21 0 vdd 0 {1-bit(t2code,1)}
Et20 t20 0 vdd 0 {1-bit(t2code,0)}
Ek23 k23 0 vdd 0 {1-bit(k2code,3)}
Ek22 k22 0 vdd 0 {1-bit(k2code,2)}
Ek21 k21 0 vdd 0 {1-bit(k2code,1)}
Ek20 k20 0 vdd 0 {1-bit(k2code,0)}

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
* not converge while the switch lines float. They are held at the reset state while the
* first point is solved, then released. Each held node costs a search of its matrix row in
* every iteration of the operating point, so only the ten switch lines are held.
.ic v(xdut.rr_n)={vdd*ramp0}
.ic v(xdut.rv_n)=0
.ic v(xdut.si_n)={vdd*ramp0}
.ic v(xdut.sr_n)=0
.ic v(xdut.ta_n)={vdd*ramp0}
.ic v(xdut.tb_n)={vdd*ramp0}
.ic v(xdut.ba_n)=0
.ic v(xdut.bb_n)={vdd*ramp0}
.ic v(xdut.ha_n)=0
.ic v(xdut.hb_n)=0
* The reference's loop has a second, dead state at zero current, and Newton reaches the
* operating point only from near its levels. These starting values are the typical corner's
* operating point, with the slope of each over the supply; they are released once Newton
* converges.
.nodeset v(iref)={ramp0*(0.763-0.102*(vdd-3.3))} v(xdut.xbias.pd)={ramp0*(2.401+1.107*(vdd-3.3))}
+ v(xdut.xbias.p1)={ramp0*(2.272+1.083*(vdd-3.3))} v(xdut.xbias.y)={ramp0*(2.474+1.093*(vdd-3.3))}
+ v(xdut.vref)={ramp0*(2.351-0.019*(vdd-3.3))} v(xdut.xbias.c1)={ramp0*(1.331+0.083*(vdd-3.3))}
+ v(xdut.xbias.c2)={ramp0*(1.334+0.082*(vdd-3.3))} v(xdut.tap)={ramp0*(1.039-0.007*(vdd-3.3))}
+ v(iin)={ramp0*(0.251-0.001*(vdd-3.3))}
* The two start-up timers of the bias cell charge their capacitors from a current source, so
* their level in the operating point is set only by that source's collapse at the rail, and
* Newton stalls on it. They are held where start-up leaves them, at VDD.
.ic v(xdut.tmr)={vdd*ramp0} v(xdut.xbias.tmrq)={vdd*ramp0}
