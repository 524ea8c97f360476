* bias: beta-multiplier current reference (res_high_po) with start-up, bias mirrors, bias_ok
* current detector, vcm divider and the buffered vsum summing-node level.
* Ports, in order:
*   pd       in   logic vss..vdda, high = power-down
*   pd_b     in   logic, complement of pd
*   vrefp    in   1.30 V reference (top of the vcm divider)
*   vrefn    in   0.30 V reference (bottom of the vcm divider, top of the vsum tap)
*   vcm      out  0.80 V, divider vrefp..vrefn (40 uA), 10 pF MIM; on in power-down (draws from the
*                 reference)
*   vsum     out  0.25 V, buffered summing-node level, 10 pF MIM; off in power-down (may sag)
*   ib_ota   out  sinks 20 uA (pin into a pfet diode from vdda, sink saturated down to 0.45 V)
*   ib_pre   out  sinks 10 uA
*   ib_trim  out  sinks 10 uA
*   bias_ok  out  logic vss..vdda, high once the core current is above ~70% of its final value
*   vdda     supply 1.62..1.98 V
*   vss      ground
* Budget (docs/interfaces.md, architecture section 5, typical): 10 uA core; <= 60 uA from vdda
* (core 2 x 10, vsum tail and pull-up 2 x 10, detector ~5, start-up < 1; the 40 uA sunk from
* ib_* flows from vdda through the receivers' diodes and is counted there); nothing from vdda in
* power-down; starts from zero at pd's release and on a slow vdda ramp; bias, vcm, vsum within 1%
* by 0.7 us at ss_cold (review R6); vsum within 25 mV of 0.25 V, and back within 2 mV 40 ns after
* a 0.8 pC dump (both sides of the network).
* Proven by bench/bias_start.sp: start_us (row bias_start, <= 2 us), start_ramp_us, bias_ok_us,
* ib_ota_ua, ib_pre_ua, ib_trim_ua, vcm, vsum, ib_settle_us, vsum_settle_us, vsum_recover_ns,
* ivdd_ua, pd_current_ua. First cut, schematic, 2026-12-24: start 0.065 / 0.094 / 0.051 us, own
* vdda current 52 / 35 / 73 uA at tt / ss_cold / ff_hot (the core's current moves -33% / +41%
* over those corners: a beta multiplier's, not trimmed).
*
* Core (flipped beta multiplier): MN1 copies MN2's current into the pfet diode MP1; MP2 (4 x MP1)
* with R1 in its source must carry the same current, so Vsg(MP1) = Vsg(MP2) + I R1, which fixes
* I ~ 10 uA (moderate inversion, R1 ~ 8.5 kohm). Each branch holds one diode (pfet or nfet) and
* one saturated device, so it runs at 1.62 V at ss_cold. All nfet outputs are units of MN2 on ng.

.subckt bias pd pd_b vrefp vrefn vcm vsum ib_ota ib_pre ib_trim bias_ok vdda vss

* ---- core ---------------------------------------------------------------------------------
* pfet diode: W/L = 20/2 keeps Vsg ~1.15 V at 10 uA (pg >= 0.3 V at ss_cold, 1.62 V); L = 2 for ro
XMP1  pg pg vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* K = 4 degenerated copy, four repeated units (one layout unit each)
XMP2a ng pg s2 vdda sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP2b ng pg s2 vdda sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP2c ng pg s2 vdda sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP2d ng pg s2 vdda sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* R1: sets I = dVsg / R1 (l tuned for 10.0 uA at tt); the detector repeats this unit five times
XR1   vdda s2 vss sky130_fd_pr__res_high_po w=1.41 l=35.3
* nfet diode and its 1:1 copy, in W = 4, L = 4 units (5 uA each) like every copy of ng (exact
* ratios: a narrower device carries 7% less per um); L = 4 for ro (pins 0.45..1.1 V), Vov ~0.1 V
XMN2a ng ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2b ng ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN1a pg ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN1b pg ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- power-down: pg to vdda, ng to vss (every pfet and nfet of the block then off) -----------
XMPD  pg pd_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMND  ng pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- start-up ------------------------------------------------------------------------------
* su high while ng is low: MS1 a weak pull-up (< 1 uA, off in power-down), MS2 pulls su down
* once ng carries current. While su is high MS3 pulls pg towards vss, so MP2 drives current into
* the nfet diode; it must not tie pg to ng (at ss_cold, 1.62 V, Vth(p) + Vth(n) > vdda: pg = ng
* is then a second stable state with no current, docs/failures.md).
XMS1  su pd vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2  su ng vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS4  su pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the start-up device: W/L = 1/1 sinks tens of uA at su ~ vdda, slewing pg's ~1.5 pF in < 0.1 us
XMS3  pg su vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- bias outputs: units of MN2 (same W/L and Vov ~0.1 V: saturated from about 0.2 V) ---------
XMO1a ib_ota ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1b ib_ota ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1c ib_ota ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1d ib_ota ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO2a ib_pre ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO2b ib_pre ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO3a ib_trim ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO3b ib_trim ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- bias_ok: current detector on ng (the node every output copies) -------------------------
* A plain nfet copy (MDP0) against a 4 x wider copy degenerated by 5 units of R1 (MDK): a small
* nfet beta multiplier judged at the core's ng. At low current the wide copy carries 4 x more (det
* low); above its crossing (set by RDN to ~0.68 of the final current at tt) the plain copy wins
* (det high; at the final current the wide copy carries ~0.9 of the plain one). Both are
* "dVgs / R" currents on the same resistor, so the fraction holds over corners. det charges from
* that ~10% difference current, so bias_ok rises a little after ib_ota reaches its final value.
* W = 4, L = 8 devices: half a unit's current (~2.5 uA), Vth mismatch ~1 mV.
XMDP0 dp ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDKa det ng sk vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDKb det ng sk vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDKc det ng sk vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDKd det ng sk vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRDN1 sk sk1 vss sky130_fd_pr__res_high_po w=1.41 l=35.3
XRDN2 sk1 sk2 vss sky130_fd_pr__res_high_po w=1.41 l=35.3
XRDN3 sk2 sk3 vss sky130_fd_pr__res_high_po w=1.41 l=35.3
XRDN4 sk3 sk4 vss sky130_fd_pr__res_high_po w=1.41 l=35.3
XRDN5 sk4 vss vss sky130_fd_pr__res_high_po w=1.41 l=35.3
* 1:1 pfet mirror: the plain copy's current sources into det (W/L = 4/2: matched to ~1.5%)
XMPX  dp dp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPY  det dp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* det held low in power-down, and while the start-up is still on (su high: no current yet)
XMDD  det pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDS  det su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* two inverters: bias_ok = det; the first is long (det moves slowly: little crossover current)
XI1P  ok1 det vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1N  ok1 det vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2P  bias_ok ok1 vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XI2N  bias_ok ok1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ---- vcm: divider between the references, on in power-down -----------------------------------
* 2 x 12.5 kohm: 40 uA from vrefp (none from vdda); Thevenin 6.3 kohm x 10 pF = 63 ns. The network's
* boosted switches draw about 0.2 pC a cycle from vcm; with 2 x 50 kohm vcm sagged 55 mV over a
* conversion (failure F10)
XRC1  vrefp vcm vss sky130_fd_pr__res_high_po w=0.69 l=26.5
XRC2  vcm vrefn vss sky130_fd_pr__res_high_po w=0.69 l=26.5
* 8 x 25 x 25 um MIM = 10 pF (5000 um2), bottom plate (c1) on vss
XCC1  vcm vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCC2  vcm vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCC3  vcm vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCC4  vcm vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCC5  vcm vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCC6  vcm vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCC7  vcm vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCC8  vcm vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* ---- vsum: tap below vrefn, then a sink-type buffer ----------------------------------------
* tap = vrefn x 5/6 = 0.25 V: six equal 50 kohm units (ratio by matching), 1 uA from vrefn
XRT1  vrefn tap vss sky130_fd_pr__res_high_po w=0.69 l=106
XRT2  tap t2 vss sky130_fd_pr__res_high_po w=0.69 l=106
XRT3  t2 t3 vss sky130_fd_pr__res_high_po w=0.69 l=106
XRT4  t3 t4 vss sky130_fd_pr__res_high_po w=0.69 l=106
XRT5  t4 t5 vss sky130_fd_pr__res_high_po w=0.69 l=106
XRT6  t5 vss vss sky130_fd_pr__res_high_po w=0.69 l=106
* 0.8 pF on the tap: holds it against the pair's gate kick (42 kohm x 0.8 pF = 34 ns)
XCT   tap vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* tail 10 uA (copy of MP1 at the same W/L, a quarter of its gate area: less load on pg); the
* pair's n-well on its source (no body effect with 0.25 V inputs)
XMT   tl pg vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* pfet pair at 5 uA each: W = 20 for weak inversion, gm ~0.15 mS; separate instances (own draws)
XMA1  o1 tap tl tl sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMA2  d1 vsum tl tl sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* nfet mirror load; R0 (150 kohm) from o1 to the diode sets o1's level (= Vgs at 5 uA when
* balanced) and a low first-stage resistance (~(R0 + 1/gm)/2 ~ 80 kohm, gain ~8); L = 0.5 keeps
* o1's capacitance small, so that its pole stays above twice the loop's crossover. R0 sets the
* damping of the vsum loop. Scratch runs at tt, 2026-12-24, 0.8 pC dump: 100 kohm recovers to
* 2 mV in 31 ns (overdamped), 150 kohm in 12 ns, 200 kohm rings (8 mV undershoot, 26 ns)
XMD1  d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD2  o1 d1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR0a  o1 r0m1 vss sky130_fd_pr__res_high_po w=0.69 l=106
XR0b  r0m1 r0m2 vss sky130_fd_pr__res_high_po w=0.69 l=106
XR0c  r0m2 d1 vss sky130_fd_pr__res_high_po w=0.69 l=106
* sink: 2 x MD1 = 10 uA when balanced; a step up on vsum swings o1 by up to ~1 V (R0 x 10 uA),
* so the sink pulls hundreds of uA while it clears a dump
XMNa  vsum o1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNb  vsum o1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pull-up 10 uA (copy of MP1): charges vsum at wake-up (10 pF x 0.25 V in 0.25 us) and sets the
* sink's idle current
XMU   vsum pg vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* power-down: sink gate to vss, and vsum to vss (a defined level: wake-up starts from 0 V)
XMOD  o1 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMVD  vsum pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 8 x 25 x 25 um MIM = 10 pF (5000 um2) on vsum, bottom plate (c1) on vss: a 0.8 pC dump is 80 mV
XCS1  vsum vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCS2  vsum vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCS3  vsum vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCS4  vsum vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCS5  vsum vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCS6  vsum vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCS7  vsum vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCS8  vsum vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* estimated wire loads (removed once drawn)
* MIM bottom plates (c1) all sit on vss here, so their 10% bottom-plate parasitic is vss to vss.
* vsum and vcm are routed across the macro to the network: ~1 mm of metal at ~0.1 fF/um
CWVS  vsum vss 100f
CWVC  vcm vss 100f
* bias lines to the opamp and preamp: ~0.3 mm each
CWIO  ib_ota vss 30f
CWIP  ib_pre vss 30f
CWIT  ib_trim vss 30f
* bias_ok to clkgen and the controller's bridge
CWOK  bias_ok vss 20f
.ends bias
