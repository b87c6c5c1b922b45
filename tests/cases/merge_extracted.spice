* a flat netlist in the form Magic writes
.subckt cell VDD VSS G D
X0 D G VSS VSS sky130_fd_pr__nfet_01v8 ad=3.0 pd=20.0 as=1.5 ps=10.0 w=7.5 l=0.15
X1 VSS G D VSS sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0 ps=0 w=7.5 l=0.15
X2 D G VSS VSS sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0 ps=0 w=7.5 l=0.15
X3 D G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=2.0 as=0.5 ps=2.0 w=3 l=0.15
X4 D G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=1.0 pd=5.0 as=1.0 ps=5.0 w=3 l=0.35
X5 D VSS sky130_fd_pr__res_high_po_0p35 l=8.4
Cw0 D G 1.5e-15
.ends cell
