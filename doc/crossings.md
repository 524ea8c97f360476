# Corner crossings

The three sign-off corners pair slow transistors with cold and fast ones with hot. The crossings
below pair them the other way, and take the typical transistors with both resistor and capacitor
extremes. Each block's shortest bench was run once at each crossing, outside CI, on the schematic:

    signoff sim signoff/crossings/crossings.toml BENCH --corner CROSSING --samples 0

`signoff/crossings/crossings.toml` holds the four crossings, the project's benches and one row,
bias_ok_trip, which gives bias_trip its 20 seeds there (`signoff sim signoff/crossings/crossings.toml
bias_trip`).
The runs are from 2026-12-24, at the commit that adds this file. clkgen has no bench of its own, so
step_settle, which runs it with the network, stands for it.

These runs predate the opamp's CM servo, the bias block's overstress fixes, clkgen's RC gaps and
the redrawn network (failures F22, F28, F29, F35). They have not been run again since, so the
table below is of the earlier design (listed as `crossings` in signoff/pending).

| crossing | process | vdda | temperature | res, cap |
|---|---|---|---|---|
| ss_hot_low | ss | 1.62 V | 85 C | high |
| ff_cold_low | ff | 1.62 V | -40 C | low |
| tt_rc_high | tt | 1.8 V | 27 C | high |
| tt_rc_low | tt | 1.8 V | 27 C | low |

## Results

| bench (block) | figure | ss_hot_low | ff_cold_low | tt_rc_high | tt_rc_low | row's limit |
|---|---|---|---|---|---|---|
| bias_start (bias) | start_us | 0.141 | 0.091 | 0.068 | 0.082 | <= 2 |
| bias_start | vdda at which bias_ok rises, V | 1.526 | 1.551 | 1.504 | 1.586 | about 1.55 |
| ota_loop (ota) | pm_deg | 74.3 | 65.7 | 76.6 | 64.6 | >= 55 |
| ota_loop | cm_pm_deg | 99.7 | 89.2 | 100.2 | 90.8 | >= 55 |
| ota_loop | dc_gain_db | 72.5 | 74.5 | 75.1 | 73.4 | |
| ota_offset (ota, cdn) | offset_mv, no mismatch | 0.004 | 0.004 | 0.005 | 0.005 | <= 0.25 |
| ota_offset | track-state output CM - vcm, mV | +76 | -63 | +54 | +60 | |
| trim_sweep (preamp, latch) | range_mv | 50.2 | 38.5 | 42.2 | 42.0 | >= 30 |
| trim_sweep | step_mv | 3.24 | 2.49 | 2.72 | 2.71 | |
| switch_ron (cdn) | worst, tracking / vcm-lifted / low / high class, ohm | 406 / 3243 / 1139 / 1956 | 202 / 1526 / 601 / 1886 | 249 / 1607 / 618 / 1974 | 263 / 1700 / 618 / 1974 | |
| step_settle (cdn, ota, clkgen) | settle_ns | 12.4 | 7.0 | 9.2 | 7.9 | <= 25 |
| step_settle | division ratio error, % | -0.002 | +0.029 | +0.025 | +0.038 | |

No block stopped working at a crossing, and every locked row that these benches carry holds there.
Three figures are worth noting:

- ss_hot_low gives the slowest settling (12.4 ns) and the highest on-resistance of every switch
  class. It is still half the settle row's limit.
- The opamp's output CM in track is off vcm by 54..76 mV at every crossing, the same fault as at
  the sign-off corners (failure F22).
- bias_ok rose at 1.504..1.586 V of vdda in these runs of the former detector, whose trip followed
  the resistor corner. The present detector is a ratio against the reference: bias_trip reads
  1.573..1.586 V over the 20 seeds at the four crossings (signoff sim, 2026-12-25).
