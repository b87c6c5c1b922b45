* stub
.subckt div_inv VDD VSS EN TANKP DCLK
R1 VDD VSS 1meg
.ends
