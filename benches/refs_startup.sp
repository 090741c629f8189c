* KHORAM references: start-up of the bias cell and one range's followers
* Supplies and IREF ramped from zero over 2 us (90% at 1.8 us), one range's
* references, and from 3.1 us the average VRST switch charge that the integrator takes
Vds vds 0 pwl(0 0 2u {vdd})
Irs 0 irs pwl(0 0 2u 10u)
XBS irs svx svth svref svsw sba sbc sbl0 sbl1 sbb0 sbb1 sbb2 sbk0 sbk1 sbk2
+ sbv0 sbv1 sbv2 sbv3 sbv4 sbv5 sbv6 sbv7 sbv8 svrefq stmr stap stap vds 0 bias
Vsa sba 0 1
Vsc sbc 0 1
Vsl0 sbl0 0 1
Vsl1 sbl1 0 1
Vsb0 sbb0 0 1
Vsb1 sbb1 0 1
Vsb2 sbb2 0 1
Vsk0 sbk0 0 1
Vsk1 sbk1 0 1
Vsk2 sbk2 0 1
Vsv3 sbv3 0 0.8
Vsv4 sbv4 0 0.8
Vsv5 sbv5 0 0.8
Vsv6 sbv6 0 0.8
Vsv7 sbv7 0 0.8
Vsv8 sbv8 0 0.8
XSC svrefq sc sc sbv1 stmr sh vds 0 vcopy
XSR sc sr sr sbv0 vds 0 vrail
XSH svrefq sh sh sbv2 vds 0 vbuf
XSDA sc 0 decap
XSDB sc 0 decap
XSDC sc 0 decap
Isl sc 0 pwl(0 0 3.1u 0 3.2u 0.45u)


.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save svref svrefq sc stmr vds
tran 20n 60u
wrdata startup.dat svref svrefq sc stmr vds
.endc
.end
