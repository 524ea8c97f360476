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
             +-----------^-----------------+    | SC CMFB and |    |     +----------------------+
                         |                      | CM servo    |    |
                         | phases               +-------------+    v       ^ trk conv cal t[4:0] pd
             +-----------+-------------------+            preamp (5-bit trim) -> latch -> q
             | clkgen: clock gating, non-    |<-- clk 10 MHz                     |
             | overlap phases, sign capture  |<----------------------------------+
             +-------------------------------+   sgn, rdy -> controller
             bias: beta multiplier + start-up, mirrors, bias_ok, vcm and vsum
```

## Results

The network (layout/cdn.tcl) is drawn, and every bench that holds it simulates its extracted
netlist (capacitance only). The other blocks are hand-written transistors with estimated wire
loads. `signoff/cdn.toml` checks the drawn network on its own: DRC, LVS and its division ratio.
`signoff/bias.toml` runs the bias block alone for bias_ok's supply trip, at the three corners and
at ss, -40 C, 1.62 V with resistors and capacitors low.

Every figure below is from one run. CI's script (`bash .ci/run`, which calls `make test` and with it
`signoff run` on each configuration) ran in a clean clone with an empty HOME on 2026-12-25,
from 23:03 to 23:48 UTC, at commit 586630e (make test 2676 s; doc/ci-time.md). signoff/gaydiv.toml
and signoff/cdn.toml ended SIGNOFF OPEN: every failing item is on the pending list.
signoff/bias.toml ended SIGNOFF PASS. Its one row is bias_ok_trip, so that verdict covers the bias
block's supply trip alone, not the macro, which is not signed off.

| row | limit | value | corner | from |
|---|---|---|---|---|
| codes_tt: worst code error, -600/-200/+200/+600 mV | <= 1 LSB | 0 LSB (51, 102, 153, 204) | tt | extracted network |
| codes: the same at every corner | <= 1 LSB | 0 LSB (51, 102, 153, 204 at each) | all | extracted network |
| wake: power-down release to first valid code | <= 5 us | 2.926 us | all | extracted network |
| wake_stretch | <= 3 us (stretch) | 2.926 us | all | extracted network |
| power at 1 MS/s (vdda and the reference) | <= 2.2 mW | 1.116 mW (ss_cold 0.666, ff_hot 1.750) | tt | extracted network |
| pd_current: vdda, vrefp and vrefn in power-down | <= 2 uA | 0.483 uA | ff_hot | extracted network |
| offset_trimmed, 20 seeds | <= 2 mV | **missed** at ff_hot: 2 of 20 above 2 mV, worst 3.19 mV; tt at most 1.19, ss_cold 0.94 | all | schematic |
| offset_untrimmed, 20 seeds | reported | 0.06..7.69 mV | all | schematic |
| trim_range | >= 30 mV | 33.59 mV | ss_cold (tt 42.13, ff_hot 49.01) | schematic |
| trim_step (mean) | reported | 2.17 / 2.72 / 3.16 mV | ss_cold / tt / ff_hot | schematic |
| phase_margin (accumulate phase) | >= 55 deg | 69.6 deg | ss_cold (tt 81.8, ff_hot 74.1) | extracted network |
| cm_phase_margin | >= 55 deg | 91.6 deg | ss_cold (tt 97.2, ff_hot 96.0) | extracted network |
| headroom: least Vds - Vdsat at the swing's extremes | >= 50 mV | 136.2 mV | ss_cold | extracted network |
| settle: division and accumulation steps | <= 25 ns | 16.76 ns | ss_cold (tt 11.25, ff_hot 8.13) | extracted network |
| bias_ok_trip (project, signoff/bias.toml): vdda at which bias_ok rises on a 0.1 V/us ramp, 20 seeds | 1.55..1.60 V | 1.587 V at worst (1.572..1.587 over 80 draws) | ss_cold (tt, ff_hot and ss, -40 C, 1.62 V, res and cap low likewise) | schematic |
| bias_start | <= 2 us | 0.236 us | ss_cold (tt 0.149, ff_hot 0.110) | extracted network |
| ota_offset (project): effective offset after auto-zero, 20 seeds | <= 0.25 mV | 0.150 mV | ff_hot (ss_cold 0.142) | extracted network |
| pd_mid (project): the code after a re-wake from power-down raised mid-conversion | <= 1 LSB | 0 LSB | all | extracted network |
| pm_hold (project): phase margin in the clock-high phase | >= 55 deg | 63.0 deg | ff_hot (tt 69.2, ss_cold 70.3) | extracted network |
| sampling_hazards (project): lines that close again at the end of track, short cycle-1 c2r | 0 | 0 | all | schematic (clkgen alone) |
| step_sign_error (project): size error of steps 6..8 that follows the decision, against C2's own held division, so the divisions' shortfall lies outside it | <= 0.1 mV | 0.028 mV | tt (ss_cold 0.023, ff_hot 0.009) | extracted network |
| division_in_converter (project): divisions 1..3 inside the converter | <= 0.15 % | **missed**: 0.79 % (tt 0.25, ff_hot 0.24) | ss_cold | extracted network |
| track_flip (project): first decision after a track output of the other sign | 0 wrong | **missed**: 1 wrong (three attempts, doc/attempts/track_flip.md) | ss_cold | extracted network |
| stress (project): largest abs(Vgs), abs(Vgd), abs(Vds) of any MOS | <= 1.98 V | **missed**: 2.186 V (three attempts, doc/attempts/stress.md) | ff_hot | extracted network |
| division_ratio (cdn alone), the first division against C1's charge | <= 0.15 % | **missed**: 0.209 % (tt 0.173, ss_cold 0.133); divisions 2 and 3 within 0.08 % | ff_hot | extracted |
| cdn.area_um2 | | 23228 um2 | | layout |
| dnl, inl, missing_codes, enob, model_agreement | | not built: the model; the transistor converter already fails the DNL limit beside mid-scale at ss, -40 C, 1.62 V with res and cap low, from the shortfall that division_in_converter measures | | |
| ctrl_bench, ctrl_reset, flow_* | | not built: the logic's benches and flow | | |

"Extracted network" means the bench holds the network's extracted netlist and the other blocks'
schematics; cmp_trim, trim_sweep and clk_phases hold no network.

Other figures from the same run:
- The opamp's output CM at the first search trial is 0.794 / 0.795 / 0.805 V at ss_cold / tt /
  ff_hot, against vcm 0.80 V. A servo on the CMFB's reference holds it (failure F22).
- The preamp's trip moves by 0.002 / 0.003 / 0.001 mV at tt / ss_cold / ff_hot when its input CM
  moves 10 mV either side of vcm (trim_sweep's trip_cm_move_mv), so cmp_trim leaves the opamp out.
- The preamp's boosted input gate over its node is 1.615 V in the first and 1.613 V in the fourth
  conversion at ff_hot, so the boosters recharge in every track phase.
- The first division carries the reference switches' charge as a gain of 0.19 / 0.14 / 0.25 % at
  tt / ss_cold / ff_hot (step_settle's reference_gain_pct).
- The planted fault bias_startup_drain is caught by bias_start. cdn_trim_column (the network's trim
  plate one column over) cannot show its catch while division_ratio misses without it; it stands
  in the pending list.
- Switch on-resistance (switch_ron, on the schematic) and the corner crossings (doc/crossings.md,
  runs of an earlier design, and bias_trip's of this one) are the project's own figures.

Rows not yet met, and parts not built yet, stand in `signoff/pending` with their reasons. CI prints
that list at the end.

## Commands

- `make adc`: the whole circuit converting at the typical corner. It prints the four codes, the wake
  time and the power, about 10 minutes on one core with the extracted network.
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
`signoff/`: the configurations (the macro, the drawn network and the bias block alone), the
locked limits, the crossings' configuration and the pending list. `scripts/`: the stress figure's
script, with its tests in `tests/` and their inputs in `tests/cases/`. `tests/faults/`: planted
faults, applied only to copies. `layout/`: the script that draws the network.
`doc/`: the block interfaces, the design review table (`design_review.rst`), design failures
(`failures.md`), the records of rows missed after three attempts (`attempts/`), the corner
crossings (`crossings.md`), CI time (`ci-time.md`) and the layout's
plot with its generator (`plots/`).
