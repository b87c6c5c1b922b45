* With EN low this mirror's current (0.14 mA and the VB string's 7 to 14 uA) is all the macro draws.
.subckt vco_bias VDD VSS IBIAS VBP VBN
* IBIAS diode: L 1 for matching with MP1; its Vsg at 20 uA sets the IBIAS pin's drop under VDD
XMP0 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MP1 copies IBIAS 1:1 into the NMOS diode MN0
XMP1 VBN IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MN0: NMOS reference diode at 20 uA (W 2 L 1, the figure that the buffer's sinks scale from)
XMN0 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MN1: 5 x MN0, pulls 100 uA through the VBP diode
XMN1 VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MP2: the VBP diode at 100 uA, W 2 against a tail copy's 3 (L 0.35 both): VBP sits lower, which gives
* the tail in triode at ss_cold 14 % more swing in the lowest band; the ratio is 60 where the stack allows
XMP2 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* reservoir: 12.5 pF MIM (79 x 79 um), 20 x the tail gate's Cc + Cg. It returns to VDD, not VSS: above
* the diode's corner the tail's gate then moves with the supply as its source does, and the supply's
* ripple no longer reaches the tail's Vsg.
XCR VBP VDD sky130_fd_pr__cap_mim_m3_1 w=79 l=79
.ends vco_bias
