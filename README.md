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
       | VBP (reservoir   +--->   Rb from VRB: VBP, or VDD with EN low), |
       | on VDD), VBN     |   | LVT pair, varactors (gates AC-coupled), |
       +------------------+   | 3-bit bank biased at VB = VBP / 2,      |
                              | fixed MIMs, EN_CMP charge return        |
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
stays within a device's 1.98 V on either side of the gate. At enable the tail gates fall from VDD into
VBP and the tank's common mode rises into VB through the bank's capacitors; EN_CMP, an inverter on EN,
falls by VDD at the same edge and takes that charge back through 0.82 pF to VBP and 0.83 pF to VB, so
neither bias drifts while the search counts. VBP's reservoir returns to VDD, so above the diode's corner
the tail's gate moves with the supply as its source does.

## Results

Every bench of signoff/athermaltune.toml simulates the drawn core as extracted (capacitance only, from
Magic's netlist with its parallel transistors merged) inside the other blocks' schematics, except divloop,
which holds div_inv alone. The model's figures come from the real-number model (model/) with its
parameters fitted by the model bench to the extracted core at the same corner; the logic's from Icarus
and the stock OpenROAD flow. The figures are from `signoff run signoff/athermaltune.toml` as `.ci/run`
ran it on a clean clone of commit c286246 on 2026-12-25 (its spec/values.csv made this table through
doc/values_table.py). Each is the worst of its corner over its `at` points (targets 41 and 49) or
mismatch samples (8, at tt). "not run": the row holds at tt alone; "no corner": the bench runs once,
with no process corner. doc/datasheet.md gives the characteristics with minimum, typical and maximum.

| row | limit | tt | ss_cold | ff_hot | source | bench |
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
| model_agreement | <= 2 % | 1.46 | 1.203 | 1.353 | model, fitted to the extracted core | model |
| logic_bench | <= 0  | 0 | no corner | no corner | RTL with the model (Icarus) | logic |
| logic_reset | <= 0  | 0 | no corner | no corner | RTL with the model (Icarus) | logic |
| flow_setup_slack | >= 0 ns | 0.9891 | no corner | no corner | routed logic (OpenROAD) | flow |
| flow_hold_slack | >= 0 ns | 0.1513 | no corner | no corner | routed logic (OpenROAD) | flow |
| flow_violations | <= 0  | 0 | no corner | no corner | routed logic (OpenROAD) | flow |
| phase_noise (stretch) | <= -115 dBc/Hz | -123 | -123.5 | -123 | extracted core, schematic rest | pnoise |
| ripple_spur (stretch) | <= -30 dBc | -37.21 | -30.27 | -38.71 | model, fitted to the extracted core | model |
| device_voltage | <= 1.98 V | 1.946 | 1.91 | 1.982 | extracted core, schematic rest | swing |
| model_overlap | >= 30 % | 46.92 | 40.73 | 51.39 | model, fitted to the extracted core | model |

device_voltage is the project's own row: the largest voltage between two terminals of any probed device,
across both EN edges, codes 0 and 7 and both VTUNE ends (swing). At ff_hot it reads 1.982 V and stays in
signoff/pending: the worst there is div_inv's first NMOS, drain to source, as EN falls (its footer node
dips below VSS while X1 is pulled to VDD), and an EN-gated PMOS's gate to source is the 1.98 V supply
itself plus 0.2 mV of the EN pin's undershoot.

The model meets its agreement row with 1.46 / 1.20 / 1.35 % (worst of the 16 band edges, at tt /
ss_cold / ff_hot), and its own band table keeps 40.7 % of overlap at worst (model_overlap, the project's
row). Its ripple spur is -37.2 / -30.3 / -38.7 dBc, beside -37.3 / -30.3 / -38.6 dBc from the extracted
core's own 20 MHz transient; doc/datasheet.md says where the stretch row would miss. The logic bench
runs every target from 36 to 58 at the three corners' parameter sets and at +-15 % of every capacitance
(3057 checks), and the flow routes the logic on sky130hd with 0.99 ns of setup and 0.15 ns of hold slack
at worst over its slow and fast corners.

The drawn core (signoff/vco_core.toml, the same CI run): DRC clean in KLayout and Magic, LVS match, 141 x
282 um, and core_startup_time on Magic's own netlist of 17.0 / 38.9 / 13.0 ns at tt / ss_cold / ff_hot
(SIGNOFF PASS). Planted faults, each caught in that run: the layout fault (the pair's cross-connection
without its via) fails LVS; the bank fault (bit 1 of one unit, in schematic and layout) fails
band_overlap_mismatch and, as a second entry, model_overlap; the Rb fault (Rb returned to VDD) fails its
own start-up check; and the inverted compare in the logic fails logic_bench.

Also printed by that run (not rows): band-step settling within 1 MHz (bands, settle_ns) of 28 / 45 / 45 ns
at tt / ss_cold / ff_hot, where 45 ns is the whole hold of the step from code 2 to 3 at VTUNE 0.3 V, which
had not stayed within 1 MHz by its end; every other step settles within 34 ns, and the 7-to-0 step
(settle_7to0_ns) within 28 / 34 / 19 ns, the tail's running and rest currents (swing: 2.61 and 2.48 mA at tt, 1.66
and 0.89 mA at ss_cold, 3.34 and 3.99 mA at ff_hot), TANKN over TANKP amplitude (swing, tank_balance:
0.960 / 1.038 / 0.961), and VBP's change at enable (startup: a rise of under 1 mV). The varactor's
large-signal range by eq. 6 is 192 fF differential at tt (varactor bench, `signoff sim`, schematic). The
phase-noise figure is a Leeson estimate from .noise (pnoise), not a periodic noise analysis. The crossings
of the ranges are in doc/crossings.md (`make crossings`, extracted core).

CI's wall time, from a second clean-clone run of .ci/run (commit 430f702, the design of the table, with
equal figures): 2254 s on 8 cores, over the 30-minute aim. pytest took 87 s, and the two configurations
ran side by side: athermaltune in 2163 s (the spec check 1499 s, the planted faults 663 s) and vco_core
in 794 s. The first run, with the configurations one after the other, took 2282 s (athermaltune 1705 s,
vco_core 414 s), so the machine's 8 cores are the limit, not the order. The longest runs are bands
(about 850 s a corner), top (450 to 540 s a run) and the model bench (350 s a corner), and the bank
fault's second entry reruns the model bench at every corner.

Rows not met or not built yet stand in signoff/pending with their figure and reason; CI prints that list.
Design failures met on the way are in doc/design-notes.md; the review findings with the test or run for
each are in doc/design_review.rst.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the machine, with ngspice, Icarus Verilog and
ngspice's ivlng library for d_cosim, Magic, Netgen and KLayout for the drawn core, the klayout Python
module in $PYTHON_EXE (default /opt/eda/bin/python3), OpenROAD-flow-scripts in $FLOW_HOME (default
/opt/orfs/flow) with OpenROAD and Yosys for the logic's flow, and the SKY130 kit under $PDK_ROOT.
signoff's last line is the verdict, and only SIGNOFF PASS is signed off: SIGNOFF OPEN means that
everything that failed is on the pending list, which is not a sign-off. The datasheet's plot scripts
use matplotlib, which CI does not need.

## Two commands

On a fresh machine with those tools:

    make top       # the main job: the whole circuit at typical, calibrating itself for targets 41 and 49
    .ci/run        # the tests: installs what it uses, then `make test` (pytest, the GDS, signoff run)

`make bench B=NAME C=CORNER` runs one bench at one corner while designing, `make gds` draws the core into
build/gds/vco_core.gds, `make layout-png` redraws doc/vco_core_layout.png, and `make crossings` runs the
crossings of the specification's ranges outside CI and writes doc/crossings.md. Two records too long for
CI use the model at the three corners' parameter sets in tests/cases/: `make tuning-record` writes every
band's tuning curve in 0.01 V steps (doc/tuning_curves.md), and `make calibration-record` the band that
the search picks for every target from 36 to 58 (doc/calibration.md). `make ripple-record` runs the
model bench's supply runs at 5 and 50 MHz of ripple, where the model was not fitted, and writes
doc/ripple_record.md. `make datasheet-plots RUN=...` redraws the datasheet's plots from a `signoff run`'s
records, and `python3 doc/cpu_table.py` samples a run's CPU time by run folder (see Results).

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
neighbour: at ff_hot, target 49 (2.45 GHz), it picks code 2 at 2.531 GHz where code 3 at 2.410 GHz is
nearer (top bench, CI run), which the specification's one band of error allows.

The logic (rtl/athermaltune_cal.sv): clk_ref, rst_n, en, div_clk (DIV16), target[6:0] (f_target x 20 ns),
force_band and band_in[2:0] (a manual band), band[2:0], done. After en rises it synchronises (2
periods), waits 4, and runs three trials of 20 periods, MSB first, keeping a bit if the count is at or
above the target: 66 periods, 1.32 us. It does not search while force_band is high.

## Layout of the project

- ip/: the blocks, one a file (vco_core with varactor and cap_bank, vco_bias, vco_buffer, div_inv,
  tspc_div2, tspc_div16, tank_inductor) and the macro athermaltune.spice
- layout/: the core's klayout.db script and the script that draws its picture
- crossings/: the crossings configuration (outside signoff/, so CI does not run it) and its table script
- doc/: the datasheet (doc/datasheet.md) with its plots and their scripts, design notes, the review
  table, the records (crossings, tuning curves, calibration, ripple) and the CPU table's sampler
- model/: the real-number model of the macro (athermaltune_model.sv), its tuning-curve record script and
  the ripple record's configuration and table script
- flow/: the stock OpenROAD flow of the logic on sky130hd (config.mk, constraint.sdc, run.py)
- rtl/: the calibration logic
- benches/: the ngspice decks and their measurement scripts, the model bench (model.py with its decks and
  Icarus bench; `--bands` is the model_bands bench, the band table alone) and the logic bench (logic.py,
  logic_tb.sv)
- signoff/: the two configurations (athermaltune, vco_core), the locked limits' copies and the pending list
- tests/: pytest tests of the measurements, the model, the logic and the flow's report reading;
  tests/cases/ (inputs the project writes, and the model's parameter sets from the model bench);
  tests/faults/ (deliberate test bugs, as patches)
