divloop: phase margin of div_inv's resistive feedback loop (the self-biased inverter)
* The loop breaks between X1 and the feedback resistor's end X1R: a 1 kH inductor closes it at DC, so
* the operating point is the real one, and a 1 F capacitor injects the test voltage at X1R.
* T = -v(x1)/v(x1r); pm_deg = 180 + phase(T) at the first or the last unity crossing, whichever is less.
.include ip/div_inv.spice
Vd vdd 0 {vdd}
Ven en 0 {vdd}
* the tank node: 0.6 V common mode through the tank's single-ended parallel resistance
Vtk tks 0 0.6
Rtk tks tankp 350
xnet tankp x1r in 0 div_inv_net
xamp vdd 0 en in x1 dclk div_inv_amp
* loop break (measurement only)
Lbrk x1 x1r 1k
Cinj x1r inj 1
Vinj inj 0 dc 0 ac 1
* the real load of DCLK: the divider, and the kit inverter that DIV16 drives
xdiv vdd 0 en dclk d16 tspc_div16
xl d16 0 0 vdd vdd d16b sky130_fd_sc_hd__inv_1
.control
set num_threads=1
save v(x1) v(x1r) v(in) v(dclk)
op
print v(in) v(x1) v(dclk)
ac dec 40 1k 100g
let tloop = -v(x1)/v(x1r)
let tdb = db(tloop)
let tph = 180/pi*cph(tloop)
meas ac dcgain_db find tdb at=1k
meas ac dcphase find tph at=1k
meas ac fc1 when tdb=0 fall=1
meas ac fc2 when tdb=0 fall=last
meas ac ph1 find tph at=fc1
meas ac ph2 find tph at=fc2
let pm1 = 180 + ph1
let pm2 = 180 + ph2
let pm_deg = pm1
if pm2 < pm1
  let pm_deg = pm2
end
print fc1 fc2 pm1 pm2
print pm_deg
.endc
.end
