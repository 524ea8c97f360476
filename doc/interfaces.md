# Gaydiv: block interfaces and conventions

The contract between the leaf blocks. Each leaf block is one hand-written file
`netlist/NAME.spice` holding `.subckt NAME <ports>`; helper subcircuits inside a file carry the
block's name as a prefix (`cdn_bsw`, `clkgen_nand2`) so that no two files define the same name.
Changes to a port list are made here first, with the reason.

## Supplies and levels

| net | level | note |
|---|---|---|
| vdda | {vdd}: 1.62 / 1.8 / 1.98 V | every transistor block |
| vss | 0 | one ground |
| vrefp, vrefn | 1.30 V, 0.30 V | from the bench, each through a source impedance |
| vcm | 0.80 V | a 2 x 125 kohm res_high_po divider between vrefp and vrefn in `bias` (at most 4.4 uA) and a vdda-powered unity buffer; both are off in power-down |
| vsum | 0.25 V nominal | summing-node level, made and buffered in `bias` |
| logic | vss..vdda | every phase and control line between blocks; `_b` is the complement |

vsum sits low because the opamp's input pair is PMOS with its n-well on its source: pfet_01v8
|Vth| is 0.98 V (tt, 27 C), 1.10 V (ss, -40 C) and 0.87 V (ff, 85 C) at W/L = 4/0.5 and |Vds| 0.6 V
(one ngspice op run per corner, 2026-12-24). At ss_cold, vdda = 1.62 V, the pair's source then sits
near 1.35 V and leaves about 0.25 V for the tail.

## Switch classes (design review R2)

At ss_cold and 1.62 V a plain transmission gate is open for nodes between about 0.55 and 1.3 V
(nfet Vth 0.86 V at a 0.8 V source). Nodes at or below 0.45 V: TG whose nfet does the work. Nodes at
or above 1.3 V: TG whose pfet does the work. Nodes inside the band: nfet with a bootstrapped gate
(constant Vgs = vdda), as `cdn_bsw` in the network.

## Bias currents

`bias` sinks each current out of a pin: the receiving block has a diode-connected pfet from vdda on
that pin (pin voltage stays at or above 0.45 V at ss_cold) and mirrors from it.

| pin | current | receiver |
|---|---|---|
| ib_ota | 20 uA | ota |
| ib_pre | 10 uA | preamp (tail) |
| ib_trim | 10 uA | preamp (trim DAC reference) |
| bias_ok | logic, high once the reference current is above about 70% of its final value and vdda is above about 1.58 V (1.572..1.587 V on bias_trip's 0.1 V/us ramp over corners, crossings and seeds, schematic, CI's run of 586630e and signoff sim of the crossings, 2026-12-25); low again about 15 mV under its rise | clkgen, controller |

In power-down (pd high, pd_b low) every block draws no current from vdda: gates at their rails.

bias_ok's supply level is a ratio against vmid, the midpoint of vrefp and vrefn, so it holds only
while the reference is present. Keep pd high until vrefp and vrefn are at their levels.

## Ports (in order)

| block | ports |
|---|---|
| cdn | vinp vinn vrefp vrefn vcm vsum sump sumn outp outn rst rst_b trk trk_b sh sh_b tc1 tc1_b top top_b c2r c2r_b as as_b ax ax_b hold hold_b vdda vss |
| ota | sump sumn outp outn vcm ib az az_b c1 c1_b c2 c2_b pd vdda vss |
| preamp | inp inn outp outn vcm cal cal_b t0 t1 t2 t3 t4 t0_b t1_b t2_b t3_b t4_b ib_pre ib_trim pd vdda vss |
| latch | inp inn strobe q q_b vdda vss |
| gaydiv (analog top) | vinp vinn vrefp vrefn clk pd trk conv cal smp t0 t1 t2 t3 t4 sgn rdy vdda vss |
| bias | pd pd_b vrefp vrefn vcm vsum ib_ota ib_pre ib_trim bias_ok vdda vss |
| clkgen | clk pd trk conv cal smp t0 t1 t2 t3 t4 q q_b bias_ok az az_b rst rst_b trkp trkp_b sh sh_b tc1 tc1_b top top_b c2r c2r_b as as_b ax ax_b hold hold_b c1 c1_b c2 c2_b strobe calp calp_b tp0 tp1 tp2 tp3 tp4 tp0_b tp1_b tp2_b tp3_b tp4_b sgn rdy pd_a pd_a_b vdda vss |

`cdn` adds `rst` to the plan's list: the summing-node reset opens before the input switches
(bottom-plate sampling), so it needs its own line; and `tc1`: C1's top sits at vsum in track while
C2's top is on the summing node, so the two tops need separate lines; and `c2r` (failure F10). clkgen's `trkp` is the buffered track phase
that reaches cdn's `trk` port, `calp`/`tpN` the buffered cal and trim lines to the preamp, `pd_a`
the buffered power-down to the analog blocks.

## Polarity

- r = v(outp) - v(outn), the residue held by the opamp. preamp: outp - outn = +A (inp - inn).
  latch: q = 1 when inp > inn. clkgen: sgn = q captured after the strobe. sgn = 1 means r > 0, the
  decision bit is 1, and the next accumulation uses the crossed switches (`ax`).
- Trim: code c = t[4:0] (t4 the MSB). The preamp adds an input-referred offset
  Vtrim = -(c - cal/2 - 15.5) x step, step 2.0..3.2 mV, so c = 0 gives +31 steps/2 and c = 31
  gives -31 steps/2. While `cal` is high, the half step lowers the trip of every trial, so that
  the search, which keeps a bit while the trip is below zero, ends within half a step of zero.
  With both inputs at vcm, q = 1 means the code must rise.

## Preamp and latch

| block | levels |
|---|---|
| preamp in | the opamp's outputs, 0.30..1.30 V, CM 0.80 V; in track and in cal both gates rest on vcm |
| preamp out | to the latch, CM at the trip 1.12 V (ss_cold), 1.32 V (tt), 1.54 V (ff_hot); gain at the trip 12.8 / 13.3 / 5.38 at ss_cold / tt / ff_hot (trim_sweep, signoff sim, 2026-12-25; ff_hot's is under the plan's 10 and listed as preamp-gain-ff-hot) |
| ib_pre, ib_trim | 10 uA each, mirrored into the 20 uA tail and scaled to the DAC unit (about 0.32 uA) |
| latch | evaluates while strobe is high (clk low), resets while it is low; the SR latch holds the last decision on q and q_b until the next evaluation ends; q = 1 when inp > inn |

The trim step is 2 Iu / gm, so it is PTAT by nature. Because the pair is in moderate inversion
when cold, it only grows 1.32 times from ss_cold to ff_hot (centre step 2.09 to 2.76 mV). The
pair's tanh compresses the ends, so the outer steps are about 1.3 times the centre one. The latch
drives its SR latch through two inverters a side, because the NAND latch's input load follows its
held state and made the comparator keep its last decision against 5 mV of the other sign.


## Timing (T = 100 ns, clk high H then low L)

| line | when |
|---|---|
| az | trk, opening at the rising edge that ends the sampling cycle: the opamp's auto-zero |
| rst | trk, closing a gap after trk rises and opening a gap after az: the sampling instant |
| trkp | trk, closing a gap after trk rises and opening a gap after rst: input switches, C1 to the reference |
| c2r | in conversion from H's start + gap to + 2 gaps, both edges skewed 0.7..1.5 ns later (so that as opens first in cycle 1), never with as or ax: C2's bottom to vcm and its top to vsum, so C2 starts each division with equal charge on both sides |
| tc1 | trk, and top: C1's top to vsum |
| top | in conversion from H's start + 3 gaps to clk's fall: C2's top to vsum, so that it does not swing when it joins a summing node |
| sh | in conversion from H's start + 4 gaps to clk's fall + gap: C1 and C2 bottoms joined |
| strobe | clk low, whenever not in power-down (latch evaluates at clk's fall, resets in H) |
| sgn | latch q captured at clk's fall + about 5 ns, held for the cycle |
| as / ax | trk (as: C2 on the summing node), and in conversion from clk's fall + 5 gaps to clk's rise, by sgn: C2's top to a summing node and its bottom back to vcm through a boosted switch |
| hold | conv, closing a gap after trkp opens (three gaps after the edge that ends sampling) and opening as conv falls |
| c1 / c2 | SC CMFB phases, each a gap late: c1 from H's start + 2 gaps to clk's fall + gap (Cr to vcm and to the servo's vrr), c2 from clk's fall + 2 gaps to the next H's start + gap (Cr across the outputs and ctrl), non-overlapping, running whenever not in power-down; c2 opens after az at the edge that ends track (F44) |
| calp | cal or trk: the preamp's inputs rest on vcm, and its boosters recharge, in every track phase |

The controller sets trk, conv, cal, smp and t at the rising edge; conversion: cycle 0 trk and smp,
cycles 1..9 conv. clkgen captures smp at the rising edge that ends cycle 0 and times az, rst, trkp
and hold from that edge, so lines that reach the macro up to 5 ns after the edge move none of them.
Decision k (k = 1..8: b(8-k); 9: dsub) is the sgn that the controller samples at the rising edge
that starts cycle k+1.

## Controller

`rtl/gaydiv_ctrl.sv` runs on one clock (clk, 10 MHz, rising edge) with an asynchronous active-low
reset rst_n. pd forces POWER_DOWN at once, with every phase line and valid low, even with the clock
stopped. Its release is synchronised to clk by two flops, so a pd pulse between two rising edges
still restarts the wake-up and the calibration. rdy is bias_ok, also through two flops. sgn is
read at the rising edge after clkgen captured it.

| state | lines | leaves when |
|---|---|---|
| POWER_DOWN | trk = conv = cal = 0 | pd falls (synchronised) |
| WAKE | trk = 1: the network tracks and the CMFB is clocked | rdy is high and at least N_WAKE = 11 cycles have passed |
| CALIBRATE | trk = cal = 1: one settling cycle, then a 5-bit search, MSB first, one trial a cycle; sgn = 1 means the code must rise | the search ends |
| CONVERT | ten cycles a conversion: cycle 0 trk = smp = 1 (sampling at its end), cycles 1..9 conv = 1 | pd |

The sgn read at the edge that ends cycle k of a conversion is decision k: k = 1..8 give b7..b0 and
k = 9 gives dsub. dout, dsub and a one-cycle valid are registered at the edge that ends cycle 9.

## Benches

Each bench is a plain ngspice deck in `bench/NAME.sp`: a title line, the blocks as their next stage
loads them, supplies from `{vdd}` (and `{vccd}` for logic levels), sources through a real impedance
with real edges, `.control` with `set num_threads=1`, and figures printed as `name = number` in the
row's unit. A deck has no `.lib`, no seed and no `.temp`. You run one with
`signoff sim signoff/gaydiv.toml NAME --corner tt`.

| bench | what it holds | what it prints |
|---|---|---|
| adc | the analog top and the controller (d_cosim, built by `make cosim`); pd released at 200 ns; the input steps through -600, -200, +200 and +600 mV at each `valid` | code_error_lsb against 51, 102, 153 and 204; wake_us from pd's fall to the first valid; power_mw over the third conversion (vdda and the reference, also apart as pvdda_mw and pref_mw); the trim code; vcm, vsum and the output CM at the first search trial; the preamp's boosted gate over its node in the first and fourth conversion |
| adc_pd | the same, with +200 mV in; pd raised at 4.35 us (inside a conversion) and released at 6.35 us | current_ua from vdda, vrefp and vrefn in the second microsecond of power-down; the first code and the first code after the re-wake (pd_mid_error_lsb) |
| track_flip | the same; an 8 mV shift of one opamp load (ngspice `alter` of delvto) sets the track-state output, and the first conversion samples +-1 mV of the other sign | wrong_decisions, and the track output, r0 and the preamp's output at the strobe of each run |
| step_settle | the analog top with the controller's lines played by the bench, 3 ns after the edge (trim code 16); 1.2 us of track, then two conversions, +200 and -200 mV | settle_ns, the worst of the flip, division 1 and the first accumulation of each sign, each to LSB/4 of a held value (r0 at the strobe, r(k) 25 ns into the next cycle, C2 5 ns after its top opens); division_in_converter_pct, the worst ratio error of divisions 1..3 of both conversions, the first against C1's charge before it; step_sign_error_mv, the part of the size error of steps 6..8 of both conversions that follows the decision (the mean of the rising and the falling steps' mean errors), with the part that does not (half their difference) printed apart as step_offset_mv; reference_gain_pct |
| ota_offset | opamp, network, preamp and the bias block; 0.6 us of track with the auto-zero closed, then two conversions of zero (inputs at vcm, real references) whose eight accumulations are crossed and straight by turns, A starting crossed and B straight, 0.5 us of track between them | offset_mv: the mean of the two final residues over nine, in which the steps' part cancels and the offset's does not; reference_mv, half their difference; the summing nodes' own difference; the track-state output and its CM |
| ota_loop | opamp, network in accumulation, preamp and the bias block, AC on the track state's operating point (1 TH inductors break the loops at DC and give charge-held nodes their level) | pm_deg and ugf_mhz from Middlebrook's double injection, cm_pm_deg from a CM current injection, dc_gain_db; the same in the clock-high configuration (as and ax low, hold closed, the CMFB in c1) as pm_hold_deg, ugf_hold_mhz, gain_margin_hold_db and cm_pm_hold_deg |
| ota_headroom | opamp, network, preamp and the bias block through a conversion of +0.99 V with the phases from bench sources | margin_mv, the least Vds - Vdsat of the telescopic stage and the nulling pair at the end of every half-cycle, with the device and time; margin_slew_mv with slewing included |
| trim_sweep | preamp, latch and the bias block; each code is a short transient that starts in cal and ramps the input up and down | range_mv, step_mv, the untrimmed trip, the gain and the output CM at the trip; trip_cm_move_mv, the trip's move at code 16 when the input CM goes 10 mV either side of vcm |
| bias_start | bias with the real receivers and the network; pd release and a slow vdda ramp | start_us, vcm and vsum under the network's charge, the level of vdda at which bias_ok rises, the power-down currents |
| bias_trip (signoff/bias.toml) | bias with the real receivers; pd low, vdda up to 1.40 V in 2 us, then 0.1 V/us up to 1.70 V and down to 1.45 V, then to the corner's supply | rise_vdda and fall_vdda, where bias_ok rises and falls; the highest bias_ok between 1.0 and 1.45 V (ok_low_v); bias_ok at the corner's supply (ok_at_vdd) |
| switch_ron | each switch class as in the network, with its own booster, carrying 10 uA from a node held at a set level | ron_CLASS_max_ohm for each class |
| cmp_trim | bias, preamp, latch, the strobe, capture, cal and trim cells of clkgen, and the controller's wake and search; the preamp's inputs at vcm through 2.2 kohm a side, for the opamp's output (the opamp is left out while trip_cm_move_mv stays under 0.1 mV) | offset_trimmed_mv and offset_untrimmed_mv, from bisections on the latch's decisions at the trimmed code and at code 16, and the trim code |
| clk_phases | clkgen alone, its phase lines loaded with estimated capacitors; the controller's lines 0, 3 and 5 ns late in three sampling cycles | hazards: az, rst or as closing again after they open, and cycle-1 c2r windows under 90 % of cycle 2's; the opening times of az, rst, trkp and hold after the edge and c2r's width in cycles 1 and 2, for each delay |

Notes that a reader of a deck would not expect:

- A boosted switch needs a transient: at DC its capacitor carries no charge and the switch is open.
  This is why trim_sweep, switch_ron and the power-down current use short transients, never an
  operating point.
- The preamp's input switches charge their boosters while `calp` is high (cal or track). A bench
  that plays the controller holds cal high for 200 ns in track first (failure F19).
- trim_sweep takes the trip as the mean of the rising and the falling ramp's crossings, so the
  preamp's lag cancels.
- The opamp's output CM is held by two loops. The switched-capacitor CMFB (Cs, Cr, ctrl) is the fast
  one; a servo senses the outputs' mean through 2 x 500 kohm, integrates its difference from vcm,
  and moves vrr, the reference that Cr takes in c1, so the CM settles on vcm whatever charge the
  CMFB's own switches leave. It settles within about 1.2 us of pd's release (failure F22 gives
  the run), which is why WAKE lasts 11 cycles. A bench that starts from an operating point, not from power-down, gives the
  servo's node an initial level with `.ic v(xota.vint)`, as it gives one to ctrl.
- ota_loop holds the CMFB in c2, where Cr joins Cs: the larger sensing ratio, the averaged loop's
  equivalent. Below about 100 kHz, leakage and not the refresh holds ctrl in that AC view.
- switch_ron is run at ss_cold and at ff_hot with vdda at 1.62 V (`make switch_ron`).
