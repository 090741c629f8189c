KHORAM splitter alone, incremental ratio in each overlap
* The bench holds what the front end would: a servo on the bases keeps the emitters at
* 0.25 V, VG follows the bases as the replica does, the dump bases sit at the bases (off)
* and the cascode drains at 1.9 V.

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vx vx 0 0.25
Ebase base 0 vx iin 1e4
Vvg vg base 1.0
Vgd vgd 0 {vdd}

* SENSE FET AND INTEGRATOR LOADS
* Each current and 2% either side of it, in the 0 to 1 and the 1 to 2 overlaps. One DC sweep
* steps through them by index, so that each point starts from the last one's solution.
Vpoint point 0 0
Biin iin 0 i=pwl(v(point), 0,1.96u, 1,2.04u, 2,3.92u, 3,4.08u, 4,5.88u, 5,6.12u, 6,7.84u, 7,8.16u, 8,9.8u, 9,10.2u,
+ 10,31.36u, 11,32.64u, 12,62.72u, 13,65.28u, 14,94.08u, 15,97.92u, 16,125.44u, 17,130.56u, 18,156.8u, 19,163.2u)
Vo0 out0 0 1.9
Vo1 out1 0 1.9
Vo2 out2 0 1.9

Xsplit iin base out0 out1 out2 vg vgd base base na nb nc vdd 0 splitter

* The figure is a difference of two nearby points, so the solution must be tighter than usual
.option reltol=1e-6

.control
set num_threads=1
dc vpoint 0 19 1
let i0 = i(vo0)
let i1 = i(vo1)
let i2 = i(vo2)
let index = 0
foreach current 2u 4u 6u 8u 10u 32u 64u 96u 128u 160u
  foreach side 0.98 1.02
    let a0 = i0[index]
    let a1 = i1[index]
    let a2 = i2[index]
    echo ratio point $current $side $&a0 $&a1 $&a2
    let index = index + 1
  end
end
.endc
.end
