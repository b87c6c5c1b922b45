* Split in three so that divloop can break the loop at X1 with the very same devices.

* INVERTERS
.subckt div_inv_amp VDD VSS EN IN X1 DCLK
* first inverter: both LVT, so X1 still swings rail to rail at 2.8 GHz at ss_cold; PMOS at the LVT's
* shortest L 0.35
XMN1 X1 IN NF VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1 X1 IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* EN footer: W 1, so NF rests some tens of mV above VSS under the inverter's current and X1's
* overshoot above VDD never puts more than VDD across MN1
XMNF NF EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* footer bypass: 0.2 pF holds NF as EN falls, where the footer's gate edge pulled a bare NF 0.14 V under
* VSS while X1 rose to VDD
XCF NF VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* EN low: X1 to VDD (minimum size; it only holds the node, no current once the footer is off)
XMPU X1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* second inverter: drives about 10 fF (the first TSPC stage's clock gates and wire) full swing at 2.8 GHz
XMN2 DCLK X1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMP2 DCLK X1 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* estimated wire loads (schematic only)
CWX X1 VSS 2f
CWD DCLK VSS 3f
.ends div_inv_amp

* INPUT NETWORK
* IN settles through XFB: 3 x 57 kohm x 50 fF = 9 ns open loop, faster with the loop's gain.
.subckt div_inv_net TANKP X1 IN VSS
* coupling: 4.3 x 4.3 um MIM, 40 fF, about 4 x the inverter's input, so IN keeps most of the tank's swing
XCC TANKP IN sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
* feedback: res_high_po 0.35 x 60 um, about 57 kohm (325 ohm/sq, and the heads)
XFB X1 IN VSS sky130_fd_pr__res_high_po w=0.35 l=60
* estimated wire load on IN (schematic only)
CWI IN VSS 2f
.ends div_inv_net

* WHOLE BLOCK
.subckt div_inv VDD VSS EN TANKP TANKN DCLK
XNET TANKP X1 IN VSS div_inv_net
XAMP VDD VSS EN IN X1 DCLK div_inv_amp
* dummy on TANKN: the load that TANKP sees through XCC at 2.4 GHz with the tank's 0.6 V peak swing (tt,
* from a transient's fundamental: 10.7 fF with 45 uS), as a MIM in series with a res_high_po to VSS
XCD TANKN ND sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
XRD ND VSS VSS sky130_fd_pr__res_high_po w=0.35 l=0.6
.ends div_inv
