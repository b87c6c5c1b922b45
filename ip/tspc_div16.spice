* stub
.subckt tspc_div16 VDD VSS EN DCLK DIV16
R1 VDD VSS 1meg
.ends
