* Charge-division network

.subckt cdn vinp vinn vrefp vrefn vcm vsum sump sumn outp outn rst rst_b trk trk_b sh sh_b
+ tc1 tc1_b top top_b c2r c2r_b as as_b ax ax_b hold hold_b vdda vss

* ---- unit capacitors: 15.8 x 15.8 um MIM = 0.50 pF (2 fF/um2); all six per side equal ----------
xcap sump ap sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcan sumn an sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xc1p c1tp c1bp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xc1n c1tn c1bn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xc2p c2tp c2bp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xc2n c2tn c2bn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* ---- boosted gates (cdn_boost): gate = reference + vdda x Cb/(Cb + load) while the phase is high
* Each Cb is sized against its drawn load: about 25 fF of wire and 7 fF of gates on g, 20 fF on bt.
* Lifts in the extracted netlist at tt. Input and hold (cw 8.5): 0.78 vdda
xbinp vinp gin_p trk trk_b vdda vss cdn_boost cw=8.5
xbinn vinn gin_n trk trk_b vdda vss cdn_boost cw=8.5
xbhdp outp ghd_p hold hold_b vdda vss cdn_boost cw=8.5
xbhdn outn ghd_n hold hold_b vdda vss cdn_boost cw=8.5
* C2's bottoms back to vcm in accumulation, one booster for each sign's pair (cw 10.4: about
* 0.8 vdda into two 2 um gates, so a gate over a 0.55 V bottom stays under 1.98 V at ff_hot)
xbas vcm gas as as_b vdda vss cdn_boost cw=10.4
xbax vcm gax ax ax_b vdda vss cdn_boost cw=10.4
* share switch, one booster a side. p (cw 11): 0.87 vdda. The n side passes 0.30..0.80 V, so its
* lift is the largest that keeps its oxide under 1.98 V (cw 6.8: 0.70 vdda, Vgs 1.89 V at 0.30 V,
* ff_hot)
xbshp vcm gshp sh sh_b vdda vss cdn_boost cw=11
xbshn vcm gshn sh sh_b vdda vss cdn_boost cw=6.8
* C2's bottom to vcm in reset (cw 7.4), the node at vcm. The charge each c2r switch leaves on C2 at
* turn-off follows its gate's lift, and with the share switches' channel charge, which differs
* between the sides' lifts, it must cancel between the sides: xbrn's Cb is set on the extracted
* network (cw 6.4 against 7.6 before C2's top moved to vsum)
xbrp vcm grs_p c2r c2r_b vdda vss cdn_boost cw=7.4
xbrn vcm grs_n c2r c2r_b vdda vss cdn_boost cw=6.4

* ---- sampling: summing nodes to vsum (opens first), input onto CA ----------------------------------
* rst: W 2 um at Vgs >= 1.37 V (ss_cold, node 0.25 V): ~400 ohm, tau 0.2 ns with 0.5 pF
xmrp sump rst vsum vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrn sumn rst vsum vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* input: W 4 um, boosted: ~300 ohm at tt, ~800 ohm at 1.3 V ss_cold; with 1 kohm source, tau < 1.2 ns
xminp vinp gin_p ap vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xminn vinn gin_n an vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- flip-around: CA's bottom to the output in conversion ---------------------------------------
* hold: W 4 um boosted, in series with CA in the loop: 300 ohm x 0.5 pF = 0.15 ns, far above the
* loop's crossover
xmhp outp ghd_p ap vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmhn outn ghd_n an vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- reference sampling onto C1 ------------------------------------------------------------------
* The charge these switches leave on C1's bottom node as they open is shared in every division, and
* it differs between sides (a pfet at 1.30 V, an nfet at 0.30 V): a reference gain error of 0.4% with
* W 4 / 2 um (scratch run, tt, 2026-12-24). Hence the least widths that settle in track (100 ns):
* vrefp 1.30 V: pfet alone, W 1 um, L 0.18 um (leakage, F20), Vsg 1.30 V (ss_cold |Vth| 1.10 V):
* ~14 kohm, tau 8 ns
xmrfp vrefp trk_b c1bp vdda sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
* vrefn 0.30 V: nfet alone, W 0.5 um, Vgs >= 1.32 V: ~3 kohm
xmrfn vrefn trk c1bn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* ---- tops to vsum: C1 in track and division (tc1), C2 in division (top) --------------------------
* C2's top sits at the summing level whenever it is held, so it does not swing when it joins a
* summing node, and its parasitic carries no charge that follows the decision (failure F39).
* W 1 um at Vgs >= 1.37 V: ~1 kohm, tau 0.5 ns; small, so that its channel charge is small and
* equal on both sides
xmt1p c1tp tc1 vsum vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt1n c1tn tc1 vsum vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt2p c2tp top vsum vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt2n c2tn top vsum vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- share switch: C1 and C2 bottoms joined -----------------------------------------------------
* W 0.84 um boosted from vcm: ~1.5 kohm into C/2 = 0.25 pF, tau 0.4 ns against 5 ns (budget).
* Sized small, not for least Ron: its channel charge (~1 fF x Vov) depends on the node voltage,
* which differs between sides (review R8). No dummy half-switches: driven at vdda levels while the
* switch's gate is boosted, they injected unequal charge on the two sides and made the first step
* worse (scratch run, tt, 2026-12-24: r1 error 1.95 mV with them, 1.65 mV without).
xmshp c1bp gshp c2bp vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmshn c1bn gshn c2bn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ---- balance: each bottom node carries the other's switch junctions, held off ------------------
* The division ratio is C2/(C1 + C2) of the bottom nodes' whole capacitance; a junction on one node
* and not the other is a ratio error. C1b gets two off nfets like C2b's accumulation switches;
* C2b gets an off copy of C1b's reference switch.
xmq1p c1bp vss vcm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmq2p c1bp vss vcm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmq1n c1bn vss vcm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmq2n c1bn vss vcm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmqrp vrefp vdda c2bp vdda sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmqrn vrefn vss c2bn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* ---- accumulation: C2 top to a summing node, C2 bottom back to vcm -------------------------------
* tops: nodes at the summing level (0.25 V) once on: nfet W 2 um, Vgs >= 1.37 V, ~400 ohm
xmasp c2tp as sump vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmasn c2tn as sumn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaxp c2tp ax sumn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaxn c2tn ax sump vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Bottoms to vcm, where c2r left them, on either sign: only the differential half moves, and no
* common-mode charge reaches the summing nodes. The node spans 0.55..1.05 V, so the gates are
* boosted. W 2 um: ~600 ohm at ss_cold in series with C2 in the loop, tau 0.3 ns
xmbsp c2bp gas vcm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbxp c2bp gax vcm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbsn c2bn gas vcm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbxn c2bn gax vcm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- C2 reset before a division (c2r): bottom to vcm, top to vsum --------------------------------
* Both plates are set together, so C2 starts each division with the same charge on both sides
* whatever its plates' parasitics. With the top left floating, C2 kept 19..20 mV, 1.6 mV apart
* between the sides.
* The bottom gate is lifted from vcm, not from C2's bottom: lifting from the bottom took Cb's bottom
* charge out of that node and left no time to settle in the 2 ns of c2r at ss_cold.
* bottom W 2 um boosted; top W 1.5 um on the phase itself, the node at vsum
xmrsp c2bp grs_p vcm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrsn c2bn grs_n vcm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrtp c2tp c2r vsum vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xmrtn c2tn c2r vsum vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
* C1's bottom carries an off copy of it, so that both bottom nodes keep equal junctions
xmq3p c1bp vss vcm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmq3n c1bn vss vcm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends cdn

* cdn_boost: a gate booster for one nfet switch (or several on one node).
* While `on` is high, g = ref + vdda x Cb/(Cb + Cg): the switch sees Vgs of about 0.85 vdda at any
* node voltage, and once settled no device sees more than vdda across its oxide in a formed channel.
* Note that the turn-on is not yet within that bound (extracted, ff_hot, cdn_ratio's 0.3 ns edges):
* bb floats until mb lifts it and follows bt down by up to 0.19 V as g takes its charge, so mx1
* sees up to 2.18 V for about 0.3 ns; and bt rises with bb ahead of g, so mpc and mp2 see up to
* 2.12 V between bt and g.
* Off (on low): Cb charges to vdda (bt to vdda through mpc, bb to vss through mnc); g held at vss.
* On: mx1 pulls x (mp2's gate) to bb, mp2 joins bt to g, mb puts bb on ref, so bt = ref + vdda.
* The pfets' n-well is bt, always the highest node of the cell; mpx's source is vdda. Pfets at
* L = 0.18 um: at 0.15 um they leak about 40 times as much at ff, 85 C (failure F20).
.subckt cdn_boost ref g on on_b vdda vss cw=7.07
* Cb: cw x cw um MIM, 2 fF/um2
xcb bt bb sky130_fd_pr__cap_mim_m3_1 w={cw} l={cw}
* charge Cb in off: bottom to vss, top to vdda (mpc on while g is low)
xmnc bb on_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmpc vdda g bt bt sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26
* hold g at vss in off; mg1 (gate vdda) keeps mg2's Vds at most vdda - Vth when g is boosted
xmg1 g vdda ng vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmg2 ng on_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* join bt to g in on: W 2.5 um, so that a c2r gate is up within its 2 ns phase at ss_cold
xmp2 g x bt bt sky130_fd_pr__pfet_01v8 w=2.5 l=0.18 ad=0.73 as=0.73 pd=5.58 ps=5.58
* mp2's gate: at vdda in off (mpx), at bb in on (mx1 starts it, mx3 holds it). mpx is off as
* soon as `on` rises, so mx1 does not fight it while bb floats (F29).
xmpx x on vdda bt sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmx1 x on bb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmx3 x g bb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* bb onto the reference node once g is high: W 2 um, for the same 2 ns
xmb bb g ref vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends cdn_boost
