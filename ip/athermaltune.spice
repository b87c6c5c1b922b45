.include vco_bias.spice
.include vco_core.spice
.include tank_inductor.spice
.include vco_buffer.spice
.include div_inv.spice
.include tspc_div16.spice

* The band search compares frequencies at whatever VTUNE holds: the PLL's loop stays open, with VTUNE
* held at 0.9 V, from before EN rises until DONE.
.subckt athermaltune VDD VSS EN IBIAS VTUNE BAND2 BAND1 BAND0 OUTP OUTN DIV16
* bias mirror
xbias VDD VSS IBIAS VBP VBN vco_bias
* drawn core
xcore VDD VSS EN VBP VTUNE BAND2 BAND1 BAND0 TANKP TANKN vco_core
* tank inductor
xind TANKP TANKN tank_inductor
* output buffer
xbuf VDD VSS EN VBN TANKP TANKN OUTP OUTN vco_buffer
* divider input and divide-by-16
xdinv VDD VSS EN TANKP TANKN DCLK div_inv
xdiv VDD VSS EN DCLK DIV16 tspc_div16
.ends athermaltune
