# athermaltune: design notes

Each design failure met while building the IP, with its cause and its fix. Figures are schematic
simulations; each names its bench and corner (runs of `signoff sim`, or `signoff run` in CI).

## Core and tank

- **First core far too high and too weak** (bands bench, tt): 4.1 GHz and 0.2 V peak a side. Cause:
  about 0.3 pF of tank capacitance where the plan needs 0.72 to 1.43 pF, and a standard-threshold tail
  starved by the stack. Fix: LVT tail and VBP diode; varactor to 43 devices a side; bank unit to
  9.8 x 9.8 um a side; a fixed 0.19 pF MIM (XCFIX) across the tank. Bands then 1.88 to 2.78 GHz at tt.
- **Fixed capacitance from MIM spreads with the MIM corners.** The pair's and the varactor's own
  capacitance were about 0.3 pF short of what the top band needs, and the rest had to come from MIM,
  which moves +13.8 % / -12.9 % between cap corners: the top band at tt is therefore set near 2.78 GHz,
  so that the high-MIM corner keeps 2.5 GHz.
- **Varactor bias resistor loaded the tank** (bands, tt): with a coupling capacitor of 3 x the varactor's
  maximum, the 30 ns settling budget forced a 3.1 kohm gate resistor, which loads each tank node directly.
  Fix: coupling of 2 x the maximum (1.6 pF) and 4.2 kohm, seen by the tank as about 9.5 kohm; the
  varactor's range shrinks a little, and overlap is still 56 % at tt.
- **Swing in the lowest band below 0.4 V a side with the tail at 1.3 mA** (bands, tt: 0.30 to 0.35 V at
  code 7). Cause: the inductor's parallel resistance falls as f^2 (about 460 ohm differential at 1.88 GHz
  against 1 kohm at 2.7 GHz) and the pair commutates only about half of the ideal 4/pi x I. Fix: tail to
  16 copies of the VBP diode and the pair to 22.5 / 131 um: 0.41 to 0.48 V a side at tt; the macro's
  supply current was then 3.2 to 3.4 mA at tt (bands), inside the 9 mA limit. (The pair went back to
  15 / 87.5 um for pushing, below, with the tail at 40 copies.)
- **Swing at ss_cold in the lowest band 0.28 V a side** (scratch block transients of code 7 at VTUNE 0.3,
  0.9 and 1.5 V, 50 ns after EN, ss_cold). Cause: the stack leaves the 16-copy tail only about 0.3 V of
  Vsd at 1.62 V and -40 C, where the L 0.35 device is in triode and ran about 1.0 mA. Tried: the pair 1.5 x
  wider (0.35 V a side, more capacitance) and the VBP diode doubled with the tail (0.33 V). Fix: tail and
  its dummy to 32 copies (1:32 to VBP's 100 uA), Rb to 17 kohm (3 Rb (Cc + Cg) still 30 ns), VBP's
  reservoir to 5.6 pF: at least 0.49 V a side at every corner in those runs (later 40 copies, below).
- **The tail's running current is below its rest current** (scratch runs, tt: about 2.1 to 2.5 mA running
  against 3.1 mA at rest), not about twice it as the plan expected (review R4): the gate's swing through
  Cc drives the tail into weak inversion for half of each cycle while the stack, not the mirror ratio,
  sets the rest current.
- **No rest window after the EN edge**: with EN low the PMOS pair holds both tank nodes at VDD, so the
  footer's edge drops them by about 1 V and the oscillation grows within a nanosecond; the swing bench's
  rest-current window vanished at ff_hot. Fix: the swing and startup benches take the rest current from
  a 1.5 ns run with EN held high from the DC point (the enabled core at rest) before the EN-edge runs.
- **Tank amplitudes unequal** (bands, tt): TANKP swings 4 to 16 % more than TANKN, most in the lowest
  band. The tail's gate is fed from TANKN alone, so the tail's current has a component at the carrier
  that the two sides share unequally. A dummy of the tail's gate load on TANKP (XCCD, XMTD) balances the
  capacitance; the 5 % budget is still missed in code 7 (TANKN 7 to 12 % below TANKP at every corner, in
  scratch runs of the 32-copy tail). A tail split in two halves, one gate coupled to each tank node,
  balanced the sides within 0.3 % in the same runs; it departs from the specification's tail coupled to
  one tank node, so it is not taken.

- **The plan sat about 5 % high** (review U9): band_low 2.025 GHz at ss devices with res and cap low,
  1.62 V, -40 C, while band 0 lay wholly above 2.5 GHz. Fix: a fixed MIM of 10.9 x 10.9 um from each tank
  node to VSS (XCFP, XCFN), the bank unit from 10.5 to 10.3 um so that the step stays below the
  varactor's range where the swing shrinks it, and the tail with its copy from 40 to 41 copies to pay
  back the lowest band's swing at ss_cold (bands and startup on the extracted core with the new devices
  added, `signoff sim`): band_low 1.960 GHz at that crossing, overlap 38.7 % at ff, 1.98 V, -40 C (35.0 %
  before), at least 0.466 V peak a side at ss_cold (code 7, VTUNE 1.5 V). Tried: 44 copies, which put the
  varactors' gate to channel at 2.025 V at ff, 1.98 V, -40 C, and 42, which put the pair's peak at 1.98 V
  there.

## Self-biased inverter and divider

- **First inverter too weak at ss_cold**: with pfet_01v8 2/0.15 over nfet_01v8_lvt 1/0.15, X1 swung only
  0.28 to 1.06 V, DCLK 0.77 to 1.55 V, and the divider stopped. Fix: both devices LVT (n 2/0.15,
  p 4/0.35), footer 6 um.
- **Divider miscounted at 3.4 GHz at ss_cold** (106 MHz instead of 212.5 MHz, DCLK peaking at 1.46 V).
  Fix: second inverter from 1/2 um to 1.5/3 um; correct to 3.4 GHz.
- **Dummy load on TANKN did not match**: a bare 2 x 2 um MIM gave 9.2 fF with no loss against TANKP's
  10.65 fF with 45 uS. Fix: a 2.24 um MIM in series with res_high_po 0.35 x 0.6 um: 10.65 fF with 43 uS.
- **The first NMOS overstressed as EN fell** (swing with both EN edges, review U10): 1.982 V drain to
  source at ff_hot and 2.087 V at ff, 1.98 V, -40 C. Cause: the footer's gate edge pulled its bare drain
  node NF 0.14 V under VSS (0.2 V at -40 C) in the same cycle in which X1 rose to VDD, and in steady
  oscillation X1 already overshoots VDD by a few mV through the pair's Miller capacitance while NF sits
  at VSS. Tried: a charge-cancelling NMOS on NF driven from an inverted EN (2.027 V at ff, 1.98 V, -40 C)
  and a 0.2 pF bypass on NF alone (1.990 V there). Fix: the bypass and the footer narrowed from 6 to 1 um,
  so NF rests 15 to 125 mV above VSS (mean about 60 mV) under the inverter's own current: 1.961 V at ff,
  1.98 V, -40 C, 1.910 V at ff devices with res and cap high and 1.893 V at ff_hot (swing, `signoff sim`,
  crossings configuration for the first two), with divider_startup 42.2 ns at ss_cold (41.3 ns before)
  and inverter_loop_margin 73.4 / 61.1 / 83.0 deg at tt / ss_cold / ff_hot.

## Whole-circuit bench and logic

- **ngspice stopped at 967 ns of the top bench** ("timestep too small"): a 10 ps point of the seeded noise
  source fell a rounding error from a clock edge. Fix: the noise grid starts at 3.7 ps, and the bridge
  and d_cosim delays lie off that grid (13.3, 53.7 and 97.3 ps). The same stop at 1.66 us came from two
  BAND_IN pulse edges a rounding error apart; they are staggered by 1.3 and 6.1 ps.
- **top.py refused a run** because done at 1.367 us left under 100 ns of supply current before forcing.
  Fix: forcing starts at 1.50 us and the run ends at 1.91 us.
- **`force` is a reserved word of Verilog**: the logic's port is force_band.
- **Icarus 13's $isunknown on a concatenation returned 1 for known values**: the logic's test checks for
  X with a reduction XOR compared by `===` to 1'bx.

## Planted faults

- **The Rb-to-VDD fault is no catch for signoff's fault check**: the core never starts, and the startup
  bench refuses a figure by design (review R8), which the check counts as an error, not a fail (CI run:
  "no item of spec:startup_time went from pass to fail"). Every measurement here refuses a dead core, so
  no row can turn it into a failing figure. It stays a [[fault]] with a 'tool:' row in signoff/pending,
  and tests/test_fault_rb.py applies it to a copy and requires the startup bench's refusal.

## Buffer

- **Buffer sinks on VBN moved VBP at enable**: their channel charge moved VBN by about 90 mV for tens of
  ns, and VBP by about 170 mV. Fix: a local mirror chain, so VBN carries only two copies' gates and
  settles within about 1 ns.

## Supply pushing at ss_cold (row pushing, limit 250 MHz/V)

- **Attempt 1, the design as it stands** (pushing bench, full `signoff run` on the schematic): 103 MHz/V
  at tt, 35 MHz/V at ff_hot, 426 MHz/V at ss_cold, all in code 0. At ss_cold the tail sits in triode, so
  the swing follows the supply: 1.22 to 1.64 V peak differential from 1.71 to 1.89 V (34 %, against 13 %
  at tt), and the frequency falls 77 MHz with it: about 35 fF more effective capacitance at the larger
  swing. The varactor's well at VDD gives about 0.25 x the tuning gain, about 100 MHz/V, at every corner.
- **Attempt 2, varactor coupling 1.0 pF instead of 1.6 pF** (22 x 22 um, gate resistor 5.5 kohm; pushing
  at ss_cold by `signoff sim`, scratch copy of ip/): 438 MHz/V. A smaller share of the varactor in the
  tank did not help: the varactor is not the swing-to-frequency path. The pair's capacitance is: the
  PMOS pair's gates (131 x 0.35 um each) spend more of each cycle in triode at the larger swing, where
  their gate-drain capacitance, counted four times by the cross-connection, grows.
- **Attempt 3, the pair back to W 15 / 87.5 um** (NMOS W/L 100, PMOS 2.5 x; XCFIX to 11 x 11 um to keep
  the bands; scratch runs by `signoff sim`): 229 MHz/V at ss_cold, met, but the lowest band's swing at
  ss_cold fell to 0.395 V on TANKP (startup bench: no figure, under the 0.4 V that review R8 asks).
- **Attempt 4, as attempt 3 with the tail at 40 copies** (Rb 16 kohm, VBP reservoir 6.3 pF): 202 MHz/V at
  ss_cold and 0.43 to 0.45 V a side in code 7 at ss_cold (t90 11.8 ns). Taken; every corner's figures
  are in README.md.

## Band memory (the code before a code)

- **A forced code's frequency depended on the code before it** (top at tt: code 0 read 2.6471 GHz after
  code 5 and 2.6538 GHz after code 1). Cause: VBP. Its diode (pfet_01v8_lvt 3/0.35 at 100 uA) has a gm
  of only 0.31 mS, so with the 6.3 pF reservoir VBP settles with a time constant of 20 ns (block run of
  vco_bias at tt, 20 uA drawn from VBP for 10 ns). A bank step draws charge from VBP through the bias
  inverters, which charge the switched-off units' inner nodes up to VBP, and VBP also sets the tail's gate
  bias and so the amplitude. In a scratch run at tt (code 1 held to 100 ns after enable, then code 0), VBP
  crept from 0.789 to 0.821 V between 140 and 390 ns and the frequency with it, from 2.6651 to 2.6697 GHz:
  about 0.15 MHz per mV of VBP, so 1 MHz needs VBP within about 7 mV. The bands bench now ends each
  transient with the step from code 7 to code 0 (every unit off at once) and prints settle_7to0_ns.
- Not mended: a faster VBP needs a wider or hotter diode, which moves the tail's bias and every row with
  it, or a separate bias for the bank's off level, which costs current and area. The logic's 40 ns before
  each window is enough at its 50 MHz count step; a finer search would need one of the two.

## Time steps

- **CI time.** The top bench at tt with its maximum step at 2 ps and at 5 ps (`signoff sim` of the
  schematic, targets 41 and 49): cal_error_bands 0 and cal_time_us 1.34711 in all four runs; idd_ma 3.9849
  against 3.9850 (target 41) and 3.7922 against 3.7914 (target 49); the forced codes' frequencies read 0.5
  to 1.4 MHz lower at 5 ps (0.03 to 0.05 %), against band steps of 60 to 150 MHz and a 50 MHz count. Wall
  time 12.1 min at 2 ps and 5.4 min at 5 ps, four runs sharing the machine. The top bench keeps 5 ps.
- **bands and overlap_mm at a longer step** (`signoff sim` at tt on the extracted core, 2.5 ps against
  5 ps, all four runs sharing the machine with 18 ngspice processes). bands: band edges within 0.3 MHz
  and overlap 47.254 against 47.244 %, but settle_ns read 28.36 ns at 2.5 ps (28.36 ns in CI at 2 ps)
  and 44.99 ns at 5 ps, where a step no longer stayed within 1 MHz. A 5 ps step moves a frequency by
  about 0.03 %, which is the 1 MHz of the settling figure, so bands takes 2.5 ps. overlap_mm: 47.055 to
  47.375 % at 2.5 ps and 47.061 to 47.382 % at 5 ps.
- **CI over its CPU budget** (review U12, U17): a rehearsal of .ci/run on a clean clone of the merged
  design took 11,422 s of CPU (user and system) with bands cut short by its 20-minute limit on a loaded
  machine, against 9,000 s. The largest were top (2,515 s), bands (about 1,000 s a corner), the model
  bench (1,928 s) and overlap_mm with its fault's rerun (1,331 s). Steps were lengthened where a run at
  both steps gave the same figures (`signoff sim` on the same core):
  - top at 10 ps against 5 ps (tt, target 41): cal_error_bands 0 and cal_time_us 1.3471 in both, idd_ma
    4.3117 against 4.3128, drift_mhz 0.088 in both, the forced codes 2 to 4 MHz lower (0.1 %) against
    50 MHz counts; 228 s of CPU against 372 s.
  - startup at 5 ps against 2 ps (ss_cold): t90_ns 38.24 against 37.98, the same rest current and
    excursions; 94 s against 140 s.
  - overlap_mm at 10 ps against 5 ps (tt, 8 samples): 49.354 to 49.743 % against 49.336 to 49.724 %;
    659 s against 731 s, since the noise source's 10 ps grid already sets most time points.
  - bands at 2.5 ps (above), and 80 ns instead of 120 ns after the 7-to-0 step, which settles within
    14 to 34 ns.
  - The first CI run with these steps took 9,418 s of CPU, so two more were taken from runs at both
    steps: swing at 2.5 ps against 2 ps (vpp_mv 1308 and 1524.5, dev_max_v 1.9343 and 1.9801 V at tt and
    ff_hot, equal to the last digit but one; 188 s against 251 s a corner) and divstart at 5 ps against
    2 ps (t_ns 46.762 against 46.757 at ss_cold; 73 s against 126 s).
  - Not taken: the model's core and edge runs at 10 ps (582 s against 594 s at tt, the same figures) and
    pushing at 10 ps (138 s against 151 s): too little gained. pushing and pnoise run at 5 ps (pushing
    64.949 against 64.8 MHz/V at 2 ps, pnoise -123.005 against -123.0 dBc/Hz, tt, the old core).
  - The bank fault's model entry runs model_bands, the band table alone (about 65 s a corner against
    about 590 s for the whole model bench), and vco_core.toml simulates the merged netlist.

## Disabled state and device voltages

- **The EN step overstressed the AC-coupled gates** (swing, ff_hot: varactor gate to channel 2.49 V).
  With the footer under the NMOS pair off, the tank rested at VDD and fell about 1.4 V at enable; every
  coupled node followed. Fix: the footer is gone, and EN turns the tail off instead. Rb and its copy return
  to VRB, which XMRN passes from VBP while EN is high and XMRP pulls to VDD while EN is low, so the tail
  gate rises to VDD and the tank rests where the NMOS pair's leakage meets the tail's (0.375 V at tt,
  0.454 V at ff_hot): the step at either edge is a few hundred mV. XMRN is an NMOS because a PMOS pass
  from VBP measured 12 Mohm at ss_cold, where VBP sits at 0.55 V.
- **Start-up at ss_cold slowed to 49.4 ns** (startup, ss_cold, code 7, Rb 16 kohm) once the tail had to
  wait for its gate to fall from VDD through Rb. Fix: Rb to 8 kohm (still 23 x the tank's single-ended
  0.35 kohm): 41.8 ns.
- **The steady swing overstresses devices too** (swing with both EN edges, attempt 1 of the
  device-voltage row): dev_max_v 1.993 V at tt, 1.945 V at ss_cold, 2.193 V at ff_hot. At ff_hot the
  voltage-limited tank swings about 0.9 V peak a side in code 0: the varactors' gates reach 2.02 V to
  VTUNE at 1.5 V, an on bank switch's gate 2.08 V to its inner nodes (2.19 V when the common mode falls at
  EN falling), an off switch's 2.04 to 2.12 V. A diode clamp from VRB onto the tail gates, meant to limit
  the amplitude, changed nothing (vpp_mv 1451 at ff_hot before and after) and was removed.
- **Attempt 2** (swing with both EN edges, schematic): the bank's switches on one bias VB = 0.6 x VBP in
  both states, so the inner nodes sit mid-way between the gate's two levels, switches to 2 x 15 um to keep
  the on-resistance, and the varactors' gates biased near 0.12 V by a divider: dev_max_v 2.007 V at ff_hot.
  The worst was then XMRN/XMRP's gate to VRB: a BAND step while EN is low kicks the tank and both tail
  gates, and through Rb lifted VRB 27 mV above VDD.
- **Attempt 3**: VB = 0.5 x VBP from a string of ten 8 kohm units with a 6.3 pF reservoir, 2 pF from VRB to
  VBP, XMRN W 12 (it also empties that capacitor at enable), VBP's reservoir 12.5 pF. The bank inverters
  are gone, so a band step moves no bias charge (settle_7to0_ns 27 ns at tt, from 100 ns). A shared tap
  for the varactors' gate bias was rejected: an EN step puts about 1.4 pC into it, which would have held
  the frequency off for over 100 ns; each gate has its own divider, run from a buffered EN so that the
  macro draws nothing there with EN low. dev_max_v 1.918 V at tt, 1.875 V at ss_cold and 1.9802 V at
  ff_hot (swing, schematic). At ff_hot the last 0.2 mV is XMRP's gate to source: its source is VDD (1.98 V)
  and its gate is the EN pin, which undershoots by 0.16 mV at EN falling through the bench's 50 ohm.
  Every other probed device stays at or under 1.96 V.

- **Bias charge at enable** (review U6, U15; 600 ns scratch runs of the core): the tail gates fall 1.09 to
  1.21 V from VDD into VBP, which rose 76 to 83 mV, and the tank's common mode rises 0.45 to 0.47 V and
  reaches VB through the bank's 14 capacitors, which rose 125 to 136 mV and relaxed over about 300 ns, so
  a band drifted while the search counted (1.65 MHz at tt, target 41, top). Fix: an inverter from EN
  drives EN_CMP, which falls by VDD at the same edge and takes an equal charge back through 0.82 pF to
  VBP (XCQP) and 0.83 pF to VB (XCQB). VBP is then within 1 mV from 40 ns after enable; VB keeps +7.6 mV
  at ss_cold and -19 mV at ff_hot, since the returned charge follows VDD, and dips 46 to 54 mV for about
  20 ns because EN_CMP falls before the common mode rises, long before the first window. Tried: the
  capacitor on VRB instead of VBP, which returns only VBP x C since VRB falls with the tail gates (VBP
  still rose 45 mV at tt), and an inverter at L 0.5, too slow.
- **VBP's reservoir to VDD** (review U11, U14): above the diode's corner the tail's gate now moves with
  the supply as its source does. Start-up, both EN edges and VB = VBP / 2 were run with it (startup at
  tt, ss_cold and ff_hot, swing at ff_hot and at the crossings).
- **Varactor gate to channel at ff, 1.98 V, -40 C** (swing, crossings configuration): 2.019 V at EN
  falling, VTUNE 1.5 V, on the old core and the new (2.022 V before). Tried: the gates' bias raised to
  0.11 x EN_BUF (XRGP, XRGN at l 8.5), which brought it under 1.98 V but cut the overlap there to 30.2 %.
  Withdrawn; the figure stays in signoff/pending.

## The drawn core

- **Tank wiring four times the budget** (first layout, pex): TANKP and TANKN each carried 280 fF of
  wiring, about 135 fF differential against the plan's 50 fF for buffer and wiring, and at ss_cold the
  lowest band's swing fell to 0.38 V a side, under the 0.4 V that start-up needs. Most of it was metal 4 of
  the straps lying over the capacitors' bottom plates (70 fF on each varactor coupling MIM). Fix: every
  tank capacitor sits just outside its strap and is reached by a short metal-4 finger, and the straps are
  8 um instead of 13 um (0.35 ohm end to end against the coil's 7 ohm): 122 fF a side. XCFIX (0.25 pF) left
  the core to give back the rest.
- **A via4 over a MIM's via3 left the top plate floating** in Magic's extraction, and LVS failed. Every
  tank MIM now lies outside the straps and is reached by a met4 finger, so no via4 sits over a MIM and
  the straps carry no keep-out.
- **Magic counts metal 4 over a MIM's own area** as capacitance to the bottom plate (about 0.09 fF/um2),
  on top of the MIM model; the cap layer shields it in silicon. Keeping metal 4 off the plates removed it.
- **The extracted core simulated four times slower than the schematic** (startup at ss_cold: 428 s against
  108 s): Magic writes each of the 266 fingers and copies as its own transistor, where the schematic has 26
  instances with m=. layout/merge_parallel.py writes the same netlist with parallel transistors (same
  model, nets, w and l) as one m= instance and their junction areas shared out; the benches of
  signoff/athermaltune.toml simulate that netlist (`extracted`, which signoff matches against the
  schematic), while signoff/vco_core.toml keeps Magic's own. Startup at ss_cold on both: final amplitude
  0.9597 against 0.9595 V peak differential, 130 s against 428 s.
- **The extracted bands sat too high once XCFIX was gone** (bands on the extracted core, bank unit 9.8 um):
  f_low 2.036 GHz at ff_hot, over the 2.0 GHz row, with the top band at 3.0 GHz. Adding capacitance at
  the bottom costs swing at ss_cold, where the lowest band is weakest: with a 10.8 um unit the code-7
  swing at ss_cold fell to 0.34 V a side (startup, Magic's netlist), under the 0.4 V that start-up needs.
  Fix: the bank unit to 10.5 um and VBP's diode to W 2 against the tail copy's 3, which lowers VBP and
  gives the tail, in triode at ss_cold, more current: f_low 1.964 GHz at ff_hot (bands), 0.967 V peak
  differential in code 7 at ss_cold with t90 36.2 ns (startup), pushing 128 MHz/V at ss_cold (all on the
  extracted core, scratch runs of `signoff sim`). A diode of W 1.5 gave more swing but put the varactors'
  gate to channel at 1.985 V at ff_hot.
- **Not understood yet**: in the CI run on the extracted core, the step from code 2 to code 3 at VTUNE
  0.3 V did not stay within 1 MHz of its final frequency within its 45 ns hold at ss_cold and ff_hot
  (bands, settle_ns 45 ns), where every other step settles within 34 ns. Nothing beyond the bench's own
  8-period frequency was looked at; the logic's count step is 50 MHz, so calibration (function) is met.
- **VB still moves after enable** (model bench, code-0 core runs on the extracted core): the bank's bias
  returns to its rest level with a time constant of 250 to 360 ns after EN rises, so C0 is taken at 80 to
  100 ns while VB is still settling, and the first windows of a calibration see a bank that is still
  drifting. Mended in the next round: the enable charge is returned through EN_CMP (Disabled state and
  device voltages), and the model's static runs start with EN high from the operating point (Model).
  In the CI run with those changes settle_ns was 10.2 / 5.2 / 12.6 ns at tt / ss_cold / ff_hot, though
  three crossings still read the whole 45 ns hold (doc/crossings.md).

- **Tank branches through 11 ohm of met2** (review U1, first drawn core): the bank units' and the
  varactor coupling MIMs' bottom plates had their lips on the outer edge, reached through 0.5 x 42.5 um
  and 0.45 x 41.7 um of met2, and one unit's wiring alone had Q 26 at 2.5 GHz. Fix: each tank MIM has
  its lip on the inner edge, the plate's full height on met3, with two via3 columns under a short met4
  finger from the strap on the same edge; the plate node runs on met2 to the switch, narrow (2.5 um)
  under the strap and the trunks (3.5 um), whose coupling it would otherwise add, and the row's height
  beside the switch. The varactor gate rails are doubled on met2 and fed by a met2 band the rails' span
  tall. Hand calculation below: 1.71 ohm a bank unit's side and 1.04 ohm a varactor side.
- **Tail current through single vias** (review U2): one via2 a side from the tail to the pair, four via1
  on each NMOS drain and 0.5 um drain spines, against the kit's 0.48 mA a via2, 0.29 mA a via1 and
  2.8 mA/um of met2 at 90 C. Sized now for 5.6 mA (4 mA at ff_hot and 40 % more): table below. The NMOS
  strips carry 1.4 mA each, more than a bus band's via1 can take in a 3.75 um finger, so each strip has
  via1 its full length; VSS strips leave both ways over the gate rails to met2 buses on the tap ring,
  and drain strips climb through via2 to a met3 bus each, which reaches over its gate rail.
- **The bank switch loaded SP more than SN** (review U3): its strips ran SP SN SP SN SP, 8.78 um2 of
  junction against 5.85. Five fingers of 6 um now give each node three strips and 7.02 um2, and every
  trunk crosses every unit (EN, VBP and BAND2..0 run on to the bank's top), since the trunks that
  stopped early crossed only SN: the top unit's SP carried 1.6 fF more before.
- **Extra coupling on the tank from the new plate nodes**: the first redraw put TANKP at 140 fF, from
  met4 fingers the plate's full height over the lip and the cap layer (which Magic counts as plate to
  plate) and from met2 under the strap. Fingers 5 um and 10 um tall, the plate nodes narrow under the
  strap, and straps of 6.5 um instead of 8 (0.49 ohm end to end over 180 um, against 0.40) brought
  TANKP and TANKN to 123.3 and 123.0 fF, against 123.7 and 123.1 fF before (sums of the capacitors on
  each net in Magic's netlist, build/extracted/vco_core.spice). XCFP and XCFN then add their own
  wiring: 125.5 and 125.3 fF in the final core. The plate nodes carry 25.5 to 25.8 fF each, against
  about 20 fF before; an off unit shows about three quarters of that on the tank.
- **Symmetry in every code** (final core, same sums): TANKP carries 0.25 fF more wiring than TANKN, and
  each unit's SN 0.13 to 0.16 fF more than its SP, 1.02 fF over the seven units. With every unit off
  (code 0) the plate nodes reach the tank through their MIMs at about 0.74 of their value, so the tank
  nodes differ by about 0.5 fF there and by 0.25 fF with every unit on (code 7).
- **The circuit's changes drawn** (core-changes.md): the tail and its copy are 44 copies in two rows of
  eleven units, whose gate spines moved out to 16 um clear of the wider rows; XCFP and XCFN take the
  bank column's middle slot, where the dummy unit was, so each bit's centroid stays the column's, and
  their bottom plates meet across the axis on 5 um of met2 tied to both VSS trunks; EN_CMP's inverter
  is a slice above EN's switch with its own trunk down to XCQP and XCQB, which sit right of XCRB (XCQP's
  top plate meets VBP at XCRB's lip, XCQB's the right VB line over met4). The core is 141 x 288 um.
  On it (extracted, `signoff sim`, the other blocks as on this branch): startup at ss_cold t90 36.8 ns
  with 0.91 mA of rest current, at ff_hot 12.8 ns; bands at tt 1.835 to 2.683 GHz with 49.7 % of
  overlap; swing at ss_cold 954 mV with dev_max_v 1.900 V and tank_balance 0.986. On Magic's own
  netlist (signoff/vco_core.toml) startup at ss_cold takes 34.1 ns.
- **Ports under the reservoirs** (review U4): every port of vco_core now leaves on met4 from its trunk to
  the cell's side over the control slices (VDD and VSS on both sides, 3 um wide), and TANKP and TANKN
  are labelled on the pads' met4 at the top edge.
- **Varactor gates contacted at one end** (review U1 and U16, second round): each 5/0.5 um finger had
  one licon at one end of its gate, 152 ohm plus a third of the gate's 482 ohm, about 7.3 ohm a side
  over 43 fingers, five times what a varactor side may carry, and the model cannot show it (rgatemod =
  0). Fix: each row now holds one net (GP above, GN below, the GN row being the GP row turned through
  180 degrees), and a poly bar along each end of a row joins every gate, with two rows of 97 licons
  under li, two rows of mcons and a met1 and met2 rail 2.35 um wide out to the net's spine. The gates'
  part falls to 1.50 ohm a side and the side to 2.10 ohm with its wiring (table below), 0.6 ohm over
  the 1.5 ohm (Q about 71 at 2.5 GHz). ABBA rows cannot take a bar, since both nets' gates end at every
  row edge: a first redraw kept them, with both nets' heads at each end (a met2 rail past one net's
  heads, the other net rising on met1 to a rail beyond), and put 35 fF between xvar_gp and xvar_gn
  (60 fF where the met2 rail also lay over the met1 one). A third licon row would take about 0.08 ohm
  off a side and added 1.9 fF to each gate node, so the bars keep two. A gradient along y now reaches
  the two sides differently over the 12 um between the rows' centres, which the ABBA rows cancelled.
- **The varactors' redraw in the extraction** (Magic's netlist, sums of its capacitors on each net):
  TANKP and TANKN carry 125.64 and 125.39 fF, against 125.53 and 125.28 fF before, and xvar_gp and
  xvar_gn 93.25 and 93.22 fF, against 82.39 and 81.89 fF, of which 1.91 fF lies between the two (6.35 fF
  before). The bars and the rails over the well add about 10 fF a node to VDD; seen differentially, with
  the coupling between the nodes counted twice, each gate node carries about 6.4 fF more than before.
  Both spines run to the top of GP's row: with GN's spine stopping at its own row, GP's longer one
  under the VSS trunk put 1.2 fF more on xvar_gp than on xvar_gn. On the extracted core with the
  44-copy tail (`signoff sim`, the other blocks as on this branch) the redraw moved bands at tt from
  1.8351 to 2.6835 GHz with 49.71 % of overlap to 1.8342 to 2.6790 GHz with 49.40 %, and startup at
  ss_cold took 37.0 ns.
- **The circuit's later changes drawn** (core-changes.md, 15:37 to 16:01): the tail and its copy are
  41 copies in two rows of ten two-finger units, and the odd finger a side ends a row, a tail finger
  the first (the row's outer strip is then its drain, and the dummy beside it sits on PS) and a copy
  finger the second. XRGP and XRGN went to 8.5 um and back to 4.7 um. Extracted tg and tgd carry 35.24
  and 35.10 fF (36.71 and 36.37 fF with 44 copies), TANKP and TANKN 125.64 and 125.40 fF. On the final
  core (extracted, `signoff sim`, the other blocks as on this branch): startup at ss_cold t90 38.5 ns
  with 0.90 mA of rest current, and bands at tt 1.8361 to 2.6836 GHz with 49.55 % of overlap.

- **EN picked up the tank's swing** (CI rehearsal of main, device_voltage at ff_hot 1.9833 V): XMRP's
  gate, on the EN pin, stood 3.3 mV over its source at VDD, where the previous layout gave 0.2 mV. EN's
  trunk ran the bank's full height so that SP and SN crossed equal trunks, and in Magic's netlist it
  held 0.65 fF to every unit's SP and none to its SN (4.57 fF in all). The plate nodes swing about
  2 Vpp at 2 to 2.7 GHz, so about 70 uA ran into EN and its 50 ohm source as the tank rang down after EN
  fell. Fix: EN's trunk runs on met4 from its first rail to its last, below the bank, and a VSS strip
  takes its place over the bank, tied to each unit's ring. EN_BUF, VRB, BAND2..0 and the VSS strip rise
  to 0.4 um of met4 over the bank (VTUNE, VBP and the supplies stay on met3), and each unit's gate rail
  runs as far to the left, open there, as to its trunk on the right. The EN port's stub moved up 6.5 um,
  away from VTUNE's. In Magic's netlist, before and after:

| coupling | before | after |
|---|---|---|
| EN to any node with the tank's swing | 0.65 fF to each SP, 4.57 fF in all | none |
| EN to vrb, to VTUNE | 11.29, 13.93 fF | 1.26, 1.34 fF |
| EN_BUF to the plate nodes | 0.81 to 0.88 fF each SP, 5.87 fF in all | 0.26 to 0.34 fF each SP, 2.04 fF in all |
| BAND2..0 to other units' plate nodes | 0.63 to 0.81 fF each SN | 0.28 fF at most |
| BAND2..0 to their own units, SN less SP | 0.87 to 1.04 fF | 0.21 to 0.34 fF |
| EN_INV, EN_CMP to the plate nodes | none | none |
| each unit's SP, SN | 25.54 to 25.62, 25.69 to 25.77 fF | 24.26 to 24.32, 24.26 to 24.34 fF |
| TANKP, TANKN | 125.64, 125.40 fF | 125.64, 125.40 fF |

  Each plate node lost about 1.3 fF with the met4 crossings, which raises the top band slightly.
  On the final extracted core (swing at ff_hot, `signoff sim`) XMRP's gate stands 1.9801 V from its
  source, EN 0.15 mV under VSS 1.1 ns after it falls at code 0, and dev_max_v is 1.9801 V, still over
  the 1.98 V row. The rest comes from outside the core, through div_inv's EN-gated XMPU and XMNF, whose
  drains (X1 and NF) carry the divider's input swing: with div_inv alone on an EN pin of its own (a
  copy of that deck to 80 ns) the core's EN stays above 0 V (lowest 0.011 mV), while with the buffer on
  its own pin it still falls to 0.16 mV under.

### Branch resistance at 2.5 GHz

The kit's values are from libs.tech/magic/sky130A.tech: 48.2 ohm/sq for poly, 12.8 for li, 0.125 for met1
and met2, 0.047 for met3 and met4, 0.029 for met5, and 152, 9.3, 4.5, 3.41, 3.41 and 0.38 ohm for a poly
licon, an mcon, via1, via2, via3 and via4.
A bank unit's side is 220 fF (289 ohm), and Q of 100 needs 2.9 ohm at most; a varactor side needs
1.5 ohm at most.

| bank unit side | drawn | ohm |
|---|---|---|
| met4 finger, strap to via3 | 2.4 um long, 5 um wide | 0.02 |
| via3 onto the top plate | 22 | 0.16 |
| via2 from the plate's lip | 25 in a 0.5 um lip, 7 of them under the node's met2, the rest reached along the lip | 0.19 |
| met2 to the switch | 7.0 um at 2.5 um, 15.7 um at 3.5 um, 6.9 um at 5.0 um: 8.7 squares | 1.08 |
| bus in the row, via1 onto three strips | 21 via1 | 0.26 |
| total | | 1.71 (Q 169) |

XCFP and XCFN (about 0.24 pF, 265 ohm, so 2.65 ohm at most) are reached the same way, with 22 via3 and
26 via2 (6 under the node's met2), and their plate node runs 7.0 um at 2.5 um under the strap and
24.5 um at 5 um to the axis, where the differential current returns: 1.33 ohm a side (Q 199).

| varactor side | drawn | ohm |
|---|---|---|
| met4 finger | 2.4 um long, 10 um wide | 0.01 |
| via3 | 48 | 0.07 |
| via2 from the lip | 69, 19 under the node's met2 | 0.12 |
| met2 to the gate spine | 8.0 um at 7.7 um under the strap, 4.6 um at 10 um | 0.19 |
| two gate rails, met1 with met2, 2.35 um, fed from one end | 33.5 um of gates, a third of the end-to-end value, plus a 2.6 um lead from the band: 0.37 ohm each, each carrying half | 0.18 |
| mcons onto the two bars | 184 a bar | 0.03 |
| wiring | | 0.60 |
| gates' poly, contacted at both ends | 482 ohm a finger, a twelfth of it seen, over 43 | 0.93 |
| gates' licons | 2.26 a row for each finger and end (67.4 ohm a row), behind 10 and 21 ohm of the bar's poly: 48 ohm an end, 24 ohm both | 0.56 |
| total | | 2.10 |

With one licon at one end of each gate (the first two drawn cores) a finger had 152 ohm plus a third of
482 ohm, 7.27 ohm a side, and the side 8.3 ohm with its wiring of 1.04 ohm.
A via row along a 0.5 um met2 lip is a ladder of 0.25 ohm/um and 3.41 ohm a via every 0.4 um, which
reaches about 2.3 um either side of the node's met2. The side misses 1.5 ohm by 0.6 ohm, and the poly of
the gates is most of it: fingers of W 2.5 um, 86 a side (the same gate area and capacitance), would bring
the gates' part to about 0.5 ohm and the side to about 1.1 ohm. The circuit keeps 43 x 5/0.5 um, on which
its runs were made. The bank switch's 51 diffusion contacts a side add about 3.6 ohm (185 ohm each).

### Direct current at 90 C

Limits from the kit's technology LEF (sky130_fd_sc_hd__nom.tlef, Iavg_max at Tj = 90 C): 2.8 mA/um for
met1 and met2, 6.8 mA/um for met3 and met4; 0.36, 0.29, 0.48, 0.48 mA for an mcon, via1, via2 and via3.
The tail's current is taken as 5.6 mA, 2.8 mA a side (the final core's rest current at ff_hot is
4.16 mA, startup at ff_hot on the extracted core), and every branch over 0.1 mA is listed.

| branch | mA | drawn | limit, mA |
|---|---|---|---|
| VDD or VSS port, either side alone | 5.6 | met4 3 um; 21 (VDD) and 28 (VSS) via3 | 20.4; 10.1 and 13.4 |
| VDD trunk, VSS trunk (met3) | 5.6 | 1.6 um, 2 um | 10.9, 13.6 |
| tail row's VDD wire to a trunk | 1.4 | met2 1.7 um, 9 via2 | 4.8, 4.3 |
| tail row's VDD and PS buses | 1.4 | met2 0.93 um | 2.6 |
| tail row's PS to its riser | 1.4 | 7 via2 | 3.4 |
| tail or PMOS strip | 0.28 | 2 via1 (PMOS drain strips 3) | 0.58 (0.87) |
| PS riser | 2.8 | met3 0.8 um | 5.4 |
| PMOS PS bus to its riser | 2.8 | 7 via2 | 3.4 |
| PMOS PS bus, either way from a riser | 1.4 | met2 0.79 um | 2.2 |
| PMOS drain bus | 2.8 | met2 1.2 um | 3.4 |
| drain spine, NMOS drain path | 2.8 | met2 1.1 um | 3.1 |
| NMOS strip (drain or VSS) | 1.4 | 9 via1, 9 mcon | 2.6, 3.2 |
| NMOS drain strip to its met3 bus | 1.4 | 4 via2 (8 a side, 2.8 mA) | 1.9 (3.8) |
| NMOS drain bus down to met2 | 2.8 | 20 via2 | 9.6 |
| NMOS VSS strip's met2, each way | 0.7 | 0.29 um | 0.81 |
| NMOS VSS buses and their joins | 2.8, 1.4 | met2 1.2 um under, 0.85 um over, joins 1 um | 3.4, 2.4, 2.8 |
| VSS bus to a trunk | 2.8 | 8 via2 | 3.8 |

## Model

- **The first model read 2.31 % off at tt** (model bench, `signoff sim`, worst of the 16 band edges, over
  the 2 % row). Cause: the bank's and the varactor's block runs used their schematics alone, without
  the extracted core's wiring on the varactor gates (about 62 fF a side) and on the bank units' inner
  nodes, which C0 cannot hold because it changes with the code and with VTUNE. Fix: the block runs read
  those capacitors from the extracted netlist and add them, each bit's share spread over its units. The
  worst edge is then 1.46 / 1.20 / 1.35 % at tt / ss_cold / ff_hot.
- **Eq. 6 overstates a capacitance that changes within a cycle**: rms(i) / rms(dv/dt) weighs the peaks of
  the current. At 0.9 V it gives 165.5 fF for the varactor where the current's fundamental gives 154.0 fF,
  so the model reads 0.7 to 1.5 % high at nearly every edge (worst at code 0 and VTUNE 0.3 V). A
  capacitance from the fundamental gave a worst edge of 0.63 % on the same tt records. We keep eq. 6,
  the topology reference's definition, since the row is met with it.
- **No first-order corner fitted the supply term at ss_cold** (first model bench): the pushing at 20 MHz
  (122 MHz/V) lagged a static pushing of 132 MHz/V by more than a single pole allows, and the bench fell
  back on VB's relaxation for the corner. Cause: the static term came from code-0 runs at 1.71 and 1.89 V
  read 80 to 100 ns after EN, while VB was still about 114 mV high (52 fF/V at ss_cold). Fix: two static
  runs at the ripple code, 0.03 V either side of the corner's own supply and inside 1.62 to 1.98 V, that
  start from the operating point with EN high, so VB moves only about 22 mV as the tank starts (88 fF/V
  at ss_cold). A first-order corner then fits at every corner. Pushing read in windows at 40, 70, 120
  and 200 ns gave 117.1, 118.5, 119.1 and 119.6 MHz/V at ss_cold, so the bench's window reads about
  1 % low.
- **The model's spur read better than the transistors' at ss_cold** (-30.3 against -28.99 dBc, model
  bench, old circuit). Cause: the model carried FM only, while the tank's AM (113 %/V at 20 MHz) adds
  on one side. Fix: the output amplitude follows the supply with a static and a ripple term beside the
  frequency's, fitted from the same runs: -29.48 dBc, 0.49 dB from the transistors' spectrum. The
  transistor spur is now the worse sideband of a Blackman-Harris spectrum of the tank, not 20 log of a
  fitted deviation.
- **A spectrum of five periods of 20 MHz misread a tone by up to 12 dB**: with Blackman-Harris and two
  bins either side, a known FM tone reads within 0.01 dB from six periods. The ripple record is 300 ns
  after settling.
- **The model missed the transistors at 5 and 50 MHz by up to 4.8 dB** (make ripple-record on the core
  before this issue's circuit changes). Cause: one pole fitted at 20 MHz. At tt Cr was about -Cs, so the
  model's pushing was flat at 53 MHz/V, where the transistors' peaked at 72.7 MHz/V near 5 MHz and fell to
  32.7 MHz/V at 50 MHz. A second pole fitted at a second frequency would leave only one frequency
  unfitted, so the model keeps one pole. On the final circuit (VBP's reservoir on VDD, the enable charge
  returned) the same record agrees within 1.1 dB at 5 and 50 MHz at every corner (doc/ripple_record.md).
  The transistors' spur peaks near 5 MHz (-18.5 dBc at ss_cold, -24.7 at tt, -33.7 at ff_hot), far above
  the 20 MHz figure that the specification names.

## Logic bench

- **The force rule's fault slipped past the first logic bench**: a search started while FORCE is high
  shows only in the stored code, which band does not show while FORCE holds it. The bench now also
  checks that the stored band is unchanged when FORCE falls.
