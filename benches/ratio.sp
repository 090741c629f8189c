* KHORAM splitter incremental ratio in each overlap
.include spice/frontend.spice

Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Iref 0 iref 10u
Ciref iref 0 1p
XBIAS iref vx vth vref vsw iba ibc ibl0 ibl1 ibb0 ibb1 ibb2 ibk0 ibk1 ibk2
+ ibv0 ibv1 ibv2 ibv3 ibv4 ibv5 ibv6 ibv7 ibv8 vrefq tmr tap tap vdd 0 bias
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
* One DC sweep climbs through the points by index, 2% either side of each current, so each
* operating point starts from the last one's solution; 15 and 22 uA only bridge the gap
* between the overlaps
Vpoint point 0 0
Biin iin 0 i=pwl(v(point), 0,1.96e-06, 1,2.04e-06, 2,3.92e-06, 3,4.08e-06, 4,5.88e-06, 5,6.12e-06, 6,7.84e-06, 7,8.16e-06, 8,9.8e-06, 9,1.02e-05, 10,1.5e-05, 11,2.2e-05, 12,3.136e-05, 13,3.264e-05, 14,6.272e-05, 15,6.528e-05, 16,9.408e-05, 17,9.792e-05, 18,0.00012544, 19,0.00013056, 20,0.0001568, 21,0.0001632)
Cin iin 0 2p
XFE iin vx out0 out1 out2 vdd 0 iba ibc ibl0 ibl1 vddd cl0 cl1 frontend
Vo0 out0 0 1.9
Vo1 out1 0 1.9
Vo2 out2 0 1.9

* Each current and 2% either side of it, in the 0 to 1 and the 1 to 2 overlaps
.control
set num_threads=1
dc Vpoint 0 21 1
let i0 = i(vo0)[0]
let i1 = i(vo1)[0]
let i2 = i(vo2)[0]
echo ratio point 2u 0.98 $&i0 $&i1 $&i2
let i0 = i(vo0)[1]
let i1 = i(vo1)[1]
let i2 = i(vo2)[1]
echo ratio point 2u 1.02 $&i0 $&i1 $&i2
let i0 = i(vo0)[2]
let i1 = i(vo1)[2]
let i2 = i(vo2)[2]
echo ratio point 4u 0.98 $&i0 $&i1 $&i2
let i0 = i(vo0)[3]
let i1 = i(vo1)[3]
let i2 = i(vo2)[3]
echo ratio point 4u 1.02 $&i0 $&i1 $&i2
let i0 = i(vo0)[4]
let i1 = i(vo1)[4]
let i2 = i(vo2)[4]
echo ratio point 6u 0.98 $&i0 $&i1 $&i2
let i0 = i(vo0)[5]
let i1 = i(vo1)[5]
let i2 = i(vo2)[5]
echo ratio point 6u 1.02 $&i0 $&i1 $&i2
let i0 = i(vo0)[6]
let i1 = i(vo1)[6]
let i2 = i(vo2)[6]
echo ratio point 8u 0.98 $&i0 $&i1 $&i2
let i0 = i(vo0)[7]
let i1 = i(vo1)[7]
let i2 = i(vo2)[7]
echo ratio point 8u 1.02 $&i0 $&i1 $&i2
let i0 = i(vo0)[8]
let i1 = i(vo1)[8]
let i2 = i(vo2)[8]
echo ratio point 10u 0.98 $&i0 $&i1 $&i2
let i0 = i(vo0)[9]
let i1 = i(vo1)[9]
let i2 = i(vo2)[9]
echo ratio point 10u 1.02 $&i0 $&i1 $&i2
let i0 = i(vo0)[12]
let i1 = i(vo1)[12]
let i2 = i(vo2)[12]
echo ratio point 32u 0.98 $&i0 $&i1 $&i2
let i0 = i(vo0)[13]
let i1 = i(vo1)[13]
let i2 = i(vo2)[13]
echo ratio point 32u 1.02 $&i0 $&i1 $&i2
let i0 = i(vo0)[14]
let i1 = i(vo1)[14]
let i2 = i(vo2)[14]
echo ratio point 64u 0.98 $&i0 $&i1 $&i2
let i0 = i(vo0)[15]
let i1 = i(vo1)[15]
let i2 = i(vo2)[15]
echo ratio point 64u 1.02 $&i0 $&i1 $&i2
let i0 = i(vo0)[16]
let i1 = i(vo1)[16]
let i2 = i(vo2)[16]
echo ratio point 96u 0.98 $&i0 $&i1 $&i2
let i0 = i(vo0)[17]
let i1 = i(vo1)[17]
let i2 = i(vo2)[17]
echo ratio point 96u 1.02 $&i0 $&i1 $&i2
let i0 = i(vo0)[18]
let i1 = i(vo1)[18]
let i2 = i(vo2)[18]
echo ratio point 128u 0.98 $&i0 $&i1 $&i2
let i0 = i(vo0)[19]
let i1 = i(vo1)[19]
let i2 = i(vo2)[19]
echo ratio point 128u 1.02 $&i0 $&i1 $&i2
let i0 = i(vo0)[20]
let i1 = i(vo1)[20]
let i2 = i(vo2)[20]
echo ratio point 160u 0.98 $&i0 $&i1 $&i2
let i0 = i(vo0)[21]
let i1 = i(vo1)[21]
let i2 = i(vo2)[21]
echo ratio point 160u 1.02 $&i0 $&i1 $&i2
.endc
.end
