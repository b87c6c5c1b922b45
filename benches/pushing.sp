pushing: supply pushing with the band fixed and VTUNE at 0.9 V, codes 0, 4 and 7
.include ip/athermaltune.spice
.param tzero=60n tcode=45n
Vlo vlo 0 {vdd_push_lo}
Vhi vhi 0 {vdd_push_hi}
* reference sinks
Iib1 ib1 0 20u
Rib1 ib1 0 1meg
Iib2 ib2 0 20u
Rib2 ib2 0 1meg
* loop filter outputs
Vtune vts 0 0.9
Rtune1 vts vt1 2k
Ctune1 vt1 0 20p
Rtune2 vts vt2 2k
Ctune2 vt2 0 20p
* EN and BAND at each copy's own supply level: 100 ps edges through 50 ohm
Ven1 ens1 0 pulse(0 {vdd_push_lo} 2n 100p 100p 1 2)
Ren1 ens1 en1 50
Vb01 b0s1 0 pulse(0 {vdd_push_lo} {tzero+tcode} 100p 100p 1 2)
Vb11 b1s1 0 pulse(0 {vdd_push_lo} {tzero+tcode} 100p 100p 1 2)
Vb21 b2s1 0 pulse(0 {vdd_push_lo} {tzero} 100p 100p 1 2)
Rb01 b0s1 b0 50
Rb11 b1s1 b1 50
Rb21 b2s1 b2 50
Ven2 ens2 0 pulse(0 {vdd_push_hi} 2n 100p 100p 1 2)
Ren2 ens2 en2 50
Vb02 b0s2 0 pulse(0 {vdd_push_hi} {tzero+tcode} 100p 100p 1 2)
Vb12 b1s2 0 pulse(0 {vdd_push_hi} {tzero+tcode} 100p 100p 1 2)
Vb22 b2s2 0 pulse(0 {vdd_push_hi} {tzero} 100p 100p 1 2)
Rb02 b0s2 c0 50
Rb12 b1s2 c1 50
Rb22 b2s2 c2 50
x1 vlo 0 en1 ib1 vt1 b2 b1 b0 op1 on1 d1 athermaltune
x2 vhi 0 en2 ib2 vt2 c2 c1 c0 op2 on2 d2 athermaltune
Cop1 op1 0 100f
Con1 on1 0 100f
Cop2 op2 0 100f
Con2 on2 0 100f
* tank noise: 1.1 uA rms on a 10 ps grid, the white density of the tank's 0.35 kohm loss
Inz1 x1.tankp x1.tankn trrandom(2 10p 0 1.1u 0)
Inz2 x2.tankp x2.tankn trrandom(2 10p 0 1.1u 0)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(x1.tankp) v(x1.tankn) v(b0) v(b1) v(b2) v(x2.tankp) v(x2.tankn) v(c0) v(c1) v(c2) v(vlo) v(vhi)
tran 5p 150n 0 5p
wrdata pushing.txt v(x1.tankp) v(x1.tankn) v(b0) v(b1) v(b2) v(x2.tankp) v(x2.tankn) v(c0) v(c1) v(c2) v(vlo) v(vhi)
.endc
.end
