model ripple: the macro's leaf blocks enabled from the operating point, one code, VTUNE 0.9 V, one supply with or without ripple
.include @HEADER@
.include @NETLIST@
.include @ROOT@/ip/tank_inductor.spice
.param vsupply=@SUPPLY@

* SUPPLY AND BIAS
* The ripple starts at its zero crossing, once the tank has started; an amplitude of 0 holds the supply.
Vd vdd 0 sin({vsupply} @RIPPLE_V@ @RIPPLE_HZ@ @RIPPLE_START@ 0 0)
Iib ib 0 20u
Rib ib 0 1meg

* LOOP FILTER OUTPUT
Vtune vts 0 0.9
Rtune vts vt 2k
Ctune vt 0 20p

* EN AND BAND
* EN is high in the operating point, so the bias starts where the enabled macro holds it and no EN edge
* kicks VB; the tank starts from its noise.
Ven en 0 {vsupply}
Vb2 b2s 0 {vsupply*@BIT2@}
Vb1 b1s 0 {vsupply*@BIT1@}
Vb0 b0s 0 {vsupply*@BIT0@}
Rb2 b2s b2 50
Rb1 b1s b1 50
Rb0 b0s b0 50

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
save v(tankp) v(tankn) v(vdd) v(vbp) v(xcore.vb)
tran 5p @STOP@ 0 5p
wrdata @RECORD@ v(tankp) v(tankn) v(vdd) v(vbp) v(xcore.vb)
.endc
.end
