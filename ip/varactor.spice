* varactor: the tank's tuning capacitance.
* Inversion-mode pfet_01v8 varactors, body at VDD, source and drain on VTUNE, series pairs in parallel:
* one device on each side of the tank, their channels meeting at VTUNE (an AC virtual ground), so the
* differential capacitance is half of one side's. Each side's gates are AC-coupled to its tank node by a
* cap_mim_m3_1 (about 3 x the varactors' maximum) and biased to VSS through res_high_po (review R1: with the
* gate at 0 V the C-V midpoint sits near VTUNE = 1.05 V, inside the 0.3 to 1.5 V window; on the tank's
* 0.6 V common mode it would sit near 1.55 V). The tank's common mode no longer biases the varactor, which
* removes the largest pushing path. Capacitance rises with VTUNE (Vgs more negative: stronger inversion).
.subckt varactor TANKP TANKN VTUNE VDD VSS
* coupling: 1.82 pF each side (30 x 30 um), 3 x the 32 varactors' maximum (about 0.6 pF)
XCCP TANKP GP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCCN TANKN GN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* gate bias to VSS: 4 kohm (0.35 x 4.1 um of res_high_po); 3RC = 3 x 4k x (1.82 + 0.6) pF = 29 ns;
* loads the tank single-ended by about 4k / 0.56 = 7 kohm, 20 x the tank's 0.35 kohm
XRGP GP VSS VSS sky130_fd_pr__res_high_po w=0.35 l=4.1
XRGN GN VSS VSS sky130_fd_pr__res_high_po w=0.35 l=4.1
* varactors: 32 x 5/0.5 um a side; L 0.5 keeps the channel's series resistance low (Q) while the
* overlap share of the capacitance (the part that does not tune) stays small
XMVP VTUNE GP VTUNE VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=32 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMVN VTUNE GN VTUNE VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=32 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends varactor
