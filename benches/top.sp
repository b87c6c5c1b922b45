top: the whole circuit, the macro on transistors and athermaltune_cal in Icarus through d_cosim, VTUNE 0.9 V
* Prints (benches/top.py): cal_error_bands, cal_time_us, idd_ma.
* Schedule: rst_n releases at 15 ns; EN rises at 20 ns; the search ends near 1.37 us (67 reference edges);
* the macro's supply current is averaged after done with the chosen band; from 1.50 us force_band holds
* each code 0 to 7 for 50 ns (18 ns for the bank to settle, then the tank's frequency over 30 ns), so that
* top.py finds the code nearest f_t = ntarget x 50 MHz at VTUNE 0.9 V.
* Bridge and d_cosim delays lie off the 10 ps grid of the noise source and the 100 ps edges of the pulses:
* an event a rounding error away from an analog breakpoint stalls ngspice (timestep too small).
* The logic meets the macro through kit cells: DIV16 into sky130_fd_sc_hd__inv_1 into an adc_bridge; BAND out
* of a dac_bridge into sky130_fd_sc_hd__buf_2 into the BAND pins.
.include ip/athermaltune.spice
.param ntarget=41
.param tforce=1.5u tcode=50n
.csparam ntarget={ntarget}
.csparam vdd={vdd}
.csparam tforce={tforce}
.csparam tcode={tcode}
* the macro's supply (its current is idd_ma) and the kit cells' own
Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}
* IBIAS: the chip reference's 20 uA sink with 1 Mohm in parallel
Iib ib 0 20u
Rib ib 0 1meg
* VTUNE from a loop filter's output: 2 kohm with 20 pF at the pin
Vtune vts 0 0.9
Rtune vts vt 2k
Ctune vt 0 20p
* EN, rst_n and clk_ref (50 MHz): 100 ps edges through 50 ohm; the same EN goes to the macro and the logic
Ven ens 0 pulse(0 {vdd} 20n 100p 100p 10u 20u)
Ren ens en 50
Vrst rsts 0 pulse(0 {vdd} 15n 100p 100p 10u 20u)
Rrst rsts rstn 50
Vck cks 0 pulse(0 {vdd} 7n 100p 100p 9.9n 20n)
Rck cks ck 50
* force_band and band_in: code 0 at tforce, then one code each tcode, 100 ps edges through 50 ohm.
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
* target[6:0] = ntarget, as static logic levels
Vt6 t6 0 {vdd*(floor(ntarget/64)-2*floor(ntarget/128))}
Vt5 t5 0 {vdd*(floor(ntarget/32)-2*floor(ntarget/64))}
Vt4 t4 0 {vdd*(floor(ntarget/16)-2*floor(ntarget/32))}
Vt3 t3 0 {vdd*(floor(ntarget/8)-2*floor(ntarget/16))}
Vt2 t2 0 {vdd*(floor(ntarget/4)-2*floor(ntarget/8))}
Vt1 t1 0 {vdd*(floor(ntarget/2)-2*floor(ntarget/4))}
Vt0 t0 0 {vdd*(floor(ntarget/1)-2*floor(ntarget/2))}

* the macro, with its buffer outputs loaded by 100 fF each
x1 vdd 0 en ib vt b2 b1 b0 op on d16 athermaltune
Cop op 0 100f
Con on 0 100f

* DIV16 into the logic through a kit inverter (the logic counts its edges; the inversion changes no count)
xinv d16 0 0 vddd vddd d16b sky130_fd_sc_hd__inv_1
* estimated wire load: 5 fF on the inverter's output run to the logic
Cw16 d16b 0 5f
abin [ck rstn en d16b t6 t5 t4 t3 t2 t1 t0 frc bi2 bi1 bi0]
+ [dck drstn den ddiv dt6 dt5 dt4 dt3 dt2 dt1 dt0 dfrc dbi2 dbi1 dbi0] tologic
.model tologic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=13.3p fall_delay=13.3p)
* the logic: one input vector (clk_ref rst_n en div_clk target[6:0] force_band band_in[2:0]) and one
* output vector (band[2:0] done), see benches/athermaltune_cal_cosim.sv
acal [dck drstn den ddiv dt6 dt5 dt4 dt3 dt2 dt1 dt0 dfrc dbi2 dbi1 dbi0] [dbd2 dbd1 dbd0 ddone] cal
.model cal d_cosim simulation="ivlng" sim_args=["top_cal.vvp"] delay=53.7p
about [dbd2 dbd1 dbd0 ddone] [bl2 bl1 bl0 done] fromlogic
.model fromlogic dac_bridge(out_low=0 out_high={vdd} t_rise=97.3p t_fall=97.3p input_load=2f)
* BAND into the macro through kit buffers
xbuf2 bl2 0 0 vddd vddd b2 sky130_fd_sc_hd__buf_2
xbuf1 bl1 0 0 vddd vddd b1 sky130_fd_sc_hd__buf_2
xbuf0 bl0 0 0 vddd vddd b0 sky130_fd_sc_hd__buf_2
* estimated wire loads: 10 fF on each BAND run from the logic's buffers to the macro's pins
Cwb2 b2 0 10f
Cwb1 b1 0 10f
Cwb0 b0 0 10f

* thermal noise of the tank as a seeded current (no .ic, no kick): 1.1 uA rms on a 10 ps grid is the
* white density of the tank's 0.35 kohm single-ended loss resistance (about 7 pA/rtHz) over 50 GHz.
* Its grid starts 3.7 ps late, off the pulses' 100 ps grid: a breakpoint of the noise a rounding error from
* a clock edge's (at 967.1 ns) stalled ngspice with a 2.5e-24 s timestep.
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
* 1.91 us = tforce + 8 tcode + 10 ns (top.py checks that the record covers the schedule)
tran 10p 1.91u 0 5p
let vtank = v(x1.tankp) - v(x1.tankn)
let idd = i(vdd)
wrdata top.txt vtank idd v(en) v(done) v(frc) v(b2) v(b1) v(b0)
.endc
.end
