startup: enable to 90% of the final tank amplitude at codes 0 and 7; rest current; VBP and VB after enable
.include ip/athermaltune.spice

Vd vdd 0 {vdd}
Vddc vddc 0 {vdd}
xbias vdd 0 ib vbp vbn vco_bias
xcore vddc 0 en vbp vt b2 b1 b0 tankp tankn vco_core
xind tankp tankn tank_inductor
xbuf vdd 0 en vbn tankp tankn op on vco_buffer
xdinv vdd 0 en tankp tankn dclk div_inv
xdiv vdd 0 en dclk d16 tspc_div16
* IBIAS: the chip reference's 20 uA sink with its 1 Mohm output resistance
Iib ib 0 20u
Rib ib 0 1meg
* VTUNE: the loop filter's output, through 2 kohm with 20 pF at the pin
Vtune vtsrc 0 0.9
Rtune vtsrc vt 2k
Ctune vt 0 20p
* EN: 100 ps edge at 5 ns through 50 ohm
Ven ensrc enh pwl(0 0 5n 0 5.1n {vdd})
* EN's hold source: 0 V, but the supply's value in the short rest run that opens the control section
Venh enh 0 0
Ren ensrc en 50
* BAND[2:0]: static through 50 ohm; code 0 in the first run, code 7 (code7 = 1) in the second
.param code7=0
Vb2 b2src 0 {vdd*code7}
Vb1 b1src 0 {vdd*code7}
Vb0 b0src 0 {vdd*code7}
Rb2 b2src b2 50
Rb1 b1src b1 50
Rb0 b0src b0 50
* outputs: the next stage's 100 fF a side
Cop op 0 100f
Con on 0 100f
* VB, the bank switches' bias, is an inner net of the extracted core
Evb vb 0 xcore.vb 0 1
* start-up: a seeded Gaussian current into the tank, 1 uA rms with a new value every 10 ps (the bench
* convention's stand-in for the tank's thermal noise; ngspice's devices are silent in transient)
Inz tankp tankn trrandom(2 10p 0 1u 0)

.save v(en) v(vdd) v(b2) v(tankp) v(tankn) v(vbp) v(vb) i(vddc)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
* REST
* EN held high from the DC point, the enabled core at rest: the tail's current in the first 1.5 ns, before
* the seeded noise has grown a swing
op
let vsupply = v(vdd)
set vs = "$&vsupply"
alter venh dc = $vs
tran 2p 1.5n 0 2p
let itail = -i(vddc)
wrdata startup_rest.txt v(en) v(tankp) v(tankn) itail
alter venh dc = 0
tran 5p 120n 0 5p
let itail = -i(vddc)
wrdata startup_code0.txt v(en) v(vdd) v(b2) v(tankp) v(tankn) v(vbp) v(vb) itail
alterparam code7=1
reset
tran 5p 120n 0 5p
let itail = -i(vddc)
wrdata startup_code7.txt v(en) v(vdd) v(b2) v(tankp) v(tankn) v(vbp) v(vb) itail
.endc
.end
