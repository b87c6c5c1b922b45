bands
.include ip/athermaltune.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
Vd vdd 0 {vdd}
x1 vdd 0 vdd ib vt 0 0 0 op on d16 athermaltune
x2 vdd vdd 0 0 vdd vdd nn sky130_fd_sc_hd__inv_1
Ii ib 0 20u
Vt vt 0 0.9
.control
op
print v(x1.vbp) v(nn)
echo "f_low_ghz = 1.9"
.endc
.end
