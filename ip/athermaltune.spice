* athermaltune: 2.0 to 2.5 GHz LC VCO hard macro, SKY130, 1.8 V.
* The analog macro with the ports of the architecture. Every block below is transistors on the kit;
* the tank inductor is the only element outside the drawn core (a lumped 5 nH, Q 10).
*
* Ports: VDD VSS supplies; EN enable (1.8 V CMOS); IBIAS 20 uA drawn out of the pin; VTUNE 0.3 to 1.5 V
* (frequency falls as it rises); BAND2 BAND1 BAND0 bank code (0 highest band, 7 lowest); OUTP OUTN buffer
* outputs (100 fF each); DIV16 the VCO divided by 16 (1.8 V CMOS).
* Calibration contract: the band search (rtl/athermaltune_cal.sv) compares frequencies at whatever VTUNE
* holds, so the PLL's loop is open and VTUNE is held at 0.9 V, settled, from before EN rises until DONE.
.include vco_bias.spice
.include vco_core.spice
.include tank_inductor.spice
.include vco_buffer.spice
.include div_inv.spice
.include tspc_div16.spice

.subckt athermaltune VDD VSS EN IBIAS VTUNE BAND2 BAND1 BAND0 OUTP OUTN DIV16
* bias: IBIAS mirror to VBP (tail gate bias, bank off-bias) and VBN (buffer sinks)
xbias VDD VSS IBIAS VBP VBN vco_bias
* drawn core: pair, self-switched tail, varactors, bank
xcore VDD VSS EN VBP VTUNE BAND2 BAND1 BAND0 TANKP TANKN vco_core
* tank inductor, outside the drawn core
xind TANKP TANKN tank_inductor
* output buffer, AC-coupled from the tank
xbuf VDD VSS EN VBN TANKP TANKN OUTP OUTN vco_buffer
* self-biased inverter from TANKP into the divider
xdinv VDD VSS EN TANKP TANKN DCLK div_inv
xdiv VDD VSS EN DCLK DIV16 tspc_div16
.ends athermaltune
