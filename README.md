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
extracted yet.

Every figure below is from one run. CI's script (`bash .ci/run`, which calls `make test` and with it
`signoff run signoff/gaydiv.toml`) ran in a clean clone with an empty HOME on 2026-12-24, from 06:51
to 07:40 UTC, at commit fb20f68. It ended SIGNOFF OPEN: every failing item is on the pending list.

| row | limit | value | corner | from |
|---|---|---|---|---|
| codes_tt: worst code error, -600/-200/+200/+600 mV | <= 1 LSB | 1 LSB (50, 102, 153, 205) | tt | schematic |
| codes: the same at every corner | <= 1 LSB | 1 LSB (ss_cold 50, 102, 153, 205; ff_hot 51, 102, 153, 205) | all | schematic |
| wake: power-down release to first valid code | <= 5 us | 2.626 us | all | schematic |
| wake_stretch | <= 3 us (stretch) | 2.626 us | all | schematic |
| power at 1 MS/s (vdda) | <= 2.2 mW | 0.912 mW (ss_cold 0.534, ff_hot 1.442) | tt | schematic |
| pd_current: vdda current in power-down | <= 2 uA | 0.624 uA | ff_hot | schematic |
| offset_trimmed, 20 seeds | <= 2 mV | **missed**: 0.002..209 mV, 28 of 60 above 2 mV (failure F18) | all | schematic |
| offset_untrimmed, 20 seeds | reported | 0.13..885 mV (a track-state point, rough; F18) | all | schematic |
| trim_range | >= 30 mV | 35.07 mV | ss_cold (tt 42.07, ff_hot 46.95) | schematic |
| trim_step (mean) | reported | 2.26 / 2.72 / 3.03 mV | ss_cold / tt / ff_hot | schematic |
| phase_margin | >= 55 deg | 63.9 deg | ff_hot (tt 72.3, ss_cold 77.7) | schematic |
| cm_phase_margin | >= 55 deg | 92.3 deg | ff_hot (tt 95.4, ss_cold 99.9) | schematic |
| headroom: least Vds - Vdsat at the swing's extremes | >= 50 mV | 99.5 mV | ss_cold | schematic |
| settle: division and accumulation steps | <= 25 ns | 11.7 ns | ss_cold (tt 7.1, ff_hot 6.1) | schematic |
| bias_start | <= 2 us | 0.094 us | ss_cold (tt 0.065, ff_hot 0.051) | schematic |
| dnl, inl, missing_codes, enob, model_agreement | | not built: the model | | |
| ctrl_bench, ctrl_reset, flow_* | | not built: the logic's benches and flow | | |

Other figures from the same run:
- Division ratio: 0.4997 at every corner (step_settle).
- Signed steps of the first accumulation: -497.7 and +497.3 mV at tt, crossed and straight (design
  review R1).
- Reference current: 42.8 uA through vcm's divider, in power-down as in operation (adc_pd).
- Summing nodes' common mode over a conversion: 0.222 -> 0.253 V at ss_cold, 0.260 -> 0.284 V at
  tt, 0.295 -> 0.317 V at ff_hot (adc, cycles 1 and 9).
- Gain: the end codes read one LSB outward, about 0.4% high. About that much is the divider's 40 uA
  crossing the bench's 50 ohm reference resistors (listed as `reference-load`).
- Switch on-resistance (switch_ron): at ss_cold, at most 295 ohm for the boosted tracking switches
  and 2.4 kohm for the 0.84 um share switch; at ff_hot with 1.62 V, at most 314 ohm and 2.1 kohm.

Rows not yet met, and parts not built yet, stand in `signoff/pending` with their reasons. CI prints
that list at the end.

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
faults, applied only to copies. `layout/`: the script that draws the network (in part so far).
`doc/`: the block interfaces, the design review table (`design_review.rst`), design failures
(`failures.md`), and CI time (`ci-time.md`).
