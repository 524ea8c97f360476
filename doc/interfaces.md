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
| bias_ok | logic, high once the reference current is above about 70% of its final value and vdda is above about 1.55 V | clkgen, controller |

In power-down (pd high, pd_b low) every block draws no current from vdda: gates at their rails.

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
(bottom-plate sampling), so it needs its own line; and `tc1`: C1's top sits at vcm in track while
C2's top is on the summing node, so the two tops need separate lines; and `c2r` (failure F10). clkgen's `trkp` is the buffered track phase
that reaches cdn's `trk` port, `calp`/`tpN` the buffered cal and trim lines to the preamp, `pd_a`
the buffered power-down to the analog blocks.

## Polarity

- r = v(outp) - v(outn), the residue held by the opamp. preamp: outp - outn = +A (inp - inn).
  latch: q = 1 when inp > inn. clkgen: sgn = q captured after the strobe. sgn = 1 means r > 0, the
  decision bit is 1, and the next accumulation uses the crossed switches (`ax`).
- Trim: code c = t[4:0] (t4 the MSB). The preamp adds an input-referred offset
  Vtrim = -(c + cal/2 - 15.5) x step, step 2.0..3.2 mV, so c = 0 gives +31 steps/2 and c = 31
  gives -31 steps/2; while `cal` is high the half-step shifts every trial to a code midpoint.
  With both inputs at vcm, q = 1 means the code must rise.

## Timing (T = 100 ns, clk high H then low L)

| line | when |
|---|---|
| az | trk, opening at clk's fall in the last track cycle (smp high): the opamp's auto-zero |
| rst | trk, opening a gap after az, still before the rising edge that ends track: the sampling instant |
| trkp | trk, opening a gap after the rising edge: input switches, C1 to the reference |
| c2r | in conversion (and with smp) from H's start + gap to + 2 gaps, never with as or ax: C2's bottom to vcm, its top floating |
| tc1 | trk, and top: C1's top to vcm |
| top | in conversion from H's start + 3 gaps to clk's fall: C2's top to vcm |
| sh | in conversion from H's start + 4 gaps to clk's fall + gap: C1 and C2 bottoms joined |
| strobe | clk low, whenever not in power-down (latch evaluates at clk's fall, resets in H) |
| sgn | latch q captured at clk's fall + about 5 ns, held for the cycle |
| as / ax | trk (as: C2 empty), and in conversion from clk's fall + 5 ns to clk's rise - gap, by sgn |
| hold | conv, closing a gap after trkp opens |
| c1 / c2 | SC CMFB phases: c1 in H, c2 in L, non-overlapping, running whenever not in power-down |
| calp | cal or trk: the preamp's inputs rest on vcm, and its boosters recharge, in every track phase |

The controller sets trk, conv, cal, smp and t at the rising edge; conversion: cycle 0 trk and smp,
cycles 1..9 conv. Decision k (k = 1..8: b(8-k); 9: dsub) is the sgn that the controller samples at the rising
edge that starts cycle k+1.

## Benches

Plain ngspice decks in `bench/NAME.sp`: a title line, the blocks as the next stage loads them,
supplies from `{vdd}` (and `{vccd}` for logic levels), sources through a real impedance with real
edges, `.control` with `set num_threads=1`, one analysis, and figures printed as `name = number` in
the row's unit. No `.lib`, no seed, no `.temp`. Run one with
`signoff sim signoff/gaydiv.toml NAME --corner tt`.
