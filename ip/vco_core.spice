* vco_core: the drawn core of athermaltune. Complementary cross-coupled LVT pair, self-switched PMOS tail,
* EN footer under the NMOS sources, IMOS varactors (varactor.spice) and the 3-bit MIM bank (cap_bank.spice).
* The tank inductor (tank_inductor.spice) is outside the core, between TANKP and TANKN.
*
* Self-switched tail (the specification's technique): XMTAIL's gate is AC-coupled to TANKN by XCC and
* biased from VBP through XRB, so the tail conducts strongly while TANKN is low and drops to weak inversion
* while TANKN is high. At rest it would carry 40 x VBP's 100 uA; the stack, not the ratio, sets its current
* (about 2.2 mA at rest at tt, 0.8 mA at ss_cold; the swing bench prints the running current).
* Probe: the tail's drain current is @m.x1.xcore.xmtail.msky130_fd_pr__pfet_01v8_lvt[id] in a bench whose
* macro is x1 (the value covers all m copies).
* EN switches only the footer XMF: the tail gate stays at VBP, so no charge moves through XRB at enable
* (review R5).
.include varactor.spice
.include cap_bank.spice
.subckt vco_core VDD VSS EN VBP VTUNE BAND2 BAND1 BAND0 TANKP TANKN
* NMOS pair: nfet_01v8_lvt W 15 L 0.15 (W/L 100); LVT for headroom at ss_cold (review R3). Not wider: the
* pair's capacitance, mostly the PMOS half's, grows with the swing and makes the pushing (a pair 1.5 x
* wider gave 426 MHz/V at ss_cold against 202 MHz/V here: docs/design-notes.md)
XMN1 TANKP TANKN NS VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.15 m=2 ad=2.18 as=2.18 pd=15.58 ps=15.58
XMN2 TANKN TANKP NS VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.15 m=2 ad=2.18 as=2.18 pd=15.58 ps=15.58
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
* Rb: 16 kohm from VBP (0.35 x 16.8 um): 46 x the tank's single-ended 0.35 kohm (>= 10 x, review R5);
* 3 Rb (Cc + Cg) = 3 x 16k x 0.62 pF = 30 ns (the 30 ns bias-settling budget)
XRB VBP TG VSS sky130_fd_pr__res_high_po w=0.35 l=16.8
* balance: a copy of the tail's gate load on TANKP (Cc into a dummy tail gate, biased from VBP, its
* channel inverted like the tail's), so both tank nodes carry the same capacitance and swing alike
XCCD TANKP TGD sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XRBD VBP TGD VSS sky130_fd_pr__res_high_po w=0.35 l=16.8
XMTD VDD TGD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 m=40 ad=0.87 as=0.87 pd=6.58 ps=6.58
* fixed tank capacitance: 0.25 pF differential (11 x 11 um MIM across the tank) brings the top band
* (code 0, VTUNE 0.3 V) down to about 2.8 GHz at tt, so that the high-MIM corner still reaches 2.55 GHz
XCFIX TANKP TANKN sky130_fd_pr__cap_mim_m3_1 w=11 l=11
* EN footer: nfet_01v8_lvt W 100 L 0.15, about 15 ohm on: under 50 mV at the running current
XMF NS EN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
* tuning and band
XVAR TANKP TANKN VTUNE VDD VSS varactor
XBANK TANKP TANKN BAND2 BAND1 BAND0 VBP VSS cap_bank
.ends vco_core
