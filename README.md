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

RESULTS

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
