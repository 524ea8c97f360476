# cmp_trim's time

cmp_trim holds the bias block, the preamp, the latch, the part of clkgen that strobes the latch,
captures its decision and buffers cal and the trim lines, and the controller through d_cosim. The
controller runs its own wake and binary trim search. The bench then finds the comparator's trip by
bisection on the latch's own decisions, 7 at the trimmed code and 9 at code 16, and prints
offset_trimmed_mv, offset_untrimmed_mv and trim_code. The opamp and the network are left out, and the
preamp's inputs are fed about vcm through 2.2 kohm a side, which stands for the opamp's output.

The clkgen cells come from netlist/clkgen.spice, which the deck includes itself, because signoff
brings in a block's netlist only for a deck that instantiates the block. signoff drops the clkgen
subcircuit from that file and keeps its cells.

## Leaving the opamp out

The plan lets cmp_trim leave the opamp out while two conditions hold. The opamp's output common mode
must stay within 8 mV of vcm in conversion at every corner, which adc prints. The preamp's trip must
also move by less than 0.1 mV over that range. trim_sweep now prints `trip_cm_move_mv`: the larger
move of the preamp's trip at code 16 when both inputs' common mode goes 10 mV below and 10 mV above
vcm.

| corner | trip_cm_move_mv | vcm |
|---|---|---|
| tt | 0.0019 | 0.8006 V |
| ss_cold | 0.0027 | 0.8006 V |
| ff_hot | 0.0008 | 0.8006 V |

These come from `signoff sim signoff/gaydiv.toml trim_sweep --corner CORNER -j 1` (2026-12-25). Two
mismatch draws at tt, run by hand from copies of the tt deck with the kit's mismatch switched on
(seeds 1 and 2), gave 0.0022 and 0.0024 mV. The condition holds with a margin of about 40, so the
bench leaves the opamp and the network out. The three extra transients add about a tenth to
trim_sweep's own time, which was 26.1, 23.8 and 20.4 s at tt, ss_cold and ff_hot (signoff's wall time).

## Where the time goes

ngspice holds trtol at 1 while a deck holds XSPICE devices, and a clock cycle then costs about 1100
Newton iterations and 180 accepted time points, whether the controller is waking, calibrating or
converting. About a third of that follows each clock edge in clkgen's three gaps and the capture
flip-flop, and about a third goes to the clock edges themselves, the strobe and the latch's
regeneration. A run is 38 cycles long: reset and the controller's power-down synchroniser (3), the
wake (11), the calibration (6), and two conversions (18 cycles for 16 decisions, with a track cycle
in each). The time therefore follows the devices in the deck and the controller's own sequence.

The bench was cut in three ways:

- The opamp, the network's phase-line loads and clkgen's network lines are out, which leaves 329 MOS.
- Only clkgen's strobe, capture, cal and trim cells are instantiated.
- The bisection's windows come from clkgen's `ck` and `ckd3` in place of two pulse sources, whose
  eight breakpoints a cycle cost about 36 time points every cycle.

The following were tried and not kept. KLU took three times the iterations, and gear integration took
40 % more. A clock from a smooth behavioural source, which sets no breakpoints, saved accepted points
but no iterations, and the latch then decided wrongly: the search ended on code 15 and the trip at
code 16 read 28 mV. The clock therefore keeps its pulse source. Its edge time alone does not matter:
0.25, 0.5 and 1 ns edges gave trips within 4 uV.

## Times

Each run's time is the span from the deck's writing to the last write of its log. The machine was
shared with other simulations (load average 3 to 6), and this machine's speed figure is the time of
`signoff sim signoff/gaydiv.toml ota_loop --corner tt -j 1`: 5.4 s with the machine idle and 5.7 s
under that load.

| run | command | time a run |
|---|---|---|
| previous bench (opamp in track, all of clkgen), tt, nominal | `signoff sim ... cmp_trim --corner tt -j 1 --samples 0` | 153 s |
| tt, nominal | `signoff sim ... cmp_trim --corner tt -j 1 --samples 0` | 32.1 s |
| ss_cold, nominal | same, `--corner ss_cold` | 30.7 s |
| ff_hot, nominal | same, `--corner ff_hot` | 29.6 s |
| tt, seeds 1..3 | `signoff sim ... cmp_trim --corner tt -j 2 --samples 3` | 30.2 to 31.0 s |
| ss_cold, seeds 1..3 | same, `--corner ss_cold` | 31.7 to 33.7 s |
| ff_hot, seeds 1..3 | same, `--corner ff_hot` | 31.3 to 34.0 s |
| ff_hot, seeds 1..20 | same, `--corner ff_hot --samples 20` | 28.9 to 33.2 s |

A run takes 29.6 to 34.0 s on this machine, so it sits at the plan's 30 s budget and up to 13 %
over it, and about five times faster than the previous bench. At this rate CI's 60 runs take about 30 CPU-minutes, against
213 in CI's last run, which shared the cores with seven other runs.

## Convergence

Seed 1 at tt was run twice by hand from the deck that signoff wrote, with signoff's start-up file
(`SPICE_USERINIT_DIR=build/signoff/NAME/spice ngspice -b run.sp`): once as written and once with
`.options reltol=1e-4` added. Both ran at the same time on the shared machine.

| setting | trim_code | trip_trimmed_mv | trip_untrimmed_mv | iterations | time |
|---|---|---|---|---|---|
| as written | 15 | -0.31247 | +2.43740 | 42265 | 29.9 s |
| reltol=1e-4 | 15 | -0.31250 | +2.43735 | 82611 | 58.9 s |

The trim code is the same, and both trips agree within 0.1 uV, against 0.1 mV. Every decision of
both bisections came out the same, so both runs end on the same point of the bisection's 62.5 uV
grid. The previous bench, with the opamp in track, gave code 15 and -0.31 / +2.44 mV for the same
seed.

## Figures with mismatch

| corner | seed | trim_code | offset_trimmed_mv | offset_untrimmed_mv |
|---|---|---|---|---|
| tt | 1 | 15 | 0.312 | 2.437 |
| tt | 2 | 16 | 0.438 | 0.437 |
| tt | 3 | 16 | 0.562 | 0.563 |
| ss_cold | 1 | 15 | 0.062 | 2.188 |
| ss_cold | 2 | 16 | 0.187 | 0.186 |
| ss_cold | 3 | 16 | 0.312 | 0.312 |
| ff_hot | 1 | 17 | 2.688 | 1.563 |
| ff_hot | 2 | 16 | 0.562 | 0.563 |
| ff_hot | 3 | 16 | 0.812 | 0.813 |

Twenty seeds at ff_hot gave trim codes 14 to 17, offset_untrimmed_mv from 0.19 to 7.56, and
offset_trimmed_mv from 0.19 to 2.69. Three seeds miss offset_trimmed (at most 2 mV), as in CI's run
with the opamp in the bench (three, worst 2.69 mV at seed 1):

| seed | trim_code | trip_trimmed_mv | trip_untrimmed_mv |
|---|---|---|---|
| 1 | 17 | +2.688 | -1.563 |
| 8 | 14 | +2.062 | +7.563 |
| 20 | 16 | +2.062 | +2.063 |

Seeds 8 and 20 lie one grid step (62.5 uV) above the limit. In seed 1 the trip at code 17 lies
4.25 mV above the trip at code 16. Where the search ends on code 16, the two bisections measure the
same trip twice, and they agree within 2 uV in all 18 such runs (these tables and the three nominal runs).
