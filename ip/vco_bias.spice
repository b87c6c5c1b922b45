* vco_bias: the IBIAS mirror to VBP and VBN.
* IBIAS: 20 uA drawn out of the pin by the chip's reference, always through MP0's diode, so the pin sits
* near VDD - 0.7 V and keeps its path when EN = 0 (EN does not reach this block: with EN low, this mirror's
* 0.14 mA is all that the macro draws).
* VBN: an NMOS diode at 20 uA (nfet_01v8 W 2 L 1), the gate for NMOS current sinks (buffer).
* VBP: a PMOS diode at 100 uA, the tail's gate bias through Rb; a low-impedance node (review R5): 100 uA
* and a 6.3 pF MIM reservoir, more than 10 x (Cc + Cg,tail) = 10 x 0.62 pF (40-copy tail), so the tail's
* coupling charge and the bank's bias currents move it by a few mV.
* Current: 20 (IBIAS) + 20 (MP1) + 100 (MP2) = 0.14 mA, inside the 0.15 mA budget.
.subckt vco_bias VDD VSS IBIAS VBP VBN
* IBIAS diode: L 1 for matching with MP1; W 4 keeps Vsg near 0.7 V at 20 uA
XMP0 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MP1 copies IBIAS 1:1 into the NMOS diode MN0
XMP1 VBN IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MN0: NMOS reference diode at 20 uA (W 2 L 1, the figure that the buffer's sinks scale from)
XMN0 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MN1: 5 x MN0, pulls 100 uA through the VBP diode
XMN1 VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MP2: the VBP diode at 100 uA; same W and L per copy as the tail (vco_core XMTAIL, 3/0.35, m 40), so the
* tail's rest current is 40 x 100 uA where the stack leaves it headroom
XMP2 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
* reservoir: 6.3 pF MIM (56 x 56 um), 10 x the tail gate's Cc + Cg (0.62 pF with the 40-copy tail)
XCR VBP VSS sky130_fd_pr__cap_mim_m3_1 w=56 l=56
.ends vco_bias
