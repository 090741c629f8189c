* KHORAM output buffer into its 2 pF ADC load
.param vin=2.3 vstep=0.1 tedge=1n

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ib vdd ib 5u
* bias pin sees the output capacitance of the bias cell's mirror
Cib ib 0 100f
Vsw vsw_s 0 1.45
Rsw vsw_s vsw 100k noisy=0
Csw vsw 0 1p

* INPUT
* The input is driven like a hold through its switch: a source behind 1 k with 1 ns edges.
* The switch is left noiseless so that .noise gives the buffer's own noise.
Vin in_s 0 dc {vin} ac 1 pulse({vin-vstep} {vin} 1u {tedge} {tedge} 2u 4u)
Rin in_s in 1k noisy=0

* the corner's own supply, restored after the supply sweep
.csparam vdd_corner={vdd}

* DUT AND ADC LOAD
* the cell's own supply, so that its current leaves out the bench's IB
Vddb vdd vddb 0
Xbuf in out ib vsw vddb 0 obuf
Cadc out 0 2p

.control
set num_threads=1
option reltol=1e-6 vntol=1n abstol=1f
let fail = 0

* PHASE MARGIN
* The feedback is inside the cell, so the loop gain is recovered from the
* closed-loop response of the unity follower as L = H/(1-H).
compose levels values 1.3 1.4 1.5 1.6 1.8 2.0 2.2 2.35
let index = 0
let pm_worst = 999
foreach tag pm_1v30_deg pm_1v40_deg pm_1v50_deg pm_1v60_deg pm_1v80_deg pm_2v00_deg pm_2v20_deg pm_2v35_deg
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
* The top 150 mV below VRST at every supply from 2.7 to 3.6 V, whatever the corner's own.
* a reset evaluates .csparam again, so the corner's supply is kept in a variable first
set vdd_keep = "$&vdd_corner"
compose supplies values 2.7 3.0 3.3 3.6
let index = 0
let err_worst = 0
foreach tag err_2v7_uv err_3v0_uv err_3v3_uv err_3v6_uv
  let supply = supplies[index]
  alterparam vdd = $&supply
  alterparam vin = 2.3
  reset
  dc vin 2.2 2.35 0.002
  let error = v(out) - v(in)
  let change = (vecmax(error) - vecmin(error))*1e6
  set value = "$&change"
  echo "$tag = $value"
  setplot const
  if $value > err_worst
    let err_worst = $value
  end
  let index = index + 1
end
echo "err_change_uv = $&err_worst"
alterparam vdd = $vdd_keep

* STEP SETTLING
* 100 mV up at 1 us and back at 3 us, at the bottom, the hand-over and the top of the
* span, each edge judged against 0.1% of the step.
option reltol=1e-5
compose tops values 1.4 1.55 2.35
let index = 0
let settle_worst = 0
foreach tag settle_1v4_ns settle_1v55_ns settle_2v35_ns
  let top = tops[index]
  alterparam vin = $&top
  alterparam vstep = 0.1
  reset
  tran 0.2n 5u
  meas tran up_final find v(out) at=2.95u
  meas tran down_final find v(out) at=4.95u
  let up_error = abs(v(out) - up_final)
  let down_error = abs(v(out) - down_final)
  let t_up = -1
  let t_down = -1
  meas tran t_up when up_error=1e-4 cross=last from=1u to=2.95u
  meas tran t_down when down_error=1e-4 cross=last from=3u to=4.95u
  let settle = (t_up - 1u)*1e9
  if (t_down - 3u)*1e9 > settle
    let settle = (t_down - 3u)*1e9
  end
  if t_up < 0
    let settle = 9999
  end
  if t_down < 0
    let settle = 9999
  end
  set value = "$&settle"
  echo "$tag = $value"
  setplot const
  if $value > 9000
    let fail = 1
  end
  if $value > settle_worst
    let settle_worst = $value
  end
  let index = index + 1
end
echo "settle_ns = $&settle_worst"

* HOLD SWAP
* The other hold joins at VRST while the output still holds a full-scale reading.
alterparam vin = 2.35
alterparam vstep = 1.05
reset
tran 0.2n 5u
meas tran swap_final find v(out) at=2.95u
let swap_error = abs(v(out) - swap_final)
let t_swap = -1
meas tran t_swap when swap_error=1.05e-3 cross=last from=1u to=2.95u
let swap = (t_swap - 1u)*1e9
if t_swap < 0
  let const.fail = 1
end
echo "swap_settle_ns = $&swap"
* quiescent current at the top of the span, from the settled transient
meas tran idle find i(vddb) at=2.95u
let iq = idle*1e6
echo "iq_ua = $&iq"
setplot const

* INPUT CHARGE
* The hold falls from VRST to 1.3 V in 200 ns, as in a full-scale integration. The charge
* the input takes is printed whole, and as its bow from a straight line over the middle
* 80% of the ramp, where the output's lag behind the ramp is constant.
alterparam vin = 1.3
alterparam vstep = -1.05
alterparam tedge = 200n
reset
tran 0.1n 1.3u
let charge = integ(-i(vin))
meas tran q_start find charge at=1u
meas tran q_end find charge at=1.2u
meas tran q_early find charge at=1.02u
meas tran q_late find charge at=1.18u
meas tran v_early find v(in) at=1.02u
meas tran v_late find v(in) at=1.18u
let line = q_early + (q_late - q_early)*(v(in) - v_early)/(v_late - v_early)
let bow = charge - line
meas tran bow_max max bow from=1.02u to=1.18u
meas tran bow_min min bow from=1.02u to=1.18u
let charge_fc = abs(q_end - q_start)*1e15
let bow_fc = (bow_max - bow_min)*1e15
echo "charge_fc = $&charge_fc"
echo "charge_bow_fc = $&bow_fc"
setplot const

* NOISE
* The buffer's term of the Range 0 estimate at 125 C: C0 of 4.2 pF times the output
* noise from 1 kHz up. KLU gives wrong .noise results, so the sparse solver is used.
option sparse
alterparam vin = 2.3
reset
* a reset restores the corner's temperature, so the noise temperature is set after it
option temp=125
noise v(out) vin dec 20 1k 10g
let noise_uv = onoise_total*1e6
let noise_fc = 4.2e-12*onoise_total*1e15
echo "noise_uv = $&noise_uv"
echo "noise_fc = $&noise_fc"
setplot const

if fail > 0
  echo "buffer bench: a measurement failed"
  quit 1
end
.endc
.end
