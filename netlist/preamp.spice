* Comparator preamplifier with a 5-bit trim

.subckt preamp inp inn outp outn vcm cal cal_b t0 t1 t2 t3 t4 t0_b t1_b t2_b t3_b t4_b
+ ib_pre ib_trim pd vdda vss

* ---- input and cal switches: nfets with boosted gates (review R2; preamp_boost below) ----
* A plain TG (2/0.15 n + 4/0.15 p) was 82 kohm at 0.8 V and 454 kohm at 0.9 V at ss_cold; these are
* 0.23..0.34 kohm over 0.3..1.3 V at tt, ss_cold and ff_hot (scratch transient, 2026-12-24).
* input: W 4 um (as the network's input switch), gate = its own input node + ~0.88 vdda while cal
* is low (booster tracking inp/inn): 1 kohm source + 0.3 kohm into the pair's ~0.3 pF (Miller) keeps
* the gate pole under 0.5 ns and the Miller feedthrough in overdrive recovery to a few mV
xbip inp gsp cal_b cal vdda vss preamp_boost
xbin inn gsn cal_b cal vdda vss preamp_boost
xsip inp gsp gp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsin inn gsn gn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cal: both gates to vcm (review R5); one booster from vcm drives both. W 2 um: 0.45..0.59 kohm at
* 0.8 V over the corners, far below vcm's own ~6.3 kohm source
xbcal vcm gsc cal cal_b vdda vss preamp_boost
xscp vcm gsc gp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xscn vcm gsc gn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- input pair: 4 x 20/0.15 a side, repeated so that each draws its own mismatch ----
* W/L = 533 at 10 uA: weak/moderate inversion, Vgs ~0.64 V at ss_cold leaves ~0.16 V for the tail
* (L = 0.15 has the lowest Vth); gm/Id ~ 26 (tt); sigma(Vos) ~ 2.7 mV from 4 x 3 um2 a side
xm1a outn gp tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm1b outn gp tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm1c outn gp tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm1d outn gp tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2a outp gn tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2b outp gn tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2c outp gn tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2d outp gn tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ---- loads: res_high_po 0.5 x 154 um, ~100 kohm; with the pair's ro (~105 kohm at L = 0.15)
* gain = gm (R || ro) ~ 13 (tt), ~11 at ff_hot (low res), ~17 at ss_cold ----
xrlp vdda outp vss sky130_fd_pr__res_high_po w=0.5 l=154
xrln vdda outn vss sky130_fd_pr__res_high_po w=0.5 l=154

* ---- overdrive clamp: nfet between the outputs, gate at vdda ----
* Off near balance (Vgs = the loads' drop ~0.5 V against Vth ~0.85 V with the source at ~1.3 V), so
* gain and trip are kept (it carries nothing at outp = outn); in overdrive the low output falls
* until Vgs reaches Vth and the clamp moves current from the high side to the low: the swing falls
* from 1.48 V to 0.44 V (tt). Recovery from +1 V onto -4 mV (scratch transient, 2026-12-24; to the
* output's zero crossing / to half its final value): 17.1 / 21.7 ns tt, 18.3 / 23.2 ns ss_cold,
* 16.1 / 20.3 ns ff_hot; 24 ns (tt) with the boosted switches and no clamp. W 8: 4 gave 0.52 V and
* 17.9 ns, 16 only 0.39 V and 16.9 ns for twice the junction load; the outputs' time constant
* sets the rest (6.7 ns at tt from an AC run: ~50 kohm with the pair's ro and ~130 fF, of which the
* pair's drain junctions are 1.2 ns, the wire estimate 0.5 ns and the latch 0.3 ns)
xcl outp vdda outn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---- tail: ib_pre -> pfet 1:1 -> nfet diode -> 2 x nfet (20 uA) ----
* pfet diodes W/L = 64: Vsg <= 1.15 V at ss_cold keeps the pin >= 0.45 V (doc/interfaces.md)
xdpp1 ib_pre ib_pre vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdpp2 ib_pre ib_pre vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpp1 ndp ib_pre vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpp2 ndp ib_pre vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* nfet 10/1: weak inversion, Vdsat ~75 mV at ss_cold, fits the ~0.16 V left below the pair
xdnp ndp ndp vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt1 tail ndp vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmt2 tail ndp vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ---- trim reference: ib_trim -> pfet 1:2 (5 uA) -> nfet 2:1 (2.5 uA) -> unit diode (8 units) ----
xdpt1 ib_trim ib_trim vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdpt2 ib_trim ib_trim vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 18/0.5 (5.7 uA): sets Iu for a 2.0 mV step at ss_cold; large for the step's gain accuracy (sigma ~4%)
xmpt ndt ib_trim vdda vdda sky130_fd_pr__pfet_01v8 w=18 l=0.5 ad=5.22 as=5.22 pd=36.58 ps=36.58
* nfet 2:1 in strong inversion (L = 2) for a good ratio; 4/2 keeps Vdsat ~0.15 V below pgu
xdnt ndt ndt vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnt pgu ndt vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* unit diode: 8 of the same 2/6 device as the DAC units, so the ratio holds by construction
xdpu1 pgu pgu vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdpu2 pgu pgu vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdpu3 pgu pgu vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdpu4 pgu pgu vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdpu5 pgu pgu vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdpu6 pgu pgu vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdpu7 pgu pgu vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdpu8 pgu pgu vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- DAC units: 2/6 pfet, ~0.32 uA, strong-ish inversion (sigma(I) ~3%), flat to Vsd 0.2 V ----
* bit k = 2^k repeated units (each its own draw); node sk
xu0_1 s0 pgu vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu1_1 s1 pgu vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu1_2 s1 pgu vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu2_1 s2 pgu vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu2_2 s2 pgu vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu2_3 s2 pgu vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu2_4 s2 pgu vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu3_1 s3 pgu vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu3_2 s3 pgu vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu3_3 s3 pgu vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu3_4 s3 pgu vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu3_5 s3 pgu vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu3_6 s3 pgu vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu3_7 s3 pgu vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu3_8 s3 pgu vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu4_1 s4 pgu vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu4_2 s4 pgu vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu4_3 s4 pgu vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu4_4 s4 pgu vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu4_5 s4 pgu vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu4_6 s4 pgu vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu4_7 s4 pgu vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu4_8 s4 pgu vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu4_9 s4 pgu vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu4_10 s4 pgu vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu4_11 s4 pgu vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu4_12 s4 pgu vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu4_13 s4 pgu vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu4_14 s4 pgu vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu4_15 s4 pgu vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu4_16 s4 pgu vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
* half-step cells: two stacked units = Iu/2 each; h1 always into outp, h2 into outp when cal
* The search keeps a bit while the trip at the trial code is below zero, so cal must lower the
* trip by half a step: it then ends within half a step of zero. With cal raising it, the search
* ended 0.5 to 1.5 steps below zero: ten trimmed trips of -1.8 to -5.3 mV (cmp_trim, ff_hot).
xuh1a sh1m pgu vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xuh1b sh1 pgu sh1m vdda sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xuh2a sh2m pgu vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xuh2b sh2 pgu sh2m vdda sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- steering switches: pfet, gate low = on; t=1 -> outn (lowers outp - outn), t=0 -> outp ----
* W scaled with the bit current so each drops < 50 mV at ss_cold
xw0n outn t0_b s0 vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xw0p outp t0   s0 vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xw1n outn t1_b s1 vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xw1p outp t1   s1 vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xw2n outn t2_b s2 vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xw2p outp t2   s2 vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xw3n outn t3_b s3 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xw3p outp t3   s3 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xw4n outn t4_b s4 vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xw4p outp t4   s4 vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* h1: a switch held on (gate at vss) to match the others' drop
xwh1 outp vss sh1 vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwh2n outn cal sh2 vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwh2p outp cal_b sh2 vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- power-down: local pd_b; pfet diodes' gates to vdda, nfet diodes' gates to vss ----
xipdp pdb pd vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xipdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd1 ib_pre pdb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd2 ib_trim pdb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd3 pgu pdb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd4 ndp pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd5 ndt pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads (removed once drawn)
* outputs: ~100 um route to the latch plus the DAC's 5 switch drains: 10 fF each
cwop outp vss 10f
cwon outn vss 10f
* gates: the switch-to-pair route, ~50 um: 5 fF each
cwgp gp vss 5f
cwgn gn vss 5f
* tail: the common source of 8 fingers, ~40 um of metal: 5 fF
cwt tail vss 5f
.ends preamp

* preamp_boost: the network's gate booster (cdn_boost in netlist/cdn.spice), repeated here so that
* this file stands alone (benches of the preamp and latch do not load cdn.spice). Same topology and
* sizes, except mpc and mpx at L = 0.5 um with 3x the width: the input switches stay on from one
* calibration to the next, not for one clock phase, and with L = 0.15 these two off pfets drained Cb
* by 52 mV/us at ff_hot (gate on a 1.3 V input); now 0.48 mV/us (scratch transient, 10 us,
* 2026-12-24). W/L is kept, since both pull-ups must win the turn-off: with L = 1 um and the
* original widths the cell stuck half off at ss_cold (mp2 on, x below vss, 94 uA from vdda).
* While `on` is high, g = ref + vdda x Cb/(Cb + Cg): about 0.88 vdda of Vgs at any node voltage,
* and no device sees more than vdda across its oxide in a formed channel.
* Off (on low): Cb charges to vdda (bt to vdda through mpc, bb to vss through mnc); g held at vss.
* On: mx1 pulls x (mp2's gate) to bb, mp2 joins bt to g, mb puts bb on ref, so bt = ref + vdda.
* The pfets' n-well is bt, always the highest node of the cell.
.subckt preamp_boost ref g on on_b vdda vss
* Cb: 7.07 x 7.07 um MIM = 100 fF, about 8 x the switch's gate plus this cell's drains
xcb bt bb sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
* charge Cb in off: bottom to vss, top to vdda (mpc on while g is low); mpc 2.52/0.5 for leakage
xmnc bb on_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmpc vdda g bt bt sky130_fd_pr__pfet_01v8 w=2.52 l=0.5 ad=0.73 as=0.73 pd=5.62 ps=5.62
* hold g at vss in off; mg1 (gate vdda) keeps mg2's Vds at most vdda - Vth when g is boosted
xmg1 g vdda ng vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmg2 ng on_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* join bt to g in on: W 1.5 um charges the switch gate in well under 1 ns
xmp2 g x bt bt sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
* mp2's gate: at bt in off (mpx, on while g is low), at bb in on (mx1 starts it, mx3 holds it);
* mpx 1.26/0.5 for leakage
xmpx x g bt bt sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.37 as=0.37 pd=3.10 ps=3.10
xmx1 x on bb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmx3 x g bb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* bb onto the reference node once g is high: W 1 um
xmb bb g ref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- estimated wire loads (removed once drawn) ----
* Cb's bottom plate to substrate, 10% of 100 fF
cpbb bb vss 10f
.ends preamp_boost
