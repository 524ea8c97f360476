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

Run A: the whole check, `make test` (`signoff run signoff/gaydiv.toml`), 2026-12-24, 05:39 to 06:31 UTC.
Run B: `signoff sim signoff/gaydiv.toml BENCH` after the fixes of failures F19 and F20, 2026-12-24,
06:45 to 07:00 UTC. The final CI run on a clean clone repeats them all.

| row | limit | value | corner | from | run |
|---|---|---|---|---|---|
| codes_tt: worst code error, -600/-200/+200/+600 mV | <= 1 LSB | 1 LSB (50, 102, 153, 205; run A before F20: 51, 102, 153, 205) | tt | schematic | B |
| codes: the same at every corner | <= 1 LSB | 1 LSB (ss_cold 50, 102, 153, 205; ff_hot 51, 102, 153, 205) | all | schematic | A |
| wake: power-down release to first valid code | <= 5 us | 2.626 us | all | schematic | A |
| wake_stretch | <= 3 us (stretch) | 2.626 us | all | schematic | A |
| power at 1 MS/s (vdda) | <= 2.2 mW | 0.912 mW | tt | schematic | A, B |
| pd_current: vdda current in power-down | <= 2 uA | 0.624 uA (4.08 uA before F20) | ff_hot | schematic | B |
| offset_trimmed, 20 seeds | <= 2 mV | **missed**: 0.01..189 mV, 27 of 60 above 2 mV (F18) | all | schematic | A |
| offset_untrimmed, 20 seeds | reported | 0.14..781 mV (track-state point, rough; F18) | all | schematic | A |
| trim_range | >= 30 mV | 35.07 mV | ss_cold (tt 42.07, ff_hot 46.95) | schematic | A |
| trim_step (mean) | reported | 2.26 / 2.72 / 3.03 mV | ss_cold / tt / ff_hot | schematic | A |
| phase_margin | >= 55 deg | 63.9 deg | ff_hot (tt 72.3, ss_cold 77.7) | schematic | A |
| cm_phase_margin | >= 55 deg | 92.3 deg | ff_hot (tt 95.4, ss_cold 99.9) | schematic | A |
| headroom: least Vds - Vdsat at the swing's extremes | >= 50 mV | 99.5 mV | ss_cold | schematic | A |
| settle: division and accumulation steps | <= 25 ns | 11.7 ns | ss_cold (tt 7.0, ff_hot 6.1) | schematic | B |
| bias_start | <= 2 us | 0.094 us | ss_cold (tt 0.065, ff_hot 0.051) | schematic | A |
| dnl, inl, missing_codes, enob, model_agreement | | not built: the model | | | |
| ctrl_bench, ctrl_reset, flow_* | | not built: the logic's benches and flow | | | |

Other figures from the same runs. Division ratio 0.4997 at every corner (step_settle). Signed steps
of the first accumulation: -497.6 and +497.6 mV at ss_cold (crossed and straight; design review R1).
The reference draws 42.8 uA in power-down and in operation through vcm's divider (adc_pd). The
summing nodes' common mode rises 25 to 31 mV over a conversion (adc). The end codes read one LSB
outward (gain about 0.4% high). About that much is the divider's 40 uA crossing the bench's 50 ohm
reference resistors (listed as `reference-load`). Switch on-resistance at ss_cold
is at most 292 ohm for the boosted tracking switches (switch_ron).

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
