Design review
=============

Every finding of the plan's review (R1..R9), of the second review (S1..S3), of the review of the
first landing (D1..D12), of the review of the auto-zero change (A1..A5) and of the review of the
drawn and cornered design (E1..E10), with its severity, what answers it, and the test or run that
covers it. Rows R1..A5 give the figures of the runs they name, most of them on the schematic.
Since the network was drawn, every bench that holds it simulates its extracted netlist (capacitance
only) with the other blocks as hand-written transistors, and the E rows' figures come from such
runs (signoff sim, 2026-12-25, unless named otherwise); none comes from a model. "Open" means the
fix is not in the landed design; the item then stands in ``signoff/pending``. E1, E2, E4, E5, E8
and E10 are taken by the issue on missing codes and the converter's timing, E3 by the issue on
bias_ok's trip, and E6, E7 and E9 by the issue that closes the corners, after the model's.

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 33 32

   * - id
     - failing case
     - severity
     - fix, or the reason there is none
     - test or run that covers it
   * - R1
     - accumulation sign inverted: +200 mV reads 255
     - serious
     - sgn = 1 selects the crossed switches (clkgen ``ax``)
     - step_settle prints the signed steps (-497.7 / +497.3 mV, tt); adc's four codes (signoff run, 2026-12-24)
   * - R2
     - transmission gates open at mid-rail at ss_cold
     - serious
     - switch classes: nfet alone at or below 0.45 V, pfet alone at 1.30 V, boosted nfet in the band
     - switch_ron at ss_cold and at ff_hot with 1.62 V (make test)
   * - R3
     - summing-node common mode unworkable and drifting
     - serious
     - vsum 0.25 V with a pfet-input stage; C2's bottom lifted to vcm before each division (F10)
     - ota_headroom at ss_cold (99.5 mV); adc prints the summing CM in cycles 1 and 9
   * - R4
     - trim leaves a full step; step moves with temperature
     - serious
     - midpoint search with a half step while cal is high; step 2.0..3.2 mV
     - trim_sweep (range, step); cmp_trim (offset_trimmed, open: F18)
   * - R5
     - calibration short has no defined common mode
     - serious
     - cal ties the preamp's gates to vcm; WAKE and CALIBRATE hold the network in track
     - cmp_trim and adc print vcm and the output CM at the first trial; open with mismatch (F18, D2)
   * - R6
     - open-loop wake-up
     - serious
     - bias_ok current detector; WAKE ends on bias_ok and at least 8 cycles
     - bias_start at every corner; adc's wake at every corner (2.626 us)
   * - R7
     - opamp bandwidth budgeted at an assumed beta
     - serious
     - opamp budgeted at loop crossover
     - step_settle (settle), ota_loop (phase margins)
   * - R8
     - division error compounds x119
     - serious
     - bottom-plate division, a small share switch, equal junctions on C1's and C2's bottoms (F1)
     - step_settle's division ratio; signoff/cdn.toml's division_ratio row on the extracted network (S3)
   * - R9
     - no CI time budget
     - serious
     - a time budget for every bench
     - doc/ci-time.md from CI's run
   * - S1
     - the opamp's offset is kept by C2, about 4x at the MSB transition
     - serious
     - open: the auto-zeroed opamp is not landed (D1); the model must take each draw's signed offset
     - ota_offset (not landed); the model's dnl row (not built)
   * - S2
     - the controller could miss a power-down and flag garbage as valid
     - serious
     - pd forces POWER_DOWN asynchronously; its release passes two flops
     - ctrl_bench's two pd cases (not built yet)
   * - S3
     - no bench on the extracted network (5 fF more on one bottom node is 0.6 LSB of DNL)
     - serious
     - the network is drawn (layout/cdn.tcl), DRC and LVS clean; its boosters start under the drawn load (F29); signoff/gaydiv.toml carries cdn's layout key, so every bench with the network simulates its extracted netlist; a planted slip (the trim plate one column over) is caught
     - signoff/cdn.toml's division_ratio row on the extracted network and its fault cdn_trim_column; since the row judges the first division too, it misses (E2, F40)
   * - D1
     - opamp offset integrated by C2: |DNL| 1.06 LSB at 2.1 mV
     - serious
     - the opamp is auto-zeroed in track through nfet followers and a small pfet nulling pair
     - ota_offset (project row): at most 0.135 mV at ss_cold and 0.189 mV at ff_hot over 20 seeds, on the extracted network (CI's run, 0af9957)
   * - D2
     - undefined track state: trimmed offset up to 209 mV (F18)
     - serious
     - the output short is gone; the auto-zero loop and the CMFB hold the outputs in track, and a servo holds their mean on vcm (F22)
     - offset_trimmed, 20 seeds at every corner
   * - D3
     - vcm's divider draws 40 uA from the reference, in power-down too
     - serious
     - vcm from a 2 x 125 kohm divider (at most 4.4 uA) and a vdda-powered buffer, both off in power-down
     - adc_pd's current_ua sums vdda, vrefp and vrefn (0.451 uA at ff_hot, CI's run, 55aec69); adc prints the reference's power apart (pref_mw)
   * - D4
     - oxide overstress in switches boosted from vcm (2.43 V, 2.02 V at ff_hot)
     - serious
     - the short is gone; the n-side share switch has its own booster with a 0.75 vdda lift
     - stress (project row)
   * - D5
     - cmp_trim takes the preamp's zero crossing, not the latch's trip
     - serious
     - cmp_trim bisects the input on the latch's own decisions at the trimmed code, with ota and cdn held in track
     - offset_trimmed, 20 seeds: met at tt (1.19 mV) and ss_cold (1.06 mV), missed at ff_hot (3 of 20 above 2 mV, worst 2.69 mV; CI's run, 0af9957)
   * - D6
     - the preamp's input boosters are never refreshed
     - serious
     - the preamp rests on vcm and its boosters recharge in every track phase (clkgen ``calp = cal or trk``)
     - adc prints the boosted gate over its node in the first and the fourth conversion (boost_first_v, boost_last_v)
   * - D7
     - power-down measured only from a cold start; boosters on in it
     - minor
     - adc_pd enters power-down inside a conversion after a wake; clkgen forces every phase, so every booster, off in power-down
     - adc_pd
   * - D8
     - ``c2r`` races ``as`` through the controller's delay
     - minor
     - ``c2r`` gated by ``as`` and ``ax``, and kept whole in cycle 1 by the smp that clkgen captures at the edge (E1)
     - clk_phases with the controller's lines 0, 3 and 5 ns late (sampling_hazards); adc with 3 ns, at every corner
   * - D9
     - benches not loaded by their next stage
     - minor
     - bias_start has the real receivers and the network; ota_loop, trim_sweep, ota_offset and ota_headroom take vcm, vsum and the bias currents from the bias block (F34)
     - bias_start, ota_loop, trim_sweep, ota_offset, ota_headroom
   * - D10
     - phase lines decoded, not registered
     - minor
     - open: every line that drives the analog blocks from a flop (the controller's next change)
     - ctrl_bench on the flow's netlist (not built yet)
   * - D11
     - power-down mid-conversion stops ngspice ("timestep too small")
     - serious
     - every floating node of the opamp gets a pull-down in power-down; pd raised inside a conversion simulates at the default settings
     - adc_pd and the project row pd_mid (the code after the re-wake)
   * - D12
     - a code flagged valid below the supply range
     - minor
     - bias_ok waits for vdda: a supply detector holds it low below about 1.57 V (E3)
     - the project row bias_ok_trip (E3); adc at ss_cold with vdda and vccd at 1.55 V reads 51, 102, 152 and 204 (extracted network, signoff sim, 2026-12-25)
   * - A1
     - a nulling pair has no headroom with its gates at 0.8 V
     - serious
     - nfet followers shift the outputs to 0.06..0.34 V for a small pfet nulling pair
     - ota_headroom including the nulling pair (103 mV at ss_cold); ota_offset at ss_cold
   * - A2
     - "largest voltage across any terminals" fails every boosted switch
     - serious
     - the stress figure is the largest of abs(Vgs), abs(Vgd), abs(Vds) a MOS
     - stress, with its script's tests (make script-tests): 2.19 V at ff_hot, missed after three attempts (doc/attempts/stress.md; CI's run, 0af9957)
   * - A3
     - the MSB decision does not fit cycle 1
     - serious
     - az opens at the edge that ends track and rst a gap later (E1, F37); the preamp rests on vcm in track, so the track-state output never reaches it
     - the project row track_flip (r0 = +-1 mV after -+50 mV in track, ss_cold)
   * - A4
     - auto-zero switches boosted from vcm see outputs far from vcm
     - serious
     - the loop's switches pass nodes below 0.45 V: plain nfets, no boost
     - stress with a wake and an over-range conversion
   * - A5
     - CI time over 30 minutes on 8 cores
     - serious
     - open: cmp_trim without the opamp and the network, about 30 s a run alone (E8)
     - doc/ci-time.md: 47 minutes, about 248 CPU-minutes (CI's run, ce4414c); 57 minutes and 369 before
   * - E1
     - clkgen closes the auto-zero and the reset again at the edge that ends sampling; c2r loses its cycle-1 window
     - serious
     - clkgen captures smp at the rising edge and opens az, rst and trkp a gap apart from it, then closes hold (F37)
     - the project row sampling_hazards (clk_phases, lines 0, 3 and 5 ns late): 0 at tt, ss_cold and ff_hot
   * - E2
     - the first division is not judged
     - serious
     - open: cdn_ratio and step_settle judge the first division against what C1 holds before it; it is 0.13..0.21 % long from the trim surplus that offsets the bottom nodes' coupling, and the outputs' coupling into C1 moves divisions 2 and 3 inside the converter (F40)
     - rows division_ratio (cdn) and division_in_converter (project): 0.21 % and 0.79 % at their worst corners (CI's run, ce4414c), pending
   * - E3
     - bias_ok's supply trip follows the resistor corner
     - serious
     - a comparator sets 0.514 of vdda against vmid, the reference's midpoint, so the trip is a ratio of resistors; a switched divider unit gives about 15 mV of hysteresis (F46, G6)
     - the project row bias_ok_trip (bias_trip, signoff/bias.toml, schematic): 1.572..1.587 V over 20 seeds at tt, ss_cold, ff_hot and ss, -40 C, res and cap low (CI's run, 586630e)
   * - E4
     - every step carries an error that follows the decision, which made codes at mid-scale miss
     - critical
     - C2's top held at vsum and its bottom returned to vcm, so the top no longer swings (F39); the codes beside mid-scale are still wide where division_in_converter misses (E2)
     - the project row step_sign_error (step_settle): 0.028 / 0.023 / 0.034 mV at tt / ss_cold / ff_hot (CI's run, ce4414c)
   * - E5
     - stability shown in the accumulate phase only; the clock-high phase misses
     - serious
     - Cc 0.5 pF and Rz 2.0 kohm (F38)
     - the project row pm_hold (ota_loop): 69.2 / 70.3 / 63.0 deg at tt / ss_cold / ff_hot; phase_margin and settle still met
   * - E6
     - the trim step grows with temperature and with the code
     - serious
     - open, for the issue that closes the corners
     - trim_sweep; offset_trimmed (pending)
   * - E7
     - the network is not common-centroid
     - serious
     - open, for the issue that closes the corners
     - the redrawn layout/cdn.tcl
   * - E8
     - CI's time depends on the machine
     - serious
     - open: cmp_trim without the opamp and the network (153 s to about 30 s a run alone, converged at reltol=1e-4); adc and adc_pd end at their last figure; doc/ci-time.md counts CPU-minutes and the longest run
     - doc/ci-time.md from CI's run on a clean clone (ce4414c): about 248 CPU-minutes against 200, five benches over 10 minutes a run while sharing the cores
   * - E9
     - the stress row cannot tell an edge from a held overstress
     - minor
     - open, for the issue that closes the corners
     - stress (pending with three attempts)
   * - E10
     - step_settle judges settling against its own value 1 ns before the next edge
     - minor
     - each accumulation is judged against the residue held 25 ns into the next cycle, each division against C2's voltage held after its top opens; r0 at the strobe, since the comparator's kick moves the outputs after the fall
     - step_settle (settle): 11.2 / 16.8 / 8.1 ns at tt / ss_cold / ff_hot (CI's run, ce4414c)
