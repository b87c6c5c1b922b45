.subckt cell VDD VSS G D
X0 D G VSS VSS sky130_fd_pr__nfet_01v8 ad=3.0 w=7.5
.ends cell
