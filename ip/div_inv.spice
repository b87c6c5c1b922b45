* stub (replaced by the divider's first cut)
.subckt div_inv VDD VSS EN TANKP TANKN DCLK
R1 VDD VSS 1meg
.ends
