.subckt vco_buffer VDD VSS EN VBN TANKP TANKN OUTP OUTN
* coupling: 77 fF (6 x 6 um), about 5 x the follower's gate capacitance, so the gate gets about 0.85 of
* the tank's swing while the tank sees only the series pair (about 13 fF a side)
XCP TANKP GP sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCN TANKN GN sky130_fd_pr__cap_mim_m3_1 w=6 l=6
* gate bias: 40 kohm each (0.35 x 43 um of res_high_po); 1/(w Cg) at 2 GHz is about 0.9 kohm, so the
* resistor costs the gate under 1% of its swing and loads the tank by far above its 0.35 kohm
XRGP VGB GP VSS sky130_fd_pr__res_high_po w=0.35 l=43
XRGN VGB GN VSS sky130_fd_pr__res_high_po w=0.35 l=43
* VGB divider: 28 kohm over 72 kohm of res_high_po, 18 uA at 1.8 V: VGB = 0.72 VDD = 1.3 V at tt, so the
* outputs sit near VGB - Vgs = 0.75 V, above the sinks' saturation with room for the swing
XRT VDD VGB VSS sky130_fd_pr__res_high_po w=0.35 l=29.3
XRB VGB DB VSS sky130_fd_pr__res_high_po w=0.35 l=77.4
* divider foot: EN switch, 18 uA through a few hundred ohms
XMD DB EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* VGB reservoir: 0.2 pF (10 x 10 um) holds VGB against the gates' common-mode kick (both gates move
* together at the tank's second harmonic); 3 x 20k x 0.2 pF = 12 ns
XCG VGB VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* followers: nfet_01v8_lvt W 20 L 0.15 (4 x 5 um); LVT for headroom at 1.62 V with the body at VSS;
* gm about 8 mS at 0.7 mA, 5 x the load's w C (1.6 mS at 2.5 GHz), so the output follows the gate
XMFP VDF GP OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMFN VDF GN OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
* sinks: 30 copies of the W 2 L 1 diode each, 0.6 mA a side off VBNL; the falling edge of a sine of
* 0.25 V peak into 100 fF plus 40 fF of parasitics at 2.5 GHz needs 0.55 mA
XMSP OUTP VBNL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=30 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSN OUTN VBNL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=30 ad=0.58 as=0.58 pd=4.58 ps=4.58
* local chain: XMR copies VBN twice (40 uA, W 2 L 1 m 2: small gate on VBN); XPD/XPM mirror it x5 (pfet_01v8
* W 2 L 0.5 a copy, L 0.5 for matching) into XND, 10 copies of the VBN diode (200 uA), so VBNL sits at
* VBN's level and the sinks copy 20 uA x 30
XMR PG VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD PG PG VDF VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPM VBNL PG VDF VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XND VBNL VBNL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
* VBNL off: pulls the sinks' gates to VSS while EN is low
XMOFF VBNL ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* VDF switch: pfet_01v8 W 60 L 0.15, about 35 ohm on: 50 mV at 1.45 mA, while the followers keep
* Vds >= 0.5 V at the top of the swing; gate ENB
XMSW VDF ENB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=10 ad=1.74 as=1.74 pd=12.58 ps=12.58
* ENB: minimum inverter on EN (no static current); it drives XMSW's and XMOFF's gates (about 0.1 pF)
XMIP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* estimated wire loads (schematic only): 5 fF on each tank feed, 10 fF on each output run
CWTP TANKP VSS 5f
CWTN TANKN VSS 5f
CWOP OUTP VSS 10f
CWON OUTN VSS 10f
.ends vco_buffer
