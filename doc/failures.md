# Design failures

One entry a failure: what was seen (figure, corner), the cause, the fix, and the run that showed
it fixed. Every figure here comes from the schematic, from benches that hold the network's extracted
netlist with the other blocks' schematics, or from a scratch deck of them; none is from the model.

## F1: reference gain error of 0.4% from the reference switches' channel charge (cdn)

- Seen: the network with an ideal opamp (a scratch deck outside the project, tt, 2026-12-24,
  +200 mV input) gave a first step of -502.1 mV for -500 mV, and every later step 0.4% large too.
  C1 held 1.0005 V at the sampling instant, but the division left 0.50211 V on each capacitor.
- Cause: the charge that the reference switches leave on C1's bottom node as they open is part of
  the charge that every division halves, and the two sides differ (a 4 um pfet at 1.30 V on one
  side, a 2 um nfet at 0.30 V on the other): about 1.9 fC of differential charge. Bottom-plate
  ordering cannot help here, since the bottom node is the one whose charge is shared. The
  share switch's dummy half-switches, driven at vdda levels, added a little more.
- Fix: reference switches cut to the least widths that settle in track (pfet 1 um, nfet 0.5 um; 7 ns
  and 2 ns time constants against 100 ns), the share dummies removed, and each bottom node given
  the other's switch junctions, held off, so that C1 and C2 see equal parasitics.
- Shown fixed: the same scratch deck gave 0.50034 V after division 1 (0.07%) and r8 within 0.2 mV
  of its ideal value. step_settle prints the division ratio on the whole circuit.

## F2: bias start-up stuck at ss_cold (bias)

- Seen: bias_start at ss_cold (signoff sim, 2026-12-24): the core sat at pg = ng = 0.58 V with
  ib_ota 0.36 uA, start_us 3.2 (the window's length).
- Cause: the start-up device joined pg to ng; at 1.62 V and -40 C the two thresholds add to more
  than vdda, so pg = ng is a second stable state with no current.
- Fix: the start-up device's source goes to vss, so it pulls pg down. Shown fixed: bias_start at
  ss_cold, start_us = 0.094 us (same date).

## F3: bias_ok inverted, then early, then glitching on a supply ramp (bias)

- Seen: the first detector was inverted; the second (a pfet replica on pg) rose at 35% of the final
  current during start-up and glitched high at vdda about 1.26 V on the ramp.
- Cause: the first compared two currents of one branch (a 2 um nfet carries 13% less per um than an
  8 um one), which says nothing about start-up; in the second, pg and ng lead each other during
  start-up.
- Fix: a detector judged on ng alone (the nfet copy of the beta multiplier) with units of equal
  width, and a pull-down while the start-up is active. bias_start prints bias_ok_us: 0.22 / 0.29 /
  0.20 us at tt / ss_cold / ff_hot (same date); it now rises late (at about 105% of the final current,
  past a small overshoot), which errs on the safe side.

## F4: slow vsum recovery after an accumulation's charge dump (bias)

- Seen: 72 ns to return within 2 mV (tt) in the first cut; with a 200 kohm load the loop rang
  (8 mV undershoot, 26 ns tt, 33 ns ss_cold) against 40 ns.
- Fix: a 20 um error-amplifier pair, L = 0.5 um for its load and sink, and a 150 kohm load:
  vsum_recover_ns 21 / 23 / 13 ns at tt / ss_cold / ff_hot on bias_start (same date).

## F5: bench meters and measures (bias_start)

- Seen: 0 V current meters alternated +-5% between steps under trapezoidal integration; and a
  `meas when` with no crossing voided the whole run.
- Fix: gear integration in that bench; crossings read from the samples, so a reference that never
  starts prints the window's length (a failing figure), not nothing.

## F6: preamp switches with the kit device's terminals in the wrong order (preamp)

- Seen: trim_sweep at tt: a singular matrix at the preamp's gate node, gmin stepping failed and the
  trip measure found nothing.
- Cause: eight switches written as drain-source-gate instead of the kit's drain-gate-source-bulk.
- Fix: terminals reordered; the next tt run measured.

## F7: preamp gain 10.75 instead of about 17 (preamp)

- Seen: trim_sweep at tt printed a gain of 10.75.
- Cause: the 0.15 um pair's own output resistance (~105 kohm) in parallel with 65 kohm loads.
- Fix: 100 kohm loads: gain 13.2 / 15.0 / 12.7 at tt / ss_cold / ff_hot (trim_sweep, 2026-12-24).

## F8: trim step under 2.0 mV at ss_cold (preamp, by estimate)

- Seen: with the DAC unit current of tt (0.282 uA) and the pair's gm at ss_cold, the step came out
  near 1.88 mV (an estimate from two runs, not a bench figure).
- Fix: the pfet feeding the trim mirror widened from 16 to 18 um: step 2.09 mV at the centre code at
  ss_cold (trim_sweep, 2026-12-24).

## F9: trim_sweep slow, and its supply current wrong (trim_sweep)

- Seen: about 3 min a run; idd_ua 164 uA at ff_hot.
- Cause: `alterparam` with `reset` re-reads the kit's models for every code; and the DC solution
  left the latch's SR stage at its metastable point, drawing crowbar current from the shared
  supply.
- Fix: the code sources changed by `alter`, with windowed sweeps (about 16 s); the latch on its own
  bench supply (idd_ua 59.5 uA at ff_hot). A `.control` comparison `(a > b)` was read as a
  redirect; `gt`/`lt` are used.

## F10: summing-node common mode drifting up through a conversion (cdn, bias)

- Seen: adc at tt (signoff sim, 2026-12-24): the summing nodes' common mode rose from 0.267 V in
  cycle 1 to 0.393 V in cycle 9, eating the opamp's input headroom (design review R3). A scratch
  copy of step_settle's deck showed the cause step by step: C1 and C2's joined bottom nodes lost
  about 18 mV of common mode at every division, and the summing nodes gained about 17 mV at every
  accumulation.
- Cause: an accumulation leaves C2's bottom plate, with its parasitic capacitance (plate and
  junctions, ~0.1 C), at vsum; joined to C1's bottom at the next division, that charge pulled the
  shared node below vcm, and C2's top then carried the difference into the summing nodes. The plan
  took "both plates at the summing level" to mean no common-mode charge moves; the parasitic breaks
  that. Second, vcm's 2 x 50 kohm divider sagged 55 mV over a conversion under the boosted switches'
  charge, and the bottom nodes followed it.
- Fix: a new line c2r lifts C2's bottom to vcm while its top floats, after each accumulation and
  before the top and share switches close (no differential charge moves; C2 keeps what it held);
  top and share now close 3 and 4 gaps after the rise. vcm's divider is 2 x 12.5 kohm (40 uA from
  the reference, none from vdda) and the vcm-lifted boosters use 50 fF.
- Shown: the scratch copy of step_settle's deck (tt): vcm holds within 12 mV; the summing nodes rise
  52 mV over a conversion instead of 121 mV. Still open: a residual common-mode loss of about 6 mV a
  division at the bottom nodes, most likely switch charge on C2's bottom; adc prints the
  summing nodes' common mode in cycles 1 and 9.

## F11: opamp tail nearly in triode at ss_cold (ota)

- Seen: 20 mV of Vds - Vdsat on the tail at ss_cold (scratch run, 2026-12-24).
- Cause: at L = 1 um the pair's |Vth| was 1.15 V and the tail's Vdsat 0.14 V, from a 1.62 V supply
  with the inputs at 0.25 V.
- Fix: L = 0.5 um for the pair, the tail and its bias diode; tail 400 um, diode 80 um: 0.19 V of
  tail margin. ota_headroom at ss_cold: margin_mv 99.5 (signoff sim, 2026-12-24).

## F12: opamp pfet cascode in triode at ff_hot (ota)

- Cause: the first stage's output sat at 0.81 V, too near the cascode's source.
- Fix: nfet loads 10/0.5 um (output 0.71 V) and 40/0.35 um cascodes: ota_headroom at ff_hot
  margin_mv 67.9 (same date).

## F13: opamp phase margin 48 deg, then 20 deg with too large a zero resistor (ota)

- Seen: ota_loop at tt: 48 deg (second pole ~105 MHz from the second stage's gate capacitance and
  150 fF of CMFB capacitors on the outputs); with Rz ~5 kohm, a gain bump past crossover gave 326 MHz
  and 20 deg at ss_cold.
- Fix: L 0.5 um loads and second stage, L 0.35 um pfet loads, 20 fF CMFB capacitors, Rz ~2.6 kohm:
  pm_deg 72.3 / 77.7 / 63.9 at tt / ss_cold / ff_hot (ota_loop, same date).

## F14: opamp CMFB loop margin 44..50 deg (ota)

- Cause: the first stage's common-mode loop (250 kohm resistors into the load gates) resonated with
  the Miller capacitors.
- Fix: 50 fF across each common-mode resistor: cm_pm_deg 95.4 / 99.9 / 92.3 (ota_loop, same date).

## F15: headroom bench started with its boosted switches uncharged (ota_headroom)

- Seen: r0 649 mV instead of 990 mV at ss_cold, and margin -74 mV.
- Cause: the bench held track high from t = 0, so the network's boosters never charged their
  capacitors (they charge while their phase is low); the wrong common mode then drove the tail into
  triode. A bench fault, not the network's.
- Fix: every phase low for the first 40 ns, as after power-down in the ADC.

## F16: CMFB control node undefined at the operating point (ota_loop)

- Seen: the same deck gave different figures with different `save` lines.
- Fix: a 1 GH inductor stopped the transient ("timestep too small"); an `.ic` on that node serves.

## Open from the opamp's first cut (not failures of a run, budgets missed)

- Input offset sigma about 2.1 mV against the 0.5 mV budget (30 seeds at tt in a scratch deck, not a
  signoff run): the nfet loads give about 1.9 mV, the pair 1.0 mV. Four times larger loads gave
  1.37 mV but cut ff_hot's phase margin to 39 deg. This makes the second review's S1 real.
- Feedback factor 0.27..0.30 against the planned 0.37 (crossover still 134.5 MHz at ss_cold);
  gain margin 7.3 dB at ss_cold; slew about 143 V/us a side against 150; output common mode off vcm
  by +19 / -45 / +55 mV at tt / ss_cold / ff_hot; CMFB removes about 25% of a common-mode error a
  cycle, so from power-down it needs about 1 us to settle, more than R6's 0.7 us.

## F17: preamp switches open in a DC sweep; booster leakage; slow start (preamp, trim_sweep)

- Seen: trim_sweep at ss_cold failed to find a trip (a boosted switch has no charge in a DC
  solution, so it is open); with cdn_boost's sizes the preamp's input switches, which stay on from
  one calibration to the next, lost 52 mV/us of gate drive at ff_hot (subthreshold leakage of the
  off pfets); a first cure with L = 1 um left the booster stuck half off after turn-off, drawing
  75..94 uA; and the cal booster starting uncharged left the pair's gates near 0.15 V at ss_cold
  while trips were measured.
- Fix: trim_sweep is one short transient per code starting in cal, with the trip the mean of an up
  and a down crossing; the preamp's booster has mpc 2.52/0.5 and mpx 1.26/0.5 um (same W/L), drooping
  0.48 mV/us at ff_hot, 0.21 at tt; `.ic` on the pair's gates in the bench. trim_sweep then met
  trim_range at every corner: 42.07 / 35.07 / 46.95 mV (signoff sim, 2026-12-24).
- Still open: the input switches' boost must be refreshed within about 1 ms at 85 C; only a
  calibration refreshes it now (listed: `preamp-boost-refresh`).

## F18: trimmed comparator offset up to 9.6 mV under mismatch (cdn, ota; found by cmp_trim)

- Seen: cmp_trim at tt with 20 seeds (signoff sim, 2026-12-24): offsets after trim of 0.51 to
  9.59 mV in the first eight seeds, four above the 2 mV row. In each of those, the opamp's output
  common mode during the search was far from vcm (0.37 V, 0.44 V, 0.60 V, 0.72 V against 0.80 V); in
  the seeds that passed it was 0.77..0.85 V. The first residue of a conversion also missed its input
  by 4..25 mV.
- Cause: in WAKE and CALIBRATE the network holds the summing nodes equal and shorts the outputs. A
  mismatched opamp then saturates differentially, its class-A output stages fight through the short,
  and the shorted common mode falls where the switched-capacitor CMFB cannot hold it; the CMFB
  then carries a wrong state into the conversion. The preamp is calibrated with its gates at vcm but
  compares at the opamp's common mode, so its offset moves with the difference.
- Fix: not done (closing mismatch is later work). The track state needs a defined opamp: e.g.
  unity feedback with a level shift in track (which would also auto-zero the opamp, second review
  S1), or calibration at the opamp's own output common mode. Listed in signoff/pending under
  offset_trimmed.
- The whole run (signoff run, 2026-12-24) gave 27 of 60 seeds above 2 mV (worst 189 mV at ff_hot
  seed 4). tt seed 4 gave 9.59 mV there; scratch copies of its deck gave 2.16 mV (trim code 13, not 15),
  both with a 1 ns step and with looser tolerances at the 0.2 ns step. So a seed in this state
  depends on the solver's numerics, as an ill-defined track state would.
- A first cut of cmp_trim's measurement mixed a track-state and a conversion-state point and gave
  gains of -0.2..12.5 against the preamp's ~13: the trip is now read from two conversions' first
  residues (+6 and -6 mV), which share their settling state.

## F19: a wrong first decision in step_settle at ss_cold (step_settle)

- Seen: `signoff run` (2026-12-24): at ss_cold the first accumulation of the +200 mV conversion was
  straight (r1 = +697 mV) instead of crossed, so the settle measure found nothing.
- Cause: the bench held cal low from t = 0. The preamp's input switches charge their boosters only
  while cal is high, so they stayed open and the comparator decided on a floating input. The
  controller always calibrates after a wake-up; the bench did not.
- Fix: the bench raises cal for 200 ns in track. step_settle at ss_cold: settle_ns 10.34, steps
  -497.6 / +497.6 mV, division ratio 0.49971 (signoff sim, 2026-12-24).

## F20: power-down current 4.08 uA at ff_hot (clkgen, cdn)

- Seen: `signoff run` (2026-12-24): adc_pd at ff_hot, 4.08 uA against 2 uA. Meters on each block's
  supply in a scratch copy of that deck: clkgen 2.87 uA, cdn 0.75 uA, the rest below 0.25 uA each.
- Cause: pfet_01v8 at its least length leaks 57 nA per um of width at ff, 85 C, 1.98 V, against
  1.4 nA per um at L = 0.18 um and a few pA at 0.25 um (scratch op run, same date); the logic's and
  the boosters' pfets were at 0.15 um.
- Fix: every pfet of clkgen, the boosters' pfets and the reference pfet at 0.18 um. adc_pd at
  ff_hot: current_ua 0.624 (signoff sim, same date).

## F21: the auto-zeroed opamp nulled, but the offset bench missed (ota_offset)

- Seen: a first cut of an auto-zero loop (nfet followers into a small pfet nulling pair, 100 fF
  storage) and its bench ota_offset (signoff sim, 20 seeds, 2026-12-24): the summing nodes' own
  difference after eight accumulations was 0.001..0.041 mV at ss_cold and 0.001..0.051 mV at ff_hot,
  but |r8|/9 was 0.089..2.58 mV and 0.066..5.97 mV against 0.25 mV.
- Cause: with the divisions running, C2 already carries about 0.3 mV of difference between its two
  sides when its division ends, and it grows while `top` is closed and C2's bottom floats. It moves
  with the mismatch draw, and it comes from the network's switches and bottom-node parasitics, not
  from the opamp. At tt without mismatch, 1.23 mV of that came from the reference switches (C1p's
  bottom 7.7 mV above C1n's at a 0.8 V reference) and the unequally boosted share switches.
- Fix: the bench, not the circuit. With the share switch held open, C2's bottom floats while its
  top is at vcm, so C2 is never emptied and every step adds the last one's error. With the share
  switch running, the references cannot sit at vcm: the pfet that passes vrefp does not conduct at
  0.8 V. ota_offset now runs two conversions of zero with the real references, one with every
  accumulation straight and one with every one crossed, so the reference's part cancels in the
  mean of the two residues. With one track cycle between them, the second conversion's r0 was up
  to 26 mV off at ss_cold (listed as `inter-conversion-memory`); with 0.5 us between them, the
  effective offset is 0.001..0.084 mV at ss_cold and 0.001..0.176 mV at ff_hot over 20 seeds, against
  0.25 mV (signoff sim, 2026-12-24).

## F22: the opamp's output common mode is off vcm in track (ota)

- Seen: the auto-zeroed opamp at ff_hot, 20 seeds: the track-state output CM +19..+131 mV off vcm,
  which lifted the summing nodes to 0.31..0.35 V in conversion. Without mismatch, adc prints the
  output CM at the first search trial as 0.734 / 0.812 / 0.905 V at ss_cold / tt / ff_hot, and
  ota_offset with a 3 us track (settled) -41 / +25 / +81 mV (signoff sim, 2026-12-24).
- Cause: the switched-capacitor CMFB holds out_cm - vcm = ctrl - vbr, so any error of the replica
  that makes vbr shows in full. The replica (a 1.25/0.35 pfet diode fed by a copy of the first
  stage's load) balances at tt only, because its devices see other drain voltages than the real
  ones. With the replica made exact (below), about -100 mV remain, which is the CMFB's own charge:
  its switches' injection and the boosted gates' feedthrough into Cr and ctrl.
- Tried, none landed (scratch copies, ota_offset at ss_cold and ff_hot, 2026-12-24):
  1. Cr's ctrl-side plate kept on ctrl, to make the CMFB integrate. ctrl then has no DC path and
     keeps its charge, so the outputs ran to the rails (-759 / +896 mV).
  2. The replica's drain held at vcm by a small OTA (nfet pair 10/1, 0.5 pF on vbr). Cr's refresh
     kicks vbr every cycle, and the replica's drain, with a gain of 30..100, swings 0.12..1.18 V:
     a limit cycle, CM -97..-117 mV.
  3. With 2, Cr 60 fF and the output-side switches at W 0.42: -97 / -54 mV.
  4. With 2, 100 kohm from the replica's drain to vcm (to lower that node's impedance) and no
     0.5 pF: vbr still swings 0.30..0.67 V in track, CM -100..-129 mV at ss_cold, ff_hot and tt.
- Fix (fifth attempt, landed): a servo trims Cr's reference. Two 500 kohm resistors sense the
  outputs' mean, a 0.2 uA error amplifier integrates its difference from vcm on 0.5 pF (with
  200 kohm for a proportional part), and an nfet copy of the nbf diode sets the current of a
  small pfet diode whose gate, vrr, is the reference that Cr takes in c1. The integrator's
  capacitor is tied to nbf, so the trim starts at its nominal current when the bias comes up. Cr
  went from 20 to 40 fF, which the servo now allows, to bring the outputs up faster after a wake,
  and WAKE went from 8 to 11 cycles (wake 2.926 us). A deck of the opamp, network and preamp
  from pd's release shows the output CM within 3 mV of its final value 1.2 us after it at every
  corner, and -2..0 mV off vcm when settled. adc prints the output CM at the first search
  trial as -9.6 mV at ss_cold and +4.8 mV at ff_hot, against -66 and +105 mV before (signoff
  sim, 2026-12-24).
- With the servo, ota_offset at ff_hot over 20 seeds gives at most 0.145 mV with the bench fed by
  the bias block (0.547 mV without the servo), and ota_loop's CM phase margin is 93.6 deg at ff_hot.

## F23: a comparator bench at 4.4 minutes a run (cmp_trim)

- Seen: a comparator bench (bias, preamp, latch, clkgen and the controller, with a bench tracker that
  steps the input against the latch's decisions) took 3 min 40 s alone at tt for 4.6 us, and 4.4
  min a run with eight runs sharing the cores (signoff sim, 20 seeds, 2026-12-24), against 30 s.
  Its first cut also printed a trimmed offset of 13.9 mV, more than the tracker's 8 mV reach, and
  its `.control` used `{vccd}`, which is not substituted there.
- Cause: about 500 transistors at an average step of 0.17 ns; the tracker's first phase is not yet
  understood.
- Fix: cmp_trim was rewritten: after the controller's search it bisects the input on the latch's
  own decisions (7 decisions, 4 mV down to 62.5 uV), then forces code 16 and bisects again
  (9 decisions). It still takes 4..5 minutes a run: about 470 time points a clock cycle, 90% of them
  in the 10 ns after each edge, on clkgen's gap chains. A larger step limit, trtol 40, gear and KLU
  barely helped; chgtol 1e-12 made it faster but gave wrong trim codes (23 or 17 for 15), so the
  default tolerances stay. The run time is listed (`cmp-trim-latch`, `ci-time`).

## F24: the drawn network's first cut (layout/cdn.tcl)

- Seen: a helper procedure named `snap` replaced Magic's own `snap` command, which the kit's
  capacitor generator calls, so every capacitor placement failed with "wrong # args". Renamed
  `on_grid`; every capacitor then placed. Magic's full DRC of the script's output (2026-12-24) then
  found errors of four kinds: capm.11 (metal3 exits 0.4 um from a capacitor, 1.34 um needed),
  licon.9 (the pfet gate contact 0.19 um from p-diffusion, 0.235 um needed), via3.5 (metal3
  enclosure of via3 at track ends) and met3.6 (metal3 pieces under the least area).
- Fix: not done. The bounding box is 139.7 x 151.4 um.

## F25: the bias block's reference changes, first cut (bias, bias_start; work in progress)

- Seen: a 5 uA vcm divider with a buffer, both off in power-down, and a supply detector for bias_ok
  (bias_start, signoff sim, 2026-12-24). Three faults were met on the way:
  - The vsum tap chain drew 0.99 uA from vrefn in power-down at tt, because it had no switch. An
    nfet at its bottom on pd_b took it to 0.6 pA at ss_cold.
  - The supply detector, degenerated by 100 kohm, tripped at 1.87 V at tt, 1.64 V at ss_cold and
    above 2.0 V at ff_hot, because the core's current-times-resistance term moves about 30% over
    the corners. Without degeneration and with a 4/8.25 divider, bias_ok rose at a vdda of 1.538,
    1.562 and 1.547 V on a 10 us ramp at tt, ss_cold and ff_hot.
  - With the bench's window shortened to 1.25 us, the planted start-up fault printed start_us 1.25
    and met the row. A window to 2.45 us makes a reference that never starts read 2.25 us, and the
    planted fault is caught again at tt.
- Still open: vcm shifts 4.5..5.4 mV under the network's charge, and the block draws 108 uA at tt
  against its 60 uA budget. The change is not landed, since it was not run in the whole circuit.

## F26: a vector d_buffer in the whole-circuit decks (adc, adc_pd)

- Seen: `signoff sim` (2026-12-24): ngspice stopped with "Scalar connection expected, [ found" on the
  line that delays the controller's nine lines by 3 ns.
- Cause: d_buffer is a scalar code model; only some XSPICE models take vector ports.
- Fix: one d_buffer a line. adc then gave the codes 51, 102, 153, 205 at tt, 50, 102, 153, 205 at
  ss_cold and 51, 102, 153, 204 at ff_hot (signoff sim, 2026-12-24).


## F27: the first decision after a track-state output of the other sign, at ss_cold (track_flip)

- Seen: track_flip at ss_cold (signoff sim, 2026-12-24), the whole circuit with the controller's
  calibration, one opamp load shifted 8 mV with ngspice `alter` (delvto):
  - shifted down, the track-state output ran to -1615 mV, and r0 was -20.6 mV at the strobe
    instead of +1 mV;
  - shifted up, the track output was -63 mV instead of about +50 mV (it is +52.7 mV at tt), and the
    preamp's output was +12.6 mV at the strobe for r0 = -1.48 mV.
  Both decisions were wrong: wrong_decisions = 2.
- Cause: at ss_cold the output CM in track sits 66 mV below vcm (F22), so the nfet followers put
  the nulling gates near 0.07 V and their sinks leave saturation. The auto-zero loop then has too
  little gain and range to null 8 mV. The second decision most likely shows a trimmed comparator
  offset above 1.5 mV at the output CM of conversion, which is not the CM it was trimmed at.
- Tried after the first run (doc/attempts/track_flip.md):
  2. The output CM held at vcm by the servo (F22): the CM at the first search trial is -9.6 mV at
     ss_cold, but track_flip prints the same: -1612 mV and r0 = -156 mV shifted down, -63 mV and
     r0 = -1.19 mV shifted up, one decision wrong.
  3. The followers' level raised about 40 mV (W 40, 2.5 uA sinks): no change, so the sinks'
     headroom is not the cause either. Not kept.
- Fix: not found. At ss_cold both cases sit about 110 mV below their tt values after az and rst
  open, which points at the auto-zero's opening, not at the loop's range. The row stays a miss.

## F28: overstress at ff_hot, 2.58 V (stress)

- Seen: stress at ff_hot (signoff sim, 2026-12-24): 662 of 821 MOS above 1.98 V at some instant;
  the worst is bias's start-up device xms3, Vgd 2.58 V at 0.021 us. Every switch that findings D4
  and A4 name (input, hold, tops, share, c2r, the auto-zero) stays at or below 1.79 V.
- Causes, by group:
  - bias: the start-up node su dips to -0.60 V for 2 ns at pd's fall; the vcm buffer's mirror gates
    float up to 2.24 V for about 100 ns while vcm rises from 0 V;
  - clkgen: the L = 1 um delay inverters overshoot 0.23..0.39 V at every edge, and stack nodes of
    NAND3 and NOR gates sit 0.5 V outside the rails for up to 1.7 us;
  - boosters: their internal nodes dip to -0.2 V at turn-on (up to 2.20 V);
  - ordinary edges of logic and phase lines pass a rail by up to 0.1 V for tens of ps (367
    devices), so the logic fails a 1.98 V bar on its own.
- Fix, bias part: the start-up pull-up's long device now sits at vdda behind a short pd switch, so
  su stays at 0 V; two matched 0.5 uA bleeds keep the vcm buffer's mirror diodes conducting while
  vcm rises, and 0.45 pF on its tail slows the turn-on; each current pin has 0.5 pF; the NAND's
  stack node is clamped; pd and pd_b reach bias through ~19 kohm. Bias's worst went from 2.58 to
  2.035 V, and no bias device is above 2.05 V (stress at ff_hot, signoff sim, 2026-12-24). A first
  try put 50 fF from ok1 to vss, which held ok1 low on a slow ramp and let bias_ok rise at a vdda
  of 1.0 V; the capacitor now goes to vdda (bias_ok at 1.563 V at ss_cold).
- The whole row still misses: 2.47 V in clkgen, 674 devices above 1.98 V. The drawn network's
  boosters reach 2.18 V at turn-on, where bb dips 0.19 V for about 0.3 ns (the network's deck
  through scripts/stress.py at ff_hot).

## F29: the drawn network, and its boosters under the drawn load (layout/cdn.tcl, cdn)

- Seen, in the drawing (Magic full DRC and the kit's KLayout deck, 2026-12-24):
  - capm.11, 174 boxes: metal3 exits in the 1.2 um gaps stood 0.4..0.6 um from other capacitors,
    where 1.34 um is needed. Fix: every exit on metal4, gaps of 2.4 um with a vss lane in each.
  - licon.9: a pfet gate contact 0.19 um from p-diffusion. Fix: the contact moved to 0.25 um.
  - via3.5 and met3.6: one channel used the other booster row's track keys, so the boosters'
    capacitors floated. Fix: each booster takes its own row's tracks.
  - An off-grid riser centre made a via3 with no cut, which split C2p's bottom node in LVS. Fix:
    centres snapped to the 5 nm grid first.
  - The C1 and C2 bottom tracks ran side by side: 14.4 / 11.0 fF of coupling between the two
    nodes. Fix: shields, track order, trim plates in place of a twin riser, separate device groups;
    1.3 / 1.5 fF. The bottom nodes' totals now differ by 0.13 / 0.29 fF (p / n side).
  - Both DRC decks then report no error; LVS matches once the schematic's estimated wire loads are
    left out (a scratch copy, `signoff run signoff/cdn.toml --only lvs,drc`).
- Seen, on the extracted network (`signoff run signoff/cdn.toml`, 2026-12-24): the division ratio
  error is 97.7 / 40.8 / 18.4 % at tt / ss_cold / ff_hot, against 0.050 / 0.023 / 0.086 % on the
  schematic.
- Cause: the four boosters lifted from vcm (C1's and C2's tops, both share switches) do not start
  with 18..24 fF on their gate lines and about 10 fF on their inner node: the pfet that joins the
  boost capacitor to the gate and the nfet that starts it fight while the capacitor's bottom floats.
  With 25 fF on each gate line the schematic alone fails the same way at tt. The schematic's
  estimated loads (5 fF) were too small. A second, smaller error: c2r's boosted gate kicks C2's
  floating bottom 0.15 V (schematic) to 0.24 V (extracted) at turn-off, which cancels only while
  the two sides match.
- Fix: the booster's start-up pfet (mpx) now has its source on vdda and its gate on the phase, so
  it is off as soon as the phase rises and nothing fights the nfet that starts it. Each Cb is
  sized against its extracted load (lifts of 0.70..0.87 vdda). Four more faults were met on the way:
  - C2's reset was too slow at ss_cold (0.39 V left on its bottom, 1.13 %), because the booster
    took Cb's charge from C2's own bottom. The c2r boosters are now lifted from vcm.
  - C2 kept 19..20 mV after c2r with its top floating, 1.6 mV apart between the sides. C2's top now
    goes to vcm in c2r too, so C2 starts every division empty.
  - With the riser gone, C1's bottom carried 17 fF more than C2's. The old trim plates gave way to
    one 6 x 6 um plate on C1p.
  - The C2 top tracks coupled 8.4 fF into sump and 4.4 fF into sumn (a flip offset of -3.8 mV). A
    vss shield brings them to 4.01 and 4.08 fF.
  The estimated wire loads are gone from the schematic; LVS matches (140 devices, 30 ports), and
  the division ratio error on the extracted network is 0.031 / 0.031 / 0.095 % at tt / ss_cold /
  ff_hot (`signoff run signoff/cdn.toml`, 2026-12-24).
- Still open: in the whole converter on the extracted network, step_settle's first division is
  0.25 % short at tt and 0.29 % at ss_cold, against 0.03 % for the network alone. The cause is not
  found (listed as `cdn-in-converter`).

## F30: the latch kept its last decision (latch)

- Seen: cmp_trim at tt without mismatch, waveforms saved (signoff sim, 2026-12-24): the latch kept
  its last decision against +3.2 and +10 mV of preamp output at the strobe. A latch-only deck at a
  0.01 ns step kept the old decision up to 5 mV of the other sign. In track_flip at ss_cold it kept
  q = 1 against -22 mV.
- Cause: the NAND SR latch sat directly on the StrongARM's on/op nodes, and its input load follows
  the state it holds.
- Fix: two inverters a side between on/op and the SR latch. The latch-only deck then decides right
  from +-0.1 mV after +-30 mV at tt, ss_cold and ff_hot. Note that a latch-only deck with a 0.2 ns
  step limit decided +-30 mV wrongly, so such decks need a fine step.

## F31: the trim search ended up to one and a half steps low (preamp)

- Seen: cmp_trim at ff_hot, 10 seeds, with F30 fixed: every trimmed trip was negative, -1.81 to
  -5.31 mV, 9 of 10 above 2 mV.
- Cause: the controller keeps a bit while the trial's trip is below zero, but the half-step current
  raised the trip while cal was high, so the search ended 0.5 to 1.5 steps low.
- Fix: the half step now lowers the trip while cal is high, so Vtrim = -(c - cal/2 - 15.5) x step.
  ff_hot then gave -1.31 to +2.94 mV, 3 of 10 above 2 mV, and tt and ss_cold at most 1.31 and
  1.06 mV. trim_sweep is unchanged (range 42.08 / 35.08 / 46.97 mV). The rest at ff_hot is the
  opamp's output CM: seed 1 trips at +1.06 mV with the preamp fed at vcm and at +2.94 mV at the
  opamp's CM, 108 mV higher (F22). The preamp's trip moves up to 1.7 mV at the end codes over
  +-130 mV of input CM, and at ss_cold the end codes lose their trip at -130 mV.

## F32: the stress bench's first input, and its script's deck title (stress)

- Seen: the first scratch run of the stress bench (2026-12-24) put -2.8 V differential into a
  fourth conversion (pins at 2.2 and -0.6 V) and gave a false worst of 2.86 V. Its script would also
  have read a deck title beginning with "m" as a MOS, because ngspice numbers the title line.
- Cause: the bench's input expression took a fourth counter state; the script skipped no title.
- Fix: the input holds -0.2 V after the first valid and the run stops at 3.75 us (pins 0.08..1.48 V,
  codes 255 and 102); the script skips the first unnumbered line. A test of the script fails
  without that guard.

## F33: a co-simulation library from another tree (adc, stress)

- Seen: ngspice stopped with "mismatched XSPICE/co-simulator output counts: 20/19" in a work tree
  whose build/cosim was copied from another tree.
- Cause: the library had been built from an older controller, and make saw nothing newer.
- Fix: `rm -rf build/cosim; make cosim`. CI builds it from a clean clone.

## F34: benches fed by the bias block (ota_loop, trim_sweep, ota_offset; D9)

- Seen: with vcm from the bias block's buffer, ota_loop's DC ties from the outputs to vcm carried
  the held CMFB's current into the buffer, so vcm sat at 0.836 V. trim_sweep took 36 s. ota_offset
  at ff_hot gave 0.547 mV for seed 3 before the servo (F22), with the output CM 119 mV above vcm.
- Fix: ota_loop ties its outputs to a DC copy of vcm (vcm then reads 0.8006 V); trim_sweep's step
  limit went from 1 to 2 ns with the same figures at tt (19..24 s); ota_offset with the servo
  gives at most 0.145 mV at ff_hot (signoff sim, 20 seeds, 2026-12-24). ota_offset now takes
  30..32 s a run, over its 20 s budget, because the bias block adds 480 equations.

## F35: clkgen's gap chains, stacks and a glitch on rst (clkgen, cmp_trim, stress)

- Seen: the L = 1 um delay inverters of the gap chains overshot a rail by up to 0.39 V at every
  edge, and inner nodes of NAND3 and NOR stacks sat 0.24..0.5 V past a rail (2.47 V in stress at
  ff_hot). A deck of clkgen alone showed rst opening for about one gap at the start of every
  sampling cycle, because smp and a low delayed clock overlapped for a gap. cmp_trim took 265 s a
  run alone at tt.
- Cause: fast inputs kicked the slow outputs through their gate-drain capacitance; an inner stack
  node floated at a rail whenever a neighbour's gate swung; rst was decoded before az had opened.
- Fix: each gap is a res_high_po of about 42 kohm into a 5 x 5 um MIM capacitor and two small
  inverters (gaps of 2.0 / 3.2 / 1.5 ns at tt / ss_cold / ff_hot, 12 MOS down to 4 a gap); every
  stack is ordered so that no inner node floats at a rail, and gates whose two inputs switch on
  their own are an and-gate of a transmission gate and a pull-down; rst waits for az to open.
  clkgen's worst in stress went from 2.47 to 2.19 V, none above 2.2 V; cmp_trim took 156..212 s
  alone at tt with the same trim code and figures (signoff sim and direct ngspice runs,
  2026-12-24). ngspice sets trtol to 1 whenever XSPICE devices are present, which is why F23's
  trtol 40 changed nothing; `set xtrtol=7` ran in 77 s but gave a wrong trim code (20 for 13).

## F36: switch_ron on the extracted network (Makefile)

- Seen: the first CI run with cdn's layout key (a clean clone of 6e18b93, 2026-12-25) stopped in
  `make switch_ron` with "unknown subckt: ... cdn_boost", so `make test` exited 2.
- Cause: switch_ron instantiates the network's booster subcircuit on its own, and the extracted
  network is flat, so it keeps no such subcircuit.
- Fix: switch_ron runs with `--schematic` (it measures the switch classes, not the drawing). The
  next CI run on a clean clone (0af9957) passed, with every other figure unchanged.

## F37: the end of track followed the controller's edge (clkgen)

- Seen: with the controller's lines 3 ns late, as in adc, az and rst opened at the fall in the
  sampling cycle, closed again at the rising edge and opened together when trk fell (az 575.6 /
  625.6 / 628.5 ns at tt in a clkgen-only transient). `as` follows rst, so c2r lost its window in
  cycle 1: 0.92 ns at tt with the lines 3 ns late and none at 5 ns, against 2.04 ns in cycle 2.
  clk_phases on that clkgen at tt prints hazards = 8.
- Cause: az and rst were decoded from smp and a low clock, which end at the edge, while trk ends
  only when the controller's line arrives.
- Fix: clkgen captures smp, delayed a gap, in a flop at the gated clock's rise. It opens az at that
  edge, rst a gap later, trkp two gaps later, and closes hold three gaps later through a second flop
  on ck_d3; trk delayed one and two gaps holds each line until its own time. c2r's window is skewed
  0.7..1.5 ns later in every cycle, so that `as`, which opens with rst, opens ahead of it in
  cycle 1.
- Shown fixed: clk_phases prints hazards = 0 at tt, ss_cold and ff_hot with the lines 0, 3 and 5 ns
  late; c2r is 2.07 / 3.34 / 1.54 ns wide in cycle 1 against 2.06 / 3.26 / 1.43 ns in cycle 2
  (signoff sim, 2026-12-25). track_flip at ss_cold still reads its track output at -1612 mV with
  az closed all through track, so its railed output is not this fault (F27 stays open).

## F38: the opamp's clock-high loop (ota)

- Seen: ota_loop judged only the accumulate phase. In the clock-high phase (as and ax low, hold
  closed, the CMFB in c1: the flip and every division) the differential loop had 53.7 / 56.2 /
  47.9 deg and 6.1 / 6.3 / 6.6 dB of gain margin at tt / ss_cold / ff_hot, crossing at 169 / 130 /
  195 MHz (extracted network, signoff sim, 2026-12-25), against 70.1 / 71.8 / 63.5 deg in the
  accumulate phase.
- Cause: C2 is off the summing nodes in every clock-high half, so the feedback factor is about
  1.45 times the accumulate phase's. The loop gain is the same curve lifted by about 3 dB, and
  Cc 0.35 pF, sized on the accumulate phase alone, left that crossover among the poles at
  0.3..1 GHz.
- Fix: Cc 0.5 pF and Rz 2.0 kohm. ota_loop measures both phases in one deck, and the project row
  pm_hold judges the clock-high one: 69.1 / 70.3 / 63.0 deg, with pm_deg 78.0 / 78.8 / 72.6 deg
  and settle 10.3 / 15.3 / 7.5 ns (same date). The slew (100 V/us a side) and the accumulate
  crossover (55 MHz at ss_cold) now sit below the plan's first budgets, which the settle figure
  allows. The clock-high gain margin is 8.8..9.8 dB over the corners and crossings.

## F39: C2's top swung into the summing node at every accumulation (cdn)

- Seen: fifteen whole-circuit conversions at tt on the extracted network (the design review's E4,
  2026-12-25) read codes 127 and 128 together narrower than one LSB, and a model of the sequence
  reproduced them only with 0.5..1.75 mV added to every step's size.
- Cause: C2's top sat at vcm in its reset and in the division and fell 0.55 V to the summing level
  in every accumulation. Its node's parasitic, 16.7 / 18.8 fF (p / n) to nodes that do not move,
  emptied into whichever summing node the decision chose, so the error followed the decision and
  added to every step alike.
- Fix: C2's top is held at vsum in its reset (c2r) and in the division (top), by plain nfets at
  0.25 V, and floats from the fall until as or ax close, so it no longer swings. C2's bottom is
  reset to vcm and returns to vcm in accumulation through a boosted nfet on each sign (two new
  boosters, on as and ax, lifted from vcm), so no common-mode charge reaches the summing nodes.
  C1's top went to vsum as well, which made both top switches plain nfets and freed the two
  booster slots the new boosters took. In the layout the C2 top tracks now stand side by side
  (c1tp c2tp c2tn c1tn), so neither lies beside the vss shield: each top node carries 21.1 /
  20.9 fF besides its own plate, against about 3 fF apart before the reorder. The c2r boosters were
  rebalanced for their smaller load (xbrn's Cb 6.4 um, was 7.6).
- Shown fixed: step_settle's step_sign_error, the part of the size error of steps 6..8 that follows
  the decision, is 0.028 / 0.023 / 0.034 mV at tt / ss_cold / ff_hot, and the part that does not
  follow it (the opamp's offset) 0.045 / 0.042 / 0.104 mV (CI's run on a clean clone, ce4414c,
  extracted network, clkgen's phases, the controller's lines 3 ns late). adc reads 51, 102, 153,
  204 at every corner in the same run. The first cut of the row paired each step of one conversion
  with the same step of the other and missed when both took one sign; at ss_cold the untrimmed
  comparator decided so in CI's first run, so the row now takes the rising and the falling steps'
  mean errors over all six steps.

## F40: the first division and the network's trim surplus (cdn, layout)

- Seen: with cdn_ratio judging the first division against the charge C1 holds before it, the first
  division is 0.17 / 0.13 / 0.21 % long at tt / ss_cold / ff_hot, while divisions 2 and 3 are
  within 0.01 / 0.08 / 0.02 % (signoff sim on the extracted network, 2026-12-25). Inside the
  converter (step_settle) divisions 2 and 3 are off by up to 0.32 / 0.74 / 0.23 %, and by more
  after a step that lowers the residue than after one that raises it.
- Cause, first division: C2's bottom node couples 1.24 / 1.39 fF (p / n) into C1's, which floats
  while C2's bottom returns to vcm in every accumulation, and C1's bottom node is drawn 2.9 /
  1.9 fF larger than C2's to make up for that (the layout's trim plate on the p side). Before the
  first division C2's bottom does not move, so the surplus alone weights the first share toward C1.
  C1 and C2 leave that share at the same voltage, so every later weight carries the same factor:
  for the codes it is a gain of the reference, not a ratio between weights. In a scratch copy of
  the extracted netlist at tt, with the coupling taken out and the two nodes' totals made equal,
  the first division came to 0.04 % and the next two to 0.08 and 0.16 % (before the c2r
  rebalance). A 4 um column gap in place of 2.4 um cut the coupling only to 1.08 / 1.22 fF, so
  most of it lies outside the array, in the device row and its stubs.
- Cause, inside the converter: C1 floats while the outputs step in each accumulation, and its
  bottom node couples 0.9 fF to CA's bottom and the output on its side. A step that lowers the
  residue lowers C1's voltage and one that raises it raises it, which fits the sign of what
  step_settle shows; the part common to both signs is not explained yet.
- Tried: taking C2 to the reference in track, so that its bottom falls to vcm at the first c2r
  while C1 floats as in every later division. The 2 ns c2r could not move C2 by 0.5 V: the first
  division read 0.61 / 0.80 / 0.55 for 0.5 (cdn_ratio, tt / ss_cold / ff_hot). Reverted.
- Open: the network is to be redrawn common-centroid; the redraw is to remove the coupling between
  the two bottom nodes, the surplus with it, and C1's coupling to CA's bottom and the output. The
  rows division_ratio (cdn) and division_in_converter stay pending until then.

## F41: ota_offset read the opamp's gain at a 1 V residue as offset (ota_offset)

- Seen: after C2's top moved to vsum (F39), ota_offset read up to 0.695 mV at ss_cold (seed 6;
  9 of 40 draws over 0.25 mV), against 0.143 mV before (signoff sim, 2026-12-25). Its nominal run at
  ss_cold summed the eight steps to 981.3 mV where 996.1 mV was due, and in seed 6 every step after
  the residue passed about 0.75 V came out about 1.7 mV short. The network before F39, in the same
  bench with the same opamp and clkgen, summed 1001.1 mV.
- Cause: the bench's conversion A was all straight and B all crossed, so the residue climbed to
  +-1 V and stayed there, the outputs 0.25 and 1.35 V at a 1.62 V supply. At that swing the opamp
  loses gain, unequally in the two signs, and the loss read as offset. With C2's top held at vsum
  the summing nodes' common mode no longer climbs step by step (0.235..0.262 V against 0.246..0.304
  V before), which left less headroom at that swing. In a conversion the residue stays within
  0.5 V after the first step.
- Fix: the bench's accumulations are crossed and straight by turns, A starting crossed and B
  straight, so the residue stays within 0.5 V and the steps' part still cancels between A and B.
  Both references at vcm, the plan's first form of this bench, cannot be used: the reference
  switches' classes do not conduct at 0.8 V at ss_cold.
- Shown: with F44 and F45 as well, ota_offset over 20 seeds reads at most 0.132 mV at ss_cold and
  0.151 mV at ff_hot (signoff sim, 2026-12-25). The steps' loss at a residue above about 0.75 V
  stays open.

## F42: cmp_trim's controller was never reset (cmp_trim)

- Seen: in the first cut of the comparator bench without the opamp, the controller held trim code 0
  through the wake, and at ss_cold the search ended on another code.
- Cause: the bench released rstn before the clock's first edge. The co-simulated model starts with
  every register at zero, and its asynchronous reset never saw a falling edge, so it skipped its
  power-down synchroniser.
- Fix: rstn is held low through the first clock edge (released at 30 ns). A bench that releases the
  reset before the first edge meets the same hazard.

## F43: cmp_trim's bisection steps off by up to 4 % (cmp_trim)

- Seen: the two bisections at the same trim code differed by up to 107 uV.
- Cause: the step window read conv straight from the controller, so it opened briefly at each
  conversion's start; the sign read from sgn carried the trapezoidal rule's ringing (+-15 mV for
  tens of ns after each switch), and a linear limit let steps leak.
- Fix: conv is copied while the clock is high, and the sign and the limits saturate. The two
  bisections now agree within 2 uV in 18 runs (signoff sim and runs by hand, 2026-12-25).

## F44: the auto-zero held the CMFB's kick (clkgen)

- Seen: with clkgen's end of track from the rising edge (F37), ota_offset read up to 0.320 mV at
  ff_hot (seed 16; x, the summing nodes' own difference, 0.19 mV), against 0.070 mV with the auto-zero
  opening at the fall as before (same bench, same network, signoff sim, 2026-12-25).
- Cause: the CMFB's c2 switches, which join Cr across the outputs, opened at the same rising edge
  as az. Their mismatched charge kicked the outputs just as the nulling gates were let go, so the
  stored null took part of the kick. With the bench's c2 held 1.5 ns past that edge, the worst of
  20 seeds at ff_hot was 0.137 mV.
- Fix: both CMFB phases run a gap late (c1 = ck_d1 and ck_d2, c2 = not ck_d1 and not ck_d2), so c2
  opens a gap after az; the benches that play the phases follow. ota_offset's worst at ff_hot went
  to 0.123 mV (signoff sim, 2026-12-25); at ss_cold a bench fault remained (F45).

## F45: ota_offset's first track closed `as` at time zero (ota_offset)

- Seen: ota_offset read 0.282 mV at ss_cold (seed 6), every seed with the same sign. The sum of
  the two conversions' residues was -5.3 mV after the first step and did not grow with later
  steps; C1n's and C2n's bottoms started A's first division 4.46 mV below B's.
- Cause: the bench held rst and `as` closed from time zero, so the booster on `as` never charged its
  Cb, and at the end of A's track C2n's bottom sat 10.7 mV off. The 1.7 ns c2r left C2n's top 30..40
  mV from vsum at ss_cold, so most of that reached the first division. clkgen keeps rst and `as` low
  in power-down and closes them a gap after trk.
- Fix: the bench's first track starts at 40 ns (az at 40 ns, rst and trk at 42 ns), as after a wake.
- Shown: ota_offset over 20 seeds reads at most 0.132 mV at ss_cold and 0.151 mV at ff_hot (signoff
  sim, 2026-12-25).

## F46: bias_ok's supply trip followed the resistor corner (bias)

- Seen: bias_trip, a slow vdda ramp with pd low, read bias_ok's rise at 1.515..1.630 V over 20
  seeds at each of tt, ss_cold, ff_hot and ss, -40 C, 1.62 V with res and cap low (signoff run
  signoff/bias.toml, 2026-12-25). At that crossing every draw rose above 1.60 V and several above
  1.62 V, where the controller never leaves WAKE.
- Cause: the detector set 4/8.25 of vdda against an nfet's Vgs at a copy of the core's current,
  which is a Vgs difference over res_high_po. Low resistors raise that current and the Vgs it
  needs, and slow, cold transistors raise the threshold.
- Fix: a comparator, an nfet pair at 0.8 V with a pfet mirror, sets 0.514 of vdda against vmid,
  the midpoint of the reference's divider, so the trip is a ratio of resistors. A divider unit
  shorted while bias_ok is high gives about 15 mV of hysteresis. Four slips came on the way:
  - With the divider switched at its bottom, sup rested at vdda in power-down, and the pair with
    sdet's pull-down drew 53 uA at ff_hot. The switch went to the top, so the divider rests at vss.
  - An L = 0.15 top switch leaked 0.3 uA in power-down at ff_hot. At L = 0.35 the block draws
    0.086 uA there, as before (bias_start, signoff sim, 2026-12-25).
  - A plain inverter after the comparator held sdb floating while sdet sat between about 0.50
    and 0.69 V, because near 1.58 V its two thresholds add up to about vdda. sok then rose at
    sdet 0.69 V and fell at 0.50 V, which added about 20 mV of hysteresis that no device set
    (bias_trip at tt, schematic, scratch copy, 2026-12-25). A 0.5 uA pull-up from pg beside the
    inverter's pfet gives it one threshold.
  - CI's run of that design (a2cad01) put the comparator's mirror output XMCM among the stress
    bench's devices over 1.98 V (Vds 2.063 V at the wake): sdet, released as pd fell, floated
    with ctl while vmid fell from vrefp and went 82 mV below vss. A second pull-down, on while the
    start-up is on (as det has), leaves 40 mV in bias_start at ff_hot with a pd pulse (a scratch
    copy of the deck, 2026-12-25). The stress row stays pending with its edge overshoots.
- Shown: bias_ok_trip reads 1.572..1.587 V over the same 80 draws (schematic, signoff run
  signoff/bias.toml and CI's run of 586630e, 2026-12-25), and 1.573..1.586 V over 20 seeds at each
  crossing of doc/crossings.md. The rise stays above 1.55 V, where adc at ss_cold with vdda and vccd
  at 1.55 V read 51, 102, 152 and 204 (extracted network, signoff sim, 2026-12-25, with the former
  detector, which then let the converter wake). The whole converter at ss, -40 C, 1.62 V with res
  and cap low (adc with the extracted network, seeds 1..7, signoff sim from a scratch configuration
  of that one corner, 2026-12-25) woke in 2.926 us in every draw and read the four codes within 1
  LSB.
