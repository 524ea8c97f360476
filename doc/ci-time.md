# CI time

Measured on this project's CI machine kind (8 cores), in one whole `make test` on 2026-12-24
(`signoff run signoff/gaydiv.toml`, every bench at its rows' corners, 8 simulations at a time). Each
run's time is the span from its deck's writing to its log's last write in build/signoff/gaydiv/spec,
so it includes the slowing of sharing the cores with seven other runs. Per-run figures of a lone
run are shorter (adc at tt alone: 8 min 20 s).

| bench | runs | mean a run | longest | all runs | plan's budget a run |
|---|---|---|---|---|---|
| adc | 3 (tt, ss_cold, ff_hot) | 18.1 min | 18.7 min | 54 min | 10 min |
| adc_pd | 1 (ff_hot) | 59 s | 59 s | 1 min | 2 min |
| cmp_trim | 60 (20 seeds x 3 corners) | 5.5 min | 7.7 min | 329 min | 40 s |
| trim_sweep | 3 | 16 s | 17 s | 49 s | 20 s |
| ota_loop | 3 | 1.7 s | 2 s | 5 s | 20 s |
| ota_headroom | 1 (ss_cold) | 47 s | 47 s | 47 s | 2 min |
| step_settle | 3 | 3.4 min | 3.5 min | 10 min | 1 min |
| bias_start | 3 | 3 s | 4 s | 10 s | 30 s |
| fault bias_startup_drain | bias_start at 3 corners | | | 6 s | |
| switch_ron (make test, 2 corners) | 2 | about 10 s | | 20 s | 30 s |

Whole `make test`: 51 min 38 s of wall time (383 CPU-minutes) in that run, which shared the machine
with a few scratch runs. CI's own script on a clean clone, alone on the machine (`bash .ci/run`,
2026-12-24, 06:51..07:40 UTC): 44 min 43 s (345 CPU-minutes), of which `make test` was 2683 s. That
is within the issue's 60 minutes and well over the plan's 30-minute aim.

Why: cmp_trim is 83% of the work. Each of its 60 runs simulates the whole circuit with the
controller through wake-up, the trim search and two conversions (2.9 us). The plan budgeted 40 s for
a run that simulates the search alone (design review R9). The trip point needs conversion-state
points, since the trimmed offset moves with the opamp's output common mode (failure F18). A coarser
time step (1 ns) saved about 20% of a run, but moved tt seed 4's figure from 9.6 mV to 2.2 mV. Looser
tolerances at the same 0.2 ns step (abstol 1e-10, vntol 1e-5) moved it the same way, so that seed's
figure hangs on the solver's numerics. Its track state is ill-defined (failure F18). Until that is
mended, the step is not coarsened. adc and step_settle are the other long runs: the whole circuit at 0.2 and 0.1 ns steps.
