* div_inv: the self-biased inverter from TANKP into the divider's clock DCLK.
* TANKP reaches IN through the MIM XCC; the res_high_po XFB from the first inverter's output X1 back to IN
* biases IN at the inverter's own trip point (self-biased, class A), and a second inverter squares X1 to a
* full-swing DCLK for the first TSPC stage (tspc_div2). EN gates the first inverter by an NMOS footer; with
* EN low the footer is off and a PMOS pulls X1 (and through XFB, IN) to VDD, so no current flows, DCLK is
* held low and the divider rests (tspc_div16 holds its outputs low with EN low as well).
* TANKN carries a dummy (XCD in series with XRD) equal to the load that IN puts on TANKP through XCC, so the
* tank stays balanced: 10.7 fF a side, about 5 fF of the tank's differential capacitance.
* Current at tt: about 0.15 mA running (block transients at 2.4 and 2.8 GHz); EN low: leakage only.
* The block is split in three subcircuits so that the bench divloop can break the feedback path at X1 with
* the very same devices: div_inv_amp (both inverters), div_inv_net (coupling MIM and feedback resistor) and
* div_inv (both, with the dummy load on TANKN).

* both inverters, EN gating and pull-up
.subckt div_inv_amp VDD VSS EN IN X1 DCLK
* first inverter: both LVT, so that at ss_cold (1.62 V, -40 C) the trip point leaves both devices well on
* and X1 still swings nearly rail to rail at 2.8 GHz (the first cut, pfet_01v8 2/0.15 over a 1 um
* NMOS, reached only 0.3 to 1.1 V there and the divider stopped);
* PMOS at the LVT's shortest L 0.35, W/L 11 against the NMOS's 13
XMN1 X1 IN NF VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1 X1 IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* EN footer: 3 x MN1, so its drop moves the trip point by a few tens of mV
XMNF NF EN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* EN low: X1 to VDD (minimum size; it only holds the node, no current once the footer is off)
XMPU X1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* second inverter: drives about 10 fF (the first TSPC stage's clock gates and wire) full swing at 2.8 GHz
XMN2 DCLK X1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMP2 DCLK X1 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* estimated wire loads (schematic only)
CWX X1 VSS 2f
CWD DCLK VSS 3f
.ends div_inv_amp

* the input network: coupling MIM from TANKP and the feedback res_high_po from X1, meeting at IN.
* IN's bias settles through XFB with IN's capacitance (XCC 40 fF + the first inverter's gates, about 10 fF):
* R C = 57 kohm x 50 fF (estimate) = 2.9 ns open loop, 3 R C = 9 ns (<= 30 ns), and faster with the inverter's gain
* around the loop.
.subckt div_inv_net TANKP X1 IN VSS
* coupling: 4.3 x 4.3 um MIM, 40 fF, about 4 x the inverter's input, so IN keeps most of the tank's swing
XCC TANKP IN sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
* feedback: res_high_po 0.35 x 60 um, about 57 kohm (325 ohm/sq, and the heads)
XFB X1 IN VSS sky130_fd_pr__res_high_po w=0.35 l=60
* estimated wire load on IN (schematic only)
CWI IN VSS 2f
.ends div_inv_net

.subckt div_inv VDD VSS EN TANKP TANKN DCLK
XNET TANKP X1 IN VSS div_inv_net
XAMP VDD VSS EN IN X1 DCLK div_inv_amp
* dummy on TANKN: the load that TANKP sees through XCC at 2.4 GHz with the tank's 0.6 V peak swing (tt,
* from a transient's fundamental: 10.7 fF with 45 uS), as a MIM in series with a res_high_po to VSS
XCD TANKN ND sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
XRD ND VSS VSS sky130_fd_pr__res_high_po w=0.35 l=0.6
.ends div_inv
