# CI time

These figures come from CI's script on a clean clone (`bash .ci/run`, 2026-12-25, 01:45..02:42 UTC,
commit 0af9957, 8 cores). Each run's time is the span from its deck's writing to its log's last write
in build/signoff/gaydiv/spec, so it includes the slowing from sharing the cores with seven other runs.
Every bench with the network simulates its extracted netlist.

| bench | runs | mean a run | longest | all runs | plan's budget a run |
|---|---|---|---|---|---|
| cmp_trim | 60 (20 seeds x 3 corners) | 3.6 min | 4.9 min | 213 min | 30 s |
| adc | 3 | 16.6 min | 16.6 min | 50 min | 10 min |
| adc_pd | 3 | 14.1 min | 15.8 min | 42 min | 2 min |
| ota_offset | 40 (20 seeds x 2 corners) | 38 s | 48 s | 26 min | 20 s |
| step_settle | 3 | 5.4 min | 5.5 min | 16 min | 1 min |
| track_flip | 1 (ss_cold) | 8.1 min | | 8.1 min | |
| stress | 1 (ff_hot) | 7.8 min | | 7.8 min | 6 min |
| bias_start | 3 | 64 s | 69 s | 3.2 min | 30 s |
| ota_headroom | 1 (ss_cold) | 88 s | | 1.5 min | 2 min |
| trim_sweep | 3 | 22 s | 23 s | 1.1 min | 20 s |
| ota_loop | 3 | 5 s | 5 s | 0.2 min | 20 s |

Simulation came to 369 CPU-minutes. `make test` took 3392 s (56.5 min) and the whole script 57
minutes, which is under the issue's 60-minute bound and nearly twice the 30-minute aim. The earlier
run at 55aec69 took 61 minutes and 381 CPU-minutes.

cmp_trim is still more than half of the work. clkgen's RC gaps cut its time points a cycle by about
a quarter (F35), but ngspice holds trtol at 1 while XSPICE devices are in the deck, so each edge
still costs tens of points. The whole-circuit benches got slower, because they now hold the
extracted network (adc took 25 minutes alone at tt against 15 on the schematic).
