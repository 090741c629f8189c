KHORAM input loop phase margin
* The loop is broken at the bases, between the input amplifier output and the splitter
* with the cascode replica, by Tian's method: a series voltage injection and a shunt
* current injection, combined by Middlebrook's formula T = (Tv*Ti - 1)/(Tv + Ti + 2).
* The blocks of the frontend level are instantiated here one by one to reach the break.
* Every input current gets its own operating point.

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IBA vdd iba 2u
CBA iba 0 1p
IBC vdd ibc 2u
CBC ibc 0 1p
IBL0 vdd ibl0 2u
CBL0 ibl0 0 1p
IBL1 vdd ibl1 2u
CBL1 ibl1 0 1p
VREF vxs 0 0.25
RVX vxs vx 10k
CVX vx 0 1p

* SENSE FET
IIN iin 0 50n
CIN iin 0 2p

* INTEGRATOR LOADS
V0 o0 0 2.0
R0 o0 out0 100
V1 o1 0 2.0
R1 o1 out1 100
V2 o2 0 2.0
R2 o2 out2 100

* FRONTEND, LOOP BROKEN AT THE BASES
Xsplit iin bload out0 out1 out2 vg vgd d0 d1 na nb nc vdd 0 splitter
Xamp vx iin bdrive iba vdd 0 inamp
Xrep bload vg vgd vl ibc vdd 0 casbias
Xlim0 na vl d0 ibl0 vdd 0 limamp
Xlim1 nb vl d1 ibl1 vdd 0 limamp
VINJ bload bdrive DC 0 AC 0
IINJ 0 bdrive DC 0 AC 0

* Newton needs more than the default 100 iterations at the slow corner
.options itl1=400

.control
set noaskquit
let worst = 1000
let failed = 0
foreach point 50n 500n 5u 50u 500u 5m 9m
  alter IIN dc = $point
  alter @VINJ[acmag] = 1
  alter @IINJ[acmag] = 0
  ac dec 20 1 1g
  let tv = -v(bdrive)/v(bload)
  alter @VINJ[acmag] = 0
  alter @IINJ[acmag] = 1
  ac dec 20 1 1g
  let iforward = -i(VINJ)
  let idriver = iforward - 1
  let ti = -idriver/iforward
  let loop = ({$curplot}.ti * ac1.tv - 1)/({$curplot}.ti + ac1.tv + 2)
  let loopdb = db(loop)
  let loopph = 180/pi*cph(loop)
  let crossing = -1
  meas ac crossing when loopdb=0 fall=1
  if crossing > 0
    meas ac phase find loopph at=crossing
    let pm = 180 + phase
    echo "pm_{$point}_deg = $&pm"
    echo "fc_{$point}_hz = $&crossing"
    if pm < worst
      let worst = pm
    end
  else
    echo "error: no crossover at $point"
    let failed = 1
  end
  destroy all
end
if failed = 0
  echo "pm_deg = $&worst"
end
.endc
.end
