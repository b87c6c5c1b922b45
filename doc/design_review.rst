athermaltune: design review
===========================

Three review rounds read the plan (R, S), the design as first built (C) and the first circuit's own CI
runs (T). Each failing case is listed once, with the fix or the reason for none and the test or run that
covers it. "CI" is ``signoff run`` on signoff/athermaltune.toml as .ci/run runs it, at tt, ss_cold and
ff_hot on the extracted core; the README gives the figures of that run.

.. list-table::
   :header-rows: 1
   :widths: 5 33 7 30 25

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - R1
     - Varactor gate on the tank's 0.6 V common mode puts its C-V midpoint near VTUNE 1.55 V, outside the
       tuning window; band_overlap fails at ss_cold.
     - high
     - Gates AC-coupled by cap_mim_m3_1 and biased low through res_high_po (ip/varactor.spice).
     - varactor bench at tt and ss_cold (``make varactor``); band_overlap in CI
   * - R2
     - MIM spread of +13.8 / -12.9 % per unit erodes the overlap at ss_cold.
     - high
     - Overlap budgeted at ss_cold, unit about 75 to 83 fF at tt.
     - bands prints each band's edges at each corner; band_overlap and band_overlap_mismatch in CI
   * - R3
     - Standard-threshold pair stack carries 14 uA at ss_cold; the core cannot start.
     - high
     - Both halves of the pair LVT, PMOS at L 0.35.
     - startup_time and band_high at ss_cold in CI; startup prints rest_ma
   * - R4
     - The self-switched tail's running current differs from its rest current; the budget assumed rest.
     - medium
     - Tail budgeted by its running average from a transient.
     - swing prints tail_run_ma and tail_rest_ma; supply_current in CI
   * - R5
     - The tail's coupling capacitor recharges through Rb at enable; a bare diode slews it in 75 ns.
     - high
     - VBP is a 100 uA diode with a 12.5 pF reservoir, 20 x (Cc + Cg); Rb 8 kohm. With the tail switched
       through VRB, the tail gates hand their charge to VBP at enable, so VBP rises a little instead.
     - startup prints vbp_droop_mv (negative: a rise); startup_time at every corner in CI
   * - R6
     - A planted "MSB from 2 units" fault cannot fail band_overlap_mismatch.
     - medium
     - Planted "bit 1 from 1 unit" instead; overlap_pct is signed.
     - tests/test_bands.py (swapped bands); the bank [[fault]] in CI
   * - R7
     - One settle period lets a half-switched bank bit into the first count.
     - medium
     - Two settle periods a trial, 66 periods in all.
     - bands prints settle_ns (now with the 7-to-0 step); calibration_time in CI
   * - R8
     - "90 % of the final amplitude" passes a core that never starts.
     - high
     - startup prints t90_ns only for a settled amplitude of 0.4 V peak a side or more.
     - tests/test_startup.py (dead-core trace); the Rb [[fault]] with its own command in CI
   * - R9
     - 16 transients a corner in bands and in the model overrun the 30 minutes of CI.
     - medium
     - One transient a VTUNE end, stepping the codes.
     - .ci/run prints each configuration's wall time
   * - R10
     - keep-if-count > target aims one count high; two bands of error at the bottom.
     - high
     - Keep if count >= target.
     - tests/test_rtl.py with the strict-compare patch; function_typ and function in CI
   * - C1
     - Bank switch biased at VDD while off: gate to drain about 2.3 V at full swing.
     - high
     - Off switches biased off VDD from the first circuit on; now every unit's switch sits on VB = VBP / 2
       in both states (ip/cap_bank.spice).
     - swing prints dev_max_v over both EN edges; the project's device_voltage row in CI
   * - C2
     - The search compares counts at whatever VTUNE holds; with the loop closed the band may be wrong.
     - medium
     - Port contract: loop open, VTUNE held at 0.9 V from before EN rises until DONE.
     - top holds VTUNE at 0.9 V
   * - C3
     - A calibration started with FORCE high stores 0 or 7 with DONE.
     - medium
     - No search while force_band is high; one starts when it falls with en high.
     - tests/test_rtl.py with the force-rule patch
   * - S1
     - The flow times clk_ref and div_clk as related clocks: 0.1 ns of setup on the crossing paths.
     - high
     - Crossing paths bounded by set_max_delay -ignore_clock_latency 5 ns, no hold check between the
       clocks, one path group each (flow/constraint.sdc); div_clk at 5.5 ns.
     - flow bench in CI: flow_setup_slack and flow_hold_slack; flow/run.py fails unless both crossing
       groups are reported at both corners
   * - S2
     - The model counts the off bank twice: 2.2 to 2.5 % high at code 7.
     - high
     - A bit's weight is its capacitance with the switch on minus that with it off, from block runs at
       the tank's amplitude (benches/model.py).
     - model_agreement in CI, 16 band edges with code 7 at both VTUNE ends, every corner
   * - S3
     - The EN step overstresses the AC-coupled gates: varactor gate to channel 2.49 V at ff_hot.
     - high
     - EN turns the tail off through Rb's far end (VRB) instead of a footer, so the tank rests near 0.4 V;
       varactor gates biased near 0.12 V; bank on VB. Three recorded attempts (doc/design-notes.md).
     - device_voltage row in CI: met at tt and ss_cold; at ff_hot it stays in signoff/pending, where an
       EN-gated PMOS sees the 1.98 V supply itself and the bench's EN undershoots by 0.16 mV
   * - S4
     - The plan biased an off bank switch at VDD; the circuit already used VBP.
     - low
     - Plan text corrected.
     - swing's dev_max_v; device_voltage row in CI
   * - S5
     - The bank fault cannot move the model's only compared figure.
     - medium
     - The model prints its own least overlap, held by the project's row model_overlap (>= 30 %).
     - the bank fault's second [[fault]] entry, bank_bit1_model_overlap, in CI
   * - T1
     - A supply term fitted to static pushing misjudges the 20 MHz ripple spur by about 25 dB.
     - medium
     - Separate static (Cs) and ripple (Cr) terms in the model, split by a first-order low-pass.
     - the model bench prints transistor_spur_dbc beside spur_dbc and both pushing figures at every
       corner in CI
   * - T2
     - The README said the search ends on the nearest band; it ends on the lowest band whose count
       reaches the target.
     - low
     - README says what the search does.
     - function at target 49 prints 1 at every corner (code 2 chosen, code 3 nearer)
   * - T3
     - A forced code's frequency depends on the code before it for 100 ns or more.
     - low
     - The node is VBP (20 ns time constant), loaded by the bank's bias inverters. The inverters are
       gone: the units sit on VB in both states, so a band step moves no bias charge.
     - bands prints settle_7to0_ns (100 ns at tt before, about 20 to 35 ns after)
