# CI time

These figures come from CI's script on a clean clone (`bash .ci/run`, 2026-12-24, 20:06..21:07 UTC,
commit 55aec69, 8 cores). Each run's time is the span from its deck's writing to its log's last write
in build/signoff/gaydiv/spec, so it includes the slowing from sharing the cores with seven other runs.

| bench | runs | mean a run | longest | all runs | plan's budget a run |
|---|---|---|---|---|---|
| cmp_trim | 60 (20 seeds x 3 corners) | 4.2 min | 5.2 min | 251 min | 30 s |
| adc | 3 | 15.3 min | 15.5 min | 46 min | 10 min |
| adc_pd | 3 | 13.0 min | 14.2 min | 39 min | 2 min |
| ota_offset | 40 (20 seeds x 2 corners) | 20 s | 26 s | 14 min | 20 s |
| step_settle | 3 | 4.6 min | 4.8 min | 14 min | 1 min |
| track_flip | 1 (ss_cold) | 6.8 min | | 6.8 min | |
| stress | 1 (ff_hot) | 6.4 min | | 6.4 min | 6 min |
| bias_start | 3 | 62 s | 66 s | 3.1 min | 30 s |
| ota_headroom | 1 (ss_cold) | 45 s | | 45 s | 2 min |
| trim_sweep | 3 | 14 s | 14 s | 43 s | 20 s |
| ota_loop | 3 | 2 s | 2 s | 6 s | 20 s |

Simulation came to 381 CPU-minutes. `make test` took 3394 s (56.6 min) and the whole script
61 minutes. That is over the issue's 60-minute bound and twice the 30-minute aim.

cmp_trim is two thirds of the work. Each run has about 470 time points a clock cycle, most of them
on clkgen's gap-chain edges, over 3.5 us: the wake, the controller's search and two bisections
(failure F23). The plan's 30 s a run needs a cheaper clkgen or fewer cycles. adc and adc_pd, the
whole circuit over 7 and 9.6 us at every corner, come next.
