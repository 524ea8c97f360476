# Design review: findings and the tests that show them

The plan's review (nine findings, R1..R9) and a second review's cases (S1..S3), each with the test
or run that shows it, and its state now. Figures name their run. All come from the schematic, none from the model or an extracted layout. "Schematic" means every block as
hand-written transistors with estimated wire loads, no extracted layout.

## First review

| id | finding | what answers it | test or run | state |
|---|---|---|---|---|
| R1 | accumulation sign inverted | sgn = 1 selects the crossed switches (clkgen `ax`); the network's header states delta r(straight) = +Vref/2^k | step_settle prints the signed steps; adc's four codes | shown at tt: step_x_mv -499.0, step_s_mv +499.1 (step_settle, tt, schematic, 2026-12-24) |
| R2 | TGs dead at mid-rail at ss_cold | switch classes: nfet alone at or below 0.45 V, pfet alone at 1.30 V, boosted nfet (cdn_boost: gate = node + ~0.88 vdda) in the band | switch_ron at ss_cold and at ff_hot with vdd 1.62 | shown: worst 292 ohm (boosted, tracking), 2.4 kohm (boosted from vcm, 0.84 um share switch), 879 ohm (nfet), 3.1 kohm (pfet 4 um; now 1 um) at ss_cold; 313 ohm, 2.1 kohm, 809 ohm, 1.4 kohm at ff_hot with 1.62 V (switch_ron, signoff sim, 2026-12-24). The preamp's boosted switches: 0.25..0.34 kohm (scratch run, ss_cold) |
| R3 | summing-node common mode | vsum = 0.25 V with a pfet-input telescopic stage; C2 ends each accumulation with both plates at the summing level, and its bottom is lifted to vcm before each division (c2r, failure F10) | ota_headroom (least margin at the swing's extremes over a conversion at ss_cold); adc prints the summing nodes' CM in cycles 1 and 9 | headroom 99.5 mV at ss_cold (row 50); summing CM 0.224 -> 0.255 V (ss_cold), 0.260 -> 0.288 V (tt), 0.296 -> 0.321 V (ff_hot), cycles 1 -> 9 (signoff run, 2026-12-24). Open: the pair leaves saturation for ~3 ns while slewing (-134 mV, ota_headroom's margin_slew_mv) |
| R4 | trim residual and step | midpoint search (half-step while cal is high), step 2.0..3.2 mV | cmp_trim (20 seeds, every corner), trim_sweep | trim_range met at every corner (35.1..47.0 mV); centre step 2.09..2.76 mV; offset_trimmed missed: 27 of 60 seeds above 2 mV, failure F18 (signoff run, 2026-12-24) |
| R5 | calibration common mode | cal ties the preamp's gates to vcm through its own boosted switches; WAKE and CALIBRATE hold the network in track (outputs shorted, CMFB clocked) | cmp_trim runs with ota and cdn; adc and cmp_trim print vcm and the opamp's output CM at the first search trial, and the trim code | without mismatch the output CM at the first trial is 0.734 / 0.807 / 0.882 V (ss_cold / tt / ff_hot; adc); with mismatch it falls as low as 0.37 V and the trim misses (F18): the shorted outputs are not a defined state for a mismatched opamp. Open, listed under offset_trimmed |
| R6 | open-loop wake-up | bias_ok from a current detector; the controller leaves WAKE on bias_ok and at least 8 cycles; vcm's divider stays on in power-down | wake at every corner (adc); bias_start with pd release and a slow vdda ramp | bias_start met at all three corners (0.065 / 0.094 / 0.051 us, bias_start); wake 2.626 us at every corner (adc); both from signoff run, 2026-12-24. Open: the opamp's CMFB needs about 1 us from power-down, more than the 0.7 us budget |
| R7 | opamp bandwidth budget | the opamp is budgeted at loop crossover | step_settle (settle), ota_loop (phase margins) | settle 6.1 / 7.0 / 11.7 ns at ff_hot / tt / ss_cold (step_settle, signoff sim, 2026-12-24); phase margin 63.9..77.7 deg, CM 92.3..99.9 deg (ota_loop, signoff run, same date) |
| R8 | division error compounds | bottom-plate division (tops open a gap before the share switch), a small share switch, equal junctions on C1's and C2's bottom nodes, small reference switches (failure F1) | step_settle prints the division ratio | 0.49971..0.49972 at every corner, -0.06% (step_settle, signoff sim, 2026-12-24); on the extracted network: not yet (S3) |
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
