swing: buffer output swing at codes 0 and 7 and both VTUNE ends; tail current; peak device voltages
* The macro with the architecture's bench loads. Two transients, one at each VTUNE end (0.3 V, then
* 1.5 V); each enables the macro at 2 ns, holds BAND = 0 until 75 ns and steps to BAND = 7 through real
* 100 ps edges at 75 ns. swing.py measures each code's last 20 ns (55-75 ns and 130-150 ns): 300 ns of
* simulated time in all.
* Prints (swing.py): vpp_mv, the smallest differential peak-to-peak at OUTP - OUTN over the four cases;
* tail_run_ma, the self-switched tail's largest average current while oscillating (review R4);
* tail_rest_ma, its current in the first ns after EN before the oscillation has grown; the peak device
* voltages of a bank off switch, a varactor and the pair over both records.
.include ip/athermaltune.spice

Vd vdd 0 {vdd}
x1 vdd 0 en ib vt b2 b1 b0 op on d16 athermaltune
* IBIAS: the chip reference's 20 uA sink with its 1 Mohm output resistance
Iib ib 0 20u
Rib ib 0 1meg
* VTUNE: the loop filter's output, through 2 kohm with 20 pF at the pin
Vtune vtsrc 0 0.3
Rtune vtsrc vt 2k
Ctune vt 0 20p
* EN: 100 ps edge at 2 ns through 50 ohm
Ven ensrc enh pwl(0 0 2n 0 2.1n {vdd})
* EN's hold source: 0 V, but the supply's value in the short rest run that opens the control section
Venh enh 0 0
Ren ensrc en 50
* BAND[2:0]: code 0, then code 7 at 75 ns, 100 ps edges through 50 ohm
Vb2 b2src 0 pwl(0 0 75n 0 75.1n {vdd})
Vb1 b1src 0 pwl(0 0 75n 0 75.1n {vdd})
Vb0 b0src 0 pwl(0 0 75n 0 75.1n {vdd})
Rb2 b2src b2 50
Rb1 b1src b1 50
Rb0 b0src b0 50
* outputs: the next stage's 100 fF a side
Cop op 0 100f
Con on 0 100f
* start-up: a seeded Gaussian current into the tank, 1 uA rms with a new value every 10 ps (the bench
* convention's stand-in for the tank's thermal noise; ngspice's devices are silent in transient)
Inz x1.tankp x1.tankn trrandom(2 10p 0 1u 0)

.save v(op) v(on) v(en) v(vdd) v(vt) v(b2) v(x1.tankp) v(x1.tankn) v(x1.xcore.ns) v(x1.xcore.ps)
.save v(x1.xcore.xvar.gp) v(x1.xcore.xbank.xu20.sp) v(x1.xcore.xbank.xu20.sn)
.save @m.x1.xcore.xmtail.msky130_fd_pr__pfet_01v8_lvt[id]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
* rest (review R4): EN held high from the DC point, which is the enabled core at rest; the tail's current
* in the first 1.5 ns, before the seeded noise has grown a swing (the EN edge itself kicks the tank, whose
* nodes sit at VDD while EN is low, so no rest window follows it)
op
let vsupply = v(vdd)
set vs = "$&vsupply"
alter venh dc = $vs
tran 2p 1.5n 0 2p
let itail = @m.x1.xcore.xmtail.msky130_fd_pr__pfet_01v8_lvt[id]
wrdata swing_rest.txt v(en) v(x1.tankp) v(x1.tankn) itail
alter venh dc = 0
tran 2p 150n 0 2p
let itail = @m.x1.xcore.xmtail.msky130_fd_pr__pfet_01v8_lvt[id]
wrdata swing_vt03.txt v(op) v(on) v(en) v(vdd) v(vt) v(b2) v(x1.tankp) v(x1.tankn) v(x1.xcore.ns) v(x1.xcore.ps) v(x1.xcore.xvar.gp) v(x1.xcore.xbank.xu20.sp) v(x1.xcore.xbank.xu20.sn) itail
alter vtune dc=1.5
tran 2p 150n 0 2p
let itail = @m.x1.xcore.xmtail.msky130_fd_pr__pfet_01v8_lvt[id]
wrdata swing_vt15.txt v(op) v(on) v(en) v(vdd) v(vt) v(b2) v(x1.tankp) v(x1.tankn) v(x1.xcore.ns) v(x1.xcore.ps) v(x1.xcore.xvar.gp) v(x1.xcore.xbank.xu20.sp) v(x1.xcore.xbank.xu20.sn) itail
.endc
.end
