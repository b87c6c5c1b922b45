.subckt tank_inductor TANKP TANKN
* 5 nH, lumped: the kit has no inductor model
L1 TANKP mid 5n
* series loss: Q = wL/R = 10 at 2.25 GHz
R1 mid TANKN 7.07
.ends tank_inductor
