.subckt varactor TANKP TANKN VTUNE VDD VSS BIAS_SUPPLY
* Each side's gates are AC-coupled to their tank node: with the gate near 0 V the C-V midpoint sits near
* VTUNE 1.05 V, inside the tuning window, where the tank's 0.6 V common mode would put it near 1.55 V.
* coupling: 1.6 pF a side, 2 x the varactors' maximum; more would need a smaller bias resistor
XCCP TANKP GP sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XCCN TANKN GN sky130_fd_pr__cap_mim_m3_1 w=28 l=28
* GATE BIAS
* About 0.11 x BIAS_SUPPLY (0.2 V at 1.8 V), 7.3 kohm Thevenin: 3RC = 52 ns. The gate follows 0.67 of
* its node's swing, and as the common mode falls at EN falling its trough put 2.02 V across the oxide at
* ff, 1.98 V, -40 C, VTUNE 1.5 V with a 0.065 x divider. A divider returns an EN step's charge to the
* rails, where a shared tap would hold it for hundreds of ns and pull the frequency with it.
XRGP GP VSS VSS sky130_fd_pr__res_high_po w=0.35 l=8.5
XRGN GN VSS VSS sky130_fd_pr__res_high_po w=0.35 l=8.5
XRUP GP BIAS_SUPPLY VSS sky130_fd_pr__res_high_po w=0.35 l=80
XRUN GN BIAS_SUPPLY VSS sky130_fd_pr__res_high_po w=0.35 l=80
* varactors: 43 x 5/0.5 um a side, about 0.22 pF differential of range; L 0.5 for the channel's Q
XMVP VTUNE GP VTUNE VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=43 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMVN VTUNE GN VTUNE VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=43 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends varactor
