# CI time

These figures come from CI's script on a clean clone (`bash .ci/run`, 2026-12-25, 23:03..23:48 UTC,
commit 586630e, 8 cores, an empty HOME). Each run's time is the span from its deck's writing to its
log's last write in build/signoff/NAME/spec, so it includes the slowing from sharing the cores
with seven other runs. Every bench with the network simulates its extracted netlist. This
machine's speed figure: `signoff sim signoff/gaydiv.toml ota_loop --corner tt -j 1` took 8.75 s
with the machine otherwise idle (2026-12-25, 23:54 UTC; the bench runs six AC analyses).

| bench | runs | mean a run | longest | all runs | plan's budget a run |
|---|---|---|---|---|---|
| adc | 3 | 20.2 min | 22.2 min | 60.5 min | 8 min |
| adc_pd | 3 | 19.7 min | 22.3 min | 59.1 min | 2 min |
| cmp_trim | 60 (20 seeds x 3 corners) | 36 s | 44 s | 35.9 min | 30 s |
| ota_offset | 40 (20 seeds x 2 corners) | 51 s | 63 s | 34.0 min | 20 s |
| step_settle | 3 | 10.9 min | 11.4 min | 32.8 min | 3 min |
| track_flip | 1 (ss_cold) | 13.0 min | | 13.0 min | |
| stress | 1 (ff_hot) | 11.6 min | | 11.6 min | 6 min |
| bias_start | 3 | 70 s | 76 s | 3.5 min | 30 s |
| clk_phases | 3 | 46 s | 48 s | 2.3 min | 1 min |
| bias_trip (signoff/bias.toml) | 80 (20 seeds x 4 corners) | 1.3 s | 1.7 s | 1.8 min | |
| ota_headroom | 1 (ss_cold) | 85 s | | 1.4 min | 2 min |
| trim_sweep | 3 | 24 s | 24 s | 1.2 min | 20 s |
| cdn_ratio (signoff/cdn.toml) | 3 | 12 s | 12 s | 0.6 min | |
| ota_loop | 3 | 9 s | 12 s | 0.4 min | 20 s |

The runs above come to 258.1 minutes; the planted faults' reruns add about 1 (bias_start three
times, 52 s of signoff's faults check) and 0.3 (cdn_ratio three times, 16 s), so simulation took
about 259 CPU-minutes, against the 200 asked, and `make test` took 2676 s (44.6 minutes). The
previous run, at ce4414c, took about 248 CPU-minutes and 2744 s. bias_trip adds 1.8 of them; the
other benches changed only by the bias block's new detector, and most of the rest of the
difference is the sharing of the cores. Five
benches pass 10 minutes a run while they share the cores: adc, adc_pd, track_flip, stress and
step_settle. Alone, adc took 9.3 to 10.6 minutes and adc_pd 10.0 minutes at one corner (signoff
sim, 2026-12-25, load 3 to 7). Both rules stay open (`ci-time` in signoff/pending).

The whole-circuit benches are most of the time: their time follows the extracted network's 990
capacitors and clkgen's edges, which cost tens of points each while ngspice holds trtol at 1 with
the controller's XSPICE devices. adc's 0.2 ns step limit costs nothing measurable: without it, adc
at tt gave the same figures in the same 9.3 minutes (signoff sim, 2026-12-25, on the present
network with the clkgen before F37, run side by side with the limit kept), so it stays. adc and
adc_pd end where their last figure is read (6.4 and 9.6 us). step_settle runs two whole
conversions after 1.2 us of track, which its division and step figures need.

## cmp_trim

cmp_trim holds the bias block, the preamp, the latch, the part of clkgen that strobes the latch,
captures its decision and buffers cal and the trim lines, and the controller through d_cosim. The
opamp and the network are left out, as the plan allows while the preamp's trip moves by less than
0.1 mV over vcm +-10 mV (trim_sweep's trip_cm_move_mv: 0.0019 / 0.0027 / 0.0008 mV at tt / ss_cold /
ff_hot; two mismatch draws at tt, run by hand, gave 0.0022 and 0.0024 mV). The preamp's inputs sit
at vcm through 2.2 kohm a side, which stands for the opamp's output.

ngspice holds trtol at 1 while a deck holds XSPICE devices, so a clock cycle costs about 1100 Newton
iterations and 180 accepted time points whether the controller is waking, calibrating or converting.
A run is 38 cycles long: the reset and the controller's power-down synchroniser (3), the wake (11),
the calibration (6) and two conversions for the bisections (18). The bench was cut by leaving out
the opamp, the network's phase-line loads and clkgen's network lines (329 MOS remain), and by taking
the bisection's windows from clkgen's `ck` and `ckd3` in place of two pulse sources. KLU took three
times the iterations, gear integration 40 % more, and a clock from a behavioural source with no
breakpoints made the latch decide wrongly (code 15, a 28 mV trip at code 16); none was kept.

Alone on this machine a run took 29.6..34.0 s (nominal and seeded, at the three corners), against
153 s for the bench with the opamp: at or up to 13 % over the plan's 30 s.

### Convergence

Seed 1 at tt was run twice by hand from the deck that signoff wrote, with signoff's start-up file
(`SPICE_USERINIT_DIR=build/signoff/NAME/spice ngspice -b run.sp`): once as written and once with
`.options reltol=1e-4` added (2026-12-25).

| setting | trim_code | trip_trimmed_mv | trip_untrimmed_mv | iterations | time |
|---|---|---|---|---|---|
| as written | 15 | -0.31247 | +2.43740 | 42265 | 29.9 s |
| reltol=1e-4 | 15 | -0.31250 | +2.43735 | 82611 | 58.9 s |

The trim code is the same, and both trips agree within 0.1 uV, against the 0.1 mV asked. Every
decision of both bisections came out the same. The bench with the opamp gave code 15 and -0.31 /
+2.44 mV for the same seed.
