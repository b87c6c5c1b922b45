* vco_core: the drawn core of athermaltune. Complementary cross-coupled LVT pair, self-switched PMOS tail,
* IMOS varactors (varactor.spice) and the 3-bit MIM bank (cap_bank.spice).
* The tank inductor (tank_inductor.spice) is outside the core, between TANKP and TANKN.
*
* Self-switched tail (the specification's technique): XMTAIL's gate is AC-coupled to TANKN by XCC and
* biased through XRB from VRB, so the tail conducts strongly while TANKN is low and drops to weak inversion
* while TANKN is high. At rest it would carry 40 x VBP's 100 uA; the stack, not the ratio, sets its current.
* The core's VDD pin carries only the tail's DC current: a bench reads the tail there.
* EN switches the tail, not the pair: while EN is low, VRB sits at VDD, the tail is off and the NMOS pair
* pulls the tank down to about 0.4 V, a few hundred mV under its running common mode, so an EN edge moves
* the AC-coupled gates (varactors, bank switches, buffer, divider) by that much, not by the 1.4 V of a
* tank resting at VDD.
.include varactor.spice
.include cap_bank.spice
.subckt vco_core VDD VSS EN VBP VTUNE BAND2 BAND1 BAND0 TANKP TANKN
* NMOS pair: nfet_01v8_lvt W 15 L 0.15 (W/L 100); LVT for headroom at ss_cold (review R3). Not wider: the
* pair's capacitance, mostly the PMOS half's, grows with the swing and makes the pushing (a pair 1.5 x
* wider gave 426 MHz/V at ss_cold against 202 MHz/V here: docs/design-notes.md)
XMN1 TANKP TANKN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.15 m=2 ad=2.18 as=2.18 pd=15.58 ps=15.58
XMN2 TANKN TANKP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.15 m=2 ad=2.18 as=2.18 pd=15.58 ps=15.58
* PMOS pair: pfet_01v8_lvt W 87.5 L 0.35 (W/L 250 = 2.5 x the NMOS); L 0.35 is the LVT PMOS's shortest bin;
* body on its own source node PS (own n-well) so the stack loses no threshold to body effect
XMP1 TANKP TANKN PS PS sky130_fd_pr__pfet_01v8_lvt w=8.75 l=0.35 m=10 ad=2.54 as=2.54 pd=18.08 ps=18.08
XMP2 TANKN TANKP PS PS sky130_fd_pr__pfet_01v8_lvt w=8.75 l=0.35 m=10 ad=2.54 as=2.54 pd=18.08 ps=18.08
* self-switched PMOS tail: 40 copies of VBP's diode (3/0.35). At ss_cold (1.62 V, -40 C) the stack leaves
* the tail only about 0.3 V of Vsd, in triode, where its width sets the current: 16 copies left 0.28 V a
* side in code 7, 40 copies about 0.44 V (startup bench); L 0.35 keeps its gate capacitance (about 0.37 pF,
* estimated from 40 x 3 x 0.35 um of gate at about 8 fF/um2 with overlap) near Cc
XMTAIL PS TG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 m=40 ad=0.87 as=0.87 pd=6.58 ps=6.58
* Cc: 0.25 pF (11 x 11 um) from TANKN: the gate follows about 0.4 of TANKN's swing (estimated: Cc over Cc + Cg)
* (a larger Cc adds tank capacitance and running current for little more swing at ss_cold)
XCC TANKN TG sky130_fd_pr__cap_mim_m3_1 w=11 l=11
* Rb: 8 kohm (0.35 x 8.4 um), 23 x the tank's single-ended 0.35 kohm; Rb (Cc + Cg) = 5 ns, so the tail
* turns on soon after EN rises
XRB VRB TG VSS sky130_fd_pr__res_high_po w=0.35 l=8.4
* balance: a copy of the tail's gate load on TANKP (Cc into a dummy tail gate, biased from VRB, its
* channel inverted like the tail's), so both tank nodes carry the same capacitance and swing alike
XCCD TANKP TGD sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XRBD VRB TGD VSS sky130_fd_pr__res_high_po w=0.35 l=8.4
XMTD VDD TGD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 m=40 ad=0.87 as=0.87 pd=6.58 ps=6.58
* fixed tank capacitance: 0.25 pF differential (11 x 11 um MIM across the tank) brings the top band
* (code 0, VTUNE 0.3 V) down to about 2.8 GHz at tt, so that the high-MIM corner still reaches 2.55 GHz
XCFIX TANKP TANKN sky130_fd_pr__cap_mim_m3_1 w=11 l=11
* EN SWITCH
* VRB follows VBP while EN is high and VDD while EN is low; no static current in either state.
* pass: nfet_01v8_lvt W 4, about 0.7 kohm at VBP 0.55 to 1.1 V, small beside the two Rb in parallel (4 kohm)
XMRN VRB EN VBP VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pull-up: pfet_01v8 W 2, a few kohm; it only charges the two tail gates through Rb
XMRP VRB EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tuning and band
XVAR TANKP TANKN VTUNE VDD VSS varactor
XBANK TANKP TANKN BAND2 BAND1 BAND0 VBP VSS cap_bank
.ends vco_core
