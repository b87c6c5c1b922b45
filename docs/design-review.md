# athermaltune: review findings and the test or run that shows each

The plan's review found ten faults (R1 to R10); each fix is in the circuits, benches and logic. This
table names, for each, what shows it handled and where it stands. A second review of the plan found
three more cases, entered in doc/design_review.rst. "CI" means `signoff run signoff/athermaltune.toml`
as .ci/run runs it, at tt, ss_cold and ff_hot, on the schematic; figures and their runs are in README.md.

| id | finding | test or run | status |
|---|---|---|---|
| R1 | Varactor C-V midpoint out of the tuning window with the gate on the tank | Varactor gates AC-coupled and biased to VSS (ip/varactor.spice); the varactor bench (benches/varactor.sp, a block run at every corner with no row) prints eq. 6's large-signal differential capacitance at VTUNE 0.3 to 1.5 V; band_overlap at every corner | run: dc_ff 200 fF at tt, 207 fF at ss_cold (`signoff sim signoff/athermaltune.toml varactor`), over 2 x the bank unit; CI lists the bench but runs it only for a row |
| R2 | MIM spread +13.8 % / -12.9 % erodes the overlap at ss_cold | bands prints bandK_lo_ghz and bandK_hi_ghz at each corner; band_overlap and band_overlap_mismatch (8 samples) in CI | met in CI: overlap 53.1 % at ss_cold (least), 58.6 % for bands 3 and 4 under mismatch |
| R3 | The stack sets the pair's current at ss_cold | startup prints rest_ma (the core's current at rest, from a run with EN high from the DC point) at each corner; startup_time and band_high at ss_cold in CI | met in CI: startup_time 11.8 ns and band_high 2.78 GHz at ss_cold; rest current 0.82 mA at ss_cold against 2.12 mA at tt (39 %, under the plan's 70 %: the running current, 1.68 against 2.38 mA, is 70 %) |
| R4 | The self-switched tail's running current differs from its rest current | swing prints tail_run_ma and tail_rest_ma; supply_current in CI | printed in CI: 2.38 mA running, 2.12 mA at rest at tt (not twice: the rest current is set by the stack); supply_current 3.98 mA at tt |
| R5 | VBP must not droop at enable | startup prints vbp_droop_mv; EN switches only the footer; VBP's reservoir 6.3 pF | printed in CI: 96 mV at tt, 157 mV at ff_hot, 29 mV at ss_cold; startup_time met at every corner |
| R6 | A planted MSB fault can't fail overlap; overlap must be signed | overlap_pct is negative where a higher code sits higher (benches/bands.py); tests/test_bands.py has the swapped-band case; the [[fault]] "bit 1 from 1 unit" (tests/faults/bank_bit1_one_unit.patch) | test passes; the fault fails band_overlap_mismatch in CI |
| R7 | One settle period lets a half-switched bank bit into the count | bands prints settle_ns (BAND edge to within 1 MHz); the logic waits 2 periods a trial | printed in CI: 28 ns at tt, 17 ns at ss_cold, 22 ns at ff_hot, inside the 40 ns of 2 periods |
| R8 | Start-up measurement passes a dead core | startup prints t90_ns only if the final amplitude is >= 0.4 V a side and settled; tests/test_startup.py has the dead-core trace; tests/test_fault_rb.py applies the Rb-to-VDD fault to a copy and requires startup's refusal | tests pass; signoff's [[fault]] check can't count a refusal as a catch (pending row athermaltune:faults:rb_to_vdd, 'tool:') |
| R9 | CI time | .ci/run prints each configuration's wall time (make signoff) | printed: 1445 s for `signoff run`, 1578 s for all of CI, on 8 cores (README) |
| R10 | keep-if-count > target aims one count high | the logic keeps a bit if count >= target (rtl/athermaltune_cal.sv); tests/faults/logic_strict_compare.patch is caught by the logic's test; function_typ and function at targets 41 and 49 | met in CI: cal_error_bands 0 at tt, 0 at ss_cold, 1 at ff_hot |
