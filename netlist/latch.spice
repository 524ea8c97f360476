* Dynamic latch

.subckt latch inp inn strobe q q_b vdda vss

* ---- tail switch: 4/0.15, the evaluation current (~100 uA peak) ----
xmt tl strobe vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ---- input pair: 8/0.2, two instances (own mismatch draws); gm for a fast start at ss_cold ----
xm1 x1 inp tl vss sky130_fd_pr__nfet_01v8 w=8 l=0.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2 x2 inn tl vss sky130_fd_pr__nfet_01v8 w=8 l=0.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* ---- cross-coupled pair: nfet 2/0.15 and pfet 2/0.15, regeneration tau ~C/gm ~ 0.1 ns ----
* on falls when inp > inn (x1 discharges first)
xm3 on op x1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 op on x2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5 on op vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6 op on vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- reset pfets: 1/0.15, all four internal nodes to vdda while strobe is low ----
xr1 on strobe vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr2 op strobe vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr3 x1 strobe vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr4 x2 strobe vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- output buffers: two inverters a side between on/op and the SR latch ----
* The NAND latch's input load follows its held state, so on on/op it made the comparator keep
* its last decision against 5 mV of the other sign at these inputs (tt). Through two inverters,
* each side sees a load that starts every evaluation in the same state.
xbn1 on son vdda vss latch_inv
xbn2 son sson vdda vss latch_inv
xbp1 op sop vdda vss latch_inv
xbp2 sop ssop vdda vss latch_inv
* ---- SR latch: two NAND2, active-low set (sson) and reset (ssop); holds while both are high ----
xns q sson q_b vdda vss latch_nand2
xnr q_b ssop q vdda vss latch_nand2

* estimated wire loads (removed once drawn)
* internal nodes on/op: short routes to the buffers, ~20 um: 2 fF each
cwon on vss 2f
cwop op vss 2f
* outputs q/q_b: ~100 um route to clkgen's capture flop: 10 fF each
cwq q vss 10f
cwqb q_b vss 10f
.ends latch

* inverter for the buffers: 0.42/0.84 um, pfet at L 0.18 for its leakage in power-down
.subckt latch_inv a y vdda vss
xp y a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends latch_inv

* NAND2 for the SR latch: nfet 1/0.15 stacked, pfet 1/0.15 each; drives ~20 fF in < 0.3 ns
.subckt latch_nand2 y a b vdda vss
xpa y a vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb y b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna y a nm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb nm b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends latch_nand2
