bands: the macro without its logic; one transient at VTUNE 0.3 V and one at 1.5 V, each stepping BAND 0 to 7 and back to 0
.include ip/athermaltune.spice
.param tzero=60n tcode=45n tback=80n

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Iib ib 0 20u
Rib ib 0 1meg

* LOOP FILTER OUTPUT
Vtune vts 0 0.3
Rtune vts vt 2k
Ctune vt 0 20p

* EN AND BAND
* Code 0 holds 60 ns for start-up, codes 1 to 7 hold 45 ns each, then code 0 returns for 80 ns: the
* 7-to-0 step switches every bank unit off at once (settle_7to0_ns).
Ven ens 0 pulse(0 {vdd} 2n 100p 100p 1 2)
Ren ens en 50
Vb0 b0s 0 pwl(0 0 {tzero} 0 {tzero+100p} {vdd} {tzero+1*tcode} {vdd} {tzero+1*tcode+100p} 0
+ {tzero+2*tcode} 0 {tzero+2*tcode+100p} {vdd} {tzero+3*tcode} {vdd} {tzero+3*tcode+100p} 0
+ {tzero+4*tcode} 0 {tzero+4*tcode+100p} {vdd} {tzero+5*tcode} {vdd} {tzero+5*tcode+100p} 0
+ {tzero+6*tcode} 0 {tzero+6*tcode+100p} {vdd} {tzero+7*tcode} {vdd} {tzero+7*tcode+100p} 0)
Vb1 b1s 0 pwl(0 0 {tzero+1*tcode} 0 {tzero+1*tcode+100p} {vdd} {tzero+3*tcode} {vdd}
+ {tzero+3*tcode+100p} 0 {tzero+5*tcode} 0 {tzero+5*tcode+100p} {vdd} {tzero+7*tcode} {vdd}
+ {tzero+7*tcode+100p} 0)
Vb2 b2s 0 pwl(0 0 {tzero+3*tcode} 0 {tzero+3*tcode+100p} {vdd} {tzero+7*tcode} {vdd}
+ {tzero+7*tcode+100p} 0)
Rb0 b0s b0 50
Rb1 b1s b1 50
Rb2 b2s b2 50

* MACRO AND LOADS
x1 vdd 0 en ib vt b2 b1 b0 op on d16 athermaltune
Cop op 0 100f
Con on 0 100f

* TANK NOISE
* 1.1 uA rms on a 10 ps grid: the white density of the tank's 0.35 kohm single-ended loss (7 pA/rtHz)
Inz x1.tankp x1.tankn trrandom(2 10p 0 1.1u 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(x1.tankp) v(x1.tankn) v(b0) v(b1) v(b2)
tran 2.5p 455n 0 2.5p
wrdata bands_vt0p3.txt v(x1.tankp) v(x1.tankn) v(b0) v(b1) v(b2)
alter vtune dc = 1.5
tran 2.5p 455n 0 2.5p
wrdata bands_vt1p5.txt v(x1.tankp) v(x1.tankn) v(b0) v(b1) v(b2)
.endc
.end
