# Design review: findings and the tests that show them

The plan's review (nine findings, R1..R9) and a second review's cases (S1..S3), each with the test
or run that shows it, and its state now. Figures name their run; "schematic" means every block as
hand-written transistors with estimated wire loads, no extracted layout.

## First review

| id | finding | what answers it | test or run | state |
|---|---|---|---|---|
| R1 | accumulation sign inverted | sgn = 1 selects the crossed switches (clkgen `ax`); the network's header states delta r(straight) = +Vref/2^k | step_settle prints the signed steps; adc's four codes | shown at tt: step_x_mv -499.0, step_s_mv +499.1 (step_settle, tt, schematic, 2026-12-24) |
| R2 | TGs dead at mid-rail at ss_cold | switch classes: nfet alone at or below 0.45 V, pfet alone at 1.30 V, boosted nfet (cdn_boost: gate = node + ~0.88 vdda) in the band | switch_ron at ss_cold and at ff_hot with vdd 1.62 | shown: worst 292 ohm (boosted, tracking), 2.4 kohm (boosted from vcm, 0.84 um share switch), 879 ohm (nfet), 3.1 kohm (pfet 4 um; now 1 um) at ss_cold (switch_ron, 2026-12-24) |
| R3 | summing-node common mode | vsum = 0.25 V with a pfet-input telescopic stage; C2 ends each accumulation with both plates at the summing level | ota_headroom (least margin over a conversion at ss_cold); adc prints the summing nodes' CM in cycles 1 and 9 | bench built; figures in README |
| R4 | trim residual and step | midpoint search (half-step while cal is high), step 2.0..3.2 mV | cmp_trim (20 seeds, every corner), trim_sweep | bench built; figures in README |
| R5 | calibration common mode | cal ties the preamp's gates to vcm through its own switches; WAKE and CALIBRATE hold the network in track (outputs shorted near vcm, CMFB clocked) | cmp_trim runs with ota and cdn; adc and cmp_trim print vcm and the opamp's output CM at the first search trial, and the trim code | bench built; figures in README |
| R6 | open-loop wake-up | bias_ok from a current detector; the controller leaves WAKE on bias_ok and at least 8 cycles; vcm's divider stays on in power-down | wake at every corner (adc); bias_start with pd release and a slow vdda ramp | bias_start met at all three corners (0.065 / 0.094 / 0.051 us); wake: README |
| R7 | opamp bandwidth budget | the opamp is budgeted at loop crossover | step_settle (settle), ota_loop (phase margins) | settle 7.3 ns at tt (step_settle, schematic, 2026-12-24); ota_loop: README |
| R8 | division error compounds | bottom-plate division (tops open a gap before the share switch), a small share switch, equal junctions on C1's and C2's bottom nodes, small reference switches (failure F1) | step_settle prints the division ratio | 0.50003 at tt (step_settle, schematic, 2026-12-24); on the extracted network: not yet (S3) |
| R9 | CI time | a time budget for every bench | docs/ci-time.md from the CI run | see docs/ci-time.md |

## Second review (cases found by reading the plan; nothing was simulated by the reviewer)

**S1: the opamp's offset costs about four times its value at the MSB transition.** C2 is not reset
between steps, so after an accumulation it keeps the summing nodes' offset-induced difference
(+-x), and each division shares that with C1. For an input just above zero (step 1 crossed, steps
2..7 straight) the kept charge adds x, 1.5x, 0.75x, ... : about 3.95x by r7, so code 128's width is
wrong by about 4x. At an offset sigma of 0.5 mV a 2-sigma draw gives 0.5 LSB of DNL. The case holds
for this design: the network empties C2 only in track. The four-code benches run without mismatch
and the model does not exist yet, so no row sees it now. State: still open, listed in
signoff/pending (`review-s1-opamp-offset`): the model must take each draw's signed opamp offset and
the charge C2 keeps, and the circuit needs either an auto-zeroed opamp or an effective offset below
about 0.3 mV in every draw.

**S2: the controller could miss a power-down and flag garbage codes as valid.** Held for the plan:
pd reached the controller only at a rising edge. Fixed in rtl/gaydiv_ctrl.sv: pd forces
POWER_DOWN asynchronously (valid low at once), and its release passes a two-flop synchroniser, so a
pd pulse between edges, or with the clock stopped, always restarts WAKE and CALIBRATE. The two
cases (pd raised just after a rising edge with the clock then stopped; a pd pulse between two
edges) belong in the controller's self-checking bench, which is not built yet: listed under
`ctrl-bench`.

**S3: no bench is tied to the extracted network.** Held: a layout that puts 5 fF more on C1's
bottom node than on C2's gives a 0.5% ratio error (about 0.6 LSB of DNL) that the schematic never
shows. The network is not drawn yet. State: not built yet; listed (`layout-cdn`): once drawn, adc,
ota_loop, model_agree and model_lin's division-ratio runs use the extracted cdn netlist, and their
rows stay pending until they do. The schematic already carries equal junctions on both bottom
nodes (failure F1), which the layout must keep.
