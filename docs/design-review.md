# athermaltune: review findings and the test or run that shows each

The plan's review found ten faults (R1 to R10); each fix is in the circuits, benches and logic. This
table names, for each, what shows it handled and where it stands. A second review of the plan found
three more cases, entered in doc/design_review.rst. "CI" means `signoff run signoff/athermaltune.toml`
as .ci/run runs it, at tt, ss_cold and ff_hot, on the schematic; figures and their runs are in README.md.

| id | finding | test or run | status |
|---|---|---|---|
| R1 | Varactor C-V midpoint out of the tuning window with the gate on the tank | Varactor gates AC-coupled and biased to VSS (ip/varactor.spice); the varactor bench (benches/varactor.sp, a block run at every corner with no row) prints eq. 6's large-signal differential capacitance at VTUNE 0.3 to 1.5 V; band_overlap at every corner | run in CI: dc_ff 200 fF at tt, 207 fF at ss_cold (`signoff sim ... varactor`), over 2 x the bank unit |
| R2 | MIM spread +13.8 % / -12.9 % erodes the overlap at ss_cold | bands prints bandK_lo_ghz and bandK_hi_ghz at each corner; band_overlap and band_overlap_mismatch (8 samples) in CI | run in CI; figures in README |
| R3 | The stack sets the pair's current at ss_cold | startup prints rest_ma (the core's current before the swing grows) at each corner; startup_time and band_high at ss_cold in CI | run in CI; swing at ss_cold is short (pending) |
| R4 | The self-switched tail's running current differs from its rest current | swing prints tail_run_ma and tail_rest_ma; supply_current in CI | run in CI: the running current came out below the rest current at tt (swing) |
| R5 | VBP must not droop at enable | startup prints vbp_droop_mv; EN switches only the footer | run in CI |
| R6 | A planted MSB fault can't fail overlap; overlap must be signed | overlap_pct is negative where a higher code sits higher (benches/bands.py); tests/test_bands.py has the swapped-band case; the [[fault]] "bit 1 from 1 unit" | test passes; fault in CI once band_overlap_mismatch is met at every corner |
| R7 | One settle period lets a half-switched bank bit into the count | bands prints settle_ns (BAND edge to within 1 MHz); the logic waits 2 periods a trial | run in CI; see settle_ns in README |
| R8 | Start-up measurement passes a dead core | startup prints t90_ns only if the final amplitude is >= 0.4 V a side and settled; tests/test_startup.py has the dead-core trace, which must fail; the [[fault]] Rb to VDD | test passes; fault pending until startup_time is met |
| R9 | CI time | .ci/run prints each configuration's wall time (make signoff) | printed by CI; README records it |
| R10 | keep-if-count > target aims one count high | the logic keeps a bit if count >= target (rtl/athermaltune_cal.sv); function_typ and function at targets 41 and 49 | function_typ met at tt in CI |
