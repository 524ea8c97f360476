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

Every figure is from the schematic: hand-written transistors with estimated wire loads. The drawn
network (layout/cdn.tcl) is checked on its own by `signoff/cdn.toml`; the whole circuit does not
simulate its extracted netlist yet (see below).

Every figure below is from one run. CI's script (`bash .ci/run`, which calls `make test` and with it
`signoff run` on each configuration) ran in a clean clone with an empty HOME on 2026-12-24, from
20:06 to 21:07 UTC, at commit 55aec69. It ended SIGNOFF OPEN for both configurations: every
failing item is on the pending list.

| row | limit | value | corner | from |
|---|---|---|---|---|
| codes_tt: worst code error, -600/-200/+200/+600 mV | <= 1 LSB | 1 LSB (50, 102, 153, 205) | tt | schematic |
| codes: the same at every corner | <= 1 LSB | 1 LSB (ss_cold 50, 102, 153, 204; ff_hot 50, 102, 153, 205) | all | schematic |
| wake: power-down release to first valid code | <= 5 us | 2.626 us | all | schematic |
| wake_stretch | <= 3 us (stretch) | 2.626 us | all | schematic |
| power at 1 MS/s (vdda and the reference) | <= 2.2 mW | 1.076 mW (ss_cold 0.639, ff_hot 1.695) | tt | schematic |
| pd_current: vdda, vrefp and vrefn in power-down | <= 2 uA | 0.451 uA | ff_hot | schematic |
| offset_trimmed, 20 seeds | <= 2 mV | **missed** at ff_hot: 4 of 60 above 2 mV, worst 2.94 mV; tt at most 1.31, ss_cold 1.06 | all | schematic |
| offset_untrimmed, 20 seeds | reported | 0.04..17.3 mV | all | schematic |
| trim_range | >= 30 mV | 35.08 mV | ss_cold (tt 42.08, ff_hot 46.97) | schematic |
| trim_step (mean) | reported | 2.26 / 2.72 / 3.03 mV | ss_cold / tt / ff_hot | schematic |
| phase_margin | >= 55 deg | 65.2 deg | ff_hot (tt 70.8, ss_cold 75.2) | schematic |
| cm_phase_margin | >= 55 deg | 91.4 deg | ff_hot (tt 95.8, ss_cold 97.2) | schematic |
| headroom: least Vds - Vdsat at the swing's extremes | >= 50 mV | 103.0 mV | ss_cold | schematic |
| settle: division and accumulation steps | <= 25 ns | 10.1 ns | ss_cold (tt and ff_hot 7.6..7.7) | schematic |
| bias_start | <= 2 us | 0.096 us | ss_cold (tt 0.068, ff_hot 0.061) | schematic |
| ota_offset (project): effective offset after auto-zero, 20 seeds | <= 0.25 mV | **missed** at ff_hot: 2 of 40 above, worst 0.272 mV | ss_cold, ff_hot | schematic |
| pd_mid (project): the code after a re-wake from power-down raised mid-conversion | <= 1 LSB | 0 LSB | all | schematic |
| track_flip (project): first decision after a track output of the other sign | 0 wrong | **missed**: 1 wrong | ss_cold | schematic |
| stress (project): largest abs(Vgs), abs(Vgd), abs(Vds) of any MOS | <= 1.98 V | **missed**: 2.58 V | ff_hot | schematic |
| division_ratio (cdn alone) | <= 0.15 % | **missed**: 18..98 % on the extracted network | all | extracted |
| cdn.area_um2 | | 22448 um2 (146.4 x 153.3 um) | | layout |
| dnl, inl, missing_codes, enob, model_agreement | | not built: the model | | |
| ctrl_bench, ctrl_reset, flow_* | | not built: the logic's benches and flow | | |

Other figures from the same run:
- The preamp's boosted input gate over its node is 1.614 V in the first and 1.613 V in the fourth
  conversion at ff_hot, so the boosters recharge in every track phase.
- The reference draws 5.1 uW at ff_hot (the vcm divider and C1's charge), printed apart as pref_mw.
- The opamp's output CM at the first search trial is 0.734 / 0.812 / 0.905 V at ss_cold / tt /
  ff_hot, against vcm 0.80 V (failure F22).
- Switch on-resistance (switch_ron): at ss_cold, at most 295 ohm for the boosted tracking switches
  and 2.4 kohm for the vcm-lifted share switch; at ff_hot with 1.62 V, at most 314 ohm and 2.1 kohm.
- The corner crossings (ss at 85 C, ff at -40 C, both at 1.62 V, and tt with res and cap at both
  extremes) are in doc/crossings.md.

The drawn network is DRC clean in Magic and in the kit's KLayout deck, and it matches the schematic
once the schematic's estimated wire loads are left out. On its extracted netlist the division ratio
misses by far, because four gate boosters lifted from vcm do not start under the drawn lines' load
(failure F29). So gaydiv's benches still simulate the schematic. Rows not yet met, and parts not
built yet, stand in `signoff/pending` with their reasons. CI prints that list at the end.

## Commands

- `make adc`: the whole circuit converting at the typical corner. It prints the four codes, the wake
  time and the power, about 12 minutes on one core.
- `make layout`: the drawn network's GDS from `layout/cdn.tcl` (Magic), which `signoff/cdn.toml` checks.
- `make stress`: the stress row's bench at ff_hot; `make script-tests`: the stress script's tests.
- `make test`: the project's test command. It builds the controller for the co-simulation, runs
  `signoff run` whole on each configuration in `signoff/`, runs the switch on-resistance bench at
  its two corners, and prints `signoff/pending`. CI (`.ci/run`) installs what it needs and calls it.

The project needs `signoff`, its sign-off tool, and ngspice 45 with `d_cosim` and `vlnggen`,
Verilator, Magic, netgen, KLayout, Python 3 with numpy, and the sky130A kit under `$PDK_ROOT`. `signoff`'s last line is the verdict. Only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that every failing item is on the pending list.

## Layout of the repository

`netlist/`: one block per file (cdn, ota, preamp, latch, bias, clkgen) and the analog top
`gaydiv.spice`. `bench/`: the ngspice decks. `rtl/`: the controller and its co-simulation wrapper.
`signoff/`: the configuration, the locked limits and the pending list. `scripts/`: the stress figure's
script, with its tests in `tests/` and their inputs in `tests/cases/`. `tests/faults/`: planted
faults, applied only to copies. `layout/`: the script that draws the network.
`doc/`: the block interfaces, the design review table (`design_review.rst`), design failures
(`failures.md`), the corner crossings (`crossings.md`), CI time (`ci-time.md`) and the layout's
plot with its generator (`plots/`).
