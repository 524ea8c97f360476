# Gaydiv

Gaydiv is an 8-bit, 1 MS/s fully differential ADC macro for a SKY130 microcontroller. It converts by
binary charge division with charge accumulation. It wakes from power-down, trims its own comparator
offset and gives a valid code within 5 us.

A capacitor charged to the reference halves its charge with an equal empty one, eight times in a
row. One fully differential opamp either adds each half to the residue or takes it away, as the
comparator decides. Every analog block is hand-written SPICE on the sky130A kit. A SystemVerilog
controller sequences it, and the whole ADC runs inside ngspice through `d_cosim`.

```
 vinp,vinn --(source)----+                                          +--> dout[7:0], dsub, valid, ready
 vrefp,vrefn ------------+|                                          |
             +-----------vv----------------+    +-------------+      |   +----------------------+
 vcm, vsum ->| cdn: C1, C2, CA per side,   |sum | ota: pfet-  |out   +---| controller            |
             | boosted switches, flip-     |<-->| input tele- |----+     | rtl/gaydiv_ctrl.sv    |
             | around sampling             |    | scopic + CS,|    |     | (d_cosim, Verilator)  |
             +-----------^-----------------+    | SC CMFB     |    |     +----------------------+
                         | phases               +-------------+    v       ^ trk conv cal t[4:0] pd
             +-----------+-------------------+            preamp (5-bit trim) -> latch -> q
             | clkgen: clock gating, non-    |<-- clk 10 MHz                     |
             | overlap phases, sign capture  |<----------------------------------+
             +-------------------------------+   sgn, rdy -> controller
             bias: beta multiplier + start-up, mirrors, bias_ok, vcm and vsum
```

## Results

Every figure is from the schematic: hand-written transistors with estimated wire loads. No layout is
extracted yet. "Run" names the command, corner and date that produced the figure.

RESULTS_TABLE

The figures above are from the check that CI runs (`make test`, which runs `signoff run` on every
configuration in `signoff/`). Rows not yet met, and parts not built yet, stand in `signoff/pending`
with their reasons. CI prints that list at the end.

## Commands

- `make adc`: the whole circuit converting at the typical corner. It prints the four codes, the wake
  time and the power, about 9 minutes on one core.
- `make test`: the project's test command. It builds the controller for the co-simulation, runs
  `signoff run` whole on each configuration in `signoff/`, runs the switch on-resistance bench at
  its two corners, and prints `signoff/pending`. CI (`.ci/run`) installs what it needs and calls it.

The project needs `signoff`, its sign-off tool, and ngspice 45 with `d_cosim` and `vlnggen`,
Verilator, and the sky130A kit under `$PDK_ROOT`. `signoff`'s last line is the verdict. Only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that every failing item is on the pending list.

## Layout of the repository

`netlist/`: one block per file (cdn, ota, preamp, latch, bias, clkgen) and the analog top
`gaydiv.spice`. `bench/`: the ngspice decks. `rtl/`: the controller and its co-simulation wrapper.
`signoff/`: the configuration, the locked limits and the pending list. `tests/faults/`: planted
faults, applied only to copies. `docs/`: the block interfaces, the design review table
(`review.md`), design failures (`failures.md`), and CI time (`ci-time.md`).
