* The kit inverter's netlist comes with the kit's models under signoff; a plain ngspice run includes it.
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
