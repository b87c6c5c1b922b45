top: the whole circuit, the macro on transistors and athermaltune_cal in Icarus through d_cosim, VTUNE 0.9 V
.include ip/athermaltune.spice
.param ntarget=41
.param tforce=1.5u tcode=50n
.csparam ntarget={ntarget}
.csparam vdd={vdd}
.csparam tforce={tforce}
.csparam tcode={tcode}

* SUPPLIES
Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}
* reference sink
Iib ib 0 20u
Rib ib 0 1meg

* LOOP FILTER OUTPUT
Vtune vts 0 0.9
Rtune vts vt 2k
Ctune vt 0 20p

* EN, RESET AND CLOCK
Ven ens 0 pulse(0 {vdd} 20n 100p 100p 10u 20u)
Ren ens en 50
Vrst rsts 0 pulse(0 {vdd} 15n 100p 100p 10u 20u)
Rrst rsts rstn 50
Vck cks 0 pulse(0 {vdd} 7n 100p 100p 9.9n 20n)
Rck cks ck 50

* FORCED CODES
* From tforce, force_band holds each code 0 to 7 for tcode, so that top.py reads every band's frequency.
* The bits' edges are staggered by 1.3 and 6.1 ps: where two sources' breakpoints fell a rounding error
* apart (at 1.66 us), ngspice stalled with a 2.5e-24 s timestep.
Vfrc frcs 0 pulse(0 {vdd} {tforce} 100p 100p 10u 20u)
Rfrc frcs frc 50
Vbi0 bi0s 0 pulse(0 {vdd} {tforce+tcode} 100p 100p {tcode-100p} {2*tcode})
Vbi1 bi1s 0 pulse(0 {vdd} {tforce+2*tcode+1.3p} 100p 100p {2*tcode-100p} {4*tcode})
Vbi2 bi2s 0 pulse(0 {vdd} {tforce+4*tcode+6.1p} 100p 100p {4*tcode-100p} {8*tcode})
Rbi0 bi0s bi0 50
Rbi1 bi1s bi1 50
Rbi2 bi2s bi2 50
* target bits
Vt6 t6 0 {vdd*(floor(ntarget/64)-2*floor(ntarget/128))}
Vt5 t5 0 {vdd*(floor(ntarget/32)-2*floor(ntarget/64))}
Vt4 t4 0 {vdd*(floor(ntarget/16)-2*floor(ntarget/32))}
Vt3 t3 0 {vdd*(floor(ntarget/8)-2*floor(ntarget/16))}
Vt2 t2 0 {vdd*(floor(ntarget/4)-2*floor(ntarget/8))}
Vt1 t1 0 {vdd*(floor(ntarget/2)-2*floor(ntarget/4))}
Vt0 t0 0 {vdd*(floor(ntarget/1)-2*floor(ntarget/2))}

* MACRO AND LOADS
x1 vdd 0 en ib vt b2 b1 b0 op on d16 athermaltune
Cop op 0 100f
Con on 0 100f

* LOGIC THROUGH KIT CELLS
* DIV16 enters through a kit inverter: the logic counts edges, so the inversion changes no count.
xinv d16 0 0 vddd vddd d16b sky130_fd_sc_hd__inv_1
Cw16 d16b 0 5f
abin [ck rstn en d16b t6 t5 t4 t3 t2 t1 t0 frc bi2 bi1 bi0]
+ [dck drstn den ddiv dt6 dt5 dt4 dt3 dt2 dt1 dt0 dfrc dbi2 dbi1 dbi0] tologic
.model tologic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=13.3p fall_delay=13.3p)
* one input vector and one output vector: vlnggen and d_cosim keep their order
acal [dck drstn den ddiv dt6 dt5 dt4 dt3 dt2 dt1 dt0 dfrc dbi2 dbi1 dbi0] [dbd2 dbd1 dbd0 ddone] cal
.model cal d_cosim simulation="ivlng" sim_args=["top_cal.vvp"] delay=53.7p
about [dbd2 dbd1 dbd0 ddone] [bl2 bl1 bl0 done] fromlogic
.model fromlogic dac_bridge(out_low=0 out_high={vdd} t_rise=97.3p t_fall=97.3p input_load=2f)
* bank code out through kit buffers
xbuf2 bl2 0 0 vddd vddd b2 sky130_fd_sc_hd__buf_2
xbuf1 bl1 0 0 vddd vddd b1 sky130_fd_sc_hd__buf_2
xbuf0 bl0 0 0 vddd vddd b0 sky130_fd_sc_hd__buf_2
* wiring to the pins
Cwb2 b2 0 10f
Cwb1 b1 0 10f
Cwb0 b0 0 10f

* TANK NOISE
* 1.1 uA rms on a 10 ps grid, the white density of the tank's 0.35 kohm single-ended loss. The grid
* starts 3.7 ps late and the bridges' delays lie off it: a breakpoint a rounding error from a clock edge
* stalled ngspice with a 2.5e-24 s timestep.
Inz x1.tankp x1.tankn trrandom(2 10p 3.7p 1.1u 0)

.option interp
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
shell rm -f top_cal.vvp top.txt top_params.txt
shell iverilog -g2012 -o top_cal.vvp $ROOT/rtl/athermaltune_cal.sv $ROOT/benches/athermaltune_cal_cosim.sv || echo "Error: iverilog could not compile the calibration logic"
echo "ntarget $&ntarget vdd $&vdd tforce $&tforce tcode $&tcode" > top_params.txt
save v(x1.tankp) v(x1.tankn) i(vdd) v(en) v(done) v(frc) v(b2) v(b1) v(b0)
* 1.91 us covers tforce + 8 tcode
tran 10p 1.91u 0 10p
let vtank = v(x1.tankp) - v(x1.tankn)
let idd = i(vdd)
wrdata top.txt vtank idd v(en) v(done) v(frc) v(b2) v(b1) v(b0)
.endc
.end
