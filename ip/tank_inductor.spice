* tank_inductor: the tank's lumped inductor, outside the drawn core.
* 5 nH differential with its loss as a series resistance: Q = wL/R = 10 at 2.25 GHz gives
* R = 2*pi*2.25e9*5e-9/10 = 7.07 ohm. The kit has no inductor model; this is the specification's lumped
* inductor (a part of the tank, not a stand-in between blocks). Noise: the resistor is thermally noisy in
* .noise, which is what the Leeson estimate needs.
.subckt tank_inductor TANKP TANKN
L1 TANKP mid 5n
R1 mid TANKN 7.07
.ends tank_inductor
