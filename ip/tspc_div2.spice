* stub
.subckt tspc_div2 A B
R1 A B 1meg
.ends
