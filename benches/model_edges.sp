model edges: the macro's leaf blocks at one VTUNE end, BAND stepping 0 to 7
.include @HEADER@
.include @NETLIST@
.include @ROOT@/ip/tank_inductor.spice
.param tzero=@TZERO@ tcode=@TCODE@

* SUPPLY AND BIAS
Vd vdd 0 {vdd}
Iib ib 0 20u
Rib ib 0 1meg

* LOOP FILTER OUTPUT
Vtune vts 0 @VTUNE@
Rtune vts vt 2k
Ctune vt 0 20p

* EN AND BAND
* Code 0 holds tzero for start-up, codes 1 to 7 hold tcode each.
Ven ens 0 pwl(0 0 2n 0 2.1n {vdd})
Ren ens en 50
Vb0 b0s 0 pwl(0 0 {tzero} 0 {tzero+100p} {vdd} {tzero+1*tcode} {vdd} {tzero+1*tcode+100p} 0
+ {tzero+2*tcode} 0 {tzero+2*tcode+100p} {vdd} {tzero+3*tcode} {vdd} {tzero+3*tcode+100p} 0
+ {tzero+4*tcode} 0 {tzero+4*tcode+100p} {vdd} {tzero+5*tcode} {vdd} {tzero+5*tcode+100p} 0
+ {tzero+6*tcode} 0 {tzero+6*tcode+100p} {vdd})
Vb1 b1s 0 pwl(0 0 {tzero+1*tcode} 0 {tzero+1*tcode+100p} {vdd} {tzero+3*tcode} {vdd}
+ {tzero+3*tcode+100p} 0 {tzero+5*tcode} 0 {tzero+5*tcode+100p} {vdd})
Vb2 b2s 0 pwl(0 0 {tzero+3*tcode} 0 {tzero+3*tcode+100p} {vdd})
Rb0 b0s b0 50
Rb1 b1s b1 50
Rb2 b2s b2 50

* LEAF BLOCKS AND LOADS
xbias vdd 0 ib vbp vbn vco_bias
xcore vdd 0 en vbp vt b2 b1 b0 tankp tankn vco_core
xind tankp tankn tank_inductor
xbuf vdd 0 en vbn tankp tankn op on vco_buffer
xdinv vdd 0 en tankp tankn dclk div_inv
xdiv vdd 0 en dclk d16 tspc_div16
Cop op 0 100f
Con on 0 100f

* TANK NOISE
* 1.1 uA rms on a 10 ps grid, the white density of the tank's 0.35 kohm single-ended loss
Inz tankp tankn trrandom(2 10p 0 1.1u 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(tankp) v(tankn) v(b0) v(b1) v(b2)
tran 5p @STOP@ 0 5p
wrdata @RECORD@ v(tankp) v(tankn) v(b0) v(b1) v(b2)
.endc
.end
