KHORAM limit loop phase margin
* Each limit loop is broken between its amplifier output and its dump base by Tian's
* method: a series voltage injection and a shunt current injection, combined by
* Middlebrook's formula T = (Tv*Ti - 1)/(Tv + Ti + 2). The input loop stays closed.
* Every overload current gets its own operating point.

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
IIN iin 0 30u
CIN iin 0 2p

* INTEGRATOR LOADS
V0 o0 0 2.0
R0 o0 out0 100
V1 o1 0 2.0
R1 o1 out1 100
V2 o2 0 2.0
R2 o2 out2 100

* FRONTEND, BOTH LIMIT LOOPS BROKEN AT THE DUMP BASES
Xsplit iin base out0 out1 out2 vg vgd d0load d1load na nb nc vdd 0 splitter
Xamp vx iin base iba vdd 0 inamp
Xrep base vg vgd vl ibc vdd 0 casbias
Xlim0 na vl d0drive ibl0 vdd 0 limamp
Xlim1 nb vl d1drive ibl1 vdd 0 limamp
VINJ0 d0load d0drive DC 0 AC 0
IINJ0 0 d0drive DC 0 AC 0
VINJ1 d1load d1drive DC 0 AC 0
IINJ1 0 d1drive DC 0 AC 0

* Starting guesses near the 20 uA levels, because Newton rarely finds this operating point alone
.nodeset v(base)=0.85 v(na)=1.05 v(nb)=1.1 v(nc)=1.15 v(vg)=1.85 v(vl)=0.98 v(xamp.y)=1.55 v(iin)=0.25
.nodeset v(xlim0.x)=3.29 v(xlim0.x1)=2.13 v(xlim0.tail)=0.26 v(xlim1.x)=3.30 v(xlim1.x1)=2.12 v(xlim1.tail)=0.31

.control
set noaskquit
let worst = 1000
let failed = 0
* Every current is visited in rising order, so each operating point starts from the last
foreach dump 0 1
  foreach current 30u 500u 1m 2m 5m 9m
    alter IIN dc = $current
    if $dump = 0
      let wanted = ($current = 30u) | ($current = 1m) | ($current = 9m)
    else
      let wanted = ($current = 500u) | ($current = 2m) | ($current = 9m)
    end
    if wanted = 0
      op
      destroy all
    else
      alter @VINJ{$dump}[acmag] = 1
      alter @IINJ{$dump}[acmag] = 0
      ac dec 20 1 10g
      let tv = -v(d{$dump}drive)/v(d{$dump}load)
      alter @VINJ{$dump}[acmag] = 0
      alter @IINJ{$dump}[acmag] = 1
      ac dec 20 1 10g
      alter @IINJ{$dump}[acmag] = 0
      let iforward = -i(VINJ{$dump})
      let ti = -(iforward - 1)/iforward
      let loop = ({$curplot}.ti * ac1.tv - 1)/({$curplot}.ti + ac1.tv + 2)
      let loopdb = db(loop)
      let loopph = 180/pi*cph(loop)
      let crossing = -1
      meas ac crossing when loopdb=0 fall=1
      if crossing > 0
        meas ac phase find loopph at=crossing
        let pm = 180 + phase
        echo "pm_dump{$dump}_{$current}_deg = $&pm"
        echo "fc_dump{$dump}_{$current}_hz = $&crossing"
        if pm < worst
          let worst = pm
        end
      else
        echo "error: no crossover for dump $dump at $current"
        let failed = 1
      end
      destroy all
    end
  end
end
if failed = 0
  echo "pm_deg = $&worst"
end
.endc
.end
