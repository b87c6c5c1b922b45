divstart: enable to the first full, correct period of DIV16 (self-biased inverter and TSPC divider)
.include ip/athermaltune.spice
.param code=0
Vd vdd 0 {vdd}
* EN: 100 ps edge at 5 ns through 50 ohm
Ven en0 0 pwl(0 0 5n 0 5.1n {vdd})
Ren en0 en 50
x1 vdd 0 en ib vt b2 b1 b0 op on d16 athermaltune
* DIV16 drives a kit inverter, as it does the logic's input
xl d16 0 0 vdd vdd d16b sky130_fd_sc_hd__inv_1
* reference sink
Ib ib 0 20u
Rib ib 0 1meg
* loop filter output
Vt vtp 0 0.9
Rt vtp vt 2k
Ct vt 0 20p
* BAND code: bits from the code parameter (through 50 ohm, static during a run)
Vb2 b2s 0 {vdd*floor(code/4)}
Vb1 b1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vb0 b0s 0 {vdd*(code-2*floor(code/2))}
Rb2 b2s b2 50
Rb1 b1s b1 50
Rb0 b0s b0 50
* buffer loads
Cop op 0 100f
Con on 0 100f
* tank noise: 1 uA rms on a 10 ps grid, the white density of the tank's 0.35 kohm loss
Inz x1.tankp x1.tankn trrandom(2 10p 0 1u 0)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(en) v(x1.tankp) v(x1.tankn) v(d16)
alterparam code=0
reset
tran 5p 110n
wrdata divstart_code0.txt v(vdd) v(en) v(x1.tankp) v(x1.tankn) v(d16)
alterparam code=7
reset
tran 5p 110n
wrdata divstart_code7.txt v(vdd) v(en) v(x1.tankp) v(x1.tankn) v(d16)
.endc
.end
