.subckt varactor TANKP TANKN VTUNE VDD VSS BIAS_SUPPLY
* Each side's gates are AC-coupled to their tank node: with the gate near 0 V the C-V midpoint sits near
* VTUNE 1.05 V, inside the tuning window, where the tank's 0.6 V common mode would put it near 1.55 V.
* coupling: 1.6 pF a side, 2 x the varactors' maximum; more would need a smaller bias resistor
XCCP TANKP GP sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XCCN TANKN GN sky130_fd_pr__cap_mim_m3_1 w=28 l=28
* GATE BIAS
* About 0.065 x BIAS_SUPPLY (0.12 V at 1.8 V), 4.2 kohm Thevenin: 3RC = 30 ns, and the tank sees
* 9.5 kohm through the coupling. The gate follows 0.67 of its node's swing, and at 0 V its trough put
* 2.02 V across the oxide at ff_hot, VTUNE 1.5 V. A divider returns an EN step's charge to the rails,
* where a shared tap would hold it for hundreds of ns and pull the frequency with it.
XRGP GP VSS VSS sky130_fd_pr__res_high_po w=0.35 l=4.7
XRGN GN VSS VSS sky130_fd_pr__res_high_po w=0.35 l=4.7
XRUP GP BIAS_SUPPLY VSS sky130_fd_pr__res_high_po w=0.35 l=80
XRUN GN BIAS_SUPPLY VSS sky130_fd_pr__res_high_po w=0.35 l=80
* varactors: 43 x 5/0.5 um a side, about 0.22 pF differential of range; L 0.5 for the channel's Q
XMVP VTUNE GP VTUNE VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=43 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMVN VTUNE GN VTUNE VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=43 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends varactor
