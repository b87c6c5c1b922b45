# athermaltune

athermaltune is a 2.0 to 2.5 GHz LC VCO hard macro on SKY130 (1.8 V; 1.62 to 1.98 V, -40 to 85 C) for
the local-oscillator path of a low-power radio. A complementary cross-coupled LVT pair with a
self-switched PMOS tail drives a 5 nH, Q 10 tank tuned by IMOS varactors and a 3-bit MIM bank; a
source-follower buffer drives OUTP and OUTN, and a self-biased inverter feeds a TSPC divide-by-16. A
SystemVerilog binary search (rtl/athermaltune_cal.sv) picks the band at start-up by counting VCO/16 over
16 periods of a 50 MHz reference. Every analog block is hand-written SPICE on the SKY130 kit (ip/).

```
          VDD  IBIAS  EN        VTUNE (0.3-1.5 V)
           |     |     |          |
       +---v-----v-----v--+   +---v-------------------------------------+
       | vco_bias         |   | vco_core                                |
       | IBIAS mirror:    |VBP| self-switched PMOS tail (Cc on TANKN,   |
       | VBP, VBN         +--->   Rb from VBP), LVT pair, EN footer,    |
       +------------------+   | varactors (gates AC-coupled), 3-bit bank|
                              +--TANKP-------------------TANKN------^---+
                                   |   tank_inductor     |          | BAND[2:0]
                                   |   5 nH, Q 10        |          |
                    +--------------+---------------------+          |
              div_inv (on TANKP)   vco_buffer --> OUTP/OUTN (100 fF each)
                    |                                               |
              tspc_div16 --> DIV16 --> athermaltune_cal ------------+
          CLK_REF 50 MHz, TARGET[6:0], RST_N, EN, FORCE, BAND_IN[2:0] --> DONE
```

## Results

Schematic simulations (no block is drawn yet, so every figure is from the schematic), from `signoff run
signoff/athermaltune.toml` as `.ci/run` runs it on a clean clone (the run of 2026-12-24 on the design as
committed here; its spec/values.csv made this table through doc/values_table.py). Each figure is the
worst of its corner over its `at` points (targets 41 and 49) or mismatch samples (8, at tt); the bench
named last made it. "not run": the row holds at tt alone; "not built": its bench does not exist yet.

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| band_low | <= 2 GHz | 1.848 | 1.792 | 1.915 | bands |
| band_high | >= 2.5 GHz | 2.772 | 2.784 | 2.809 | bands |
| band_overlap | >= 30 % | 55.75 | 53.11 | 59.05 | bands |
| band_overlap_mismatch | >= 30 % | 58.61 | not run | not run | overlap_mm |
| function_typ | <= 1  | 0 | not run | not run | top |
| function | <= 1  | 0 | 0 | 1 | top |
| calibration_time | <= 1.5 us | 1.347 | 1.347 | 1.347 | top |
| supply_current | <= 9 mA | 3.985 | not run | not run | top |
| startup_time | <= 50 ns | 7.002 | 11.79 | 5.732 | startup |
| divider_startup | <= 100 ns | 15.35 | 21.32 | 13.72 | divstart |
| inverter_loop_margin | >= 45 deg | 76.8 | 61.96 | 85.42 | divloop |
| buffer_swing | >= 400 mV | 1272 | 866.8 | 1473 | swing |
| pushing | <= 250 MHz/V | 39.17 | 201.5 | 4.08 | pushing |
| model_agreement | <= 2 % | not built | not built | not built | model |
| logic_bench | <= 0  | not built | not run | not run | logic |
| logic_reset | <= 0  | not built | not run | not run | logic |
| flow_setup_slack | >= 0 ns | not built | not run | not run | flow |
| flow_hold_slack | >= 0 ns | not built | not run | not run | flow |
| flow_violations | <= 0  | not built | not run | not run | flow |
| phase_noise (stretch) | <= -115 dBc/Hz | -122.9 | -122.1 | -122.8 | pnoise |
| ripple_spur (stretch) | <= -30 dBc | not built | not built | not built | model |

Also printed by those runs (not rows): the band table of bands at each corner (1.79 to 2.81 GHz over all
bands and corners), band-step settling within 1 MHz of 17 to 28 ns (bands, settle_ns), the tail's
running and rest currents (swing: 2.38 and 2.12 mA at tt, 1.68 and 0.82 mA at ss_cold), VBP's droop at
enable (startup: 96 mV at tt, 157 mV at ff_hot), and the varactor's large-signal range by eq. 6
(varactor bench, `signoff sim`: 200 fF differential at tt, 207 fF at ss_cold). The phase-noise figure
is a Leeson estimate from .noise (pnoise), not a periodic noise analysis. CI's wall time in the
last run on a clean clone: 1578 s in all on 8 cores, of which `signoff run` took 1445 s (the spec check
1226 s, the planted faults 218 s) and pytest 132 s; the figures of that run equal the table's.

Rows not met or not built yet stand in signoff/pending with their figure and reason; CI prints that
list. Design failures met on the way are in docs/design-notes.md; the review findings and the test or
run for each are in docs/design-review.md and doc/design_review.rst.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the machine (with ngspice, Icarus Verilog and
ngspice's ivlng library for d_cosim, and the SKY130 kit under $PDK_ROOT). Its last line is the verdict,
and only SIGNOFF PASS is signed off: SIGNOFF OPEN means that everything that failed is on the pending
list, which is not a sign-off.

## Two commands

On a fresh machine with those tools:

    make top       # the main job: the whole circuit at typical, calibrating itself for targets 41 and 49
    .ci/run        # the tests: installs what it uses, then `make test` (pytest, then signoff run)

`make bench B=NAME C=CORNER` runs one bench at one corner while designing.

## Ports of the macro (ip/athermaltune.spice)

| port | kind | meaning |
|---|---|---|
| VDD, VSS | supply | 1.8 V (1.62 to 1.98 V) and ground |
| EN | 1.8 V CMOS in | 1 enables core, buffer and divider; 0 leaves only the bias mirror's current |
| IBIAS | current in | 20 uA drawn out of the pin by the chip's reference; the pin sits near VDD - 0.7 V |
| VTUNE | analog in | 0.3 to 1.5 V; frequency falls as VTUNE rises |
| BAND2..0 | 1.8 V CMOS in | bank code; 0 is the highest band, 7 the lowest |
| OUTP, OUTN | analog out | buffer outputs, 100 fF load each |
| DIV16 | 1.8 V CMOS out | VCO / 16 |

Calibration contract: the search compares frequencies at whatever VTUNE holds, and its result is the
band nearest the target at VTUNE = 0.9 V only if VTUNE is 0.9 V. The PLL's loop is therefore open and
VTUNE is held at 0.9 V, settled, from before EN rises until DONE; the loop closes after DONE.

The logic (rtl/athermaltune_cal.sv): clk_ref, rst_n, en, div_clk (DIV16), target[6:0] (f_target x 20 ns),
force_band and band_in[2:0] (a manual band), band[2:0], done. After en rises it synchronises (2
periods), waits 4, and runs three trials of 20 periods, MSB first, keeping a bit if the count is at or
above the target: 66 periods, 1.32 us. It does not search while force_band is high.

## Layout of the project

- ip/: the blocks, one a file (vco_core with varactor and cap_bank, vco_bias, vco_buffer, div_inv,
  tspc_div2, tspc_div16, tank_inductor) and the macro athermaltune.spice
- rtl/: the calibration logic
- benches/: the ngspice decks and their measurement scripts
- signoff/: the configuration, the locked limits' copy and the pending list
- tests/: pytest tests of the measurements and the logic; tests/cases/ (inputs the project writes);
  tests/faults/ (deliberate test bugs, as patches)
