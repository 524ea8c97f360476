* Clock and phase generator

.subckt clkgen clk pd trk conv cal smp t0 t1 t2 t3 t4 q q_b bias_ok
+ az az_b rst rst_b trkp trkp_b sh sh_b tc1 tc1_b top top_b c2r c2r_b as as_b ax ax_b hold hold_b
+ c1 c1_b c2 c2_b strobe calp calp_b tp0 tp1 tp2 tp3 tp4 tp0_b tp1_b tp2_b tp3_b tp4_b
+ sgn rdy pd_a pd_a_b vdda vss

* ---- inputs: buffer, and gate the clock with pd ---------------------------------------------------
xipd pd pdb vdda vss clkgen_inv
xipd2 pdb pdi vdda vss clkgen_inv
* ck = clk and not pd
xck1 clk pdb ckn vdda vss clkgen_nand2
xck2 ckn ck vdda vss clkgen_inv
xtr1 trk trn vdda vss clkgen_inv
xtr2 trn tri vdda vss clkgen_inv
xcv1 conv cvn vdda vss clkgen_inv
xcv2 cvn cvi vdda vss clkgen_inv
xsm1 smp smn vdda vss clkgen_inv
xsm2 smn smb vdda vss clkgen_inv

* ---- delay taps of the gated clock: one gap each ------------------------------------------------
xdc1 ck ckd1 vdda vss clkgen_gap
xdc2 ckd1 ckd2 vdda vss clkgen_gap
xdc3 ckd2 ckd3 vdda vss clkgen_gap
xdc4 ckd3 ckd4 vdda vss clkgen_gap
xdc5 ckd4 ckd5 vdda vss clkgen_gap
* trk delayed one and two gaps
xdt1 tri trd1 vdda vss clkgen_gap
xdt2 trd1 trd2 vdda vss clkgen_gap

* ---- end of track: smp captured at the rising edge that ends the sampling cycle ------------------
* smp is captured a gap late, so that the flop keeps its hold time when the controller's lines
* change with the edge itself. ending is high through conversion cycle 1, ending3 three gaps later.
xsmd smb smd1 vdda vss clkgen_gap
xen0 smd1 ck pdi ending vdda vss clkgen_dffr
xen1 ending ending_b vdda vss clkgen_inv
xen3 ending ckd3 pdi ending3 vdda vss clkgen_dffr
* end1, end2: the first two gaps after that edge, ck_d1 and ck_d2 while ending is high
xed1 ckd1 ending ending_b end1 vdda vss clkgen_andtg
xed2 ckd2 ending ending_b end2 vdda vss clkgen_andtg
* conversion as clkgen sees it: conv, or ending before a late conv arrives
xcx1 cvn ending_b ending cvxn vdda vss clkgen_andtg
xcx2 cvxn cvx vdda vss clkgen_inv

* ---- track lines -----------------------------------------------------------------------------------
* Each line closes with the controller's trk and opens from the edge that ends sampling, each a gap
* after the last: az, rst (the sampling instant), trkp, then hold closes. trk delayed holds each
* line closed until its own time when the controller's lines change with the edge itself.
* az = (trk or trk_d1) and not pd and not ending: opens at the edge
xaz1 tri trd1 azo vdda vss clkgen_nor2
xaz2 pdi azo azp vdda vss clkgen_nor2
xaz3 azp ending_b ending azi vdda vss clkgen_andtg
xazd azi az az_b vdda vss clkgen_drv
* trk_d1 or trk_d2, and not pd: rst and trkp close a gap after trk rises
xtp1 trd1 trd2 t12n vdda vss clkgen_nor2
xtp2 t12n t12 vdda vss clkgen_inv
xtp3 t12 pdb trpa vdda vss clkgen_nand2
* rst = (trk_d1 or trk_d2) and not pd and not end1: opens a gap after the edge
xrs1 end1 trpa rsti vdda vss clkgen_nor2
xrsd rsti rst rst_b vdda vss clkgen_drv
* trkp = (trk_d1 or trk_d2) and not pd and not end2: opens two gaps after the edge
xtp4 end2 trpa trpi vdda vss clkgen_nor2
xtp5 trpi trpn vdda vss clkgen_inv
xtpd trpi trkp trkp_b vdda vss clkgen_drv
* hold = not pd and (ending3 or conv and not ending and not trk_d1): closes three gaps after the
* edge, opens with conv. trk_d1 and ending keep an early conv from closing it before its time.
xho1 trd1 ending hoe vdda vss clkgen_nor2
xho2 hoe hoe_b vdda vss clkgen_inv
xho3 cvi hoe hoe_b hoc vdda vss clkgen_andtg
xho4 ending3 hoc hon vdda vss clkgen_nor2
xho5 pdi hon hoi vdda vss clkgen_nor2
xhod hoi hold hold_b vdda vss clkgen_drv

* ---- division window -------------------------------------------------------------------------------
* c2r = (conv or ending) and ck_d1 and not ck_d2, and never with as or ax: from rise + g to rise + 2g.
* ending keeps cycle 1's window whole when conv arrives late; as and ax block any overlap.
* In cycle 1 as opens with rst at ck_d1, so the window is skewed later in every cycle: as then
* opens ahead of it, and cycle 1's window stays as wide as the others.
xrc0 ckd2 ckd2n vdda vss clkgen_inv
xrc1 ckd1 ckd2n cvx rcn vdda vss clkgen_nand3
xrca asi axi aan vdda vss clkgen_nor2
xrcb aan aai vdda vss clkgen_inv
xrc2 rcn rcb vdda vss clkgen_inv
xrc3 rcb rcd vdda vss clkgen_skew
xrc4 rcd aan aai rci vdda vss clkgen_andtg
xrcd rci c2r c2r_b vdda vss clkgen_drv
* top = (conv or ending) and ck and ck_d3: from rise + 3g to the fall, after c2r opens
xto1 ckd3 ck cvx topn vdda vss clkgen_nand3
xto2 topn topi vdda vss clkgen_inv
xtod topi top top_b vdda vss clkgen_drv
* tc1 = top or trkp
xtc1 topn trpn tc1i vdda vss clkgen_nand2
xtcd tc1i tc1 tc1_b vdda vss clkgen_drv
* sh = (conv or ending) and ck_d1 and ck_d4: from rise + 4g to fall + g
xsh1 ckd4 ckd1 cvx shn vdda vss clkgen_nand3
xsh2 shn shi vdda vss clkgen_inv
xshd shi sh sh_b vdda vss clkgen_drv

* ---- comparator: strobe in clk low, sign captured at fall + 3g -------------------------------------
* strobe = not ck and not pd (ck is already low in pd, so pd is added)
xst1 pdi ck stn vdda vss clkgen_nor2
xst2 stn sti vdda vss clkgen_inv
xst3 sti strobe vdda vss clkgen_inv_x4
* capture clock: rises at ck_d3's fall
xcp1 ckd3 capc vdda vss clkgen_inv
xff q capc sgni vdda vss clkgen_dff
* q_b loads the latch's other side like q does, so that its two outputs see equal loads
xqb q_b qbl vdda vss clkgen_inv
xsg1 sgni sgnn vdda vss clkgen_inv
xsg2 sgnn sgn vdda vss clkgen_inv

* ---- accumulation: acc = conv and not ck and not ck_d5: from fall + 5g to the rise -----------------
xac0 ck ckd5 acnr vdda vss clkgen_nor2
xac1 acnr cvi cvn acc vdda vss clkgen_andtg
* ax = acc and sgn
xax1 acc sgni sgnn axi vdda vss clkgen_andtg
xaxd axi ax ax_b vdda vss clkgen_drv
* as = (acc and not sgn) or rst: C2 leaves the summing node as the reset opens (sampling instant)
xas1 acc sgnn sgni asa vdda vss clkgen_andtg
xas2 rsti asa asn vdda vss clkgen_nor2
xas3 asn asi vdda vss clkgen_inv
xasd asi as as_b vdda vss clkgen_drv

* ---- SC CMFB phases: c1 = ck_d1 and ck_d2, c2 = not ck_d1 and not ck_d2 (not pd: ck is low) ----
* A gap late, so that c2's switches, which kick the outputs as they open, open after az has held the
* null at the edge that ends track, not with it (failure F44)
xca1 ckd2 ckd1 c1n vdda vss clkgen_nand2
xca2 c1n c1i vdda vss clkgen_inv
xc1d c1i c1 c1_b vdda vss clkgen_drv
xcb1 ckd1 ckd2 c2o vdda vss clkgen_nor2
xcb2 c2o pdb c2n vdda vss clkgen_nand2
xcb3 c2n c2i vdda vss clkgen_inv
xc2d c2i c2 c2_b vdda vss clkgen_drv

* ---- preamp lines: cal and the trim code, buffered, low in pd --------------------------------------
* calp = cal or trk: the preamp rests on vcm in every track phase, so its boosters recharge
xcl1 cal tri ctn vdda vss clkgen_nor2
xcl2 pdi ctn cli vdda vss clkgen_nor2
xcld cli calp calp_b vdda vss clkgen_drv
xt0a t0 tp0_b vdda vss clkgen_inv
xt0b tp0_b tp0 vdda vss clkgen_inv
xt1a t1 tp1_b vdda vss clkgen_inv
xt1b tp1_b tp1 vdda vss clkgen_inv
xt2a t2 tp2_b vdda vss clkgen_inv
xt2b tp2_b tp2 vdda vss clkgen_inv
xt3a t3 tp3_b vdda vss clkgen_inv
xt3b tp3_b tp3 vdda vss clkgen_inv
xt4a t4 tp4_b vdda vss clkgen_inv
xt4b tp4_b tp4 vdda vss clkgen_inv

* ---- status and power-down lines ------------------------------------------------------------------
xrd1 bias_ok rdn vdda vss clkgen_inv
xrd2 rdn rdy vdda vss clkgen_inv
xpa1 pdi pd_a_b vdda vss clkgen_inv_x4
xpa2 pd_a_b pd_a vdda vss clkgen_inv_x4
.ends clkgen

* ---- the cells of clkgen -------------------------------------------------------------------------
* Logic nfets at L = 0.15 um, pfets at 0.18 um and twice the nfets' width for about equal edges.
* A pfet_01v8 at 0.15 um leaks 57 nA per um at ff, 85 C, 1.98 V; at 0.18 um 1.4 nA per um (scratch op
* run, 2026-12-24): at 0.15 um this block alone drew 2.9 uA in power-down at ff_hot (failure F20).
* Stack order: in every NAND and NOR, an input that holds still, or whose device turns off first,
* sits next to the rail, and the one that turns off last next to the output. A node between two
* off devices otherwise floats at a rail and is kicked up to 0.5 V past it when a gate swings.

* inverter, 0.42/0.84 um: drives one or two gate inputs
.subckt clkgen_inv a y vdda vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp y a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends clkgen_inv

* inverter x4, 1.68/3.36 um: the strobe and the power-down lines, which fan out across blocks
.subckt clkgen_inv_x4 a y vdda vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xp y a vdda vdda sky130_fd_pr__pfet_01v8 w=3.36 l=0.18 ad=0.97 as=0.97 pd=7.3 ps=7.3
.ends clkgen_inv_x4

* line driver: a phase and its complement for a network line. Loads: up to four 2 um switch gates
* and two booster inputs, ~30 fF; 1/2 um output devices give ~0.3 ns edges (budget 1 ns)
.subckt clkgen_drv a y y_b vdda vss
xn1 an a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1 an a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn2 y an vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 y an vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn3 y_b a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3 y_b a vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends clkgen_drv

* one gap: a poly resistor into a MIM capacitor, then two inverters to restore the edge
* The RC sets the gap (2.0 / 3.3 / 1.5 ns at tt / ss_cold / ff_hot), with two switching
* inverters in place of a long-L chain whose slow outputs the fast inputs kicked 0.3 V past the rails.
.subckt clkgen_gap a y vdda vss
* 42 kohm: the driving inverter's drop stays under 0.1 V
xr a d vss sky130_fd_pr__res_high_po w=0.35 l=42
* 50 fF, bottom plate on vss
xc d vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xn1 d1 d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1 d1 d vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn2 y d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp2 y d1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends clkgen_gap

* nand2: series nfets twice as wide
.subckt clkgen_nand2 a b y vdda vss
xna y a m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnb m b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpa y a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpb y b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends clkgen_nand2

* nand3: series nfets three times as wide
.subckt clkgen_nand3 a b c y vdda vss
xna y a m1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xnb m1 b m2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xnc m2 c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xpa y a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpb y b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpc y c vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends clkgen_nand3

* nor2: series pfets twice as wide as the inverter's
.subckt clkgen_nor2 a b y vdda vss
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpa m a vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.49 as=0.49 pd=3.94 ps=3.94
xpb y b m vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends clkgen_nor2

* and-gate for inputs that switch apart: y = a while s is high, else pulled to vss. A series stack
* here left its inner node floating at a rail in one of the two orders, kicked 0.24 V past it.
.subckt clkgen_andtg a s s_b y vdda vss
xn a s y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp a s_b y vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd y s_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends clkgen_andtg

* transmission gate, 0.42/0.84 um, for the flip-flop
.subckt clkgen_tg a y en en_b vdda vss
xn a en y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp a en_b y vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends clkgen_tg

* rising-edge D flip-flop, static master-slave on transmission gates: q follows d at c's rise
.subckt clkgen_dff d c q vdda vss
xci c cb vdda vss clkgen_inv
xcb cb cc vdda vss clkgen_inv
* master: transparent while c is low, holds while c is high
xtma d m1 cb cc vdda vss clkgen_tg
xima m1 m2 vdda vss clkgen_inv
xifa m2 m3 vdda vss clkgen_inv
xtfa m3 m1 cc cb vdda vss clkgen_tg
* slave: transparent while c is high, holds while c is low
xtsl m2 s1 cc cb vdda vss clkgen_tg
xisl s1 q vdda vss clkgen_inv
xifs q s3 vdda vss clkgen_inv
xtfs s3 s1 cb cc vdda vss clkgen_tg
.ends clkgen_dff

* rising-edge D flip-flop as above, with q held low while r is high
.subckt clkgen_dffr d c r q vdda vss
xri r rb vdda vss clkgen_inv
xci c cb vdda vss clkgen_inv
xcb cb cc vdda vss clkgen_inv
* master
xtma d m1 cb cc vdda vss clkgen_tg
xima m1 rb m2 vdda vss clkgen_nand2
xifa m2 m3 vdda vss clkgen_inv
xtfa m3 m1 cc cb vdda vss clkgen_tg
* slave
xtsl m2 s1 cc cb vdda vss clkgen_tg
xisl r s1 q vdda vss clkgen_nor2
xifs q s3 vdda vss clkgen_inv
xtfs s3 s1 cb cc vdda vss clkgen_tg
.ends clkgen_dffr

* skew: 42 kohm into an 18 fF MIM capacitor and two inverters, about 1.0 / 1.5 / 0.7 ns at tt /
* ss_cold / ff_hot, 0.4..0.7 ns longer than the decode of rst and as from ck_d1
.subckt clkgen_skew a y vdda vss
xr a d vss sky130_fd_pr__res_high_po w=0.35 l=42
xc d vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xn1 d1 d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1 d1 d vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn2 y d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp2 y d1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends clkgen_skew

* ---- estimated wire loads (removed once drawn) -------------------------------------------------
* None inside the block: its cells sit side by side. The routing of the phase lines from here to the
* network (about 100..200 um each, 10..20 fF) is not estimated yet: listed in signoff/pending as
* wireload-phases.
