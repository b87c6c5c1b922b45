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

Schematic simulations (no block is drawn yet), from `signoff run signoff/athermaltune.toml` as CI runs it
(RUN_ID); each figure names its bench and corner. The limit is the specification's.

RESULTS_TABLE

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
