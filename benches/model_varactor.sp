model varactor: the varactor block driven differentially at the tank's amplitude and frequency, one copy a VTUNE
.include @HEADER@
.include @ROOT@/ip/varactor.spice

* SUPPLY
* the well and the gate dividers at VDD, as with EN high
Vdd vdd 0 {vdd}

* COPIES
* each copy: its own VTUNE, each side swinging half the tank's differential amplitude in antiphase, and
* the extracted core's wiring capacitance on its gates
@COPIES@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p @STOP@ @START@ 1p
@LETS@
wrdata model_varactor.txt @VECTORS@
.endc
.end
