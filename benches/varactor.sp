varactor: the varactor block's large-signal capacitance against VTUNE (eq. 6), review R1
.include ip/athermaltune.spice
Vdd vdd 0 {vdd}
Vtune vt 0 0.3
Vp sp 0 sin(0.7 0.5 2.3g 0 0 0)
Vn sn 0 sin(0.7 -0.5 2.3g 0 0 0)
Rp sp tp 1
Rn sn tn 1
xvar tp tn vt vdd 0 vdd varactor
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(tp) v(tn) i(vp)
alter vtune dc = 0.3
tran 1p 44n 40n 1p
let vd = v(tp) - v(tn)
let ip = -i(vp)
let vtr = v(tp) * 0 + 0.3
wrdata varactor_0.txt vd ip vtr
alter vtune dc = 0.6
tran 1p 44n 40n 1p
let vd = v(tp) - v(tn)
let ip = -i(vp)
let vtr = v(tp) * 0 + 0.6
wrdata varactor_1.txt vd ip vtr
alter vtune dc = 0.9
tran 1p 44n 40n 1p
let vd = v(tp) - v(tn)
let ip = -i(vp)
let vtr = v(tp) * 0 + 0.9
wrdata varactor_2.txt vd ip vtr
alter vtune dc = 1.2
tran 1p 44n 40n 1p
let vd = v(tp) - v(tn)
let ip = -i(vp)
let vtr = v(tp) * 0 + 1.2
wrdata varactor_3.txt vd ip vtr
alter vtune dc = 1.5
tran 1p 44n 40n 1p
let vd = v(tp) - v(tn)
let ip = -i(vp)
let vtr = v(tp) * 0 + 1.5
wrdata varactor_4.txt vd ip vtr
.endc
.end
