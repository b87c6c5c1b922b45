# athermaltune

athermaltune is a 2.0 to 2.5 GHz LC VCO hard macro on SKY130 (1.8 V; 1.62 to 1.98 V, -40 to 85 C) for
the local-oscillator path of a low-power radio. A complementary cross-coupled LVT pair with a
self-switched PMOS tail drives a 5 nH, Q 10 tank tuned by IMOS varactors and a 3-bit MIM bank; a
source-follower buffer drives OUTP and OUTN, and a self-biased inverter feeds a TSPC divide-by-16. A
SystemVerilog binary search (rtl/athermaltune_cal.sv) picks the band at start-up by counting VCO/16 over
16 periods of a 50 MHz reference. Every analog block is hand-written SPICE on the SKY130 kit (ip/), and
the core is drawn by one klayout.db script (layout/vco_core.py).

```
          VDD  IBIAS  EN        VTUNE (0.3-1.5 V)
           |     |     |          |
       +---v-----v-----v--+   +---v-------------------------------------+
       | vco_bias         |   | vco_core (drawn)                        |
       | IBIAS mirror:    |VBP| self-switched PMOS tail (Cc on TANKN,   |
       | VBP, VBN         +--->   Rb from VRB: VBP, or VDD with EN low), |
       +------------------+   | LVT pair, varactors (gates AC-coupled), |
                              | 3-bit bank biased at VB = VBP / 2       |
                              +--TANKP-------------------TANKN------^---+
                                   |   tank_inductor     |          | BAND[2:0]
                                   |   5 nH, Q 10        |          |
                    +--------------+---------------------+          |
              div_inv (on TANKP)   vco_buffer --> OUTP/OUTN (100 fF each)
                    |                                               |
              tspc_div16 --> DIV16 --> athermaltune_cal ------------+
          CLK_REF 50 MHz, TARGET[6:0], RST_N, EN, FORCE, BAND_IN[2:0] --> DONE
```

EN switches the tail, not the pair: with EN low, Rb's far end goes to VDD, the tail is off and the NMOS
pair holds the tank near 0.4 V, a few hundred mV under its running common mode, so neither EN edge throws
the AC-coupled gates far. The bank's switches sit on one bias, VB, in both states, so the tank's swing
stays within a device's 1.98 V on either side of the gate.

## Results

Every bench of signoff/athermaltune.toml simulates the drawn core as extracted (capacitance only, from
Magic's netlist with its parallel transistors merged) inside the other blocks' schematics, except divloop,
which holds div_inv alone. The figures are from `signoff run signoff/athermaltune.toml` as `.ci/run` ran
it on a clean clone on 2026-12-25 (its spec/values.csv made this table through doc/values_table.py). Each
is the worst of its corner over its `at` points (targets 41 and 49) or mismatch samples (8, at tt). "not
run": the row holds at tt alone; "not built": its bench does not exist yet.

| row | limit | tt | ss_cold | ff_hot | netlist | bench |
|---|---|---|---|---|---|---|
| band_low | <= 2 GHz | 1.902 | 1.854 | 1.964 | extracted core, schematic rest | bands |
| band_high | >= 2.5 GHz | 3.016 | 3.082 | 2.986 | extracted core, schematic rest | bands |
| band_overlap | >= 30 % | 47.25 | 40.48 | 52.21 | extracted core, schematic rest | bands |
| band_overlap_mismatch | >= 30 % | 47.06 | not run | not run | extracted core, schematic rest | overlap_mm |
| function_typ | <= 1  | 1 | not run | not run | extracted core, schematic rest | top |
| function | <= 1  | 1 | 1 | 1 | extracted core, schematic rest | top |
| calibration_time | <= 1.5 us | 1.347 | 1.347 | 1.347 | extracted core, schematic rest | top |
| supply_current | <= 9 mA | 4.334 | not run | not run | extracted core, schematic rest | top |
| startup_time | <= 50 ns | 17.56 | 36.19 | 13.25 | extracted core, schematic rest | startup |
| divider_startup | <= 100 ns | 23.57 | 41.27 | 20.08 | extracted core, schematic rest | divstart |
| inverter_loop_margin | >= 45 deg | 76.8 | 61.96 | 85.42 | schematic | divloop |
| buffer_swing | >= 400 mV | 1191 | 852.4 | 1402 | extracted core, schematic rest | swing |
| pushing | <= 250 MHz/V | 64.8 | 128 | 16.24 | extracted core, schematic rest | pushing |
| model_agreement | <= 2 % | not built | not built | not built | none | model |
| logic_bench | <= 0  | not built | not run | not run | none | logic |
| logic_reset | <= 0  | not built | not run | not run | none | logic |
| flow_setup_slack | >= 0 ns | not built | not run | not run | none | flow |
| flow_hold_slack | >= 0 ns | not built | not run | not run | none | flow |
| flow_violations | <= 0  | not built | not run | not run | none | flow |
| phase_noise (stretch) | <= -115 dBc/Hz | -123 | -123.5 | -123 | extracted core, schematic rest | pnoise |
| ripple_spur (stretch) | <= -30 dBc | not built | not built | not built | none | model |
| device_voltage | <= 1.98 V | 1.946 | 1.91 | 1.982 | extracted core, schematic rest | swing |

device_voltage is the project's own row: the largest voltage between two terminals of any probed device,
across both EN edges, codes 0 and 7 and both VTUNE ends (swing). At ff_hot it reads 1.982 V and stays in
signoff/pending: the worst there is div_inv's first NMOS, drain to source, as EN falls (its footer node
dips below VSS while X1 is pulled to VDD), and an EN-gated PMOS's gate to source is the 1.98 V supply
itself plus 0.2 mV of the EN pin's undershoot.

The drawn core (signoff/vco_core.toml, the same run): DRC clean in KLayout and Magic, LVS match, 141 x
282 um, and core_startup_time on Magic's own netlist of 17.0 / 38.9 / 13.0 ns at tt / ss_cold / ff_hot (SIGNOFF PASS). The layout fault (the pair's
cross-connection without its via) fails LVS, the bank fault (bit 1 of one unit, in schematic and layout)
fails band_overlap_mismatch, and the Rb fault (Rb returned to VDD) fails its own start-up check.

Also printed by that run (not rows): band-step settling within 1 MHz (bands, settle_ns) of 28 / 45 / 45 ns
at tt / ss_cold / ff_hot, where 45 ns is the whole hold of the step from code 2 to 3 at VTUNE 0.3 V, which
had not stayed within 1 MHz by its end; every other step settles within 34 ns, and the 7-to-0 step
(settle_7to0_ns) within 28 / 34 / 19 ns, the tail's running and rest currents (swing: 2.61 and 2.48 mA at tt, 1.66
and 0.89 mA at ss_cold, 3.34 and 3.99 mA at ff_hot), TANKN over TANKP amplitude (swing, tank_balance:
0.960 / 1.038 / 0.961), and VBP's change at enable (startup: a rise of under 1 mV). The varactor's
large-signal range by eq. 6 is 192 fF differential at tt (varactor bench, `signoff sim`, schematic). The
phase-noise figure is a Leeson estimate from .noise (pnoise), not a periodic noise analysis. The crossings
of the ranges are in doc/crossings.md (`make crossings`, extracted core).

CI's wall time, from a second clean-clone run of .ci/run on the design as committed here (its figures
equal the table's): 1510 s in all on 8 cores, of which `signoff run` took 1066 s for athermaltune (the
spec check 857 s, the planted faults 209 s) and 406 s for vco_core, and pytest 35 s.

Rows not met or not built yet stand in signoff/pending with their figure and reason; CI prints that list.
Design failures met on the way are in doc/design-notes.md; the review findings with the test or run for
each are in doc/design_review.rst.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the machine, with ngspice, Icarus Verilog and
ngspice's ivlng library for d_cosim, Magic, Netgen and KLayout for the drawn core, the klayout Python
module in $PYTHON_EXE (default /opt/eda/bin/python3), and the SKY130 kit under $PDK_ROOT. Its last line is the verdict,
and only SIGNOFF PASS is signed off: SIGNOFF OPEN means that everything that failed is on the pending
list, which is not a sign-off.

## Two commands

On a fresh machine with those tools:

    make top       # the main job: the whole circuit at typical, calibrating itself for targets 41 and 49
    .ci/run        # the tests: installs what it uses, then `make test` (pytest, the GDS, signoff run)

`make bench B=NAME C=CORNER` runs one bench at one corner while designing, `make gds` draws the core into
build/gds/vco_core.gds, `make layout-png` redraws doc/vco_core_layout.png, and `make crossings` runs the
crossings of the specification's ranges outside CI and writes doc/crossings.md.

## Ports of the macro (ip/athermaltune.spice)

| port | kind | meaning |
|---|---|---|
| VDD, VSS | supply | 1.8 V (1.62 to 1.98 V) and ground |
| EN | 1.8 V CMOS in | 1 enables core, buffer and divider; 0 leaves the bias mirror's current and the VB string's (about 0.15 mA) |
| IBIAS | current in | 20 uA drawn out of the pin by the chip's reference; the pin sits near VDD - 0.7 V |
| VTUNE | analog in | 0.3 to 1.5 V; frequency falls as VTUNE rises |
| BAND2..0 | 1.8 V CMOS in | bank code; 0 is the highest band, 7 the lowest |
| OUTP, OUTN | analog out | buffer outputs, 100 fF load each |
| DIV16 | 1.8 V CMOS out | VCO / 16 |

Calibration contract: the search compares frequencies at whatever VTUNE holds, so the PLL's loop is open
and VTUNE is held at 0.9 V, settled, from before EN rises until DONE; the loop closes after DONE. The
search ends on the lowest band whose count over the window reaches the target, that is the lowest band at
or above f_target = target x 50 MHz within one count. That is the band nearest f_target or its
neighbour: at ff_hot, target 49, it picks code 1 at 2.529 GHz where code 2 at 2.412 GHz is nearer, which
the specification's one band of error allows.

The logic (rtl/athermaltune_cal.sv): clk_ref, rst_n, en, div_clk (DIV16), target[6:0] (f_target x 20 ns),
force_band and band_in[2:0] (a manual band), band[2:0], done. After en rises it synchronises (2
periods), waits 4, and runs three trials of 20 periods, MSB first, keeping a bit if the count is at or
above the target: 66 periods, 1.32 us. It does not search while force_band is high.

## Layout of the project

- ip/: the blocks, one a file (vco_core with varactor and cap_bank, vco_bias, vco_buffer, div_inv,
  tspc_div2, tspc_div16, tank_inductor) and the macro athermaltune.spice
- layout/: the core's klayout.db script and the script that draws its picture
- crossings/: the crossings configuration (outside signoff/, so CI does not run it) and its table script
- doc/: design notes, the review table, the crossings' record and the layout's picture
- rtl/: the calibration logic
- benches/: the ngspice decks and their measurement scripts
- signoff/: the two configurations (athermaltune, vco_core), the locked limits' copies and the pending list
- tests/: pytest tests of the measurements and the logic; tests/cases/ (inputs the project writes);
  tests/faults/ (deliberate test bugs, as patches)
