* KHORAM splitter incremental ratio in each overlap
.include spice/frontend.spice

Vdd vdd 0 {vdd}
Iref 0 iref 10u
Ciref iref 0 1p
XBIAS iref vx vth vref vsw iba ibc ibl0 ibl1 ibb0 ibb1 ibb2 ibk0 ibk1 ibk2
+ ibv0 ibv1 ibv2 ibv3 ibv4 ibv5 ibv6 ibv7 ibv8 vdd 0 bias
* outputs the splitter bench leaves unused, held where their blocks would hold them
Vbb ibb0 0 1.5
Vbb1 ibb1 0 1.5
Vbb2 ibb2 0 1.5
Vbk0 ibk0 0 1
Vbk1 ibk1 0 1
Vbk2 ibk2 0 1
Vbv ibv0 0 2
Vbv1 ibv1 0 2
Vbv2 ibv2 0 2
Vbv3 ibv3 0 2
Vbv4 ibv4 0 2
Vbv5 ibv5 0 2
Vbv6 ibv6 0 2
Vbv7 ibv7 0 2
Vbv8 ibv8 0 2

* Sense FET with 2 pF; cascode drains held at mid-swing of the integrators, measured
.param iinv=2u
Iin iin 0 {iinv}
Cin iin 0 2p
XFE iin vx out0 out1 out2 vdd 0 iba ibc ibl0 ibl1 frontend
Vo0 out0 0 1.9
Vo1 out1 0 1.9
Vo2 out2 0 1.9

* Each current and 2% either side of it, in the 0 to 1 and the 1 to 2 overlaps
.control
set num_threads=1
foreach current 2u 4u 6u 8u 10u 32u 64u 96u 128u 160u
  foreach side 0.98 1.02
    let value = $current * $side
    alterparam iinv=$&value
    reset
    op
    let i0 = i(vo0)
    let i1 = i(vo1)
    let i2 = i(vo2)
    echo ratio point $current $side $&i0 $&i1 $&i2
  end
end
.endc
.end
