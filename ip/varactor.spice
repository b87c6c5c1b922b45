* varactor: the tank's tuning capacitance.
* Inversion-mode pfet_01v8 varactors, body at VDD, source and drain on VTUNE, series pairs in parallel:
* one device on each side of the tank, their channels meeting at VTUNE (an AC virtual ground), so the
* differential capacitance is half of one side's. Each side's gates are AC-coupled to its tank node by a
* cap_mim_m3_1 (about 3 x the varactors' maximum) and biased to VSS through res_high_po (review R1: with the
* gate at 0 V the C-V midpoint sits near VTUNE = 1.05 V, inside the 0.3 to 1.5 V window; on the tank's
* 0.6 V common mode it would sit near 1.55 V). The tank's common mode no longer biases the varactor, which
* removes the largest pushing path. Capacitance rises with VTUNE (Vgs more negative: stronger inversion).
.subckt varactor TANKP TANKN VTUNE VDD VSS
* coupling: 1.6 pF each side (28 x 28 um), 2 x the 43 varactors' maximum (about 0.8 pF): a larger ratio
* would keep more of the varactor's range but, with the 30 ns settling budget below, would need a smaller
* bias resistor, which loads the tank harder
XCCP TANKP GP sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XCCN TANKN GN sky130_fd_pr__cap_mim_m3_1 w=28 l=28
* gate bias to VSS: 4.2 kohm (0.35 x 4.4 um of res_high_po); 3RC = 3 x 4.2k x (1.6 + 0.8) pF = 30 ns;
* seen from the tank through the coupling divider it loads each node by 4.2k x (2.4/1.6)^2 = 9.5 kohm,
* 27 x the tank's single-ended 0.35 kohm
XRGP GP VSS VSS sky130_fd_pr__res_high_po w=0.35 l=4.4
XRGN GN VSS VSS sky130_fd_pr__res_high_po w=0.35 l=4.4
* varactors: 43 x 5/0.5 um a side, sized for a large-signal delta-C of about 0.22 pF differential over
* 0.3 to 1.5 V (1.7 x or more the bank unit at ss_cold); L 0.5 keeps the channel's series resistance low
* (Q) while the overlap share of the capacitance (the part that does not tune) stays small
XMVP VTUNE GP VTUNE VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=43 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMVN VTUNE GN VTUNE VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=43 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends varactor
