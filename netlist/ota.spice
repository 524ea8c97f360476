* ota: Gaydiv's charge-accumulator opamp, hand-written. Fully differential: a telescopic first
* stage with a pfet input pair (n-well on the pair's source) at the summing level, a common-source
* class-A second stage with Miller compensation, and a switched-capacitor CMFB.
*
* Ports (in order):
*   sump sumn   in   summing nodes, held near vsum = 0.25 V by the loop; sump rising moves outp down
*   outp outn   out  0.80 V +-0.5 V a side (r = outp - outn); drives cdn's CA (hold) and the preamp
*   vcm         in   0.80 V, the CMFB's reference (charges its refresh caps; no DC current)
*   ib          in   20 uA sunk by bias; a pfet diode here (pin 0.49 V at ss_cold, >= 0.45 V)
*   c1 c1_b     in   CMFB phase 1 (clk high less a gap) and complement, logic vss..vdda
*   c2 c2_b     in   CMFB phase 2 (clk low less a gap) and complement; both low in power-down
*   pd          in   logic, high = power-down: every gate at its rail, no current from vdda,
*                    outputs float; 0.23 uA left at ff_hot (the tail's leakage through the
*                    pair into the pulled-down first-stage outputs; transient of the ota alone)
*   vdda vss         1.62..1.98 V, ground
* Budget (architecture section 5, review R3/R7): loop crossover beta x GBW >= 100 MHz at ss_cold
* (beta ~0.37); second pole >= 2.2 x crossover into ~0.6 pF a side; PM and CM-loop PM >= 60 deg
* (rows 55); slew >= 150 V/us a side; A0 >= 70 dB; input offset sigma <= 0.5 mV; headroom >= 50 mV
* over a whole conversion at ss_cold; 300..450 uA from vdda (355..395 uA here, ss_cold..ff_hot).
* Benches: bench/ota_loop.sp (pm_deg, cm_pm_deg, ugf_mhz, gain margin, dc_gain_db),
*          bench/ota_headroom.sp (margin_mv over a conversion, r0, output CM, iota_ua).
* Not met in this cut: offset sigma ~2.1 mV (30 seeds, tt; nfet loads ~1.9 mV, pair ~1 mV); a
* larger load (W 20/1, 1.4 mV) cost 25 deg of phase margin at ff_hot.
*
* Levels (ss_cold, 1.62 V, pfet |Vth| ~1.1 V): the pair's gates at 0.25 V put its source near
* 1.37 V, leaving ~0.25 V for the tail. The pfet cascodes' gates sit at vss, so the pair's Vsd is
* vsum + Vsg(pair) - Vsg(cascode), 0.18..0.19 V at every corner. The first stage's common mode is
* its nfet loads' Vgs (the loads' gate vcm1 is the outputs' midpoint through two resistors), which
* is also the second stage's gate: the second stage is a 2.4:1 mirror of the loads. Settled margins
* (Vds - Vdsat, op with the sums at 0.25 V): >= 0.13 V at ss_cold, >= 79 mV at ff_hot. The summing
* nodes' CM is held by no one in conversion: the stage tolerates about -0.1/+0.15 V of it at ss_cold
* (pair below, tail above).
* CMFB (classic SC, Cs sensing, Cr refreshed): in c1, Cr sits between vcm and vbr (a replica of the
* second stage's pfet load); in c2 it joins Cs between the outputs and ctrl. Half of each pfet load
* sits on ctrl, half on vbr: the loop's gain and ctrl's capacitance halve, so each cycle removes ~25%
* of a CM error. Its steady state is ctrl - out_cm = vbr - vcm; the replica's tracking and the
* switches' charge on the 20 fF caps leave the output CM at +19 mV (tt), -45 mV (ss_cold), about
* +55 mV (ff_hot) from vcm (ota_headroom, end of track).
* Switch levels (review R2): Cr's output-side plate sits at the outputs (0.3..1.3 V) or vcm (0.8 V),
* inside the band where a plain TG is open at ss_cold: those switches are nfets with a bootstrapped
* gate (ota_boost, Vgs ~0.85 vdda at any node). Cr's other plate sits at ctrl/vbr: 0.37 V (ss_cold),
* 0.65 V (tt), 0.92 V (ff_hot): plain TGs, whose nfet does the work at ss_cold.

.subckt ota sump sumn outp outn vcm ib c1 c1_b c2 c2_b pd vdda vss

* ---- bias ------------------------------------------------------------------------------------------
* ib diode: W/L 80/0.5 at 20 uA, near weak inversion, so the pin stays high (0.49 V at ss_cold)
xmb0 ib ib vdda vdda sky130_fd_pr__pfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.6 ps=160.6
* 10 uA into the nfet cascodes' gate diode; W/L 1/4: Vgs = Vth + ~0.5 V, so the loads keep
* Vds 0.31..0.40 V under a cascode at ~0.1 V overdrive
xmb1 nbc ib vdda vdda sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmb2 nbc nbc vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* vbr: replica of the second stage's pfet loads (2 x 14/0.35 at 120 uA), fed ~9 uA by a 1/5 copy of
* the first stage's nfet load; W 1.25 balances the loads at tt (CLM leaves -20%/+25% at ss/ff)
xmr1 vbr vbr vdda vdda sky130_fd_pr__pfet_01v8 w=1.25 l=0.35 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmr2 vbr vcm1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- first stage: pfet pair, pfet cascodes, nfet cascodes, nfet loads ----------------------------
* tail: 5 x the ib diode = 100 uA; W 400 for Vdsat ~65 mV in the 0.25 V it gets at ss_cold
xmt tail ib vdda vdda sky130_fd_pr__pfet_01v8 w=400 l=0.5 ad=116 as=116 pd=800.6 ps=800.6
* input pair: 4 x 60/0.5 a side (120 um2) for offset; 50 uA a side in weak inversion, gm/Id ~17;
* L 0.5 for a lower |Vth| than at L 1 (50 mV at ss_cold), which the tail needs; repeated instances
* so that each draws its own mismatch. n-well on the tail (no body effect).
xm1a d1a sump tail tail sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6
xm1b d1a sump tail tail sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6
xm1c d1a sump tail tail sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6
xm1d d1a sump tail tail sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6
xm2a d1b sumn tail tail sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6
xm2b d1b sumn tail tail sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6
xm2c d1b sumn tail tail sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6
xm2d d1b sumn tail tail sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6
* pfet cascodes, gate at vss, own n-well on the source: W 40/0.35, denser than the pair, so the
* pair keeps Vsd ~0.18 V; short L keeps their source node's pole (~0.25 pF) well above crossover
xm3a xa vss d1a d1a sky130_fd_pr__pfet_01v8 w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm3b xb vss d1b d1b sky130_fd_pr__pfet_01v8 w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
* nfet cascodes: W 10/0.5, ~0.1 V overdrive at 50 uA
xm5a xa nbc na vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm5b xb nbc nb vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* nfet loads: W 10/0.5 at 50 uA (Vgs 0.71..0.79 V, low enough for the pfet cascodes at ff_hot);
* their gate vcm1 is the first stage's output midpoint. Their mismatch dominates the offset.
xm7a na vcm1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm7b nb vcm1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* first-stage CM: 250 kohm from each output to vcm1 (w 0.35, l 269 um of res_high_po). They set the
* first stage's differential gain, gm1 x 250 k ~ 50 dB; the second stage adds ~30 dB.
xrca xa vcm1 vss sky130_fd_pr__res_high_po w=0.35 l=269
xrcb xb vcm1 vss sky130_fd_pr__res_high_po w=0.35 l=269
* Cf 50 fF across each resistor: keeps the first stage's CM loop fast, so that the CMFB's loop (which
* passes the Miller caps into xa/xb) meets no resonance near its crossover
xcfa xa vcm1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcfb xb vcm1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* ---- second stage: nfet common source (a 2.4:1 mirror of the loads), pfet loads on ctrl ----------
* xa (the sump side) drives outn, xb drives outp: sump rising moves outp down
xm9a outn xa vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm9b outp xb vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
* pfet loads: 2 x W 14/0.35 a side at 120 uA (one on ctrl, one on vbr), Vdsat ~0.16 V at ss_cold,
* so the output reaches 1.3 V at 1.62 V; short L keeps ctrl's gate capacitance (~70 fF) small
xm11a outn ctrl vdda vdda sky130_fd_pr__pfet_01v8 w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xm12a outn vbr vdda vdda sky130_fd_pr__pfet_01v8 w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xm11b outp ctrl vdda vdda sky130_fd_pr__pfet_01v8 w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xm12b outp vbr vdda vdda sky130_fd_pr__pfet_01v8 w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58

* ---- Miller compensation: Cc 0.35 pF in series with Rz ~2.6 kohm ---------------------------------
* Rz > 1/gm2 puts the zero in the left half-plane near the second pole (PM +10 deg at ff_hot); more
* lifts the gain past crossover (gain margin 8 dB at ss_cold already). (tail/2)/Cc = 143 V/us a side;
* the bottom plate (c1) on the low-impedance output
xrza xa za vss sky130_fd_pr__res_high_po w=1.41 l=10
xrzb xb zb vss sky130_fd_pr__res_high_po w=1.41 l=10
xcca za outn sky130_fd_pr__cap_mim_m3_1 w=13.2 l=13.2
xccb zb outp sky130_fd_pr__cap_mim_m3_1 w=13.2 l=13.2

* ---- SC CMFB ------------------------------------------------------------------------------------
* Cs 20 fF a side (3.16 um square): with ctrl's ~0.1 pF it senses the output CM at ~0.3; the loop
* crosses at ~25 MHz with 92..99 deg (ota_loop)
xcsp ctrl outp sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xcsn ctrl outn sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
* Cr 20 fF a side: each cycle removes ~25% of a CM error (settles in ~8 cycles from 0.3 V off)
xcrp rbp rap sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xcrn rbn ran sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
* boosted gates: gv1 from vcm in c1, gop/gon from each output in c2
xbv1 vcm gv1 c1 c1_b vdda vss ota_boost
xbop outp gop c2 c2_b vdda vss ota_boost
xbon outn gon c2 c2_b vdda vss ota_boost
* output-side plates: nfets W 1/0.15, boosted: ~2 kohm into 20 fF, tau 0.04 ns against a 48 ns phase
xsvp rap gv1 vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsvn ran gv1 vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsop rap gop outp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xson ran gon outn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ctrl-side plates: TGs, nfet W 1 / pfet W 2 at L 0.15 (ctrl, vbr: 0.37 V at ss_cold, where the
* nfet works; 0.65 V tt; 0.92 V ff_hot)
xsbp1 rbp c1 vbr vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsbp1p rbp c1_b vbr vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsbn1 rbn c1 vbr vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsbn1p rbn c1_b vbr vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsbp2 rbp c2 ctrl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsbp2p rbp c2_b ctrl vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsbn2 rbn c2 ctrl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsbn2p rbn c2_b ctrl vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- power-down: every gate to its rail ---------------------------------------------------------
xmi1 pdb pd vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi2 pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
* pfet gates (ib, vbr, ctrl) to vdda
xmp1 ib pdb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp2 vbr pdb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp3 ctrl pdb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* nfet gates (vcm1, nbc, xa, xb) to vss
xmn1 vcm1 pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2 nbc pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn3 xa pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn4 xb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- estimated wire loads (removed once drawn) ---------------------------------------------------
* MIM bottom plates (metal3) to substrate, 10% of each cap, on its c1 terminal
cpca outn vss 35f
cpcb outp vss 35f
cpsp outp vss 2f
cpsn outn vss 2f
cprp rap vss 2f
cprn ran vss 2f
* the summing-node wires from cdn (~100 um of metal3 each): 10 fF
cpsump sump vss 10f
cpsumn sumn vss 10f
* ctrl runs to both pfet loads and four switches: ~80 um, 8 fF
cpctrl ctrl vss 8f
* Cf's bottom plates on vcm1 (2 x 5 fF)
cpcf vcm1 vss 10f
.ends ota

* ota_boost: gate booster for the CMFB's nfet switches (one or more on the node `ref`).
* While `on` is high, g = ref + vdda x Cb/(Cb + Cg) ~ ref + 0.85 vdda; off, g is held at vss.
* Off: Cb charges to vdda (bt to vdda through mpc, bb to vss through mnc).
* On: mx1 pulls x (mp2's gate) to bb, mp2 joins bt to g, mb puts bb on ref: bt = ref + vdda.
* No oxide sees more than vdda with a channel formed; the pfets' n-well is bt, the cell's top node.
.subckt ota_boost ref g on on_b vdda vss
* Cb 60 fF (5.5 um square): ~10 x the switch gates and this cell's drains on g
xcb bt bb sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
* charge Cb in off: 0.5 um devices each charge 60 fF in well under a 50 ns off phase
xmnc bb on_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmpc vdda g bt bt sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
* g to vss in off through two nfets (mg1's gate at vdda limits mg2's Vds)
xmg1 g vdda ng vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmg2 ng on_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
* bt onto g in on
xmp2 g x bt bt sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* mp2's gate: at bt while g is low (mpx), at bb once on (mx1 starts it, mx3 holds it)
xmpx x g bt bt sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmx1 x on bb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmx3 x g bb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* bb onto ref once g is high
xmb bb g ref vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
* ---- estimated wire loads (removed once drawn) ----
* Cb's bottom plate to substrate, 10% of 60 fF
cpbb bb vss 6f
.ends ota_boost
