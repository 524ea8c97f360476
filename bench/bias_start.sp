bias_start: bias start-up at pd release and on a slow vdda ramp, vcm and vsum under the network's load, bias_ok's supply level

.include bias_loads.spice

* ---- phase driver: a line and its complement from one bench edge ---------------------------
.subckt phs in o ob vd
xp1 ob in vd vd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn1 ob in 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 o ob vd vd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 o ob 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends phs

* ---- case A: pd release, then the network in track and in division steps --------------------
va   va 0 {vdd}
vmba va vdda_a 0
vpa  pdsrc_a 0 pulse({vdd} 0 0.2u 0.5n 0.5n 1 2)
vpba pdbsrc_a 0 pulse(0 {vdd} 0.2u 0.5n 0.5n 1 2)
rpa  pdsrc_a pd_a 1k
rpba pdbsrc_a pd_b_a 1k
vrpa vrpsrc_a 0 1.3
vrna vrnsrc_a 0 0.3
rrpa vrpsrc_a vrefp_a 50
rrna vrnsrc_a vrefn_a 50
vmrp vrefp_a vrp_bias 0
vmrn vrefn_a vrn_bias 0
xa pd_a pd_b_a vrp_bias vrn_bias vcm_a vsum_a ota_a pre_a trim_a ok_a vdda_a 0 bias
xroa rota_a pd_b_a va rxota
vioa rota_a ota_a 0
xrpa rpre_a rtrim_a pd_b_a va rxpre
vipa rpre_a pre_a 0
vita rtrim_a trim_a 0
* bias_ok drives clkgen and the controller's bridge: one logic input
xlok okl ok_a 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
rlok va okl 100k

* The network loads vcm and vsum. Track from 0.25 us (the controller's WAKE), then from 2.5 us
* 20 cycles of division and accumulation with the sign alternating, each line a gap of 2 ns
* after the last as clkgen orders them. Inputs at vcm through 1 kohm; the outputs at vcm
* through 1 kohm and the summing nodes on 20 pF (held at 0.25 V through 10 kohm) stand in for
* the opamp.
vmcm vcm_a vcm_n 0
vin  vinsrc 0 0.8
rinp vinsrc vinp_a 1k
rinn vinsrc vinn_a 1k
vout voutsrc 0 0.8
routp voutsrc outp_a 1k
routn voutsrc outn_a 1k
vsv  svsrc 0 0.25
rsvp svsrc sump_a 10k
rsvn svsrc sumn_a 10k
csp  sump_a 0 20p
csn  sumn_a 0 20p
vtk  tksrc 0 pwl(0 0 0.25u 0 0.2505u {vdd} 2.5u {vdd} 2.5005u 0)
vrs  rssrc 0 pwl(0 0 0.252u 0 0.2525u {vdd} 2.498u {vdd} 2.4985u 0)
vhd  hdsrc 0 pwl(0 0 2.504u 0 2.5045u {vdd})
vc2r c2rsrc 0 pulse(0 {vdd} 2.502u 0.5n 0.5n 1.5n 100n 20)
vtop topsrc 0 pulse(0 {vdd} 2.506u 0.5n 0.5n 43.5n 100n 20)
vsh  shsrc 0 pulse(0 {vdd} 2.508u 0.5n 0.5n 43.5n 100n 20)
vas  assrc 0 pulse(0 {vdd} 2.56u 0.5n 0.5n 39n 200n 10)
vax  axsrc 0 pulse(0 {vdd} 2.66u 0.5n 0.5n 39n 200n 10)
rtk  tksrc tkin 100
rrs  rssrc rsin 100
rhd  hdsrc hdin 100
rc2r c2rsrc c2rin 100
rtop topsrc topin 100
rsh  shsrc shin 100
ras  assrc asin 100
rax  axsrc axin 100
xptk tkin trk trk_b va phs
xprs rsin rst rst_b va phs
xphd hdin hold hold_b va phs
xpc2 c2rin c2r c2r_b va phs
xptp topin top top_b va phs
xpsh shin sh sh_b va phs
xpax axin ax ax_b va phs
* tc1 = top or trk, as = accumulation or rst (both lines as clkgen makes them)
xpt1 t1in tc1 tc1_b va phs
xot1 t1in topin tkin va bor
xpa2 a2in as as_b va phs
xoa2 a2in asin rsin va bor
.subckt bor o a b vd
xp1 m a vd vd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 n b m vd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 n a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 n b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3 o n vd vd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn3 o n 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bor
xcdn vinp_a vinn_a vrefp_a vrefn_a vcm_n vsum_a sump_a sumn_a outp_a outn_a rst rst_b trk trk_b
+ sh sh_b tc1 tc1_b top top_b c2r c2r_b as as_b ax ax_b hold hold_b va 0 cdn

* ---- case B: slow supply ramp, pd low ---------------------------------------------------------
vb   vb 0 pwl(0 0 10u {vdd})
vmbb vb vdda_b 0
rpb  0 pd_b 1k
rpbb vb pd_b_b 1k
vrpb vrpsrc_b 0 1.3
vrnb vrnsrc_b 0 0.3
rrpb vrpsrc_b vrefp_b 50
rrnb vrnsrc_b vrefn_b 50
xb pd_b pd_b_b vrefp_b vrefn_b vcm_b vsum_b ota_b pre_b trim_b ok_b vdda_b 0 bias
xrob rota_b pd_b_b vb rxota
viob rota_b ota_b 0
xrpb pre_b trim_b pd_b_b vb rxpre

* gear: trapezoidal integration rings step to step on the 0 V current meters (seen: +-5%)
.option method=gear

.control
set num_threads=1
save v(va) v(vb) i(vmba) i(vmrp) i(vmrn) i(vioa) i(vipa) i(vita) i(vmcm) v(vcm_a) v(vsum_a)
+ v(ok_a) v(ota_a) v(vrefp_a) v(vrefn_a) i(viob) v(vcm_b) v(vsum_b) v(ok_b)
tran 0.5n 12.5u 0 1n
* Crossing times are read from the samples (never a failing meas): the first sample past a
* level, or the first sample after the last one outside a band, so each time is rounded up by at
* most one step (1 ns).
let vddv = mean(v(va))

* ---- case A: finals over 2.35..2.45 us, in track before the division steps ----
meas tran iota avg i(vioa) from=2.35u to=2.45u
meas tran ipre avg i(vipa) from=2.35u to=2.45u
meas tran itrim avg i(vita) from=2.35u to=2.45u
meas tran vcm0 avg v(vcm_a) from=2.35u to=2.45u
meas tran vsum0 avg v(vsum_a) from=2.35u to=2.45u
meas tran vota avg v(ota_a) from=2.35u to=2.45u
meas tran ivdd avg i(vmba) from=2.35u to=2.45u
meas tran iref avg i(vmrp) from=2.35u to=2.45u
meas tran vrp avg v(vrefp_a) from=2.35u to=2.45u
meas tran vrn avg v(vrefn_a) from=2.35u to=2.45u
meas tran ipdd avg i(vmba) from=0.05u to=0.19u
meas tran ipdp avg i(vmrp) from=0.05u to=0.19u
meas tran ipdn avg i(vmrn) from=0.05u to=0.19u
let ib_ota_ua = iota*1e6
let ib_pre_ua = ipre*1e6
let ib_trim_ua = itrim*1e6
let vcm = vcm0
let vsum = vsum0
let ota_pin = vota
let ivdd_ua = abs(ivdd)*1e6
let iref_ua = abs(iref)*1e6
let vcm_offset_mv = (vcm0 - (vrp + vrn)/2)*1e3
let pd_current_ua = (abs(ipdd) + abs(ipdp) + abs(ipdn))*1e6

* start: pd release (0.2 us) to 90% of the final ib_ota; the window's length (2.25 us) if it
* never gets there or ends below 5 uA
let thr = 0.9*iota
let mk = (time gt 0.2u) and (time le 2.45u) and (i(vioa) ge thr)
let t90 = vecmin(time + 1*(1 - mk))
let start_us = (t90 - 0.2u)*1e6
if t90 > 2.45u
  let start_us = 2.25
end
if iota < 5u
  let start_us = 2.25
end

* bias_ok: release to bias_ok above vdda/2; its trip as ib_ota in % of the final; the highest
* bias_ok while ib_ota is below half its final (a false 'ok')
let mk = (time gt 0.2u) and (time le 2.45u) and (v(ok_a) gt 0.5*vddv)
let tok = vecmin(time + 1*(1 - mk))
let bias_ok_us = (tok - 0.2u)*1e6
if tok > 2.45u
  let bias_ok_us = 2.25
end
let iok = 0
if tok < 2.45u
  meas tran iok find i(vioa) at=$&tok
end
let ok_trip_pct = 100*iok/iota
let ok_early_v = vecmax(v(ok_a)*((time gt 0.2u) and (i(vioa) lt 0.5*iota)))

* settling within 1% (review R6): release to the first sample after the last one outside the band
let mk = (time gt 0.2u) and (time le 2.45u) and (abs(i(vioa) - iota) gt 0.01*abs(iota))
let tlast = vecmax(time*mk)
let tnext = vecmin(time + 1*(time le tlast))
let ib_settle_us = (tnext - 0.2u)*1e6
let mk = (time gt 0.2u) and (time le 2.45u) and (abs(v(vsum_a) - vsum0) gt 0.01*abs(vsum0))
let tlast = vecmax(time*mk)
let tnext = vecmin(time + 1*(time le tlast))
let vsum_settle_us = (tnext - 0.2u)*1e6
let mk = (time gt 0.2u) and (time le 2.45u) and (abs(v(vcm_a) - vcm0) gt 0.01*abs(vcm0))
let tlast = vecmax(time*mk)
let tnext = vecmin(time + 1*(time le tlast))
let vcm_settle_us = (tnext - 0.2u)*1e6

* vcm through the division steps: its shift, averaged over the last ten cycles, and its worst
* level where the tops open (49 ns into each cycle); the charge the network draws a cycle
meas tran vcmc avg v(vcm_a) from=3.5u to=4.5u
let vcm_shift_mv = (vcmc - vcm0)*1e3
let mk = (time gt 2.5u) and (time lt 4.5u) and (abs((time - 2.5u)/100n - floor((time - 2.5u)/100n) - 0.49) lt 0.01)
let vcm_open_mv = vecmax(abs(v(vcm_a) - vcm0)*mk)*1e3
meas tran qcm integ i(vmcm) from=3.5u to=4.5u
let vcm_load_pc = qcm/10*1e12

* vsum: the first accumulation at 2.56 us, its peak and its recovery to 2 mV
meas tran vpre avg v(vsum_a) from=2.52u to=2.555u
meas tran vpk max v(vsum_a) from=2.56u to=2.65u
meas tran vmn min v(vsum_a) from=2.56u to=2.65u
let vsum_peak_mv = (vpk - vpre)*1e3
if (vpre - vmn) > (vpk - vpre)
  let vsum_peak_mv = (vpre - vmn)*1e3
end
let mk = (time gt 2.56u) and (time le 2.655u) and (abs(v(vsum_a) - vpre) gt 2m)
let tlast = vecmax(time*mk)
let tnext = vecmin(time + 1*(time le tlast))
let vsum_recover_ns = (tnext - 2.56u)*1e9
if tlast < 2.56u
  let vsum_recover_ns = 0
end

* ---- case B: ramp end (10 us) to 90% of the final ib_ota (negative: reached before the end) ----
meas tran iotb avg i(viob) from=12.3u to=12.4u
meas tran vsumb avg v(vsum_b) from=12.3u to=12.4u
meas tran vcmb avg v(vcm_b) from=12.3u to=12.4u
meas tran okb avg v(ok_b) from=12.3u to=12.4u
let thrb = 0.9*iotb
let mk = (time le 12.4u) and (i(viob) ge thrb)
let tb90 = vecmin(time + 1*(1 - mk))
let start_ramp_us = (tb90 - 10u)*1e6
if tb90 > 12.4u
  let start_ramp_us = 2.4
end
if iotb < 5u
  let start_ramp_us = 2.4
end
* vdda where bias_ok first passes half of vdda above 1 V (the full supply if it never rises)
let mk = (time le 12.4u) and (v(vb) gt 1.0) and (v(ok_b) gt 0.5*v(vb))
let tbok = vecmin(time + 1*(1 - mk))
let bias_ok_vdda = vddv
if tbok < 12.4u
  meas tran bias_ok_vdda find v(vb) at=$&tbok
end
let ok_early_ramp_v = vecmax(v(ok_b)*(i(viob) lt 0.5*iotb))
let ib_ota_ramp_ua = iotb*1e6
let vsum_ramp = vsumb
let vcm_ramp = vcmb
let bias_ok_ramp = okb

print start_us bias_ok_us ok_trip_pct ok_early_v ib_ota_ua ib_pre_ua ib_trim_ua ota_pin
print vcm vcm_offset_mv vcm_settle_us vcm_shift_mv vcm_open_mv vcm_load_pc iref_ua
print vsum vsum_settle_us vsum_peak_mv vsum_recover_ns ib_settle_us ivdd_ua pd_current_ua
print start_ramp_us bias_ok_vdda ok_early_ramp_v ib_ota_ramp_ua vsum_ramp vcm_ramp bias_ok_ramp
.endc
.end
