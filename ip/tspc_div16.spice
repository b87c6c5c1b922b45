* tspc_div16: DCLK / 16 at DIV16, four tspc_div2 stages in a ripple chain (each Q clocks the next stage).
* A kit standard cell inverter, sky130_fd_sc_hd__inv_2, buffers the last Q to DIV16 for the logic.
* The kit cell needs no .include here: signoff takes its netlist from the kit's own
* $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice (as it takes the device models),
* and a plain ngspice run outside signoff must include that file itself.
* EN low (with div_inv holding DCLK low): every stage's Q is pulled low, DIV16 is high, no current flows
* (leakage: 1.5 nA at tt). Running: about 0.1 mA at tt from 2.4 to 2.8 GHz; with div_inv, it divides
* correctly up to 3.4 GHz at ss_cold from a 0.4 V peak tank swing (block transients).
.include tspc_div2.spice
.subckt tspc_div16 VDD VSS EN DCLK DIV16
* ENB for the stages' rest devices
XMPE ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNE ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1 VDD VSS DCLK Q1 ENB tspc_div2
XS2 VDD VSS Q1 Q2 ENB tspc_div2
XS3 VDD VSS Q2 Q3 ENB tspc_div2
XS4 VDD VSS Q3 Q4 ENB tspc_div2
* output: kit inverter (A VGND VNB VPB VPWR Y)
XOUT Q4 VSS VSS VDD VDD DIV16 sky130_fd_sc_hd__inv_2
* estimated wire load on the output (schematic only)
CWO DIV16 VSS 5f
.ends tspc_div16
