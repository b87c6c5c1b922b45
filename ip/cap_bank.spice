* A unit's switch sits on one bias, VB, in both states: an off switch's drain rides VB plus the swing
* under a gate at 0 V, an on switch's gate at VDD sees VB less the ripple, and a band step moves no bias
* charge.
.subckt bank_unit TANKP TANKN BIT VB VSS
* 212 fF a side (10.3 x 10.3 um): a smaller step than the varactor's range keeps 35 % of overlap at ff,
* 1.98 V, -40 C, where the swing shrinks the varactor's range; the fixed MIM makes up the lowest band
XCP TANKP SP sky130_fd_pr__cap_mim_m3_1 w=10.3 l=10.3
XCN TANKN SN sky130_fd_pr__cap_mim_m3_1 w=10.3 l=10.3
* switch: 30 um at L 0.15; its source sits at VB, so it gets 1.6 x the width of a switch from 0 V for
* the same on-resistance at ss_cold
XMS SP BIT SN VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 m=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
* drain and source bias: 20 kohm each (0.35 x 21 um); 3RC = 3 x 20k x 0.25 pF = 15 ns
XRP SP VB VSS sky130_fd_pr__res_high_po w=0.35 l=21
XRN SN VB VSS sky130_fd_pr__res_high_po w=0.35 l=21
.ends bank_unit

.subckt cap_bank TANKP TANKN BAND2 BAND1 BAND0 VB VSS
* bit 0: 1 unit
XU00 TANKP TANKN BAND0 VB VSS bank_unit
* bit 1: 2 units
XU10 TANKP TANKN BAND1 VB VSS bank_unit
XU11 TANKP TANKN BAND1 VB VSS bank_unit
* bit 2: 4 units
XU20 TANKP TANKN BAND2 VB VSS bank_unit
XU21 TANKP TANKN BAND2 VB VSS bank_unit
XU22 TANKP TANKN BAND2 VB VSS bank_unit
XU23 TANKP TANKN BAND2 VB VSS bank_unit
.ends cap_bank
