athermaltune: second review of the plan
=======================================

Three cases found by reading the plan and the specification, each checked against the design as it
stands and entered here in the project's words. The first review's findings (R1 to R10) and the test or
run for each are in docs/design-review.md.

C1. Bank switches overstressed while off
   An off switch's gate is at 0 V while the MIM capacitors carry the tank's swing onto its drain and
   source. With those biased to VDD, the drain would peak near VDD plus the swing, above the 1.98 V
   that the plan allows across a 1.8 V device. The bank's bias inverters run from VBP (about 0.8 V), so
   an off switch's drain and source ride the swing about VBP (ip/cap_bank.spice). The swing bench prints
   the off switch's peak voltages (bank_sw_vds_v, bank_sw_vgs_v, bank_sw_vgd_v) over its records from
   before EN rises, the rising edge included: 1.76 V (drain-source), 1.87 V (gate-source) and 1.87 V (gate-drain) at ff_hot (1.98 V supply; CI run), under
   1.98 V. Not covered: EN falling, when the tank's common mode returns to VDD (no bench has that edge
   yet: signoff/pending, key c1_en_falling). Found on the way: the varactors' gate-to-channel voltage
   reaches 2.49 V at ff_hot (swing, var_vgs_v), above 1.98 V (signoff/pending, key varactor_oxide), and
   the pair's NMOS drain-source peaks at 1.97 V at ff_hot, at the edge of the limit.

C2. Calibration assumes VTUNE at 0.9 V
   The search compares counts taken at whatever VTUNE the pin holds; with the loop closed, VTUNE may sit
   at an end of its range and the chosen band can leave the target out of reach. The macro's port
   contract (README.md, ip/athermaltune.spice) states that the loop is open and VTUNE is held at 0.9 V,
   settled, from before EN rises until DONE; the top bench holds it so.

C3. A calibration started while FORCE is high
   With FORCE high the bank follows BAND_IN, so the three trials measure one frequency and store 0 or 7
   with DONE. The logic does not search while FORCE is high: a rising EN with FORCE high leaves DONE low
   and the stored band unchanged, and a calibration starts when FORCE falls with EN high and no valid
   result (rtl/athermaltune_cal.sv). The logic's own Icarus test (tests/rtl) runs this sequence.
