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
which holds div_inv alone. The model's figures come from the real-number model (model/): its bank and
varactor terms from schematic blocks with the extracted core's wiring added, C0 and its supply and
amplitude terms from transients of the extracted core at the same corner. The logic's figures come from
Icarus and the stock OpenROAD flow. The figures are from `signoff run signoff/athermaltune.toml` as
`.ci/run` ran it on a clean clone of commit 0782b73 on 2026-12-25 (its spec/values.csv made this table
through doc/values_table.py). Each is the worst of its corner over its `at` points (targets 41 and 49) or
mismatch samples (8, at tt). "not run": the row holds at tt alone; "no corner": the bench runs once,
with no process corner. doc/datasheet.md gives the characteristics with minimum, typical and maximum.

| row | limit | tt | ss_cold | ff_hot | source | bench |
|---|---|---|---|---|---|---|
| band_low | <= 2 GHz | 1.836 | 1.784 | 1.9 | extracted core, schematic rest | bands |
| band_high | >= 2.5 GHz | 2.69 | 2.703 | 2.699 | extracted core, schematic rest | bands |
| band_overlap | >= 30 % | 49.23 | 42.53 | 54.18 | extracted core, schematic rest | bands |
| band_overlap_mismatch | >= 30 % | 49.35 | not run | not run | extracted core, schematic rest | overlap_mm |
| function_typ | <= 1  | 0 | not run | not run | extracted core, schematic rest | top |
| function | <= 1  | 0 | 0 | 0 | extracted core, schematic rest | top |
| calibration_time | <= 1.5 us | 1.347 | 1.347 | 1.347 | extracted core, schematic rest | top |
| supply_current | <= 9 mA | 4.312 | not run | not run | extracted core, schematic rest | top |
| startup_time | <= 50 ns | 17.73 | 38.24 | 14.22 | extracted core, schematic rest | startup |
| divider_startup | <= 100 ns | 26.04 | 46.76 | 22.26 | extracted core, schematic rest | divstart |
| inverter_loop_margin | >= 45 deg | 73.45 | 61.05 | 82.97 | schematic | divloop |
| buffer_swing | >= 400 mV | 1308 | 950.5 | 1524 | extracted core, schematic rest | swing |
| pushing | <= 250 MHz/V | 53.64 | 99.87 | 13.44 | extracted core, schematic rest | pushing |
| model_agreement | <= 2 % | 0.9835 | 0.7825 | 0.946 | model; block runs of schematic blocks with the extracted wiring, core runs of the extracted core | model |
| logic_bench | <= 0  | 0 | no corner | no corner | RTL with the model (Icarus) | logic |
| logic_reset | <= 0  | 0 | no corner | no corner | RTL with the model (Icarus) | logic |
| flow_setup_slack | >= 0 ns | 0.9891 | no corner | no corner | routed logic (OpenROAD) | flow |
| flow_hold_slack | >= 0 ns | 0.1513 | no corner | no corner | routed logic (OpenROAD) | flow |
| flow_violations | <= 0  | 0 | no corner | no corner | routed logic (OpenROAD) | flow |
| phase_noise (stretch) | <= -115 dBc/Hz | -123.5 | -124.2 | -123.4 | extracted core, schematic rest | pnoise |
| ripple_spur (stretch) | <= -30 dBc | -38.97 | -32.51 | -40.13 | model; block runs of schematic blocks with the extracted wiring, core runs of the extracted core | model |
| band_drift | <= 10 MHz | 0.0808 | 0.3867 | 0.0837 | extracted core, schematic rest | top |
| device_voltage | <= 1.98 V | 1.934 | 1.894 | 1.98 | extracted core, schematic rest | swing |
| ripple_spur_transistors | <= -32 dBc | -38.78 | -32.42 | -39.79 | extracted core, schematic rest | model |
| model_overlap | >= 30 % | 48.53 | 42.44 | 53.02 | model; block runs of schematic blocks with the extracted wiring, core runs of the extracted core | model_bands |
| model_params | <= 0.5 % | 2.918e-06 | 2.36e-06 | 4.129e-06 | model; block runs of schematic blocks with the extracted wiring, core runs of the extracted core | model_bands |

band_drift, device_voltage, ripple_spur_transistors, model_overlap and model_params are the project's own
rows. device_voltage is the largest voltage between two terminals of a probed device (the core, the
buffer's followers and div_inv's first inverter) across both EN edges, codes 0 and 7 and both VTUNE
ends (swing). The TSPC divider's devices are not probed by it, and their drain to source exceeds 1.98 V
at tt and ff_hot. The row reads 1.9801 V at ff_hot and stays in signoff/pending: XMRP, the VRB pull-up,
has its gate on the EN pin and its source on VDD (1.98 V), and the EN pin dips 0.15 mV under VSS through
the bench's 50 ohm while div_inv's X1 rings down after EN falls. div_inv's own overstress at EN falling
(1.982 V before, 2.087 V at a crossing) is mended.

startup_time is taken at codes 0 and 7 with VTUNE at 0.9 V; the bench runs no other VTUNE.

Margins over the ranges (this run and `make crossings`, doc/crossings.md, both on the extracted core):

- Frequency plan: band_low is at most 1.900 GHz at the three corners and 1.956 GHz at the five
  crossings, band_high at least 2.690 and 2.599 GHz, and the least overlap 42.5 and 38.7 %, against the
  aims of 1.98 GHz, 2.55 GHz and 35 %. The buffer's swing is at least 950 mVpp at the corners and 909 mVpp
  at the crossings. The least peak a side over the bands is 0.466 V at ss_cold (code 7, VTUNE 1.5 V;
  the records of a `signoff sim` run of bands with the final devices added to the earlier extracted
  core).
- Bias settling: a trial's band moves at most 0.08 / 0.39 / 0.08 MHz (tt / ss_cold / ff_hot) from its
  window in the search to the same code forced after DONE (top, band_drift). The startup bench prints the
  largest change after enable: VBP 13.8 / 24.0 / 14.7 mV and VB 53.1 / 44.8 / 44.1 mV, VB's an early dip of
  about 20 ns that ends long before the first window (VBP rose 77 to 86 mV and VB 123 to 136 mV before).
- Supply ripple: 10 mV of 20 MHz on VDD gives -38.8 / -32.4 / -39.8 dBc on transistors (the worse
  sideband of a spectrum of the tank, model bench, at the ripple codes 1 / 1 / 2 that the bench picked),
  against the row's -32 dBc; the model's spur agrees within 0.20 / 0.09 / 0.34 dB. The static pushing at
  the corner's own supply at the ripple code is 51.5 / 114.4 / 12.7 MHz/V (1.8, 1.62 and 1.98 V), and
  the pushing at 20 MHz 38.4 / 80.1 / 32.8 MHz/V. At 5 and 50 MHz, where it was not fitted, the model
  agrees with the transistors within 1.1 dB at every corner (`make ripple-record`, doc/ripple_record.md).
- Probed devices' voltages at the crossings: met at three; the varactors' gate to channel reaches 2.016
  V at ff, 1.98 V, -40 C and 1.99 V at ff with res and cap high, 1.98 V, 85 C (pending).

The model meets its agreement row with 0.98 / 0.78 / 0.95 % (worst of the 16 band edges), its own band
table keeps 42.4 % of overlap at worst (model_bands), and that table lies within 5e-6 % of the one that
the committed parameter sets in tests/cases give (model_params), which the logic bench reads. The logic
bench runs every target from 36 to 58 at those sets and at +-15 % of every capacitance (3057 checks), and
the flow routes the logic on sky130hd with 0.99 ns of setup and 0.15 ns of hold slack at worst over its
slow and fast corners.

The drawn core (signoff/vco_core.toml, the same CI run): DRC clean in KLayout and Magic, LVS match, 141 x
288 um, and core_startup_time on the merged extracted netlist of 17.7 / 38.2 / 14.2 ns at tt / ss_cold / ff_hot
(SIGNOFF PASS). Its wiring is drawn for the tank's and the tail's currents: each bank unit's branch has
1.71 ohm of wiring a side and each varactor side 0.60 ohm (branch Q of at least 100 at 2.5 GHz), every
DC branch is within the kit's density at 90 C for 5.6 mA of tail current, and extracted TANKP and TANKN
differ by 0.25 fF (doc/design-notes.md, The drawn core). With the varactors' gate poly a varactor side
reaches 2.10 ohm (pending). Planted faults, each caught in that run: the layout fault (the pair's
cross-connection without its via) fails LVS; the bank fault (bit 1 of one unit, in schematic and layout)
fails band_overlap_mismatch and, as a second entry, model_overlap on model_bands; the Rb fault (Rb
returned to VDD) fails its own start-up check; and the inverted compare in the logic fails logic_bench.

Also printed by that run (not rows): band-step settling within 1 MHz (bands, settle_ns) of 10.2 / 5.2 / 12.6 ns at
tt / ss_cold / ff_hot, the tail's running and rest currents (swing: 2.69 and 2.50 mA at tt, 1.76 and 0.90 mA at ss_cold, 3.45 and 4.03 mA at ff_hot), and TANKN over TANKP
amplitude (swing, tank_balance: 0.979 / 0.985 / 0.977). The phase-noise figure is a Leeson estimate from .noise
(pnoise), not a periodic noise analysis.

CI's CPU time (user plus system, as `time` printed it for `.ci/run` on that clone) was 8,262 s (8,173
user, 89 system) against the 9,000 s budget, in 1283 s of wall time on 8 cores. `python3 doc/cpu_table.py
sample` read every process of the run once a second by its working folder, and `doc/cpu_table.py table`
sums them below: pytest, the GDS and the extraction are under "other", the Rb fault's own check and the
faults' builds under "fault copies", and processes shorter than a second are missed (7,932 s sampled in
all). An earlier clean-clone run of commit 703ae9c, with swing at 2 ps and divstart at 2 ps and the
machine also running the crossings and the ripple record, took 9,418 s. A clean-clone run of commit
3e8682d, with the same benches, took 11,953 s (1,866 s of wall time) on a slower machine of 8 cores,
which is over the budget (signoff/pending).

| configuration | check | bench or fault | CPU s |
|---|---|---|---|
| athermaltune | cells |  | 1 |
| athermaltune | faults | bank_bit1_model_overlap | 168 |
| athermaltune | faults | bank_bit1_one_unit | 498 |
| athermaltune | faults | logic_inverted_compare | 125 |
| athermaltune | spec | bands | 1332 |
| athermaltune | spec | divloop | 0 |
| athermaltune | spec | divstart | 217 |
| athermaltune | spec | logic | 124 |
| athermaltune | spec | model | 1639 |
| athermaltune | spec | model_bands | 170 |
| athermaltune | spec | overlap_mm | 535 |
| athermaltune | spec | pnoise | 105 |
| athermaltune | spec | pushing | 414 |
| athermaltune | spec | startup | 241 |
| athermaltune | spec | swing | 572 |
| athermaltune | spec | top | 1312 |
| fault copies |  |  | 119 |
| other |  |  | 105 |
| vco_core | cells |  | 0 |
| vco_core | drc |  | 8 |
| vco_core | faults | layout_pair_contact | 1 |
| vco_core | spec | startup | 244 |
| vco_core.extract.vco_core | cells |  | 1 |
| all sampled | | | 7932 |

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
| IBIAS | current in | 20 uA drawn out of the pin by the chip's reference; the pin sits under VDD by the Vsg at 20 uA of a diode-connected LVT PMOS (XMP0, W 4, L 1) |
| VTUNE | analog in | 0.3 to 1.5 V; frequency falls as VTUNE rises |
| BAND2..0 | 1.8 V CMOS in | bank code; 0 is the highest band, 7 the lowest |
| OUTP, OUTN | analog out | buffer outputs, 100 fF load each |
| DIV16 | 1.8 V CMOS out | VCO / 16 |

Calibration contract: the search compares frequencies at whatever VTUNE holds, so the PLL's loop is open
and VTUNE is held at 0.9 V, settled, from before EN rises until DONE; the loop closes after DONE. The
search ends on the lowest band whose count over the window reaches the target, that is the lowest band at
or above f_target = target x 50 MHz within one count. That is the band nearest f_target or its
neighbour, which the specification's one band of error allows; in the CI run above both targets (41 and
49) ended on the nearest code at every corner. Because a window counts the floor or the ceiling of f x
20 ns, the chosen band can lie up to 50 MHz under f_target at VTUNE 0.9 V, and such a band need not reach
f_target anywhere in VTUNE 0.3 to 1.5 V. The band is chosen for the temperature and supply at
calibration. After a large change of temperature it need not reach f_target, so the search is run again
(EN low, then high).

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
