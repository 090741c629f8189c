* KHORAM output buffer into its 2 pF ADC load
.param vin=2.3 vstep=0.1

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ib vdd ib 5u
* bias pin sees the output capacitance of the bias cell's mirror
Cib ib 0 100f
Vsw vsw_s 0 1.45
Rsw vsw_s vsw 100k
Csw vsw 0 1p

* INPUT
* The input is driven like a hold through its switch: a source behind 1 k with 1 ns edges.
Vin in_s 0 dc {vin} ac 1 pulse({vin-vstep} {vin} 1u 1n 1n 2u 4u)
Rin in_s in 1k

* DUT AND ADC LOAD
Xbuf in out ib vsw vdd 0 obuf
Cadc out 0 2p

.control
set num_threads=1
option reltol=1e-6 vntol=1n abstol=1f
let fail = 0

* PHASE MARGIN
* The feedback is inside the cell, so the loop gain is recovered from the
* closed-loop response of the unity follower as L = H/(1-H).
compose levels values 1.3 1.5 1.7 1.9 2.1 2.3
let index = 0
let pm_worst = 999
foreach tag pm_1v3_deg pm_1v5_deg pm_1v7_deg pm_1v9_deg pm_2v1_deg pm_2v3_deg
  let level = levels[index]
  alterparam vin = $&level
  reset
  ac dec 100 10 1g
  let loop = v(out)/(1 - v(out))
  let gain = abs(loop)
  let phase = 180 + 180/pi*cph(loop)
  let pm = -999
  meas ac pm find phase when gain=1
  set value = "$&pm"
  echo "$tag = $value"
  setplot const
  if $value < -900
    let fail = 1
  end
  if $value < pm_worst
    let pm_worst = $value
  end
  let index = index + 1
end
echo "pm_deg = $&pm_worst"

* ERROR CHANGE NEAR VRST
alterparam vin = 2.3
reset
dc vin 2.15 2.3 0.002
let error = v(out) - v(in)
let err_change = (vecmax(error) - vecmin(error))*1e6
echo "err_change_uv = $&err_change"

* STEP SETTLING
* 2.2 V to 2.3 V at 1 us and back at 3 us, each edge judged against 0.1% of the step.
option reltol=1e-5
tran 0.2n 5u
meas tran up_final find v(out) at=2.95u
meas tran down_final find v(out) at=4.95u
let up_error = abs(v(out) - up_final)
let down_error = abs(v(out) - down_final)
let t_up = -1
let t_down = -1
meas tran t_up when up_error=1e-4 cross=last from=1u to=2.95u
meas tran t_down when down_error=1e-4 cross=last from=3u to=4.95u
if t_up < 0
  let const.fail = 1
end
if t_down < 0
  let const.fail = 1
end
let settle = (t_up - 1u)*1e9
if (t_down - 3u)*1e9 > settle
  let settle = (t_down - 3u)*1e9
end
echo "settle_ns = $&settle"
if const.fail > 0
  echo "buffer bench: a measurement failed"
  quit 1
end
.endc
.end
