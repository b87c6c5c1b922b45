overlap_mm: bands 3 and 4, where the bank's largest bit switches, one mismatch sample a run
.include ip/athermaltune.spice
.param tzero=60n
Vdd vdd 0 {vdd}
* reference sink
Iib ib 0 20u
Rib ib 0 1meg
* loop filter output
Vtune vts 0 0.3
Rtune vts vt 2k
Ctune vt 0 20p
* EN and BAND: 100 ps edges through 50 ohm; code 3 (011) then code 4 (100) at tzero
Ven ens 0 pulse(0 {vdd} 2n 100p 100p 1 2)
Ren ens en 50
Vb0 b0s 0 pulse({vdd} 0 {tzero} 100p 100p 1 2)
Vb1 b1s 0 pulse({vdd} 0 {tzero} 100p 100p 1 2)
Vb2 b2s 0 pulse(0 {vdd} {tzero} 100p 100p 1 2)
Rb0 b0s b0 50
Rb1 b1s b1 50
Rb2 b2s b2 50
x1 vdd 0 en ib vt b2 b1 b0 op on d16 athermaltune
Cop op 0 100f
Con on 0 100f
* tank noise: 1.1 uA rms on a 10 ps grid, the white density of the tank's 0.35 kohm loss
Inz x1.tankp x1.tankn trrandom(2 10p 0 1.1u 0)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(x1.tankp) v(x1.tankn) v(b0) v(b1) v(b2)
tran 10p 110n 0 10p
wrdata overlap_vt0p3.txt v(x1.tankp) v(x1.tankn) v(b0) v(b1) v(b2)
alter vtune dc = 1.5
tran 10p 110n 0 10p
wrdata overlap_vt1p5.txt v(x1.tankp) v(x1.tankn) v(b0) v(b1) v(b2)
.endc
.end
