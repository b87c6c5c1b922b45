* The core's VDD pin carries the tail's DC current alone while EN is high and the varactors' gate dividers
* run from EN_BUF: a bench reads the tail's current there.
.include varactor.spice
.include cap_bank.spice
.subckt vco_core VDD VSS EN VBP VTUNE BAND2 BAND1 BAND0 TANKP TANKN
* NMOS PAIR
* nfet_01v8_lvt W 15 L 0.15, LVT for headroom at ss_cold; wider adds swing-dependent capacitance and pushing
XMN1 TANKP TANKN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.15 m=2 ad=2.18 as=2.18 pd=15.58 ps=15.58
XMN2 TANKN TANKP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.15 m=2 ad=2.18 as=2.18 pd=15.58 ps=15.58

* PMOS PAIR
* pfet_01v8_lvt W 87.5 L 0.35: W/L 2.5 x the NMOS at the LVT PMOS's shortest L; body on PS
XMP1 TANKP TANKN PS PS sky130_fd_pr__pfet_01v8_lvt w=8.75 l=0.35 m=10 ad=2.54 as=2.54 pd=18.08 ps=18.08
XMP2 TANKN TANKP PS PS sky130_fd_pr__pfet_01v8_lvt w=8.75 l=0.35 m=10 ad=2.54 as=2.54 pd=18.08 ps=18.08

* SELF-SWITCHED TAIL
* 41 copies of VBP's diode: at ss_cold the stack leaves the tail about 0.3 V, in triode, where width sets
* the current. One more than before pays for the lowest band's swing after the plan moved down; more
* raise the pair's and the varactors' peak voltages at ff, 1.98 V, -40 C.
XMTAIL PS TG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 m=41 ad=0.87 as=0.87 pd=6.58 ps=6.58
* Cc 0.25 pF: the gate follows about 0.4 of TANKN's swing
XCC TANKN TG sky130_fd_pr__cap_mim_m3_1 w=11 l=11
* Rb 8 kohm, 23 x the tank's single-ended 0.35 kohm; Rb (Cc + Cg) = 5 ns
XRB VRB TG VSS sky130_fd_pr__res_high_po w=0.35 l=8.4

* TAIL BALANCE
* A copy of the tail's gate load on TANKP, so both tank nodes carry the same capacitance.
XCCD TANKP TGD sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XRBD VRB TGD VSS sky130_fd_pr__res_high_po w=0.35 l=8.4
XMTD VDD TGD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 m=41 ad=0.87 as=0.87 pd=6.58 ps=6.58

* EN SWITCH
* EN turns the tail off, not the pair: with EN low VRB sits at VDD and the NMOS pair holds the tank near
* 0.4 V, a few hundred mV under its running common mode, so neither EN edge kicks the coupled gates far.
* pass: 0.25 kohm at VBP 0.55 to 1.1 V; NMOS, since a PMOS pass from VBP is nearly off at ss_cold
XMRN VRB EN VBP VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
* pull-up: charges only the two tail gates through Rb
XMRP VRB EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* VRB hold: 2 pF to VBP. Without it a BAND step while EN is low lifted VRB 27 mV above VDD through the
* tail gates and Rb.
XCRB VRB VBP sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* EN BUFFER
* two inverters: the varactors' gate dividers draw about 44 uA, from EN_BUF rather than the EN pin
XMBP1 EN_INV EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBN1 EN_INV EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
* output PMOS W 4: about 20 mV drop at 44 uA
XMBP2 EN_BUF EN_INV VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBN2 EN_BUF EN_INV VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FIXED TANK CAPACITANCE
* about 0.24 pF a side to VSS (10.9 x 10.9 um): the lowest band under 1.98 GHz with ss devices, low MIM
* and 1.62 V, where band 0 had sat wholly above 2.5 GHz
XCFP TANKP VSS sky130_fd_pr__cap_mim_m3_1 w=10.9 l=10.9
XCFN TANKN VSS sky130_fd_pr__cap_mim_m3_1 w=10.9 l=10.9

* TUNING
XVAR TANKP TANKN VTUNE VDD VSS EN_BUF varactor

* BAND
XBANK TANKP TANKN BAND2 BAND1 BAND0 VB VSS cap_bank
* VB = 0.5 x VBP, a string of ten 8 kohm units: 0.27 V at ss_cold keeps the on switches' drive, 0.52 V at
* ff_hot keeps an off switch's drain under 1.5 V
XRS1 VBP VS1 VSS sky130_fd_pr__res_high_po w=0.35 l=8.4
XRS2 VS1 VS2 VSS sky130_fd_pr__res_high_po w=0.35 l=8.4
XRS3 VS2 VS3 VSS sky130_fd_pr__res_high_po w=0.35 l=8.4
XRS4 VS3 VS4 VSS sky130_fd_pr__res_high_po w=0.35 l=8.4
XRS5 VS4 VB VSS sky130_fd_pr__res_high_po w=0.35 l=8.4
XRS6 VB VS6 VSS sky130_fd_pr__res_high_po w=0.35 l=8.4
XRS7 VS6 VS7 VSS sky130_fd_pr__res_high_po w=0.35 l=8.4
XRS8 VS7 VS8 VSS sky130_fd_pr__res_high_po w=0.35 l=8.4
XRS9 VS8 VS9 VSS sky130_fd_pr__res_high_po w=0.35 l=8.4
XRS10 VS9 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=8.4
* VB reservoir: 6.3 pF, against the units' inner-node charge at an EN step (about 1.2 pC)
XCB VB VSS sky130_fd_pr__cap_mim_m3_1 w=56 l=56

* ENABLE CHARGE RETURN
* At enable both tail gates fall from VDD to VBP and hand VBP about 1.4 pC, and the tank's common mode
* rises 0.45 V through the bank's 14 capacitors into VB. EN_CMP falls by VDD at the same edge and takes
* the same charge back through XCQP and XCQB, so neither reservoir has to absorb it. A capacitor on VRB
* instead of VBP returns only VBP x C, since VRB falls with the tail gates.
* inverter from EN: W 0.5 falls in about 10 ns at tt, near the tail gates' and the common mode's own steps
XMCP EN_CMP EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCN EN_CMP EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
* 0.82 pF: VDD x C against the tail gates' charge, which follows VDD - VBP (1.09 to 1.21 V)
XCQP VBP EN_CMP sky130_fd_pr__cap_mim_m3_1 w=20.3 l=20.3
* 0.83 pF: VDD x C against the bank's, within about 10 % from 1.62 to 1.98 V
XCQB VB EN_CMP sky130_fd_pr__cap_mim_m3_1 w=20.2 l=20.2
.ends vco_core
