# CI time

These figures come from CI's script on a clean clone (`bash .ci/run`, 2026-12-25, 10:13..11:00 UTC,
commit ce4414c, 8 cores, an empty HOME). Each run's time is the span from its deck's writing to its
log's last write in build/signoff/NAME/spec, so it includes the slowing from sharing the cores
with seven other runs. Every bench with the network simulates its extracted netlist. This
machine's speed figure: `signoff sim signoff/gaydiv.toml ota_loop --corner tt -j 1` took 10.3 s
with the machine otherwise idle (2026-12-25, 11:01 UTC; the bench now runs six AC analyses).

| bench | runs | mean a run | longest | all runs | plan's budget a run |
|---|---|---|---|---|---|
| adc_pd | 3 | 19.6 min | 20.5 min | 58.8 min | 2 min |
| adc | 3 | 18.7 min | 20.0 min | 56.2 min | 8 min |
| cmp_trim | 60 (20 seeds x 3 corners) | 40 s | 56 s | 39.5 min | 30 s |
| step_settle | 3 | 10.0 min | 10.7 min | 29.9 min | 3 min |
| ota_offset | 40 (20 seeds x 2 corners) | 40 s | 62 s | 26.7 min | 20 s |
| track_flip | 1 (ss_cold) | 13.1 min | | 13.1 min | |
| stress | 1 (ff_hot) | 10.5 min | | 10.5 min | 6 min |
| bias_start | 3 | 70 s | 73 s | 3.5 min | 30 s |
| ota_headroom | 1 (ss_cold) | 2.3 min | | 2.3 min | 2 min |
| clk_phases | 3 | 47 s | 49 s | 2.3 min | 1 min |
| trim_sweep | 3 | 26 s | 32 s | 1.3 min | 20 s |
| cdn_ratio (signoff/cdn.toml) | 3 | 19 s | 21 s | 0.9 min | |
| ota_loop | 3 | 11 s | 16 s | 0.6 min | 20 s |

The runs above come to 245.6 minutes; the planted faults' reruns add about 2 (bias_start three
times, 101 s of signoff's faults check) and 0.4 (cdn_ratio three times), so simulation took about
248 CPU-minutes, against the 200 asked, and `make test` took 2744 s (45.7 minutes). The previous
run, at 0af9957, took 369 CPU-minutes and 57 minutes. Five benches pass 10 minutes a run while they
share the cores: adc_pd, adc, track_flip, step_settle and stress. Alone, adc took 9.3 to 10.6
minutes and adc_pd 10.0 minutes at one corner (signoff sim, 2026-12-25, load 3 to 7). Both rules stay
open (`ci-time` in signoff/pending).

cmp_trim's 60 runs fell from 213 to 40 CPU-minutes. The whole-circuit benches are now most of
the time: their time follows the extracted network's 990 capacitors and clkgen's edges, which cost
tens of points each while ngspice holds trtol at 1 with the controller's XSPICE devices. adc's
0.2 ns step limit costs nothing measurable: without it, adc at tt gave the same figures in the same
9.3 minutes (signoff sim, 2026-12-25, on the present network with the clkgen before F37, run
side by side with the limit kept), so it stays. adc and adc_pd now end where their last figure
is read (6.4 and 9.6 us). step_settle grew to two whole conversions after 1.2 us of track, which
its division and step figures need.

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
