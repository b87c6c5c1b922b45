athermaltune: design review
===========================

Four review rounds read the plan (R, S), the design as first built (C), the first circuit's own CI
runs (T) and the first drawn design over the ranges (U). Each failing case is listed once, with the fix or the reason for none and the test or run that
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
     - device_voltage row in CI, which probes the core, the buffer's followers and div_inv's first
       inverter: at ff_hot it stays in signoff/pending, where an EN-gated PMOS sees the 1.98 V supply
       itself and the bench's EN undershoots by 0.16 mV; the TSPC divider's devices, not probed, exceed
       1.98 V drain to source at tt and ff_hot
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
   * - U1
     - Bank and varactor-coupling MIMs reached through about 11 ohm of met2 a side: a quarter less
       tank resistance in the lowest band.
     - high
     - Plates reached on their inner edge on met3 the plate's full height, short met4 fingers from
       the straps: 1.71 ohm a bank unit's side, 0.60 ohm of wiring a varactor side, 1.33 ohm for the
       fixed MIMs.
     - hand calculation in doc/design-notes.md (The drawn core); swing at ss_cold in CI
   * - U2
     - The tail's current crosses single via2 and 0.5 um spines beyond the kit's density at 90 C.
     - high
     - Via arrays and spines sized for 5.6 mA of tail current (2.8 mA a side).
     - the current table in doc/design-notes.md (The drawn core)
   * - U3
     - The bank switch's strips put 3.3 fF more on TANKP than on TANKN a unit.
     - medium
     - Five 6 um fingers, mirror-symmetric; trunks run the bank's full height on both sides.
     - extracted TANKP and TANKN within 0.25 fF (design notes); tank_balance printed by swing in CI
   * - U4
     - Ports under the reservoirs, some on met5 alone: the macro cannot be assembled.
     - medium
     - Every port leaves on met4 to the cell's side edge; TANKP and TANKN on the pads' met4 at the
       top edge.
     - LVS of the drawn core in CI (signoff/vco_core.toml); the macro's assembly (next issue)
   * - U5
     - The model's ripple agreement held by construction, from a fitted deviation; a sign error in
       both supply terms passed every test.
     - medium
     - The transistors' spur from a spectrum of the tank; the model checked at 5 and 50 MHz, where
       it was not fitted; a known-answer test of the ripple mode.
     - make ripple-record (doc/ripple_record.md, two misses of the 3 dB aim listed in
       signoff/pending); tests/test_model.py
   * - U6
     - VB relaxes over 250 to 360 ns after enable, so the model's static terms and the search's
       windows see a drifting bank.
     - medium
     - The enable charge returned through EN_CMP (U15); the model's static runs start with EN high
       from the operating point.
     - top prints drift_mhz, the project's row band_drift (at most 10 MHz) in CI; the model bench
       prints static_vb_drift_mv
   * - U7
     - The logic bench reads parameter sets that nothing compares with the circuit.
     - medium
     - model_bands compares its band table with the committed set at its corner.
     - the project's row model_params (at most 0.5 %) in CI
   * - U8
     - Source labels claim more than was simulated.
     - low
     - Labels say what ran: schematic blocks with the extracted wiring for the model's block runs,
       the ripple code as picked at each corner.
     - README and doc/datasheet.md
   * - U9
     - The frequency plan sits about 5 % high: band_low 2.025 GHz at a crossing while band 0 lies
       above 2.5 GHz.
     - high
     - Fixed MIMs on both tank nodes, bank unit 10.3 um, tail 41 copies.
     - band_low and band_high in CI; make crossings (doc/crossings.md)
   * - U10
     - div_inv's first NMOS sees 2.087 V at ff, 1.98 V, -40 C as EN falls.
     - high
     - Footer narrowed to 1 um with a 0.2 pF bypass on its node, so the node never dips under VSS
       and rests tens of mV above it.
     - device_voltage in CI and make crossings; the EN-pin undershoot that remains on XMRP is in
       signoff/pending
   * - U11
     - On transistors the 20 MHz spur is -28.9 dBc at ss_cold; the model, FM only, reads met.
     - high
     - VBP's reservoir returned to VDD; the model carries AM beside FM.
     - the project's row ripple_spur_transistors (at most -32 dBc) and spur_diff_db in CI
   * - U12
     - CI takes about 12,000 s of CPU, which 2 cores cannot finish inside 2 hours.
     - high
     - Merged netlist in vco_core.toml, the bank fault's model entry on model_bands, longer steps
       where both steps agree (design notes).
     - ``time`` of .ci/run and the README's CPU table; the remainder over 9,000 s is in
       signoff/pending
   * - U13
     - The core's script carries a small generator library and dead code.
     - low
     - The straps' dead via4 keep-out dropped; the core's script is still one file (about 1,000 lines
       with the new devices). A small shared file of layers and primitives comes with the next blocks.
     - the drawn blocks' scripts (next issue)
   * - U14
     - The spur blamed on VBP's reservoir on VSS, against a bound from the static pushing.
     - medium
     - Reservoir on VDD; static pushing at the corner's own supply printed at the ripple code.
     - ripple_spur_transistors and static_pushing_mhz_per_v in CI
   * - U15
     - A settling target on VBP and VB themselves fails against the enable charge.
     - medium
     - The target is the band's drift over the search; EN_CMP returns the charge at its source;
       startup prints VBP's and VB's largest change either way.
     - band_drift in CI; startup prints vbp_excursion_mv and vb_excursion_mv
   * - U16
     - A wiring rule of branch Q >= 10 passes a dead lowest band.
     - high
     - Branch Q >= 100 at 2.5 GHz from the wiring; the varactor gates contacted at both ends (2.10
       ohm a side with the gate poly, over the 1.5 ohm aim, in signoff/pending).
     - hand calculation in doc/design-notes.md
   * - U17
     - An 8,000 s CPU budget is below what the locked rows need.
     - medium
     - 9,000 s, with a CPU table per bench.
     - README's CPU table from the CI run
   * - U18
     - divloop cannot break the loop in a flat extraction of div_inv; the ideal inductor would fail
       the macro's LVS.
     - low
     - div_inv drawn as two leaf cells; the inductor moves to the benches.
     - the whole macro drawn (next issue), listed in signoff/pending
   * - U19
     - Documents claimed every device within 1.98 V, a chosen band always reaching f_target, IBIAS
       0.7 V under VDD and a start-up figure for any VTUNE.
     - low
     - Documents say what the benches probe and run.
     - README, doc/datasheet.md, signoff/pending
