* stub
.subckt vco_buffer VDD VSS EN VBN TANKP TANKN OUTP OUTN
R1 VDD VSS 1meg
.ends
