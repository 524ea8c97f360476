* Charge-accumulator opamp

.subckt ota sump sumn outp outn vcm ib az az_b c1 c1_b c2 c2_b pd vdda vss

* ---- bias ------------------------------------------------------------------------------------------
* ib diode: W/L 80/0.5 at 20 uA, near weak inversion, so the pin stays high (0.49 V at ss_cold)
xmb0 ib ib vdda vdda sky130_fd_pr__pfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.6 ps=160.6
* 10 uA into the nfet cascodes' gate diode; W/L 1/4: Vgs = Vth + ~0.5 V, so the loads keep
* Vds 0.31..0.40 V under a cascode at ~0.1 V overdrive
xmb1 nbc ib vdda vdda sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmb2 nbc nbc vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 5 uA into the followers' sink diode; W/L 20/1 keeps the sinks' Vdsat near 60 mV
xmb3 nbf ib vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmb4 nbf nbf vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* vbr: replica of the second stage's pfet loads (2 x 14/0.35 at 120 uA), fed ~10 uA by a copy of
* the first stage's nfet load; W 1.25 balances the loads at tt (CLM leaves -20%/+25% at ss/ff)
xmr1 vbr vbr vdda vdda sky130_fd_pr__pfet_01v8 w=1.25 l=0.35 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmr2 vbr vcm1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- first stage: pfet pair, pfet cascodes, nfet cascodes, nfet loads ----------------------------
* tail: 5 x the ib diode = 100 uA; W 400 for Vdsat ~65 mV in the 0.25 V it gets at ss_cold
xmt tail ib vdda vdda sky130_fd_pr__pfet_01v8 w=400 l=0.5 ad=116 as=116 pd=800.6 ps=800.6
* input pair: 4 x 60/0.5 a side (120 um2) for offset; 50 uA a side in weak inversion, gm/Id ~17;
* L 0.5 for a lower |Vth| than at L 1 (50 mV at ss_cold), which the tail needs. Repeated instances
* so that each draws its own mismatch; n-well on the tail.
xm1a d1a sump tail tail sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6
xm1b d1a sump tail tail sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6
xm1c d1a sump tail tail sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6
xm1d d1a sump tail tail sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6
xm2a d1b sumn tail tail sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6
xm2b d1b sumn tail tail sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6
xm2c d1b sumn tail tail sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6
xm2d d1b sumn tail tail sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6
* pfet cascodes, gate at vss: W 40/0.35, denser than the pair, so the pair keeps Vsd ~0.18 V;
* short L keeps their source node's pole (~0.25 pF) well above crossover
xm3a xa vss d1a d1a sky130_fd_pr__pfet_01v8 w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm3b xb vss d1b d1b sky130_fd_pr__pfet_01v8 w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
* nfet cascodes: W 11.6/0.5, ~0.1 V overdrive at 58 uA (pair and nulling pair)
xm5a xa nbc na vss sky130_fd_pr__nfet_01v8 w=11.6 l=0.5 ad=3.36 as=3.36 pd=23.78 ps=23.78
xm5b xb nbc nb vss sky130_fd_pr__nfet_01v8 w=11.6 l=0.5 ad=3.36 as=3.36 pd=23.78 ps=23.78
* nfet loads: W 11.6/0.5 at 58 uA (Vgs 0.71..0.79 V, low enough for the pfet cascodes at ff_hot);
* their gate vcm1 is the first stage's output midpoint. Their mismatch dominates the raw offset.
xm7a na vcm1 vss vss sky130_fd_pr__nfet_01v8 w=11.6 l=0.5 ad=3.36 as=3.36 pd=23.78 ps=23.78
xm7b nb vcm1 vss vss sky130_fd_pr__nfet_01v8 w=11.6 l=0.5 ad=3.36 as=3.36 pd=23.78 ps=23.78
* first-stage CM: 250 kohm from each output to vcm1 (res_high_po w 0.35, l 269 um); they set the
* first stage's differential gain, gm1 x 250 k ~ 50 dB, and the second stage adds ~30 dB
xrca xa vcm1 vss sky130_fd_pr__res_high_po w=0.35 l=269
xrcb xb vcm1 vss sky130_fd_pr__res_high_po w=0.35 l=269
* Cf 50 fF across each resistor keeps the first stage's CM loop fast, so that the CMFB's loop
* (which passes the Miller caps into xa/xb) meets no resonance near its crossover
xcfa xa vcm1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcfb xb vcm1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* ---- nulling input: level shift, storage, small pfet pair into xa/xb ------------------------------
* followers: W/L 20/0.5 at 5 uA put the outputs' 0.8 V at 0.13 V (ss_cold) .. 0.24 V (ff_hot)
xmfp vdda outp fsp vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmfn vdda outn fsn vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmsp fsp nbf vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmsn fsn nbf vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* auto-zero switches: nfets on nodes below 0.45 V, driven at logic levels
xmazp fsp az nzp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmazn fsn az nzn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* storage: 100 fF each, plus the nulling gates' own ~40 fF
xczp nzp vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xczn nzn vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
* nulling tail: 16 uA (W 64, the main tail's density)
xmzt nzt ib vdda vdda sky130_fd_pr__pfet_01v8 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
* nulling pair: W/L 40/0.5 at 8 uA a side, the main pair's density, so gm_null ~ gm_main/6.
* Drains on xa/xb, not under the cascodes, because the gates sit ~0.1 V below vsum: the pair
* keeps Vsd ~0.45 V and its tail ~0.35 V at ss_cold. outp's copy drives the sump side (xa),
* which closes the loop with negative feedback.
xmza xa nzp nzt nzt sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmzb xb nzn nzt nzt sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* ---- second stage: nfet common source (a 2.07:1 mirror of the loads), pfet loads on ctrl ---------
* xa (the sump side) drives outn, xb drives outp: sump rising moves outp down
xm9a outn xa vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm9b outp xb vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
* pfet loads: 2 x W 14/0.35 a side at 120 uA (one on ctrl, one on vbr), Vdsat ~0.16 V at ss_cold,
* so the output reaches 1.3 V at 1.62 V; short L keeps ctrl's gate capacitance (~70 fF) small
xm11a outn ctrl vdda vdda sky130_fd_pr__pfet_01v8 w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xm12a outn vbr vdda vdda sky130_fd_pr__pfet_01v8 w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xm11b outp ctrl vdda vdda sky130_fd_pr__pfet_01v8 w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
xm12b outp vbr vdda vdda sky130_fd_pr__pfet_01v8 w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58

* ---- Miller compensation: Cc 0.5 pF in series with Rz ~2.0 kohm ---------------------------------
* Cc is set by the clock-high loop: with C2 off the summing nodes its feedback factor is ~1.45 times
* the accumulate phase's, and 0.5 pF keeps its crossover (86..137 MHz) clear of the poles at
* 0.3..1 GHz. Rz > 1/gm2 puts the zero in the left half-plane near the second pole; a longer Rz
* buys phase and costs gain margin to its pole with xa. (tail/2)/Cc = 100 V/us a side.
xrza xa za vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xrzb xb zb vss sky130_fd_pr__res_high_po w=1.41 l=7.5
xcca za outn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xccb zb outp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* ---- SC CMFB ------------------------------------------------------------------------------------
* Cs 20 fF a side: with ctrl's ~0.1 pF it senses the output CM at ~0.3; the loop crosses at
* 15..31 MHz with 86..96 deg in either phase
xcsp ctrl outp sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xcsn ctrl outn sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
* Cr 40 fF a side: each cycle removes ~40% of a CM error, so the outputs reach vcm within ~1 us
* of a wake; the servo below removes the charge that its switches leave
xcrp rbp rap sky130_fd_pr__cap_mim_m3_1 w=4.47 l=4.47
xcrn rbn ran sky130_fd_pr__cap_mim_m3_1 w=4.47 l=4.47
* boosted gates: gv1 from vcm in c1, gop/gon from each output in c2
xbv1 vcm gv1 c1 c1_b vdda vss ota_boost
xbop outp gop c2 c2_b vdda vss ota_boost
xbon outn gon c2 c2_b vdda vss ota_boost
* output-side plates: the band's switch class, boosted nfets W 1/0.15, ~2 kohm into 40 fF
xsvp rap gv1 vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsvn ran gv1 vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsop rap gop outp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xson ran gon outn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ctrl-side plates: TGs, nfet W 1 / pfet W 2 (ctrl and vrr sit near 0.37 V at ss_cold, where the
* nfet works, 0.65 V at tt, 0.92 V at ff_hot); pfets at L 0.18 for their leakage in power-down
xsbp1 rbp c1 vrr vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsbp1p rbp c1_b vrr vdda sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsbn1 rbn c1 vrr vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsbn1p rbn c1_b vrr vdda sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsbp2 rbp c2 ctrl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsbp2p rbp c2_b ctrl vdda sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsbn2 rbn c2 ctrl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsbn2p rbn c2_b ctrl vdda sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- CM servo: Cr's reference vrr trimmed until the outputs' mean sits at vcm ------------------
* The switched-capacitor loop holds out_cm - vcm = ctrl - vrr, so any error of a fixed reference
* shows in full, with the charge its own switches leave. An integrator on the sensed output CM
* moves vrr until the error is gone.
* sense: 500 kohm a side (res_high_po w 0.35, l 538 um), ~1 uA at full swing
xrop outp ocm vss sky130_fd_pr__res_high_po w=0.35 l=538
xron outn ocm vss sky130_fd_pr__res_high_po w=0.35 l=538
* 100 fF: ocm's ripple filtered at ~3 MHz
xcocm ocm vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
* error amplifier: nfet pair W/L 4/2 (offset ~2 mV sigma), 0.2 uA tail (0.8/1 of the nbf diode)
xmst st nbf vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=1 ad=0.23 as=0.23 pd=2.18 ps=2.18
xmsa dsa vcm st vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsb vint ocm st vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsc dsa dsa vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsd vint dsa vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* integrator: Cint 0.5 pF to nbf, so that vint starts at nbf when the bias comes up and the trim
* device below starts at its nominal current; Rz 200 kohm adds the proportional part, so the
* servo settles within ~1 us of a wake with little ringing
xrz vint vz vss sky130_fd_pr__res_high_po w=0.35 l=215
xcint vz nbf sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
* trim: W 8/1 copies the nbf diode (20/1 at 5 uA), 2 uA at vint = nbf; its exponential range
* covers the reference's error at every corner, and its gate (~70 fF) stays small beside Cint
xmtr vrr vint vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* vrr's diode: W/L 0.42/0.35 at 2 uA, near vbr's replica density, so vrr starts near vbr
xmrr vrr vrr vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- power-down: every gate to its rail, every other node to vss ---------------------------------
xmi1 pdb pd vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi2 pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
* pfet gates to vdda
xmp1 ib pdb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp2 vbr pdb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp3 ctrl pdb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp4 vrr pdb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp5 dsa pdb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
* nfet gates to vss
xmn1 vcm1 pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2 nbc pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn3 xa pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn4 xb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn5 nbf pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn6 vint pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* nodes that would float between off devices
xmd1 sump pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmd2 sumn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmd3 outp pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmd4 outn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmd5 tail pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmd6 nzt pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmd7 d1a pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmd8 d1b pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmd9 na pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmd10 nb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmd11 fsp pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmd12 fsn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmd13 nzp pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmd14 nzn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmd15 rap pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmd16 ran pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmd17 rbp pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmd18 rbn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmd19 st pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- estimated wire loads (removed once drawn) ---------------------------------------------------
* MIM bottom plates (metal3) to substrate, 10% of each cap, on its c1 terminal
cpca outn vss 50f
cpcb outp vss 50f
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
* follower to switch to storage: ~40 um each, 4 fF
cpfsp fsp vss 4f
cpfsn fsn vss 4f
.ends ota

* ---- gate booster for the CMFB's nfet switches --------------------------------------------------
* While `on` is high, g = ref + vdda x Cb/(Cb + Cg), about ref + 0.85 vdda; off, g is held at vss
* and Cb charges to vdda. No oxide sees more than vdda with a channel formed; the pfets' n-well is
* bt, the cell's top node.
.subckt ota_boost ref g on on_b vdda vss
* Cb 60 fF (5.5 um square): ~10 x the switch gates and this cell's drains on g
xcb bt bb sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
* charge Cb in off
xmnc bb on_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmpc vdda g bt bt sky130_fd_pr__pfet_01v8 w=0.5 l=0.18 ad=0.15 as=0.15 pd=1.58 ps=1.58
* hold g at vss in off; mg1's gate at vdda limits mg2's Vds
xmg1 g vdda ng vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmg2 ng on_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
* join bt to g in on
xmp2 g x bt bt sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
* mp2's gate: at bt while g is low (mpx), at bb once on (mx1 starts it, mx3 holds it)
xmpx x g bt bt sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmx1 x on bb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmx3 x g bb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* bb onto ref once g is high
xmb bb g ref vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
* ---- estimated wire loads (removed once drawn) ----
* Cb's bottom plate to substrate, 10% of 60 fF
cpbb bb vss 6f
.ends ota_boost
