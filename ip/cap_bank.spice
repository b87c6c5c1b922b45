* cap_bank: the 3-bit binary MIM bank. A unit is TANKP - MIM - switch - MIM - TANKN; bit k is 2^k units.
* Code 0 (all off) is the highest band, 7 the lowest.
* Each switch's drain and source are biased through res_high_po to the inverse of its bit: 0 V when on
* (Vgs = VDD), VBP (about 1 V) when off. An off switch's gate is at 0 V and its drain and source ride the
* tank swing about VBP, so no device sees more than about 1.6 V (a bias at VDD would put 2.3 V across the
* off switch's gate oxide at full swing). The inverters that make that bias run from VBP.
.subckt bank_unit TANKP TANKN BIT BITB VSS
* 200 fF a side (9.8 x 9.8 um): about 83 fF differential a unit at tt with the switch's own
* capacitance, which keeps the bottom band's step above 45 MHz
XCP TANKP SP sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCN TANKN SN sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
* switch: 19 um at L 0.15 gives about 25 ohm on, so the unit's Q at 2.5 GHz is above 25
XMS SP BIT SN VSS sky130_fd_pr__nfet_01v8 w=9.5 l=0.15 m=2 ad=2.76 as=2.76 pd=19.58 ps=19.58
* drain and source bias: 20 kohm each (0.35 x 21 um); 3RC = 3 x 20k x 0.2 pF = 12 ns
XRP SP BITB VSS sky130_fd_pr__res_high_po w=0.35 l=21
XRN SN BITB VSS sky130_fd_pr__res_high_po w=0.35 l=21
.ends bank_unit

.subckt bank_inv IN OUT VBP VSS
* inverter from VBP: output 0 V or VBP; LVT PMOS so it turns on with VBP near 0.75 V at ss_cold; it
* carries only the bias resistors' charging current
XMP OUT IN VBP VBP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
.ends bank_inv

.subckt cap_bank TANKP TANKN BAND2 BAND1 BAND0 VBP VSS
XI0 BAND0 B0B VBP VSS bank_inv
XI1 BAND1 B1B VBP VSS bank_inv
XI2 BAND2 B2B VBP VSS bank_inv
* bit 0: 1 unit
XU00 TANKP TANKN BAND0 B0B VSS bank_unit
* bit 1: 2 units
XU10 TANKP TANKN BAND1 B1B VSS bank_unit
XU11 TANKP TANKN BAND1 B1B VSS bank_unit
* bit 2: 4 units
XU20 TANKP TANKN BAND2 B2B VSS bank_unit
XU21 TANKP TANKN BAND2 B2B VSS bank_unit
XU22 TANKP TANKN BAND2 B2B VSS bank_unit
XU23 TANKP TANKN BAND2 B2B VSS bank_unit
.ends cap_bank
