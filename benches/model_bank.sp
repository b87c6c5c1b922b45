model bank: the bank block driven differentially at the tank's amplitude and frequency, codes 0, 1, 2 and 4
.include @HEADER@
.include @ROOT@/ip/cap_bank.spice

* BIAS
* VB as the core gave it in the code-0 transient
Vvb vb 0 @VB@
Von on 0 {vdd}

* DRIVE
* each side swings half the tank's differential amplitude about its common mode, in antiphase
Vp0 sp0 0 sin(@COMMON@ @HALF@ @FREQ@ 0 0 0)
Vn0 sn0 0 sin(@COMMON@ -@HALF@ @FREQ@ 0 0 0)
Vp1 sp1 0 sin(@COMMON@ @HALF@ @FREQ@ 0 0 0)
Vn1 sn1 0 sin(@COMMON@ -@HALF@ @FREQ@ 0 0 0)
Vp2 sp2 0 sin(@COMMON@ @HALF@ @FREQ@ 0 0 0)
Vn2 sn2 0 sin(@COMMON@ -@HALF@ @FREQ@ 0 0 0)
Vp4 sp4 0 sin(@COMMON@ @HALF@ @FREQ@ 0 0 0)
Vn4 sn4 0 sin(@COMMON@ -@HALF@ @FREQ@ 0 0 0)
Rp0 sp0 tp0 1
Rn0 sn0 tn0 1
Rp1 sp1 tp1 1
Rn1 sn1 tn1 1
Rp2 sp2 tp2 1
Rn2 sn2 tn2 1
Rp4 sp4 tp4 1
Rn4 sn4 tn4 1

* BANKS
xb0 tp0 tn0 0 0 0 vb 0 cap_bank
xb1 tp1 tn1 0 0 on vb 0 cap_bank
xb2 tp2 tn2 0 on 0 vb 0 cap_bank
xb4 tp4 tn4 on 0 0 vb 0 cap_bank

* WIRING
* the extracted core's capacitance on the units' inner nodes, a bit's share a unit
@LOADS@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(tp0) v(tn0) i(vp0) v(tp1) v(tn1) i(vp1) v(tp2) v(tn2) i(vp2) v(tp4) v(tn4) i(vp4)
tran 1p @STOP@ @START@ 1p
let vd0 = v(tp0) - v(tn0)
let vd1 = v(tp1) - v(tn1)
let vd2 = v(tp2) - v(tn2)
let vd4 = v(tp4) - v(tn4)
let ip0 = -i(vp0)
let ip1 = -i(vp1)
let ip2 = -i(vp2)
let ip4 = -i(vp4)
wrdata model_bank.txt vd0 ip0 vd1 ip1 vd2 ip2 vd4 ip4
.endc
.end
