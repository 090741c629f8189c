* KHORAM clamp detector: its flag against the dump base, swept
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vd d 0 0
Xdet d flag vdd vddd 0 clampdet
* the flag drives one kit AND gate input
Cl flag 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc Vd 0 2 1m
wrdata out.dat v(flag)
.endc
.end
