divstart: enable to the first full, correct period of DIV16 (self-biased inverter and TSPC divider)
* The macro as the chip uses it, EN rising at 5 ns (100 ps edge through 50 ohm), VTUNE 0.9 V, one
* transient at BAND code 0 (highest band) and one at code 7 (lowest). Each writes EN, the supply, the tank
* and DIV16 for benches/divstart.py, which finds the first DIV16 period within 5% of 16 tank periods
* measured over the same interval, and prints t_ns, the worst of the two codes.
* 110 ns a run: the 100 ns limit after EN at 5 ns, and a few DIV16 periods to show that the count holds.
.include ip/athermaltune.spice
.param code=0
Vd vdd 0 {vdd}
* EN: 100 ps edge at 5 ns through 50 ohm
Ven en0 0 pwl(0 0 5n 0 5.1n {vdd})
Ren en0 en 50
x1 vdd 0 en ib vt b2 b1 b0 op on d16 athermaltune
* DIV16 drives a kit inverter, as it does the logic's input
xl d16 0 0 vdd vdd d16b sky130_fd_sc_hd__inv_1
* IBIAS: 20 uA drawn out of the pin, 1 Mohm beside it
Ib ib 0 20u
Rib ib 0 1meg
* VTUNE 0.9 V through 2 kohm, 20 pF at the pin (a loop filter's output)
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
* start-up noise into the tank: a seeded trrandom current, 1 uA rms Gaussian held for 10 ps steps (the
* tank's thermal noise from .noise is of this order: a few nA/sqrt(Hz) over the 50 GHz that 10 ps steps
* carry); it stands in for the noise that starts the oscillator, with no .ic and no kick
Inz x1.tankp x1.tankn trrandom(2 10p 0 1u 0)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(en) v(x1.tankp) v(x1.tankn) v(d16)
alterparam code=0
reset
tran 2p 110n
wrdata divstart_code0.txt v(vdd) v(en) v(x1.tankp) v(x1.tankn) v(d16)
alterparam code=7
reset
tran 2p 110n
wrdata divstart_code7.txt v(vdd) v(en) v(x1.tankp) v(x1.tankn) v(d16)
.endc
.end
